"""Loop bench: the settling run around the transistor core, ten periods of the whole transistor loop, and the model."""

import argparse
import concurrent.futures
import os
import pathlib
import shutil
import sys
import time as clock

import numpy as np

from bench import lock, spice, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build/cosim/sikor_cosim.vvp"

# CHANNEL
INT25 = 0
FRAC = 1365
REF_HZ = 200e6
COMPARE = 2 / REF_HZ
RATIO = 24 + INT25 + FRAC / 4096
CHANNEL_HZ = RATIO / COMPARE

# RUNS
TRIM = 8
PHASE_ERROR = 1.0e-9                # divider edge this much later than the operating point
SETTLE_FOR = 3.5e-6                 # whole-deck settling run (make loop-whole)
SETTLE_LEAST = 2.0e-6               # settling run after the first compared edge, at least
SETTLE_MOST = 7.0e-6                # and at most, a microsecond past the lock limit and channel window
SETTLE_MARGIN = 3.0e-6              # past the model's lock and channel window; a run has locked 2.34 us after it
TRANSISTOR_PERIODS = 10
WHOLE_STEPS_PER_CYCLE = 40          # whole deck, oscillator cycles
SETTLE_STEP = 100e-12               # settling deck, largest step
REF_START = 2e-9
REF_EDGE = 100e-12
PIN_OHMS = 1e3
PROBE_STOP = 105e-9                 # held pass, past the release and the divider edge a period after it
ALIGN_AFTER = 20e-9
START_PHASE = -0.02                 # stand-in phase before its start, in divider periods
# At ss_hot the whole deck's operating point stops at the oscillator's HBTs with rshunt 1e10. At
# 1e8 each node leaks 10 nA a volt, about 6 nA from vctrl, which moves the pump's balance by 0.2 ps.
RSHUNT = 1e8


class LoopError(RuntimeError):
    pass


class OutOfBand(waves.MeasurementError):
    """The chosen band does not reach the channel in the whole deck; offset is in Hz."""

    def __init__(self, message, offset):
        super().__init__(message)
        self.offset = offset


# SETUP

def setup(hand_folder):
    """Header, cell netlist, run folder and corner, from signoff or for a hand run at tt."""
    if os.environ.get("SIGNOFF_HEADER"):
        return {"header": pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve(),
                "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
                "vdd": float(os.environ["SIGNOFF_VDD"]),
                "vcc": float(os.environ["SIGNOFF_VCC"]),
                "temp": float(os.environ["SIGNOFF_TEMP"])}
    folder = pathlib.Path(hand_folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header_for_hand_runs("tt"))
    cells = folder / "cells.spice"
    cells.write_text("".join(path.read_text() for path in sorted((ROOT / "build/netlist").glob("*.spice"))))
    return {"header": header, "netlist": cells, "folder": folder, "corner": "tt",
            "vdd": 1.2, "vcc": 1.5, "temp": 25.0}


def logic_model(folder):
    """Copies the logic into the run folder and returns its d_cosim card.

    ngspice lower-cases the parameters of a .model card, quoted paths too, so the card names
    the copy by a lower-case relative path.
    """
    if not LIBRARY.is_file():
        raise LoopError(f"{LIBRARY} is missing: run make cosim")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(LIBRARY, folder / "sikor_cosim.vvp")
    return '.model sikor_logic d_cosim simulation="ivlng" sim_args=["sikor_cosim.vvp"] delay=10p'


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def pin_lines(vdd, band, trim=TRIM, enable=True):
    """Static pins through 1 kohm, manual mode with the band and trim given, and EN rising at 0.1 ns."""
    levels = {"stby": 0, "int25": INT25, "man": 1}
    levels.update({f"frac{index}": bit for index, bit in enumerate(bits(FRAC, 12))})
    levels.update({f"mb{index}": bit for index, bit in enumerate(bits(band, 4))})
    levels.update({f"mt{index}": bit for index, bit in enumerate(bits(trim, 4))})
    rise = f"pwl(0 0 0.1n 0 0.2n {vdd})" if enable else f"{vdd}"
    lines = [f"ven en_source 0 {rise}", f"ren en_source en {PIN_OHMS:g}"]
    for name, bit in levels.items():
        lines += [f"v{name} {name}_source 0 {vdd * bit}", f"r{name} {name}_source {name} {PIN_OHMS:g}"]
    return lines


