#!/usr/bin/env python3
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
WORK = ROOT / "build" / "tests" / "logic"
RESET_SCRIPT = ROOT / "benches" / "logic_reset.sh"
TIMEOUT_S = 600

sys.path.insert(0, str(ROOT / "benches"))
import logic_cases  # noqa: E402

PRBS_TESTS = ["prbs7_recurrence", "prbs7_period", "prbs13_recurrence", "prbs13_period",
              "checker_clean", "checker_single_flips", "checker_burst", "checker_clear_relocks",
              "checker_enable", "checker_dead_input", "checker_wrong_pattern", "checker_saturates"]


def record(name, passed, detail):
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}", flush=True)


def run(command, cwd=None):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)


# KNOWN ANSWERS
# Each testbench prints its own PASS and FAIL lines. A test that it never reports is a failure.
def testbench(top, sources, expected):
    work = WORK / top
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    try:
        compiled = run(["iverilog", "-g2012", "-s", top, "-o", str(image),
                        *[str(RTL / source) for source in sources],
                        str(ROOT / "tests" / "logic" / f"{top}.sv")])
        result = run(["vvp", "-n", str(image)]) if compiled.returncode == 0 else compiled
    except (OSError, subprocess.SubprocessError) as error:
        record(f"logic_{top}", False, f"could not run: {error}")
        return
    if result.returncode != 0:
        record(f"logic_{top}", False, f"exited with status {result.returncode}: {result.stderr.strip()[:300]}")
        return
    seen = set()
    for line in result.stdout.splitlines():
        match = re.match(r"(PASS|FAIL) logic_(\w+) (.*)", line)
        if match:
            seen.add(match.group(2))
            print(line, flush=True)
    for name in expected:
        if name not in seen:
            record(f"logic_{name}", False, "not reported by the testbench")


# RESET TEST
def copy_rtl(case):
    folder = WORK / case
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(RTL, folder / "rtl")
    return folder


def reset_test(rtl_folder, case):
    result = run(["bash", str(RESET_SCRIPT), str(rtl_folder), str(WORK / case / "run")])
    match = re.search(r"^reset_unknowns = (\d+)$", result.stdout, re.M)
    count = int(match.group(1)) if match else None
    return result.returncode, count, result.stdout + result.stderr


def guarded(name, check):
    try:
        record(name, *check())
    except (OSError, subprocess.SubprocessError) as error:
        record(name, False, f"could not run: {error}")


def clean_reset():
    status, count, _ = reset_test(RTL, "clean")
    return status == 0 and count == 0, f"status {status}, reset_unknowns {count}, expected 0"


def removed_reset(patch_name, port):
    def check():
        folder = copy_rtl(patch_name)
        applied = run(["patch", "-p1", "-s", "-i", str(CASES / f"{patch_name}.patch")], cwd=folder)
        if applied.returncode != 0:
            return False, f"patch did not apply: {applied.stdout.strip()} {applied.stderr.strip()}"
        status, count, output = reset_test(folder / "rtl", patch_name)
        named = f"unknown {port}" in output
        return (status == 0 and count is not None and count > 0 and named,
                f"status {status}, reset_unknowns {count}, {port} {'named' if named else 'not named'}")
    return check


def missing_module():
    folder = copy_rtl("missing")
    (folder / "rtl" / "synchroniser.sv").unlink()
    status, count, _ = reset_test(folder / "rtl", "missing")
    return status != 0 and count is None, f"status {status}, figure {count}, expected a failure and no figure"


