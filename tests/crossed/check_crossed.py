import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "crossed.sh"
CORNERS = ["ss_cold", "ff_hot_low", "ss_fast_passives", "ff_slow_passives"]
MARKER = "<!-- Written by tools/crossed.sh from here on. -->"
ABOUT = {"latch_swing": "single-ended swing of an 8 GHz latch",
         "latch_saturation": "largest HBT base-collector forward voltage in the latch bench"}

failures = 0


def report(passed, name, detail=""):
    global failures
    failures += not passed
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}")


# STAND-IN RUNS
def standin(fail_corner=None):
    runs, corner = {}, None
    for line in (CASES / "crossed-rerun.txt").read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        kind, name, *rest = line.split()
        if kind == "corner":
            corner = name
            runs[corner] = {"exit": int(rest[0]), "seconds": rest[1], "figures": [], "rows": []}
        elif kind == "figure":
            runs[corner]["figures"].append((name, rest[0]))
        else:
            runs[corner]["rows"].append((name, rest[0], " ".join(rest[1:])))
    if fail_corner:
        runs[fail_corner].update(exit=1, figures=[], rows=[])
    return runs


def write_folder(folder, corner, run):
    """Leaves what signoff sim leaves of the latch bench at one corner, the status aside."""
    log = folder / "spec" / "latch" / corner / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("Circuit: latch bench\nNote: Starting dynamic gmin stepping\n"
                   + "".join(f"{name} = {value}\n" for name, value in run["figures"])
                   + "swing_mv = failed\n")
    if not run["rows"]:
        return
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        + "".join(f"{name},{corner},{value},,schematic\n" for name, value, _ in run["rows"]))
    (folder / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        + "".join(f"| {ABOUT[name]} | x | {value} | x | {corner} | {value} | {value} | {verdict} |\n"
                  for name, value, verdict in run["rows"]))


def run_folder(place, fail_corner=None):
    out = place / "out"
    for corner, run in standin(fail_corner).items():
        write_folder(out / f"latch.{corner}", corner, run)
        (out / f"latch.{corner}.status").write_text(f"latch {corner} {run['exit']} {run['seconds']}\n")
    return out


def write_report(config, out, document, *rerun):
    return subprocess.run(["bash", str(SCRIPT), "--report", str(config), str(out), str(document),
                           "`test command`", "test commit", *rerun],
                          capture_output=True, text=True, timeout=60)


def sections(text):
    found, title = {}, "head"
    found[title] = []
    for line in text.splitlines():
        if line.startswith("## "):
            title = line[3:]
            found[title] = []
        elif line:
            found[title].append(line)
    return found


def lines_of(text, first_cell):
    return [line for line in text.splitlines() if line.startswith(f"| {first_cell} |")]


# EXPECTED LATCH LINES AFTER THE RERUN
def latch_lines(run, failed=False):
    middle = "failed" if failed else None
    return {
        "latch_swing": f"| latch_swing | 260 to 300 mV | 258.3, missed on the schematic | "
                       f"{middle or '279.1, met on the schematic'} | 271.8, met on the schematic | "
                       f"287.5, met on the schematic | {run} |",
        "latch_saturation": f"| latch_saturation | at most 0.3 V | 0.2761, met on the schematic | "
                            f"{middle or '0.2914, met on the schematic'} | 0.2857, met on the schematic | "
                            f"not judged | {run} |",
        "swing_mv": f"| swing_mv | 258.3 | {middle or '279.1'} | 271.8 | 287.5 |",
        "vbc_max_v": f"| vbc_max_v | 0.2761 | {middle or '0.2914'} | 0.2857 | 0.3012 |",
        "delay_ps": f"| delay_ps | 19.92 | {middle or '15.04'} | 18.21 | 16.33 |",
        "tail_ma": f"| tail_ma | none | {middle or 'none'} | 1.352 | none |",
        "latch": f"| latch | 131 s, exit 1 | 163 s{', exit 1' if failed else ''} | 148 s | 120 s | {run} |",
    }