PINS = ("en stby frac11 frac10 frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0 int25 man "
        "mb3 mb2 mb1 mb0 mt3 mt2 mt1 mt0")
STATUS = " ".join(f"s{index}" for index in reversed(range(16)))


def filter_nodes(netlist):
    """Inner nodes of the lpf cell, which the preset sets with the filter's ports."""
    text = pathlib.Path(netlist).read_text().lower().splitlines()
    inside, nodes = False, set()
    for line in text:
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and words[1] == "lpf":
            ports, inside = set(words[2:]), True
            continue
        if inside and words[0] == ".ends":
            break
        if inside and words[0][0] in "xrc":
            nodes.update(word for word in words[1:3] if "=" not in word)
    if not inside:
        raise LoopError("no lpf cell in the netlist")
    return sorted(nodes - ports - {"0"})


def phase_start(prefix, vdd):
    """The reference divider's phases at power-up.

    Its AC-coupled receiver sits at its trip point before the reference starts, so the latches
    could settle either way, and two decks could see ph0 on reference edges 5 ns apart.
    """
    return (f".ic v({prefix}ph0)=0 v({prefix}ph90)=0 v({prefix}ph180)={vdd} "
            f"v({prefix}ph270)={vdd}")


def common_lines(environment, library, ref_delay):
    vdd = environment["vdd"]
    half = COMPARE / 4
    return [
        f".include {environment['header']}",
        f".include {environment['netlist']}",
        f".include {ROOT / 'spice/divider.sp'}",
        f".include {ROOT / 'spice/sikor.sp'}",
        library,
        ".global sub!",
        "vsub sub! 0 0",
        "",
        "* SUPPLIES",
        f"vvdd vdd 0 {vdd}",
        f"vvcc vcc 0 {environment['vcc']}",
        "",
        "* REFERENCE THROUGH 50 OHM",
        f"vref ref_source 0 pulse(0 {vdd} {REF_START + ref_delay:.6e} {REF_EDGE} {REF_EDGE} "
        f"{half - REF_EDGE} {2 * half})",
        "rref ref_source refin 50",
        "",
        "* PINS",
    ]


def operating_point(name="bias"):
    return ["", f".option rshunt={RSHUNT:.0e}", ".control", "set filetype=binary", "op", f"write {name}.raw", ".endc",
            ".end"]


def bias_state(deck, folder, prefix):
    """Node voltages of the bias cell at the operating point of a deck with EN held high.

    The transient decks start their bias cell from these values. From a cold enable the bias
    takes about 300 ns to settle, longer than the PFD hold of manual mode, and the loop would
    start while Icp and the oscillator's bias still move.
    """
    spice.run(deck, folder, "bias")
    vectors = spice.read_raw(pathlib.Path(folder) / "bias.raw")
    nodes = {name: float(value[0]) for name, value in vectors.items()
             if name.startswith(prefix) and "#" not in name and not name.startswith("v(")}
    if not nodes:
        raise LoopError(f"no node of {prefix} at the operating point")
    return nodes


