"""Loop phase error against the reference, lock time, channel error and power of a closed-loop run."""

import numpy as np

from bench.waves import MeasurementError, average

TOLERANCE = 10e-12          # lock band about the final value
FINAL_WINDOW = 0.5e-6       # the final value is the mean over this window
LEAST_AFTER_LOCK = 1e-6     # channel window from lock to the end of the run
MOVED_SHARE = 0.5           # share of the preset error that the loop must have removed
DELAY_TOLERANCE = 0.15e-9   # final mean raw delay about the predicted operating point
DELAY_WINDOW = 1e-6


def _sorted_edges(name, edges, least=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasurementError(f"{name}: need at least {least} edge times")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name}: edge times hold a NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name}: edge times are not strictly increasing")
    return edges


# PAIRING

def compared_edges(reference, divider, period):
    """Pairs each reference edge with the divider edge within half a period of it.

    Returns the reference edges, their divider edges and the index of each divider edge in
    the divider record. Pairing stops at the first reference edge without a divider edge, so
    a cycle slip ends the record rather than shifting every later pair.
    """
    reference = _sorted_edges("reference", reference)
    divider = _sorted_edges("divider", divider)
    if not period > 0:
        raise MeasurementError("the comparison period must be positive")
    pairs = []
    for edge in reference:
        near = np.flatnonzero(np.abs(divider - edge) < period / 2)
        if near.size != 1:
            break
        pairs.append((edge, near[0]))
    if len(pairs) < 2:
        raise MeasurementError("fewer than two reference edges have a divider edge within half a period")
    indices = np.array([index for _, index in pairs])
    if np.any(np.diff(indices) != 1):
        raise MeasurementError("compared divider edges are not consecutive")
    return np.array([edge for edge, _ in pairs]), divider[indices], indices


def ratios_from_modulus(divider, sample_times, modulus, offset=16):
    """Ratio of every divider period, from the modulus word that the logic set for it.

    The word written after divider edge k sets the period from edge k + 1 to edge k + 2, so
    period k takes the word sampled halfway between edges k - 1 and k. The first period has
    no word before it and is returned as NaN.
    """
    divider = _sorted_edges("divider", divider, least=3)
    sample_times = np.asarray(sample_times, dtype=float)
    modulus = np.asarray(modulus, dtype=float)
    if sample_times.ndim != 1 or sample_times.shape != modulus.shape or sample_times.size < 2:
        raise MeasurementError("modulus samples and times must be equal 1-D arrays")
    if not (np.all(np.isfinite(modulus)) and np.all(np.isfinite(sample_times))):
        raise MeasurementError("modulus samples hold a NaN or infinity")
    middles = 0.5 * (divider[:-2] + divider[1:-1])
    if middles[0] < sample_times[0] or middles[-1] > sample_times[-1]:
        raise MeasurementError("divider edges run outside the modulus record")
    words = np.interp(middles, sample_times, modulus)
    if np.any(np.abs(words - np.round(words)) > 0.1):
        raise MeasurementError("the modulus word is between codes at a sampling point")
    ratios = np.full(divider.size - 1, np.nan)
    ratios[1:] = offset + np.round(words)
    return ratios


# PHASE ERROR

