"""Oscillator bench: bands, control window, gain, drift and control port of the loaded oscillator, and its bias cell."""

import concurrent.futures
import os
import pathlib
import resource
import sys
import threading

import numpy as np

from bench import spice, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["vco", "coil", "vcobuf", "bias"]
BANDS = range(16)
VLOW, VMID, VHIGH = 0.30, 0.60, 0.90
GAIN_STEP = 0.10               # V either side of the point
TARGET_GHZ = 2.46
NOMINAL_GHZ = 2.45             # sets the time step and run length
CYCLES = 52                    # whole run, in nominal cycles
SETTLE_CYCLES = 42             # start-up and amplitude control
STEPS_PER_CYCLE = 50
LEAST_EDGES = 7                # in the measured window, 8 or more from 2.1 GHz up
LEAST_SWING = 0.1              # V, differential, below which the point did not oscillate
DRIFT_TEMPS = (-40.0, 125.0)
WORKERS = 2
PORT_BAND_HZ = (1e6, 20e6)     # control port fit, to twice the filter's third pole
PORT_MISS = 0.05               # largest miss of the series R and C over that band
BIAS_SWEEP = (-40.0, 125.0, 5.0)
FILTER_R1 = ("1u", "19.08u")   # rppd of the filter's R1, width and length


class BenchError(RuntimeError):
    pass


# DECK

def circuit(header, netlist, band, vctrl, temp=None, title="oscillator", bias=None):
    """Lines of the loaded oscillator up to its analysis, with vctrl as a DC source.

    With bias given (from bias_outputs), DC sources stand in for the bias cell.
    """
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} outside 0..15")
    bits = [(band >> k) & 1 for k in range(4)]
    lines = [
        f"* {title} at band {band}, vctrl {vctrl:.3f} V",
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
        *bias_lines(bias),
        "",
        "* OSCILLATOR, COIL AND BUFFER WITH THEIR LOADS",
        "xcoil tp tn vcc 0 coil",
        "xvco vctrl b3 b2 b1 b0 en ibvco vbvar tp tn vcc vdd 0 vco",
        "xbuf tp tn ibbuf divp divn outp outn vdd 0 vcobuf",
        "cdivp divp 0 30f",
        "cdivn divn 0 30f",
        "coutp outp 0 20f",
        "coutn outn 0 20f",
    ]
    return lines


def bias_lines(bias=None):
    """The bias cell with its outputs metered, or DC sources at its operating point."""
    if bias is None:
        return ["* BIAS, OTHER BLOCKS' DIODES AS SOURCES",
                "xbias en ibvco_bias ibbuf_bias ibdiv ibret ibcp vmid vlo vhi vbvar vdd 0 bias",
                "vmvco ibvco_bias ibvco 0",
                "vmbuf ibbuf_bias ibbuf 0",
                "vdiv ibdiv 0 0.5",
                "vret ibret 0 0.5",
                "vcp ibcp 0 0.5"]
    for key in ("ib_vco", "ib_buf", "vbvar"):
        if not np.isfinite(bias.get(key, np.nan)):
            raise ValueError(f"bias stand-in lacks {key}")
    return ["* BIAS CELL'S OPERATING POINT AS SOURCES",
            f"ivco vdd ibvco {bias['ib_vco']:.6e}",
            f"ibuf vdd ibbuf {bias['ib_buf']:.6e}",
            f"vbias vbvar 0 {bias['vbvar']:.6f}"]


KICK = [
    "",
    "* Device noise does not start a transient, so a 0.1 ns kick unbalances the tank.",
    "ikick 0 tp pulse(0 200u 0 20p 20p 100p 1)",
    "",
    "* KLU takes about a tenth off these runs, with equal results.",
    ".option method=trap klu",
]


