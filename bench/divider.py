import argparse
import concurrent.futures
import os
import pathlib
import re
import sys
from time import monotonic

import numpy as np

from bench import spice, waves

FREQUENCIES = (2.52e9, 2.40e9)
SEQUENCE = (21, 29, 22, 27, 23, 26, 24, 28, 25)  # every ratio, and 22, 23, 26, 27 load the first TSPC cell
LEAD_RATIO = 24  # after the sequence
START_UP = 4e-9  # the modulus logic is held in reset until then
FIRST_EDGE = 36  # clock periods before the first DIV edge, at most
STEPS_PER_PERIOD = 16
P_OHMS = 1e3
P_EDGE = 60e-12
P_EARLY = 0.1e-9  # the logic's earliest write after DIV rises, used at 2.40 GHz
P_LIMIT = 2.0e-9  # the latest write that the divider netlist allows, used at 2.52 GHz
CLOCK_OHMS = 50.0
TANK_AMPLITUDE = 0.3  # per side, the oscillator's least amplitude
HAND_VCC = {"tt": 1.5, "ss_hot": 1.425, "ff_cold": 1.575}
HAND_VDD = {"tt": 1.2, "ss_hot": 1.14, "ff_cold": 1.26}
CELLS = ("vcobuf", "div23_cml", "div23_tspc", "retime_cml", "cml2cmos", "pfd", "bias")
OUTBUF_LOAD = 20e-15  # input of the output buffer on the other vcobuf branch
PARK_OHMS = 10e3

# clock chain and output path, each checked for runts
CML_NETS = {"clock": ("ckp", "ckn"), "first cell": ("xdiv.out0p", "xdiv.out0n"),
            "modulus out": ("xdiv.mod0p", "xdiv.mod0n"), "retimed": ("xdiv.retp", "xdiv.retn")}
CMOS_NETS = ("xdiv.ck1", "xdiv.ck2", "xdiv.ck3", "xdiv.ck4", "div")
LATCH_NETS = ("xdiv.mod1", "xdiv.mod2", "xdiv.mod3")  # each closes the P latches of its cell

# retiming margin
PUSHOUT = 0.10
REPLAY_STEPS = 40  # per period
REPLAY_GRID = 1  # time steps per sample of the replayed sources
REPLAY_LEAD = 2  # clock periods before the pulse, for the flip-flop to settle
COARSE_POINTS = 11  # over a period each way
FINE_POINTS = 4  # in each bracket
REPLAY_LOAD = 10e-15  # about the gates of the PFD's DIV input
LATCH_CLOCK = ("ckp_gate", "ckn_gate")  # clock at the latches inside retime_cml


class DividerError(ValueError):
    pass


# EDGES AND COUNTS

