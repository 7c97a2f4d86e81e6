"""Divider at 2.52 and 2.40 GHz with a modulus that changes every cycle: counts and retiming margin."""

import argparse
import concurrent.futures
import os
import pathlib
import sys

import numpy as np

from bench import spice, waves

FREQUENCIES = (2.52e9, 2.40e9)
SEQUENCE = (21, 29, 22, 27, 23, 26, 24, 28, 25)  # every ratio, and 22, 23, 26, 27 load the first TSPC cell
LEAD_RATIO = 24
STEADY_CYCLES = 2  # lead cycles of the right length before the sequence starts
LEAD_CYCLES = 6
START_UP = 6e-9
P_DELAY = 0.3e-9  # logic clock-to-output after DIV rises
P_EDGE = 60e-12
P_OHMS = 1e3
CLOCK_OHMS = 50.0
SINGLE_SWING = 0.4  # peak to peak, each side
BIAS_CURRENT = 50e-6
HAND_VDD = {"tt": 1.2, "ss_hot": 1.14, "ff_cold": 1.26}
CELLS = ("vcobuf", "div23_cml", "div23_tspc", "retime_cml", "cml2cmos", "pfd", "bias")
TANK_AMPLITUDE = 0.3  # per side, the oscillator's least amplitude
HAND_VCC = 1.5
OUTBUF_LOAD = 20e-15  # input of the output buffer on the other vcobuf branch
BIAS_DUMMY_OHMS = 10e3


class DividerError(ValueError):
    pass


# MEASUREMENT