def initial_lines(nodes):
    pairs = [f"v({name})={value:.6f}" for name, value in sorted(nodes.items())]
    return [".ic " + " ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]


def transient(step, stop, vectors, name="loop", method="gear maxord=2"):
    # XSPICE devices make ngspice cut trtol from 7 to 1, which doubles the steps at every edge,
    # so xtrtol puts it back.
    return [
        "",
        f".option method={method} rshunt={RSHUNT:.0e}",
        ".control",
        "set filetype=binary",
        "set xtrtol=7",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"write {name}.raw {' '.join(vectors)}",
        "rusage all",
        ".endc",
        ".end",
    ]


def whole_deck(environment, library, band, vctrl, ref_delay, stop, bias=None):
    """The whole transistor loop in manual mode, filter preset to vctrl and bias to its state.

    Without a bias state the deck is the operating point with EN held high that gives it.
    """
    step = 1 / CHANNEL_HZ / WHOLE_STEPS_PER_CYCLE
    preset = " ".join(f"v(xtop.xcore.xlpf.{node})={vctrl:.5f}"
                      for node in filter_nodes(environment["netlist"]))
    lines = ["* SIKOR whole transistor loop", *common_lines(environment, library, ref_delay),
             *pin_lines(environment["vdd"], band, enable=bias is not None),
             "",
             "* SYNTHESIZER AND SPINE LOAD",
             f"xtop refin {PINS} clkout lock {STATUS} vdd vcc 0 sikor",
             "cspine clkout 0 0.5p",
             "",
             "* FILTER PRESET AND THE REFERENCE DIVIDER'S START",
             f".ic v(xtop.vctrl)={vctrl:.5f} v(xtop.xcore.cpout)={vctrl:.5f} {preset}",
             phase_start("xtop.xcore.", environment["vdd"])]
    if bias is None:
        return "\n".join(lines + operating_point()) + "\n"
    vectors = ["v(clkout)", "v(xtop.div)", "v(xtop.xcore.ph0)", "v(xtop.xcore.hold)", "v(xtop.vctrl)",
               "v(xtop.p0)", "v(xtop.p1)", "v(xtop.p2)", "v(xtop.p3)", "v(xtop.divp)", "v(xtop.divn)",
               "i(vvdd)", "i(vvcc)"]
    # Gear at 40 steps a cycle runs the tank 0.6 % slow against the vco bench's trapezoidal
    # runs, so the whole deck integrates by the trapezoidal rule too.
    return "\n".join(lines + initial_lines(bias) + transient(step, stop, vectors, method="trap")) + "\n"


def settle_deck(environment, library, band, vctrl, ref_delay, stop, standin, bias=None):
    """The transistor core with the behavioural oscillator and divider, filter and bias preset.

    Without a bias state the deck is the operating point with EN held high that gives it.
    """
    preset = " ".join(f"v(xcore.xlpf.{node})={vctrl:.5f}" for node in filter_nodes(environment["netlist"]))
    parameters = " ".join(f"{key}={value:.6e}" for key, value in standin.items())
    lines = ["* SIKOR settling run: transistor core, behavioural oscillator and divider",
             *common_lines(environment, library, ref_delay),
             *pin_lines(environment["vdd"], band, enable=bias is not None),
             f".include {ROOT / 'bench/standin.sp'}",
             "",
             "* CORE AND STAND-IN",
             f"xcore refin {PINS} div vctrl p3b p2b p1b p0b b3b b2b b1b b0b osc_enb out_enb lock {STATUS} "
             "ib_vco ib_buf ib_div ib_ret vbvar vdd vcc 0 sikor_core",
             f"xosc vctrl p3b p2b p1b p0b div vdd 0 osc_standin {parameters}",
             "",
             "* BIAS OUTPUTS INTO THE MISSING BLOCKS' DIODES",
             "vib_vco ib_vco 0 0.6",
             "vib_buf ib_buf 0 0.6",
             "vib_div ib_div 0 0.6",
             "vib_ret ib_ret 0 0.6",
             "cvbvar vbvar 0 2p",
             "",
             "* FILTER PRESET AND THE REFERENCE DIVIDER'S START",
             f".ic v(vctrl)={vctrl:.5f} v(xcore.cpout)={vctrl:.5f} v(xosc.vtune)={vctrl:.5f} {preset}",
             phase_start("xcore.", environment["vdd"]),
             f".ic v(xosc.phase)={START_PHASE}"]
    if bias is None:
        return "\n".join(lines + operating_point()) + "\n"
    vectors = ["v(div)", "v(xcore.ph0)", "v(xcore.hold)", "v(vctrl)", "v(xosc.p0)", "v(xosc.p1)",
               "v(xosc.p2)", "v(xosc.p3)", "v(xosc.vtune)", "i(vvdd)"]
    return "\n".join(lines + initial_lines(bias) + transient(SETTLE_STEP, stop, vectors)) + "\n"


# MEASUREMENTS OF A RUN

WHOLE = {"div": "xtop.div", "ph0": "xtop.xcore.ph0", "hold": "xtop.xcore.hold", "p": "xtop.p{}",
         "vctrl": "xtop.vctrl"}
SETTLE = {"div": "div", "ph0": "xcore.ph0", "hold": "xcore.hold", "p": "xosc.p{}", "vctrl": "vctrl"}


def modulus(vectors, nodes, vdd):
    """Modulus word P from the four bits, in the vectors' time base."""
    word = np.zeros(vectors["time"].size)
    for index in range(4):
        bit = vectors[nodes["p"].format(index)]
        word += (bit > vdd / 2) * (1 << index)
    return word


def compared(vectors, nodes, vdd):
    """Release, compared reference edges, their divider edges and the divider record."""
    time = vectors["time"]
    release = waves.crossings(time, vectors[nodes["hold"]], vdd / 2, "fall")
    if release.size == 0:
        raise waves.MeasurementError("the PFD hold never drops")
    reference = waves.crossings(time, vectors[nodes["ph0"]], vdd / 2, "rise")
    reference = reference[reference > release[0]]
    divider = waves.crossings(time, vectors[nodes["div"]], vdd / 2, "rise")
    if reference.size == 0:
        raise waves.MeasurementError("no reference edge after the hold drops")
    return release[0], reference, divider


def phase_record(vectors, nodes, vdd):
    """Compared edges, the loop's phase error, raw delays and ratios of a closed-loop run."""
    release, reference, divider = compared(vectors, nodes, vdd)
    ratios_all = lock.ratios_from_modulus(divider, vectors["time"], modulus(vectors, nodes, vdd))
    edges, paired, indices = lock.compared_edges(reference, divider, COMPARE)
    ratios = ratios_all[indices[:-1]]
    error, delays = lock.loop_error(edges, paired, ratios, RATIO, COMPARE)
    return {"release": release, "edges": edges, "error": error, "delays": delays, "ratios": ratios,
            "divider": divider, "indices": indices}


def sample(time, value, at):
    return np.interp(at, time, value)


# PROBE AND TRANSISTOR RUN

def probe(environment, band, vctrl, name="probe"):
    """Held start-up of the whole deck: release, first compared edge, divider edges and frequency."""
    vdd = environment["vdd"]
    stop = PROBE_STOP
    folder = environment["folder"] / name
    bias = bias_state(whole_deck(environment, logic_model(folder), band, vctrl, 0.0, stop), folder,
                      "xtop.xcore.xbias.")
    spice.run(whole_deck(environment, logic_model(folder), band, vctrl, 0.0, stop, bias), folder, "loop")
    vectors = spice.read_raw(folder / "loop.raw")
    release, reference, divider = compared(vectors, WHOLE, vdd)
    time = vectors["time"]
    clock_edges = waves.crossings(time, vectors["xtop.divp"] - vectors["xtop.divn"], 0.0, "rise")
    held = clock_edges[(clock_edges > release - 20e-9) & (clock_edges < release)]
    if held.size < 40:
        raise waves.MeasurementError("the oscillator does not run before the PFD is released")
    frequency = (held.size - 1) / (held[-1] - held[0])
    before = divider[divider < release]
    ends = clock_edges[np.searchsorted(clock_edges, before[-1]) - 1]
    return {"release": release, "first": reference[0], "divider": divider, "frequency": frequency,
            "divider_delay": float(before[-1] - ends), "bias": bias, "start": float(clock_edges[0])}


def whole_preset(tuning_v, tuning_hz, vctrl, held_hz, channel_hz=CHANNEL_HZ):
    """Control voltage that gives the channel in the whole deck.

    The whole deck's oscillator runs off the vco bench's tuning by the offset that the held pass
    shows at vctrl, so the channel is found on the tuning curve moved by that offset.
    """
    curve = np.polyfit(np.asarray(tuning_v, dtype=float), np.asarray(tuning_hz, dtype=float),
                       min(3, len(tuning_v) - 1))
    offset = np.polyval(curve, vctrl) - held_hz
    roots = np.roots(curve - np.concatenate((np.zeros(curve.size - 1), [channel_hz + offset])))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= min(tuning_v)) & (roots <= max(tuning_v))]
    if roots.size == 0:
        raise OutOfBand(f"the band does not reach the channel in the whole deck "
                        f"({offset / 1e6:+.1f} MHz from the vco bench's tuning)", offset)
    return float(roots[np.argmin(np.abs(roots - vctrl))])


