"""Slope of the PFD and charge pump across the detector's operating range, gated offset on."""

import os
import pathlib
import sys

import numpy as np

from bench import spice, waves

PERIOD = 10e-9
EDGE = 50e-12
GATE_LEAD = 2.5e-9
FIRST_EDGE = 5e-9
OUT_WINDOW = (0.45, 0.75)
OFFSETS_NS = np.linspace(0.42, 2.08, 9)
# Mirrored offsets alternate period by period, as the modulator would move them, so the net
# current into the filter averages near zero and R1 does not pull OUT away from vmid.
PAIRS = [(0, 8), (1, 7), (2, 6), (3, 5), (4, 4)]
SETTLE_PERIODS = 4
MEASURE_PERIODS = 8
PRESET_LEAD = 3e-9
TIME_STEP = 10e-12
REFDIV2_SETTLE = 8e-9


class PumpError(ValueError):
    pass


# MEASUREMENT

def window_charge(time, current, start, stop):
    """Charge delivered in [start, stop] by the trapezoid rule over the simulator's own points."""
    return waves.average(time, current, start, stop) * (stop - start)


def mean_charge(time, current, starts, period=PERIOD):
    """Mean charge per period over the periods that begin at starts."""
    if len(starts) < 1:
        raise PumpError("no period to measure")
    return float(np.mean([window_charge(time, current, start, start + period) for start in starts]))


def mean_delay(ref_edges, div_edges, starts, period=PERIOD):
    """Mean delay from the reference rising edge to the divider rising edge in each period."""
    delays = []
    for start in starts:
        chosen = ref_edges[(ref_edges >= start) & (ref_edges < start + period)]
        if chosen.size != 1:
            raise PumpError(f"{chosen.size} reference edges in the period from {start:.3e} s")
        later = div_edges[(div_edges > chosen[0]) & (div_edges < chosen[0] + period / 2)]
        if later.size != 1:
            raise PumpError(f"no single divider edge within half a period of {chosen[0]:.3e} s")
        delays.append(later[0] - chosen[0])
    if not delays:
        raise PumpError("no period to measure")
    return float(np.mean(delays))


