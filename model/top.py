import numpy as np

from model import loop, mash, noise, phase, search, spur
from model.checks import ModelError, array, integer, number

STANDBY_S = 100e-6
RELOCK_PPM = 1.0
RELOCK_RUN_S = 30e-6
RELOCK_PHASES = 24
SETTLE_PERIODS = 2000
ANALYSIS_PERIODS = 32768
END_CHANNELS = (24.0, 25 + 819 / 4096)
TARGET_BW_HZ = 2.0e6
FIT_TOLERANCE = 0.2
VCTRL_TOLERANCE_V = 0.05
GAIN_TOLERANCE = 0.3

# Channels for jitter and fractional spurs: the loop bench's, near integer and near half-integer
CHANNEL_FRACS = (1365, 1, 5, 4091, 2047, 2053, 1025, 683)


def check(inputs):
    """Fields every figure needs; garbled ones raise ModelError."""
    if not hasattr(inputs, "corner") or not isinstance(inputs.corner, str):
        raise ModelError("inputs is not a CornerInputs record")
    number(inputs.temp_c, "temp_c")
    if not -60 <= inputs.temp_c <= 150:
        raise ModelError(f"temp_c {inputs.temp_c} is outside -60 to 150 C")
    number(inputs.vdd, "vdd", positive=True, allow_zero=False)
    integer(inputs.frac, "frac", 0, mash.MODULUS - 1)
    integer(inputs.int25, "int25", 0, 1)
    ratio = number(inputs.ratio, "ratio", positive=True, allow_zero=False)
    if abs(ratio - (24 + inputs.int25 + inputs.frac / mash.MODULUS)) > 1e-9:
        raise ModelError(f"ratio {ratio} is not 24 + int25 + frac/4096")
    integer(inputs.band, "band", 0, search.BANDS - 1)
    for name in ("vctrl_v", "kvco_hz_per_v", "pfd_latency_s", "reset_width_s", "gate_width_s",
                 "gate_centre_s", "port_r_ohm", "port_c_f", "offset_a", "leak_a"):
        number(getattr(inputs, name), name)
    for name in ("kvco_hz_per_v", "offset_a", "gate_width_s"):
        number(getattr(inputs, name), name, positive=True, allow_zero=False)
    values = loop.filter_values(inputs.filter_values)
    f = array(inputs.filter_f_hz, "filter_f_hz", increasing=True, positive=True)
    z = array(inputs.filter_z_ohm, "filter_z_ohm", size=f.size, complex_ok=True)
    error = loop.fit_error(values, f, z)
    if error > FIT_TOLERANCE:
        raise ModelError(f"filter_values miss the measured transimpedance by {100 * error:.0f} %")


# LOOP FIGURES
def loop_at(inputs, icp_a, kvco_hz_per_v, resistor_ratio=1.0):
    """Bandwidth, peaking and phase margin, the filter's resistors scaled by resistor_ratio."""
    f = loop.grid(noise.JITTER_LOW_HZ, noise.JITTER_HIGH_HZ, 3000)
    z = loop.measured_impedance(inputs.filter_f_hz, inputs.filter_z_ohm, f)
    if resistor_ratio != 1.0:
        values = inputs.filter_values
        z = z * (loop.transimpedance(loop.scaled_values(values, resistor_ratio), f)
                 / loop.transimpedance(values, f))
    return loop.figures(f, z, icp_a, kvco_hz_per_v, inputs.ratio, inputs.reset_width_s)


def calibration(model, inputs):
    """Oscillator gain as the calibration reads it, and the trim code it picks."""
    gain, counts = search.calibrated_gain(model.tuning.exact, model.f0, inputs.f_compare_hz,
                                          levels=search.presets(inputs.vdd))
    return gain, loop.trim_for_counts(counts, inputs.f_compare_hz)


def measured_code(inputs):
    return integer(getattr(inputs, "trim_code", 8), "trim_code", 0, loop.TRIM_CODES - 1)


