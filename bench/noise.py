import numpy as np

from bench import waves
from bench.model import ModelBenchError

NOISE_F_HZ = np.logspace(3, 10, 71)  # 1 kHz to 10 GHz, ten points a decade
WHITE_BAND_HZ = (1e8, 1e9)

# OSCILLATOR IMPULSE SENSITIVITY
KICKS = 20
KICK_SPACING = 3                    # cycles from one kick to the next
KICK_CURRENT = 1e-3
KICK_EDGE = 10e-12                  # rise, top and fall of each kick
KICK_CHARGE = 2 * KICK_EDGE * KICK_CURRENT
KICK_SETTLE = 1                     # cycles after a kick before its phase is read
ISF_STEPS_PER_CYCLE = 50
KICK_START = 25e-9                  # after the restart has settled at every corner
RESTART_AT = 1e-9                   # the oscillator's enable rises here
RESTART_SEED = 20240                # fixed, so every run draws the same noise
RESTART_SHARE = 0.5                 # share of the settled swing that counts as a whole edge
SEED_NOISE_A2_HZ = 1e-21            # about the tank's white noise at the carrier at tt
NOISE_SPACING = 100e-12
ISF_HARMONICS = 5
ISF_POINTS = 64


# OSCILLATOR IMPULSE SENSITIVITY: DECKS

def kick_times(start, period, kicks=KICKS, spacing=KICK_SPACING):
    """Kick times that step through one cycle by 1/kicks, spacing cycles apart."""
    return np.array([start + (index * spacing + index / kicks) * period for index in range(kicks)])


def kick_source(times, current):
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time, 0.0), (time + KICK_EDGE, current), (time + 2 * KICK_EDGE, current),
                   (time + 3 * KICK_EDGE, 0.0)]
    return "ikicks 0 tp pwl(" + " ".join(f"{t:.6e} {value:.4e}" for t, value in points) + ")"


