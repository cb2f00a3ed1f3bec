import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
ROW = re.compile(r"^\S+ \([^()]+\)\s+-?\d")

failures = 0


def report(passed, name, detail=""):
    global failures
    failures += not passed
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}")


WORST_PATHS = ("worst_setup_derated", "worst_setup_plain", "worst_hold_derated", "worst_hold_plain")


def corner(folder, name, setup=None, hold=None, summary=None, check_setup=None, annotation=None, **paths):
    folder.mkdir(parents=True)
    for path in WORST_PATHS:
        text = paths.pop(path, None)
        (folder / f"{path}.txt").write_text(text if text is not None else
                                           (CASES / f"flow-{path.replace('_', '-')}.txt").read_text())
    assert not paths, paths
    (folder / "setup.txt").write_text(setup if setup is not None else (CASES / f"flow-{name}-setup.txt").read_text())
    (folder / "hold.txt").write_text(hold if hold is not None else (CASES / f"flow-{name}-hold.txt").read_text())
    (folder / "summary.txt").write_text(summary if summary is not None else (CASES / f"flow-{name}-summary.txt").read_text())
    (folder / "check_setup.txt").write_text(check_setup if check_setup is not None else (CASES / "flow-check-setup.txt").read_text())
    (folder / "annotation.txt").write_text(annotation if annotation is not None else (CASES / "flow-annotation.txt").read_text())
    shutil.copy(CASES / "flow-unloaded.txt", folder / "unloaded.txt")


def figures(work, drc="flow-drc-clean.rpt", metrics="flow-route-clean.json", wall="612.4", slow=None, fast=None):
    command = [sys.executable, str(ROOT / "flow" / "figures.py"), "--drc", str(CASES / drc),
               "--route-metrics", str(CASES / metrics), "--slow", str(slow or work / "slow"),
               "--fast", str(fast or work / "fast"), "--wall", wall]
    done = subprocess.run(command, capture_output=True, text=True)
    found = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    figures.error = done.stderr.strip()
    return done.returncode, found


def reversed_rows(text):
    # Rows of each group in the opposite order, headers in place.
    lines = text.splitlines()
    output, block = [], []
    for line in lines + [""]:
        if ROW.match(line):
            block.append(line)
            continue
        output += block[::-1]
        block = []
        output.append(line)
    return "\n".join(output[:-1]) + "\n"


def replace_once(text, old, new):
    assert text.count(old) >= 1, old
    return text.replace(old, new, 1)


SLOW_SETUP = (CASES / "flow-slow-setup.txt").read_text()
SLOW_HOLD = (CASES / "flow-slow-hold.txt").read_text()
SLOW_SUMMARY = (CASES / "flow-slow-summary.txt").read_text()
SETUP_DERATED = (CASES / "flow-worst-setup-derated.txt").read_text()
SETUP_PLAIN = (CASES / "flow-worst-setup-plain.txt").read_text()
HOLD_DERATED = (CASES / "flow-worst-hold-derated.txt").read_text()
HOLD_PLAIN = (CASES / "flow-worst-hold-plain.txt").read_text()
SETUP_DERATED_10 = (CASES / "flow-worst-setup-derated-10pct.txt").read_text()
HOLD_DERATED_3 = (CASES / "flow-worst-hold-derated-3pct.txt").read_text()
WANTED = {
    "route_violations": 0, "setup_slack_slow_ns": -0.25, "hold_slack_slow_ns": 0.0778,
    "setup_slack_fast_ns": 0.31, "hold_slack_fast_ns": 0.1227,
    "setup_slack_slow_r_ns": 0.07, "setup_slack_slow_b_ns": -0.03,
    "hold_slack_slow_r_ns": 2.0596, "hold_slack_slow_b_ns": 2.0997,
    "setup_slack_fast_r_ns": 0.42, "setup_slack_fast_b_ns": 0.31,
    "hold_slack_fast_r_ns": 1.6085, "hold_slack_fast_b_ns": 1.6268,
    "derate_late_pct": 5, "derate_early_pct": 5, "derate_pct": 5, "cell_count": 991, "core_area_um2": 243419.9, "flow_wall_s": 612,
}


def differences(found, wanted):
    return {name: (found.get(name), value) for name, value in wanted.items()
            if found.get(name) is None or abs(found[name] - value) > 1e-4}