def ramp_loop(inputs, code):
    """Loop figures at -40 and 125 C with band and trim fixed, when the inputs allow."""
    if inputs.tuning_at is None or getattr(inputs, "icp_at", None) is None:
        return {}
    f0 = inputs.ratio * inputs.f_compare_hz
    result = {}
    for label, temp in (("cold", search.TEMP_LOW), ("hot", search.TEMP_HIGH)):
        vctrl = search.vctrl_for(inputs.tuning_at, inputs.band, f0, temp, inputs.vdd)
        gain = (inputs.tuning_at(inputs.band, vctrl + 1e-3, temp)
                - inputs.tuning_at(inputs.band, vctrl - 1e-3, temp)) / 2e-3
        icp = loop.trim_current(number(inputs.icp_at(temp), "icp_at"), measured_code(inputs), code)
        bw, peak, _ = loop_at(inputs, icp, gain, loop.rppd_ratio(temp, inputs.temp_c))
        result[label] = (bw, peak)
    return result


# QUANTIZATION RUNS
def quantization_runs(model, int25, fracs=CHANNEL_FRACS, settle=SETTLE_PERIODS, length=ANALYSIS_PERIODS):
    """Output timing of the loop with the modulator at each frac, after settling."""
    periods = settle + length
    ratios = np.array([mash.ratios(frac, int25, periods) for frac in fracs], dtype=float)
    means = 24 + int25 + np.array(fracs) / mash.MODULUS
    f0 = means / model.period
    offsets = np.concatenate([np.zeros((len(fracs), 1)),
                              np.cumsum(ratios[:, :-1] - means[:, None], axis=1)], axis=1) / f0[:, None]
    run = model.simulate(periods, np.zeros(len(fracs)), offsets, f0_hz=f0)
    return run["advance"][:, settle:], f0


def spur_dbc(advance, f0, rate_hz, high_hz):
    """Largest line between SPUR_LOW_HZ and high_hz, in dBc."""
    worst = -np.inf
    for row, carrier in zip(advance, f0):
        f, amplitude = noise.tones(row, rate_hz)
        band = (f >= noise.SPUR_LOW_HZ) & (f <= high_hz)
        if band.any():
            worst = max(worst, 20 * np.log10(np.pi * carrier * amplitude[band].max()))
    return float(worst)


# RELOCK
def relock_phases(period, phases=RELOCK_PHASES):
    """First divider delays after release, a whole period either way in steps of period/phases.

    Both ends are kept. A first divider edge just after the reference edge that the PFD missed
    at its release gives DN for almost a whole period, and relock takes longest from there.
    """
    return np.linspace(-1.0, 1.0, 2 * phases + 1) * period


def relock_us(model, inputs, start_s):
    """Time from standby exit to the end of the last period whose mean frequency is more than
    1 ppm off, worst over the phase the divider restarts with.

    The modulator is left out, so each period's mean frequency is the loop's own. With the
    modulator in, a mean over a window that averages its noise converges to the same figure.
    """
    period = model.period
    leak = number(inputs.leak_a, "leak_a")
    state = model.hold(np.zeros(4), STANDBY_S, -leak)
    dead = int(np.ceil(number(start_s, "vco_start_s", positive=True) / period))
    release = max(phase.FREEZE_PERIODS, dead)
    periods = release + int(RELOCK_RUN_S / period)
    pump_on = np.arange(periods) >= release
    starts = relock_phases(period) - model.lock_delay
    run = model.simulate(periods, starts, pump_on=pump_on, leak_a=leak,
                         state=np.repeat(state[None, :], starts.size, axis=0))
    ppm = np.abs(run["deviation"]) / model.f0 * 1e6
    ppm[:, :dead] = np.inf
    worst = 0.0
    for row in ppm:
        outside = np.flatnonzero(row > RELOCK_PPM)
        worst = max(worst, (outside[-1] + 1) * period if outside.size else 0.0)
    return worst * 1e6


