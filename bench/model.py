import concurrent.futures
import os
import pathlib
import re
import resource
import sys
import time as clock

import numpy as np

from bench import spice, vco, waves
from model import search

# CHANNEL
INT25 = 0
FRAC = 1365
REF_HZ = 200e6
COMPARE_HZ = REF_HZ / 2
RATIO = 24 + INT25 + FRAC / 4096
CHANNEL_HZ = RATIO * COMPARE_HZ

# OSCILLATOR
WINDOW_V = (0.30, 0.90)
PAIR_V = 0.03                       # either side of the operating point, for its local gain
PRESET_TOLERANCE = 5e-3             # bias outputs against the ladder shares that the model takes
RAMP_TEMPS = (-40.0, 125.0)
WORKERS = 2
TANK_FIT_TOLERANCE = 2e-3           # largest miss of a band from the bank's line

# PUMP AND DETECTOR
PERIOD = 1 / COMPARE_HZ
EDGE = 50e-12
SOURCE_OHM = 50
DELAYS = np.linspace(-3e-9, 3e-9, 13)
SETTLE_PERIODS = 0                  # the sweep moves by one step a period, as a modulator would
MEASURE_PERIODS = 1
REFDIV2_SETTLE = 8e-9
PUMP_STEP = 40e-12                  # within 0.5 % of a 10 ps run in charge and Icp
PROBE_STOP = 12e-9                  # two reference periods and a margin
TRIM = 8
ONE_SIDED = (0.42e-9, 2.08e-9)
OPERATING_POINT = 1.25e-9

ROOT = pathlib.Path(__file__).resolve().parent.parent


class ModelBenchError(waves.MeasurementError):
    pass


# CELLS AND PORTS

def subckt_ports(text, cell):
    """Port names of a cell, upper case, from its .subckt line and continuations."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port.upper() for port in ports if "=" not in port]
    raise ModelBenchError(f"no subcircuit {cell} in the netlist")


def instance(text, cell, name, nets):
    """Instance line of a cell with its ports wired by name; every port must be given."""
    ports = subckt_ports(text, cell)
    nets = {port.upper(): net for port, net in nets.items()}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ModelBenchError(f"{cell} port {', '.join(missing)} has no net in this bench")
    return f"{name} {' '.join(str(nets[port]) for port in ports)} {cell}"


def has_cell(text, cell):
    return re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE) is not None


def bias_instance(text, enable="vdd"):
    nets = {"EN": enable, "IB_VCO": "ib_vco", "IB_BUF": "ib_buf", "IB_DIV": "ib_div", "IB_RET": "ib_ret",
            "IB_CP": "ib_cp", "VMID": "vmid", "VLO": "vlo", "VHI": "vhi", "VBVAR": "vbvar",
            "VDD": "vdd", "VSS": "0"}
    lines = [instance(text, "bias", "xbias", nets),
             "* The other blocks' reference currents sink into sources at a diode's voltage."]
    lines += [f"vsink_{name} ib_{name} 0 0.6" for name in ("vco", "buf", "div", "ret")]
    return lines


def refdiv2_instance(text, refin="refin"):
    """refdiv2 with PS1 PS0 = 11, which selects ph270: the window from 2.5 ns before to 2.5 ns
    after the edge. The lock detector's strobe, where the cell has one, gets a gate's load."""
    nets = {"REFIN": refin, "EN": "vdd", "PS0": "vdd", "PS1": "vdd", "PH0": "ref", "PH90": "ph90",
            "PH180": "ph180", "PH270": "ph270", "GATE": "gate", "STB": "stb", "VDD": "vdd", "VSS": "0"}
    lines = [instance(text, "refdiv2", "xref", nets)]
    if "STB" in subckt_ports(text, "refdiv2"):
        lines.append("cstb stb 0 5f")
    return lines


def cp_instance(text):
    """The pump with its presets open (PRESET in the first cut, PLO PMID PHI since)."""
    nets = {"UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb", "GATE": "gate", "OFFEN": "offen",
            "T0": "t0", "T1": "t1", "T2": "t2", "T3": "t3",
            "PRESET": "0", "PLO": "0", "PMID": "0", "PHI": "0",
            "VLO": "vlo", "VMID": "vmid", "VHI": "vhi",
            "OUT": "cp_out", "IB": "ib_cp", "VCC": "vcc", "VDD": "vdd", "VSS": "0"}
    return instance(text, "cp", "xcp", nets)


def pfd_instance(text):
    nets = {"REF": "ref", "DIV": "div", "HOLD": "hold", "UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb",
            "VDD": "vdd", "VSS": "0"}
    return instance(text, "pfd", "xpfd", nets)


def trim_lines(vdd, code=TRIM):
    return [f"vt{bit} t{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(4)]


# PUMP AND DETECTOR: DECKS

def reference_source(vdd, start=1e-9):
    half = 1 / REF_HZ / 2
    return [f"vrefin refin_s 0 pulse(0 {vdd} {start} {EDGE} {EDGE} {half - EDGE} {2 * half})",
            f"rrefin refin_s refin {SOURCE_OHM}"]


def delay_schedule(first_edge, delays=DELAYS, settle=SETTLE_PERIODS, measure=MEASURE_PERIODS):
    """Divider delay of each period, and the compared reference edges to measure for each delay.

    Two lead-in periods at the operating point let the detector leave its hold with UP
    leading, so that a negative delay is then taken as DN first and never as a 7 ns UP pulse.
    Without settling periods one more period at the first delay precedes the sweep, so that
    no measured period follows the 4 ns jump from the lead-in.
    """
    per_period = [OPERATING_POINT] * 2 + [delays[0]] * (1 - min(settle, 1))
    measured = []
    for delay in delays:
        edges = []
        for count in range(settle + measure):
            if count >= settle:
                edges.append(first_edge + len(per_period) * PERIOD)
            per_period.append(delay)
        measured.append(edges)
    return per_period, measured


def divider_pwl(per_period, first_edge, vdd):
    points = [(0.0, 0.0)]
    for count, delay in enumerate(per_period):
        rise = first_edge + count * PERIOD + delay
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def cell_body(text, cell):
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            start = index + 1
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index]
    raise ModelBenchError(f"no complete subcircuit {cell} in the netlist")


def pump_deck(header, netlist, text, vdd, vcc, vctrl, first_edge, step=PUMP_STEP, probes=()):
    """Reference through refdiv2, divider edges from a source, detector and pump.

    OUT is held at vctrl by the sense source. In the locked loop C1 holds it within a few mV
    while the modulator moves the delay every period, but a delay held for a few periods here
    would drive its mean current through R1 and move OUT by up to 0.8 V. Without first_edge the
    deck is the short probe that finds refdiv2's phase: the divider stays low and the detector
    held, so the probe and the run share their operating point and refdiv2 starts in the
    same state in both.
    """
    if first_edge is None:
        per_period, stop, release = [], PROBE_STOP, PROBE_STOP
        divider = "0 0"
    else:
        per_period, _ = delay_schedule(first_edge)
        stop = first_edge + (len(per_period) + 0.5) * PERIOD
        release = first_edge - 3e-9
        divider = divider_pwl(per_period, first_edge, vdd)
    lines = ["* detector and pump transfer at the control voltage",
             f".include {header}", f".include {netlist}",
             f"vdd vdd 0 {vdd}", f"vcc vcc 0 {vcc}",
             "",
             "* REFERENCE AND DIVIDER THROUGH 50 OHM",
             *reference_source(vdd),
             f"vdiv div_s 0 pwl({divider})",
             f"rdiv div_s div {SOURCE_OHM}",
             "",
             "* CONTROLS",
             f"vhold hold 0 pwl(0 {vdd} {release:.4e} {vdd} {release + EDGE:.4e} 0)",
             f"voffen offen 0 {vdd}",
             *trim_lines(vdd),
             "",
             "* BLOCKS",
             *bias_instance(text),
             *refdiv2_instance(text),
             pfd_instance(text),
             cp_instance(text),
             f"vsense cp_out 0 {vctrl:.5f}",
             "",
             "* The receiver idles at its trip point, so the latches could start either way and put",
             "* ph0 on either reference edge. The phases start from one state in every deck.",
             f".ic v(ref)=0 v(ph90)=0 v(ph180)={vdd} v(ph270)={vdd}",
             "",
             ".option method=trap",
             ".control", "set filetype=binary",
             f"tran {step} {stop:.5e} 0 {step}",
             "write pump.raw v(ref) v(div) v(gate) v(up) v(dn) i(vsense) "
             + " ".join(f"v({node})" for node in probes if node not in ("ref", "up")),
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# KIT DEVICES AT THE CORNER

PORT_RPPD_W = 1e-6
CAL_RPPD_L = (10e-6, 40e-6)
CAL_CMIM_SIDE = (10e-6, 30e-6)
CMIM_MAX_SIDE = 30e-6
CMIM_MAX_COUNT = 100


def port_lines(port, node, tune):
    """The oscillator's control port as a kit rppd and cap_cmim sized to its R and C at this corner."""
    length, side, count = port["rppd_l"], port["cmim_side"], port["cmim_m"]
    return [f"xrport {node} {tune} 0 rppd w={PORT_RPPD_W:.3e} l={length:.4e} m=1 b=0",
            f"xcport {tune} 0 cap_cmim w={side:.4e} l={side:.4e} m={count}"]