def isf_deck(circuit, text, vdd, times, current, stop, step, name):
    """The vco bench's oscillator restarted from standby, then kicked into TP, in one run.

    The oscillator's enable is stepped on with its bias already running, as at standby exit.
    The kit's devices are silent in transient, so a seeded current at about the tank's white
    noise level feeds TP, and the swing grows from there rather than from a kick. The quiet
    run carries the kick source at zero current, so that both runs share every breakpoint.
    """
    from bench.model import subckt_ports

    ports = subckt_ports(text, "vco")
    if "EN" not in ports:
        raise ModelBenchError("the oscillator has no EN port")
    lines = [f"* oscillator restart and impulse sensitivity, kicks of {current * 1e3:g} mA", *circuit[1:]]
    found = [index for index, line in enumerate(lines) if line.lower().startswith("xvco ")]
    if len(found) != 1:
        raise ModelBenchError("the vco bench's circuit has no single xvco line")
    words = lines[found[0]].split()
    words[1 + ports.index("EN")] = "envco"
    lines[found[0]] = " ".join(words)
    spacing = NOISE_SPACING
    points = np.arange(0, stop, spacing)
    values = np.random.default_rng(RESTART_SEED).normal(0, np.sqrt(SEED_NOISE_A2_HZ / (2 * spacing)), points.size)
    lines += ["", "* RESTART, TANK NOISE AND KICKS",
              f"venvco envco 0 pwl(0 0 {RESTART_AT:.4e} 0 {RESTART_AT + 50e-12:.4e} {vdd})",
              "inoise 0 tp pwl(" + " ".join(f"{t:.5e} {v:.4e}" for t, v in zip(points, values)) + ")",
              kick_source(times, current),
              ".option method=trap",
              ".control", "set filetype=binary",
              f"tran {step:.4e} {stop:.5e} 0 {step:.4e}",
              f"write {name}.raw v(tp) v(tn) v(xvco.bp) v(xvco.bn) v(divp) v(divn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# OSCILLATOR IMPULSE SENSITIVITY: MEASUREMENTS

def tank_crossings(vectors, start, stop=np.inf):
    """Rising zero crossings of TP - TN between start and stop."""
    for key in ("time", "tp", "tn"):
        if key not in vectors:
            raise ModelBenchError(f"oscillator run lacks vector {key}")
    edges = waves.crossings(vectors["time"], vectors["tp"] - vectors["tn"], 0.0, "rise")
    return edges[(edges >= start) & (edges <= stop)]


def phase_steps(quiet, kicked, times, settle=KICK_SETTLE):
    """Phase of each kick in its cycle (0 to 1) and the phase step (rad) that it leaves.

    Each step is the mean crossing shift of the kicked run against the quiet one over the
    cycles after the kick, less the same mean before it, so a slow numerical drift between the
    runs cancels between neighbouring windows.
    """
    quiet, kicked, times = (np.asarray(value, dtype=float) for value in (quiet, kicked, times))
    if quiet.size < 4 or quiet.size != kicked.size:
        raise ModelBenchError("the kicked and quiet runs do not give the same crossings")
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise ModelBenchError("kick times must rise")
    period = float(np.median(np.diff(quiet)))
    shift = kicked - quiet
    if np.max(np.abs(shift)) > period / 4:
        raise ModelBenchError("a kick moved the phase by more than a quarter cycle")
    bounds = np.concatenate((times, [times[-1] + (times[-1] - times[-2])]))
    phases, steps = [], []
    before = shift[(quiet > times[0] - 2 * period) & (quiet < times[0])]
    if before.size == 0:
        raise ModelBenchError("no crossing ahead of the first kick")
    level = before.mean()
    for index, time in enumerate(times):
        cycle = quiet[quiet <= time]
        if cycle.size == 0:
            raise ModelBenchError("a kick comes before the first crossing")
        phases.append(((time + 1.5 * KICK_EDGE - cycle[-1]) / period) % 1.0)
        window = shift[(quiet > time + settle * period) & (quiet < bounds[index + 1])]
        if window.size == 0:
            raise ModelBenchError("no crossing between two kicks")
        after = window.mean()
        steps.append(-2 * np.pi * (after - level) / period)
        level = after
    return np.array(phases), np.array(steps), period


def fourier_fit(phases, values, harmonics=ISF_HARMONICS, points=ISF_POINTS):
    """A periodic curve through samples at phases 0..1, on a uniform grid of points."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 1:
        raise ModelBenchError("too few samples for the harmonics asked")
    if not np.all(np.isfinite(phases)) or not np.all(np.isfinite(values)):
        raise ModelBenchError("samples hold a NaN or infinity")

    def basis(x):
        columns = [np.ones_like(x)]
        for order in range(1, harmonics + 1):
            columns += [np.cos(2 * np.pi * order * x), np.sin(2 * np.pi * order * x)]
        return np.column_stack(columns)

    coefficients, *_ = np.linalg.lstsq(basis(phases), values, rcond=None)
    grid = np.arange(points) / points
    return grid, basis(grid) @ coefficients


def impulse_sensitivity(phases, steps, charge):
    """ISF on a uniform grid, scaled to a peak of one, and the q_max of that scaling.

    dphi/dq is what the kicks give, so q_max is set to the charge for which the peak of the
    ISF is one, as it is for an ideal LC tank with q_max = C Vpeak.
    """
    if not charge > 0:
        raise ModelBenchError("kick charge must be positive")
    grid, per_charge = fourier_fit(phases, np.asarray(steps) / charge)
    peak = np.max(np.abs(per_charge))
    if not peak > 0:
        raise ModelBenchError("the kicks left no phase step")
    return grid, per_charge / peak, float(1 / peak)


# OSCILLATOR TANK NOISE

TANK_POINTS = 8                     # bias points over one cycle
HOLD_HENRY = 1e3                    # open at every noise frequency, a short at DC


def bias_points(vectors, start, points=TANK_POINTS):
    """Phases and node voltages at points spread over the first whole cycle after start."""
    edges = tank_crossings(vectors, start)
    if edges.size < 2:
        raise ModelBenchError("no whole cycle for the bias points")
    period = edges[1] - edges[0]
    phases = (np.arange(points) + 0.5) / points
    times = edges[0] + phases * period
    values = {}
    for node in ("tp", "tn", "xvco.bp", "xvco.bn"):
        if node not in vectors:
            raise ModelBenchError(f"oscillator run lacks vector {node}")
        values[node] = np.interp(times, vectors["time"], vectors[node])
    return phases, values


def tank_noise_deck(circuit, values, frequencies=NOISE_F_HZ):
    """Short-circuit noise current into TP with the tank and the bases held at each bias point.

    The tank nodes are held by sources, so their noise current is the Norton current that
    the ISF weighs. The bases are held through large inductors, which set their DC level and
    leave them free at every noise frequency, so base noise still reaches the collectors.
    """
    count = len(values["tp"])
    lines = ["* oscillator tank noise current at bias points over one cycle", *circuit[1:], "", "* HOLDS",
             f"vhtp tp 0 dc {values['tp'][0]:.5f} ac 1",
             f"vhtn tn 0 dc {values['tn'][0]:.5f}",
             f"vhbp hbp 0 dc {values['xvco.bp'][0]:.5f}",
             f"lhbp hbp xvco.bp {HOLD_HENRY:g}",
             f"vhbn hbn 0 dc {values['xvco.bn'][0]:.5f}",
             f"lhbn hbn xvco.bn {HOLD_HENRY:g}",
             "hsense ntp 0 vhtp 1",
             ".option sparse",
             ".control", "set filetype=binary"]
    for index in range(count):
        if index:
            lines += [f"alter vhtp dc = {values['tp'][index]:.5f}",
                      f"alter vhtn dc = {values['tn'][index]:.5f}",
                      f"alter vhbp dc = {values['xvco.bp'][index]:.5f}",
                      f"alter vhbn dc = {values['xvco.bn'][index]:.5f}"]
        lines += [f"noise v(ntp) vhtp dec {points_per_decade(frequencies)} {frequencies[0]:g} {frequencies[-1]:g}",
                  f"setplot noise{2 * index + 1}",
                  f"write tank{index}.raw onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def points_per_decade(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    ratio = np.log10(frequencies[-1] / frequencies[0]) / (frequencies.size - 1)
    if not np.allclose(np.diff(np.log10(frequencies)), ratio):
        raise ModelBenchError("the noise grid is not evenly spaced in decades")
    return int(round(1 / ratio))


def spectrum(vectors, frequencies=NOISE_F_HZ):
    """Noise PSD (unit^2/Hz) from a noise run's spectrum, on the given grid."""
    for key in ("frequency", "onoise_spectrum"):
        if key not in vectors:
            raise ModelBenchError(f"noise run lacks vector {key}")
    grid = np.asarray(vectors["frequency"], dtype=float)
    density = np.asarray(vectors["onoise_spectrum"], dtype=float)
    if grid.size != frequencies.size or not np.allclose(grid, frequencies, rtol=1e-6):
        raise ModelBenchError("noise run is not on the noise grid")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelBenchError("noise spectrum holds a NaN, an infinity or a negative value")
    return density ** 2


# COPIES OF A BLOCK IN ONE DECK

GLOBAL_NETS = {"0", "vdd", "vcc"}


def copy_lines(lines, suffix):
    """Element lines with their names and local nets given a suffix, so that copies of one
    setup can share a deck and its supplies. Comments pass unchanged."""
    copied = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            copied.append(line)
            continue
        kind = words[0][0].lower()
        if kind == "x":
            count = len(words) - 2
            while count > 0 and "=" in words[1 + count]:
                count -= 1
            nets = range(1, count + 1)
        elif kind in "vircl":
            nets = (1, 2)
        elif kind == "h":
            nets = (1, 2, 3)
        else:
            raise ModelBenchError(f"cannot copy the line {line!r}")
        for index in nets:
            if kind == "h" and index == 3:
                words[index] += suffix
            elif words[index].lower() not in GLOBAL_NETS:
                words[index] += suffix
        words[0] += suffix
        copied.append(" ".join(words))
    return copied


# PUMP NOISE

ICP_TEMPS = (-40.0, 125.0, 5.0)
PUMP_STATES = {                     # UP, DN, GATE switches on
    "up": (1, 0, 0),
    "dn": (0, 1, 0),
    "offset": (0, 0, 1),
    "off": (0, 0, 0),
}


def pump_noise_deck(header, netlist, vdd, vcc, vctrl, blocks, frequencies=NOISE_F_HZ, states=tuple(PUMP_STATES),
                    noise=True):
    """Output current noise of the pump and its bias with OUT held at vctrl, one copy a state.

    blocks() returns the bias and pump lines for one copy. The offset is enabled in every
    state, as it is in lock. The off copy's operating point gives the leakage at OUT and the
    bias cell's vlo, vmid and vhi, and without noise the deck holds that copy and UP's alone. UP's current is also swept over
    temperature.
    """
    if "off" not in states or "up" not in states:
        raise ModelBenchError("the pump noise deck needs the off state for the leakage and UP for Icp")
    lines = ["* pump output current noise, switches held on and off",
             f".include {header}", f".include {netlist}",
             f"vdd vdd 0 {vdd}", f"vcc vcc 0 {vcc}"]
    for state in states:
        up, dn, gate = PUMP_STATES[state]
        level = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn, "gate": gate, "offen": 1}
        local = [f"v{name} {name} 0 {vdd * value}" for name, value in level.items()]
        local += blocks()
        local += [f"vsense cp_out 0 dc {vctrl:.5f} ac 1", "hsense nout 0 vsense 1"]
        lines += ["", f"* {state.upper()}", *copy_lines(local, f"_{state}")]
    start, stop, step = ICP_TEMPS
    lines += [".option sparse", ".control", "set filetype=binary", "op",
              "let leak = -i(vsense_off)", "print leak",
              "let preset_lo = v(vlo_off)", "let preset_mid = v(vmid_off)", "let preset_hi = v(vhi_off)",
              "print preset_lo preset_mid preset_hi",
              f"dc temp {start:g} {stop:g} {step:g}", "write icp.raw i(vsense_up)"]
    for index, state in enumerate(states if noise else ()):
        lines += [f"noise v(nout_{state}) vsense_{state} dec {points_per_decade(frequencies)} "
                  f"{frequencies[0]:g} {frequencies[-1]:g}",
                  f"setplot noise{2 * index + 1}",
                  f"write pump_{state}.raw onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise(spectra, up_width, reset_width, gate_width, period, frequencies=NOISE_F_HZ,
               white_band=WHITE_BAND_HZ):
    """Output current noise of the pump as the filter sees it, averaged over the period, and the
    window's share of the period.

    Each switched source adds its noise above the off state for as long as it is on: UP for
    the mean pulse and the reset, DN for the reset, the offset for the window. White noise
    charges the filter in proportion to that share. Noise slower than the period moves the
    whole pulse's charge at once, so the part above the white level goes with the share's
    square. The result is given per unit of the window's share, which is returned with it.
    """
    widths = np.array([up_width, reset_width, gate_width, period], dtype=float)
    if not np.all(np.isfinite(widths)) or np.any(widths <= 0) or np.any(widths[:3] >= period):
        raise ModelBenchError("pulse widths must be positive and shorter than the period")
    missing = set(PUMP_STATES) - set(spectra)
    if missing:
        raise ModelBenchError(f"pump noise lacks the state {', '.join(sorted(missing))}")
    keep = (frequencies >= white_band[0]) & (frequencies <= white_band[1])
    off = np.asarray(spectra["off"], dtype=float)
    mean = off.copy()
    for state, width in (("up", up_width), ("dn", reset_width), ("offset", gate_width)):
        excess = np.clip(np.asarray(spectra[state], dtype=float) - off, 0, None)
        if excess.shape != off.shape or not np.all(np.isfinite(excess)):
            raise ModelBenchError(f"the {state} spectrum is garbled")
        share = width / period
        white = float(np.median(excess[keep]))
        mean += white * share + np.clip(excess - white, 0, None) * share ** 2
    duty = gate_width / period
    return mean / duty, duty