def corrected_edges(held, frequency):
    """Divider edges of the held pass, moved to an oscillator running at frequency from its start.

    The corrected preset changes the oscillator's frequency, and so every divider edge by the
    share of the time since the oscillator started.
    """
    divider = np.asarray(held["divider"])
    return held["start"] + (divider - held["start"]) * held["frequency"] / frequency


def reference_delay(divider, first, target):
    """Delay of the reference that puts a divider edge target after the first compared edge."""
    candidates = np.asarray(divider) - first - target
    candidates = candidates[candidates >= 0]
    if candidates.size == 0:
        raise waves.MeasurementError("the probe has no divider edge after the first compared edge")
    return float(candidates[0])


def transistor_run(environment, band, vctrl, delay, held):
    """Ten comparison periods of the whole transistor loop from the preset and error."""
    stop = held["first"] + delay + TRANSISTOR_PERIODS * COMPARE + 3e-9
    folder = environment["folder"] / "transistor"
    spice.run(whole_deck(environment, logic_model(folder), band, vctrl, delay, stop, held["bias"]), folder,
              "loop")
    return spice.read_raw(folder / "loop.raw")


def transistor_figures(vectors, environment, operating):
    vdd, vcc = environment["vdd"], environment["vcc"]
    time = vectors["time"]
    record = phase_record(vectors, WHOLE, vdd)
    edges = record["edges"]
    if edges.size < TRANSISTOR_PERIODS + 1:
        raise waves.MeasurementError(f"only {edges.size} compared edges in the transistor run")
    window = edges[:TRANSISTOR_PERIODS + 1]
    clock_edges = waves.crossings(time, vectors["xtop.divp"] - vectors["xtop.divn"], 0.0, "rise")
    divider = record["divider"][record["indices"][:TRANSISTOR_PERIODS + 1]]
    errors = lock.count_errors(clock_edges, divider, record["ratios"][:TRANSISTOR_PERIODS])
    before = window - 1e-9
    change = float(sample(time, vectors["xtop.vctrl"], before[-1]) - sample(time, vectors["xtop.vctrl"], before[0]))
    power = lock.supply_power(time, [(vdd, vectors["i(vvdd)"]), (vcc, vectors["i(vvcc)"])], window[0], window[-1])
    return {"count_errors": int(np.count_nonzero(errors)), "change": change, "power": power,
            "initial_error": float(record["delays"][0] - operating), "record": record}


