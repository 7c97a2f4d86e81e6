import numpy as np

from model import loop
from model.checks import ModelError, array, number

BOLTZMANN = 1.380649e-23
JITTER_LOW_HZ = 1e4
JITTER_HIGH_HZ = 50e6
SPUR_LOW_HZ = 15e3


# INTEGRATION
def integrate(f_hz, psd, low_hz=JITTER_LOW_HZ, high_hz=JITTER_HIGH_HZ, points=4000):
    """Integral of a one-sided PSD from low_hz to high_hz, interpolated log-log."""
    f_hz = array(f_hz, "frequency grid", increasing=True, positive=True)
    psd = array(psd, "PSD", size=f_hz.size)
    if np.any(psd < 0):
        raise ModelError("a PSD is negative")
    if low_hz < f_hz[0] * (1 - 1e-9) or high_hz > f_hz[-1] * (1 + 1e-9):
        raise ModelError(f"the PSD covers {f_hz[0]:.3g} to {f_hz[-1]:.3g} Hz, not {low_hz:.3g} to {high_hz:.3g} Hz")
    fine = np.logspace(np.log10(low_hz), np.log10(high_hz), points)
    values = resample(f_hz, psd, fine)
    return float(np.trapezoid(values, fine))


def resample(f_hz, psd, fine):
    """Log-log interpolation where the PSD is positive, linear elsewhere."""
    if np.all(psd > 0):
        return np.exp(np.interp(np.log(fine), np.log(f_hz), np.log(psd)))
    return np.interp(fine, f_hz, psd)


def sampled_rms(samples, rate_hz, low_hz=JITTER_LOW_HZ, high_hz=JITTER_HIGH_HZ):
    """RMS of each row of a sampled sequence between low_hz and high_hz, from a Hann-window periodogram."""
    rows = np.atleast_2d(np.asarray(samples, dtype=float))
    count = rows.shape[-1]
    time = np.arange(count)
    slope, offset = np.polyfit(time, rows.T, 1)
    detrended = rows - slope[:, None] * time - offset[:, None]
    window = np.hanning(count)
    spectrum = np.fft.rfft(detrended * window, axis=-1)
    psd = 2 * np.abs(spectrum) ** 2 / (rate_hz * np.sum(window ** 2))
    f = np.fft.rfftfreq(count, 1 / rate_hz)
    band = (f >= low_hz) & (f <= high_hz)
    rms = np.sqrt(np.sum(psd[:, band], axis=-1) * rate_hz / count)
    return rms if np.ndim(samples) == 2 else rms[0]


def tones(samples, rate_hz):
    """Amplitude of each spectral line of a sequence (flat-top window), with its frequency."""
    samples = np.asarray(samples, dtype=float)
    count = samples.shape[-1]
    time = np.arange(count)
    detrended = samples - np.polyval(np.polyfit(time, samples, 1), time)
    angle = 2 * np.pi * time / (count - 1)
    window = (0.21557895 - 0.41663158 * np.cos(angle) + 0.277263158 * np.cos(2 * angle)
              - 0.083578947 * np.cos(3 * angle) + 0.006947368 * np.cos(4 * angle))
    amplitude = 2 * np.abs(np.fft.rfft(detrended * window)) / np.sum(window)
    return np.fft.rfftfreq(count, 1 / rate_hz), amplitude