# EDGE-TIMING NOISE OF THE REFERENCE PATH

# Switching nodes from the reference input to UP, in the order an edge passes them. A name
# with a dot is inside a block instance of the pump bench's deck, the others are its nets.
REFERENCE_PATH = ["xref.xr", "xref.yr", "xref.r", "ref", "xpfd.qu", "upb", "up"]
PATH_REACH = 2e-9                   # the receiver's edge comes less than this ahead of PH0
ADMITTANCE_HZ = 1e9


def path_nodes_present(text, path=REFERENCE_PATH):
    """Fails unless every inner node of the path is an inner node of its block."""
    from bench.model import cell_body, subckt_ports

    cells = {"xref": "refdiv2", "xpfd": "pfd"}
    for node in path:
        if "." not in node:
            continue
        owner, inner = node.split(".", 1)
        body = " ".join(" ".join(line.split()[1:]) for line in cell_body(text, cells[owner])).lower().split()
        if inner.lower() not in body or inner.upper() in subckt_ports(text, cells[owner]):
            raise ModelBenchError(f"{cells[owner]} has no node {inner}: the reference path needs its list of nodes")


def path_edges(vectors, levels, compared, up_rises, path=REFERENCE_PATH):
    """Crossing time and slew of each path node on the edge that leads to each UP rise.

    Walking back from UP, each node's edge is its last crossing before the next node's.
    """
    time = vectors["time"]
    slews = {node: [] for node in path}
    for edge, up_rise in zip(compared, up_rises):
        later = up_rise
        for node in reversed(path):
            value = vectors[node]
            crossings = waves.crossings(time, value, levels[node], "both")
            crossings = crossings[(crossings <= later + 1e-15) & (crossings > edge - PATH_REACH)]
            if crossings.size == 0:
                raise ModelBenchError(f"{node} does not switch ahead of the UP rise at {up_rise * 1e9:.2f} ns")
            crossing = crossings[-1]
            index = int(np.searchsorted(time, crossing))
            index = min(max(index, 1), time.size - 1)
            slews[node].append(abs((value[index] - value[index - 1]) / (time[index] - time[index - 1])))
            later = crossing
    return {node: float(np.mean(values)) for node, values in slews.items()}


