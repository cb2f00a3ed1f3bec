#!/usr/bin/env python3
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
PLOTS = ROOT / "doc" / "plots"


def read_bathtub(path):
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split("\t") != ["phase_ui", "ber_log10", "eye_mv"]:
        raise ValueError(f"{path}: expected a phase_ui ber_log10 eye_mv header")
    table = np.array([[float(field) for field in line.split("\t")] for line in lines[1:]])
    if table.ndim != 2 or len(table) < 10:
        raise ValueError(f"{path}: fewer than 10 rows")
    return table


def main():
    parser = argparse.ArgumentParser(description="Plot the model's estimated error rate against sampling phase.")
    parser.add_argument("--bathtub", type=pathlib.Path, default=PLOTS / "model_tt_bathtub_long.tsv")
    parser.add_argument("--title", default="long channel, model at tt, 0.01 UI rms jitter, 1 mV rms noise")
    parser.add_argument("--out", type=pathlib.Path, default=PLOTS / "bathtub.png")
    args = parser.parse_args()

    table = read_bathtub(args.bathtub)
    phase, rate = table[:, 0], np.maximum(table[:, 1], -40)
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    axes.plot(phase, rate, color="tab:blue")
    axes.axhline(-12, color="tab:red", linestyle="--", linewidth=1, label="1e-12")
    for side in (-0.225, 0.0, 0.225):
        axes.axvline(side, color="grey", linestyle=":", linewidth=1)
    axes.set_ylim(-40, 0)
    axes.set_xlim(-0.75, 0.75)
    axes.set_xlabel("sampling phase from the centre sampler (UI)")
    axes.set_ylabel("log10 estimated bit error rate")
    axes.set_title(args.title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
