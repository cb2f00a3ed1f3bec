import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "tests" / "lane"
MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

failures = 0


def report(passed, name, detail):
    global failures
    failures += not passed
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}")


def run_bench(name, char):
    """Runs the trained lane bench on the stand-in lane with a given CHAR file, and returns (status, figures)."""
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    sections = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"}
    lines = [f".lib {MODELS}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [".option seed=1", ".temp 27", ".param vdd=1.2", ".param vcc=2.5"]
    header.write_text("\n".join(lines) + "\n")
    cells = folder / "cells.spice"
    cells.write_text("* no cells, the stand-in is behavioural\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(folder / "run"),
                       LANE_NETLIST=str(ROOT / "tests/standin/lane.sp"), CHANNELS="tests/standin", LANE_STOP="14e-9",
                       LANE_POWERUP="100e-9", LANE_CHAR=str(char), LANE_DRIVES="tests/cases/lane-drives.tsv",
                       LANE_REGISTER="tests/cases/lane-register.txt")
    done = subprocess.run(["bash", "benches/lane.sh"], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    return done.returncode, figures, done.stderr


WORK.mkdir(parents=True, exist_ok=True)

# TRAINED CODES ON THE STAND-IN
# On the synthetic CHAR file the long channel trains to a long-mode preset and the short one to short mode.
status, figures, errors = run_bench("trained", ROOT / "tests/cases/model-synthetic.char")
ran = status == 0 and figures.get("long_errors") == 0 and figures.get("short_errors") == 0 and figures.get("bits", 0) >= 127
report(ran, "lane_trained_runs", f"status {status}, {figures} {errors[-300:]}")
codes_used = all(name in figures for name in ("long_main_code", "short_main_code", "model_eye_error_pct"))
report(codes_used, "lane_trained_codes", f"long main {figures.get('long_main_code')}, short main {figures.get('short_main_code')}")
# the stand-in's far end is not the model's, so only the presence and sign of the agreement are checked here
report(figures.get("model_eye_error_pct", -1) >= 0, "lane_agreement_printed", f"model_eye_error_pct {figures.get('model_eye_error_pct')}")
short = figures.get("short_short_mode") == 1
report(short and "short_eye_mv" in figures and "energy_short_pj" in figures, "lane_short_mode_figures",
       f"short mode {figures.get('short_short_mode')}, short_eye_mv {figures.get('short_eye_mv')}, energy_short_pj {figures.get('energy_short_pj')}")
# The stand-in draws its tap currents from vcc, so short mode at 10 mA costs less than the long channel's 20 mA.
report(figures.get("energy_short_pj", 99) < figures.get("energy_long_pj", 0), "lane_short_energy_lower",
       f"energy_short_pj {figures.get('energy_short_pj')}, energy_long_pj {figures.get('energy_long_pj')}")

# The stand-in's one lv device holds vdd from gate to the rest, in data and in both power-ups.
lv_cases = [f"lv_{channel}_{case}_v" for channel in ("long", "short") for case in ("data", "powerup_vdd", "powerup_vcc")]
lv_known = all(abs(figures.get(name, 0) - 1.2) < 0.001 for name in lv_cases + ["lv_max_v"]) and figures.get("lv_pairs") == 1
report(lv_known, "lane_lv_stress_known", f"{ {name: figures.get(name) for name in lv_cases + ['lv_max_v', 'lv_pairs']} }")

# the split's total is the energy figure of the same channel
split = abs(figures.get("long_energy_total_pj", -1) - figures.get("energy_long_pj", -2)) < 0.002 and \
    abs(figures.get("short_energy_total_pj", -1) - figures.get("energy_short_pj", -2)) < 0.002 and "short_supply_vcc_driver_ma" in figures
report(split, "lane_supply_split_printed", f"long_energy_total_pj {figures.get('long_energy_total_pj')}, "
       f"energy_long_pj {figures.get('energy_long_pj')}, short_supply_vcc_driver_ma {figures.get('short_supply_vcc_driver_ma')}")

# A CHAR FILE THAT CANNOT BE READ
status, figures, errors = run_bench("garbled", ROOT / "tests/cases/model-garbled.char")
report(status != 0 and not figures, "lane_fails_on_garbled_char", f"status {status}, figures {figures}")

sys.exit(1 if failures else 0)
