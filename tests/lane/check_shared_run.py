import os
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CHAR_CELLS = "ckbuf latch amux predriver tap_dac driver load_trim pad_esd trim_shift rcal bias".split()
DRIVE_CELLS = "onehot_ring sel8 retime".split()

failures = 0


def report(passed, name, detail):
    global failures
    failures += not passed
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}")


# Stand-ins for benches/characterise.sh and benches/drives.sh: each counts its runs in a file,
# sleeps so that a second bench meets the lock, and writes results that name the run. FAKE_FAIL
# makes it fail after writing nothing.
FAKE_CHAR = r'''#!/usr/bin/env bash
set -euo pipefail
[[ -z ${FAKE_FAIL:-} ]] || { echo "characterise: planted failure" >&2; exit 1; }
count=$(( $(cat "$FAKE_COUNT.char" 2>/dev/null || echo 0) + 1 ))
echo $count > "$FAKE_COUNT.char"
sleep 1
mkdir -p "$SIGNOFF_DIR/char"
echo "corner $SIGNOFF_CORNER run $count" > "$SIGNOFF_DIR/char/corner.char"
echo "trim = 30"
'''
FAKE_DRIVES = r'''#!/usr/bin/env bash
set -euo pipefail
count=$(( $(cat "$FAKE_COUNT.drives" 2>/dev/null || echo 0) + 1 ))
echo $count > "$FAKE_COUNT.drives"
sleep 1
mkdir -p "$SIGNOFF_DIR/drives"
echo "table $SIGNOFF_CORNER run $count" > "$SIGNOFF_DIR/drives/drives.tsv"
echo "register_charge_pc = 1.5" > "$SIGNOFF_DIR/drives/register.txt"
echo "r_ohms = 2500" | tee "$SIGNOFF_DIR/drives/figures.txt"
'''


def netlist(cells):
    return "".join(f".subckt {cell} a b\nr1 a b {1000 + index}\n.ends {cell}\n" for index, cell in enumerate(cells))


def setup(work):
    root = work / "root"
    for folder in ("benches", "build/bin", "lane"):
        (root / folder).mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "shared_run.sh", root / "benches")
    (root / "benches" / "characterise.sh").write_text(FAKE_CHAR)
    (root / "benches" / "drives.sh").write_text(FAKE_DRIVES)
    for name in ("build/bin/model", "build/bin/stimulus", "build/bin/drives", "lane/serialiser.sp", "lane/bit_order.tsv",
                 "benches/lane_clocks.tsv"):
        (root / name).write_text(f"{name}\n")
    (work / "header.sp").write_text("* tt\n.param vdd=1.2\n")
    return root


