#!/usr/bin/env python3
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser(description="Plot SDD21 of both channels from ngspice AC sweeps.")
    parser.add_argument("--workdir", type=pathlib.Path, default=ROOT / "build" / "channels")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "plots" / "channel_loss.png")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name in ("short", "long"):
        outfile = f"{name}_loss.txt"
        (args.workdir / outfile).unlink(missing_ok=True)
        spice.run(spice.ac_deck(name, 801, 20e9, outfile), args.workdir, f"{name}_loss")
        freq, gain = spice.ac_response(spice.read_table(args.workdir / outfile, ["v(outp)"] * 2 + ["v(outn)"] * 2,
                                                        min_rows=801))
        loss_8ghz = -spice.sdd21_db(freq, gain, 8e9)
        sdd21 = 20 * np.log10(np.maximum(np.abs(2 * gain), 1e-12))
        axes.plot(freq / 1e9, sdd21, label=f"channel_{name} ({loss_8ghz:.2f} dB at 8 GHz)")
    axes.axvline(8, color="grey", linestyle="--", linewidth=1)
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