# SETTLING RUN

def standin_parameters(tuning_v, tuning_hz, vcentre, port, delay, tstart):
    """Stand-in card values: cubic tuning about vcentre, port geometry, delay and start."""
    coefficients = np.polyfit(np.asarray(tuning_v) - vcentre, np.asarray(tuning_hz) / 1e9,
                              min(3, len(tuning_v) - 1))[::-1]
    coefficients = np.concatenate((coefficients, np.zeros(4 - coefficients.size)))
    return {"c0": coefficients[0], "c1": coefficients[1], "c2": coefficients[2], "c3": coefficients[3],
            "vcentre": vcentre, "tstart": tstart, "delay": delay,
            "rport_l": port["rport_l"], "cport_w": port["cport_w"]}


def port_geometry(environment, folder, resistance, capacitance):
    """rppd length (0.5 um wide) and cap_cmim side that equal the oscillator's port at the corner."""
    lengths = (4e-6, 8e-6)
    side = 40e-6
    lines = ["* control port stand-in at the corner", f".include {environment['header']}",
             f".include {environment['netlist']}"]
    for index, length in enumerate(lengths):
        lines += [f"xr{index} a{index} 0 0 rppd w=0.5e-6 l={length:.3e} b=0 m=1", f"i{index} 0 a{index} 1m"]
    lines += [f"xc c 0 cap_cmim w={side:.3e} l={side:.3e} m=1", "ic 0 c dc 0 ac 1",
              ".control", "set filetype=binary", "op", "write port_op.raw v(a0) v(a1)",
              "ac lin 1 1e6 1e6", "write port_ac.raw v(c)", ".endc", ".end"]
    folder = pathlib.Path(folder)
    spice.run("\n".join(lines) + "\n", folder, "port")
    values = spice.read_raw(folder / "port_op.raw")
    ohms = np.array([values["a0"][0], values["a1"][0]]) / 1e-3
    per_metre = (ohms[1] - ohms[0]) / (lengths[1] - lengths[0])
    heads = ohms[0] - per_metre * lengths[0]
    impedance = spice.read_raw(folder / "port_ac.raw")["c"][0]
    farads = -1 / (2 * np.pi * 1e6 * impedance.imag)
    if not (per_metre > 0 and farads > 0 and resistance > heads):
        raise waves.MeasurementError("the port stand-in cannot reach the measured port")
    return {"rport_l": (resistance - heads) / per_metre, "cport_w": side * np.sqrt(capacitance / farads)}


