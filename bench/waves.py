"""Edge times, frequency and duty cycle from sampled waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Linearly interpolated times at which value crosses level on the given edge."""
    time, value = _checked(time, value)
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"unknown edge {edge!r}")
    above = value >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=None, stop=None, least_edges=3):
    """Mean frequency over whole periods between the first and last rising crossing in the window."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < least_edges:
        raise MeasurementError(f"only {edges.size} rising edges in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, start=None, stop=None):
    """Mean share of each whole period spent above level."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if start is not None:
        rises, falls = rises[rises >= start], falls[falls >= start]
    if stop is not None:
        rises, falls = rises[rises <= stop], falls[falls <= stop]
    if rises.size < 2 or falls.size < 1:
        raise MeasurementError("too few edges for a duty cycle")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasurementError("period without exactly one falling edge")
        highs.append((fall[0] - first) / (second - first))
    return float(np.mean(highs))


def swing(time, value, start=None, stop=None):
    """Peak-to-peak value in the window."""
    time, value = _checked(time, value)
    keep = np.ones(time.shape, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if keep.sum() < 2:
        raise MeasurementError("window holds fewer than two samples")
    return float(value[keep].max() - value[keep].min())


def average(time, value, start, stop):
    """Time average by the trapezoid rule over [start, stop]."""
    time, value = _checked(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("averaging window lies outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    sampled = np.interp(grid, time, value)
    return float(np.trapezoid(sampled, grid) / (stop - start))
