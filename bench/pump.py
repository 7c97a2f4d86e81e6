"""Slope of the PFD and charge pump across the detector's operating range, gated offset on."""

import os
import pathlib
import sys

import numpy as np

from bench import spice, waves

PERIOD = 10e-9
EDGE = 50e-12
LEVELS = (0.30, 0.60, 0.90)
NOMINAL_LEVEL = 0.60
OFFSETS_NS = np.linspace(0.42, 2.08, 9)
# The DN sink's tail reaches into the next period, so each offset follows the one a step below
# it, the first one an extra step below the range, which makes that memory a constant share of
# every slope.
ORDER = tuple(range(9))
LEAD_OFFSET_NS = 2 * OFFSETS_NS[0] - OFFSETS_NS[1]
START_PERIODS = 5
WARM_PERIODS = 1
REPEATS = 1
TIME_STEP = 20e-12
REFDIV2_SETTLE = 8e-9
PHASE_PERIODS = 2
PHASE_DIV_DELAY = 1.25e-9
PHASE_DRIFT = 5e-12
# The replayed period starts this long before a PH0 rise, where PH0 and GATE are both flat.
REPLAY_LEAD = 3.5e-9
# refdiv2's output resistance at tt, from 50 uA steps into PH0 while high and GATE while high,
# which is their state when the PFD resets.
DRIVE_RESISTANCE = {"ref": 640.0, "gate": 250.0}
REFIN_LOW = 0.2e-9
ENABLE_AT = 0.5e-9
REFIN_START = 1e-9
PHASE_TOLERANCE = 1e-9
HOLD_LEAD = 3e-9
LEVEL_STEP_LEAD = 4.5e-9
OFFSET_SETTLE = 0.5e-9
SWEEP = (0.30, 0.90, 0.05)
CELLS = ["pfd", "cp", "lpf", "bias", "refdiv2"]
CP_PORTS = ["UP", "UPB", "DN", "DNB", "GATE", "OFFEN", "T0", "T1", "T2", "T3", "PLO", "PMID", "PHI",
            "VLO", "VMID", "VHI", "OUT", "IB", "VCC", "VDD", "VSS"]
REFDIV2_PORTS = ["REFIN", "EN", "PS0", "PS1", "PH0", "PH90", "PH180", "PH270", "GATE", "VDD", "VSS"]
WIRES = {"ref": "10f", "gate": "20f", "stb": "10f", "ph90": "5f", "ph180": "5f", "ph270": "5f"}
REPLAYED = ("ref", "gate")
PROBES = ["v(ref)", "v(div)", "v(gate)", "v(up)", "v(dn)", "v(held)", "i(vsense)"]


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


def edge_in(edges, start, stop, what):
    """The single edge in [start, stop)."""
    chosen = edges[(edges >= start) & (edges < stop)]
    if chosen.size != 1:
        raise PumpError(f"{chosen.size} {what} edges between {start:.4e} and {stop:.4e} s")
    return float(chosen[0])


def delays_after(ref_edges, later_edges, what, limit=PERIOD / 2):
    """Delay from each reference edge to the first later edge within limit."""
    delays = []
    for edge in ref_edges:
        found = later_edges[(later_edges > edge) & (later_edges < edge + limit)]
        if found.size == 0:
            raise PumpError(f"no {what} edge within {limit:.2e} s of the reference edge at {edge:.4e} s")
        delays.append(found[0] - edge)
    if not delays:
        raise PumpError(f"no reference edge for the {what} delay")
    return np.array(delays)


def pulse_widths(rises, falls, starts):
    """Width of the first pulse that rises after each start, from its rise to the next fall."""
    widths = []
    for start in starts:
        rise = rises[rises >= start]
        if rise.size == 0:
            raise PumpError(f"no pulse after {start:.4e} s")
        fall = falls[falls > rise[0]]
        if fall.size == 0:
            raise PumpError(f"pulse at {rise[0]:.4e} s never falls")
        widths.append(fall[0] - rise[0])
    if not widths:
        raise PumpError("no pulse to measure")
    return np.array(widths)


