"""Oscillator tuning bench: bands, control window, gain and drift of the loaded oscillator."""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

from bench import spice, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["vco", "coil", "vcobuf", "bias"]
BANDS = range(16)
VLOW, VMID, VHIGH = 0.30, 0.60, 0.90
GAIN_STEP = 0.10               # V either side of the point
TARGET_GHZ = 2.46
NOMINAL_GHZ = 2.45             # sets the time step and run length
CYCLES = 100                   # whole run, in nominal cycles
SETTLE_CYCLES = 60             # start-up and amplitude control
STEPS_PER_CYCLE = 50
LEAST_SWING = 0.1              # V, differential, below which the point did not oscillate
DRIFT_TEMPS = (-40.0, 125.0)
WORKERS = 2


class BenchError(RuntimeError):
    pass


# DECK

def deck(header, netlist, band, vctrl, temp=None, name="run"):
    """One transient of the loaded oscillator at a band code and control voltage."""
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} outside 0..15")
    period = 1.0 / (NOMINAL_GHZ * 1e9)
    stop = CYCLES * period
    step = period / STEPS_PER_CYCLE
    bits = [(band >> k) & 1 for k in range(4)]
    lines = [
        f"* oscillator at band {band}, vctrl {vctrl:.3f} V",
        f".include {header}",
    ]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [
        f".include {netlist}",
        "",
        "* SUPPLIES AND CONTROLS",
        "vdd vdd 0 {vdd}",
        "vcc vcc 0 {vcc}",
        "ven en 0 {vdd}",
        f"vctrl vctrl 0 {vctrl:.4f}",
        *[f"vb{k} b{k} 0 {{{bits[k]}*vdd}}" for k in (3, 2, 1, 0)],
        "",
        "* BIAS, OTHER BLOCKS' DIODES AS SOURCES",
        "xbias en ibvco ibbuf ibdiv ibret ibcp vmid vlo vhi vbvar vdd 0 bias",
        "vdiv ibdiv 0 0.5",
        "vret ibret 0 0.5",
        "vcp ibcp 0 0.5",
        "",
        "* OSCILLATOR, COIL AND BUFFER WITH THEIR LOADS",
        "xcoil tp tn vcc 0 coil",
        "xvco vctrl b3 b2 b1 b0 en ibvco vbvar tp tn vcc vdd 0 vco",
        "xbuf tp tn ibbuf divp divn outp outn vdd 0 vcobuf",
        "cdivp divp 0 30f",
        "cdivn divn 0 30f",
        "coutp outp 0 20f",
        "coutn outn 0 20f",
        "",
        "* Device noise does not start a transient, so a 0.1 ns kick unbalances the tank.",
        "ikick 0 tp pulse(0 200u 0 20p 20p 100p 1)",
        "",
        ".option method=trap",
        f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        ".control",
        "set filetype=binary",
        "run",
        f"write {name}.raw v(divp) v(divn) v(tp) v(tn) v(xvco.bp) v(xvco.bn) v(xvco.em)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def measure(vectors, start):
    """Frequency (Hz) at DIVP - DIVN and tank figures over the settled window."""
    for key in ("time", "divp", "divn", "tp", "tn", "xvco.bp", "xvco.bn", "xvco.em"):
        if key not in vectors:
            raise waves.MeasurementError(f"vector {key} missing")
    time = vectors["time"]
    output = vectors["divp"] - vectors["divn"]
    if waves.swing(time, output, start=start) < LEAST_SWING:
        raise waves.MeasurementError("buffer output does not swing: no oscillation")
    frequency = waves.frequency(time, output, 0.0, start=start, least_edges=20)
    keep = time >= start
    tp, tn = vectors["tp"][keep], vectors["tn"][keep]
    bp, bn, em = vectors["xvco.bp"][keep], vectors["xvco.bn"][keep], vectors["xvco.em"][keep]
    return {
        "frequency": frequency,
        "amplitude": 0.5 * min(np.ptp(tp), np.ptp(tn)),
        "vbc": float(max(np.max(bp - tp), np.max(bn - tn))),
        "vce": float(max(np.max(tp - em), np.max(tn - em))),
    }


def overlap_min_pct(table):
    """Least overlap of adjacent bands as a share of the step, and the lower band of that pair.

    table maps (band, vctrl) to frequency for VLOW, VMID and VHIGH on bands 0 to 15.
    """
    bands = sorted({band for band, _ in table})
    if len(bands) < 2:
        raise waves.MeasurementError("overlap needs two or more bands")
    worst = None
    for low, high in zip(bands[:-1], bands[1:]):
        try:
            top = table[(low, VHIGH)]
            bottom = table[(high, VLOW)]
            step = table[(high, VMID)] - table[(low, VMID)]
        except KeyError as error:
            raise waves.MeasurementError(f"point {error.args[0]} missing") from error
        if not np.isfinite([top, bottom, step]).all():
            raise waves.MeasurementError(f"bands {low} and {high} hold a non-finite frequency")
        if step <= 0:
            raise waves.MeasurementError(f"band {high} is not above band {low} at vmid")
        overlap = 100.0 * (top - bottom) / step
        if worst is None or overlap < worst[0]:
            worst = (overlap, low)
    return worst


def gain_hz_per_v(f_low, f_high, v_low, v_high):
    """Slope of frequency against control voltage, signed."""
    values = np.array([f_low, f_high, v_low, v_high], dtype=float)
    if not np.isfinite(values).all():
        raise waves.MeasurementError("gain input is not finite")
    if v_high <= v_low:
        raise waves.MeasurementError("gain needs v_high above v_low")
    return (f_high - f_low) / (v_high - v_low)


def drift_ppm_per_k(f_cold, t_cold, f_hot, t_hot):
    """Frequency drift from two temperatures, relative to their mean frequency."""
    values = np.array([f_cold, t_cold, f_hot, t_hot], dtype=float)
    if not np.isfinite(values).all() or f_cold <= 0 or f_hot <= 0:
        raise waves.MeasurementError("drift input is not a pair of positive frequencies")
    if t_hot <= t_cold:
        raise waves.MeasurementError("drift needs t_hot above t_cold")
    return 1e6 * (f_hot - f_cold) / (0.5 * (f_hot + f_cold)) / (t_hot - t_cold)


def nearest_band(table, target, vctrl=VMID):
    """Band whose frequency at vctrl lies nearest the target."""
    choices = [(abs(frequency - target), band) for (band, v), frequency in table.items() if v == vctrl]
    if not choices:
        raise waves.MeasurementError(f"no band measured at {vctrl} V")
    return min(choices)[1]


# RUNS

def run_point(header, netlist, folder, band, vctrl, temp=None):
    """Simulate one point and return its measurement dictionary."""
    tag = f"b{band:02d}_v{int(round(vctrl * 1000)):04d}" + ("" if temp is None else f"_t{int(temp)}")
    point_folder = pathlib.Path(folder) / tag
    spice.run(deck(header, netlist, band, vctrl, temp, name=tag), point_folder, tag)
    vectors = spice.read_raw(point_folder / f"{tag}.raw")
    start = SETTLE_CYCLES / (NOMINAL_GHZ * 1e9)
    return measure(vectors, start)


def run_points(header, netlist, folder, points, temp=None):
    """Measurement dictionaries for a list of (band, vctrl) pairs, two simulations at a time."""
    points = list(points)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda point: run_point(header, netlist, folder, *point, temp=temp), points))
    return dict(zip(points, results))