def kept_intact(old, new, name):
    old_parts, new_parts = sections(old), sections(new)
    problems = []
    if old.split(MARKER)[0] != new.split(MARKER)[0]:
        problems.append("text ahead of the marker")
    for bench in ["sel8", "mux2", "amux", "onehot_ring", "driver_block", "bias", "pad", "ft",
                  "phase_cmos", "phase_4g", "phase_latch", "phase_amux"]:
        if old_parts[bench] != new_parts.get(bench):
            problems.append(f"section {bench}")
        if lines_of(old, bench) != lines_of(new, bench):
            problems.append(f"CPU line of {bench}")
    for row in ["selector_errors", "mux2_eye_4g", "ft_peak_found", "pad_capacitance", "phase_retime_early"]:
        if lines_of(old, row) != lines_of(new, row):
            problems.append(f"row {row}")
    for run in ["1", "2", "3", "5"]:
        if lines_of(old, run) != lines_of(new, run):
            problems.append(f"run {run}")
    report(not problems, name, "changed: " + ", ".join(problems) if problems else "")


def expect_latch(text, run, failed, name):
    expected = latch_lines(run, failed)
    wrong = [key for key, line in expected.items() if line not in text.splitlines()]
    report(not wrong, name, "wrong: " + ", ".join(wrong) if wrong else "")