def node_levels(vectors, start, stop, path=REFERENCE_PATH):
    """Middle of each node's swing over the measured part of the run, and the swing."""
    keep = (vectors["time"] >= start) & (vectors["time"] <= stop)
    levels, swings = {}, {}
    for node in path:
        if node not in vectors:
            raise ModelBenchError(f"pump run lacks vector {node}")
        value = vectors[node][keep]
        levels[node] = float(0.5 * (value.max() + value.min()))
        swings[node] = float(value.max() - value.min())
    return levels, swings


def edge_noise_deck(header, netlist, vdd, vcc, setup, node, level, frequencies=NOISE_F_HZ):
    """One path node held at the middle of its swing: the noise current into the hold, and
    the node's admittance for its capacitance."""
    lines = [f"* reference path, noise at the switching point of {node}",
             f".include {header}", f".include {netlist}",
             f"vdd vdd 0 {vdd}", f"vcc vcc 0 {vcc}", *setup(),
             f"vpin {node} 0 dc {level:.5f} ac 1", "hsense nout 0 vpin 1",
             ".option sparse", ".control", "set filetype=binary",
             f"ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}", "write admittance.raw i(vpin)",
             f"noise v(nout) vpin dec {points_per_decade(frequencies)} {frequencies[0]:g} {frequencies[-1]:g}",
             "setplot noise1", "write noise.raw onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def timing_noise(current_psd, capacitance, slew, swing, sample_hz, frequencies=NOISE_F_HZ,
                 white_band=WHITE_BAND_HZ):
    """Edge-timing noise (s^2/Hz, one-sided, 0 to half the sample rate) of one switching node.

    A noise current into a node that slews at SR through C moves its crossing by the charge
    it adds while the edge runs from the start of the swing to the middle, over the driving
    current C SR. White current noise gives a new error at each edge, folded flat over the
    band; the slow part above the white level moves every edge alike.
    """
    current_psd = np.asarray(current_psd, dtype=float)
    if current_psd.shape != np.shape(frequencies) or not np.all(np.isfinite(current_psd)):
        raise ModelBenchError("current noise is not a finite spectrum on the noise grid")
    for name, value in (("capacitance", capacitance), ("slew", slew), ("swing", swing), ("sample rate", sample_hz)):
        if not (np.isfinite(value) and value > 0):
            raise ModelBenchError(f"{name} must be positive")
    keep = (frequencies >= white_band[0]) & (frequencies <= white_band[1])
    white = float(np.median(current_psd[keep]))
    drive = capacitance * slew
    duration = 0.5 * swing / slew
    variance = 0.5 * white * duration / drive ** 2
    slow = np.clip(current_psd - white, 0, None) * (duration / drive) ** 2
    return 2 * variance / sample_hz + slow, float(np.sqrt(variance))