# LINEAR LOOP
class LinearLoop:
    """Loop gain on a frequency grid from the measured filter, and the transfer of each source."""

    def __init__(self, inputs, icp_a, kvco_hz_per_v, f_hz=None, delay_s=0.0):
        self.f = loop.grid(JITTER_LOW_HZ, JITTER_HIGH_HZ, 2000) if f_hz is None else f_hz
        self.inputs = inputs
        self.f_compare = inputs.f_compare_hz
        self.f0 = inputs.ratio * inputs.f_compare_hz
        self.icp = icp_a
        self.kvco = kvco_hz_per_v
        self.z = loop.measured_impedance(inputs.filter_f_hz, inputs.filter_z_ohm, self.f)
        self.gain = loop.open_loop(self.f, self.z, icp_a, kvco_hz_per_v, inputs.ratio, delay_s)
        self.low_pass = np.abs(loop.closed_loop(self.gain)) ** 2
        self.high_pass = np.abs(1 / (1 + self.gain)) ** 2

    def on_grid(self, psd, name):
        grid = array(self.inputs.noise_f_hz, "noise_f_hz", increasing=True, positive=True)
        psd = array(psd, name, size=grid.size)
        if np.any(psd < 0):
            raise ModelError(f"{name} is negative")
        if grid[0] > self.f[0] * (1 + 1e-9) or grid[-1] < self.f[-1] * (1 - 1e-9):
            raise ModelError(f"noise_f_hz covers {grid[0]:.3g} to {grid[-1]:.3g} Hz, "
                             f"the jitter needs {self.f[0]:.3g} to {self.f[-1]:.3g} Hz")
        return resample(grid, psd, self.f)

    # Output timing PSDs, s^2/Hz one-sided
    def quantization(self):
        shaped = (2 * np.sin(np.pi * self.f / self.f_compare)) ** 4
        return self.low_pass * 2 * shaped / (12 * self.f_compare * self.f0 ** 2)

    def pump(self):
        duty = number(self.inputs.pump_noise_duty, "pump_noise_duty", positive=True)
        if duty > 1:
            raise ModelError(f"pump_noise_duty {duty} is above 1")
        current = duty * self.on_grid(self.inputs.pump_noise_a2_hz, "pump_noise_a2_hz")
        return self.low_pass * current / (self.icp * self.f_compare) ** 2

    def reference(self):
        return self.low_pass * self.on_grid(self.inputs.ref_noise_s2_hz, "ref_noise_s2_hz")

    def divider(self):
        return self.low_pass * self.on_grid(self.inputs.divider_noise_s2_hz, "divider_noise_s2_hz")

    def resistors(self):
        kelvin = number(self.inputs.temp_c, "temp_c") + 273.15
        values = loop.filter_values(self.inputs.filter_values)
        total = np.zeros_like(self.f)
        for name, transfer in resistor_transfer(values, self.f).items():
            volts = 4 * BOLTZMANN * kelvin * values[name] * np.abs(transfer) ** 2
            total += volts * (self.kvco / (2 * np.pi * self.f * self.f0)) ** 2
        return self.high_pass * total

    def oscillator(self):
        isf = array(self.inputs.vco_isf, "vco_isf", minimum=8)
        qmax = number(self.inputs.vco_qmax_c, "vco_qmax_c", positive=True, allow_zero=False)
        number(self.inputs.vco_hz, "vco_hz", positive=True, allow_zero=False)
        current = self.on_grid(self.inputs.vco_noise_a2_hz, "vco_noise_a2_hz")
        gamma_rms2 = float(np.mean(isf ** 2))
        ssb = gamma_rms2 * current / (2 * qmax ** 2 * (2 * np.pi * self.f) ** 2)
        return self.high_pass * 2 * ssb / (2 * np.pi * self.f0) ** 2


def resistor_transfer(values, f_hz):
    """Tuning-node voltage per volt of a source in series with each resistor, pump port open."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    # nodes: C1 top, pump node, vctrl, tuning node
    branches = {"R1": (1, 0), "R3": (1, 2), "RP": (2, 3)}
    result = {name: np.empty(s.size, dtype=complex) for name in branches}
    for index, sk in enumerate(s):
        y = np.zeros((4, 4), dtype=complex)
        for node, cap in ((0, "C1"), (1, "C2"), (2, "C3"), (3, "CP")):
            y[node, node] += sk * values[cap]
        for name, (a, b) in branches.items():
            g = 1 / values[name]
            y[a, a] += g
            y[b, b] += g
            y[a, b] -= g
            y[b, a] -= g
        for name, (a, b) in branches.items():
            current = np.zeros(4, dtype=complex)
            current[a] -= 1 / values[name]
            current[b] += 1 / values[name]
            result[name][index] = np.linalg.solve(y, current)[3]
    return result


SOURCES = ("pump", "reference", "divider", "resistors", "oscillator")


def source_psds(linear):
    """Output timing PSD of every source that has its inputs; missing ones are left out."""
    inputs = linear.inputs
    needs = {
        "pump": (inputs.pump_noise_a2_hz, inputs.pump_noise_duty),
        "reference": (inputs.ref_noise_s2_hz,),
        "divider": (inputs.divider_noise_s2_hz,),
        "resistors": (),
        "oscillator": (inputs.vco_isf, inputs.vco_noise_a2_hz, inputs.vco_qmax_c, inputs.vco_hz),
    }
    psds = {}
    for name in SOURCES:
        if any(item is None for item in needs[name]):
            continue
        if name != "resistors" and inputs.noise_f_hz is None:
            continue
        psds[name] = getattr(linear, name)()
    return psds


# PLOT
def plot(linear, path, quantization_psd=None, title=None):
    """Output phase noise by source in dBc/Hz, written as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    psds = source_psds(linear)
    psds["quantization (linear)"] = linear.quantization() if quantization_psd is None else quantization_psd
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=100)
    total = np.zeros_like(linear.f)
    scale = (2 * np.pi * linear.f0) ** 2 / 2
    for name, psd in psds.items():
        total += psd
        axes.semilogx(linear.f, 10 * np.log10(np.maximum(psd * scale, 1e-30)), label=name, linewidth=1)
    axes.semilogx(linear.f, 10 * np.log10(total * scale), "k", label="sum", linewidth=1.5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f), estimate (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(title or f"{linear.inputs.corner}: phase noise by source (model estimate)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
