import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PDK_ROOT = os.environ.get("PDK_ROOT")
if not PDK_ROOT:
    sys.exit("check_retime: PDK_ROOT is not set, and the bench needs the kit's standard cells from it")

failures = 0


def report(passed, name, detail):
    global failures
    failures += not passed
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}")


# A stand-in for ngspice that answers the CMOS phase bench without simulating. The power-up leaves
# a state file. A scan deck gets a tent of eye against offset, crossing 200 mV 120 ps early and
# 60 ps late, when only ck2 and ck4 move, and its mirror when the flip-flops' clock moves with them.
# Anything else, or FAKE_GARBLE naming the deck's kind, gives an unreadable eye. With FAKE_KLU_FAILS
# set, a scan deck that asks for KLU stops as a failed run does.
FAKE = r'''#!/usr/bin/env python3
import os, re, sys
from pathlib import Path
deck = Path(sys.argv[-1])
if deck.name == "powerup.sp":
    Path("state.ic").write_text(".ic v(vdd)=1.2\n")
    print("nbias_end 0.5")
    sys.exit(0)
text = deck.read_text()
if os.environ.get("FAKE_KLU_FAILS") and re.search(r"^\.option klu$", text, re.M):
    print("doAnalyses: out of memory\ntran simulation(s) aborted")
    sys.exit(1)
body = Path(re.search(r'^\.include "(.*body\.sp)"', text, re.M)[1]).read_text()
def line(name):
    return next(row for row in body.splitlines() if row.startswith(name + " "))
cml_moved = all("shift*1p" in line(name) for name in ("vck2p", "vck2n", "vck4p", "vck4n"))
ring_moved = "shift" in line("vck2c")
retime_moved = "shift" in line("vck2r")
kind = "retime" if retime_moved else "cmos"
if cml_moved and not ring_moved and os.environ.get("FAKE_GARBLE") != kind:
    slope_early, slope_late = (2.5, 5) if kind == "cmos" else (5, 2.5)
    for offset in range(-150, 151, 50):
        eye = 500 + slope_early * offset if offset < 0 else 500 - slope_late * offset
        print(f"scan {offset} {eye}")
else:
    print("scan 0 garbled")
'''


def bench(folder, garble="", klu_fails=""):
    fake = folder / "bin"
    fake.mkdir(exist_ok=True)
    (fake / "ngspice").write_text(FAKE)
    (fake / "ngspice").chmod(0o755)
    run = folder / f"run{garble}{klu_fails}"
    run.mkdir()
    environment = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", SIGNOFF_DIR=str(run),
                       SIGNOFF_HEADER=str(folder / "header.sp"), SIGNOFF_NETLIST=str(folder / "netlist.sp"),
                       PDK_ROOT=PDK_ROOT, FAKE_GARBLE=garble, FAKE_KLU_FAILS=klu_fails,
                       PHASE_DRIVES=str(ROOT / "tests/cases/lane-drives.tsv"))
    done = subprocess.run(["bash", "benches/phase_cmos.sh"], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    return done.returncode, figures, done.stderr.strip().splitlines()[-1:] if done.stderr else [], run


def near(figures, name, wanted, tolerance=0.05):
    return name in figures and abs(figures[name] - wanted) <= tolerance


with tempfile.TemporaryDirectory() as work:
    folder = Path(work)

    # EACH SCAN'S FIGURES UNDER ITS OWN NAMES, UNEQUAL BOTH WAYS
    status, figures, error, plain = bench(folder)
    report(status == 0 and near(figures, "early_margin_ps", 120) and near(figures, "late_margin_ps", 60)
           and near(figures, "retime_early_margin_ps", 60) and near(figures, "retime_late_margin_ps", 120),
           "phase_cmos_two_scans", f"status {status}, {figures}, {error}")

    # AN UNREADABLE SCAN OF EITHER KIND FAILS THE BENCH
    for kind in ("retime", "cmos"):
        status, figures, error, run = bench(folder, kind)
        report(status != 0, f"phase_cmos_garbled_{kind}_scan", f"status {status}, {figures}, {error}")

    # KLU FIRST, THE DEFAULT SOLVER WHERE KLU FAILS
    klu_first = all("\n.option klu\n" in (plain / deck).read_text() for deck in ("deck.sp", "retime/deck.sp"))
    status, figures, error, run = bench(folder, klu_fails="klu")
    kept = all((run / log).is_file() for log in ("run.klu_failed.log", "retime/run.klu_failed.log"))
    report(klu_first and status == 0 and kept and near(figures, "early_margin_ps", 120)
           and near(figures, "retime_late_margin_ps", 120), "phase_scan_klu_fallback",
           f"KLU first {klu_first}, status {status}, failed logs kept {kept}, {figures}, {error}")
sys.exit(1 if failures else 0)