# TOP
def run(inputs):
    """Every figure the inputs allow; a figure whose input is None is left out."""
    check(inputs)
    figures = {}
    measured = phase.PhaseModel(inputs)
    if abs(measured.vlock - inputs.vctrl_v) > VCTRL_TOLERANCE_V:
        raise ModelError(f"the tuning curve meets the channel at {measured.vlock:.3f} V, "
                         f"not at vctrl_v {inputs.vctrl_v:.3f} V")
    if abs(measured.tuning.gain(measured.vlock) / inputs.kvco_hz_per_v - 1) > GAIN_TOLERANCE:
        raise ModelError("kvco_hz_per_v disagrees with the tuning curve's slope at the channel")

    # CALIBRATION
    estimate, code = calibration(measured, inputs)
    figures["kvco_estimate_mhz_per_v"] = estimate / 1e6
    figures["trim_code"] = code
    model = phase.PhaseModel(inputs, code)

    # LOOP
    bw, peak, margin = loop_at(inputs, model.icp, inputs.kvco_hz_per_v)
    figures.update(bw_corner_mhz=bw / 1e6, peaking_corner_db=peak, phase_margin_deg=margin)
    bandwidths, peaks = [bw], [peak]
    for label, (bw_t, peak_t) in ramp_loop(inputs, code).items():
        figures[f"bw_{label}_mhz"] = bw_t / 1e6
        figures[f"peaking_{label}_db"] = peak_t
        bandwidths.append(bw_t)
        peaks.append(peak_t)
    figures["bw_mhz"] = max(bandwidths, key=lambda b: abs(np.log(b / TARGET_BW_HZ))) / 1e6
    figures["peaking_db"] = max(peaks)
    offset = loop.trim_current(inputs.offset_a, model.measured_code, code)
    d1, d2, delta = spur.pulse_and_window(model.icp, offset, inputs.gate_width_s, inputs.gate_centre_s,
                                          inputs.pfd_latency_s, model.period)
    if 0 < d1 < d2 < 1 and abs(delta) <= 0.5:
        figures["gating_gain_linear_db"] = spur.reduction_db(model.icp, d1, offset, d2, delta)

    # QUANTIZATION AND FRACTIONAL SPURS
    advance, f0 = quantization_runs(model, inputs.int25)
    rate = inputs.f_compare_hz
    quantization = noise.sampled_rms(advance, rate)
    figures["jitter_quantization_estimate_ps"] = float(quantization.max() * 1e12)
    linear = noise.LinearLoop(inputs, model.icp, inputs.kvco_hz_per_v, delay_s=inputs.reset_width_s)
    figures["jitter_quantization_linear_estimate_ps"] = float(
        np.sqrt(noise.integrate(linear.f, linear.quantization())) * 1e12)
    figures["frac_spur_dbc"] = spur_dbc(advance, f0, rate, bw)

    # NOISE SOURCES
    psds = noise.source_psds(linear)
    for name, psd in psds.items():
        figures[f"jitter_{name}_estimate_ps"] = float(np.sqrt(noise.integrate(linear.f, psd)) * 1e12)
    if all(name in psds for name in ("pump", "reference", "oscillator")):
        total = quantization.max() ** 2 + sum(noise.integrate(linear.f, psd) for psd in psds.values())
        figures["jitter_ps"] = float(np.sqrt(total) * 1e12)

    # TEMPERATURE RAMP
    if inputs.tuning_at is not None:
        ends = [n * inputs.f_compare_hz for n in END_CHANNELS]
        cases = search.ramp_cases(inputs.tuning_at, inputs.f_compare_hz, inputs.vdd, ends)
        figures["ramp_headroom_ends_mv"] = cases["ends"]["headroom_v"] * 1e3
        figures["ramp_headroom_between_mv"] = cases["between"]["headroom_v"] * 1e3
        figures["ramp_headroom_mv"] = min(figures["ramp_headroom_ends_mv"],
                                          figures["ramp_headroom_between_mv"])
        figures["ramp_search_failures"] = cases["failed"]

    # RELOCK
    start = getattr(inputs, "vco_start_s", None)
    if start is not None:
        figures["relock_us"] = relock_us(model, inputs, start)
    return {name: float(value) for name, value in figures.items()}


def plot_noise(inputs, path, title=None):
    """Output phase noise by source at the calibrated trim, as a small PNG."""
    check(inputs)
    measured = phase.PhaseModel(inputs)
    _, code = calibration(measured, inputs)
    icp = loop.trim_current(inputs.icp_a, measured.measured_code, code)
    linear = noise.LinearLoop(inputs, icp, inputs.kvco_hz_per_v, delay_s=inputs.reset_width_s)
    noise.plot(linear, path, title=title)