def settling_run(environment, standin, band, vctrl, delay, first, operating, edges_before, name,
                 stop_after):
    """The settling deck with the stand-in's start chosen so its first compared error is PHASE_ERROR.

    A short pass finds the error that the start gives, and the start moves by the difference,
    because the phase is frozen until the start. It also keeps the number of divider edges
    ahead of the first compared edge equal to the transistor run's, so the modulator enters
    the comparison in the same state.
    """
    vdd = environment["vdd"]
    folder = environment["folder"] / name
    first = first + delay
    target = first + operating + PHASE_ERROR
    standin = dict(standin)
    standin["tstart"] = target - edges_before * COMPARE + START_PHASE * COMPARE - standin["delay"]
    state = environment["folder"] / f"{name}_bias"
    bias = bias_state(settle_deck(environment, logic_model(state), band, vctrl, delay, first, standin), state,
                      "xcore.xbias.")

    for attempt in range(3):
        align = environment["folder"] / f"{name}_align"
        spice.run(settle_deck(environment, logic_model(align), band, vctrl, delay, first + ALIGN_AFTER,
                              standin, bias), align, "loop")
        vectors = spice.read_raw(align / "loop.raw")
        _, reference, divider = compared(vectors, SETTLE, vdd)
        if abs(reference[0] - first) > 0.2e-9:
            raise waves.MeasurementError("the settling deck's first compared edge differs from the probe's")
        count = int(np.count_nonzero(divider < first - COMPARE / 2))
        after = divider[divider > first - COMPARE / 2][0]
        shift = (target - after) + (edges_before - count) * COMPARE
        print(f"stand-in start {standin['tstart'] * 1e9:.3f} ns: {count} edges ahead, compared edge "
              f"{(after - target) * 1e12:+.1f} ps from the target", file=sys.stderr)
        if count == edges_before and abs(after - target) < 5e-12:
            break
        standin["tstart"] += shift
    else:
        raise waves.MeasurementError("the stand-in's start does not converge on the preset error")

    spice.run(settle_deck(environment, logic_model(folder), band, vctrl, delay, first + stop_after, standin,
                          bias), folder, "loop")
    return spice.read_raw(folder / "loop.raw"), standin


def settling_length(inputs):
    """Length of the settling run: the model's lock time, the channel window and a margin.

    The run's CPU time grows with its length, so it is no longer than the lock that the model
    predicts at this corner needs, within SETTLE_LEAST and SETTLE_MOST.
    """
    import model

    periods = int(round(SETTLE_MOST / COMPARE))
    error = model.step_response(inputs, PHASE_ERROR, periods)
    times = np.arange(periods) * COMPARE
    try:
        lock_s, _ = lock.lock_time(times, error, PHASE_ERROR, start=0.0)
    except waves.MeasurementError as failure:
        print(f"the model gives no lock within {SETTLE_MOST * 1e6:.1f} us: {failure}", file=sys.stderr)
        return SETTLE_MOST
    print(f"model_lock_us = {lock_s * 1e6:.3f}")
    return float(np.clip(lock_s + lock.LEAST_AFTER_LOCK + SETTLE_MARGIN, SETTLE_LEAST, SETTLE_MOST))


def settling_figures(vectors, environment, operating):
    vdd = environment["vdd"]
    record = phase_record(vectors, SETTLE, vdd)
    edges, error = record["edges"], record["error"]
    figures = {"record": record, "initial_error": float(record["delays"][0] - operating)}
    try:
        lock.check_operating_point(edges, record["delays"], operating)
        lock_s, final = lock.lock_time(edges, error, PHASE_ERROR, start=edges[0])
    except waves.MeasurementError as failure:
        figures["no_lock"] = str(failure)
        return figures
    figures["lock_us"] = lock_s * 1e6
    figures["ppm"] = lock.frequency_error_ppm(edges, error, edges[0] + lock_s, edges[-1])
    figures["final"] = final
    return figures


