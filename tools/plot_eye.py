#!/usr/bin/env python3
"""Draws the far-end eyes of a lane_fixed run into doc/plots/lane_eyes.png."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
UNIT_INTERVAL = 62.5e-12
FIRST_BIT = 2.0e-9


def read_wave(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if names[:2] != ["time", "vfar"]:
        sys.exit(f"{path}: expected the columns time and vfar")
    values = np.loadtxt(lines[1:], ndmin=2)
    return values[:, 0], values[:, 1]


def read_eye(path):
    figures = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    for name in ("delay_ps", "eye_mv", "eye_ui", "bits"):
        if name not in figures:
            sys.exit(f"{path}: no {name}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="a lane or lane_fixed run folder, holding long/ and short/")
    parser.add_argument("--title", default="lane at tt, schematic, trained codes (long: preset 3, short: short mode)")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "plots" / "lane_eyes.png")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), sharey=True)
    for axis, channel in zip(axes, ("long", "short")):
        time, voltage = read_wave(args.run / channel / "far.txt")
        eye = read_eye(args.run / channel / "eye.txt")

        # FOLD ON THE SAMPLING INSTANT
        # The best phase sits in the middle of the plot, one UI either side.
        sample = FIRST_BIT + eye["delay_ps"] * 1e-12
        start = sample + UNIT_INTERVAL * np.ceil((time[0] + UNIT_INTERVAL - sample) / UNIT_INTERVAL)
        while start + UNIT_INTERVAL < time[-1]:
            window = (time >= start - UNIT_INTERVAL) & (time <= start + UNIT_INTERVAL)
            axis.plot((time[window] - start) / UNIT_INTERVAL, voltage[window] * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
            start += UNIT_INTERVAL
        axis.axvline(0, color="grey", linewidth=0.6)
        axis.set_title(f"{channel}: {eye['eye_mv']:.0f} mV, {eye['eye_ui']:.2f} UI, {eye['bits']:.0f} bits", fontsize=9)
        axis.set_xlabel("UI from the sampling instant")
        axis.set_xlim(-1, 1)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("far-end differential voltage (mV)")
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