def deck(header, netlist, band, vctrl, temp=None, name="run", bias=None):
    """One transient of the loaded oscillator at a band code and control voltage."""
    period = 1.0 / (NOMINAL_GHZ * 1e9)
    stop = CYCLES * period
    step = period / STEPS_PER_CYCLE
    lines = circuit(header, netlist, band, vctrl, temp, bias=bias) + KICK + [
        f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        ".control",
        "set filetype=binary",
        "run",
        f"write {name}.raw v(divp) v(divn) v(tp) v(tn) v(xvco.bp) v(xvco.bn) v(xvco.em)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def batch_deck(header, netlist, points, vdd, temp=None, bias=None):
    """Transients of several (band, vctrl) points in one run, the sources altered between them.

    Each point writes TAG/TAG.raw under the run's folder, as deck() would.
    """
    points = list(points)
    if not points:
        raise ValueError("a batch needs a point")
    period = 1.0 / (NOMINAL_GHZ * 1e9)
    step = period / STEPS_PER_CYCLE
    lines = circuit(header, netlist, *points[0], temp, bias=bias) + KICK + [
        ".control",
        "set filetype=binary",
    ]
    for band, vctrl in points:
        if not 0 <= band <= 15:
            raise ValueError(f"band {band} outside 0..15")
        tag = point_tag(band, vctrl, temp)
        lines += [f"alter vctrl dc = {vctrl:.4f}",
                  *[f"alter vb{k} dc = {((band >> k) & 1) * vdd:g}" for k in (3, 2, 1, 0)],
                  f"tran {step:.4g} {CYCLES * period:.4g} 0 {step:.4g}",
                  f"write {tag}/{tag}.raw v(divp) v(divn) v(tp) v(tn) v(xvco.bp) v(xvco.bn) v(xvco.em)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def port_deck(header, netlist, band, vctrl, temp=None, name="port"):
    """Small-signal current into VCTRL at the oscillator's DC operating point."""
    lines = circuit(header, netlist, band, vctrl, temp, title="oscillator control port")
    index = lines.index(f"vctrl vctrl 0 {vctrl:.4f}")
    lines[index] = f"vctrl vctrl 0 dc {vctrl:.4f} ac 1"
    lines += [
        "",
        ".control",
        "set filetype=binary",
        f"ac dec 10 {PORT_BAND_HZ[0]:g} {PORT_BAND_HZ[1]:g}",
        f"write {name}.raw i(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def operating_deck(header, netlist, temp=None, name="op"):
    """Operating point of the whole oscillator deck, for the bias cell's outputs."""
    lines = circuit(header, netlist, 8, VMID, temp, title="oscillator operating point")
    lines += [
        "",
        ".control",
        "set filetype=binary",
        "op",
        f"write {name}.raw i(vmvco) i(vmbuf) v(vbvar)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_deck(header, netlist, name="bias"):
    """Bias outputs into diodes like their blocks' inputs, swept over temperature."""
    start, stop, step = BIAS_SWEEP
    lines = [
        "* bias cell over temperature",
        f".include {header}",
        f".include {netlist}",
        "",
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "xbias en ibvco ibbuf ibdiv ibret ibcp vmid vlo vhi vbvar vdd 0 bias",
        "",
        "* LOADS, EACH THROUGH A 0 V METER",
        "vmcp ibcp dcp 0",
        "xdcp dcp dcp 0 0 sg13_lv_nmos w=1u l=1u m=22",
        "vmdiv ibdiv ddiv 0",
        "xddiv ddiv ddiv 0 0 sg13_lv_nmos w=4u l=0.5u m=1",
        "vmret ibret dret 0",
        "xdret dret dret 0 0 sg13_lv_nmos w=4u l=0.5u m=1",
        "vmbuf ibbuf dbuf 0",
        "xdbuf dbuf dbuf 0 0 sg13_lv_nmos w=2u l=0.5u m=1",
        "vmvco ibvco dvco 0",
        "xdvco dvco dvco 0 0 sg13_lv_nmos w=10u l=1u m=1",
        "",
        "* an rppd like the filter's R1, read at 1 V",
        "vr1 r1 0 1",
        f"xr1 r1 0 0 rppd w={FILTER_R1[0]} l={FILTER_R1[1]} m=1 b=0",
        "",
        ".control",
        "set filetype=binary",
        f"dc temp {start:g} {stop:g} {step:g}",
        f"write {name}.raw i(vmcp) i(vmdiv) i(vmret) i(vmbuf) i(vmvco) i(vr1) v(vmid) v(vlo) v(vhi) v(vbvar)",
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
    frequency = waves.frequency(time, output, 0.0, start=start, least_edges=LEAST_EDGES)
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


def series_rc(frequency, impedance):
    """Series R and C that match an impedance over a band, and their worst relative miss."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 2:
        raise waves.MeasurementError("port impedance needs two or more frequencies")
    if not (np.isfinite(frequency).all() and np.isfinite(impedance).all()) or np.any(frequency <= 0):
        raise waves.MeasurementError("port impedance holds a NaN, an infinity or a frequency at or below zero")
    omega = 2 * np.pi * frequency
    resistance = float(np.mean(impedance.real))
    elastance = float(-np.mean(impedance.imag * omega))
    if resistance <= 0 or elastance <= 0:
        raise waves.MeasurementError("the port is not a series R and C")
    capacitance = 1.0 / elastance
    model = resistance + 1 / (1j * omega * capacitance)
    miss = float(np.max(np.abs(model / impedance - 1)))
    return resistance, capacitance, miss


def port_impedance(vectors, band=PORT_BAND_HZ):
    """Impedance into VCTRL over the band, from a run that drives it with 1 V of AC."""
    for key in ("frequency", "i(vctrl)"):
        if key not in vectors:
            raise waves.MeasurementError(f"port run lacks vector {key}")
    frequency = np.asarray(vectors["frequency"], dtype=float)
    current = -np.asarray(vectors["i(vctrl)"], dtype=complex)
    keep = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if keep.sum() < 2:
        raise waves.MeasurementError("port run holds fewer than two frequencies in the band")
    if np.any(current[keep] == 0):
        raise waves.MeasurementError("no current flows into VCTRL")
    return frequency[keep], 1 / current[keep]


def spread_pct(values):
    """Peak-to-peak of a positive quantity as a percentage of its mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.isfinite(values).all():
        raise waves.MeasurementError("spread needs two or more finite values")
    if np.any(values <= 0):
        raise waves.MeasurementError("spread needs positive values")
    return float(100.0 * np.ptp(values) / np.mean(values))


def slope_per_k(temps, values):
    """Least-squares slope of values against temperature."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.shape != values.shape or temps.size < 2 or np.ptp(temps) <= 0:
        raise waves.MeasurementError("slope needs two or more distinct temperatures")
    if not (np.isfinite(temps).all() and np.isfinite(values).all()):
        raise waves.MeasurementError("slope input is not finite")
    return float(np.polyfit(temps, values, 1)[0])


def bias_figures(vectors, temp):
    """Pump reference times R1, its spread over the sweep, and the bias voltages at temp."""
    keys = ("temp-sweep", "i(vmcp)", "i(vmdiv)", "i(vmret)", "i(vmbuf)", "i(vmvco)", "i(vr1)",
            "vmid", "vlo", "vhi", "vbvar")
    for key in keys:
        if key not in vectors:
            raise waves.MeasurementError(f"bias run lacks vector {key}")
    temps = np.asarray(vectors["temp-sweep"], dtype=float)
    if not temps[0] <= temp <= temps[-1]:
        raise waves.MeasurementError(f"{temp} C lies outside the bias sweep")
    r1 = -1.0 / np.asarray(vectors["i(vr1)"], dtype=float)
    icp_r1 = np.asarray(vectors["i(vmcp)"], dtype=float) * r1
    cml_r = [np.asarray(vectors[key], dtype=float) * r1 for key in ("i(vmdiv)", "i(vmret)", "i(vmbuf)")]

    def at(key):
        return float(np.interp(temp, temps, np.asarray(vectors[key], dtype=float)))

    return {
        "icp_r1_v": float(np.interp(temp, temps, icp_r1)),
        "icp_r1_spread_pct": spread_pct(icp_r1),
        "cml_r_spread_pct": max(spread_pct(values) for values in cml_r),
        "ib_cp_ua": 1e6 * at("i(vmcp)"),
        "ib_div_ua": 1e6 * at("i(vmdiv)"),
        "ib_vco_ua": 1e6 * at("i(vmvco)"),
        "vmid_v": at("vmid"),
        "vlo_v": at("vlo"),
        "vhi_v": at("vhi"),
        "vbvar_v": at("vbvar"),
        "vbvar_slope_mv_per_k": 1e3 * slope_per_k(temps, vectors["vbvar"]),
    }


def standin_values(vectors):
    """Bias outputs that the oscillator draws at its operating point."""
    values = {}
    for key, name in (("ib_vco", "i(vmvco)"), ("ib_buf", "i(vmbuf)"), ("vbvar", "vbvar")):
        if name not in vectors:
            raise waves.MeasurementError(f"operating point lacks {name}")
        value = np.asarray(vectors[name], dtype=float).ravel()
        if value.size != 1 or not np.isfinite(value[0]) or value[0] <= 0:
            raise waves.MeasurementError(f"operating point gives {name} = {value}, not one positive value")
        values[key] = float(value[0])
    return values


# RUNS

_BIAS_CACHE = {}
_BIAS_LOCK = threading.Lock()


def bias_outputs(header, netlist, folder, temp=None):
    """The bias cell's outputs into the oscillator and buffer, from one operating point a temperature.

    No DC current flows into VBVAR, and IB_VCO and IB_BUF feed diodes, so the transient
    runs take these values as sources and settle without the bias cell's slow VBVAR node.
    """
    key = (pathlib.Path(header).read_text(), pathlib.Path(netlist).read_text(), temp)
    with _BIAS_LOCK:
        if key not in _BIAS_CACHE:
            tag = "op" + ("" if temp is None else f"_t{int(temp)}")
            point_folder = pathlib.Path(folder) / tag
            spice.run(operating_deck(header, netlist, temp, name=tag), point_folder, tag)
            _BIAS_CACHE[key] = standin_values(spice.read_raw(point_folder / f"{tag}.raw"))
        return dict(_BIAS_CACHE[key])


def run_point(header, netlist, folder, band, vctrl, temp=None):
    """Simulate one point and return its measurement dictionary."""
    bias = bias_outputs(header, netlist, folder, temp)
    tag = point_tag(band, vctrl, temp)
    point_folder = pathlib.Path(folder) / tag
    spice.run(deck(header, netlist, band, vctrl, temp, name=tag, bias=bias), point_folder, tag)
    vectors = spice.read_raw(point_folder / f"{tag}.raw")
    start = SETTLE_CYCLES / (NOMINAL_GHZ * 1e9)
    return measure(vectors, start)


def point_tag(band, vctrl, temp=None):
    return f"b{band:02d}_v{int(round(vctrl * 1000)):04d}" + ("" if temp is None else f"_t{int(temp)}")


def run_batch(header, netlist, folder, points, temp=None, name="batch"):
    """Measurement dictionaries for (band, vctrl) points simulated in one run."""
    bias = bias_outputs(header, netlist, folder, temp)
    folder = pathlib.Path(folder)
    for band, vctrl in points:
        (folder / point_tag(band, vctrl, temp)).mkdir(parents=True, exist_ok=True)
    spice.run(batch_deck(header, netlist, points, corner_param(header, "vdd"), temp, bias), folder, name)
    start = SETTLE_CYCLES / (NOMINAL_GHZ * 1e9)
    results = {}
    for band, vctrl in points:
        tag = point_tag(band, vctrl, temp)
        results[(band, vctrl)] = measure(spice.read_raw(folder / tag / f"{tag}.raw"), start)
    return results


def run_points(header, netlist, folder, points, temp=None):
    """Measurement dictionaries for a list of (band, vctrl) pairs, in one run for each worker."""
    points = list(dict.fromkeys(points))
    groups = [points[index::WORKERS] for index in range(WORKERS) if points[index::WORKERS]]
    suffix = "" if temp is None else f"_t{int(temp)}"
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        batches = list(pool.map(lambda item: run_batch(header, netlist, folder, item[1], temp,
                                                       name=f"batch{item[0]}{suffix}"), enumerate(groups)))
    results = {}
    for batch in batches:
        results.update(batch)
    return {point: results[point] for point in points}


def tune(header, netlist, folder, points, temp=None):
    """Frequencies (Hz) for a list of (band, vctrl) pairs."""
    return {point: result["frequency"]
            for point, result in run_points(header, netlist, folder, points, temp).items()}


def gain_at(header, netlist, folder, band, vctrl=VMID, step=GAIN_STEP, temp=None):
    """Oscillator gain (Hz/V) around one point, from runs at vctrl -+ step."""
    low, high = (band, vctrl - step), (band, vctrl + step)
    frequencies = tune(header, netlist, folder, [low, high], temp)
    return gain_hz_per_v(frequencies[low], frequencies[high], low[1], high[1])


def control_port(header, netlist, folder, band, vctrl, temp=None):
    """Series R (ohm) and C (F) seen into VCTRL at a band and control voltage."""
    tag = "port_" + point_tag(band, vctrl, temp)
    point_folder = pathlib.Path(folder) / tag
    spice.run(port_deck(header, netlist, band, vctrl, temp, name=tag), point_folder, tag)
    resistance, capacitance, miss = series_rc(*port_impedance(spice.read_raw(point_folder / f"{tag}.raw")))
    if miss > PORT_MISS:
        raise waves.MeasurementError(f"a series R and C misses the control port by {100 * miss:.1f} %")
    return resistance, capacitance


def corner_param(header, name):
    """A .param value that the corner's header sets, such as vdd."""
    values = []
    for line in pathlib.Path(header).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 4 and words[0].lower() == ".param" and words[1].lower() == name and words[2] == "=":
            values.append(float(words[3]))
    if not values:
        raise waves.MeasurementError(f"{header} sets no {name}")
    return values[-1]


def corner_temp(header):
    """Temperature that the corner's header sets."""
    lines = [line.split() for line in pathlib.Path(header).read_text().splitlines()]
    temps = [float(words[1]) for words in lines if len(words) > 1 and words[0].lower() == ".temp"]
    if not temps:
        raise waves.MeasurementError(f"{header} sets no temperature")
    return temps[-1]


def bias_point(header, netlist, folder):
    """Bias figures at the corner's process and supply, over -40 to 125 C."""
    point_folder = pathlib.Path(folder) / "bias"
    spice.run(bias_deck(header, netlist), point_folder, "bias")
    return bias_figures(spice.read_raw(point_folder / "bias.raw"), corner_temp(header))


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

    # gain, drift, control port and bias in one batch
    sides = [(band, VMID - GAIN_STEP), (band, VMID + GAIN_STEP)]
    jobs = [lambda: run_batch(header, netlist, folder, sides, name="batch_gain"),
            lambda: run_point(header, netlist, folder, band, VMID, DRIFT_TEMPS[0]),
            lambda: run_point(header, netlist, folder, band, VMID, DRIFT_TEMPS[1]),
            lambda: control_port(header, netlist, folder, band, VMID),
            lambda: bias_point(header, netlist, folder)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = [future.result() for future in [pool.submit(job) for job in jobs]]
    gain_results, cold_result, hot_result, (port_r, port_c), bias = done
    extra_results = [gain_results[sides[0]], gain_results[sides[1]], cold_result, hot_result]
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
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulator time {(usage.ru_utime + usage.ru_stime) / 60:.2f} core-minutes", file=sys.stderr)
    print(f"f_min_ghz = {f_min / 1e9:.4f}")
    print(f"f_max_ghz = {f_max / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.1f}")
    print(f"gain_mhz_per_v = {gain / 1e6:.1f}")
    print(f"drift_ppm_per_k = {drift:.1f}")
    print(f"amplitude_min_v = {amplitude:.3f}")
    print(f"vbc_max_v = {vbc:.3f}")
    print(f"vce_max_v = {vce:.3f}")
    print(f"port_r_kohm = {port_r / 1e3:.3f}")
    print(f"port_c_pf = {port_c * 1e12:.3f}")
    print(f"icp_r1_v = {bias['icp_r1_v']:.4f}")
    print(f"icp_r1_spread_pct = {bias['icp_r1_spread_pct']:.2f}")
    print(f"cml_r_spread_pct = {bias['cml_r_spread_pct']:.2f}")
    print(f"ib_cp_ua = {bias['ib_cp_ua']:.2f}")
    print(f"ib_div_ua = {bias['ib_div_ua']:.2f}")
    print(f"ib_vco_ua = {bias['ib_vco_ua']:.2f}")
    print(f"vmid_v = {bias['vmid_v']:.4f}")
    print(f"vlo_v = {bias['vlo_v']:.4f}")
    print(f"vhi_v = {bias['vhi_v']:.4f}")
    print(f"vbvar_v = {bias['vbvar_v']:.4f}")
    print(f"vbvar_slope_mv_per_k = {bias['vbvar_slope_mv_per_k']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasurementError, OSError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
