"""Lock transient plot from a loop bench run folder (writes a PNG for the docs)."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bench import lock, loop, spice, waves


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of the loop bench (holds settle/loop.raw)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="names the run that made the data")
    parser.add_argument("--vdd", type=float, default=1.2)
    arguments = parser.parse_args()

    vectors = spice.read_raw(pathlib.Path(arguments.folder) / "settle/loop.raw")
    time = vectors["time"]
    release, _ = loop.first_compare(vectors, arguments.vdd)
    edges = waves.crossings(time, vectors["clkout"], arguments.vdd / 2, "rise")
    edges = edges[edges > release]
    error = lock.edge_error(edges, loop.CHANNEL_HZ)
    centres, means = lock.period_means(edges, error, loop.COMPARE, release)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot((centres - release) * 1e6, means * 1e12, linewidth=0.8)
    top.axhspan(-10, 10, color="0.85")
    top.set_ylabel("edge error (ps)")
    top.set_title(arguments.title, fontsize=9)
    keep = time > release
    bottom.plot((time[keep] - release) * 1e6, vectors["xtop.vctrl"][keep], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time after PFD release (us)")
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)


if __name__ == "__main__":
    main()