def gate_window(ref_edge, rises, falls, period=PERIOD):
    """Width and centre, relative to the reference edge, of the gate pulse that rises within half a period of it."""
    rise = edge_in(rises, ref_edge - period / 2, ref_edge + period / 2, "gate rising")
    fall = falls[(falls > rise) & (falls < rise + period)]
    if fall.size == 0:
        raise PumpError(f"gate rising at {rise:.4e} s does not fall within a period")
    return float(fall[0] - rise), float((rise + fall[0]) / 2 - ref_edge)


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


def operating_point(offsets, charges):
    """Offset at which the net charge per period crosses zero, by linear interpolation."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise PumpError("offsets and charges must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise PumpError("offsets or charges hold a NaN or infinity")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(charges) <= 0):
        raise PumpError("charge does not rise steadily with the offset")
    if not charges[0] < 0 < charges[-1]:
        raise PumpError("the net charge does not cross zero inside the offset range")
    return float(np.interp(0.0, charges, offsets))


def spread_pct(levels, currents, nominal=NOMINAL_LEVEL):
    """Largest less smallest current over the levels, in percent of the current at the nominal level."""
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if levels.ndim != 1 or levels.shape != currents.shape or levels.size < 2:
        raise PumpError("levels and currents must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(currents))):
        raise PumpError("levels or currents hold a NaN or infinity")
    if np.any(currents <= 0):
        raise PumpError("a pump current is not positive in its own direction")
    at = np.flatnonzero(np.isclose(levels, nominal, atol=1e-6))
    if at.size != 1:
        raise PumpError(f"no single point at {nominal} V")
    return float(100 * (currents.max() - currents.min()) / currents[at[0]])


def worst(values):
    """Largest value and its index."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise PumpError("no finite values to take the worst of")
    index = int(np.argmax(values))
    return float(values[index]), index


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise PumpError("no finite values to take the largest of")
    return float(values[np.argmax(np.abs(values))])


def offset_current(time, current, windows):
    """Mean sink current over the windows, each (start, stop), with UP and DN idle."""
    if len(windows) == 0:
        raise PumpError("no window for the offset current")
    values = []
    for start, stop in windows:
        if stop - start < 0.2e-9:
            raise PumpError(f"offset window {start:.4e} to {stop:.4e} s is too short")
        values.append(-waves.average(time, current, start, stop))
    return float(np.mean(values))