def start(work, root, kind, bench, netlist_name, corner="tt", fail=""):
    folder = work / "build" / "signoff" / "jabrio" / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(work / "header.sp"),
                       SIGNOFF_NETLIST=str(work / netlist_name), SIGNOFF_CORNER=corner, SIGNOFF_VDD="1.2",
                       FAKE_COUNT=str(work / f"count_{corner}"), FAKE_FAIL=fail)
    job = subprocess.Popen(["bash", "benches/shared_run.sh", kind], cwd=root, env=environment, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
    return job, folder


def finish(job, result="char/corner.char"):
    output, _ = job[0].communicate(timeout=60)
    path = job[1] / result
    return job[0].returncode, path.read_text() if path.exists() else "", output


def runs(work, corner, kind):
    path = work / f"count_{corner}.{kind}"
    return path.read_text().strip() if path.exists() else "0"


with tempfile.TemporaryDirectory() as temporary:
    work = Path(temporary)
    root = setup(work)

    # TWO BENCHES AT ONE CORNER: ONE RUN, ONE FILE
    # The model netlist holds the same subcircuits as the lane's, in reverse order and without the
    # lane's front end.
    (work / "lane.sp").write_text(netlist(DRIVE_CELLS + CHAR_CELLS))
    (work / "model.sp").write_text("".join(
        f".subckt {cell} a b\nr1 a b {1003 + CHAR_CELLS.index(cell)}\n.ends {cell}\n" for cell in reversed(CHAR_CELLS)))
    lane = start(work, root, "characterise", "lane", "lane.sp")
    model = start(work, root, "characterise", "model", "model.sp")
    (lane_status, lane_char, lane_log), (model_status, model_char, model_log) = finish(lane), finish(model)
    report(lane_status == 0 and model_status == 0 and runs(work, "tt", "char") == "1"
           and lane_char == model_char == "corner tt run 1\n" and "trim = 30" in lane_log and "trim = 30" in model_log,
           "shared_run_one_characterisation",
           f"statuses {lane_status} {model_status}, {runs(work, 'tt', 'char')} run(s), files {lane_char!r} {model_char!r}")

    # ANOTHER CORNER IS ANOTHER RUN
    other = finish(start(work, root, "characterise", "lane", "lane.sp", corner="ss"))
    report(other[0] == 0 and other[1] == "corner ss run 1\n", "shared_run_per_corner", f"status {other[0]}, file {other[1]!r}")

    # A CHANGED CELL IS ANOTHER RUN
    (work / "changed.sp").write_text((work / "lane.sp").read_text().replace("r1 a b 1005", "r1 a b 9999"))
    changed = finish(start(work, root, "characterise", "lane_changed", "changed.sp"))
    report(changed[0] == 0 and runs(work, "tt", "char") == "2" and changed[1] == "corner tt run 2\n", "shared_run_changed_cell",
           f"status {changed[0]}, {runs(work, 'tt', 'char')} runs, file {changed[1]!r}")

    # A NETLIST WITHOUT A SIMULATED CELL FAILS
    (work / "short.sp").write_text(netlist(CHAR_CELLS[:-1]))
    missing = finish(start(work, root, "characterise", "lane_missing", "short.sp"))
    report(missing[0] != 0 and missing[1] == "", "shared_run_missing_cell", f"status {missing[0]}")

    # A FAILED RUN FILES NOTHING, AND THE NEXT BENCH MAKES THE RUN ITSELF
    (work / "ff.sp").write_text(netlist(CHAR_CELLS))
    failed = finish(start(work, root, "characterise", "lane", "ff.sp", corner="ff", fail="1"))
    again = finish(start(work, root, "characterise", "model", "ff.sp", corner="ff"))
    report(failed[0] != 0 and failed[1] == "" and again[0] == 0 and again[1] == "corner ff run 1\n", "shared_run_failure_not_filed",
           f"statuses {failed[0]} {again[0]}, file {again[1]!r}")

    # THE DRIVE RUN: THREE BENCHES, ONE RUN, EVERY RESULT FILE COPIED
    # The phase bench's netlist holds the front end's cells in reverse order and a cell of its own.
    (work / "phase.sp").write_text("".join(f".subckt {cell} a b\nr1 a b {1000 + DRIVE_CELLS.index(cell)}\n.ends {cell}\n"
                                           for cell in reversed(DRIVE_CELLS)) + ".subckt cmos2cml a b\nr1 a b 7\n.ends cmos2cml\n")
    jobs = [start(work, root, "drives", bench, name) for bench, name in
            (("lane", "lane.sp"), ("lane_fixed", "lane.sp"), ("phase_cmos", "phase.sp"))]
    done = [finish(job, "drives/drives.tsv") for job in jobs]
    registers = [(job[1] / "drives" / "register.txt").read_text() if (job[1] / "drives" / "register.txt").exists() else ""
                 for job in jobs]
    report(all(status == 0 and table == "table tt run 1\n" and "r_ohms = 2500" in log for status, table, log in done)
           and runs(work, "tt", "drives") == "1" and registers == ["register_charge_pc = 1.5\n"] * 3, "shared_run_drives",
           f"statuses {[d[0] for d in done]}, {runs(work, 'tt', 'drives')} run(s), tables {[d[1] for d in done]}")

    # AN UNKNOWN KIND FAILS
    unknown = finish(start(work, root, "nothing", "lane", "lane.sp"))
    report(unknown[0] != 0, "shared_run_unknown_kind", f"status {unknown[0]}")

raise SystemExit(1 if failures else 0)