def slope_variation(offsets, charges):
    """Slopes between adjacent offsets and their spread in percent of the mean slope.

    Slopes come out in charge per unit of offset (C/s, that is A). UP must rise with the
    offset, so a slope that is not positive is an error, never a figure.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 3:
        raise PumpError("offsets and charges must be equal 1-D arrays of three or more points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise PumpError("offsets or charges hold a NaN or infinity")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    steps = np.diff(offsets)
    if np.any(steps <= 0):
        raise PumpError("two offsets coincide")
    slopes = np.diff(charges) / steps
    if np.any(slopes <= 0):
        raise PumpError("charge does not rise with the offset: check the sign of UP and DN")
    mean = slopes.mean()
    return float(100 * (slopes.max() - slopes.min()) / mean), slopes


def offset_current(time, current, reference_edges, before=2.2e-9, after=0.3e-9):
    """Mean sink current in the gate window ahead of each reference edge, with UP and DN idle."""
    values = [-waves.average(time, current, edge - before, edge - after) for edge in reference_edges]
    if not values:
        raise PumpError("no reference edge for the offset window")
    return float(np.mean(values))


# DECK

def schedule(first_edge=FIRST_EDGE):
    """Divider delay of every period, and the start of each measured period for each offset."""
    delays = [OFFSETS_NS[PAIRS[0][0]] * 1e-9] * 2
    starts = {index: [] for index in range(len(OFFSETS_NS))}
    for pair in PAIRS:
        for count in range(SETTLE_PERIODS + MEASURE_PERIODS):
            index = pair[count % 2]
            if count >= SETTLE_PERIODS:
                starts[index].append(first_edge - PERIOD / 2 + len(delays) * PERIOD)
            delays.append(OFFSETS_NS[index] * 1e-9)
    return delays, [starts[index] for index in range(len(OFFSETS_NS))]


def divider_source(delays, vdd, first_edge):
    points = [(0.0, 0.0)]
    for count, delay in enumerate(delays):
        rise = first_edge + count * PERIOD + delay
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def bias_lines(netlist_text):
    if ".subckt bias " not in netlist_text.lower():
        return ["Iib vdd ib 50u", "Vmid vmid 0 0.6"]
    return ["Xbias vdd ib_vco ib_buf ib_div ib_ret ib vmid vlo vhi vbvar vdd 0 bias",
            "* The other currents sink into bench sources at a diode's voltage.",
            *[f"Vsink_{name} ib_{name} 0 0.6" for name in ("vco", "buf", "div", "ret")]]


def reference_lines(vdd, refdiv2):
    if refdiv2:
        return [f"Vrefin refin_s 0 PULSE(0 {vdd} 1n {EDGE} {EDGE} {PERIOD / 4 - EDGE} {PERIOD / 2})",
                "Rrefin refin_s refin 50",
                "* PS1 PS0 = 11 selects ph270 as GATE.",
                "Xref refin vdd vdd vdd ref ph90 ph180 ph270 gate vdd 0 refdiv2"]
    return [f"Vref ref_s 0 PULSE(0 {vdd} {FIRST_EDGE - EDGE / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
            "Rref ref_s ref 50",
            f"Vgate gate_s 0 PULSE(0 {vdd} {FIRST_EDGE - GATE_LEAD - EDGE / 2} {EDGE} {EDGE} "
            f"{PERIOD / 2 - EDGE} {PERIOD})",
            "Rgate gate_s gate 50"]


def deck(header, netlists, vdd, netlist_text, first_edge=FIRST_EDGE, refdiv2=False):
    delays, _ = schedule(first_edge)
    stop = first_edge + len(delays) * PERIOD
    release = first_edge - PRESET_LEAD
    lines = ["* PFD and pump slope across nine detector offsets",
             *[f".include {path}" for path in (header, *netlists)],
             f"Vdd vdd 0 {vdd}",
             "",
             "* REFERENCE, DIVIDER AND GATE THROUGH 50 OHM",
             *reference_lines(vdd, refdiv2),
             f"Vdiv div_s 0 PWL({divider_source(delays, vdd, first_edge)})",
             "Rdiv div_s div 50",
             "",
             "* CONTROLS",
             "* The detector is held and the offset is off while OUT is preset, because VMID is a",
             "* high-impedance tap and the offset sink alone would pull it down to about 0.2 V.",
             f"Vhold hold 0 PWL(0 {vdd} {release} {vdd} {release + EDGE} 0)",
             f"Voffen offen 0 PWL(0 0 {release} 0 {release + EDGE} {vdd})",
             f"Vpreset preset 0 PWL(0 {vdd} {release} {vdd} {release + EDGE} 0)",
             f"Vt3 t3 0 {vdd}",
             "Vt2 t2 0 0",
             "Vt1 t1 0 0",
             "Vt0 t0 0 0",
             "",
             "* BIAS",
             *bias_lines(netlist_text),
             "",
             "* DETECTOR, PUMP AND FILTER",
             "Xpfd ref div hold up upb dn dnb vdd 0 pfd",
             "Xcp up upb dn dnb gate offen t0 t1 t2 t3 preset vmid cp_out ib vdd 0 cp",
             "Vsense cp_out out 0",
             "Xlpf out vctrl 0 lpf",
             "",
             ".option method=trap",
             ".control",
             "set filetype=binary",
             f"tran {TIME_STEP} {stop} 0 {TIME_STEP}",
             "write pump.raw v(ref) v(div) v(out) i(vsense)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def first_ph0_edge(header, netlists, vdd, folder):
    """Time of the first PH0 rising edge of refdiv2 after its start-up, from a short run of its own."""
    lines = ["* refdiv2 phase before the pump run",
             *[f".include {path}" for path in (header, *netlists)],
             f"Vdd vdd 0 {vdd}",
             *reference_lines(vdd, True),
             ".option method=trap",
             ".control",
             "set filetype=binary",
             f"tran {TIME_STEP} {REFDIV2_SETTLE + 2 * PERIOD} 0 {TIME_STEP}",
             "write phase.raw v(ref)",
             ".endc",
             ".end"]
    spice.run("\n".join(lines) + "\n", folder, "phase")
    raw = spice.read_raw(folder / "phase.raw")
    edges = waves.crossings(raw["time"], raw["v(ref)"], vdd / 2, "rise")
    edges = edges[edges > REFDIV2_SETTLE]
    if edges.size == 0:
        raise PumpError("refdiv2 gives no PH0 edge")
    return float(edges[0])


def measure(raw, vdd, first_edge=FIRST_EDGE):
    time = raw["time"]
    current = raw["i(vsense)"]
    ref_edges = waves.crossings(time, raw["v(ref)"], vdd / 2, "rise")
    div_edges = waves.crossings(time, raw["v(div)"], vdd / 2, "rise")
    _, starts = schedule(first_edge)
    level = waves.average(time, raw["v(out)"], starts[0][0], starts[-1][-1] + PERIOD)
    if not OUT_WINDOW[0] < level < OUT_WINDOW[1]:
        raise PumpError(f"OUT sits at {level:.3f} V, away from vmid")
    charges = np.array([mean_charge(time, current, group) for group in starts])
    offsets = np.array([mean_delay(ref_edges, div_edges, group) for group in starts])
    variation, slopes = slope_variation(offsets, charges)
    measured = [ref_edges[(ref_edges >= start) & (ref_edges < start + PERIOD)][0]
                for group in starts for start in group]
    sink = offset_current(time, current, measured)
    return variation, slopes, sink, offsets, charges


def environment():
    if os.environ.get("SIGNOFF_HEADER"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlists = [pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()]
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        folder = spice.ROOT / "build" / "hand" / "pump"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.lib"
        header.write_text(spice.header_for_hand_runs("tt"))
        cells = ["pfd", "cp", "lpf", "bias", "refdiv2"]
        netlists = [spice.ROOT / "build" / "netlist" / f"{cell}.spice" for cell in cells]
        netlists = [path for path in netlists if path.exists()]
        vdd = 1.2
    text = "".join(path.read_text() for path in netlists)
    return folder, header, netlists, vdd, text


def main():
    folder, header, netlists, vdd, text = environment()
    refdiv2 = "--refdiv2" in sys.argv[1:]
    first_edge = first_ph0_edge(header, netlists, vdd, folder) if refdiv2 else FIRST_EDGE
    spice.run(deck(header, netlists, vdd, text, first_edge, refdiv2), folder, "pump")
    raw = spice.read_raw(folder / "pump.raw")
    variation, slopes, sink, offsets, charges = measure(raw, vdd, first_edge)
    for offset, charge in zip(offsets, charges):
        print(f"# offset {offset * 1e9:.3f} ns: {charge * 1e15:+.2f} fC per period", file=sys.stderr)
    print(f"# slopes (uA): {' '.join(f'{value * 1e6:.1f}' for value in slopes)}", file=sys.stderr)
    print(f"slope_var_pct = {variation:.3f}")
    print(f"icp_ua = {slopes.mean() * 1e6:.2f}")
    print(f"offset_ua = {sink * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, PumpError, waves.MeasurementError, ValueError, KeyError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