def admittance_capacitance(vectors, frequency=ADMITTANCE_HZ):
    """Capacitance of a held node from the current that its hold drives at one frequency."""
    if "i(vpin)" not in vectors:
        raise ModelBenchError("admittance run lacks vector i(vpin)")
    current = complex(np.asarray(vectors["i(vpin)"]).ravel()[0])
    capacitance = abs(current.imag) / (2 * np.pi * frequency)
    if not capacitance > 0:
        raise ModelBenchError("the held node shows no capacitance")
    return capacitance


# OSCILLATOR: ISF WEIGHTED BY THE CYCLE'S NOISE

def cyclostationary(grid, isf, phases, spectra, carrier_hz, frequencies=NOISE_F_HZ):
    """ISF weighted by the noise's swing over the cycle, and the noise it weighs, both nodes.

    Each bias point's noise current is read at the carrier, where the ISF's harmonics take its
    white part; its square root relative to the cycle's mean weights the ISF. The slow part
    above that level is upconverted only through the ISF's mean, so it is scaled by the mean's
    square over the mean square, which lets the model weigh the sum by the ISF's rms alone.
    TN carries the same noise half a cycle later, so the PSD given is twice TP's.
    """
    grid = np.asarray(grid, dtype=float)
    isf = np.asarray(isf, dtype=float)
    phases = np.asarray(phases, dtype=float)
    spectra = np.asarray(spectra, dtype=float)
    if spectra.ndim != 2 or spectra.shape != (phases.size, np.size(frequencies)) or phases.size < 2:
        raise ModelBenchError("tank noise needs one spectrum on the noise grid for each bias point")
    if grid.shape != isf.shape or not np.all(np.isfinite(spectra)) or np.any(spectra < 0):
        raise ModelBenchError("ISF or tank noise is garbled")
    if not frequencies[0] < carrier_hz < frequencies[-1]:
        raise ModelBenchError("the carrier lies outside the noise grid")
    at_carrier = np.array([np.exp(np.interp(np.log(carrier_hz), np.log(frequencies), np.log(row + 1e-300)))
                           for row in spectra])
    white = at_carrier.mean()
    if not white > 0:
        raise ModelBenchError("the tank shows no noise at the carrier")
    order = np.argsort(phases)
    weight = np.interp(grid, phases[order], np.sqrt(at_carrier[order] / white), period=1.0)
    weighted = isf * weight
    slow = np.clip(spectra - at_carrier[:, None], 0, None).mean(axis=0)
    upconverted = np.mean(weighted) ** 2 / np.mean(weighted ** 2)
    return weighted, 2 * (white + upconverted * slow)


