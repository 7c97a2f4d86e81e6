import numpy as np
from scipy import optimize

from model.checks import ModelError, array, number

FILTER_KEYS = ("R1", "C1", "C2", "R3", "C3", "RP", "CP")

# rppd body temperature coefficients from the PDK's resistor model (reference 27 C)
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_TNOM = 27.0

# Trim table: Icp = 20 uA x (12 + code)
TRIM_UNIT_A = 20e-6
TRIM_BASE = 12
TRIM_CODES = 16

# The logic's trim table: code 8 suits 100 MHz/V at a ratio of 24.3
TABLE_CODE = 8
TABLE_KVCO_HZ_PER_V = 100e6
TABLE_RATIO = 24.3
TABLE_STEP_V = 0.15
TABLE_WINDOW = 8192

# FILTER
def filter_values(values):
    if not isinstance(values, dict):
        raise ModelError("filter_values must be a dict of R1, C1, C2, R3, C3, RP and CP")
    missing = [key for key in FILTER_KEYS if key not in values]
    if missing:
        raise ModelError(f"filter_values lacks {', '.join(missing)}")
    return {key: number(values[key], f"filter_values[{key}]", positive=True, allow_zero=False)
            for key in FILTER_KEYS}


def state_space(values):
    """Node voltages (C1, pump node with C2, C3, tuning node behind the port), pump current in."""
    v = filter_values(values)
    r1, c1, c2, r3, c3, rp, cp = (v[key] for key in FILTER_KEYS)
    a = np.array([
        [-1 / (r1 * c1), 1 / (r1 * c1), 0, 0],
        [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2), 0],
        [0, 1 / (r3 * c3), -1 / (r3 * c3) - 1 / (rp * c3), 1 / (rp * c3)],
        [0, 0, 1 / (rp * cp), -1 / (rp * cp)],
    ])
    b = np.array([0, 1 / c2, 0, 0])
    c = np.array([0, 0, 0, 1.0])
    return a, b, c


def transimpedance(values, f_hz):
    """Tuning-node voltage per pump current of the R1 C1 C2 R3 C3 filter with the RP CP port."""
    v = filter_values(values)
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    port = 1 / (v["RP"] + 1 / (s * v["CP"]))
    shunt = s * v["C3"] + port
    series = v["R3"] + 1 / shunt
    node = 1 / (s * v["C2"] + 1 / (v["R1"] + 1 / (s * v["C1"])) + 1 / series)
    vctrl = node / (series * shunt)
    return vctrl / (1 + s * v["RP"] * v["CP"])


def scaled_values(values, resistor=1.0, capacitor=1.0):
    v = filter_values(values)
    return {key: v[key] * (resistor if key.startswith("R") else capacitor) for key in FILTER_KEYS}


def rppd_ratio(temp_c, from_temp_c):
    """rppd body resistance at temp_c against its value at from_temp_c."""
    def factor(t):
        return 1 + RPPD_TC1 * (t - RPPD_TNOM) + RPPD_TC2 * (t - RPPD_TNOM) ** 2
    return factor(temp_c) / factor(from_temp_c)


def poles_hz(values):
    """Filter poles other than the integrator, in Hz, lowest first."""
    a, _, _ = state_space(values)
    roots = np.linalg.eigvals(a)
    roots = roots[np.abs(roots) > 1e-6 * np.max(np.abs(roots))]
    return np.sort(np.abs(roots)) / (2 * np.pi)


def measured_impedance(f_meas, z_meas, f_hz):
    """Interpolate a measured transimpedance: magnitude log-log, phase unwrapped over log f."""
    f_meas = array(f_meas, "filter_f_hz", increasing=True, positive=True)
    z_meas = array(z_meas, "filter_z_ohm", size=f_meas.size, complex_ok=True)
    if np.any(np.abs(z_meas) == 0):
        raise ModelError("filter_z_ohm holds a zero")
    f_hz = np.asarray(f_hz, dtype=float)
    if f_hz.min() < f_meas[0] * (1 - 1e-9) or f_hz.max() > f_meas[-1] * (1 + 1e-9):
        raise ModelError(f"the filter was measured from {f_meas[0]:.3g} to {f_meas[-1]:.3g} Hz, "
                         f"the model needs {f_hz.min():.3g} to {f_hz.max():.3g} Hz")
    log_f = np.log(f_meas)
    magnitude = np.interp(np.log(f_hz), log_f, np.log(np.abs(z_meas)))
    phase = np.interp(np.log(f_hz), log_f, np.unwrap(np.angle(z_meas)))
    return np.exp(magnitude + 1j * phase)


