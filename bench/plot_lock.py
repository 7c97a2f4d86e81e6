"""Lock transient plot from a loop run's raw file (writes a PNG for the docs)."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from bench import loop, spice


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", help="loop.raw of a settling run (settle/) or of the whole transistor run (whole/)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="names the run that made the data")
    parser.add_argument("--vdd", type=float, default=1.2)
    arguments = parser.parse_args()

    vectors = spice.read_raw(pathlib.Path(arguments.raw))
    nodes = loop.WHOLE if "xtop.div" in vectors else loop.SETTLE
    record = loop.phase_record(vectors, nodes, arguments.vdd)
    edges = record["edges"]
    final = record["error"][edges >= edges[-1] - 0.5e-6].mean()

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot((edges - edges[0]) * 1e6, (record["error"] - final) * 1e12, linewidth=0.8)
    top.axhspan(-10, 10, color="0.85")
    top.set_ylabel("phase error (ps)")
    top.set_title(arguments.title, fontsize=9)
    time = vectors["time"]
    keep = time > edges[0]
    bottom.plot((time[keep] - edges[0]) * 1e6, vectors[nodes["vctrl"]][keep], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time after the first compared edge (us)")
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)


if __name__ == "__main__":
    main()