def vctrl_change(vectors, node, edges):
    before = edges[[0, TRANSISTOR_PERIODS]] - 1e-9
    values = sample(vectors["time"], vectors[node], before)
    return float(values[1] - values[0])


def step_error_pct(model_error, run_error):
    """Largest distance between the model's and the run's phase error, as a share of the step."""
    model_error = np.asarray(model_error, dtype=float)
    run_error = np.asarray(run_error, dtype=float)
    count = min(model_error.size, run_error.size)
    if count < 10 or not (np.all(np.isfinite(model_error[:count])) and np.all(np.isfinite(run_error[:count]))):
        raise waves.MeasurementError("the model and the run need ten or more finite comparisons each")
    step = run_error[0] - run_error[-1]
    if step == 0:
        raise waves.MeasurementError("the run has no step")
    model_error = model_error[:count] - model_error[count - 1]
    run_error = run_error[:count] - run_error[count - 1]
    return float(100 * np.max(np.abs(model_error - run_error)) / abs(step))


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--whole", action="store_true",
                        help="settle on the whole transistor deck instead (outside CI, tt)")
    parser.add_argument("--folder", default=str(ROOT / "build/loop/tt"), help="folder for hand runs")
    arguments = parser.parse_args()
    started = clock.time()
    environment = environment_for(arguments)
    from bench import model as model_bench
    import model

    # BLOCK MEASUREMENTS AT THIS CORNER
    def blocks(name, search_hz=CHANNEL_HZ):
        inputs = model_bench.measure(environment["header"], environment["netlist"], environment["folder"] / name,
                                     environment["vdd"], environment["vcc"], environment["temp"],
                                     environment["corner"], noise=False, ramp=False, search_hz=search_hz)
        operating = lock.operating_point(inputs.pump_delay_s, inputs.pump_charge_c)
        print(f"band {int(inputs.band)}, post-search vctrl {inputs.vctrl_v:.4f} V, "
              f"gain {inputs.kvco_hz_per_v / 1e6:.1f} MHz/V, operating point {operating * 1e9:.3f} ns",
              file=sys.stderr)
        return inputs, operating, int(inputs.band)

    inputs, operating, band = blocks("blocks")

    # HELD START-UP OF THE WHOLE DECK
    held = probe(environment, band, inputs.vctrl_v)
    try:
        vctrl = whole_preset(inputs.tuning_v, inputs.tuning_hz, inputs.vctrl_v, held["frequency"])
    except OutOfBand as miss:
        # The whole deck runs up to about 2 MHz off the vco bench's tuning. Where that takes the
        # channel off the chosen band, the search is made again for the frequency that the vco
        # bench must give where the whole deck gives the channel.
        print(f"{miss}, so the band search is repeated for that offset", file=sys.stderr)
        inputs, operating, band = blocks("blocks_again", CHANNEL_HZ + miss.offset)
        held = probe(environment, band, inputs.vctrl_v, "probe_again")
        vctrl = whole_preset(inputs.tuning_v, inputs.tuning_hz, inputs.vctrl_v, held["frequency"])
    expected = corrected_edges(held, CHANNEL_HZ)
    delay = reference_delay(expected, held["first"], operating + PHASE_ERROR)
    edges_before = int(np.count_nonzero(expected < held["first"] + delay - COMPARE / 2))
    print(f"held pass {held['frequency'] / 1e9:.5f} GHz, whole-deck preset {vctrl:.4f} V, reference delay "
          f"{delay * 1e9:.3f} ns, divider delay {held['divider_delay'] * 1e12:.0f} ps", file=sys.stderr)

    if arguments.whole:
        whole_settle(environment, band, vctrl, delay, held, operating)
        return

    # TEN PERIODS ON TRANSISTORS AND THE SETTLING RUN
    # The two runs share only the held pass, so they run side by side.
    settle_for = settling_length(inputs)
    print(f"settling run {settle_for * 1e6:.2f} us", file=sys.stderr)
    port = port_geometry(environment, environment["folder"] / "port", inputs.port_r_ohm, inputs.port_c_f)
    standin = standin_parameters(inputs.tuning_v, inputs.tuning_hz, inputs.vctrl_v, port,
                                 held["divider_delay"], 0.0)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        transistor_job = pool.submit(transistor_run, environment, band, vctrl, delay, held)
        settle_job = pool.submit(settling_run, environment, standin, band, inputs.vctrl_v, delay, held["first"],
                                 operating, edges_before, "settle", settle_for)
        transistor = transistor_figures(transistor_job.result(), environment, operating)
        print(f"transistor run {(clock.time() - started) / 60:.1f} min after start", file=sys.stderr)
        vectors, standin = settle_job.result()
    settled = settling_figures(vectors, environment, operating)
    record = settled["record"]
    settle_change = vctrl_change(vectors, "vctrl", record["edges"])

    # MODEL AGAINST THE SETTLING RUN
    periods = record["edges"].size
    predicted = model.step_response(inputs, settled["initial_error"], periods, ratios=record["ratios"])

    # FIGURES
    if "lock_us" in settled:
        print(f"lock_us = {settled['lock_us']:.3f}")
        print(f"freq_error_ppm = {abs(settled['ppm']):.3f}")
    else:
        print(f"no lock time, so no channel error: {settled['no_lock']}", file=sys.stderr)
    print(f"step_error_pct = {step_error_pct(predicted, record['error']):.2f}")
    print(f"count_errors = {transistor['count_errors']}")
    # Each change is taken per unit of its run's own initial error, which the preset's frequency
    # correction moves by some tens of picoseconds in the transistor run.
    ratio = (transistor["change"] / transistor["initial_error"]) / (settle_change / settled["initial_error"])
    print(f"correction_ratio = {ratio:.3f}")
    print(f"power_mw = {transistor['power'] * 1e3:.2f}")
    print(f"settle_initial_error_ns = {settled['initial_error'] * 1e9:.3f}")
    print(f"transistor_initial_error_ns = {transistor['initial_error'] * 1e9:.3f}")
    print(f"operating_point_ns = {operating * 1e9:.3f}")
    print(f"settle_us = {settle_for * 1e6:.2f}")
    print(f"loop_band = {band}")
    print(f"loop_vctrl_v = {inputs.vctrl_v:.4f}")
    print(f"divider_delay_ps = {held['divider_delay'] * 1e12:.1f}")
    print(f"loop_wall_min = {(clock.time() - started) / 60:.1f}")


