#!/usr/bin/env python3
import argparse
import pathlib
import re
import subprocess
import sys

TRIALS = 17
PRESETS = 16
COUNTS = 15
COUNT_MAX = 2**18 - 1
CALIBRATION_CLOCKS = 512
TRIAL_CLOCKS_MAX = 64 + 1024 + 128 + 1  # the last clock scores the captured report
WORST_CLOCKS = CALIBRATION_CLOCKS + TRIALS * TRIAL_CLOCKS_MAX
DEFAULT_PRESET = 6
FAULT_TRIM = 32
MAIN_CODES = [63, 57, 50, 44, 59, 53, 46, 40, 55, 48, 42, 36, 50, 44, 38, 32]
SHORT_CODES = {"pre_code": 0, "main_code": 32, "post_code": 0, "taps_pd": 1}
SHORT_EYE_MV = (112.0, 150.0)
SHORT_EYE_AIM_MV = 131.0
TIE_GAINS = ["1.5", "1.25", "1.75", "2", "1.1", "2.5"]
RUN_TIMEOUT_S = 600

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


class CaseError(Exception):
    """A case that could not run or whose output could not be read."""


# READING
def read_figures(text, source):
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise CaseError(f"{source}: unread line '{line.strip()}'")
        figures[match.group(1)] = float(match.group(2))
    return figures