def _edges(name, values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise DividerError(f"{name}: need a 1-D array of at least {least} edge times")
    if not np.all(np.isfinite(values)):
        raise DividerError(f"{name}: edge times hold a NaN or infinity")
    if np.any(np.diff(values) <= 0):
        raise DividerError(f"{name}: edge times are not strictly increasing")
    return values


def cycle_counts(clock_edges, divider_edges):
    """Clock rising edges in each divider cycle (a, b] between consecutive divider edges."""
    clock = _edges("clock", clock_edges, 2)
    divider = _edges("divider", divider_edges, 2)
    if divider[0] < clock[0] or divider[-1] > clock[-1]:
        raise DividerError("divider edges run outside the clock record")
    counts = np.searchsorted(clock, divider[1:], "right") - np.searchsorted(clock, divider[:-1], "right")
    return counts.astype(int)


def count_errors(counts, expected):
    """Measured minus expected length of every cycle, in clock periods."""
    counts = np.asarray(counts)
    expected = np.asarray(expected)
    if counts.ndim != 1 or counts.shape != expected.shape or counts.size == 0:
        raise DividerError(f"{counts.size} measured cycles against {expected.size} expected")
    if not np.issubdtype(counts.dtype, np.integer) or not np.issubdtype(expected.dtype, np.integer):
        raise DividerError("cycle lengths must be whole clock periods")
    return counts - expected


def retime_margin(clock_edges, data_crossings):
    """Least time from any data crossing to the nearest sampling edge, before or after it.

    The edge before a crossing gives its hold margin and the edge after it its setup
    margin. Nothing is subtracted for the flip-flop's own setup or hold time.
    """
    clock = _edges("clock", clock_edges, 2)
    data = _edges("data", data_crossings, 1)
    if data[0] <= clock[0] or data[-1] >= clock[-1]:
        raise DividerError("a data crossing has no sampling edge on one side")
    after = np.searchsorted(clock, data, "right")
    hold = data - clock[after - 1]
    setup = clock[after] - data
    return float(np.min(np.minimum(hold, setup)))


def steady_edge(divider_edges, period, ratio=LEAD_RATIO, cycles=STEADY_CYCLES):
    """First divider edge that ends the given number of whole cycles of the given ratio."""
    edges = _edges("divider", divider_edges, cycles + 1)
    if not period > 0:
        raise DividerError("the period must be positive")
    lengths = np.diff(edges) / period
    good = np.abs(lengths - ratio) < 0.25
    for index in range(cycles, edges.size):
        if np.all(good[index - cycles:index]):
            return float(edges[index])
    raise DividerError(f"no {cycles} cycles of ratio {ratio} in a row")


def modulus_plan(anchor, period, sequence=SEQUENCE, lead=LEAD_RATIO, delay=P_DELAY):
    """Times at which P takes each ratio of the sequence, and the cycle lengths that follow.

    P written after DIV edge k sets the length of cycle k + 1 (from edge k + 1 to k + 2), because
    every cell has used its bit of cycle k before the logic can change it.
    """
    if not (period > 0 and np.isfinite(anchor)) or len(sequence) == 0:
        raise DividerError("the plan needs a positive period, a finite anchor and a sequence")
    lengths = [lead] + list(sequence)
    edges = anchor + period * np.concatenate(([0], np.cumsum(lengths)))
    changes = [(edges[index] + delay, ratio) for index, ratio in enumerate(sequence)]
    return changes, lengths, edges


def bit_sources(vdd, changes, lead=LEAD_RATIO, edge=P_EDGE):
    """PWL text for P0 to P3, starting at the lead ratio and stepping at each change."""
    words = []
    for bit in range(4):
        level = vdd * ((lead - 16) >> bit & 1)
        points = [(0.0, level)]
        for time, ratio in changes:
            new = vdd * ((ratio - 16) >> bit & 1)
            if new != level:
                points += [(time, level), (time + edge, new)]
                level = new
        words.append(" ".join(f"{t:.6e} {v:.4f}" for t, v in points))
    return words


# DECK

def has_cell(netlist_text, cell):
    return f".subckt {cell} " in netlist_text.lower()


def bias_lines(netlist_text):
    buffer = has_cell(netlist_text, "vcobuf")
    if not has_cell(netlist_text, "bias"):
        names = ("ib_div", "ib_ret", "ib_buf") if buffer else ("ib_div", "ib_ret")
        return [f"I{name} vdd {name} DC {BIAS_CURRENT:.3e}" for name in names]

    # Unused mirror outputs are parked on resistors so their drains sit in range.
    lines = ["xbias vdd ib_vco ib_buf ib_div ib_ret ib_cp vmid vlo vhi vbvar vdd 0 bias"]
    parked = ("ib_vco", "ib_cp") if buffer else ("ib_vco", "ib_buf", "ib_cp")
    lines += [f"R{name} {name} 0 {BIAS_DUMMY_OHMS:.0f}" for name in parked]
    return lines


def clock_lines(netlist_text, vdd, vcc, frequency):
    """The divider clock from vcobuf's divider branch, or from a CML source while vcobuf is missing."""
    if has_cell(netlist_text, "vcobuf"):
        return "\n".join([
            f"VTP tp_source 0 sin({vcc} {TANK_AMPLITUDE} {frequency} 0 0 90)",
            f"VTN tn_source 0 sin({vcc} {TANK_AMPLITUDE} {frequency} 0 0 270)",
            f"RTP tp_source tp {CLOCK_OHMS}",
            f"RTN tn_source tn {CLOCK_OHMS}",
            "xbuffer tp tn ib_buf ckp ckn outp outn vdd 0 vcobuf",
            f"COUTP outp 0 {OUTBUF_LOAD:.3e}",
            f"COUTN outn 0 {OUTBUF_LOAD:.3e}"])
    common = vdd - SINGLE_SWING / 2
    amplitude = SINGLE_SWING / 2
    return "\n".join([
        f"VCKP ckp_source 0 sin({common} {amplitude} {frequency} 0 0 90)",
        f"VCKN ckn_source 0 sin({common} {amplitude} {frequency} 0 0 270)",
        f"RCKP ckp_source ckp {CLOCK_OHMS}",
        f"RCKN ckn_source ckn {CLOCK_OHMS}"])


def deck(header, netlist, vdd, vcc, frequency, stop, bits, temperature=None, name="divider"):
    period = 1 / frequency
    netlist_text = pathlib.Path(netlist).read_text()
    temp_line = f".temp {temperature}" if temperature is not None else ""
    bias = "\n".join(bias_lines(netlist_text))
    sources = "\n".join(f"VP{bit} p{bit}_source 0 pwl({words})\nRP{bit} p{bit}_source p{bit} {P_OHMS:.0f}"
                        for bit, words in enumerate(bits))
    return f"""* divider at {frequency / 1e9:.2f} GHz, modulus stepping every cycle
.include {header}
{temp_line}
.include {netlist}
.include {spice.ROOT / 'spice/divider.sp'}
.global sub!
VSUB sub! 0 0

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
{bias}

* OSCILLATOR-RATE CLOCK
* Started at a peak rather than a crossing, so the operating point of the latches is not balanced.
{clock_lines(netlist_text, vdd, vcc, frequency)}

* MODULUS BITS
{sources}

* DIVIDER AND ITS LOAD
xdiv ckp ckn p0 p1 p2 p3 div ib_div ib_ret vdd 0 divider
xpfd 0 div vdd up upb dn dnb vdd 0 pfd

* rshunt gives the dynamic nodes of the TSPC cells a DC path, so the operating point converges.
.option method=trap rshunt=1e10
.control
set filetype=binary
tran {period / 50:.4e} {stop:.4e} 0 {period / 50:.4e}
write {name}.raw v(ckp) v(ckn) v(div) v(xdiv.mod0p) v(xdiv.mod0n) i(vdd)
.endc
.end
"""


# RUNS

def divider_edges(vectors, vdd):
    return waves.crossings(vectors["time"], vectors["div"], vdd / 2, "rise")


def one_frequency(header, netlist, vdd, vcc, frequency, folder, temperature):
    period = 1 / frequency
    tag = f"divider_{frequency / 1e6:.0f}"
    lead_bits = bit_sources(vdd, [])

    lead_stop = START_UP + LEAD_CYCLES * LEAD_RATIO * period
    spice.run(deck(header, netlist, vdd, vcc, frequency, lead_stop, lead_bits, temperature, tag + "_lead"),
              folder, tag + "_lead")
    lead = spice.read_raw(folder / f"{tag}_lead.raw")
    anchor = steady_edge(divider_edges(lead, vdd), period)

    changes, lengths, planned = modulus_plan(anchor, period)
    stop = planned[-1] + 2e-9
    spice.run(deck(header, netlist, vdd, vcc, frequency, stop, bit_sources(vdd, changes), temperature, tag),
              folder, tag)
    vectors = spice.read_raw(folder / f"{tag}.raw")
    time = vectors["time"]
    clock = vectors["ckp"] - vectors["ckn"]
    clock_edges = waves.crossings(time, clock, 0.0, "rise")

    edges = divider_edges(vectors, vdd)
    edges = edges[edges > anchor - period / 2]
    if edges.size < len(lengths) + 1 or abs(edges[0] - anchor) > period / 4:
        raise DividerError(f"{tag}: the run lost the lead run's divider phase")
    edges = edges[:len(lengths) + 1]
    errors = count_errors(cycle_counts(clock_edges, edges), np.array(lengths))

    data = vectors["xdiv.mod0p"] - vectors["xdiv.mod0n"]
    crossings = waves.crossings(time, data, 0.0, "both")
    crossings = crossings[(crossings > anchor - LEAD_RATIO * period) & (crossings < edges[-1])]
    margin = retime_margin(clock_edges, crossings)

    keep = time > anchor
    supply = -waves.average(time, vectors["i(vdd)"], time[keep][0], time[-1])
    return {"margin": margin, "errors": errors, "supply": supply}


def environment(args):
    if "SIGNOFF_HEADER" in os.environ:
        return (pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"]),
                pathlib.Path(os.environ["SIGNOFF_DIR"]))
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.lib"
    header.write_text(spice.header_for_hand_runs("tt"))
    netlist = folder / "cells.spice"
    parts = [spice.ROOT / f"build/netlist/{cell}.spice" for cell in CELLS]
    netlist.write_text("".join(part.read_text() for part in parts if part.exists()))
    return header, netlist, HAND_VDD["tt"], HAND_VCC, folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--temp", type=float, help="temperature in C, overriding the corner's")
    parser.add_argument("--folder", default=str(spice.ROOT / "build/divider"), help="folder for hand runs")
    args = parser.parse_args()
    header, netlist, vdd, vcc, folder = environment(args)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {frequency: pool.submit(one_frequency, header, netlist, vdd, vcc, frequency, folder, args.temp)
                for frequency in FREQUENCIES}
        results = {frequency: job.result() for frequency, job in jobs.items()}

    for frequency, result in results.items():
        print(f"cycle errors at {frequency / 1e9:.2f} GHz: {result['errors'].tolist()}", file=sys.stderr)
        print(f"margin_{frequency / 1e6:.0f}_ps = {result['margin'] * 1e12:.1f}")
    worst = max(int(np.max(np.abs(result["errors"]))) for result in results.values())
    print(f"margin_ps = {min(result['margin'] for result in results.values()) * 1e12:.1f}")
    print(f"worst_count_error = {worst}")
    print(f"supply_ma = {results[FREQUENCIES[0]]['supply'] * 1e3:.2f}")
    if worst:
        print("divider: a cycle has the wrong length", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
