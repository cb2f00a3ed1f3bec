#!/usr/bin/env python3
"""Draws the phase scans of the phase benches into doc/plots/margin_scan.png."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
BOUNDARIES = [
    ("phase_cmos", "scan.tsv", "CMOS to 2 GHz (ck2)", 100),
    ("phase_cmos", "retime/scan.tsv", "ring to retiming flip-flops (their clock)", 100),
    ("phase_4g", "scan.tsv", "2 to 4 GHz (ck4)", 50),
    ("phase_latch", "scan.tsv", "4 GHz to 8 GHz latches (ck8)", 25),
    ("phase_amux", "scan.tsv", "latches to AMUX select", 12.5),
]
CRITERION_MV = 200


def read_scan(path):
    values = np.loadtxt(path, ndmin=2)
    if values.shape[1] != 2:
        sys.exit(f"{path}: expected the columns offset_ps and eye_mv")
    return values[np.argsort(values[:, 0])]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="LABEL=FOLDER, a folder holding BENCH/CORNER/scan.tsv and phase_cmos/CORNER/retime/scan.tsv")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "margin_scan.png"))
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 3, figsize=(15, 7.5))
    axes.flat[-1].axis("off")
    styles = ["-", "--", ":"]
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    drawn = 0
    for axis, (bench, table, title, row_ps) in zip(axes.flat, BOUNDARIES):
        for style, run in zip(styles, arguments.runs):
            label, _, folder = run.partition("=")
            for corner, colour in colours.items():
                path = pathlib.Path(folder) / bench / corner / table
                if not path.exists():
                    continue
                scan = read_scan(path)
                axis.plot(scan[:, 0], scan[:, 1], style, color=colour, marker="o", markersize=3, label=f"{label} {corner}")
                drawn += 1
        axis.axhline(CRITERION_MV, color="black", linewidth=0.8)
        for side in (-row_ps, row_ps):
            axis.axvline(side, color="grey", linewidth=0.8, linestyle="-.")
        axis.set_title(title)
        axis.set_xlabel("clock offset from the table phase (ps)")
        axis.set_ylabel("smallest signed eye (mV)")
        axis.set_ylim(-350, 350)
        axis.grid(alpha=0.3)
        if axis.get_legend_handles_labels()[0]:
            axis.legend(fontsize=7)
    if drawn == 0:
        sys.exit("no scan.tsv found in the folders given")
    figure.suptitle("Phase scans, schematic with estimated wire loads; criterion 200 mV, rows at 20% of the bit")
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=110)


if __name__ == "__main__":
    main()