def fit_values(f_hz, z_ohm, guess):
    """Fit the seven topology values to a measured transimpedance, starting from guess."""
    f_hz = array(f_hz, "filter_f_hz", increasing=True, positive=True)
    z_ohm = array(z_ohm, "filter_z_ohm", size=f_hz.size, complex_ok=True)
    start = np.log([filter_values(guess)[key] for key in FILTER_KEYS])

    def residual(logs):
        model = transimpedance(dict(zip(FILTER_KEYS, np.exp(logs))), f_hz)
        ratio = model / z_ohm
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    result = optimize.least_squares(residual, start, x_scale=1.0, max_nfev=2000)
    if not result.success:
        raise ModelError(f"the filter fit did not converge: {result.message}")
    return dict(zip(FILTER_KEYS, np.exp(result.x)))


def fit_error(values, f_hz, z_ohm, f_max_hz=50e6):
    """Largest relative error of the topology's transimpedance against the measured one."""
    f_hz = np.asarray(f_hz, dtype=float)
    keep = f_hz <= f_max_hz
    model = transimpedance(values, f_hz[keep])
    return float(np.max(np.abs(model / np.asarray(z_ohm)[keep] - 1)))


# LOOP
def open_loop(f_hz, z_ohm, icp_a, kvco_hz_per_v, ratio, delay_s=0.0):
    """Loop gain from divider phase back to divider phase."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    return icp_a * kvco_hz_per_v * np.asarray(z_ohm) * np.exp(-s * delay_s) / (ratio * s)


def closed_loop(gain):
    """Output phase per reference phase, normalized to unity at DC."""
    return gain / (1 + gain)


def peaking_db(response):
    return float(max(0.0, 20 * np.log10(np.max(np.abs(response)))))


def bandwidth_hz(f_hz, response):
    """First frequency, going up, where the response falls 3 dB below its DC value."""
    f_hz = np.asarray(f_hz, dtype=float)
    level = 20 * np.log10(np.abs(response))
    below = np.flatnonzero(level < -10 * np.log10(2))
    if below.size == 0 or below[0] == 0:
        raise ModelError("the closed-loop response does not cross -3 dB inside the frequency grid")
    i = below[0]
    target = -10 * np.log10(2)
    x0, x1 = np.log(f_hz[i - 1]), np.log(f_hz[i])
    y0, y1 = level[i - 1], level[i]
    return float(np.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


def figures(f_hz, z_ohm, icp_a, kvco_hz_per_v, ratio, delay_s=0.0):
    """(-3 dB bandwidth in Hz, peaking in dB, phase margin in degrees) of the linear loop."""
    gain = open_loop(f_hz, z_ohm, icp_a, kvco_hz_per_v, ratio, delay_s)
    response = closed_loop(gain)
    crossing = np.flatnonzero(np.abs(gain) < 1)
    margin = float("nan")
    if crossing.size and crossing[0] > 0:
        margin = 180 + float(np.degrees(np.angle(gain[crossing[0]])))
    return bandwidth_hz(f_hz, response), peaking_db(response), margin


def grid(low_hz=1e4, high_hz=1e8, points=3000):
    return np.logspace(np.log10(low_hz), np.log10(high_hz), points)


# CALIBRATION
def trim_current(icp_a, measured_code, code):
    """Pump current at code, from one measured at measured_code."""
    return icp_a * (TRIM_BASE + code) / (TRIM_BASE + measured_code)


def trim_for_counts(counts_per_step, f_compare_hz=100e6):
    """Trim code from the calibration's gain in counts per preset step, as the logic's table.

    Each threshold lies where Icp x gain of two neighbouring codes is equally far from
    the nominal product, so the code keeps Icp Kvco / N near that of code 8 at 100 MHz/V.
    A gain read as zero gives the top code.
    """
    counts_per_step = number(counts_per_step, "calibration gain", positive=True)
    nominal = TABLE_KVCO_HZ_PER_V * TABLE_STEP_V * TABLE_WINDOW / (TABLE_RATIO * f_compare_hz)
    product = (TRIM_BASE + TABLE_CODE) * nominal
    return int(sum(counts_per_step < product / (TRIM_BASE + k + 0.5) for k in range(TRIM_CODES - 1)))


def trim_for_gain(kvco_hz_per_v, ratio, f_compare_hz=100e6):
    """Trim code for a gain in Hz/V at a divide ratio, through the same table."""
    kvco_hz_per_v = number(kvco_hz_per_v, "oscillator gain", positive=True, allow_zero=False)
    return trim_for_counts(kvco_hz_per_v * TABLE_STEP_V * TABLE_WINDOW / (ratio * f_compare_hz),
                           f_compare_hz)