def loop_error(reference, divider, ratios, mean_ratio, period):
    """The loop's own phase error at each compared edge, and the raw delays.

    reference and divider are paired edges (divider[k] compared with reference[k]), and
    ratios[k] is the length of the divider period that starts at divider[k], in oscillator
    periods. The delay from each reference edge to its divider edge, less the phase that the
    modulator's ratios have accumulated since the first pair, is the loop's phase error.
    """
    reference = np.asarray(reference, dtype=float)
    divider = np.asarray(divider, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if reference.shape != divider.shape or reference.ndim != 1 or reference.size < 2:
        raise MeasurementError("reference and divider edges must be equal 1-D arrays")
    if ratios.shape != (reference.size - 1,) and ratios.shape != reference.shape:
        raise MeasurementError("one ratio is needed for each compared period")
    ratios = ratios[:reference.size - 1]
    if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise MeasurementError("a ratio is missing or not positive")
    if not (mean_ratio > 0 and period > 0):
        raise MeasurementError("the mean ratio and the period must be positive")
    delays = divider - reference
    accumulated = np.concatenate(([0.0], np.cumsum(ratios - mean_ratio))) * period / mean_ratio
    return delays - accumulated, delays


def lock_time(times, error, preset, start, tolerance=TOLERANCE, final_window=FINAL_WINDOW,
              least_after=LEAST_AFTER_LOCK):
    """Time from start until the phase error last leaves tolerance of its final value.

    The final value is the mean over the last final_window. A run whose error has not moved
    by most of the preset error, or that leaves less than least_after between lock and its
    end, has no lock time.
    """
    times = _sorted_edges("compared edges", times, least=10)
    error = np.asarray(error, dtype=float)
    if error.shape != times.shape or not np.all(np.isfinite(error)):
        raise MeasurementError("one finite error is needed for each compared edge")
    if not (preset != 0 and np.isfinite(preset)):
        raise MeasurementError("the preset error must be a non-zero number")
    tail = times >= times[-1] - final_window
    if tail.sum() < 10:
        raise MeasurementError("the final window holds fewer than ten comparisons")
    final = error[tail].mean()
    if abs(error[0] - final) < MOVED_SHARE * abs(preset):
        raise MeasurementError(
            f"the error moved by {abs(error[0] - final) * 1e12:.0f} ps of a {abs(preset) * 1e12:.0f} ps "
            "preset: the loop did not settle it")
    outside = np.flatnonzero(np.abs(error - final) > tolerance)
    locked = times[0] if outside.size == 0 else times[min(outside[-1] + 1, times.size - 1)]
    if times[-1] - locked < least_after:
        raise MeasurementError(
            f"the error settles {(times[-1] - locked) * 1e6:.2f} us before the end, "
            f"less than {least_after * 1e6:.1f} us")
    return float(locked - start), float(final)


def check_operating_point(times, delays, predicted, window=DELAY_WINDOW, tolerance=DELAY_TOLERANCE):
    """Mean raw delay over the last window, which must lie within tolerance of the prediction."""
    times = _sorted_edges("compared edges", times)
    delays = np.asarray(delays, dtype=float)
    if delays.shape != times.shape or not np.all(np.isfinite(delays)):
        raise MeasurementError("one finite delay is needed for each compared edge")
    tail = times >= times[-1] - window
    mean = float(delays[tail].mean())
    if abs(mean - predicted) > tolerance:
        raise MeasurementError(
            f"the mean delay over the last {window * 1e6:.1f} us is {mean * 1e9:.3f} ns, "
            f"{abs(mean - predicted) * 1e9:.3f} ns from the predicted {predicted * 1e9:.3f} ns")
    return mean


def frequency_error_ppm(times, error, start, stop, least=50):
    """Output frequency against the channel over [start, stop], from the slope of the phase error.

    An oscillator fast by a share e brings every divider edge earlier by e per unit of time,
    so the error falls with slope -e.
    """
    times = np.asarray(times, dtype=float)
    error = np.asarray(error, dtype=float)
    if times.shape != error.shape or times.ndim != 1:
        raise MeasurementError("times and error must be equal 1-D arrays")
    chosen = (times >= start) & (times <= stop)
    if chosen.sum() < least:
        raise MeasurementError(f"fewer than {least} comparisons in the frequency window")
    slope = np.polyfit(times[chosen], error[chosen], 1)[0]
    return float(-slope * 1e6)


def operating_point(delays, charges):
    """Delay where the pump's net charge a period crosses zero, from its transfer curve."""
    delays = np.asarray(delays, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if delays.shape != charges.shape or delays.ndim != 1 or delays.size < 2:
        raise MeasurementError("the transfer curve needs equal 1-D arrays")
    order = np.argsort(delays)
    delays, charges = delays[order], charges[order]
    crossing = np.flatnonzero((charges[:-1] < 0) & (charges[1:] >= 0))
    if crossing.size != 1:
        raise MeasurementError(f"the transfer curve crosses zero upward {crossing.size} times")
    index = crossing[0]
    share = -charges[index] / (charges[index + 1] - charges[index])
    return float(delays[index] + share * (delays[index + 1] - delays[index]))


# POWER

def supply_power(time, supplies, start, stop):
    """Mean power drawn from ideal supplies, each given as (volts, source current).

    ngspice reports a voltage source's current flowing into its positive node, so a
    supply that delivers power has a negative current.
    """
    if not supplies:
        raise MeasurementError("no supply given")
    total = 0.0
    for volts, current in supplies:
        drawn = -average(time, current, start, stop)
        if drawn < 0:
            raise MeasurementError("a supply absorbs power; check the source's orientation")
        total += volts * drawn
    return total


# COUNTS

def count_errors(clock_edges, divider_edges, ratios):
    """Oscillator periods counted in each divider period, less the ratio that was set for it."""
    clock = _sorted_edges("oscillator", clock_edges)
    divider = _sorted_edges("divider", divider_edges)
    ratios = np.asarray(ratios, dtype=float)
    if ratios.shape != (divider.size - 1,):
        raise MeasurementError("one ratio is needed for each divider period")
    keep = np.isfinite(ratios)
    if keep.sum() == 0:
        raise MeasurementError("no divider period has a ratio")
    if divider[0] < clock[0] or divider[-1] > clock[-1]:
        raise MeasurementError("divider edges run outside the oscillator record")
    counts = np.searchsorted(clock, divider[1:]) - np.searchsorted(clock, divider[:-1])
    return (counts - ratios)[keep].astype(int)