def garbled_source():
    folder = copy_rtl("garbled")
    top = folder / "rtl" / "jabrio_logic.sv"
    text = top.read_text()
    top.write_text(text[: len(text) // 2])
    status, count, _ = reset_test(folder / "rtl", "garbled")
    return status != 0 and count is None, f"status {status}, figure {count}, expected a failure and no figure"


def missing_rtl():
    folder = WORK / "empty"
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "rtl").mkdir(parents=True)
    status, count, _ = reset_test(folder / "rtl", "empty")
    return status != 0 and count is None, f"status {status}, figure {count}, expected a failure and no figure"


# BENCH RULES
# The bench recomputes scores and the choice from the far end's counts, so its own rules are
# tested on counts with a known answer.
def counts_with(errors):
    counts = [0] * logic_cases.COUNTS
    for (phase, threshold), value in errors.items():
        counts[5 * phase + threshold] = value
    return counts


def score_known_answers():
    cases = [({}, 5), ({(0, 2): 1}, 2), ({(2, 4): 3}, 4), ({(1, 0): 7}, 0), ({(1, 3): 1, (0, 1): 2}, 1),
             ({(2, 0): 0, (0, 4): 9}, 4)]
    wrong = [(errors, want, logic_cases.score(counts_with(errors))) for errors, want in cases
             if logic_cases.score(counts_with(errors)) != want]
    return not wrong, f"{len(cases) - len(wrong)} of {len(cases)} scores right {wrong}"


def trial_rows(counts_of_trial):
    return [{"trial": trial, "counts": counts_of_trial(trial)} for trial in range(logic_cases.TRIALS)]


def choice_better_score():
    results = []
    for better, worse in ((3, 7), (7, 3)):
        def counts_of_trial(trial, better=better, worse=worse):
            if trial == better + 1:
                return counts_with({(1, 3): 1})
            if trial == worse + 1:
                return counts_with({(1, 2): 1})
            return counts_with({(0, 0): 5})
        _, choice = logic_cases.expected_training(trial_rows(counts_of_trial), [False] * logic_cases.TRIALS)
        results.append(choice["preset"] == better and choice["short_mode"] == 0)
    return all(results), f"better preset chosen in both orders {results}"


def choice_tie_on_sum():
    results = []
    for fewer, more in ((2, 9), (9, 2)):
        def counts_of_trial(trial, fewer=fewer, more=more):
            if trial == fewer + 1:
                return counts_with({(1, 3): 4})
            if trial == more + 1:
                return counts_with({(1, 3): 6})
            return counts_with({(0, 0): 5})
        _, choice = logic_cases.expected_training(trial_rows(counts_of_trial), [False] * logic_cases.TRIALS)
        results.append(choice["preset"] == fewer)
    def equal_sums(trial):
        return counts_with({(1, 3): 4}) if trial in (10, 4) else counts_with({(0, 0): 5})
    _, choice = logic_cases.expected_training(trial_rows(equal_sums), [False] * logic_cases.TRIALS)
    results.append(choice["preset"] == 3)
    return all(results), f"fewer errors then lower index win {results}"


def choice_short_and_timeouts():
    clean = trial_rows(lambda trial: counts_with({}))
    _, short = logic_cases.expected_training(clean, [False] * logic_cases.TRIALS)
    nearly = trial_rows(lambda trial: counts_with({(2, 4): 1}) if trial == 0 else counts_with({}))
    _, long = logic_cases.expected_training(nearly, [False] * logic_cases.TRIALS)
    silent = trial_rows(lambda trial: None)
    scores, fault = logic_cases.expected_training(silent, [True] * logic_cases.TRIALS)
    passed = (short["short_mode"] == 1 and long["short_mode"] == 0 and long["preset"] == 0
              and fault == {"short_mode": 0, "preset": 6, "training_fault": 1} and not any(scores))
    return passed, f"short {short}, short at 56 mV only {long}, silent {fault}"


def missing_counts_fail():
    rows = trial_rows(lambda trial: None if trial == 4 else counts_with({}))
    try:
        logic_cases.expected_training(rows, [False] * logic_cases.TRIALS)
    except logic_cases.CaseError as error:
        return True, f"refused: {error}"
    return False, "a trial without counts was accepted as on time"


def garbled_inputs_fail():
    refused = []
    readers = [("logic-trace-garbled.tsv", logic_cases.read_trace),
               ("logic-report-garbled.txt", logic_cases.read_figures)]
    for name, reader in readers:
        try:
            reader((CASES / name).read_text(), name)
            refused.append(False)
        except logic_cases.CaseError:
            refused.append(True)
    try:
        logic_cases.read_trace("# calibration\nclock\ttrim\n0\t32\n", "no trials")
        refused.append(False)
    except logic_cases.CaseError:
        refused.append(True)
    return all(refused), f"garbled trace, garbled report and missing section refused {refused}"


def report_for(rows, scores):
    report = {"training_done": 1, "trials": 17, "timeouts": 0, "short_mode": 0, "training_fault": 0,
              "preset": 7, "pre_code": 21, "main_code": 40, "post_code": 63, "taps_pd": 0,
              "calibration_fault": 0, "trim": 33, "train_word_clocks": 512 + 17 * 1094}
    report.update({f"score_{trial}": value for trial, value in enumerate(scores)})
    return report


def training_check_known_run():
    rows = trial_rows(lambda trial: counts_with({(1, 2): 1}) if trial == 8 else counts_with({(0, 0): 1}))
    scores = [0] * 17
    scores[8] = 2
    case = {"name": "known"}
    good = logic_cases.check_training(case, {"char_trim": 33}, report_for(rows, scores), rows, {})
    wrong_score = report_for(rows, scores)
    wrong_score["score_8"] = 1
    bad = logic_cases.check_training(case, {"char_trim": 33}, wrong_score, rows, {})
    wrong_preset = report_for(rows, scores)
    wrong_preset.update({"preset": 6, "main_code": 46, "post_code": 42})
    bad_preset = logic_cases.check_training(case, {"char_trim": 33}, wrong_preset, rows, {})
    passed = not good and any("score_8" in item for item in bad) and any("preset" in item for item in bad_preset)
    return passed, f"consistent run {good or 'clean'}, wrong score {bad}, wrong preset {len(bad_preset)} findings"


def training_check_missing_figure():
    rows = trial_rows(lambda trial: counts_with({}))
    report = report_for(rows, [5] * 17)
    del report["timeouts"]
    try:
        logic_cases.check_training({"name": "missing"}, {"char_trim": 33}, report, rows, {})
    except logic_cases.CaseError as error:
        return True, f"refused: {error}"
    return False, "a report without timeouts was judged"


def late_window():
    rows = trial_rows(lambda trial: counts_with({}))
    report = report_for(rows, [0] * 17)
    report.update({"timeouts": 2**17 - 1, "training_fault": 1, "preset": 6, "main_code": 46, "post_code": 42,
                   "train_word_clocks": 21201})
    late = logic_cases.check_training({"name": "late", "far_end": "late:600"}, {"char_trim": 33}, report, rows, {})
    on_time = report_for(rows, [5] * 17)
    on_time.update({"short_mode": 1, "pre_code": 0, "main_code": 32, "post_code": 0, "taps_pd": 1})
    inside = logic_cases.check_training({"name": "inside", "far_end": "late:100"}, {"char_trim": 33}, on_time, rows,
                                        {"last_accepted": 123})
    try:
        logic_cases.check_training({"name": "unplaced", "far_end": "late:100"}, {"char_trim": 33}, on_time, rows, {})
        refused = False
    except logic_cases.CaseError:
        refused = True
    passed = not late and not inside and refused
    return passed, f"600 late all timed out {late or 'clean'}, 100 late inside {inside or 'clean'}, unplaced refused {refused}"


if __name__ == "__main__":
    testbench("prbs_test", ["prbs_generator.sv", "prbs_checker.sv"], PRBS_TESTS)
    testbench("half_rate_test", ["half_rate_stage.sv"], ["half_rate_order"])
    guarded("logic_reset_clean", clean_reset)
    guarded("logic_reset_removed_flop", removed_reset("logic-reset-removed", "calibration_fault"))
    guarded("logic_reset_removed_register", removed_reset("logic-reset-removed-register", "reg_read_data"))
    guarded("logic_reset_missing_module", missing_module)
    guarded("logic_reset_garbled_source", garbled_source)
    guarded("logic_reset_no_rtl", missing_rtl)
    guarded("logic_bench_score", score_known_answers)
    guarded("logic_bench_better_score", choice_better_score)
    guarded("logic_bench_tie_on_sum", choice_tie_on_sum)
    guarded("logic_bench_short_and_timeouts", choice_short_and_timeouts)
    guarded("logic_bench_missing_counts", missing_counts_fail)
    guarded("logic_bench_garbled_inputs", garbled_inputs_fail)
    guarded("logic_bench_known_run", training_check_known_run)
    guarded("logic_bench_missing_figure", training_check_missing_figure)
    guarded("logic_bench_late_window", late_window)