def read_trace(text, source):
    lines = text.splitlines()
    try:
        start = lines.index("# trials")
    except ValueError:
        raise CaseError(f"{source}: no trials section") from None
    header = lines[start + 1].split("\t") if start + 1 < len(lines) else []
    wanted = ["trial"] + [f"count{index}" for index in range(COUNTS)]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise CaseError(f"{source}: trials header lacks {' '.join(missing)}")
    columns = [header.index(name) for name in wanted]
    rows = []
    for line in lines[start + 2:]:
        if not line.strip():
            continue
        if line.startswith("#"):
            break
        fields = line.split("\t")
        if len(fields) != len(header):
            raise CaseError(f"{source}: trial row with {len(fields)} fields for {len(header)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CaseError(f"{source}: unread trial row '{line}'") from None
        trial = int(values[columns[0]])
        counts = [int(values[column]) for column in columns[1:]]
        if any(count < -1 or count > COUNT_MAX for count in counts):
            raise CaseError(f"{source}: count out of range in trial {trial}")
        reported = all(count >= 0 for count in counts)
        if not reported and any(count >= 0 for count in counts):
            raise CaseError(f"{source}: trial {trial} is partly reported")
        rows.append({"trial": trial, "counts": counts if reported else None})
    if [row["trial"] for row in rows] != list(range(TRIALS)):
        raise CaseError(f"{source}: trials are not 0 to {TRIALS - 1}")
    return rows


# RULES
def score(counts):
    """Number of thresholds, from the lowest up, that are error-free at all three phases."""
    result = 0
    for threshold in range(5):
        if any(counts[5 * phase + threshold] != 0 for phase in range(3)):
            break
        result = threshold + 1
    return result


def preset_codes(preset):
    return {"pre_code": 21 * (preset // 4), "main_code": MAIN_CODES[preset],
            "post_code": 21 * (preset % 4), "taps_pd": 0}


def expected_training(rows, timed_out):
    """Scores, error sums and the choice that the rules give for these far-end counts."""
    scores, sums = [], []
    for row, late in zip(rows, timed_out):
        if late:
            scores.append(0)
            sums.append(COUNTS * COUNT_MAX)
        elif row["counts"] is None:
            raise CaseError(f"trial {row['trial']} has no counts although it was not expected to time out")
        else:
            scores.append(score(row["counts"]))
            sums.append(sum(row["counts"]))
    best = min(range(PRESETS), key=lambda preset: (-scores[preset + 1], sums[preset + 1], preset))
    if scores[0] == 5:
        return scores, {"short_mode": 1, "preset": best, "training_fault": 0}
    # presets that never answered fall back to the default, whatever the short trial did
    if all(timed_out[1:]):
        return scores, {"short_mode": 0, "preset": DEFAULT_PRESET, "training_fault": 1}
    return scores, {"short_mode": 0, "preset": best, "training_fault": 0}


# CHECKS
def check_training(case, figures, report, rows, context):
    """Failed checks of one training run, as short sentences."""
    failed = []

    def expect(name, value, source=report):
        if name not in source:
            raise CaseError(f"{case['name']}: no figure {name}")
        if source[name] != value:
            failed.append(f"{name} {source[name]:g}, expected {value:g}")

    far_end = case.get("far_end", "normal")
    if far_end == "normal":
        timed_out = [False] * TRIALS
    elif far_end == "silent":
        timed_out = [True] * TRIALS
    else:
        # A report more than the 128 window clocks late can never be taken, whatever the far end's
        # own latency. Shorter delays are only run once the window has been placed.
        late = int(far_end.split(":")[1])
        last_accepted = context.get("last_accepted", 0 if late > 128 else None)
        if last_accepted is None:
            raise CaseError(f"{case['name']}: the report window is not placed")
        timed_out = [late > last_accepted] * TRIALS
    scores, choice = expected_training(rows, timed_out)

    expect("training_done", 1)
    expect("trials", TRIALS)
    expect("timeouts", sum(1 << trial for trial in range(TRIALS) if timed_out[trial]))
    for trial in range(TRIALS):
        expect(f"score_{trial}", scores[trial])
    expect("short_mode", choice["short_mode"])
    expect("training_fault", choice["training_fault"])
    codes = SHORT_CODES if choice["short_mode"] else preset_codes(choice["preset"])
    for name, value in codes.items():
        expect(name, value)
    if not choice["short_mode"]:
        expect("preset", choice["preset"])

    # Calibration
    if case.get("calibration_fault"):
        expect("calibration_fault", 1)
        expect("trim", FAULT_TRIM)
    else:
        expect("calibration_fault", 0)
        if "char_trim" not in figures:
            raise CaseError(f"{case['name']}: no figure char_trim")
        expect("trim", figures["char_trim"])

    # Time
    clocks = report.get("train_word_clocks")
    if clocks is None:
        raise CaseError(f"{case['name']}: no figure train_word_clocks")
    if all(timed_out) or case.get("full_trials"):
        expect("train_word_clocks", WORST_CLOCKS)
    elif clocks > WORST_CLOCKS or (clocks - CALIBRATION_CLOCKS) % TRIALS != 0:
        failed.append(f"train_word_clocks {clocks:g} is not 512 plus 17 equal trials of at most 1217")

    # Case aims
    for name, value in case.get("requires", {}).items():
        expect(name, value)
    if case.get("short_eye"):
        eye = report.get("eye_mv_0")
        if eye is None or not SHORT_EYE_MV[0] <= eye <= SHORT_EYE_MV[1]:
            failed.append(f"short-mode model eye {eye} mV is outside {SHORT_EYE_MV[0]:g} to {SHORT_EYE_MV[1]:g} mV")
    if case.get("better_margin"):
        passing = {scores[preset + 1] for preset in range(PRESETS) if scores[preset + 1] > 0}
        if len(passing) < 2:
            failed.append(f"fewer than two passing presets of different score ({sorted(passing)})")
    if case.get("tied_best"):
        best = max(scores[1:])
        if sum(1 for value in scores[1:] if value == best) < 2:
            failed.append(f"no two presets share the best score {best}")
    return failed


def check_calibration(case, figures):
    failed = []
    for name, value in case["expect"].items():
        if name not in figures:
            raise CaseError(f"{case['name']}: no figure {name}")
        if figures[name] != value:
            failed.append(f"{name} {figures[name]:g}, expected {value:g}")
    return failed


# CASES
def cases(root, char):
    tables = root / "tests" / "cases"
    train = ["train", "--char", str(char), "--bits", "0", "--seed", "1"]
    far_end_quiet = {"requires": {"short_mode": 0, "training_fault": 1}}
    return [
        {"name": "long_channel", "args": train + ["--channel", "long"],
         "requires": {"short_mode": 0, "training_fault": 0}, "better_margin": True},
        {"name": "short_channel", "args": train + ["--channel", "short"],
         "requires": {"short_mode": 1}},
        {"name": "tied_scores", "args": train + ["--channel", "long"], "gains": TIE_GAINS, "tied_best": True},
        {"name": "comparator_stuck_high", "args": train + ["--channel", "long", "--comparator", "stuck-high"],
         "calibration_fault": True},
        {"name": "comparator_stuck_low", "args": train + ["--channel", "long", "--comparator", "stuck-low"],
         "calibration_fault": True},
        {"name": "reference_open",
         "args": train + ["--channel", "long", "--rcal", str(tables / "logic-rcal-open.txt")],
         "calibration_fault": True},
        {"name": "comparator_inverted", "args": train + ["--channel", "long", "--comparator", "inverted"],
         "calibration_fault": True},
        {"name": "calibration_code_20", "kind": "calibrate",
         "args": ["calibrate", "--rcal", str(tables / "logic-rcal-code20.txt")],
         "expect": {"trim": 20, "calibration_fault": 0, "calibration_clocks": CALIBRATION_CLOCKS}},
        {"name": "far_end_silent", "args": train + ["--channel", "long", "--far-end", "silent"],
         "far_end": "silent", **far_end_quiet},
        {"name": "every_trial_timed_out_short", "args": train + ["--channel", "short", "--far-end", "silent"],
         "far_end": "silent", **far_end_quiet},
        {"name": "far_end_late_129", "args": train + ["--channel", "long", "--far-end", "late:129"],
         "far_end": "late:129", **far_end_quiet},
        {"name": "far_end_late_600", "args": train + ["--channel", "short", "--far-end", "late:600"],
         "far_end": "late:600", **far_end_quiet},
        {"name": "far_end_late_1200", "args": train + ["--channel", "long", "--far-end", "late:1200"],
         "far_end": "late:1200", **far_end_quiet},
        {"name": "report_last_clock", "late_from_window": 0, "args": train + ["--channel", "long"],
         "full_trials": True, "requires": {"training_fault": 0}},
        {"name": "report_one_clock_late", "late_from_window": 1, "args": train + ["--channel", "long"],
         **far_end_quiet},
        {"name": "short_eye_rejected", "args": train + ["--channel", "short"], "short_eye": True,
         "requires": {"short_mode": 0}},
    ]


def run_model(model, case, work):
    folder = work / case["name"]
    folder.mkdir(parents=True, exist_ok=True)
    args = list(case["args"]) + case.get("run_args", [])
    if case.get("kind") != "calibrate":
        args += ["--report", str(folder / "report.txt"), "--trace", str(folder / "trace.tsv")]
    try:
        result = subprocess.run([str(model)] + args, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except (OSError, subprocess.SubprocessError) as error:
        raise CaseError(f"{case['name']}: model did not run: {error}") from None
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CaseError(f"{case['name']}: model exited with status {result.returncode}: {result.stderr.strip()[:300]}")
    figures = read_figures(result.stdout, f"{case['name']} output")
    if case.get("kind") == "calibrate":
        return figures, None, None
    try:
        report = read_figures((folder / "report.txt").read_text(), f"{case['name']} report")
        rows = read_trace((folder / "trace.tsv").read_text(), f"{case['name']} trace")
    except OSError as error:
        raise CaseError(f"{case['name']}: {error}") from None
    return figures, report, rows


def place(case, context):
    """Fills in a case that depends on an earlier one; returns why it cannot be placed, if so."""
    # The report window is placed from the nominal trial length of the long-channel case.
    if "late_from_window" in case:
        if "last_accepted" not in context:
            return "the long-channel case gave no trial length, so the report window cannot be placed"
        late = context["last_accepted"] + case["late_from_window"]
        case["args"] = case["args"] + ["--far-end", f"late:{late}"]
        case["far_end"] = f"late:{late}"
    # The short-mode eye is scaled into the rejected band from the short channel's own eye.
    if case.get("short_eye"):
        eye = context.get("short_eye_mv", 0.0)
        if eye <= SHORT_EYE_MV[1]:
            return f"the short-channel eye ({eye} mV) cannot be scaled into the rejected band"
        case["args"] = case["args"] + ["--gain", f"{SHORT_EYE_AIM_MV / eye:.4f}"]
    return ""


def run_case(model, case, work, context):
    # A tie at the best score needs a far-end gain that gives one, so a few are tried.
    for gain in case.get("gains", [None]):
        if gain is not None:
            case["run_args"] = ["--gain", gain]
        figures, report, rows = run_model(model, case, work)
        if case.get("kind") == "calibrate":
            return check_calibration(case, figures)
        failed = check_training(case, figures, report, rows, context)
        case["report"] = report
        if not any(item.startswith("no two presets") for item in failed):
            break
    return failed


def learn(case, context):
    report = case.get("report", {})
    if case["name"] == "long_channel" and "train_word_clocks" in report:
        trial_clocks = (report["train_word_clocks"] - CALIBRATION_CLOCKS) / TRIALS
        if trial_clocks == int(trial_clocks) and trial_clocks <= TRIAL_CLOCKS_MAX:
            context["last_accepted"] = int(TRIAL_CLOCKS_MAX - trial_clocks)
    if case["name"] == "short_channel" and "eye_mv_0" in report:
        context["short_eye_mv"] = report["eye_mv_0"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", required=True)
    parser.add_argument("--char", required=True)
    parser.add_argument("--work", required=True)
    options = parser.parse_args()
    root = pathlib.Path(__file__).resolve().parents[1]
    work = pathlib.Path(options.work)

    failures = 0
    ran = 0
    context = {}
    try:
        for case in cases(root, options.char):
            placed = place(case, context)
            if placed:
                failed = [placed]
            else:
                failed = run_case(options.model, case, work, context)
            learn(case, context)
            ran += 1
            failures += bool(failed)
            print(f"{'FAIL' if failed else 'PASS'} {case['name']} {'; '.join(failed) or 'as expected'}", flush=True)
    except CaseError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {ran}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
