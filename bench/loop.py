"""Whole transistor loop: settles a preset phase error at this corner's tuning point."""

import os
import pathlib
import sys
import time as clock

import numpy as np

from bench import lock, spice, vco, waves

# CHANNEL
INT25 = 0
FRAC = 1365
REF_HZ = 200e6
COMPARE = 2 / REF_HZ
CHANNEL_HZ = (24 + INT25 + FRAC / 4096) / COMPARE

# RUN
OPERATING_POINT = 1.25e-9           # offset 0.25 Icp gated at 50 %
PHASE_ERROR = 1.0e-9                # divider edge this much later than the operating point
SETTLED_FOR = 1.6e-6                # run length after the PFD is released
FINAL_WINDOW = 1.0e-6               # channel and power
LOCKED_WINDOW = 0.5e-6              # final value of the edge error
STEPS_PER_CYCLE = 50
START_RUN = 120e-9                  # past the PFD release and two divider edges
TRIM = 8
REF_EDGE = 100e-12

ROOT = pathlib.Path(__file__).resolve().parent.parent


def corner_files():
    """Header, cell netlist and run folder, from signoff or for a hand run at tt."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if header and netlist and folder:
        return pathlib.Path(header), pathlib.Path(netlist), pathlib.Path(folder)
    folder = ROOT / "build/loop/tt"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header_for_hand_runs("tt"))
    cells = folder / "cells.spice"
    cells.write_text("".join(path.read_text() for path in sorted((ROOT / "build/netlist").glob("*.spice"))))
    return header, cells, folder


def channel_point(header, netlist, folder, channel_hz):
    """Band nearest the channel at vmid, and the control voltage that gives the channel on it."""
    folder = pathlib.Path(folder)
    ends = vco.tune(header, netlist, folder, [(0, vco.VMID), (15, vco.VMID)])
    low, high = ends[(0, vco.VMID)], ends[(15, vco.VMID)]
    guess = int(round(15 * (channel_hz - low) / (high - low)))
    near = [band for band in (guess - 1, guess, guess + 1) if 0 <= band <= 15]
    table = vco.tune(header, netlist, folder, [(band, vco.VMID) for band in near])
    table[(0, vco.VMID)], table[(15, vco.VMID)] = low, high
    band = vco.nearest_band(table, channel_hz)

    volts = [vco.VMID - vco.GAIN_STEP, vco.VMID, vco.VMID + vco.GAIN_STEP]
    sides = vco.tune(header, netlist, folder, [(band, volts[0]), (band, volts[2])])
    hertz = [sides[(band, volts[0])], table[(band, vco.VMID)], sides[(band, volts[2])]]
    curve = np.polyfit(volts, hertz, 2)
    roots = np.roots(curve - np.array([0, 0, channel_hz]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots > vco.VLOW) & (roots < vco.VHIGH)]
    if roots.size == 0:
        raise waves.MeasurementError(f"band {band} does not reach the channel within the control window")
    vctrl = float(roots[np.argmin(np.abs(roots - vco.VMID))])
    gain = float(np.polyval(np.polyder(curve), vctrl))
    return band, vctrl, gain


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def deck(header, netlist, vdd, vcc, band, vctrl, ref_delay, stop, step):
    """The closed loop at the corner, codes from the manual pins, filter preset to vctrl."""
    level = lambda bit: f"{{{vdd}*{bit}}}"
    frac_pins = " ".join(f"FRAC{index}" for index in reversed(range(12)))
    band_pins = " ".join(f"MB{index}" for index in reversed(range(4)))
    trim_pins = " ".join(f"MT{index}" for index in reversed(range(4)))
    static = {"INT25": INT25, "MAN": 1}
    static.update({f"FRAC{11 - index}": bit for index, bit in enumerate(bits(FRAC, 12))})
    static.update({f"MB{3 - index}": bit for index, bit in enumerate(bits(band, 4))})
    static.update({f"MT{3 - index}": bit for index, bit in enumerate(bits(TRIM, 4))})
    half = 1 / REF_HZ / 2
    lines = [
        "* SIKOR closed loop",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/divider.sp",
        f".include {ROOT}/spice/sikor.sp",
        f'.model sikor_logic d_cosim simulation="ivlng" sim_args=["{ROOT}/build/cosim/sikor_cosim.vvp"] delay=10p',
        ".global sub!",
        "vsub sub! 0 0",
        "",
        "* SUPPLIES",
        f"vvdd vdd 0 {vdd}",
        f"vvcc vcc 0 {vcc}",
        "",
        "* REFERENCE THROUGH 50 OHM",
        f"vref refsrc 0 pulse(0 {vdd} {2e-9 + ref_delay} {REF_EDGE} {REF_EDGE} {half - REF_EDGE} {2 * half})",
        "rref refsrc refin 50",
        "",
        "* ENABLE AND CHANNEL PINS THROUGH 1 KOHM",
        f"ven ensrc 0 pwl(0 0 0.1n 0 0.2n {vdd})",
        "ren ensrc en 1k",
    ]
    for name, bit in static.items():
        lines.append(f"v{name.lower()} {name.lower()}src 0 {level(bit)}")
        lines.append(f"r{name.lower()} {name.lower()}src {name.lower()} 1k")
    lines += [
        "",
        "* SYNTHESIZER AND SPINE LOAD",
        f"xtop refin en {frac_pins.lower()} int25 man {band_pins.lower()} {trim_pins.lower()} clkout vdd vcc 0 sikor",
        "cspine clkout 0 0.5p",
        "",
        "* FILTER PRESET",
        f".ic v(xtop.cpout)={vctrl} v(xtop.vctrl)={vctrl} v(xtop.xlpf.nz)={vctrl}",
        "",
        "* The 10 Gohm shunts only help the operating point: with EN low most nodes float.",
        ".option method=trap rshunt=1e10",
        f".tran {step} {stop} 0 {step}",
        ".control",
        "set filetype=binary",
        "run",
        "write loop.raw v(clkout) v(xtop.div) v(xtop.ph0) v(xtop.hold) v(xtop.vctrl) i(vvdd) i(vvcc)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def first_compare(vectors, vdd):
    """Release time of the PFD hold and the first reference edge that the PFD compares."""
    time = vectors["time"]
    release = waves.crossings(time, vectors["xtop.hold"], vdd / 2, "fall")
    if release.size == 0:
        raise waves.MeasurementError("the PFD hold never drops")
    edges = waves.crossings(time, vectors["xtop.ph0"], vdd / 2, "rise")
    edges = edges[edges > release[0]]
    if edges.size == 0:
        raise waves.MeasurementError("no reference edge after the hold drops")
    return release[0], edges[0]


def reference_delay(divider_edges, compared, target):
    """Delay of the reference that puts the first compared edge target ahead of a divider edge."""
    candidates = np.asarray(divider_edges) - compared - target
    candidates = candidates[candidates >= 0]
    if candidates.size == 0:
        raise waves.MeasurementError("no divider edge after the first compared reference edge")
    return float(candidates[0])


WHOLE_CORNERS = ("tt",)             # corners where the whole transistor loop runs


def main():
    started = clock.time()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner not in WHOLE_CORNERS:
        raise waves.MeasurementError(
            f"the whole transistor loop runs at {', '.join(WHOLE_CORNERS)} only: at {corner} it would take "
            "over 30 minutes, and the two-run scheme that serves there is not built yet")
    header, netlist, folder = corner_files()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vcc = float(os.environ.get("SIGNOFF_VCC", "1.5"))

    # TUNING AT THIS CORNER
    band, vctrl, gain = channel_point(header, netlist, folder / "tuning", CHANNEL_HZ)
    print(f"loop band {band}, preset vctrl {vctrl:.4f} V, gain {gain / 1e6:.1f} MHz/V", file=sys.stderr)

    # START-UP PASS, PFD HELD
    step = 1 / CHANNEL_HZ / STEPS_PER_CYCLE
    spice.run(deck(header, netlist, vdd, vcc, band, vctrl, 0.0, START_RUN, step), folder / "start", "loop")
    probe = spice.read_raw(folder / "start/loop.raw")
    release, compared = first_compare(probe, vdd)
    divider = waves.crossings(probe["time"], probe["xtop.div"], vdd / 2, "rise")
    delay = reference_delay(divider, compared, OPERATING_POINT + PHASE_ERROR)

    # SETTLING RUN
    stop = release + delay + SETTLED_FOR
    spice.run(deck(header, netlist, vdd, vcc, band, vctrl, delay, stop, step), folder / "settle", "loop")
    vectors = spice.read_raw(folder / "settle/loop.raw")
    time = vectors["time"]
    release, compared = first_compare(vectors, vdd)
    divider = waves.crossings(time, vectors["xtop.div"], vdd / 2, "rise")
    first_error = divider[divider > release][0] - compared - OPERATING_POINT

    edges = waves.crossings(time, vectors["clkout"], vdd / 2, "rise")
    edges = edges[edges > release]
    ppm = lock.frequency_error_ppm(edges, CHANNEL_HZ, time[-1] - FINAL_WINDOW, time[-1])
    power = lock.supply_power(time, [(vdd, vectors["i(vvdd)"]), (vcc, vectors["i(vvcc)"])],
                              time[-1] - FINAL_WINDOW, time[-1])
    print(f"initial_error_ns = {first_error * 1e9:.3f}")
    print(f"freq_error_ppm = {abs(ppm):.3f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"loop_band = {band}")
    print(f"loop_vctrl_v = {vctrl:.4f}")
    print(f"loop_wall_min = {(clock.time() - started) / 60:.1f}")

    # LOCK TIME
    # A run that ends before the edge error settles prints no lock_us, so the row reads as
    # not measured, and the drift over the final window is printed in its place.
    try:
        lock_us = lock.lock_time(edges, CHANNEL_HZ, COMPARE, release, final_window=LOCKED_WINDOW) * 1e6
    except waves.MeasurementError as error:
        drift = lock.final_drift(edges, CHANNEL_HZ, COMPARE, release, LOCKED_WINDOW)
        print(f"final_drift_ps = {drift * 1e12:.1f}")
        print(f"no lock time: {error}", file=sys.stderr)
    else:
        print(f"lock_us = {lock_us:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasurementError, ValueError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
