"""Tuning curves plot from a vco bench run folder (writes a PNG for the docs)."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from bench import spice, vco


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of the vco bench (holds bBB_vVVVV point folders)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="names the run that made the data")
    arguments = parser.parse_args()

    folder = pathlib.Path(arguments.folder)
    start = vco.SETTLE_CYCLES / (vco.NOMINAL_GHZ * 1e9)
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for band in vco.BANDS:
        volts, hertz = [], []
        for vctrl in (vco.VLOW, vco.VMID, vco.VHIGH):
            tag = f"b{band:02d}_v{int(round(vctrl * 1000)):04d}"
            vectors = spice.read_raw(folder / tag / f"{tag}.raw")
            volts.append(vctrl)
            hertz.append(vco.measure(vectors, start)["frequency"] / 1e9)
        axes.plot(volts, hertz, marker="o", markersize=3, linewidth=0.8, color="C0")
    axes.axhspan(2.40, 2.52, color="0.9")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)


if __name__ == "__main__":
    main()