def environment_for(arguments):
    environment = setup(arguments.folder)
    if arguments.whole:
        if os.environ.get("SIGNOFF_HEADER"):
            raise LoopError("the whole transistor settling run is a make target outside the sign-off")
        environment["folder"] = ROOT / "build/loop-whole"
        environment["folder"].mkdir(parents=True, exist_ok=True)
    return environment


def whole_settle(environment, band, vctrl, delay, held, operating):
    """The settling of the preset error on the whole transistor deck (make loop-whole)."""
    started = clock.time()
    vdd = environment["vdd"]
    folder = environment["folder"] / "whole"
    stop = held["first"] + delay + SETTLE_FOR
    spice.run(whole_deck(environment, logic_model(folder), band, vctrl, delay, stop, held["bias"]), folder,
              "loop")
    vectors = spice.read_raw(folder / "loop.raw")
    record = phase_record(vectors, WHOLE, vdd)
    print(f"initial_error_ns = {(record['delays'][0] - operating) * 1e9:.3f}")
    try:
        lock.check_operating_point(record["edges"], record["delays"], operating)
        lock_s, _ = lock.lock_time(record["edges"], record["error"], PHASE_ERROR, start=record["edges"][0])
    except waves.MeasurementError as failure:
        print(f"no lock time: {failure}", file=sys.stderr)
    else:
        print(f"lock_us = {lock_s * 1e6:.3f}")
        ppm = lock.frequency_error_ppm(record["edges"], record["error"], record["edges"][0] + lock_s,
                                       record["edges"][-1])
        print(f"freq_error_ppm = {abs(ppm):.3f}")
    print(f"whole_wall_min = {(clock.time() - started) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasurementError, LoopError, ValueError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
