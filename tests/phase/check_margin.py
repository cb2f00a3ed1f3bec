import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

failures = 0


def report(passed, name, detail):
    global failures
    failures += not passed
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}")


def margin(case, criterion="200"):
    command = [str(ROOT / "build/bin/margin"), "--scan", str(CASES / case), "--criterion", criterion]
    done = subprocess.run(command, capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    return done.returncode, figures


def near(figures, name, wanted, tolerance=0.05):
    return name in figures and abs(figures[name] - wanted) <= tolerance


# KNOWN ANSWERS, BOTH ORDERS
status, figures = margin("phase-scan-tent.tsv")
report(status == 0 and near(figures, "early_margin_ps", 120) and near(figures, "late_margin_ps", 60),
       "margin_tent", f"status {status}, {figures}, wanted early 120 and late 60")
status, figures = margin("phase-scan-mirror.tsv")
report(status == 0 and near(figures, "early_margin_ps", 60) and near(figures, "late_margin_ps", 120),
       "margin_mirror", f"status {status}, {figures}, wanted early 60 and late 120")

# CRITERION MOVES THE CROSSING
status, figures = margin("phase-scan-tent.tsv", "400")
report(status == 0 and near(figures, "early_margin_ps", 40) and near(figures, "late_margin_ps", 20),
       "margin_criterion", f"status {status}, {figures}, wanted early 40 and late 20 at 400 mV")

# SCAN THAT NEVER FAILS ON ONE SIDE
status, figures = margin("phase-scan-open.tsv")
report(status == 0 and near(figures, "early_margin_ps", 25) and near(figures, "late_margin_ps", 50),
       "margin_open_side", f"status {status}, {figures}, wanted early 25 and late at the 50 ps end")

# TABLE PHASE BELOW THE CRITERION
status, figures = margin("phase-scan-centre-fails.tsv")
report(status == 0 and figures.get("early_margin_ps") == 0 and figures.get("late_margin_ps") == 0
       and near(figures, "table_eye_mv", 150), "margin_centre_fails", f"status {status}, {figures}")

# INPUTS THAT MUST FAIL
for case in ("phase-scan-garbled.tsv", "phase-scan-no-centre.tsv", "phase-scan-duplicate.tsv",
             "phase-scan-one-sided.tsv", "phase-scan-missing.tsv"):
    status, figures = margin(case)
    report(status != 0 and not figures, f"margin_rejects_{case[11:-4].replace('-', '_')}", f"status {status}, {figures}")
status, figures = margin("phase-scan-tent.tsv", "-10")
report(status != 0 and not figures, "margin_rejects_negative_criterion", f"status {status}, {figures}")

sys.exit(1 if failures else 0)
