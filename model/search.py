import numpy as np
from scipy import optimize

from model.checks import ModelError, number

VLOW, VMID, VHIGH = 0.30, 0.60, 0.90
CALIBRATION_STEP = 0.15
PRESET_SHARES = (0.375, 0.5, 0.625)     # vlo, vmid, vhi of the bias ladder, as shares of vdd
SEARCH_WINDOW = 512
CALIBRATION_WINDOW = 8192
BANDS = 16
TEMP_LOW, TEMP_HIGH = -40.0, 125.0


# PRESETS
def presets(vdd):
    """vlo, vmid and vhi at a supply. The bias cell's ladder divides vdd, so at 1.14 V the
    search runs at 0.57 V and the calibration steps are 0.1425 V."""
    vdd = number(vdd, "vdd", positive=True, allow_zero=False)
    return tuple(share * vdd for share in PRESET_SHARES)


# COUNTS
def count(frequency_hz, ratio, f_compare_hz, window, phase=0.5):
    """Divider edges in a window of comparison periods; phase is where the first edge falls."""
    if not 0 <= phase < 1:
        raise ModelError(f"count phase {phase} is outside 0 to 1")
    return int(np.floor(frequency_hz * window / (ratio * f_compare_hz) + phase))


def band_search(frequency_of_band, channel_hz, f_compare_hz, phase=0.5):
    """Binary search from band 1000 with a fifth count that keeps the nearer of the last two bands.

    frequency_of_band(band) gives the oscillator at vmid. Returns the band and whether
    the counts bracketed the channel (search_fail when they did not).
    """
    ratio = channel_hz / f_compare_hz

    def counted(band):
        return count(frequency_of_band(band), ratio, f_compare_hz, SEARCH_WINDOW, phase)

    # BINARY STEPS
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        last = counted(trial)
        if last <= SEARCH_WINDOW:
            code = trial

    # NEARER OF THE LAST TWO
    other = trial - 1 if last > SEARCH_WINDOW else trial + 1
    if other == BANDS:
        return trial, last == SEARCH_WINDOW
    fifth = counted(other)
    band = other if abs(fifth - SEARCH_WINDOW) < abs(last - SEARCH_WINDOW) else trial
    bracketed = min(last, fifth) <= SEARCH_WINDOW <= max(last, fifth)
    return band, bracketed


# CALIBRATION
def calibration_slope(count_low, count_mid, count_high):
    """Gain in counts per preset step where the parabola through the counts meets the window.

    The logic never solves for the crossing: for C(u) = Cmid + A u + B u^2 the slope there
    obeys slope^2 = A^2 + 4 B (W - Cmid). A falling or flat pair of counts, or a parabola
    that never meets W, reads as zero, and every term is clamped to 255 counts as in the RTL.
    """
    def clamp(value):
        return float(np.clip(value, -255, 255))

    slope = clamp(count_high - count_low) if count_high > count_low else 0.0
    bend = clamp(count_high + count_low - 2 * count_mid)
    residue = clamp(CALIBRATION_WINDOW - count_mid)
    square = slope ** 2 + 8 * bend * residue
    return float(np.sqrt(square) / 2) if square > 0 else 0.0


def calibrated_gain(frequency_of_vctrl, channel_hz, f_compare_hz, phase=0.5,
                    levels=(VMID - CALIBRATION_STEP, VMID, VMID + CALIBRATION_STEP)):
    """Oscillator gain read as the logic does, from counts at the presets vlo, vmid and vhi.

    Returns the gain in Hz/V and in counts per preset step.
    """
    low, middle, high = (number(level, "preset") for level in levels)
    step = 0.5 * (high - low)
    if not low < middle < high or abs(middle - low - step) > 0.01 * step:
        raise ModelError(f"presets {low:.4f}, {middle:.4f}, {high:.4f} V are not equal steps upward")
    ratio = channel_hz / f_compare_hz
    counts = [count(frequency_of_vctrl(v), ratio, f_compare_hz, CALIBRATION_WINDOW, phase)
              for v in (low, middle, high)]
    slope = calibration_slope(*counts)
    return slope * ratio * f_compare_hz / (CALIBRATION_WINDOW * step), slope


# TEMPERATURE RAMP
def vctrl_for(tuning_at, band, channel_hz, temp_c, vdd):
    """Control voltage that gives the channel on band at temp_c, extrapolated past 0 or vdd."""
    def error(v):
        return tuning_at(band, v, temp_c) - channel_hz

    low, high = error(0.0), error(vdd)
    if low <= 0 <= high:
        return optimize.brentq(error, 0.0, vdd, xtol=1e-5)
    if low > 0:
        slope = (error(0.01) - low) / 0.01
        edge, value = 0.0, low
    else:
        slope = (high - error(vdd - 0.01)) / 0.01
        edge, value = vdd, high
    if slope <= 0:
        raise ModelError(f"band {band} does not tune upward at {temp_c} C")
    return edge - value / slope


def headroom(vctrl):
    return min(vctrl - VLOW, VHIGH - vctrl)


def ramp(tuning_at, band, channel_hz, vdd, search_temp, other_temp, steps=12):
    """Least headroom with band fixed over a quasi-static ramp from search_temp to other_temp."""
    temps = np.linspace(search_temp, other_temp, steps)
    volts = np.array([vctrl_for(tuning_at, band, channel_hz, t, vdd) for t in temps])
    worst = int(np.argmin([headroom(v) for v in volts]))
    return {"band": band, "headroom_v": headroom(volts[worst]), "worst_temp_c": float(temps[worst]),
            "vctrl_v": float(volts[worst])}


def decision_channels(tuning_at, temp_c, vmid=VMID):
    """Channels where the nearer-band decision flips at vmid: midway between adjacent bands."""
    f = np.array([tuning_at(b, vmid, temp_c) for b in range(BANDS)])
    return 0.5 * (f[:-1] + f[1:])


def ramp_cases(tuning_at, f_compare_hz, vdd, end_channels_hz, span_step_hz=2e6,
               phases=(0.0, 0.5, 0.999)):
    """Least headroom over the end channels and the channels between bands, searched at either end.

    The search runs at the bias cell's vmid for vdd. Also counts the searches whose counts
    never bracketed the channel (search_fail).
    """
    vmid = presets(vdd)[1]
    low, high = min(end_channels_hz), max(end_channels_hz)
    between = list(np.arange(low + span_step_hz, high, span_step_hz))
    for temp in (TEMP_LOW, TEMP_HIGH):
        for middle in decision_channels(tuning_at, temp, vmid):
            between += [f for f in (middle - 0.2e6, middle + 0.2e6) if low < f < high]

    results = {"ends": None, "between": None, "failed": 0}
    cache = {}
    for kind, channels in (("ends", list(end_channels_hz)), ("between", between)):
        for channel in channels:
            for search_temp, other_temp in ((TEMP_LOW, TEMP_HIGH), (TEMP_HIGH, TEMP_LOW)):
                for phase in phases:
                    band, bracketed = band_search(lambda b: tuning_at(b, vmid, search_temp),
                                                  channel, f_compare_hz, phase)
                    results["failed"] += not bracketed
                    key = (band, channel, search_temp)
                    if key not in cache:
                        cache[key] = ramp(tuning_at, band, channel, vdd, search_temp, other_temp)
                    case = dict(cache[key], channel_hz=float(channel), search_temp_c=search_temp,
                                phase=phase, bracketed=bracketed)
                    if results[kind] is None or case["headroom_v"] < results[kind]["headroom_v"]:
                        results[kind] = case
    return results
