"""Lock time, channel error and power of a closed-loop run."""

import numpy as np

from bench.waves import MeasurementError, average


def edge_error(edges, channel_hz):
    """Edge-time error of a clock against an ideal clock at the channel frequency.

    The ideal clock is aligned to the mean of the last quarter of the edges, so the
    error settles to zero when the loop holds the channel.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 8:
        raise MeasurementError("too few clock edges for an edge-time error")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("clock edges are not in order")
    if channel_hz <= 0:
        raise MeasurementError("channel frequency must be positive")
    error = edges - np.arange(edges.size) / channel_hz
    return error - np.mean(error[-(edges.size // 4):])


def period_means(edges, error, period, start):
    """Mean of the edge error over each comparison period from start on."""
    edges = np.asarray(edges, dtype=float)
    error = np.asarray(error, dtype=float)
    if edges.shape != error.shape:
        raise MeasurementError("edges and error differ in length")
    index = np.floor((edges - start) / period).astype(int)
    keep = index >= 0
    bins = np.unique(index[keep])
    if bins.size < 2:
        raise MeasurementError("fewer than two comparison periods after start")
    centres = start + (bins + 0.5) * period
    means = np.array([error[keep][index[keep] == item].mean() for item in bins])
    return centres, means


def settled_window(edges, channel_hz, period, start, final_window):
    """Period-averaged edge error and the mask of the periods in the final window."""
    error = edge_error(edges, channel_hz)
    centres, means = period_means(edges, error, period, start)
    tail = centres >= centres[-1] - final_window
    if tail.sum() < 10:
        raise MeasurementError("final window holds fewer than ten comparison periods")
    return centres, means, tail


def lock_time(edges, channel_hz, period, start, tolerance=10e-12, final_window=1e-6):
    """Last time the period-averaged edge error leaves tolerance of its final value.

    The final value is the mean over the last final_window of the run. The result
    counts from start, the moment the loop is released. A run whose error is still
    outside the band at its end has no lock time and raises.
    """
    centres, means, tail = settled_window(edges, channel_hz, period, start, final_window)
    final = means[tail].mean()
    outside = np.flatnonzero(np.abs(means - final) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= centres.size - 1 or centres[last] >= centres[-1] - final_window:
        raise MeasurementError("the edge error has not settled before the final window")
    return float(centres[last] + period / 2 - start)


def final_drift(edges, channel_hz, period, start, final_window):
    """Largest distance of the period-averaged edge error from its mean over the final window."""
    _, means, tail = settled_window(edges, channel_hz, period, start, final_window)
    return float(np.max(np.abs(means[tail] - means[tail].mean())))


def frequency_error_ppm(edges, channel_hz, start, stop):
    """Least-squares output frequency over [start, stop] against the channel, in ppm."""
    edges = np.asarray(edges, dtype=float)
    chosen = edges[(edges >= start) & (edges <= stop)]
    if chosen.size < 100:
        raise MeasurementError("fewer than 100 clock edges in the frequency window")
    count = np.arange(chosen.size)
    slope = np.polyfit(count, chosen, 1)[0]
    return float((1.0 / slope / channel_hz - 1.0) * 1e6)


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
