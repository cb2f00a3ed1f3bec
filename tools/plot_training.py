#!/usr/bin/env python3
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
PLOTS = ROOT / "doc" / "plots"


def read_trace(path):
    """The calibration code of every clock and one row a trial, from a `model train --trace` table."""
    sections = {}
    current = None
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("# "):
            current = sections.setdefault(line[2:].strip(), [])
        elif line.strip():
            if current is None:
                raise ValueError(f"{path}: a row before any section")
            current.append(line.split("\t"))
    for name in ("calibration", "trials"):
        if len(sections.get(name, [])) < 2:
            raise ValueError(f"{path}: no {name} rows")
    header = sections["trials"][0]
    trials = [dict(zip(header, map(float, row))) for row in sections["trials"][1:]]
    codes = [int(row[1]) for row in sections["calibration"][1:]]
    return codes, trials


def main():
    parser = argparse.ArgumentParser(description="Plot the calibration steps and the trial scores of a model run.")
    parser.add_argument("--long", type=pathlib.Path, default=PLOTS / "model_tt_trace_long.tsv")
    parser.add_argument("--short", type=pathlib.Path, default=PLOTS / "model_tt_trace_short.tsv")
    parser.add_argument("--title", default="model bench at tt: calibration of the long-channel run, and the trials of both channels")
    parser.add_argument("--out", type=pathlib.Path, default=PLOTS / "training_trace.png")
    args = parser.parse_args()

    codes, _ = read_trace(args.long)
    figure, (calibration, eyes) = plt.subplots(1, 2, figsize=(11, 4.4), dpi=100,
                                               gridspec_kw={"width_ratios": [1, 2]})
    calibration.step(range(len(codes)), codes, where="post", color="black")
    calibration.set_xlabel("word clock of calibration")
    calibration.set_ylabel("trim code")
    calibration.set_ylim(-2, 65)
    calibration.set_title("calibration: 6 steps, then codes 0 and 63", fontsize=10)
    calibration.grid(True, alpha=0.3)

    for name, path, colour in (("long", args.long, "tab:blue"), ("short", args.short, "tab:orange")):
        _, trials = read_trace(path)
        index = [trial["trial"] for trial in trials]
        eyes.plot(index, [trial["eye_mv"] for trial in trials], "o-", color=colour,
                  label=f"{name}: model eye, PRBS-7")
        eyes.plot(index, [trial["pattern_margin_mv"] for trial in trials], "s--", color=colour, markersize=4,
                  label=f"{name}: smallest eye of the three samplers, PRBS-13")
        for trial in trials:
            eyes.annotate(f"{int(trial['score'])}", (trial["trial"], trial["eye_mv"]), textcoords="offset points",
                          xytext=(0, 6), ha="center", fontsize=7, color=colour)
    for threshold in (32, 40, 48, 56, 75):
        eyes.axhline(2 * threshold, color="grey", linewidth=0.6, linestyle=":")
    eyes.set_xticks(range(17))
    eyes.set_xticklabels(["short"] + [f"p{preset}" for preset in range(16)], fontsize=8)
    eyes.set_xlabel("trial (labels above points: score)")
    eyes.set_ylabel("eye height (mV)")
    eyes.set_ylim(bottom=-50)
    eyes.set_title("trials: dotted lines at twice each threshold")
    eyes.grid(True, alpha=0.3)
    eyes.legend(loc="upper right", fontsize=7)
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