def calibration_deck(header):
    """Two rppd lengths and two cap_cmim sizes, to size the port's devices at this corner."""
    lines = ["* rppd and cap_cmim at this corner", f".include {header}"]
    for index, length in enumerate(CAL_RPPD_L):
        lines += [f"vr{index} r{index} 0 dc 1 ac 0", f"xr{index} r{index} 0 0 rppd w={PORT_RPPD_W:.3e} l={length:.4e} m=1 b=0"]
    for index, side in enumerate(CAL_CMIM_SIDE):
        lines += [f"vc{index} c{index} 0 dc 0 ac 1", f"xc{index} c{index} 0 cap_cmim w={side:.4e} l={side:.4e} m=1"]
    lines += [".control", "set filetype=binary", "op",
              "let r0 = 1 / abs(i(vr0))", "let r1 = 1 / abs(i(vr1))",
              "ac lin 1 1e6 1e6",
              "let c0 = abs(imag(i(vc0))) / (2 * pi * 1e6)", "let c1 = abs(imag(i(vc1))) / (2 * pi * 1e6)",
              "print op1.r0 op1.r1 c0 c1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_prints(log, names):
    """Values of 'name = number' lines that ngspice printed, each name exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*(?:\w+\.)*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if len(found) != 1:
            raise ModelBenchError(f"ngspice printed {len(found)} values of {name}")
        values[name] = float(found[0])
    return values


def device_scales(calibration):
    """rppd resistance per length at 1 um width with its end value, and cap_cmim capacitance
    per area and per length of perimeter, from the calibration run."""
    try:
        r_short, r_long = calibration["r0"], calibration["r1"]
        c_small, c_large = calibration["c0"], calibration["c1"]
    except KeyError as error:
        raise ModelBenchError(f"device calibration lacks {error.args[0]}") from error
    if not (0 < r_short < r_long and 0 < c_small < c_large):
        raise ModelBenchError("device calibration is not positive and rising")
    per_length = (r_long - r_short) / (CAL_RPPD_L[1] - CAL_RPPD_L[0])
    end = r_short - per_length * CAL_RPPD_L[0]
    s0, s1 = CAL_CMIM_SIDE
    perimeter = (c_large / s1 ** 2 - c_small / s0 ** 2) / (4 / s1 - 4 / s0)
    area = (c_small - 4 * s0 * perimeter) / s0 ** 2
    return per_length, end, area, perimeter


def size_port(r_ohm, c_f, calibration):
    """rppd length and cap_cmim square side and count that give the port's R and C."""
    per_length, end, area, perimeter = device_scales(calibration)
    if not (r_ohm > 0 and c_f > 0):
        raise ModelBenchError("port R and C must be positive")
    length = (r_ohm - end) / per_length
    if length <= 1e-6:
        raise ModelBenchError(f"port resistance {r_ohm:.0f} ohm is below what an rppd of 1 um can give")
    for count in range(1, CMIM_MAX_COUNT + 1):
        side = max(np.roots([area, 4 * perimeter, -c_f / count]).real)
        if side <= CMIM_MAX_SIDE:
            return {"rppd_l": length, "cmim_side": side, "cmim_m": count}
    raise ModelBenchError(f"port capacitance {c_f * 1e12:.1f} pF needs more than {CMIM_MAX_COUNT} cap_cmim")


def first_compared_edge(vectors, vdd, after=REFDIV2_SETTLE, period=PERIOD):
    """The first PH0 edge after refdiv2 has settled, projected from the probe's first edge."""
    edges = waves.crossings(vectors["time"], vectors["ref"], vdd / 2, "rise")
    if edges.size == 0:
        raise ModelBenchError("refdiv2 gives no PH0 edge in the probe")
    return float(edges[0] + period * max(0, np.ceil((after - edges[0]) / period)))


# PUMP AND DETECTOR: MEASUREMENTS

def compared_edge(ref_edges, expected, period=PERIOD):
    """The reference edge within a quarter period of where the schedule put it."""
    near = ref_edges[np.abs(ref_edges - expected) < period / 4]
    if near.size != 1:
        raise ModelBenchError(f"{near.size} reference edges near {expected * 1e9:.2f} ns")
    return float(near[0])


def divider_delay(ref_edge, div_edges, period=PERIOD):
    """Signed delay of the divider edge within half a period of a reference edge."""
    near = div_edges[np.abs(div_edges - ref_edge) < period / 2]
    if near.size != 1:
        raise ModelBenchError(f"{near.size} divider edges within half a period of {ref_edge * 1e9:.2f} ns")
    return float(near[0] - ref_edge)


def transfer_curve(time, current, ref_edges, div_edges, groups, period=PERIOD):
    """Mean divider delay and net charge per period for each group of scheduled reference edges.

    The charge is taken over the period centred on the compared edge, so the pulse, the gate
    window and the reset all fall inside it at any delay within a third of the period.
    """
    delays, charges = [], []
    for group in groups:
        if len(group) == 0:
            raise ModelBenchError("a delay has no measured period")
        group_delays, group_charges = [], []
        for expected in group:
            edge = compared_edge(ref_edges, expected, period)
            group_delays.append(divider_delay(edge, div_edges, period))
            start, stop = edge - period / 2, edge + period / 2
            group_charges.append(waves.average(time, current, start, stop) * period)
        delays.append(np.mean(group_delays))
        charges.append(np.mean(group_charges))
    delays, charges = np.array(delays), np.array(charges)
    if np.any(np.diff(delays) <= 0):
        raise ModelBenchError("the measured delays do not rise with the schedule")
    return delays, charges


def pump_current(delays, charges, span=ONE_SIDED):
    """Slope of charge against delay over the one-sided span (the UP current)."""
    delays = np.asarray(delays, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if delays.ndim != 1 or delays.shape != charges.shape or not np.all(np.isfinite(delays + charges)):
        raise ModelBenchError("delays and charges must be equal finite 1-D arrays")
    keep = (delays >= span[0] - 1e-12) & (delays <= span[1] + 1e-12)
    if keep.sum() < 3:
        raise ModelBenchError("fewer than three points in the one-sided span")
    slope = np.polyfit(delays[keep], charges[keep], 1)[0]
    if slope <= 0:
        raise ModelBenchError("charge does not rise with delay: check the sign of UP and DN")
    return float(slope)


def pulse_after(time, value, level, start, stop):
    """Rising and falling crossing of the first pulse that rises in [start, stop]."""
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size == 0:
        raise ModelBenchError(f"no pulse rises between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise ModelBenchError(f"the pulse from {rises[0] * 1e9:.2f} ns never falls")
    return float(rises[0]), float(falls[0])


def detector_timing(vectors, vdd, compared, delays, least=0.3e-9, period=PERIOD):
    """PFD latency, reset width, gate window and gated offset current over periods whose
    divider edge comes at least `least` after the reference edge.

    The latency is UP's rise after the compared edge, the reset width DN's pulse (the later
    input's pulse lasts only as long as the reset path), and the offset current is the mean
    sink current in the open window while UP and DN are idle, before the edge and after the
    reset, each part with a margin for the switching.
    """
    time = vectors["time"]
    latency, reset, width, centre, offset = [], [], [], [], []
    for edge, delay in zip(compared, delays):
        if delay < least:
            continue
        up_rise, _ = pulse_after(time, vectors["up"], vdd / 2, edge - 0.1e-9, edge + 1.5e-9)
        dn_rise, dn_fall = pulse_after(time, vectors["dn"], vdd / 2, edge + delay, edge + delay + 1.5e-9)
        gate_rises = waves.crossings(time, vectors["gate"], vdd / 2, "rise")
        gate_rises = gate_rises[(gate_rises > edge - period / 2) & (gate_rises < edge)]
        if gate_rises.size != 1:
            raise ModelBenchError(f"{gate_rises.size} gate rises in the half period before {edge * 1e9:.2f} ns")
        gate_rise, gate_fall = pulse_after(time, vectors["gate"], vdd / 2, gate_rises[0], gate_rises[0])
        latency.append(up_rise - edge)
        reset.append(dn_fall - dn_rise)
        width.append(gate_fall - gate_rise)
        centre.append(0.5 * (gate_rise + gate_fall) - edge)
        parts = [(gate_rise + 0.4e-9, edge - 0.2e-9), (dn_fall + 0.3e-9, gate_fall - 0.3e-9)]
        parts = [(start, stop) for start, stop in parts if stop - start >= 0.3e-9]
        if not parts:
            raise ModelBenchError(f"no idle part of the window around {edge * 1e9:.2f} ns to read the offset in")
        charge = sum(waves.average(time, vectors["i(vsense)"], start, stop) * (stop - start) for start, stop in parts)
        offset.append(-charge / sum(stop - start for start, stop in parts))
    if not latency:
        raise ModelBenchError(f"no period with the divider edge {least * 1e9:.1f} ns or more after the reference")
    return {"latency": float(np.mean(latency)), "reset": float(np.mean(reset)),
            "gate_width": float(np.mean(width)), "gate_centre": float(np.mean(centre)),
            "offset": float(np.mean(offset))}


def pump_figures(vectors, vdd, groups):
    """Transfer curve, pump current and detector timing from the pump run."""
    for key in ("time", "ref", "div", "gate", "up", "dn", "i(vsense)"):
        if key not in vectors:
            raise ModelBenchError(f"pump run lacks vector {key}")
    time = vectors["time"]
    ref_edges = waves.crossings(time, vectors["ref"], vdd / 2, "rise")
    div_edges = waves.crossings(time, vectors["div"], vdd / 2, "rise")
    delays, charges = transfer_curve(time, vectors["i(vsense)"], ref_edges, div_edges, groups)
    compared = [compared_edge(ref_edges, expected) for group in groups for expected in group]
    each = [divider_delay(edge, div_edges) for edge in compared]
    figures = detector_timing(vectors, vdd, compared, each)
    figures.update(delays=delays, charges=charges, icp=pump_current(delays, charges),
                   compared=np.array(compared), each=np.array(each))
    return figures


PRESET_NAMES = ("preset_lo", "preset_mid", "preset_hi")


def check_presets(levels, vdd, tolerance=PRESET_TOLERANCE):
    """The bias cell's vlo, vmid and vhi must be where the model's search and calibration put them."""
    expected = search.presets(vdd)
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (3,) or not np.all(np.isfinite(levels)):
        raise ModelBenchError("the bias gave no vlo, vmid and vhi")
    if np.max(np.abs(levels - expected)) > tolerance:
        raise ModelBenchError("the bias gives vlo, vmid, vhi of " + ", ".join(f"{v:.4f}" for v in levels)
                              + " V, where the model searches and calibrates at "
                              + ", ".join(f"{v:.4f}" for v in expected) + " V")


def zero_charge_delay(delays, charges):
    """Delay at which the net charge a period crosses zero: the locked operating point."""
    delays = np.asarray(delays, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if delays.shape != charges.shape or delays.size < 2 or np.any(np.diff(charges) <= 0):
        raise ModelBenchError("the transfer curve must rise through every point")
    if not charges[0] < 0 < charges[-1]:
        raise ModelBenchError("the transfer curve does not cross zero within its delays")
    return float(np.interp(0.0, charges, delays))


# OSCILLATOR: SEARCH AND TUNING

def bracket(at_vmid, target):
    """Highest measured band at or below the target and lowest one above it (None for none)."""
    bands = sorted(at_vmid)
    values = np.array([at_vmid[band] for band in bands], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ModelBenchError("band frequencies must be finite and positive")
    if np.any(np.diff(values) <= 0):
        raise ModelBenchError("frequency does not rise with the band code at vmid")
    below = [band for band in bands if at_vmid[band] <= target]
    above = [band for band in bands if at_vmid[band] > target]
    return (below[-1] if below else None), (above[0] if above else None)


def bands_to_search(at_vmid, target):
    """Bands still to be measured at vmid before the search's choice is known (empty when known).

    Bands 0 and 15 come first; the pair around the target is then predicted by interpolating
    1/f^2, which is linear in the bank's capacitance.
    """
    missing = [band for band in (0, 15) if band not in at_vmid]
    if missing:
        return missing
    low, high = bracket(at_vmid, target)
    if low is None or high is None or high == low + 1:
        return []
    y_low, y_high = at_vmid[low] ** -2.0, at_vmid[high] ** -2.0
    guess = low + (target ** -2.0 - y_low) / (y_high - y_low) * (high - low)
    first = int(np.clip(np.floor(guess), low + 1, high - 1))
    return sorted({first, min(first + 1, high - 1)} - set(at_vmid)) or [first]


def searched_band(at_vmid, target):
    """Band that the logic's search keeps at vmid.

    The four binary steps end on the highest band whose count does not pass the target, and
    the fifth count keeps that band or the next one up, whichever is nearer.
    """
    low, high = bracket(at_vmid, target)
    if low is None:
        if 0 not in at_vmid:
            raise ModelBenchError("band 0 is needed when every band is above the target")
        return 0
    if high is None:
        if 15 not in at_vmid:
            raise ModelBenchError("band 15 is needed when every band is below the target")
        return 15
    if high != low + 1:
        raise ModelBenchError(f"bands {low} and {high} are not adjacent: the search is not settled")
    return low if target - at_vmid[low] <= at_vmid[high] - target else high


def band_slope(at_vmid):
    """Change of 1/f^2 (in 1/GHz^2) from one band to the next, fitted to the bands at vmid.

    The bank adds capacitance to one coil, so 1/f^2 is linear in the band code; a band that
    misses the line by more than the tolerance fails.
    """
    bands = np.array(sorted(at_vmid), dtype=float)
    hertz = np.array([at_vmid[band] for band in sorted(at_vmid)], dtype=float)
    if bands.size < 2 or not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
        raise ModelBenchError("the band slope needs two or more bands at finite positive frequencies")
    inverse = (1e9 / hertz) ** 2
    slope, offset = np.polyfit(bands, inverse, 1)
    miss = float(np.max(np.abs(np.sqrt(inverse / (offset + slope * bands)) - 1)))
    if miss > TANK_FIT_TOLERANCE:
        raise ModelBenchError(f"a band misses the bank's line by {100 * miss:.2f} %")
    if slope >= 0:
        raise ModelBenchError("frequency does not rise with the band code")
    return float(slope)


class TankTuning:
    """Frequency at (band, vctrl, temp) from the chosen band's tuning at a few temperatures.

    At each temperature 1/f^2 of the chosen band runs through its measured points (monotone
    cubic), other bands differ by the bank's step, and 1/f^2 is interpolated linearly in
    temperature between the two nearest curves and extrapolated from the outer pair beyond
    them. Outside the measured control window each curve goes on straight with the slope of its
    outer pair of points, so a search can reach past it. Capacitance that temperature adds is the
    same on every band, so the bank's step is taken from the corner.
    """

    def __init__(self, band, slope, curves):
        from scipy.interpolate import PchipInterpolator

        if len(curves) < 2:
            raise ModelBenchError("temperature interpolation needs two tunings")
        self.band, self.slope = band, slope
        self.temps = np.array(sorted(curves), dtype=float)
        self.curves = []
        for temp in sorted(curves):
            volts, hertz = (np.asarray(values, dtype=float) for values in curves[temp])
            if volts.size < 3 or volts.shape != hertz.shape or np.any(np.diff(volts) <= 0):
                raise ModelBenchError(f"the tuning at {temp} C needs three or more rising control voltages")
            if not np.all(np.isfinite(hertz)) or np.any(np.diff(hertz) <= 0):
                raise ModelBenchError(f"the tuning at {temp} C does not rise with the control voltage")
            inverse = (1e9 / hertz) ** 2
            ends = (np.diff(inverse[:2]) / np.diff(volts[:2]))[0], (np.diff(inverse[-2:]) / np.diff(volts[-2:]))[0]
            self.curves.append((PchipInterpolator(volts, inverse, extrapolate=False), ends))

    def inverse_square(self, curve, vctrl):
        shape, (low_slope, high_slope) = curve
        low, high = shape.x[0], shape.x[-1]
        edge = min(max(vctrl, low), high)
        slope = low_slope if vctrl < low else high_slope
        return float(shape(edge) + slope * (vctrl - edge))

    def __call__(self, band, vctrl, temp_c):
        if not 0 <= band <= 15 or band != int(band):
            raise ValueError(f"band {band} outside 0..15")
        index = int(np.clip(np.searchsorted(self.temps, temp_c) - 1, 0, len(self.temps) - 2))
        t0, t1 = self.temps[index], self.temps[index + 1]
        y0 = self.inverse_square(self.curves[index], vctrl)
        y1 = self.inverse_square(self.curves[index + 1], vctrl)
        inverse = y0 + (y1 - y0) * (temp_c - t0) / (t1 - t0) + self.slope * (band - self.band)
        if not inverse > 0:
            raise ValueError(f"the tuning model has no frequency at band {band}, {vctrl} V, {temp_c} C")
        return float(1e9 / np.sqrt(inverse))


def tuning_volts(presets, side, window=WINDOW_V):
    """Control voltages on the chosen band at the corner and at each ramp end.

    The corner takes both calibration presets, because a curve drawn through one of them
    misses the other's count where the varactor bends. Its vmid point comes from the search.
    """
    low, middle, high = (float(v) for v in presets)
    if not window[0] <= low < middle < high <= window[1] or side not in (low, high):
        raise ModelBenchError("presets must rise inside the control window, with the side at vlo or vhi")
    return sorted({window[0], low, high, window[1]}), sorted({window[0], side, middle, window[1]})


def tuning_points(volts, hertz):
    """Points of a band's tuning, sorted, checked finite and rising."""
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.ndim != 1 or volts.shape != hertz.shape or volts.size < 3:
        raise ModelBenchError("a band's tuning needs three or more points")
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(hertz)):
        raise ModelBenchError("tuning points hold a NaN or infinity")
    order = np.argsort(volts)
    volts, hertz = volts[order], hertz[order]
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise ModelBenchError("tuning must rise with the control voltage at distinct points")
    return volts, hertz


def pair_centre(volts, hertz, target, window=WINDOW_V):
    """Where a band's tuning meets the target, roughly, for placing the gain pair.

    A monotone cubic runs through the points. A channel beyond them puts the pair at the
    window's edge, where the ramp will want the gain.
    """
    from scipy.interpolate import PchipInterpolator

    volts, hertz = tuning_points(volts, hertz)
    curve = PchipInterpolator(volts, hertz)
    if target <= hertz[0]:
        return window[0]
    if target >= hertz[-1]:
        return window[1]
    grid = np.linspace(volts[0], volts[-1], 2001)
    centre = float(np.interp(target, curve(grid), grid))
    return float(np.clip(centre, *window))


def pair_volts(centre):
    """Control voltages of the gain pair, on whole millivolts as the run folders are named."""
    return tuple(round(centre + side * PAIR_V, 3) for side in (-1, 1))


def channel_voltage(volts, hertz, target, window=WINDOW_V):
    """Control voltage where a band's tuning meets the target, and the local gain there (Hz/V).

    A parabola runs through the three points nearest the crossing, which are the gain pair
    and its nearer neighbour once the pair has been measured. A fit through every point
    misses the local gain where the varactor's curve bends sharply. Points closer together
    than half the pair's step count once, because a few ppm of measurement noise on them
    would bend the parabola.
    """
    volts, hertz = tuning_points(volts, hertz)
    inside = (volts >= window[0] - 1e-9) & (volts <= window[1] + 1e-9)
    low, high = np.interp(window, volts, hertz)
    if inside.sum() < 2 or not low <= target <= high:
        raise ModelBenchError(f"the band does not reach {target / 1e9:.4f} GHz within the control window")
    rough = float(np.interp(target, hertz, volts))
    nearest = []
    for index in np.argsort(np.abs(volts - rough), kind="stable"):
        if all(abs(volts[index] - volts[other]) > PAIR_V / 2 for other in nearest):
            nearest.append(index)
    if len(nearest) < 3:
        raise ModelBenchError("the tuning needs three points spread about the crossing")
    nearest = np.sort(nearest[:3])
    curve = np.polyfit(volts[nearest] - rough, hertz[nearest], 2)
    roots = np.roots(curve - np.r_[0.0, 0.0, target])
    roots = roots[np.abs(roots.imag) < 1e-9].real + rough
    span = volts[nearest[0]] - 1e-9, volts[nearest[-1]] + 1e-9
    roots = roots[(roots >= span[0]) & (roots <= span[1])]
    if roots.size == 0:
        raise ModelBenchError("the parabola through the nearest points misses the target")
    vctrl = float(roots[np.argmin(np.abs(roots - rough))])
    gain = float(np.polyval(np.polyder(curve), vctrl - rough))
    if gain <= 0:
        raise ModelBenchError("the tuning falls where the band meets the target")
    return vctrl, gain


# FILTER WITH THE PORT

FILTER_SWEEP = (1e3, 1e9, 20)       # start, stop, points a decade
FILTER_FIT_HZ = (1e3, 100e6)
FILTER_MISS = 0.05
FIRST_CUT = {"R1": 5.0e3, "C1": 126e-12, "C2": 5.0e-12, "R3": 8.0e3, "C3": 2.2e-12}


def filter_deck(header, netlist, vctrl, port):
    """Transimpedance from pump current into the filter to the tuning node behind the port."""
    start, stop, points = FILTER_SWEEP
    lines = ["* filter and oscillator port, .ac from pump current to the tuning node",
             f".include {header}", f".include {netlist}",
             "iin 0 cp dc 0 ac 1",
             "* The filter has no DC path of its own; 100 Gohm sets its operating point at vctrl.",
             f"vbias bias 0 {vctrl:.5f}",
             "rbias bias cp 1e11",
             "xlpf cp vport 0 lpf",
             *port_lines(port, "vport", "tune"),
             ".control", "set filetype=binary",
             f"ac dec {points} {start:g} {stop:g}",
             "write filter.raw v(tune)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_model(values, frequency):
    """Pump current to tuning node of R1-C1 with C2, then R3 to C3, then the port's RP to CP."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    port = values["RP"] + 1 / (s * values["CP"])
    third = 1 / (s * values["C3"] + 1 / port)
    output = 1 / (s * values["C2"] + 1 / (values["R1"] + 1 / (s * values["C1"])) + 1 / (values["R3"] + third))
    return output * third / (values["R3"] + third) * (1 / (s * values["CP"])) / port


def spice_number(text):
    try:
        return spice.number(text)
    except spice.NumberError as error:
        raise ModelBenchError(str(error)) from None


def device_values(line):
    words = line.split()
    values = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key.lower()] = spice_number(value)
    return [word.lower() for word in words], values


def read_filter(text, calibration):
    """R1, C1, C2, R3 and C3 from the filter's rppd and cap_cmim geometry at this corner.

    R1 runs from CP to C1's plate, R3 from CP to VCTRL, and C2 and C3 sit on CP and VCTRL.
    The transimpedance alone has two sets of values that fit it equally well, so these read
    values start the fit and pick the set that the circuit holds.
    """
    ports = subckt_ports(text, "lpf")
    if len(ports) != 3:
        raise ModelBenchError("lpf must have the ports CP VCTRL VSS")
    cp, vctrl, vss = (port.lower() for port in ports)
    per_length, end, area, perimeter = device_scales(calibration)
    resistors, capacitors = [], {}
    for line in cell_body(text, "lpf"):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words, values = device_values(line)
        nodes, count = words[1:3], values.get("m", 1.0)
        try:
            if "rppd" in words:
                resistors.append((nodes, (end + per_length * values["l"]) * PORT_RPPD_W / values["w"] / count))
                continue
            if "cap_cmim" in words:
                value = count * (area * values["w"] * values["l"] + 2 * perimeter * (values["w"] + values["l"]))
            elif "cparasitic" in words:
                value = values["c"]
            else:
                raise ModelBenchError(f"the filter holds a device this bench cannot read: {line}")
        except KeyError as error:
            raise ModelBenchError(f"a filter device lacks {error.args[0]}: {line}") from error
        plate = [node for node in nodes if node != vss]
        if len(plate) != 1:
            raise ModelBenchError(f"a filter capacitor does not go to ground: {line}")
        capacitors[plate[0]] = capacitors.get(plate[0], 0.0) + value
    read = {}
    for nodes, value in resistors:
        if set(nodes) == {cp, vctrl}:
            read["R3"] = value
        elif cp in nodes:
            plate = [node for node in nodes if node != cp][0]
            read["R1"], read["C1"] = value, capacitors.get(plate)
    read["C2"], read["C3"] = capacitors.get(cp), capacitors.get(vctrl)
    if set(read) != set(FIRST_CUT) or any(value is None or value <= 0 for value in read.values()):
        raise ModelBenchError("the filter is not the third-order R1 C1 C2 R3 C3 network")
    return read


def fit_filter(frequency, impedance, port_r, port_c, start=FIRST_CUT, band=FILTER_FIT_HZ):
    """Filter values fitted to the measured transimpedance, with the port's R and C held."""
    from scipy.optimize import least_squares

    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 10:
        raise ModelBenchError("filter response needs ten or more frequencies")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise ModelBenchError("filter response holds a NaN, an infinity or a zero")
    if not (port_r > 0 and port_c > 0):
        raise ModelBenchError("port R and C must be positive")
    keep = (frequency >= band[0]) & (frequency <= band[1])
    names = list(FIRST_CUT)

    def values_of(logs):
        values = dict(zip(names, np.exp(logs)))
        values.update(RP=port_r, CP=port_c)
        return values

    def misses(logs):
        ratio = np.log(filter_model(values_of(logs), frequency[keep]) / impedance[keep])
        return np.concatenate([ratio.real, ratio.imag])

    result = least_squares(misses, np.log([start[name] for name in names]), method="lm", xtol=1e-12, ftol=1e-12)
    values = values_of(result.x)
    miss = float(np.max(np.abs(filter_model(values, frequency[keep]) / impedance[keep] - 1)))
    if miss > FILTER_MISS:
        raise ModelBenchError(f"the filter's topology misses its response by {100 * miss:.1f} %")
    return {name: float(value) for name, value in values.items()}, miss


# RUNS

class Runner:
    """A pool of ngspice runs, two at a time, that keeps each part's wall time."""

    def __init__(self, workers=WORKERS):
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
        self.spent = {}

    def submit(self, part, function, *args, **keywords):
        def timed():
            started = clock.time()
            try:
                return function(*args, **keywords)
            finally:
                self.spent[part] = self.spent.get(part, 0.0) + clock.time() - started
        return self.pool.submit(timed)

    def deck(self, part, text, folder, name):
        """Run a deck and return its log; its raw file stays in folder."""
        return self.submit(part, spice.run, text, folder, name)

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


def results(futures):
    return [future.result() for future in futures]


def setup_lines(text, vdd, vctrl):
    """One copy of the reference path at DC for the edge noise: refdiv2, PFD and pump as load."""
    return ["vrefin refin_s 0 0", f"rrefin refin_s refin {SOURCE_OHM}",
            *refdiv2_instance(text), "vdiv div 0 0", "vhold hold 0 0", pfd_instance(text),
            f"voffen offen 0 {vdd}", *trim_lines(vdd), *bias_instance(text), cp_instance(text),
            f"vsense cp_out 0 {vctrl:.5f}"]


def measure(header, netlist, folder, vdd, vcc, temp_c, corner, noise=True, ramp=True, search_hz=CHANNEL_HZ):
    """Everything the phase-domain model needs at this corner, as its input record.

    Without noise the record has no noise spectra, and without ramp it holds the tuning at the
    corner's own temperature alone. search_hz is the frequency that the band search looks for.
    """
    from bench import noise as noises
    from model.inputs import CornerInputs

    header, netlist, folder = str(header), str(netlist), pathlib.Path(folder)
    text = pathlib.Path(netlist).read_text()
    for cell in CELLS:
        if not has_cell(text, cell):
            raise ModelBenchError(f"the netlist holds no cell {cell}")
    probes = noises.REFERENCE_PATH if noise else ()
    if noise:
        noises.path_nodes_present(text)
    runner = Runner()
    try:
        return _measure(runner, noises, CornerInputs, header, netlist, folder, text, vdd, vcc, temp_c,
                        corner, noise, probes, ramp, search_hz)
    finally:
        runner.close()
        spent = ", ".join(f"{part} {seconds:.0f} s" for part, seconds in sorted(runner.spent.items()))
        print(f"model bench run time by part (ngspice wall time, two runs at a time): {spent}", file=sys.stderr)


def _measure(runner, noises, CornerInputs, header, netlist, folder, text, vdd, vcc, temp_c, corner, noise, probes,
             ramp, search_hz):
    vco_folder = folder / "vco"
    ends = [temp for temp in RAMP_TEMPS if abs(temp - temp_c) > 0.5] if ramp else []

    def point(band, vctrl, temp=None):
        return runner.submit("oscillator", vco.run_point, header, netlist, vco_folder, band, vctrl, temp)

    # BAND ENDS, DEVICE CALIBRATION AND REFDIV2'S PHASE
    low_v, mid_v, high_v = (round(level, 3) for level in search.presets(vdd))
    at_vmid_jobs = {band: point(band, mid_v) for band in (0, 15)}
    calibration_job = runner.deck("filter", calibration_deck(header), folder / "filter", "calibration")
    probe_job = runner.deck("pump", pump_deck(header, netlist, text, vdd, vcc, mid_v, None),
                            folder / "probe", "pump")

    # BAND SEARCH AT VMID
    at_vmid = {band: job.result()["frequency"] for band, job in at_vmid_jobs.items()}
    for _ in range(16):
        wanted = bands_to_search(at_vmid, search_hz)
        if not wanted:
            break
        jobs = {band: point(band, mid_v) for band in wanted}
        at_vmid.update({band: job.result()["frequency"] for band, job in jobs.items()})
    band = searched_band(at_vmid, search_hz)

    # TUNING ON THE CHOSEN BAND, HERE AND AT THE RAMP'S ENDS
    side = high_v if at_vmid[band] < CHANNEL_HZ else low_v
    volts, end_volts = tuning_volts((low_v, mid_v, high_v), side)
    tuning_jobs = {v: point(band, v) for v in volts}
    end_jobs = {(temp, v): point(band, v, temp) for temp in ends for v in end_volts}
    curves = {temp_c: {v: job.result()["frequency"] for v, job in tuning_jobs.items()}}
    curves[temp_c][mid_v] = at_vmid[band]

    # GAIN PAIR ABOUT THE OPERATING POINT
    def add_pair(temp):
        points = curves[temp]
        centre = pair_centre(sorted(points), [points[v] for v in sorted(points)], CHANNEL_HZ)
        pair = [v for v in pair_volts(centre) if min(abs(v - known) for known in points) > PAIR_V / 2]
        return {v: point(band, v, None if temp == temp_c else temp) for v in pair}

    pair_jobs = add_pair(temp_c)
    curves[temp_c].update({v: job.result()["frequency"] for v, job in pair_jobs.items()})
    tuning_v = np.array(sorted(curves[temp_c]))
    tuning_hz = np.array([curves[temp_c][v] for v in tuning_v])
    vctrl, gain = channel_voltage(tuning_v, tuning_hz, CHANNEL_HZ)
    print(f"band {band} kept by the search at {mid_v:.3f} V; vmid frequencies "
          + ", ".join(f"{b}: {f / 1e9:.4f}" for b, f in sorted(at_vmid.items())) + " GHz", file=sys.stderr)

    # PUMP, DETECTOR AND CONTROL PORT AT THE CONTROL VOLTAGE
    probe_job.result()
    first = first_compared_edge(spice.read_raw(folder / "probe" / "pump.raw"), vdd)
    pump_job = runner.deck("pump", pump_deck(header, netlist, text, vdd, vcc, vctrl, first, probes=probes),
                           folder / "pump", "pump")
    oscillator = vco.circuit(header, netlist, band, vctrl)
    port_job = runner.submit("port", vco.control_port, header, netlist, folder / "port", band, vctrl)
    blocks = lambda: [*bias_instance(text), *trim_lines(vdd), cp_instance(text)]
    states = tuple(noises.PUMP_STATES) if noise else ("up", "off")
    pump_noise_job = runner.deck("pump", noises.pump_noise_deck(header, netlist, vdd, vcc, vctrl, blocks,
                                                                 states=states, noise=noise),
                                 folder / "pump_noise", "pump_noise")
    if noise:
        period = 1 / CHANNEL_HZ
        kicks = noises.kick_times(noises.KICK_START, period)
        stop = kicks[-1] + (noises.KICK_SPACING + 1) * period
        step = period / noises.ISF_STEPS_PER_CYCLE
        isf_jobs = [runner.deck("oscillator noise",
                                noises.isf_deck(oscillator, text, vdd, kicks, current, stop, step, name),
                                folder / "isf", name)
                    for name, current in (("quiet", 0.0), ("kicked", noises.KICK_CURRENT))]

    # TUNING AT THE RAMP'S ENDS, WITH THEIR OWN GAIN PAIRS
    for temp in ends:
        curves[temp] = {v: job.result()["frequency"] for (t, v), job in end_jobs.items() if t == temp}
    end_pairs = {temp: add_pair(temp) for temp in ends}
    for temp, jobs in end_pairs.items():
        curves[temp].update({v: job.result()["frequency"] for v, job in jobs.items()})
    tuning_at = None
    if ends:
        tuning_at = TankTuning(band, band_slope(at_vmid),
                               {temp: (sorted(points), [points[v] for v in sorted(points)])
                                for temp, points in curves.items()})

    # FILTER WITH THE PORT
    port_r, port_c = port_job.result()
    calibration = read_prints(calibration_job.result(), ["r0", "r1", "c0", "c1"])
    port = size_port(port_r, port_c, calibration)
    filter_job = runner.deck("filter", filter_deck(header, netlist, vctrl, port), folder / "filter", "filter")

    # PUMP FIGURES
    pump_job.result()
    vectors = spice.read_raw(folder / "pump" / "pump.raw")
    _, groups = delay_schedule(first)
    pump = pump_figures(vectors, vdd, groups)
    printed = read_prints(pump_noise_job.result(), ["leak", *PRESET_NAMES])
    leak = printed["leak"]
    check_presets([printed[name] for name in PRESET_NAMES], vdd)

    filter_job.result()
    response = spice.read_raw(folder / "filter" / "filter.raw")
    if "frequency" not in response or "tune" not in response:
        raise ModelBenchError("filter run lacks its vectors")
    filter_f, filter_z = response["frequency"], response["tune"]
    read = read_filter(text, calibration)
    filter_values, filter_miss = fit_filter(filter_f, filter_z, port_r, port_c, read)
    print("filter read from its devices: " + ", ".join(f"{name} {value:.4g}" for name, value in read.items()),
          file=sys.stderr)
    print(f"filter fitted within {100 * filter_miss:.2f} %: "
          + ", ".join(f"{name} {value:.4g}" for name, value in filter_values.items()), file=sys.stderr)

    record = CornerInputs(
        corner=corner, temp_c=temp_c, vdd=vdd, f_compare_hz=COMPARE_HZ, ratio=RATIO, frac=FRAC, int25=INT25,
        icp_a=pump["icp"], offset_a=pump["offset"], pump_delay_s=pump["delays"], pump_charge_c=pump["charges"],
        pfd_latency_s=pump["latency"], reset_width_s=pump["reset"], gate_width_s=pump["gate_width"],
        gate_centre_s=pump["gate_centre"], band=band, vctrl_v=vctrl, kvco_hz_per_v=gain,
        tuning_v=tuning_v, tuning_hz=tuning_hz, port_r_ohm=port_r, port_c_f=port_c,
        filter_f_hz=filter_f, filter_z_ohm=filter_z, filter_values=filter_values, leak_a=leak,
        tuning_at=tuning_at, trim_code=TRIM)
    sweep = spice.read_raw(folder / "pump_noise" / "icp.raw")
    if "temp-sweep" not in sweep or "i(vsense_up)" not in sweep:
        raise ModelBenchError("the pump's temperature sweep lacks its vectors")
    record.icp_at = noises.CurrentOverTemperature(sweep["temp-sweep"], sweep["i(vsense_up)"], pump["icp"], temp_c)
    if not noise:
        return record

    # NOISE: PUMP
    operating_point = zero_charge_delay(pump["delays"], pump["charges"])
    spectra = {state: noises.spectrum(spice.read_raw(folder / "pump_noise" / f"pump_{state}.raw"))
               for state in noises.PUMP_STATES}
    record.pump_noise_a2_hz, record.pump_noise_duty = noises.pump_noise(
        spectra, operating_point + pump["reset"], pump["reset"], pump["gate_width"], PERIOD)

    # NOISE: REFERENCE PATH
    leading = pump["compared"][pump["each"] >= 0.3e-9]
    levels, swings = noises.node_levels(vectors, pump["compared"][0] - PERIOD / 2, pump["compared"][-1] + PERIOD / 2)
    # The middle of UP's swing need not be vdd / 2 (3 mV above it with the extracted pump at tt),
    # so UP's rise is taken at that middle, the level at which the path walks back from it.
    up_rises = [pulse_after(vectors["time"], vectors["up"], levels["up"], edge - 0.1e-9, edge + 1.5e-9)[0]
                for edge in leading]
    slews = noises.path_edges(vectors, levels, leading, up_rises)
    edge_jobs = [runner.deck("reference noise",
                             noises.edge_noise_deck(header, netlist, vdd, vcc, lambda: setup_lines(text, vdd, vctrl),
                                                    node, levels[node]),
                             folder / "edge_noise" / f"node{index}", "edge")
                 for index, node in enumerate(noises.REFERENCE_PATH)]

    # NOISE: OSCILLATOR
    quiet_job, kicked_job = isf_jobs
    quiet_job.result(), kicked_job.result()
    quiet = spice.read_raw(folder / "isf" / "quiet.raw")
    kicked = spice.read_raw(folder / "isf" / "kicked.raw")
    before, last = kicks[0] - 3 * period, kicks[-1] + (noises.KICK_SPACING + 0.5) * period
    phases, steps, vco_period = noises.phase_steps(noises.tank_crossings(quiet, before, last),
                                                   noises.tank_crossings(kicked, before, last), kicks)
    grid, isf, qmax = noises.impulse_sensitivity(phases, steps, noises.KICK_CHARGE)
    bias_phases, values = noises.bias_points(quiet, before)
    tank_job = runner.deck("oscillator noise", noises.tank_noise_deck(oscillator, values),
                           folder / "tank_noise", "tank")
    tank_job.result()
    tank = np.array([noises.spectrum(spice.read_raw(folder / "tank_noise" / f"tank{index}.raw"))
                     for index in range(len(bias_phases))])
    record.vco_isf, record.vco_noise_a2_hz = noises.cyclostationary(grid, isf, bias_phases, tank, 1 / vco_period)
    record.vco_qmax_c, record.vco_hz = qmax, 1 / vco_period
    record.vco_start_s = noises.restart_time(quiet["time"], quiet["divp"] - quiet["divn"], kicks[0])
    print(f"oscillator restart {record.vco_start_s * 1e9:.2f} ns from enable to whole edges", file=sys.stderr)

    results(edge_jobs)
    total = np.zeros_like(noises.NOISE_F_HZ)
    for index, node in enumerate(noises.REFERENCE_PATH):
        node_folder = folder / "edge_noise" / f"node{index}"
        capacitance = noises.admittance_capacitance(spice.read_raw(node_folder / "admittance.raw"))
        current = noises.spectrum(spice.read_raw(node_folder / "noise.raw"))
        psd, sigma = noises.timing_noise(current, capacitance, slews[node], swings[node], COMPARE_HZ)
        total += psd
        print(f"edge noise estimate at {node}: {sigma * 1e15:.1f} fs rms an edge "
              f"(C {capacitance * 1e15:.1f} fF, slew {slews[node] * 1e-9:.2f} V/ns)", file=sys.stderr)
    record.noise_f_hz = noises.NOISE_F_HZ.copy()
    record.ref_noise_s2_hz = total
    print(f"oscillator ISF estimate: rms {np.sqrt(np.mean(isf ** 2)):.3f}, dc {np.mean(isf):+.4f}, "
          f"q_max {qmax * 1e12:.2f} pC at {record.vco_hz / 1e9:.4f} GHz", file=sys.stderr)
    return record


# SETUP

CELLS = ["vco", "coil", "vcobuf", "bias", "refdiv2", "pfd", "cp", "lpf"]


def header_values(header):
    """Temperature, vdd and vcc that a hand-run header sets."""
    values = {}
    for line in pathlib.Path(header).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 2 and words[0].lower() == ".temp":
            values["temp"] = float(words[1])
        if len(words) >= 3 and words[0].lower() == ".param" and words[1].lower() in ("vdd", "vcc"):
            values[words[1].lower()] = float(words[2])
    if set(values) != {"temp", "vdd", "vcc"}:
        raise ModelBenchError(f"{header} does not set temp, vdd and vcc")
    return values["temp"], values["vdd"], values["vcc"]


def environment():
    """Header, netlist, folder, vdd, vcc, temperature and corner, from signoff or for a hand run.

    A hand run takes the corner from --corner (tt by default) and works in build/hand/model.
    """
    if os.environ.get("SIGNOFF_HEADER"):
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], pathlib.Path(os.environ["SIGNOFF_DIR"]),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"]),
                float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CORNER"])
    arguments = sys.argv[1:]
    corner = arguments[arguments.index("--corner") + 1] if "--corner" in arguments else "tt"
    folder = ROOT / "build" / "hand" / "model" / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header_for_hand_runs(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text() for cell in CELLS))
    temp, vdd, vcc = header_values(header)
    return str(header), str(netlist), folder, vdd, vcc, temp, corner


FIGURES = ["bw_mhz", "peaking_db", "jitter_ps", "ramp_headroom_mv", "relock_us", "frac_spur_dbc"]


def inputs_figures(record):
    return {
        "icp_ua": record.icp_a * 1e6,
        "offset_ua": record.offset_a * 1e6,
        "kvco_mhz_per_v": record.kvco_hz_per_v / 1e6,
        "vctrl_v": record.vctrl_v,
        "band": record.band,
        "port_r_kohm": record.port_r_ohm / 1e3,
        "port_c_pf": record.port_c_f * 1e12,
        "pfd_latency_ns": record.pfd_latency_s * 1e9,
        "reset_width_ns": record.reset_width_s * 1e9,
        "gate_width_ns": record.gate_width_s * 1e9,
        "gate_centre_ns": record.gate_centre_s * 1e9,
        "leak_na": record.leak_a * 1e9,
    }


def main():
    started = clock.time()
    header, netlist, folder, vdd, vcc, temp, corner = environment()
    folder = pathlib.Path(folder).resolve()
    record = measure(header, netlist, folder, vdd, vcc, temp, corner)
    for name, value in inputs_figures(record).items():
        print(f"{name} = {value:.6g}")
    print("jitter figures are estimates from .noise and the impulse sensitivity function; the kit's devices "
          "are silent in transient noise", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model bench measured in {(clock.time() - started) / 60:.1f} minutes of wall time and "
          f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} core-minutes of ngspice", file=sys.stderr)

    import model

    figures = model.run(record)
    for name, value in figures.items():
        if value is not None and np.isscalar(value) and np.isfinite(value):
            print(f"{name} = {value:.6g}")
    # PLOT FOR THE DOCUMENTS
    title = os.environ.get("SIKOR_RUN", "hand run")
    model.plot_noise(record, folder / "phase_noise.png",
                     title=f"Phase noise by source at {corner}, model estimate ({title})")

    missing = [name for name in FIGURES if figures.get(name) is None or not np.isfinite(figures[name])]
    if missing:
        print(f"not measured: the model gave no {', '.join(missing)}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasurementError, vco.BenchError, OSError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
