import concurrent.futures
import math
import os
import pathlib
import re
import sys
import time as clock

import numpy as np

from bench import spice, vco, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["refdiv2", "pfd", "cp", "lpf", "bias", "vco", "coil", "vcobuf"]

# TIMING
REF_HZ = 200e6
COMPARE_HZ = REF_HZ / 2
PERIOD = 1 / COMPARE_HZ
REF_EDGE = 100e-12
DIV_EDGE = 50e-12
TIME_STEP = 20e-12
FIRST_REF_EDGE = 1e-9
RELEASE_LEAD = 3e-9               # hold and offset released this long before a PH0 edge, with GATE low

# RUNS
PH0_LATENCY = 0.35e-9             # REFIN to PH0, a guess that only places the held run's trials
HELD_SINK_PERIODS = 2
HELD_PATTERN = [0, 1, 0, 1, 0, 1]
HELD_SKIP = 2
FILTER_PERIODS = 8
FILTER_MEASURE = 4
HARMONICS = 6
SAMPLES_PER_PERIOD = 500
DELAY_TOLERANCE = 5e-12
SETTLED = 0.05                    # largest change of the ripple over the last period

# OPERATING POINT
# The held run tries two divider delays about TRIAL_CENTRE. The first cut balances 0.2 to 0.3 ns
# later than the 1.25 ns operating point, so the trials are centred there and PH0's own latency
# (0.3 to 0.5 ns, guessed as PH0_LATENCY) still leaves the balance between them.
TRIAL_CENTRE = 1.45e-9
TRIAL_STEP = 0.2e-9
VTUNE = vco.VMID
TRIM = 8
TOP_CHANNEL_HZ = 2.52e9           # highest oscillator gain of the range
PORT_WIDTH = 1e-6                 # rppd of the control port stand-in
TRIAL_LENGTHS = (10e-6, 20e-6)
TRIAL_SIDES = (20e-6, 40e-6)

# LOADS
GATE_WIRE = "20f"
STB_WIRE = "10f"
REF_WIRE = "10f"


class SpurError(ValueError):
    pass


# MEASUREMENT

def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise SpurError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpurError("waveform holds a NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time does not rise monotonically")
    return time, value


def fundamental(time, value, frequency, start, periods, harmonics=HARMONICS):
    """Peak amplitude of the component at frequency over whole periods from start.

    The waveform is resampled on a uniform grid and fitted with an offset, a slope and the
    first harmonics, so a slow drift of the filter does not leak into the fundamental.
    """
    time, value = _series(time, value)
    if not (math.isfinite(frequency) and frequency > 0):
        raise SpurError(f"frequency {frequency!r} is not positive")
    if int(periods) != periods or periods < 2:
        raise SpurError("the fit needs two or more whole periods")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise SpurError("fit window lies outside the waveform")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 20 * periods:
        raise SpurError("too few samples in the fit window")
    grid = start + np.arange(int(periods) * SAMPLES_PER_PERIOD) / (frequency * SAMPLES_PER_PERIOD)
    sampled = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * (grid - start)
    columns = [np.ones_like(grid), (grid - start) * frequency]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)
    return float(np.hypot(solution[2], solution[3]))


def spur_dbc(amplitude, gain, reference=COMPARE_HZ):
    """Sideband of a ripple of peak amplitude (V) on a tuning gain (Hz/V), narrow-band FM."""
    values = np.array([amplitude, gain, reference], dtype=float)
    if not np.all(np.isfinite(values)):
        raise SpurError("spur input is not finite")
    if amplitude <= 0:
        raise SpurError(f"ripple amplitude {amplitude!r} is not positive")
    if gain <= 0:
        raise SpurError(f"oscillator gain {gain!r} is not positive: frequency must rise with vctrl")
    if reference <= 0:
        raise SpurError(f"reference frequency {reference!r} is not positive")
    return 20 * math.log10(gain * amplitude / (2 * reference))


def gating_gain_db(ungated, gated):
    """Spur reduction of the gated offset against the ungated one, in dB."""
    if not (math.isfinite(ungated) and math.isfinite(gated)):
        raise SpurError("spur levels are not finite")
    return float(ungated - gated)


