import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^(\w+) = (\S+)$")

failures = 0


def report(passed, name, detail):
    global failures
    failures += not passed
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}")


# The phase benches' scan control around a synthetic eye in mV of the offset in ps, on a circuit
# of one resistor. Returns the generator's status, the scan points and the margin tool's figures.
def scan(step, limit, eye, folder):
    script = f"""
fail() {{ echo "$*" >&2; exit 1; }}
source <(sed -n '/^scan_control()/,/^}}/p' "{ROOT}/benches/phase_common.sh")
control=$(scan_control {step} {limit} 200 10p "  let eye = {eye}") || exit 1
printf 'scan control\\n.param shift=0\\nv1 a 0 1\\nr1 a 0 1k\\n%s\\n' "$control"
"""
    made = subprocess.run(["bash", "-c", script], capture_output=True, text=True)
    if made.returncode != 0:
        return made.returncode, [], {}
    deck = folder / "deck.sp"
    deck.write_text(made.stdout)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    points = [(float(fields[1]), float(fields[2])) for fields in (line.split() for line in run.stdout.splitlines())
              if len(fields) == 3 and fields[0] == "scan"]
    table = folder / "scan.tsv"
    table.write_text("".join(f"{offset} {value}\n" for offset, value in points))
    measured = subprocess.run([str(ROOT / "build/bin/margin"), "--scan", str(table), "--criterion", "200"],
                              capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, measured.stdout.splitlines()) if match}
    return run.returncode, points, figures


# The same through run_scan, which runs each side in its own ngspice process and joins them.
# Returns the bench's status, the joined scan points and the figures it printed.
def split_scan(step, limit, eye, folder, deck_text=None):
    run = folder / "split"
    run.mkdir(exist_ok=True)
    for old in run.glob("*"):
        old.unlink()
    script = f"""
bench=check_scan
bin="{ROOT}/build/bin"
SIGNOFF_DIR="{run}"
fail() {{ echo "$*" >&2; exit 1; }}
source <(sed -n '/^run_scan()/,/^}}/p; /^scan_control()/,/^}}/p' "{ROOT}/benches/phase_common.sh")
if [[ -n "{'given' if deck_text else ''}" ]]; then
    cat "{folder / 'given.sp'}" > "$SIGNOFF_DIR/deck.sp"
else
    control=$(scan_control {step} {limit} 200 10p "  let eye = {eye}") || exit 1
    printf 'scan control\\n.param shift=0\\nv1 a 0 1\\nr1 a 0 1k\\n%s\\n' "$control" > "$SIGNOFF_DIR/deck.sp"
fi
run_scan "$SIGNOFF_DIR/deck.sp" 200
"""
    if deck_text:
        (folder / "given.sp").write_text(deck_text)
    done = subprocess.run(["bash", "-c", script], capture_output=True, text=True)
    table = run / "scan.tsv"
    points = [tuple(map(float, line.split())) for line in table.read_text().splitlines()] if table.exists() else []
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    return done.returncode, points, figures


def near(figures, name, wanted, tolerance=0.05):
    return name in figures and abs(figures[name] - wanted) <= tolerance


# A tent from 500 mV falling 5 mV/ps late and 2.5 mV/ps early crosses 200 mV 60 ps late and 120 ps
# early. A full scan of 20 ps steps out to 200 ps would take 17 points.
TENT = "500 - 5*offset*(offset gt 0) + 2.5*offset*(offset lt 0)"
MIRROR = "500 + 5*offset*(offset lt 0) - 2.5*offset*(offset gt 0)"

with tempfile.TemporaryDirectory() as work:
    folder = Path(work)

    # KNOWN ANSWERS, BOTH ORDERS
    status, points, figures = scan(20, 200, TENT, folder)
    report(status == 0 and near(figures, "early_margin_ps", 120) and near(figures, "late_margin_ps", 60)
           and len(points) <= 11, "scan_tent", f"status {status}, {len(points)} points, {figures}")
    status, points, figures = scan(20, 200, MIRROR, folder)
    report(status == 0 and near(figures, "early_margin_ps", 60) and near(figures, "late_margin_ps", 120)
           and len(points) <= 11, "scan_mirror", f"status {status}, {len(points)} points, {figures}")

    # A SIDE THAT PASSES TO THE LIMIT TAKES ONE POINT
    status, points, figures = scan(20, 100, TENT, folder)
    report(status == 0 and near(figures, "early_margin_ps", 100) and near(figures, "late_margin_ps", 60)
           and sum(offset < 0 for offset, _ in points) == 1, "scan_open_side",
           f"status {status}, {points}, {figures}")

    # TABLE PHASE BELOW THE CRITERION: ONE STEP EACH SIDE
    status, points, figures = scan(20, 100, "150", folder)
    report(status == 0 and sorted(offset for offset, _ in points) == [-20, 0, 20]
           and figures.get("early_margin_ps") == 0 and figures.get("late_margin_ps") == 0,
           "scan_centre_fails", f"status {status}, {points}, {figures}")

    # A LIMIT THAT IS NO WHOLE NUMBER OF STEPS IS REFUSED
    status, points, figures = scan(30, 100, TENT, folder)
    report(status != 0 and not points, "scan_rejects_ragged_limit", f"status {status}, {points}")

    # THE SIDES SIDE BY SIDE GIVE THE SAME MARGINS, BOTH ORDERS
    for name, eye, early, late in (("tent", TENT, 120, 60), ("mirror", MIRROR, 60, 120)):
        status, points, figures = split_scan(20, 200, eye, folder)
        centre = [offset for offset, _ in points if offset == 0]
        report(status == 0 and near(figures, "early_margin_ps", early) and near(figures, "late_margin_ps", late)
               and len(centre) == 1 and "cpu_s" in figures, f"split_scan_{name}", f"status {status}, {points}, {figures}")

    # TABLE PHASE BELOW THE CRITERION, SIDE BY SIDE: ONE STEP EACH SIDE
    status, points, figures = split_scan(20, 100, "150", folder)
    report(status == 0 and sorted(offset for offset, _ in points) == [-20, 0, 20]
           and figures.get("early_margin_ps") == 0 and figures.get("late_margin_ps") == 0,
           "split_scan_centre_fails", f"status {status}, {points}, {figures}")

    # SIDES THAT DISAGREE AT THE TABLE PHASE FAIL
    status, points, figures = split_scan(20, 200, TENT + " + 10*(first_side gt 0)", folder)
    report(status != 0 and not figures, "split_scan_rejects_disagreeing_sides", f"status {status}, {figures}")

    # A DECK WITHOUT A TWO-SIDED SCAN FAILS
    status, points, figures = split_scan(20, 200, TENT, folder, deck_text="scan\nv1 a 0 1\nr1 a 0 1k\n.end\n")
    report(status != 0 and not figures, "split_scan_rejects_one_sided_deck", f"status {status}, {figures}")
sys.exit(1 if failures else 0)