class CurrentOverTemperature:
    """Pump current at a temperature: the measured Icp scaled by UP's DC current there."""

    def __init__(self, temps, currents, icp_a, temp_c):
        temps = np.asarray(temps, dtype=float)
        currents = np.asarray(currents, dtype=float)
        if temps.ndim != 1 or temps.shape != currents.shape or temps.size < 2 or np.any(np.diff(temps) <= 0):
            raise ModelBenchError("the current sweep needs rising temperatures")
        if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
            raise ModelBenchError("UP's current must be positive over the sweep")
        if not temps[0] <= temp_c <= temps[-1] or not icp_a > 0:
            raise ModelBenchError("the corner's temperature lies outside the sweep")
        self.temps, self.currents = temps, currents
        self.scale = icp_a / np.interp(temp_c, temps, currents)

    def __call__(self, temp_c):
        if not self.temps[0] <= temp_c <= self.temps[-1]:
            raise ValueError(f"{temp_c} C lies outside the current sweep")
        return float(self.scale * np.interp(temp_c, self.temps, self.currents))


# OSCILLATOR RESTART

def restart_time(time, swing, stop, start=RESTART_AT, share=RESTART_SHARE):
    """Time from enable until every half cycle of the buffer's swing reaches share of its
    settled peak, which it must hold over the last ten half cycles before stop."""
    time = np.asarray(time, dtype=float)
    swing = np.asarray(swing, dtype=float)
    crossings = waves.crossings(time, swing, 0.0, "both")
    crossings = crossings[(crossings > start) & (crossings < stop)]
    if crossings.size < 24:
        raise ModelBenchError("the oscillator does not start before the first kick")
    peaks = np.array([np.max(np.abs(swing[(time >= low) & (time <= high)]))
                      for low, high in zip(crossings[:-1], crossings[1:])])
    settled = np.median(peaks[-10:])
    if np.ptp(peaks[-10:]) > 0.1 * settled:
        raise ModelBenchError("the oscillator has not settled by the first kick")
    small = np.flatnonzero(peaks < share * settled)
    if small.size == 0:
        return float(crossings[0] - start)
    return float(crossings[small[-1] + 1] - start)