def _edges(name, values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise DividerError(f"{name}: need a 1-D array of at least {least} edge times")
    if not np.all(np.isfinite(values)):
        raise DividerError(f"{name}: edge times hold a NaN or infinity")
    if np.any(np.diff(values) <= 0):
        raise DividerError(f"{name}: edge times are not strictly increasing")
    return values


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise DividerError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise DividerError("waveform holds a NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise DividerError("time runs backwards")
    return time, value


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


def sampled_ratios(time, bits, instants, vdd):
    """Ratio 16 + P[3:0] read from the four bit waveforms at each instant."""
    if len(bits) != 4:
        raise DividerError(f"need four P bits, got {len(bits)}")
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise DividerError("a P sample lies outside the record")
    ratios = np.full(instants.shape, 16)
    for bit, wave in enumerate(bits):
        level = np.interp(instants, time, np.asarray(wave, dtype=float)) / vdd
        if not np.all(np.isfinite(level)) or np.any((level > 0.3) & (level < 0.7)):
            raise DividerError(f"P{bit} is between levels when it is read")
        ratios += (level >= 0.7).astype(int) << bit
    return ratios


def expected_lengths(divider_edges, time, bits, vdd, before=50e-12):
    """Length of every cycle, from P just before the edge that starts it.

    P written after edge k sets the cycle from edge k + 1 to edge k + 2, so the P that is
    there at edge k + 1 is the one that counts.
    """
    edges = _edges("divider", divider_edges, 2)
    return sampled_ratios(time, bits, edges[:-1] - before, vdd)


# RUNTS

def cmos_runts(time, value, vdd, low=0.3, high=0.7):
    """Start times of excursions that cross one threshold and turn back before the other."""
    time, value = _waveform(time, value)
    if not vdd > 0:
        raise DividerError("the supply must be positive")
    level = value / vdd
    state = None
    runts = []
    start = None
    for index, share in enumerate(level):
        if share <= low:
            if state == "high" or state is None:
                state = "low"
            elif state == "leaving low":
                runts.append(start)
                state = "low"
            elif state == "leaving high":
                state = "low"
        elif share >= high:
            if state == "low" or state is None:
                state = "high"
            elif state == "leaving high":
                runts.append(start)
                state = "high"
            elif state == "leaving low":
                state = "high"
        else:
            if state == "low":
                state, start = "leaving low", time[index]
            elif state == "high":
                state, start = "leaving high", time[index]
    return np.array(runts)


def cml_runts(time, value, least=0.5):
    """Start times of differential pulses whose peak stays under least times the swing.

    A pulse runs from one zero crossing to the next. The swing is the larger of the median
    peaks of the high and the low pulses, so a run of runts cannot set its own scale.
    """
    time, value = _waveform(time, value)
    cross = waves.crossings(time, value, 0.0, "both")
    if cross.size < 3:
        raise DividerError("fewer than two whole pulses in the record")
    starts, peaks, highs = [], [], []
    for first, second in zip(cross[:-1], cross[1:]):
        inside = (time > first) & (time < second)
        if not np.any(inside):
            peak, high = 0.0, bool(np.interp((first + second) / 2, time, value) > 0)
        else:
            segment = value[inside]
            high = bool(segment.mean() > 0)
            peak = float(np.max(segment) if high else -np.min(segment))
        starts.append(first)
        peaks.append(max(peak, 0.0))
        highs.append(high)
    peaks, highs = np.array(peaks), np.array(highs)
    if highs.all() or not highs.any():
        raise DividerError("pulses of one sign only")
    swing = max(np.median(peaks[highs]), np.median(peaks[~highs]))
    return np.array(starts)[peaks < least * swing]


# DELAY AND P WINDOW

def sampling_edges(clock_edges, data_crossings):
    """First clock edge after each data crossing."""
    clock = _edges("clock", clock_edges, 2)
    data = _edges("data", data_crossings, 1)
    after = np.searchsorted(clock, data, "right")
    if np.any(after >= clock.size):
        raise DividerError("a data crossing has no clock edge after it")
    return clock[after]


def divider_delays(clock_edges, data_rises, divider_rises):
    """Delay of each DIV rise after the clock edge that retimed the modulus rise before it."""
    rises = _edges("modulus", data_rises, 1)
    divider = _edges("divider", divider_rises, 1)
    last = np.searchsorted(rises, divider, "left") - 1
    if np.any(last < 0):
        raise DividerError("a divider edge has no modulus rise before it")
    sampled = sampling_edges(clock_edges, rises[last])
    delays = divider - sampled
    if np.any(delays <= 0):
        raise DividerError("a divider edge comes before its retiming clock edge")
    return delays


def first_latch(divider_rises, latch_rises):
    """Time from each DIV rise to the first P latch that closes before the next DIV rise."""
    divider = _edges("divider", divider_rises, 2)
    latches = np.sort(np.asarray(latch_rises, dtype=float))
    if latches.size == 0 or not np.all(np.isfinite(latches)):
        raise DividerError("no latch edges")
    window = []
    for start, stop in zip(divider[:-1], divider[1:]):
        inside = latches[(latches > start) & (latches < stop)]
        if inside.size == 0:
            raise DividerError(f"no P latch closes between DIV edges at {start:.4e} and {stop:.4e} s")
        window.append(inside[0] - start)
    return np.array(window)


def write_delays(divider_rises, bit_crossings):
    """Time from the last DIV rise to each P crossing."""
    divider = _edges("divider", divider_rises, 1)
    crossings = np.sort(np.asarray(bit_crossings, dtype=float))
    if crossings.size == 0:
        raise DividerError("P never changes")
    last = np.searchsorted(divider, crossings, "right") - 1
    if np.any(last < 0):
        raise DividerError("P changes before the first DIV edge")
    return crossings - divider[last]


# RETIMING MARGIN

def pulse_slacks(clock_edges, rises, falls):
    """Setup and hold slack of every modulus pulse, each the least over its two edges."""
    clock = _edges("clock", clock_edges, 2)
    rises = _edges("rise", rises, 1)
    falls = _edges("fall", falls, 1)
    if rises.size != falls.size or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise DividerError("modulus rises and falls do not pair into pulses")
    both = np.concatenate((rises, falls))
    if both.min() <= clock[0] or both.max() >= clock[-1]:
        raise DividerError("a modulus edge has no clock edge on one side")
    after = np.searchsorted(clock, both, "right")
    setup = (clock[after] - both).reshape(2, -1).min(axis=0)
    hold = (both - clock[after - 1]).reshape(2, -1).min(axis=0)
    return setup, hold


def clock_to_q(time, q, rise_edge, fall_edge, start, period, least=0.5):
    """Clock-to-Q of the Q rise after rise_edge and the Q fall after fall_edge.

    Q may cross zero only once within a period after each edge and nowhere else after
    start, and its pulse must reach least times the depth of its low level at start;
    otherwise the flip-flop took the data at another edge or gave a runt, and both are
    infinite.
    """
    if not (start < rise_edge < fall_edge and period > 0):
        raise DividerError("edges out of order")
    time, q = _waveform(time, q)
    if not time[0] <= start < time[-1]:
        raise DividerError("the start lies outside the record")
    low = -np.interp(start, time, q)
    if not low > 0:
        raise DividerError("Q is not low at the start")
    cross = waves.crossings(time, q, 0.0, "both")
    cross = cross[cross > start]
    up = waves.crossings(time, q, 0.0, "rise")
    down = waves.crossings(time, q, 0.0, "fall")
    up = up[(up > rise_edge) & (up < rise_edge + period)]
    down = down[(down > fall_edge) & (down < fall_edge + period)]
    if up.size != 1 or down.size != 1 or cross.size != 2:
        return np.inf, np.inf
    if q[(time > up[0]) & (time < down[0])].max(initial=0.0) < least * low:
        return np.inf, np.inf
    return float(up[0] - rise_edge), float(down[0] - fall_edge)


def reference_clock_to_q(delays, rise, fall):
    """Clock-to-Q of the clean delay nearest the middle of the clean span, far from both edges."""
    delays = np.asarray(delays, dtype=float)
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if not delays.shape == rise.shape == fall.shape or delays.ndim != 1:
        raise DividerError("delays and clock-to-Q lists differ in length")
    clean = np.flatnonzero(np.isfinite(rise) & np.isfinite(fall))
    if clean.size == 0:
        raise DividerError("no delay gave a clean clock-to-Q")
    middle = (delays[clean].min() + delays[clean].max()) / 2
    best = clean[np.argmin(np.abs(delays[clean] - middle))]
    return float(rise[best]), float(fall[best])


def pushouts(rise_delays, fall_delays, reference):
    """Worse of the two clock-to-Q push-outs against the reference pair (rise, fall)."""
    rise = np.asarray(rise_delays, dtype=float)
    fall = np.asarray(fall_delays, dtype=float)
    if rise.shape != fall.shape or rise.ndim != 1 or rise.size == 0:
        raise DividerError("clock-to-Q lists differ in length or are empty")
    if np.any(np.isnan(rise)) or np.any(np.isnan(fall)) or np.any(rise <= 0) or np.any(fall <= 0):
        raise DividerError("clock-to-Q must be positive")
    rise_reference, fall_reference = reference
    if not (np.isfinite(rise_reference) and rise_reference > 0 and np.isfinite(fall_reference)
            and fall_reference > 0):
        raise DividerError("the reference clock-to-Q must be positive and finite")
    return np.maximum(rise / rise_reference, fall / fall_reference) - 1


def boundaries(delays, pushout, limit=PUSHOUT):
    """Extra data delays, earlier and later, at which the push-out first reaches limit.

    The walk starts at the least push-out and goes out both ways. Each boundary is
    interpolated between the last point under the limit and the first over it, or is the
    last one under it when the first over it has no clean clock-to-Q. Also returns the
    two brackets.
    """
    delays = np.asarray(delays, dtype=float)
    pushout = np.asarray(pushout, dtype=float)
    if delays.shape != pushout.shape or delays.ndim != 1 or delays.size < 3:
        raise DividerError("delays and push-outs differ in length or are too few")
    if not np.all(np.isfinite(delays)) or np.any(np.isnan(pushout)):
        raise DividerError("delays must be finite and push-outs not NaN")
    order = np.argsort(delays)
    delays, pushout = delays[order], pushout[order]
    if np.any(np.diff(delays) == 0):
        raise DividerError("a delay appears twice")
    best = int(np.argmin(pushout))
    if not pushout[best] < limit:
        raise DividerError("no delay gives a clock-to-Q within the limit")
    found = []
    for step in (-1, 1):
        index = best + step
        while 0 <= index < delays.size and pushout[index] < limit:
            index += step
        if not 0 <= index < delays.size:
            raise DividerError("the push-out never reaches the limit on one side: the search stopped short")
        inner = index - step
        if np.isfinite(pushout[index]):
            share = (limit - pushout[inner]) / (pushout[index] - pushout[inner])
            edge = delays[inner] + share * (delays[index] - delays[inner])
        else:
            edge = delays[inner]
        found.append((float(edge), (float(delays[inner]), float(delays[index]))))
    (early, early_bracket), (late, late_bracket) = found
    return early, late, early_bracket, late_bracket


# DECKS

def subckt_ports(netlist_text, cell):
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", netlist_text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise DividerError(f"cell {cell} is missing from the netlist")
    return found.group(1).split()


def bias_lines(netlist_text):
    """The bias cell joined by port name, with a zero-volt source that measures IB_RET.

    Unused current outputs are parked on resistors so their drains sit in range.
    """
    used = {"IB_DIV": "ib_div", "IB_BUF": "ib_buf", "EN": "vdd", "VDD": "vdd", "VSS": "0"}
    nets, lines = [], []
    for port in subckt_ports(netlist_text, "bias"):
        name = port.upper()
        if name in used:
            nets.append(used[name])
        elif name == "IB_RET":
            nets.append("ib_ret_source")
            lines.append("Vib_ret ib_ret_source ib_ret 0")
        elif name.startswith("IB_"):
            nets.append(name.lower())
            lines.append(f"R{name.lower()} {name.lower()} 0 {PARK_OHMS:.0f}")
        else:
            nets.append(f"bias_{name.lower()}")
    return [f"xbias {' '.join(nets)} bias"] + lines


def clock_lines(vcc, frequency):
    return "\n".join([
        f"VTP tp_source 0 sin({vcc} {TANK_AMPLITUDE} {frequency} 0 0 90)",
        f"VTN tn_source 0 sin({vcc} {TANK_AMPLITUDE} {frequency} 0 0 270)",
        f"RTP tp_source tp {CLOCK_OHMS}",
        f"RTN tn_source tn {CLOCK_OHMS}",
        "xbuffer tp tn ib_buf ckp ckn outp outn vdd 0 vcobuf",
        f"COUTP outp 0 {OUTBUF_LOAD:.3e}",
        f"COUTN outn 0 {OUTBUF_LOAD:.3e}"])


def state_table(sequence=SEQUENCE, lead=LEAD_RATIO):
    """d_state table: the first ratio in reset, then the next one of the sequence at every DIV edge."""
    ratios = list(sequence) + [lead]
    lines = []
    for state, ratio in enumerate(ratios):
        levels = " ".join(f"{(ratio - 16) >> bit & 1}s" for bit in range(4))
        lines.append(f"{state} {levels} 0 -> {min(state + 1, len(ratios) - 1)}")
    return "\n".join(lines) + "\n"


def temperature_line(temperature):
    return "" if temperature is None else f".temp {temperature:g}"


def saved_vectors():
    names = ["tp", "tn", "ckp", "ckn", "div", "p0", "p1", "p2", "p3"]
    names += [net for pair in CML_NETS.values() for net in pair if net not in ("ckp", "ckn")]
    names += list(CMOS_NETS[:-1]) + list(LATCH_NETS)
    return " ".join(f"v({name})" for name in names) + " i(vdd) i(vib_ret)"


def deck(header, netlist, netlist_text, vdd, vcc, frequency, stop, write_delay, states, temperature, name):
    period = 1 / frequency
    bits = " ".join(f"bit{bit}" for bit in range(4))
    drives = "\n".join(f"RP{bit} pd{bit} p{bit} {P_OHMS:.0f}" for bit in range(4))
    return f"""* divider at {frequency / 1e9:.2f} GHz, modulus stepping on every DIV edge
.include {header}
{temperature_line(temperature)}
.include {netlist}
.include {spice.ROOT / 'spice/divider.sp'}
.global sub!
VSUB sub! 0 0

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
{chr(10).join(bias_lines(netlist_text))}

* OSCILLATOR AND BUFFER
* Started at a peak rather than a crossing, so the tank's swing is full from the first cycle.
{clock_lines(vcc, frequency)}

* MODULUS LOGIC, BENCH STAND-IN
* P steps to the next ratio {write_delay * 1e9:.1f} ns after each DIV edge,
* with a {P_EDGE * 1e12:.0f} ps edge through {P_OHMS:.0f} ohm.
VRELEASE release 0 pwl(0 {vdd} {START_UP:.3e} {vdd} {START_UP + P_EDGE:.3e} 0)
VZERO zero 0 0
ainputs [div release zero] [d_div d_release d_zero] threshold
.model threshold adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12)
alogic [d_zero] d_div d_release [{bits}] ratios
.model ratios d_state(clk_delay={write_delay - P_EDGE / 2:.4e} reset_delay=1e-12 state_file="{states}" reset_state=0)
adrive [{bits}] [pd0 pd1 pd2 pd3] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise={P_EDGE:.3e} t_fall={P_EDGE:.3e})
{drives}

* DIVIDER AND ITS LOAD
xdiv ckp ckn p0 p1 p2 p3 div ib_div ib_ret vdd 0 divider
xpfd 0 div vdd up upb dn dnb vdd 0 pfd

* rshunt gives the dynamic nodes of the TSPC cells a DC path, so the operating point converges.
* At 1e9 it did not converge at tt and 125 C. At 1e8 each node leaks about 12 nA at 1.2 V, which
* moves a 3 fF dynamic node by 1.6 mV in one 0.4 ns period. At 1e7 the bias cell's currents rose 4 %.
* reltol 2e-3 and 16 steps a period keep this long run short. Against 1e-3 and 20 steps they move
* DIV by 1.6 ps and the retiming margins by under 0.5 ps.
.option method=trap rshunt=1e8 reltol=2e-3
.control
set filetype=binary
* The operating point still ends in NaN on ff models at 125 C. The last fallback is then a
* transient from zero, which fails at ngspice's 100 ns steps and succeeds at 10 ps steps over 10 ns.
optran 1 1 1 10p 10n 0
tran {period / STEPS_PER_PERIOD:.4e} {stop:.4e} 0 {period / STEPS_PER_PERIOD:.4e}
write {name}.raw {saved_vectors()}
rusage time
.endc
.end
"""


def pwl(grid, time, value, shift=0.0):
    """Arguments of pwl(time, ...) for value delayed by shift on the grid, holding its end values."""
    levels = np.interp(grid - shift, time, value)
    return ", ".join(f"{t:.5e}, {v:.5f}" for t, v in zip(grid, levels))


def replay_deck(header, netlist, vdd, records, instances, bias_current, temperature, name):
    """retime_cml alone on recorded clocks, each instance with its record's data delayed by its own delay.

    Every delay is a whole number of steps of the sources' shared grid, so each delayed source
    replays the same samples.
    """
    period = next(iter(records.values()))["period"]
    step = period / REPLAY_STEPS
    stop = max(record["stop"] for record in records.values())
    grid = np.arange(0.0, stop + step * REPLAY_GRID, step * REPLAY_GRID)
    lines = [f"* retime_cml on the recorded clock and data, {len(instances)} data delays",
             f".include {header}", temperature_line(temperature), f".include {netlist}",
             ".global sub!", "VSUB sub! 0 0", "", "* SUPPLY", f"VDD vdd 0 {vdd}", "",
             "* RECORDED CLOCKS AND DELAYED DATA",
             "* The sources and the bias current are bench stand-ins that replay the divider run.",
             "* The sources are B sources because a PWL source sets a breakpoint at every sample, and",
             "* ngspice restarts with a tenth of the step after each one."]
    for key, record in records.items():
        lines += [f"BCKP_{key} ckp_{key} 0 V=pwl(time, {pwl(grid, record['time'], record['ckp'])})",
                  f"BCKN_{key} ckn_{key} 0 V=pwl(time, {pwl(grid, record['time'], record['ckn'])})"]
    saved = []
    for index, (key, delay) in enumerate(instances):
        record = records[key]
        lines += [f"BDP{index} dp{index} 0 V=pwl(time, {pwl(grid, record['time'], record['dp'], delay)})",
                  f"BDN{index} dn{index} 0 V=pwl(time, {pwl(grid, record['time'], record['dn'], delay)})",
                  f"IRET{index} vdd ib{index} DC {bias_current:.4e}",
                  f"xretime{index} ckp_{key} ckn_{key} dp{index} dn{index} qp{index} qn{index} ib{index} vdd 0 "
                  "retime_cml",
                  f"xoutput{index} qp{index} qn{index} out{index} vdd 0 cml2cmos",
                  f"xcwp{index} qp{index} 0 cparasitic C=2f",
                  f"xcwn{index} qn{index} 0 cparasitic C=2f",
                  f"COUT{index} out{index} 0 {REPLAY_LOAD:.3e}"]
        saved += [f"v(qp{index})", f"v(qn{index})"] + [f"v(xretime{index}.{net})" for net in LATCH_CLOCK]
    lines += [".option method=trap", ".control", "set filetype=binary",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"write {name}.raw {' '.join(saved)}",
              "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


# RUNS

def differential(vectors, pair):
    return vectors[pair[0]] - vectors[pair[1]]


def replay_record(vectors, clock_edges, rise, fall, period):
    """Window of the divider run around one modulus pulse, starting at a clock crossing."""
    time = vectors["time"]
    first = clock_edges[np.searchsorted(clock_edges, rise) - 1] - REPLAY_LEAD * period
    crossings = waves.crossings(time, differential(vectors, CML_NETS["clock"]), 0.0, "both")
    begin = crossings[np.argmin(np.abs(crossings - first))]
    rise_edge = sampling_edges(clock_edges, [rise])[0]
    fall_edge = sampling_edges(clock_edges, [fall])[0]
    stop = fall_edge + period - begin
    keep = (time > begin - 2 * period) & (time < begin + stop + 2 * period)
    pair = CML_NETS["modulus out"]
    return {"time": time[keep] - begin, "ckp": vectors["ckp"][keep], "ckn": vectors["ckn"][keep],
            "dp": vectors[pair[0]][keep], "dn": vectors[pair[1]][keep], "stop": stop, "period": period,
            "rise_edge": rise_edge - begin, "fall_edge": fall_edge - begin,
            "settled": rise_edge - begin - 1.5 * period}


def timed_run(deck_text, folder, name):
    began = monotonic()
    log = spice.run(deck_text, folder, name)
    found = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    cpu = f"{float(found.group(1)):.0f} s of analysis, " if found else ""
    print(f"{name}: {cpu}{monotonic() - began:.0f} s of wall time", file=sys.stderr)


def replay(setup, records, instances, bias_current, name):
    """Clock-to-Q of every instance, from the clock at its latches (after the cell's clock buffers)."""
    header, netlist, vdd, folder, temperature = setup
    timed_run(replay_deck(header, netlist, vdd, records, instances, bias_current, temperature, name), folder, name)
    vectors = spice.read_raw(folder / f"{name}.raw")
    time = vectors["time"]
    rise, fall = [], []
    for index, (key, _) in enumerate(instances):
        record = records[key]
        gates = vectors[f"xretime{index}.{LATCH_CLOCK[0]}"] - vectors[f"xretime{index}.{LATCH_CLOCK[1]}"]
        latch_edges = waves.crossings(time, gates, 0.0, "rise")
        rise_edge, fall_edge = sampling_edges(latch_edges, [record["rise_edge"], record["fall_edge"]])
        q = vectors[f"qp{index}"] - vectors[f"qn{index}"]
        up, down = clock_to_q(time, q, rise_edge, fall_edge, record["settled"], record["period"])
        rise.append(up)
        fall.append(down)
    return np.array(rise), np.array(fall)


def sweep(lowest, highest, points, step):
    """Delays from lowest to highest in whole grid steps, without repeats."""
    return np.unique(np.round(np.linspace(lowest, highest, points) / step)) * step


def retime_margin(setup, records, bias_current, tag):
    """Setup and hold margin from a coarse sweep of the data delay over a period each way and
    a fine one in both brackets.

    Later delays replay the pulse with the least setup slack and earlier ones the pulse with
    the least hold slack.
    """
    period = records["setup"]["period"]
    step = period * REPLAY_GRID / REPLAY_STEPS

    def instances(delays):
        return [("setup" if delay >= 0 else "hold", delay) for delay in delays]

    coarse = sweep(-period, period, COARSE_POINTS, step)
    rise, fall = replay(setup, records, instances(coarse), bias_current, f"{tag}_coarse")
    reference = reference_clock_to_q(coarse, rise, fall)
    _, _, early, late = boundaries(coarse, pushouts(rise, fall, reference))
    fine = np.concatenate([sweep(*bracket, FINE_POINTS + 2, step)[1:-1] for bracket in (early, late)])
    fine = np.setdiff1d(fine, coarse)
    rise_fine, fall_fine = replay(setup, records, instances(fine), bias_current, f"{tag}_fine")
    delays = np.concatenate((coarse, fine))
    rise, fall = np.concatenate((rise, rise_fine)), np.concatenate((fall, fall_fine))
    hold, later, _, _ = boundaries(delays, pushouts(rise, fall, reference))
    return {"setup": later, "hold": -hold, "clock_to_q": min(reference)}


def one_frequency(header, netlist, vdd, vcc, frequency, write_delay, folder, temperature, counts_only=False):
    period = 1 / frequency
    tag = f"divider_{frequency / 1e6:.0f}"
    netlist_text = pathlib.Path(netlist).read_text()
    states = f"{tag}.states"
    (folder / states).write_text(state_table())
    stop = START_UP + (FIRST_EDGE + sum(SEQUENCE)) * period + 0.5e-9
    timed_run(deck(header, netlist, netlist_text, vdd, vcc, frequency, stop, write_delay, states, temperature, tag),
              folder, tag)
    vectors = spice.read_raw(folder / f"{tag}.raw")
    time = vectors["time"]
    clock_edges = waves.crossings(time, differential(vectors, CML_NETS["clock"]), 0.0, "rise")

    # counts
    edges = waves.crossings(time, vectors["div"], vdd / 2, "rise")
    edges = edges[edges > START_UP]
    if edges.size < len(SEQUENCE) + 1:
        raise DividerError(f"{tag}: {edges.size} DIV edges after the start-up, {len(SEQUENCE) + 1} needed")
    edges = edges[:len(SEQUENCE) + 1]
    bits = [vectors[f"p{bit}"] for bit in range(4)]
    expected = expected_lengths(edges, time, bits, vdd)
    if tuple(expected) != SEQUENCE:
        raise DividerError(f"{tag}: the modulus logic wrote {expected.tolist()}")
    errors = count_errors(cycle_counts(clock_edges, edges), expected)

    # runts from the first judged edge on
    judged = time >= edges[0] - period
    runts = {}
    for label, pair in CML_NETS.items():
        runts[label] = cml_runts(time[judged], differential(vectors, pair)[judged])
    for net in CMOS_NETS:
        runts[net] = cmos_runts(time[judged], vectors[net][judged], vdd)
    latches = np.concatenate([waves.crossings(time, vectors[net], vdd / 2, "rise") for net in LATCH_NETS])
    if counts_only:
        return {"errors": errors, "runts": runts, "window": first_latch(edges, latches)}

    # delay, latency and P window
    modulus = differential(vectors, CML_NETS["modulus out"])
    rises = waves.crossings(time, modulus, 0.0, "rise")
    falls = waves.crossings(time, modulus, 0.0, "fall")
    delays = divider_delays(clock_edges, rises, edges[1:])
    tank = waves.crossings(time, vectors["tp"] - vectors["tn"], 0.0, "rise")
    tank = tank[(tank > edges[0]) & (tank < clock_edges[-1])]
    buffer_delay = clock_edges[np.searchsorted(clock_edges, tank)] - tank
    window = first_latch(edges, latches)
    written = write_delays(edges, np.concatenate([waves.crossings(time, wave, vdd / 2, "both") for wave in bits]))

    # retiming margin on the pulses with the least setup and hold slack
    pulse_rises = rises[(rises > edges[0]) & (rises < edges[-1])]
    after = np.searchsorted(falls, pulse_rises, "right")
    if np.any(after >= falls.size):
        raise DividerError(f"{tag}: a modulus pulse does not end in the record")
    pulse_falls = falls[after]
    setup_slack, hold_slack = pulse_slacks(clock_edges, pulse_rises, pulse_falls)
    bias_current = float(np.mean(vectors["i(vib_ret)"][judged]))
    if not bias_current > 0:
        raise DividerError(f"{tag}: the bias cell gives the retiming flip-flop {bias_current:.3e} A")
    records, slacks = {}, {}
    for side, slack in (("setup", setup_slack), ("hold", hold_slack)):
        worst = int(np.argmin(slack))
        records[side] = replay_record(vectors, clock_edges, pulse_rises[worst], pulse_falls[worst], period)
        slacks[side] = float(slack[worst])
    margins = retime_margin((header, netlist, vdd, folder, temperature), records, bias_current, tag)

    supply = -waves.average(time, vectors["i(vdd)"], edges[0], edges[-1])
    return {"errors": errors, "runts": runts, "delays": delays, "buffer_delay": buffer_delay, "window": window,
            "written": written, "margins": margins, "supply": supply, "slack": slacks}


def counts_at(header, netlist, vdd, vcc, folder, temperature, frequencies):
    """Counts and runts over the ratio sequence at each frequency, P written at the latest legal time."""
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {frequency: pool.submit(one_frequency, header, netlist, vdd, vcc, frequency, P_LIMIT, folder,
                                       temperature, True)
                for frequency in frequencies}
        results = {frequency: job.result() for frequency, job in jobs.items()}
    for frequency, result in results.items():
        mhz = f"{frequency / 1e6:.0f}"
        runts = sum(times.size for times in result["runts"].values())
        print(f"cycle errors at {frequency / 1e9:.3f} GHz: {result['errors'].tolist()}", file=sys.stderr)
        print(f"count_error_{mhz} = {int(np.max(np.abs(result['errors'])))}")
        print(f"runts_{mhz} = {runts}")
        print(f"p_window_{mhz}_ns = {float(result['window'].min()) * 1e9:.3f}")
        if np.any(result["errors"]) or runts:
            failures.append(f"the divider miscounts or gives a runt at {frequency / 1e9:.3f} GHz")
        if result["window"].min() < P_LIMIT:
            failures.append(f"a P latch closes before {P_LIMIT * 1e9:.1f} ns at {frequency / 1e9:.3f} GHz")
    for failure in failures:
        print(f"divider: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


def environment(args):
    if "SIGNOFF_HEADER" in os.environ:
        temperature = os.environ.get("SIGNOFF_TEMP")
        return (pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"]),
                pathlib.Path(os.environ["SIGNOFF_DIR"]), None if temperature is None else float(temperature))
    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.lib"
    header.write_text(spice.header_for_hand_runs(args.corner))
    netlist = folder / "cells.spice"
    parts = [spice.ROOT / f"build/netlist/{cell}.spice" for cell in CELLS]
    netlist.write_text("".join(part.read_text() for part in parts))
    return header, netlist, HAND_VDD[args.corner], HAND_VCC[args.corner], folder, args.temp


def main():
    parser = argparse.ArgumentParser(description="Divider counts, runts, delay, P window and retiming margin")
    parser.add_argument("--corner", default="tt", choices=sorted(HAND_VDD), help="corner of a hand run")
    parser.add_argument("--temp", type=float, help="temperature of a hand run in C, overriding the corner's")
    parser.add_argument("--folder", default=str(spice.ROOT / "build/divider"), help="folder for hand runs")
    parser.add_argument("--counts-at", type=float, nargs="+", metavar="GHZ",
                        help="only the counts and runts at these oscillator frequencies (hand runs)")
    args = parser.parse_args()
    header, netlist, vdd, vcc, folder, temperature = environment(args)
    netlist_text = pathlib.Path(netlist).read_text()
    for cell in CELLS:
        subckt_ports(netlist_text, cell)
    if args.counts_at:
        counts_at(header, netlist, vdd, vcc, folder, temperature, [ghz * 1e9 for ghz in args.counts_at])
        return

    write = {FREQUENCIES[0]: P_LIMIT, FREQUENCIES[1]: P_EARLY}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {frequency: pool.submit(one_frequency, header, netlist, vdd, vcc, frequency, write[frequency],
                                       folder, temperature)
                for frequency in FREQUENCIES}
        results = {frequency: job.result() for frequency, job in jobs.items()}

    failures = []
    for frequency, result in results.items():
        mhz = f"{frequency / 1e6:.0f}"
        margins = result["margins"]
        print(f"cycle errors at {frequency / 1e9:.2f} GHz: {result['errors'].tolist()}", file=sys.stderr)
        print(f"margin_{mhz}_ps = {min(margins['setup'], margins['hold']) * 1e12:.1f}")
        print(f"setup_margin_{mhz}_ps = {margins['setup'] * 1e12:.1f}")
        print(f"hold_margin_{mhz}_ps = {margins['hold'] * 1e12:.1f}")
        for label, times in result["runts"].items():
            if times.size:
                failures.append(f"runt on {label} at {frequency / 1e9:.2f} GHz, "
                                f"{', '.join(f'{t * 1e9:.3f}' for t in times)} ns")
    every = list(results.values())
    delays = np.concatenate([result["delays"] for result in every])
    window = min(float(result["window"].min()) for result in every)
    worst = max(int(np.max(np.abs(result["errors"]))) for result in every)
    runts = sum(times.size for result in every for times in result["runts"].values())
    margin = min(min(result["margins"]["setup"], result["margins"]["hold"]) for result in every)
    print(f"margin_ps = {margin * 1e12:.1f}")
    print(f"clock_to_q_ps = {min(result['margins']['clock_to_q'] for result in every) * 1e12:.1f}")
    print(f"setup_slack_ps = {min(result['slack']['setup'] for result in every) * 1e12:.1f}")
    print(f"hold_slack_ps = {min(result['slack']['hold'] for result in every) * 1e12:.1f}")
    print(f"worst_count_error = {worst}")
    print(f"runts = {runts}")
    print(f"div_delay_ps = {np.mean(delays) * 1e12:.1f}")
    print(f"div_delay_spread_ps = {np.ptp(delays) * 1e12:.1f}")
    print(f"buffer_delay_ps = {np.mean(np.concatenate([r['buffer_delay'] for r in every])) * 1e12:.1f}")
    print(f"p_window_ns = {window * 1e9:.3f}")
    print(f"p_written_early_ns = {results[FREQUENCIES[1]]['written'].min() * 1e9:.3f}")
    print(f"p_written_late_ns = {results[FREQUENCIES[0]]['written'].max() * 1e9:.3f}")
    print(f"supply_ma = {results[FREQUENCIES[0]]['supply'] * 1e3:.2f}")
    if worst:
        failures.append("a cycle has the wrong length")
    if window < P_LIMIT:
        failures.append(f"a P latch closes {window * 1e9:.3f} ns after DIV rises, before the "
                        f"{P_LIMIT * 1e9:.1f} ns that the divider netlist allows")
    for failure in failures:
        print(f"divider: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasurementError, DividerError, ValueError, KeyError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