def charge_per_period(time, current, starts, period=PERIOD):
    """Mean charge in whole periods that begin at starts."""
    time, current = _series(time, current)
    if len(starts) < 1:
        raise SpurError("no period to measure")
    return float(np.mean([waves.average(time, current, start, start + period) * period for start in starts]))


def balance_delay(delays, charges):
    """Divider delay at which the net charge per period is zero, from a straight line through the trials.

    Charge must rise with the delay (a later divider edge lengthens UP), and the zero must lie
    within the trials or half their span beyond them.
    """
    delays = np.asarray(delays, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if delays.ndim != 1 or delays.shape != charges.shape or delays.size < 2:
        raise SpurError("delays and charges must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(charges))):
        raise SpurError("delays or charges hold a NaN or infinity")
    span = np.ptp(delays)
    if span <= 0:
        raise SpurError("the trial delays coincide")
    slope, offset = np.polyfit(delays, charges, 1)
    if slope <= 0:
        raise SpurError("charge does not rise with the divider delay: check the sign of UP and DN")
    zero = -offset / slope
    if not delays.min() - span / 2 <= zero <= delays.max() + span / 2:
        raise SpurError(f"balance at {zero * 1e9:.3f} ns lies far outside the trials")
    return float(zero), float(slope)


def pulse_centres(time, value, level, references, period=PERIOD):
    """Centre of the first high pulse after each reference edge, relative to that edge."""
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    centres = []
    for edge in references:
        rise = rises[(rises > edge - period / 2) & (rises < edge + period / 2)]
        if rise.size != 1:
            raise SpurError(f"{rise.size} rising edges within half a period of {edge:.4e} s")
        fall = falls[falls > rise[0]]
        if fall.size == 0 or fall[0] > rise[0] + period:
            raise SpurError(f"pulse from {rise[0]:.4e} s does not end within a period")
        centres.append(((rise[0] + fall[0]) / 2 - edge, fall[0] - rise[0], rise[0] - edge))
    return np.array(centres)


# NETLISTS

def subckt_ports(text, name):
    """Port names of a subcircuit, continuation lines included."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", joined, flags=re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SpurError(f"no subcircuit {name} in the netlist")
    return [word.upper() for word in match.group(1).split() if "=" not in word]


def instance(text, name, label, nets):
    """Instance line of a subcircuit with its ports looked up by name, whatever their order."""
    ports = subckt_ports(text, name)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SpurError(f"{name} has ports that the bench does not drive: {', '.join(missing)}")
    return f"X{label} {' '.join(nets[port] for port in ports)} {name}"


def cell_nets():
    grounded = {port: "0" for port in ("PRESET", "PLO", "PMID", "PHI")}
    return {
        "refdiv2": {"REFIN": "refin", "EN": "vdd", "PS0": "vdd", "PS1": "vdd", "PH0": "ref",
                    "PH90": "ph90", "PH180": "ph180", "PH270": "ph270", "GATE": "gate", "STB": "stb",
                    "VDD": "vdd", "VSS": "0"},
        "pfd": {"REF": "ref", "DIV": "div", "HOLD": "hold", "UP": "up", "UPB": "upb", "DN": "dn",
                "DNB": "dnb", "VDD": "vdd", "VSS": "0"},
        "cp": {"UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb", "GATE": "gate", "OFFEN": "offen",
               "T0": "t0", "T1": "t1", "T2": "t2", "T3": "t3", **grounded, "VLO": "vlo", "VMID": "vmid",
               "VHI": "vhi", "OUT": "cp_out", "IB": "ib", "VCC": "vcc", "VDD": "vdd", "VSS": "0"},
        "bias": {"EN": "vdd", "IB_VCO": "ib_vco", "IB_BUF": "ib_buf", "IB_DIV": "ib_div", "IB_RET": "ib_ret",
                 "IB_CP": "ib", "VMID": "vmid", "VLO": "vlo", "VHI": "vhi", "VBVAR": "vbvar",
                 "VDD": "vdd", "VSS": "0"},
        "lpf": {"CP": "out", "VCTRL": "vctrl", "VSS": "0"},
    }


def passive_deck(header):
    """Two rppd lengths and two cap_cmim sides at the corner, read at 1 MHz."""
    lines = ["* kit passives at the corner", f".include {header}"]
    for index, length in enumerate(TRIAL_LENGTHS):
        lines += [f"Vr{index} r{index} 0 dc 0 ac 1",
                  f"Xr{index} r{index} 0 0 rppd w={PORT_WIDTH:.3e} l={length:.4e} m=1 b=0"]
    for index, side in enumerate(TRIAL_SIDES):
        lines += [f"Vc{index} c{index} 0 dc 0 ac 1", f"Xc{index} c{index} 0 cap_cmim w={side:.4e} l={side:.4e} m=1"]
    probes = " ".join([f"i(vr{index})" for index in range(2)] + [f"i(vc{index})" for index in range(2)])
    lines += [".control", "set filetype=binary", "ac lin 1 1e6 1e6", f"write passives.raw {probes}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def port_sizes(resistances, capacitances, ohms, farads):
    """rppd length and cap_cmim side that give ohms and farads, from the trial devices.

    Resistance is taken as straight in length (two heads plus the body) and capacitance as
    area plus perimeter terms.
    """
    values = np.array([*resistances, *capacitances, ohms, farads], dtype=float)
    if values.size != 6 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise SpurError("port sizing needs two positive resistances, two capacitances and a target")
    per_length = (resistances[1] - resistances[0]) / (TRIAL_LENGTHS[1] - TRIAL_LENGTHS[0])
    heads = resistances[0] - per_length * TRIAL_LENGTHS[0]
    if per_length <= 0 or ohms <= heads:
        raise SpurError(f"an rppd of width {PORT_WIDTH:.1e} m cannot give {ohms:.0f} ohm")
    (small, large), (c_small, c_large) = TRIAL_SIDES, capacitances
    area = (c_large / large - c_small / small) / (large - small)
    perimeter = c_small / small - area * small
    if area <= 0:
        raise SpurError("cap_cmim does not grow with its area")
    side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * farads)) / (2 * area)
    return (ohms - heads) / per_length, side


def port_lines(length, side):
    """The oscillator's control port as a kit rppd from VCTRL to TUNE and a cap_cmim to ground."""
    return [f"Xport_r vctrl tune 0 rppd w={PORT_WIDTH:.3e} l={length:.4e} m=1 b=0",
            f"Xport_c tune 0 cap_cmim w={side:.4e} l={side:.4e} m=1"]


def port_at_corner(header, folder, ohms, farads):
    folder = pathlib.Path(folder)
    spice.run(passive_deck(header), folder, "passives")
    raw = spice.read_raw(folder / "passives.raw")
    resistances = [float(1 / abs(raw[f"i(vr{index})"][0])) for index in range(2)]
    capacitances = [float(abs(raw[f"i(vc{index})"][0]) / (2 * np.pi * 1e6)) for index in range(2)]
    return port_sizes(resistances, capacitances, ohms, farads)


def internal_nodes(text, name):
    """Nodes of a subcircuit that are not its ports, for initial conditions."""
    body = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", re.sub(r"\n\+", " ", text),
                     flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise SpurError(f"no subcircuit {name} in the netlist")
    ports = set(subckt_ports(text, name))
    nodes = set()
    for line in body.group(0).splitlines()[1:-1]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        nets = [word for word in words[1:] if "=" not in word][:-1]
        nodes.update(net for net in nets if net.upper() not in ports and net != "0")
    return sorted(nodes)


# DECKS

def reference_source(vdd, stop):
    """REFIN at mid-supply until the first edge, so the receiver's coupling caps start settled."""
    points = [(0.0, vdd / 2)]
    level, edge = vdd, FIRST_REF_EDGE
    while edge < stop:
        points += [(edge - REF_EDGE / 2, points[-1][1]), (edge + REF_EDGE / 2, level)]
        level = vdd - level
        edge += 1 / REF_HZ / 2
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def divider_source(vdd, edges):
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + PERIOD / 2
        points += [(rise - DIV_EDGE / 2, 0.0), (rise + DIV_EDGE / 2, vdd),
                   (fall - DIV_EDGE / 2, vdd), (fall + DIV_EDGE / 2, 0.0)]
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def step_source(name, node, low, high, at):
    return f"{name} {node} 0 PWL(0 {low} {at:.5e} {low} {at + DIV_EDGE:.5e} {high})"


def deck(kind, header, netlist, text, vdd, stop, release, divider_edges, sink=0.0, port=None):
    """One run of refdiv2, the detector and the pump.

    kind is held (pump output held at VTUNE), gated or ungated (pump into the filter and the
    oscillator's control port).
    """
    nets = cell_nets()
    offset = {"held": f"Voffen offen 0 {vdd}",
              "gated": step_source("Voffen", "offen", 0, vdd, release),
              "ungated": "Voffen offen 0 0"}[kind]
    lines = [f"* spur bench, {kind} run",
             f".include {header}",
             f".include {netlist}",
             "",
             "* SUPPLIES",
             f"Vdd vdd 0 {vdd}",
             "Vcc vcc 0 {vcc}",
             "",
             "* REFERENCE THROUGH 50 OHM",
             f"Vrefin refin_s 0 PWL({reference_source(vdd, stop)})",
             "Rrefin refin_s refin 50",
             "* PS1 PS0 = 11 selects ph270 as GATE.",
             instance(text, "refdiv2", "ref", nets["refdiv2"]),
             f"Cref_wire ref 0 {REF_WIRE}",
             f"Cgate_wire gate 0 {GATE_WIRE}",
             f"Cstb_wire stb 0 {STB_WIRE}",
             "* The latches start just before a PH0 rise, so every run finds the same PH0 edges.",
             f".ic v(ref)=0 v(ph90)=0 v(ph180)={vdd} v(ph270)={vdd}",
             "",
             "* DIVIDER THROUGH 50 OHM",
             f"Vdiv div_s 0 PWL({divider_source(vdd, divider_edges)})",
             "Rdiv div_s div 50",
             "",
             "* CONTROLS",
             step_source("Vhold", "hold", vdd, 0, release),
             instance(text, "pfd", "pfd", nets["pfd"])]
    lines += [offset,
              *[f"Vt{bit} t{bit} 0 {vdd if (TRIM >> bit) & 1 else 0}" for bit in range(4)],
              "",
              "* BIAS, OTHER CURRENTS INTO BENCH SOURCES AT A DIODE'S VOLTAGE",
              instance(text, "bias", "bias", nets["bias"]),
              *[f"Vsink_{name} ib_{name} 0 0.6" for name in ("vco", "buf", "div", "ret")],
              "",
              "* PUMP",
              instance(text, "cp", "cp", nets["cp"]),
              "Vsense cp_out out 0"]
    if kind == "held":
        lines += [f"Vheld out 0 {VTUNE}"]
    else:
        lines += ["",
                  "* FILTER AND THE OSCILLATOR'S CONTROL PORT",
                  instance(text, "lpf", "lpf", nets["lpf"]),
                  *port_lines(*port),
                  ".ic " + " ".join(f"v({node})={VTUNE}" for node in
                                    ["out", "cp_out", "vctrl", "tune",
                                     *[f"xlpf.{inner}" for inner in internal_nodes(text, "lpf")]])]
    if kind == "ungated":
        # The pump has no ungated mode at half its offset current, so a bench sink equal to the
        # gated sink's measured average stands in for a fixed offset. A steady sink adds no
        # component at the reference frequency, which is what a fixed offset of the same charge
        # would give.
        lines += [f"Ioffset out 0 PWL(0 0 {release:.5e} 0 {release + DIV_EDGE:.5e} {sink:.6e})"]
    probes = "v(ref) v(div) v(up) v(dn) v(gate) v(stb) i(vsense)"
    if kind != "held":
        probes += " v(out) v(vctrl) v(tune)"
    lines += ["",
              ".option method=trap",
              ".control", "set filetype=binary",
              f"tran {TIME_STEP} {stop} 0 {TIME_STEP}",
              f"write {kind}.raw {probes}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def run(kind, folder, *args, **keywords):
    started = clock.time()
    spice.run(deck(kind, *args, **keywords), folder / kind, kind)
    print(f"# {kind} run: {clock.time() - started:.1f} s", file=sys.stderr)
    return spice.read_raw(folder / kind / f"{kind}.raw")


def predicted_edges(count=20):
    """PH0 rises on the REFIN rise at FIRST_REF_EDGE and every comparison period after it."""
    return FIRST_REF_EDGE + PH0_LATENCY + PERIOD * np.arange(1, count + 1)


def refdiv2_timing(time, gate, strobe, edges, vdd):
    """GATE width and centre and STB delay against the PH0 edges given."""
    window = pulse_centres(time, gate, vdd / 2, edges)
    strobes = waves.crossings(time, strobe, vdd / 2, "rise")
    delays = []
    for edge in edges:
        later = strobes[(strobes > edge) & (strobes < edge + PERIOD)]
        if later.size != 1:
            raise SpurError(f"{later.size} STB edges in the period after {edge:.4e} s")
        delays.append(later[0] - edge)
    return {"gate_width_pct": 100 * float(np.mean(window[:, 1])) / PERIOD,
            "gate_centre_ns": 1e9 * float(np.mean(window[:, 0])),
            "stb_delay_ns": 1e9 * float(np.mean(delays))}


def held_schedule(edges):
    """Release, divider edges and measured periods of the held run, from predicted PH0 edges.

    The first periods carry the gated sink alone, with the PFD held. The two trial delays then
    alternate period by period.
    """
    sink_edges = list(edges[:HELD_SINK_PERIODS])
    first = edges[HELD_SINK_PERIODS]
    compared = first + PERIOD * np.arange(len(HELD_PATTERN))
    trials = [TRIAL_CENTRE - TRIAL_STEP, TRIAL_CENTRE + TRIAL_STEP]
    divider = [edge + trials[choice] for edge, choice in zip(compared, HELD_PATTERN)]
    measured = {0: [], 1: []}
    for index, (edge, choice) in enumerate(zip(compared, HELD_PATTERN)):
        if index >= HELD_SKIP:
            measured[choice].append(edge)
    return first - RELEASE_LEAD, divider, sink_edges, measured, compared[-1] + PERIOD / 2


def nearest(edges, planned, what):
    found = edges[np.abs(edges - planned) < PERIOD / 4]
    if found.size != 1:
        raise SpurError(f"{found.size} {what} edges near {planned:.4e} s")
    return float(found[0])


def profile(time, current, edge, grid):
    return np.interp(edge + grid, time, current)


def centroid(grid, current):
    """Centre of a current pulse by its first moment."""
    charge = np.trapezoid(current, grid)
    if not abs(charge) > 0:
        raise SpurError("pulse carries no charge")
    return float(np.trapezoid(grid * current, grid) / charge)


def measure_held(raw, vdd, schedule):
    """Sink, balance delay, pump slope and window timing from the held run, and its PH0 edges."""
    _, _, sink_edges, measured, _ = schedule
    time, current = raw["time"], raw["i(vsense)"]
    ph0 = waves.crossings(time, raw["v(ref)"], vdd / 2, "rise")
    divs = waves.crossings(time, raw["v(div)"], vdd / 2, "rise")
    ups = waves.crossings(time, raw["v(up)"], vdd / 2, "rise")
    sink_edges = [nearest(ph0, edge, "PH0") for edge in sink_edges]
    sink_starts = [edge - PERIOD / 2 for edge in sink_edges]
    sink = -charge_per_period(time, current, sink_starts) / PERIOD
    if sink <= 0:
        raise SpurError("the gated offset sinks no current")

    # Sink profile about its PH0 edge, then the pump's own current in each trial period
    grid = np.linspace(-PERIOD / 2, PERIOD / 2, 2001)
    sink_profile = np.mean([profile(time, current, edge, grid) for edge in sink_edges], axis=0)
    delays, charges, centres, latencies = [], [], [], []
    for choice in (0, 1):
        rows = []
        for planned in measured[choice]:
            reference = nearest(ph0, planned, "PH0")
            divider = divs[(divs > reference) & (divs < reference + PERIOD / 2)]
            up = ups[(ups > reference) & (ups < reference + PERIOD / 2)]
            if divider.size != 1 or up.size != 1:
                raise SpurError(f"held run: no single divider and UP edge after {reference:.4e} s")
            pump = profile(time, current, reference, grid) - sink_profile
            rows.append((divider[0] - reference, np.trapezoid(pump, grid) - sink * PERIOD,
                         centroid(grid, pump), up[0] - reference))
        delay, charge, centre, latency = np.mean(rows, axis=0)
        delays.append(delay)
        charges.append(charge)
        centres.append(centre)
        latencies.append(latency)
    balance, slope = balance_delay(delays, charges)
    pump_centre = float(np.interp(balance, delays, centres))
    timing = refdiv2_timing(time, raw["v(gate)"], raw["v(stb)"], sink_edges, vdd)
    return {"sink": sink, "balance": balance, "icp": slope, "up_latency": float(np.mean(latencies)),
            "window_offset": (centroid(grid, -sink_profile) - pump_centre) / PERIOD,
            "timing": timing, "ph0": ph0}


def filter_schedule(ph0, balance, periods=FILTER_PERIODS):
    """Release, divider edges and stop of a filter run, from the held run's PH0 edges.

    PH0 does not depend on what the pump drives, so the held run's edges hold here, and the
    last of them is carried on where the filter run is longer.
    """
    known = ph0[ph0 > FIRST_REF_EDGE + PERIOD / 2]
    if known.size < 2:
        raise SpurError("the held run gives too few PH0 edges")
    compared = np.concatenate((known, known[-1] + PERIOD * np.arange(1, periods + 1)))[:periods]
    return compared[0] - RELEASE_LEAD, [edge + balance for edge in compared], compared[-1] + PERIOD


def measure_filter(raw, vdd, compared, balance, sink=0.0):
    """Ripple at the tuning node over the last periods, and the net charge a period into the filter.

    The divider must follow PH0 by the balance delay, and the same fit one period earlier must
    agree within SETTLED, or the run has not reached its steady state.
    """
    time = raw["time"]
    start = compared[-FILTER_MEASURE] - PERIOD / 2
    ph0 = waves.crossings(time, raw["v(ref)"], vdd / 2, "rise")
    divs = waves.crossings(time, raw["v(div)"], vdd / 2, "rise")
    for edge in compared[-FILTER_MEASURE:]:
        reference = ph0[np.abs(ph0 - edge) < PERIOD / 4]
        divider = divs[np.abs(divs - edge - balance) < PERIOD / 4]
        if reference.size != 1 or divider.size != 1:
            raise SpurError(f"no single PH0 and divider edge near {edge:.4e} s")
        if abs(divider[0] - reference[0] - balance) > DELAY_TOLERANCE:
            raise SpurError(f"divider follows PH0 by {(divider[0] - reference[0]) * 1e9:.4f} ns, "
                            f"not the balance delay of {balance * 1e9:.4f} ns")
    amplitude = fundamental(time, raw["v(tune)"], COMPARE_HZ, start, FILTER_MEASURE)
    early = fundamental(time, raw["v(tune)"], COMPARE_HZ, start - PERIOD, FILTER_MEASURE)
    if not amplitude > 0:
        raise SpurError("no ripple at the tuning node")
    if abs(early / amplitude - 1) > SETTLED:
        raise SpurError(f"ripple still moves from {early * 1e6:.1f} to {amplitude * 1e6:.1f} uV")
    starts = list(start + PERIOD * np.arange(FILTER_MEASURE))
    charge = charge_per_period(time, raw["i(vsense)"], starts) - sink * PERIOD
    return amplitude, early, charge


def oscillator(header, netlist, folder):
    """Band nearest the top channel and its gain (Hz/V) at vmid.

    The gain of the range is highest at its top channel, so the spur is judged there.
    """
    ends = vco.tune(header, netlist, folder, [(0, vco.VMID), (15, vco.VMID)])
    low, high = ends[(0, vco.VMID)], ends[(15, vco.VMID)]
    if not high > low:
        raise SpurError("band 15 is not above band 0")
    band = int(min(15, max(0, round(15 * (TOP_CHANNEL_HZ - low) / (high - low)))))
    return band, vco.gain_at(header, netlist, folder, band)


# SETUP

def environment():
    if os.environ.get("SIGNOFF_HEADER"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
        folder = ROOT / "build" / "hand" / "spur" / corner
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(spice.header_for_hand_runs(corner))
        netlist = folder / "cells.spice"
        netlist.write_text("".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text() for cell in CELLS))
        vdd = {"tt": 1.2, "ss_hot": 1.14, "ff_cold": 1.26}[corner]
    return folder, header, netlist, vdd


def main():
    started = clock.time()
    folder, header, netlist, vdd = environment()
    text = netlist.read_text()
    missing = [cell for cell in CELLS if not re.search(rf"^\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE)]
    if missing:
        raise SpurError(f"the netlist lacks {', '.join(missing)}: the bench needs every cell of {' '.join(CELLS)}")

    # OSCILLATOR GAIN AND CONTROL PORT AT THIS CORNER
    band, gain = oscillator(str(header), str(netlist), folder / "tuning")
    ohms, farads = vco.control_port(str(header), str(netlist), folder / "port", band, VTUNE)
    port = port_at_corner(header, folder / "passives", ohms, farads)

    # BALANCE WITH THE OUTPUT HELD
    schedule = held_schedule(predicted_edges())
    release, divider, *_, stop = schedule
    held = run("held", folder, header, netlist, text, vdd, stop, release=release, divider_edges=divider)
    point = measure_held(held, vdd, schedule)

    # LOCKED STEADY STATE, GATED AND UNGATED
    release, divider, stop = filter_schedule(point["ph0"], point["balance"])
    compared = [edge - point["balance"] for edge in divider]

    def steady(kind):
        raw = run(kind, folder, header, netlist, text, vdd, stop, release=release, divider_edges=divider,
                  sink=point["sink"], port=port)
        return measure_filter(raw, vdd, compared, point["balance"], point["sink"] if kind == "ungated" else 0.0)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(("gated", "ungated"), pool.map(steady, ("gated", "ungated"))))

    gated, ungated = (spur_dbc(results[kind][0], gain) for kind in ("gated", "ungated"))
    for kind, (amplitude, early, _) in results.items():
        print(f"# {kind}: ripple {amplitude * 1e6:.1f} uV, {early * 1e6:.1f} uV one period earlier",
              file=sys.stderr)
    print(f"# oscillator gain taken on band {band} at {vco.VMID} V", file=sys.stderr)
    print(f"ref_spur_dbc = {gated:.2f}")
    print(f"gating_gain_db = {gating_gain_db(ungated, gated):.2f}")
    print(f"ungated_spur_dbc = {ungated:.2f}")
    print(f"ripple_uv = {results['gated'][0] * 1e6:.2f}")
    print(f"ungated_ripple_uv = {results['ungated'][0] * 1e6:.2f}")
    print(f"balance_delay_ns = {point['balance'] * 1e9:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"port_r_kohm = {ohms / 1e3:.3f}")
    print(f"port_c_pf = {farads * 1e12:.3f}")
    print(f"icp_ua = {point['icp'] * 1e6:.1f}")
    print(f"offset_ua = {point['sink'] * 1e6:.2f}")
    print(f"up_latency_ns = {point['up_latency'] * 1e9:.3f}")
    print(f"window_offset_pct = {100 * point['window_offset']:.2f}")
    print(f"gated_charge_fc = {results['gated'][2] * 1e15:.2f}")
    print(f"ungated_charge_fc = {results['ungated'][2] * 1e15:.2f}")
    for name, value in point["timing"].items():
        print(f"{name} = {value:.3f}")
    print(f"spur_wall_min = {(clock.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasurementError, SpurError, OSError, KeyError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