def main():
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        config = CASES / "crossed-config.toml"
        original = (CASES / "crossed-report.md").read_text()

        # RERUN OF ONE BENCH
        place = scratch / "rerun"
        place.mkdir()
        out = run_folder(place)
        document = place / "crossed.md"
        document.write_text(original)
        result = write_report(config, out, document, "latch")
        text = document.read_text()
        report(result.returncode == 1, "crossed_rerun_exit", f"exit {result.returncode}: {result.stdout.strip()}")
        expect_latch(text, "6", False, "crossed_rerun_new_figures")
        report("Run 6." in sections(text)["latch"], "crossed_rerun_section_run")
        runs = sections(text)["Runs"]
        report("| 6 | `test command` | test commit | latch |" in runs
               and "| 4 | `bash tools/crossed.sh latch mux2` | fourth made-up run | mux2 |" in runs,
               "crossed_rerun_run_table", " / ".join(runs[2:]))
        kept_intact(original, text, "crossed_rerun_keeps_the_rest")
        misses = sections(text)["Misses"]
        report(misses == ["- selector_errors at ss_fast_passives: 1 bits, missed on the schematic (run 1)",
                          "- latch_swing at ss_cold: 258.3 mV, missed on the schematic (run 6)",
                          "- ft_peak_found at ff_hot_low: failed (run 3)",
                          "- phase_retime_early at ss_cold: 54 ps, missed on the schematic (run 5)",
                          "- phase_retime_early at ss_fast_passives: no figure ps, not measured (run 5)"],
               "crossed_rerun_misses", " / ".join(misses))

        # A SECOND RERUN DROPS THE FIRST
        result = write_report(config, out, document, "latch")
        runs = sections(document.read_text())["Runs"]
        report(result.returncode == 1 and not any(line.startswith("| 6 |") for line in runs)
               and "| 7 | `test command` | test commit | latch |" in runs,
               "crossed_second_rerun", " / ".join(runs[2:]))
        expect_latch(document.read_text(), "7", False, "crossed_second_rerun_figures")

        # NOTHING RERUN
        document.write_text(original)
        empty = scratch / "empty"
        empty.mkdir()
        result = write_report(config, empty, document)
        report(result.returncode == 1 and document.read_text() == original, "crossed_nothing_rerun",
               result.stdout.strip())

        committed = scratch / "committed.md"
        shutil.copy(ROOT / "doc" / "crossed.md", committed)
        result = write_report(ROOT / "benches" / "crossed.toml", empty, committed)
        report(result.returncode in (0, 1) and committed.read_text() == (ROOT / "doc" / "crossed.md").read_text(),
               "crossed_committed_record_kept", result.stdout.strip())

        # A RERUN THAT FAILS AT ONE CROSSING
        place = scratch / "failed"
        place.mkdir()
        out = run_folder(place, fail_corner="ff_hot_low")
        document = place / "crossed.md"
        document.write_text(original)
        result = write_report(config, out, document, "latch")
        text = document.read_text()
        report(result.returncode == 1, "crossed_failed_exit", f"exit {result.returncode}")
        expect_latch(text, "6", True, "crossed_failed_written")
        report("Run 6, failed at ff_hot_low." in sections(text)["latch"]
               and "- latch_swing at ff_hot_low: failed (run 6)" in sections(text)["Misses"]
               and "- latch_saturation at ff_hot_low: failed (run 6)" in sections(text)["Misses"],
               "crossed_failed_named")
        kept_intact(original, text, "crossed_failed_keeps_the_rest")

        # MISSING OR GARBLED INPUTS
        def spoil_status_missing(out, document, config):
            (out / "latch.ff_hot_low.status").unlink()

        def spoil_status_garbled(out, document, config):
            (out / "latch.ff_hot_low.status").write_text("latch ff_hot_low 0\n")

        def spoil_status_swapped(out, document, config):
            (out / "latch.ff_hot_low.status").write_text("latch ss_cold 0 162.7\n")

        def spoil_values_garbled(out, document, config):
            path = out / "latch.ss_cold" / "spec" / "values.csv"
            path.write_text(path.read_text().replace("258.3", "25 8.3"))

        def spoil_values_missing(out, document, config):
            (out / "latch.ff_hot_low" / "spec" / "values.csv").unlink()

        def spoil_table_garbled(out, document, config):
            path = out / "latch.ss_cold" / "spec" / "table.md"
            path.write_text(path.read_text().replace(" | x | 258.3 |", " 258.3 |"))

        def spoil_figure_cell(out, document, config):
            document.write_text(original.replace("| eye_mv | 376.9 |", "| eye_mv | 37 6.9 |"))

        def spoil_row_cell(out, document, config):
            document.write_text(original.replace("143.3, met on the schematic", "143.3 met on the schematic"))

        def spoil_section_missing(out, document, config):
            start, end = original.index("## bias\n"), original.index("## pad\n")
            document.write_text(original[:start] + original[end:])

        def spoil_row_missing(out, document, config):
            document.write_text("".join(line for line in original.splitlines(keepends=True)
                                        if not line.startswith("| pad_capacitance |")))

        def spoil_run_unknown(out, document, config):
            document.write_text(original.replace("## amux\n\nRun 3.", "## amux\n\nRun 9."))

        def spoil_cpu_run(out, document, config):
            document.write_text(original.replace("| 67 s | 86 s | 68 s | 65 s | 3 |", "| 67 s | 86 s | 68 s | 65 s | 1 |"))

        def spoil_cpu_row_short(out, document, config):
            document.write_text(original.replace("| 67 s | 86 s | 68 s | 65 s | 3 |", "| 67 s | 86 s | 68 s | 3 |"))

        def spoil_marker(out, document, config):
            document.write_text(original.replace(MARKER, ""))

        def spoil_report_missing(out, document, config):
            document.unlink()

        def spoil_config_missing(out, document, config):
            config.unlink()

        def spoil_config_garbled(out, document, config):
            config.write_text(config.read_text().replace('max = 0.3', 'max = 0.3 V'))

        spoilers = [spoil_status_missing, spoil_status_garbled, spoil_status_swapped, spoil_values_garbled,
                    spoil_values_missing, spoil_table_garbled, spoil_figure_cell, spoil_row_cell,
                    spoil_section_missing, spoil_row_missing, spoil_run_unknown, spoil_cpu_run,
                    spoil_cpu_row_short, spoil_marker, spoil_report_missing, spoil_config_missing,
                    spoil_config_garbled]
        for spoil in spoilers:
            place = scratch / spoil.__name__
            place.mkdir()
            out = run_folder(place)
            document, own_config = place / "crossed.md", place / "crossed.toml"
            document.write_text(original)
            shutil.copy(config, own_config)
            spoil(out, document, own_config)
            before = document.read_text() if document.exists() else None
            result = write_report(own_config, out, document, "latch")
            after = document.read_text() if document.exists() else None
            report(result.returncode == 2 and after == before, f"crossed_{spoil.__name__}",
                   f"exit {result.returncode}: {result.stdout.strip()}")

        result = write_report(config, run_folder(scratch / "unknown"), scratch / "unknown.md", "latches")
        report(result.returncode == 2, "crossed_unknown_bench", result.stdout.strip())

        # WHOLE SCRIPT WITH STAND-INS FOR SIGNOFF AND GIT
        # A copy of the project's skeleton, so the script's own paths point into the scratch folder.
        tree = scratch / "tree"
        for folder in ["tools", "benches", "doc", "bin"]:
            (tree / folder).mkdir(parents=True)
        shutil.copy(SCRIPT, tree / "tools" / "crossed.sh")
        shutil.copy(config, tree / "benches" / "crossed.toml")
        (tree / "doc" / "crossed.md").write_text(original)
        (tree / "bin" / "signoff").write_text(
            "#!/usr/bin/env python3\n"
            "import sys\nfrom pathlib import Path\n"
            f"sys.path.insert(0, {str(Path(__file__).parent)!r})\n"
            "import check_crossed as check\n"
            "if sys.argv[1] == 'validate':\n    sys.exit(0)\n"
            "bench, corner = sys.argv[3], sys.argv[sys.argv.index('--corner') + 1]\n"
            "folder = Path(sys.argv[sys.argv.index('--out') + 1])\n"
            "if bench != 'latch':\n    sys.exit(9)\n"
            "run = check.standin()[corner]\n"
            "check.write_folder(folder, corner, run)\n"
            "sys.exit(run['exit'])\n")
        (tree / "bin" / "git").write_text(
            "#!/usr/bin/env bash\n"
            "case $1 in\n    rev-parse) echo abc1234 ;;\n    status) echo ' M doc/crossed.md' ;;\n"
            "    *) exit 1 ;;\nesac\n")
        for tool in ["signoff", "git"]:
            (tree / "bin" / tool).chmod(0o755)
        environment = dict(os.environ, PATH=f"{tree / 'bin'}:{os.environ['PATH']}", CROSSED_JOBS="1")
        result = subprocess.run(["bash", str(tree / "tools" / "crossed.sh"), "latch"], capture_output=True,
                                text=True, timeout=120, env=environment)
        text = (tree / "doc" / "crossed.md").read_text()
        runs = sections(text)["Runs"]
        report(result.returncode == 1 and any(re.fullmatch(
            r"\| 6 \| `CROSSED_JOBS=1 bash tools/crossed.sh latch` \| run on abc1234 with local changes, "
            r"20[0-9]{2}-[0-9]{2}-[0-9]{2} \| latch \|", line) for line in runs),
            "crossed_script_names_run", f"exit {result.returncode}: " + " / ".join(runs[2:]))
        expected = latch_lines("6")
        wrong = [key for key, line in expected.items() if key != "latch" and line not in text.splitlines()]
        cpu = lines_of(text, "latch")
        report(not wrong and len(cpu) == 1 and re.fullmatch(
            r"\| latch \| [0-9]+ s, exit 1 \| [0-9]+ s \| [0-9]+ s \| [0-9]+ s \| 6 \|", cpu[0]) is not None,
            "crossed_script_figures", "wrong: " + ", ".join(wrong) + " " + " ".join(cpu))
        kept_intact(original, text, "crossed_script_keeps_the_rest")



if __name__ == "__main__":
    main()
    sys.exit(1 if failures else 0)