def replay_period(time, voltage, current, resistance, edge, period=PERIOD, lead=REPLAY_LEAD):
    """One period of the source voltage that, behind resistance, puts voltage on the recorded load.

    current flows from the driver into the load. The period starts lead before edge and comes
    back as (time from its start, voltage), with the small step between its ends spread over it
    so that it repeats without a jump.
    """
    time, voltage, current = (np.asarray(array, dtype=float) for array in (time, voltage, current))
    if time.ndim != 1 or time.shape != voltage.shape or time.shape != current.shape or time.size < 3:
        raise PumpError("time, voltage and current must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise PumpError("the record holds a NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise PumpError("the record's time does not rise")
    start = edge - lead
    stop = start + period
    if start < time[0] or stop > time[-1]:
        raise PumpError(f"the record does not cover {start:.4e} to {stop:.4e} s")
    inside = (time > start + 1e-15) & (time < stop - 1e-15)
    points = np.concatenate(([start], time[inside], [stop]))
    source = np.interp(points, time, voltage + resistance * current)
    source -= (source[-1] - source[0]) * (points - start) / period
    return points - start, source


def settled_edge(edges, stop, period=PERIOD, lead=REPLAY_LEAD, drift=PHASE_DRIFT):
    """Last PH0 rise whose replay window ends by stop, checked against the period before it."""
    edges = np.asarray(edges, dtype=float)
    fits = edges[edges - lead + period <= stop]
    if fits.size < 2:
        raise PumpError("the phase run holds fewer than two PH0 edges before its last window")
    if abs(fits[-1] - fits[-2] - period) > drift:
        raise PumpError(f"PH0 period {(fits[-1] - fits[-2]) * 1e9:.4f} ns has not settled")
    return float(fits[-1])


# DECK

def ports(netlist_text, cell):
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            return [word.upper() for word in words[2:]]
    raise PumpError(f"no cell {cell} in the netlists")


def instance(name, cell, netlist_text, nets):
    """Instance line that connects nets by port name. A port with no net is an error."""
    pins = ports(netlist_text, cell)
    missing = [pin for pin in pins if pin not in nets]
    if missing:
        raise PumpError(f"no net for port {' '.join(missing)} of {cell}")
    return f"{name} " + " ".join(nets[pin] for pin in pins) + f" {cell}"


def schedule(first_edge):
    """Divider delays, OUT levels and measured periods of the run.

    Period k has its compared reference edge at first_edge + k PERIOD. Returns the delay
    and level of every period, and for each level and offset the indices of its measured periods.
    """
    delays = [LEAD_OFFSET_NS * 1e-9] * START_PERIODS
    levels = [LEVELS[0]] * START_PERIODS
    measured = {(level, index): [] for level in LEVELS for index in range(len(OFFSETS_NS))}
    for level in LEVELS:
        for _ in range(WARM_PERIODS):
            delays.append(LEAD_OFFSET_NS * 1e-9)
            levels.append(level)
        for _ in range(REPEATS):
            for index in ORDER:
                measured[(level, index)].append(len(delays))
                delays.append(OFFSETS_NS[index] * 1e-9)
                levels.append(level)
    return np.array(delays), np.array(levels), measured


def divider_source(delays, vdd, first_edge):
    points = [(0.0, 0.0)]
    for count, delay in enumerate(delays):
        rise = first_edge + count * PERIOD + delay
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def level_source(levels, first_edge):
    """OUT level of each period, changed early in the first period at a new level, which is not measured."""
    points = [(0.0, levels[0])]
    for count in range(1, len(levels)):
        if levels[count] != levels[count - 1]:
            at = first_edge + count * PERIOD - LEVEL_STEP_LEAD
            points += [(at, levels[count - 1]), (at + 1e-9, levels[count])]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def bias_lines(netlist_text):
    return [instance("Xbias", "bias", netlist_text,
                     {"EN": "vdd", "IB_VCO": "ib_vco", "IB_BUF": "ib_buf", "IB_DIV": "ib_div", "IB_RET": "ib_ret",
                      "IB_CP": "ib", "VMID": "vmid", "VLO": "vlo", "VHI": "vhi", "VBVAR": "vbvar",
                      "VDD": "vdd", "VSS": "0"}),
            "* The other blocks' currents sink into bench sources at a diode's voltage.",
            *[f"Vsink_{name} ib_{name} 0 0.6" for name in ("vco", "buf", "div", "ret")]]


def reference_source(vdd, stop):
    """200 MHz square wave with its first rise at REFIN_START, from vdd / 2 and a short low before it."""
    points = [(0.0, vdd / 2), (REFIN_LOW - EDGE / 2, vdd / 2), (REFIN_LOW + EDGE / 2, 0.0)]
    level = 0.0
    count = 0
    while REFIN_START + count * PERIOD / 4 < stop:
        edge = REFIN_START + count * PERIOD / 4
        new = vdd if count % 2 == 0 else 0.0
        points += [(edge - EDGE / 2, level), (edge + EDGE / 2, new)]
        level = new
        count += 1
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def reference_lines(netlist_text, vdd, stop):
    """refdiv2 driven at 200 MHz through 50 ohm, PS1 PS0 = 11 selecting PH270 as GATE."""
    found = ports(netlist_text, "refdiv2")
    expected = REFDIV2_PORTS[:9] + (["STB"] if "STB" in found else []) + REFDIV2_PORTS[9:]
    if found != expected:
        raise PumpError(f"refdiv2 ports {' '.join(found)} are not the ones the bench drives")
    return ["* REFIN starts from its mean level, as a running reference leaves the receiver's input",
            "* coupling, so that the receiver does not spend the first 100 ns settling. It then drops",
            "* before EN rises, which sets the receiver, whose operating point has two states.",
            f"Vrefin refin_s 0 PWL({reference_source(vdd, stop)})",
            "Rrefin refin_s refin 50",
            "* EN rises before the first edge, so that the /2 stage starts from its reset state and the",
            "* phase run and this one agree.",
            f"Ven en 0 PWL(0 0 {ENABLE_AT:.3e} 0 {ENABLE_AT + EDGE:.3e} {vdd})",
            instance("Xref", "refdiv2", netlist_text,
                     {"REFIN": "refin", "EN": "en", "PS0": "vdd", "PS1": "vdd", "PH0": "ref", "PH90": "ph90",
                      "PH180": "ph180", "PH270": "ph270", "GATE": "gate", "STB": "stb", "VDD": "vdd",
                      "VSS": "0"}),
            "* Wire loads as on the top level",
            *[f"Cwire_{net} {net} 0 {load}" for net, load in WIRES.items()]]


def replay_source(net, points, origin, period=PERIOD):
    """B source and drive resistor repeating one recorded period of net, whose period 0 starts at origin."""
    times, values = points
    if len(times) < 3 or times[0] != 0 or abs(times[-1] - period) > 1e-15:
        raise PumpError(f"the {net} replay does not span exactly one period")
    phase = f"time - {origin:.9e} - {period:.4e} * floor((time - {origin:.9e}) / {period:.4e})"
    pairs = ", ".join(f"{t:.6e}, {v:.6f}" for t, v in zip(times, values))
    return [f"B{net} {net}_drive 0 V=pwl({phase}, {pairs})",
            f"R{net}_drive {net}_drive {net} {DRIVE_RESISTANCE[net]:g}"]


def replay_lines(replays, first_edge):
    origin = first_edge - REPLAY_LEAD
    lines = ["* Bench stimulus in place of refdiv2: each B source repeats one settled period of the",
             "* phase run, in which refdiv2 drives this PFD and pump. Its voltage is the recorded net",
             "* plus the recorded load current times the resistor, so the net follows the phase run",
             "* and the resistor, near refdiv2's own output resistance, takes the PFD's kickback.",
             "* B sources set no breakpoints, unlike a PWL source at every sample."]
    for net in REPLAYED:
        lines += replay_source(net, replays[net], origin)
    return lines + [f"Cwire_{net} {net} 0 {WIRES[net]}" for net in REPLAYED]


def pump_line(netlist_text, nets):
    if ports(netlist_text, "cp") != CP_PORTS:
        raise PumpError("cp ports are not " + " ".join(CP_PORTS))
    return instance("Xcp", "cp", netlist_text, nets)


def supply_lines(vdd, vcc):
    return [f"Vdd vdd 0 {vdd}", f"Vcc vcc 0 {vcc}"]


def deck(header, netlists, netlist_text, vdd, vcc, first_edge, replays, step=TIME_STEP):
    delays, levels, _ = schedule(first_edge)
    stop = first_edge + (len(delays) - 0.5) * PERIOD + 0.1e-9
    release = first_edge - HOLD_LEAD
    controls = {"UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb", "GATE": "gate", "OFFEN": "vdd",
                "T0": "0", "T1": "0", "T2": "0", "T3": "vdd", "PLO": "0", "PMID": "0", "PHI": "0",
                "VLO": "vlo", "VMID": "vmid", "VHI": "vhi", "OUT": "cp_out", "IB": "ib", "VCC": "vcc",
                "VDD": "vdd", "VSS": "0"}
    lines = ["* PFD and pump slope across nine detector offsets at three output levels",
             *[f".include {path}" for path in (header, *netlists)],
             *supply_lines(vdd, vcc),
             "",
             "* REFERENCE AND GATE REPLAYED, DIVIDER THROUGH 50 OHM",
             *replay_lines(replays, first_edge),
             "* This source drives nothing. Its corners are REFIN's edges, so that the time grid restarts",
             "* before each replayed edge as it did with refdiv2. Without them the grid's phase at PH0 and",
             "* GATE follows the divider's edges and moves with the offset.",
             f"Vgrid grid 0 PWL({reference_source(vdd, stop)})",
             "Rgrid grid 0 1k",
             f"Vdiv div_s 0 PWL({divider_source(delays, vdd, first_edge)})",
             "Rdiv div_s div 50",
             "",
             "* CONTROLS",
             "* The detector is held until the reference has run for a while. The offset is enabled",
             "* from the start, so that the bias lines settle to its switching.",
             f"Vhold hold 0 PWL(0 {vdd} {release:.6e} {vdd} {release + EDGE:.6e} 0)",
             "",
             "* BIAS",
             *bias_lines(netlist_text),
             "",
             "* DETECTOR AND PUMP",
             instance("Xpfd", "pfd", netlist_text, {"REF": "ref", "DIV": "div", "HOLD": "hold", "UP": "up", "UPB": "upb",
                                                    "DN": "dn", "DNB": "dnb", "VDD": "vdd", "VSS": "0"}),
             *[f"Cwire_{net} {net} 0 5f" for net in ("up", "dn")],
             pump_line(netlist_text, controls),
             "",
             "* OUTPUT HELD AT EACH LEVEL",
             "* A bench source holds OUT at 0.30, 0.60 and 0.90 V in turn and takes the pump's charge.",
             "* Through the filter OUT would drift with the net charge and drop across R1, and the",
             "* preset reaches only vlo to vhi, so the three levels would need a long settling each.",
             "* The filter's ripple at OUT (about 80 mV on C2 for the longest pulse) is left out, as",
             "* both stacks are cascoded.",
             f"Vlevel held 0 PWL({level_source(levels, first_edge)})",
             "Vsense cp_out held 0",
             "",
             ".option method=trap",
             f".save {' '.join(PROBES)}",
             ".control",
             "set filetype=binary",
             f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
             f"write pump.raw {' '.join(PROBES)}",
             "rusage time",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def phase_deck(header, netlists, netlist_text, vdd, vcc):
    """refdiv2 into the PFD and pump, whose outputs the pump run replays."""
    stop = REFDIV2_SETTLE + PHASE_PERIODS * PERIOD
    delays = [PHASE_DIV_DELAY] * (PHASE_PERIODS + 1)
    controls = {"UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb", "GATE": "gate", "OFFEN": "vdd",
                "T0": "0", "T1": "0", "T2": "0", "T3": "vdd", "PLO": "0", "PMID": "0", "PHI": "0",
                "VLO": "vlo", "VMID": "vmid", "VHI": "vhi", "OUT": "cp_out", "IB": "ib", "VCC": "vcc",
                "VDD": "vdd", "VSS": "0"}
    probes = [f"v({net})" for net in REPLAYED] + [f"i(vprobe_{net})" for net in REPLAYED]
    lines = ["* refdiv2 phase and outputs for the pump run",
             *[f".include {path}" for path in (header, *netlists)],
             *supply_lines(vdd, vcc),
             "",
             "* REFERENCE",
             *[line.replace(" ref ", " ref_drive ").replace(" gate ", " gate_drive ")
               if line.startswith("Xref ") else line for line in reference_lines(netlist_text, vdd, stop)],
             *[f"Vprobe_{net} {net}_drive {net} 0" for net in REPLAYED],
             "",
             "* LOADS AS IN THE PUMP RUN",
             "* The detector runs at one offset from the receiver's phase, so that REF sees the same",
             "* PFD states at its edges as in every pump period. OUT is held at the middle level.",
             f"Vdiv div_s 0 PWL({divider_source(delays, vdd, REFIN_START)})",
             "Rdiv div_s div 50",
             f"Vhold hold 0 PWL(0 {vdd} {REFDIV2_SETTLE:.6e} {vdd} {REFDIV2_SETTLE + EDGE:.6e} 0)",
             *bias_lines(netlist_text),
             instance("Xpfd", "pfd", netlist_text, {"REF": "ref", "DIV": "div", "HOLD": "hold", "UP": "up",
                                                    "UPB": "upb", "DN": "dn", "DNB": "dnb", "VDD": "vdd",
                                                    "VSS": "0"}),
             *[f"Cwire_{net} {net} 0 5f" for net in ("up", "dn")],
             pump_line(netlist_text, controls),
             f"Vlevel cp_out 0 {NOMINAL_LEVEL}",
             "",
             ".option method=trap",
             ".control",
             "set filetype=binary",
             f"tran {TIME_STEP:.3e} {stop:.6e} 0 {TIME_STEP:.3e}",
             f"write phase.raw {' '.join(probes)}",
             "rusage time",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


STATES = {"up": {"UP": 1, "DN": 0, "GATE": 0},
          "dn": {"UP": 0, "DN": 1, "GATE": 0},
          "offset": {"UP": 0, "DN": 0, "GATE": 1},
          "off": {"UP": 0, "DN": 0, "GATE": 0}}


def static_deck(header, netlists, netlist_text, vdd, vcc):
    """DC sweeps of OUT with the pump held in each state: UP, DN and offset currents, and leakage."""
    nets = {"UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb", "GATE": "gate", "OFFEN": "vdd",
            "T0": "0", "T1": "0", "T2": "0", "T3": "vdd", "PLO": "0", "PMID": "0", "PHI": "0",
            "VLO": "vlo", "VMID": "vmid", "VHI": "vhi", "OUT": "out", "IB": "ib", "VCC": "vcc", "VDD": "vdd",
            "VSS": "0"}
    start, stop, step = SWEEP
    control = []
    for name, state in STATES.items():
        levels = {"vup": state["UP"], "vupb": 1 - state["UP"], "vdn": state["DN"], "vdnb": 1 - state["DN"],
                  "vgate": state["GATE"]}
        control += [f"alter {source} dc = {value * vdd}" for source, value in levels.items()]
        control += [f"dc vout {start} {stop + step / 2:.3f} {step}", f"write static_{name}.raw i(vout)"]
    lines = ["* pump currents and leakage against OUT",
             *[f".include {path}" for path in (header, *netlists)],
             *supply_lines(vdd, vcc),
             *bias_lines(netlist_text),
             *[f"V{net} {net} 0 0" for net in ("up", "upb", "dn", "dnb", "gate")],
             pump_line(netlist_text, nets),
             f"Vout out 0 {NOMINAL_LEVEL}",
             ".control",
             "set filetype=binary",
             *control,
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def reference_run(header, netlists, netlist_text, vdd, vcc, folder):
    """First PH0 rise after refdiv2's start-up, and a settled period of PH0 and GATE to replay."""
    spice.run(phase_deck(header, netlists, netlist_text, vdd, vcc), folder, "phase")
    raw = spice.read_raw(folder / "phase.raw")
    return reference_replays(raw, vdd)


def reference_replays(raw, vdd):
    time = raw["time"]
    edges = waves.crossings(time, raw["v(ref)"], vdd / 2, "rise")
    edges = edges[edges > REFDIV2_SETTLE]
    if edges.size == 0:
        raise PumpError("refdiv2 gives no PH0 edge")
    replayed = settled_edge(edges, time[-1])
    replays = {net: replay_period(time, raw[f"v({net})"], raw[f"i(vprobe_{net})"], DRIVE_RESISTANCE[net],
                                  replayed) for net in REPLAYED}
    return float(edges[0]), replays


# RESULTS

def measure(raw, vdd, first_edge):
    time = raw["time"]
    current = raw["i(vsense)"]
    threshold = vdd / 2
    ref_edges = waves.crossings(time, raw["v(ref)"], threshold, "rise")
    div_edges = waves.crossings(time, raw["v(div)"], threshold, "rise")
    up_rises = waves.crossings(time, raw["v(up)"], threshold, "rise")
    up_falls = waves.crossings(time, raw["v(up)"], threshold, "fall")
    dn_rises = waves.crossings(time, raw["v(dn)"], threshold, "rise")
    dn_falls = waves.crossings(time, raw["v(dn)"], threshold, "fall")
    gate_rises = waves.crossings(time, raw["v(gate)"], threshold, "rise")
    gate_falls = waves.crossings(time, raw["v(gate)"], threshold, "fall")
    _, _, measured = schedule(first_edge)

    def compared(count):
        nominal = first_edge + count * PERIOD
        found = ref_edges[np.abs(ref_edges - nominal) < PHASE_TOLERANCE]
        if found.size != 1:
            raise PumpError(f"{found.size} PH0 edges within {PHASE_TOLERANCE:.1e} s of {nominal:.4e} s, "
                            "where the phase run put one")
        return float(found[0])

    results = {}
    for level in LEVELS:
        offsets, charges = [], []
        for index in range(len(OFFSETS_NS)):
            counts = measured[(level, index)]
            edges = np.array([compared(count) for count in counts])
            held = [waves.average(time, raw["v(held)"], edge - PERIOD / 2, edge + PERIOD / 2) for edge in edges]
            if not np.allclose(held, level, atol=1e-3):
                raise PumpError(f"OUT is not held at {level} V in the measured periods")
            charges.append(mean_charge(time, current, edges - PERIOD / 2))
            offsets.append(float(np.mean(delays_after(edges, div_edges, "divider"))))
        variation, slopes = slope_variation(offsets, charges)
        results[level] = dict(offsets=np.array(offsets), charges=np.array(charges), variation=variation,
                              slopes=slopes, operating=operating_point(offsets, charges))

    edges = np.array([compared(count) for group in measured.values() for count in group])
    latency = delays_after(edges, up_rises, "UP")
    up_ends = edges + latency + pulse_widths(up_rises, up_falls, edges)
    windows = [gate_window(edge, gate_rises, gate_falls) for edge in edges]
    nominal = np.array([compared(count) for (level, _), group in measured.items() for count in group
                        if level == NOMINAL_LEVEL])
    quiet = []
    for edge in nominal:
        width, centre = gate_window(edge, gate_rises, gate_falls)
        quiet.append((edge + centre - width / 2 + OFFSET_SETTLE, edge))
    return dict(levels=results,
                latency=float(latency.mean()),
                reset=float(pulse_widths(dn_rises, dn_falls, edges).mean()),
                up_end=float(np.max(up_ends - edges)),
                gate_width=float(np.mean([width for width, _ in windows])),
                gate_centre=float(np.mean([centre for _, centre in windows])),
                offset=offset_current(time, current, quiet))


def pump_currents(sweeps):
    """UP, DN and offset currents against OUT, each positive in its own direction, and the leakage.

    sweeps holds (OUT, current into the holding source) for each state. The leakage, positive
    out of the filter and into the pump, comes back for every point, with the index of NOMINAL_LEVEL.
    """
    levels, _ = sweeps["up"]
    for name in STATES:
        if sweeps[name][1].shape != levels.shape:
            raise PumpError(f"the {name} sweep has {sweeps[name][1].size} currents for {levels.size} points")
        if not np.array_equal(sweeps[name][0], levels):
            raise PumpError(f"the {name} sweep is not on the same OUT points")
    currents = {"up": sweeps["up"][1], "dn": -sweeps["dn"][1], "offset": -sweeps["offset"][1]}
    at = np.flatnonzero(np.isclose(levels, NOMINAL_LEVEL, atol=1e-6))
    if at.size != 1:
        raise PumpError(f"the sweeps have no point at {NOMINAL_LEVEL} V")
    return levels, currents, -sweeps["off"][1], at[0]


def static_currents(folder):
    sweeps = {}
    for name in STATES:
        raw = spice.read_raw(folder / f"static_{name}.raw")
        sweeps[name] = (np.round(np.real(raw["v-sweep"]), 6), np.real(raw["i(vout)"]))
    return pump_currents(sweeps)


def environment():
    if os.environ.get("SIGNOFF_HEADER"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlists = [pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcc = float(os.environ["SIGNOFF_VCC"])
    else:
        corner = next((arg.split("=", 1)[1] for arg in sys.argv[1:] if arg.startswith("--corner=")), "tt")
        folder = spice.ROOT / "build" / "hand" / "pump" / corner
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.lib"
        header.write_text(spice.header_for_hand_runs(corner))
        netlists = [spice.ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
        missing = [str(path) for path in netlists if not path.exists()]
        if missing:
            raise PumpError("missing netlists: " + " ".join(missing))
        vdd, vcc = {"tt": (1.2, 1.5), "ss_hot": (1.14, 1.425), "ff_cold": (1.26, 1.575)}[corner]
    text = "".join(path.read_text() for path in netlists)
    for cell in CELLS:
        ports(text, cell)
    return folder, header, netlists, vdd, vcc, text


def main():
    folder, header, netlists, vdd, vcc, text = environment()

    spice.run(static_deck(header, netlists, text, vdd, vcc), folder, "static")
    sweep, currents, leaks, nominal_point = static_currents(folder)

    first_edge, replays = reference_run(header, netlists, text, vdd, vcc, folder)
    spice.run(deck(header, netlists, text, vdd, vcc, first_edge, replays), folder, "pump")
    found = measure(spice.read_raw(folder / "pump.raw"), vdd, first_edge)

    for level, result in found["levels"].items():
        for offset, charge in zip(result["offsets"], result["charges"]):
            print(f"# OUT {level:.2f} V, offset {offset * 1e9:.3f} ns: {charge * 1e15:+.2f} fC per period",
                  file=sys.stderr)
        print(f"# OUT {level:.2f} V slopes (uA): {' '.join(f'{value * 1e6:.1f}' for value in result['slopes'])}",
              file=sys.stderr)
    variations = [found["levels"][level]["variation"] for level in LEVELS]
    variation, index = worst(variations)
    operating = [found["levels"][level]["operating"] for level in LEVELS]
    nominal = found["levels"][NOMINAL_LEVEL]
    for level, value in zip(LEVELS, variations):
        print(f"slope_var_{round(level * 100):03d}_pct = {value:.3f}")
    print(f"slope_var_pct = {variation:.3f}")
    print(f"# worst at OUT {LEVELS[index]:.2f} V", file=sys.stderr)
    print(f"icp_ua = {nominal['slopes'].mean() * 1e6:.2f}")
    print(f"offset_ua = {found['offset'] * 1e6:.2f}")
    print(f"op_point_ns = {nominal['operating'] * 1e9:.4f}")
    print(f"op_shift_ns = {(max(operating) - min(operating)) * 1e9:.4f}")
    print(f"gate_width_ns = {found['gate_width'] * 1e9:.4f}")
    print(f"gate_centre_ns = {found['gate_centre'] * 1e9:.4f}")
    print(f"pfd_latency_ns = {found['latency'] * 1e9:.4f}")
    print(f"reset_width_ns = {found['reset'] * 1e9:.4f}")
    print(f"up_end_max_ns = {found['up_end'] * 1e9:.4f}")
    for name in ("up", "dn", "offset"):
        print(f"{name}_dc_ua = {currents[name][nominal_point] * 1e6:.2f}")
        print(f"{name}_spread_pct = {spread_pct(sweep, currents[name]):.3f}")
    print(f"leak_na = {leaks[nominal_point] * 1e9:.3f}")
    print(f"leak_max_na = {largest(leaks) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, PumpError, waves.MeasurementError, ValueError, KeyError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