def tune(header, netlist, folder, points, temp=None):
    """Frequencies (Hz) for a list of (band, vctrl) pairs."""
    return {point: result["frequency"]
            for point, result in run_points(header, netlist, folder, points, temp).items()}


def gain_at(header, netlist, folder, band, vctrl=VMID, step=GAIN_STEP, temp=None):
    """Oscillator gain (Hz/V) around one point, from runs at vctrl -+ step."""
    low, high = (band, vctrl - step), (band, vctrl + step)
    frequencies = tune(header, netlist, folder, [low, high], temp)
    return gain_hz_per_v(frequencies[low], frequencies[high], low[1], high[1])


# SETUP

def sources():
    """Header, netlist and run folder from signoff, or hand-run files at tt."""
    if "SIGNOFF_HEADER" in os.environ:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                pathlib.Path(os.environ["SIGNOFF_DIR"]))
    folder = ROOT / "build" / "hand" / "vco"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header_for_hand_runs("tt"))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text() for cell in CELLS))
    return str(header), str(netlist), folder


def main():
    header, netlist, folder = sources()
    folder = pathlib.Path(folder).resolve()

    points = [(band, vctrl) for band in BANDS for vctrl in (VLOW, VMID, VHIGH)]
    results = run_points(header, netlist, folder, points)
    table = {point: result["frequency"] for point, result in results.items()}

    f_min = table[(BANDS[0], VMID)]
    f_max = table[(BANDS[-1], VMID)]
    overlap, worst_band = overlap_min_pct(table)
    band = nearest_band(table, TARGET_GHZ * 1e9)

    # gain and drift runs in one batch
    extra = [(band, VMID - GAIN_STEP, None), (band, VMID + GAIN_STEP, None),
             (band, VMID, DRIFT_TEMPS[0]), (band, VMID, DRIFT_TEMPS[1])]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        extra_results = list(pool.map(lambda job: run_point(header, netlist, folder, *job), extra))
    low, high, cold, hot = [result["frequency"] for result in extra_results]
    gain = gain_hz_per_v(low, high, VMID - GAIN_STEP, VMID + GAIN_STEP)
    drift = drift_ppm_per_k(cold, DRIFT_TEMPS[0], hot, DRIFT_TEMPS[1])

    # stress and swing over every run, the temperature ends included
    every = list(results.values()) + extra_results
    amplitude = min(result["amplitude"] for result in every)
    vbc = max(result["vbc"] for result in every)
    vce = max(result["vce"] for result in every)

    for point in points:
        if point[0] in (0, 8, 15):
            print(f"band {point[0]:2d} vctrl {point[1]:.2f} V: {table[point] / 1e9:.4f} GHz", file=sys.stderr)
    print(f"least overlap between bands {worst_band} and {worst_band + 1}, gain taken on band {band}",
          file=sys.stderr)
    print(f"f_min_ghz = {f_min / 1e9:.4f}")
    print(f"f_max_ghz = {f_max / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.1f}")
    print(f"gain_mhz_per_v = {gain / 1e6:.1f}")
    print(f"drift_ppm_per_k = {drift:.1f}")
    print(f"amplitude_min_v = {amplitude:.3f}")
    print(f"vbc_max_v = {vbc:.3f}")
    print(f"vce_max_v = {vce:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasurementError, OSError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
