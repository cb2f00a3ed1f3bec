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
sys.exit(1 if failures else 0)