with tempfile.TemporaryDirectory() as scratch:
    scratch = Path(scratch)

    def case(label, **changes):
        work = scratch / label
        for name in ("slow", "fast"):
            prefix = f"{name}_"
            corner(work / name, name, **{key[len(prefix):]: value for key, value in changes.items() if key.startswith(prefix)})
        return work

    # KNOWN ANSWERS
    work = case("known")
    status, found = figures(work)
    wrong = differences(found, WANTED)
    report(status == 0 and not wrong and len(found) == len(WANTED), "flow_known_answers",
           f"status {status}, wrong {wrong}, {len(found)} figures")

    # BOTH ORDERS
    # The worst row sits in the middle of a group, so reversing moves it from one side to the other.
    work = case("reversed", slow_setup=reversed_rows(SLOW_SETUP), slow_hold=reversed_rows(SLOW_HOLD))
    status, found = figures(work)
    wrong = differences(found, WANTED)
    report(status == 0 and not wrong, "flow_reversed_rows", f"status {status}, wrong {wrong}")

    # Bank B's worst setup bit made better than R's in the other direction.
    swapped = replace_once(SLOW_SETUP, "lane_data[40] (output)                    3.0390    3.0690   -0.0300 (VIOLATED)",
                           "lane_data[40] (output)                    3.0390    2.9290    0.1100 (MET)")
    swapped = replace_once(swapped, "lane_data[3] (output)                     1.0390    0.9690    0.0700 (MET)",
                           "lane_data[3] (output)                     1.0390    1.0590   -0.0200 (VIOLATED)")
    work = case("banks_swapped", slow_setup=swapped)
    status, found = figures(work)
    bank_b = found.get("setup_slack_slow_b_ns")
    report(status == 0 and found.get("setup_slack_slow_r_ns") == -0.02 and bank_b is not None
           and 0.0700 < bank_b < 0.1100 and found.get("setup_slack_slow_ns") == -0.25,
           "flow_banks_swapped", f"status {status}, R {found.get('setup_slack_slow_r_ns')}, B {bank_b}")

    # Worst of the block on a lane bit rather than on clk_word.
    lane_worst = replace_once(SLOW_SETUP, "lane_data[40] (output)                    3.0390    3.0690   -0.0300 (VIOLATED)",
                              "lane_data[40] (output)                    3.0390    3.5390   -0.5000 (VIOLATED)")
    lane_summary = replace_once(SLOW_SUMMARY, "worst slack max -0.2500", "worst slack max -0.5000")
    work = case("lane_worst", slow_setup=lane_worst, slow_summary=lane_summary)
    status, found = figures(work)
    report(status == 0 and found.get("setup_slack_slow_ns") == -0.5 and found.get("setup_slack_slow_b_ns") == -0.5,
           "flow_lane_worst", f"status {status}, {found.get('setup_slack_slow_ns')}, {found.get('setup_slack_slow_b_ns')}")

    # DERATE READ FROM THE TIMER
    # The smallest derate wins, across the corners and between late and early, in both orders.
    for label, changes in (("slow", dict(slow_worst_setup_derated=SETUP_DERATED_10, slow_worst_hold_derated=HOLD_DERATED_3)),
                           ("fast", dict(fast_worst_setup_derated=SETUP_DERATED_10, fast_worst_hold_derated=HOLD_DERATED_3))):
        work = case(f"derate_3pct_{label}", **changes)
        status, found = figures(work)
        wanted = {"derate_late_pct": 5, "derate_early_pct": 3, "derate_pct": 3}
        wrong = differences(found, wanted)
        report(status == 0 and not wrong, f"flow_derate_smallest_{label}", f"status {status}, wrong {wrong}")

    work = case("derate_late_only", slow_worst_setup_derated=SETUP_DERATED_10, fast_worst_setup_derated=SETUP_DERATED_10)
    status, found = figures(work)
    wrong = differences(found, {"derate_late_pct": 10, "derate_early_pct": 5, "derate_pct": 5})
    report(status == 0 and not wrong, "flow_derate_late_and_early_apart", f"status {status}, wrong {wrong}")

    # A long start point puts its kind on the next line, as the routed block's flip-flop names do.
    wrapped = {key: text.replace("Startpoint: ff1 (rising", "Startpoint: ff1\n            (rising")
               for key, text in (("derated", SETUP_DERATED), ("plain", SETUP_PLAIN))}
    work = case("derate_wrapped_start", slow_worst_setup_derated=wrapped["derated"], slow_worst_setup_plain=wrapped["plain"])
    status, found = figures(work)
    wrong = differences(found, {"derate_late_pct": 5, "derate_early_pct": 5, "derate_pct": 5})
    report(wrapped["derated"] != SETUP_DERATED and status == 0 and not wrong, "flow_derate_wrapped_start",
           f"status {status}, wrong {wrong}")

    # With the two runs of a path exchanged the derate reads negative: 1 / 1.05 late and 1 / 0.95 early.
    work = case("derate_exchanged", slow_worst_setup_derated=SETUP_PLAIN, slow_worst_setup_plain=SETUP_DERATED,
                slow_worst_hold_derated=HOLD_PLAIN, slow_worst_hold_plain=HOLD_DERATED)
    status, found = figures(work)
    wrong = differences(found, {"derate_late_pct": -4.76, "derate_early_pct": -5.26, "derate_pct": -5.26})
    report(status == 0 and not wrong, "flow_derate_exchanged_runs", f"status {status}, wrong {wrong}")

    # ROUTE VIOLATIONS
    work = case("violations")
    status, found = figures(work, drc="flow-drc-two.rpt", metrics="flow-route-two.json")
    report(status == 0 and found.get("route_violations") == 2, "flow_route_violations",
           f"status {status}, {found.get('route_violations')}")

    # INPUTS THAT MUST FAIL
    # Each must fail for its own reason, named in the message.
    broken = {
        "setup_missing": ("setup.txt is missing", dict(slow_setup=None)),
        "setup_empty": ("holds no path", dict(slow_setup="")),
        "setup_garbled_number": ("unread line", dict(slow_setup=SLOW_SETUP.replace("8.5975", "8.59x5", 1))),
        "setup_slack_disagrees": ("does not follow",
                                  dict(slow_setup=replace_once(SLOW_SETUP, "-0.2500 (VIOLATED)", "0.2500 (MET)"))),
        "setup_unread_line": ("unread line", dict(slow_setup=SLOW_SETUP + "No paths found.\n")),
        "setup_lane_bit_missing": ("lane_data bits [63]", dict(slow_setup="\n".join(
            line for line in SLOW_SETUP.splitlines() if not line.startswith("lane_data[63] ")) + "\n")),
        "hold_in_setup_table": ("min_delay/hold group in a max_delay/setup table", dict(slow_setup=SLOW_HOLD)),
        "hold_truncated": ("unread line",
                           dict(slow_hold=SLOW_HOLD[:len(SLOW_HOLD) // 2].rsplit("\n", 1)[0] + "\nlane_data[5] (out")),
        "summary_worst_disagrees": ("from the timer", dict(slow_summary=SLOW_SUMMARY.replace(
            "worst slack max -0.2500", "worst slack max -0.3000"))),
        "summary_without_worst": ("has no worst_min", dict(slow_summary=SLOW_SUMMARY.replace("worst slack min 0.0778\n", ""))),
        "summary_garbled": ("unread line", dict(slow_summary=SLOW_SUMMARY.replace("core_area_um2 243419.9", "core_area_um2 n/a"))),
        "summary_derate_echoed": ("unread line", dict(slow_summary="derate_pct 5\n" + SLOW_SUMMARY)),
        "summary_other_area": ("differs between", dict(slow_summary=SLOW_SUMMARY.replace("243419.9", "243420.9"))),
        "derated_path_missing": ("worst_setup_derated.txt is missing", dict(slow_worst_setup_derated=None)),
        "plain_path_missing": ("worst_hold_plain.txt is missing", dict(slow_worst_hold_plain=None)),
        "plain_path_not_found": ("holds 0 paths", dict(slow_worst_setup_plain="No paths found.\n")),
        "derated_path_twice": ("holds 2 paths", dict(slow_worst_setup_derated=SETUP_DERATED + SETUP_DERATED)),
        "derated_path_of_hold": ("where a max path was asked for", dict(slow_worst_setup_derated=HOLD_DERATED)),
        "derated_path_garbled": ("unread line", dict(slow_worst_setup_derated=replace_once(
            SETUP_DERATED, "0.095959    0.621302", "0.09x959    0.621302"))),
        "derated_path_step_altered": ("does not follow from its step", dict(slow_worst_setup_derated=replace_once(
            SETUP_DERATED, "0.095959    0.621302", "0.195959    0.621302"))),
        "plain_path_truncated": ("has no data arrival time", dict(slow_worst_hold_plain=HOLD_PLAIN.split("data arrival")[0]
                                                                  .rsplit("\n", 1)[0] + "\n")),
        "plain_path_other_pins": ("time different paths", dict(slow_worst_setup_plain=SETUP_PLAIN.replace("ub1/X", "ub2/X"))),
        "plain_path_other_edge": ("time different paths", dict(slow_worst_setup_plain=SETUP_PLAIN.replace(
            "v ub1/X", "^ ub1/X"))),
        "plain_path_stray_kind": ("unread line", dict(slow_worst_setup_plain=SETUP_PLAIN.replace(
            "Path Group: clk", "(rising edge-triggered flip-flop clocked by clk)\nPath Group: clk"))),
        "plain_path_unknown_step": ("unread line", dict(slow_worst_setup_plain=replace_once(
            SETUP_PLAIN, "clock source latency", "clock latency guess"))),
        "path_too_short": ("too short to read a derate", dict(
            slow_worst_hold_derated=HOLD_DERATED.replace("0.079242    1.081272", "0.000000    1.002030")
            .replace("1.081272", "1.002030"),
            slow_worst_hold_plain=HOLD_PLAIN.replace("0.083412    1.085549", "0.000000    1.002137")
            .replace("1.085549", "1.002137"))),
        "unconstrained": ("leave paths out",
                          dict(slow_check_setup="Warning: There is 1 unconstrained endpoint.\n  lane_data[3]\n")),
        "loaded_driver_unannotated": ("with loads and no parasitics", dict(slow_annotation=(CASES / "flow-annotation.txt")
            .read_text().replace("Found 3 unannotated drivers.\n", "Found 4 unannotated drivers.\n _12069_/Y\n"))),
        "annotation_count_short": ("no complete list", dict(slow_annotation=(CASES / "flow-annotation.txt")
            .read_text().replace("Found 3 unannotated", "Found 5 unannotated"))),
    }
    for label, (reason, changes) in broken.items():
        missing = [key for key, value in changes.items() if value is None]
        work = case(label, **{key: value for key, value in changes.items() if value is not None})
        for key in missing:
            (work / "slow" / f"{key[5:]}.txt").unlink()
        status, found = figures(work)
        report(status != 0 and not found and reason in figures.error, f"flow_rejects_{label}",
               f"status {status}, {len(found)} figures, {figures.error!r}")

    work = case("inputs")
    for label, (reason, arguments) in {
        "drc_missing": ("flow-drc-none.rpt is missing", dict(drc="flow-drc-none.rpt")),
        "drc_garbled": ("unread line", dict(drc="flow-drc-garbled.rpt", metrics="flow-route-two.json")),
        "drc_without_bbox": ("has no bbox", dict(drc="flow-drc-no-bbox.rpt", metrics="flow-route-two.json")),
        "drc_count_disagrees": ("the router logged 0", dict(drc="flow-drc-two.rpt")),
        "route_metric_missing": ("no count of detailed routing", dict(metrics="flow-route-no-count.json")),
        "wall_garbled": ("not a number", dict(wall="6m12s")),
        "wall_zero": ("not a time", dict(wall="0")),
        "fast_corner_missing": ("no-such-corner/setup.txt is missing", dict(fast=scratch / "no-such-corner")),
    }.items():
        status, found = figures(work, **arguments)
        report(status != 0 and not found and reason in figures.error, f"flow_rejects_{label}",
               f"status {status}, {len(found)} figures, {figures.error!r}")

    # FLOW SCRIPT
    # A stand-in for the flow's Makefile, so that a failed step or a missing corner is seen to fail
    # the script before any timing is read.
    home = scratch / "flow_home"
    home.mkdir()
    shutil.copy(CASES / "flow-fake-make.mk", home / "Makefile")
    for fault, reason in (("make", "make failed"), ("odb", "no 6_final.odb"), ("fast_liberty", "no single fast Liberty"),
                          ("timing", "slow timing session failed")):
        environment = dict(os.environ, FLOW_HOME=str(home), FAKE_FAULT=fault, NUM_CORES="1")
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(scratch / f"run_{fault}")],
                              capture_output=True, text=True, env=environment)
        found = [line for line in done.stdout.splitlines() if FIGURE.match(line)]
        report(done.returncode != 0 and not found and reason in done.stderr, f"flow_script_fails_{fault}",
               f"status {done.returncode}, {len(found)} figures, {done.stderr.strip().splitlines()[-1:]}")

sys.exit(1 if failures else 0)
