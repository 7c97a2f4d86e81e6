import math
import os
import pathlib
import sys

import numpy as np

from bench import spice, waves

FREQUENCY = 2.52e9
SPINE_LOAD = 0.5e-12
SOURCE_OHMS = 200.0  # CML load resistor of the oscillator buffer
SINGLE_SWING = 0.4  # peak to peak, each side
SETTLE = 6e-9
STOP = 14e-9
HAND_VDD = {"tt": 1.2, "ss_hot": 1.14, "ff_cold": 1.26}


def settled_levels(time, value, level, start, share=0.5, points=41):
    """Settled high and low of each whole cycle after start.

    A level is the median over the middle share of its half cycle (between crossings of level),
    so the overshoot next to each edge does not count.
    """
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    rises = rises[rises >= start]
    cycles = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise waves.MeasurementError("cycle without exactly one falling edge")
        halves = []
        for begin, end in ((first, fall[0]), (fall[0], second)):
            margin = (1 - share) / 2 * (end - begin)
            grid = np.linspace(begin + margin, end - margin, points)
            halves.append(float(np.median(np.interp(grid, time, value))))
        cycles.append(halves)
    if not cycles:
        raise waves.MeasurementError("no whole cycle after settling")
    return np.array(cycles)


def swing_pct(time, value, vdd, start, least_periods=4):
    """Worst settled high less settled low of a cycle after start, as a share of vdd in percent."""
    if not vdd > 0:
        raise waves.MeasurementError(f"supply {vdd!r} is not positive")
    levels = settled_levels(time, value, vdd / 2, start)
    if len(levels) < least_periods:
        raise waves.MeasurementError("too few periods after settling for a swing")
    return 100.0 * float(np.min(levels[:, 0] - levels[:, 1])) / vdd


def duty_pct(time, value, vdd, start, least_periods=4):
    """Mean high time at vdd/2 over whole periods after start, in percent."""
    if not vdd > 0:
        raise waves.MeasurementError(f"supply {vdd!r} is not positive")
    rises = waves.crossings(time, value, vdd / 2, "rise")
    if np.count_nonzero(rises >= start) < least_periods + 1:
        raise waves.MeasurementError("too few periods after settling for a duty cycle")
    return 100.0 * waves.duty_cycle(time, value, vdd / 2, start=start)


def figures(vectors, vdd, start=SETTLE):
    """Swing and duty of CLKOUT from the vectors of a transient run."""
    for name in ("time", "clkout"):
        if name not in vectors:
            raise waves.MeasurementError(f"vector {name} missing from the run")
    time, clock = vectors["time"], vectors["clkout"]
    if time.size < 2 or time[-1] <= start:
        raise waves.MeasurementError("run stops before the settling time")
    return {"swing_pct": swing_pct(time, clock, vdd, start),
            "duty_pct": duty_pct(time, clock, vdd, start)}


def deck(header, netlist, vdd):
    period = 1 / FREQUENCY
    common = vdd - SINGLE_SWING / 2
    amplitude = SINGLE_SWING / 2
    return f"""* outbuf at {FREQUENCY / 1e9:.2f} GHz into the spine load
.include {header}
.include {netlist}

* SUPPLY AND ENABLE
VDD vdd 0 {vdd}
VEN en_drive 0 {vdd}
REN en_drive en 1k

* CML SOURCE
VP inp_source 0 sin({common} {amplitude} {FREQUENCY} 0 0 0)
VN inn_source 0 sin({common} {amplitude} {FREQUENCY} 0 0 180)
RP inp_source inp {SOURCE_OHMS}
RN inn_source inn {SOURCE_OHMS}

* DEVICE AND SPINE LOAD
xdut inp inn en clkout vdd 0 outbuf
CLOAD clkout 0 {SPINE_LOAD}

.option method=trap
.control
set filetype=binary
tran {period / 50:.4e} {STOP} 0 {period / 50:.4e}
write outbuf.raw v(clkout) i(vdd)
.endc
.end
"""


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        # Hand run: the corner is the first argument, tt when none is given
        corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
        folder = pathlib.Path("build/hand/outbuf") / corner
        folder.mkdir(parents=True, exist_ok=True)
        header = (folder / "header.spice").resolve()
        header.write_text(spice.header_for_hand_runs(corner))
        netlist = (spice.ROOT / "build/netlist/outbuf.spice").resolve()
        vdd = HAND_VDD[corner]

    spice.run(deck(header, netlist, vdd), folder, "outbuf")
    vectors = spice.read_raw(folder / "outbuf.raw")
    results = figures(vectors, vdd)

    current = -waves.average(vectors["time"], vectors["i(vdd)"], SETTLE, vectors["time"][-1])
    results["current_ma"] = 1e3 * current
    results["peak_to_peak_pct"] = 100.0 * waves.swing(vectors["time"], vectors["clkout"], start=SETTLE) / vdd

    for name, value in results.items():
        if not math.isfinite(value):
            raise waves.MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasurementError, KeyError, ValueError) as error:
        print(f"outbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
