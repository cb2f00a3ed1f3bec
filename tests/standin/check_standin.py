import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "tests" / "standin"
MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

failures = 0


def report(passed, name, detail):
    global failures
    failures += not passed
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}")


def run_bench(name, lane, stop="14e-9", extra=None):
    """Runs the bench on a stand-in lane and the lumped channels, and returns (status, figures, output)."""
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    sections = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"}
    lines = [f".lib {MODELS}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib", ".option seed=1", ".temp 27", ".param vdd=1.2", ".param vcc=2.5"]
    header.write_text("\n".join(lines) + "\n")
    cells = folder / "cells.spice"
    cells.write_text("* no cells, the stand-in is behavioural\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(folder / "run"),
                       LANE_NETLIST=str(lane), CHANNELS="tests/standin", LANE_STOP=stop,
                       LANE_DRIVES="tests/cases/lane-drives.tsv", LANE_REGISTER="tests/cases/lane-register.txt",
                       LANE_POWERUP="100e-9", **(extra or {}))
    done = subprocess.run(["bash", "benches/lane_fixed.sh"], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    return done.returncode, figures, done.stdout + done.stderr


def generate(out, program="build/bin/standin"):
    command = [str(program), "--order", "lane/bit_order.tsv", "--out", str(out)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True).returncode


def build_patched(patch):
    """Builds the stand-in generator from a patched copy of src/, and returns (program, detail)."""
    folder = WORK / "patched"
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT / "src", folder / "src")
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    if applied.returncode != 0:
        return None, f"patch did not apply: {applied.stdout.strip()} {applied.stderr.strip()}"
    program = folder / "standin"
    sources = [f"src/{name}.cpp" for name in ("standin", "tables", "options")]
    command = [os.environ.get("CXX", "g++"), "-std=c++17", "-O2", *sources, "-o", str(program)]
    built = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if built.returncode != 0:
        return None, f"patched copy did not build: {built.stderr.strip()[-300:]}"
    return program, "built"


WORK.mkdir(parents=True, exist_ok=True)

# STAND-IN MATCHES ITS GENERATOR
fresh = WORK / "lane.sp"
same = generate(fresh) == 0 and fresh.read_text() == (ROOT / "tests/standin/lane.sp").read_text()
report(same, "standin_current", "tests/standin/lane.sp equals a fresh build/bin/standin output")

# CLEAN STAND-IN
status, figures, output = run_bench("clean", ROOT / "tests/standin/lane.sp")
clean = status == 0 and figures.get("long_errors") == 0 and figures.get("short_errors") == 0 and figures.get("bits", 0) >= 100
report(clean, "standin_clean", f"status {status}, {figures}")
# The stand-in draws 20 mA of tap current from vcc and 1 mA from vdd, 3.2 pJ a bit, and the register
# file adds 3.2 pC a 4 ns frame at 1.2 V, 0.8 mA and 0.06 pJ a bit.
report(status == 0 and abs(figures.get("energy_pj", 0) - 3.26) < 0.01, "standin_energy", f"energy_pj {figures.get('energy_pj')}")
# Its loads sit in the driver group and its 1 mA of vdd in the serialiser, so those two carry it all.
expected = {"supply_vcc_driver_ma": 20, "supply_vdd_serialiser_ma": 1, "supply_vcc_streams_ma": 0, "energy_driver_pj": 3.125,
            "supply_vdd_register_ma": 0.8, "energy_register_pj": 0.06, "energy_total_pj": 3.26}
split = {f"{channel}_{name}": figures.get(f"{channel}_{name}") for channel in ("long", "short") for name in expected}
split_right = all(value is not None and abs(value - expected[name.split("_", 1)[1]]) < 0.01 for name, value in split.items())
report(status == 0 and split_right, "standin_supply_split", f"{split}")

# PLANTED ORDER SWAP
# The swap is a patch on a copy of the generator's source, so the product carries no switch for it.
program, detail = build_patched(ROOT / "tests/cases/standin-swap.patch")
swapped = WORK / "lane_swapped.sp"
swapped.unlink(missing_ok=True)
if program is None or generate(swapped, program) != 0:
    report(False, "standin_swap_caught", detail if program is None else "the patched generator failed")
else:
    marked = "deliberate test bug" in swapped.read_text().splitlines()[0]
    status, figures, output = run_bench("swapped", swapped)
    caught = marked and status == 0 and figures.get("long_errors", 0) > 0 and figures.get("short_errors", 0) > 0
    report(caught, "standin_swap_caught", f"header marked {marked}, status {status}, {figures}")

# POWER-UP THAT STOPS
# An ngspice stand-in stops every power-up deck at the 5 ns step, so each channel runs its power-up
# again at 2 ns. With every power-up stopped, the bench must fail.
shim = WORK / "shim"
shim.mkdir(exist_ok=True)
shutil.copy(ROOT / "tests/cases/ngspice-powerup-stop.sh", shim / "ngspice")
(shim / "ngspice").chmod(0o755)
stopping = {"PATH": f"{shim}:{os.environ['PATH']}", "REAL_NGSPICE": shutil.which("ngspice") or "ngspice"}
status, figures, output = run_bench("powerup_retry", ROOT / "tests/standin/lane.sp", extra=stopping)
kept = [(WORK / "powerup_retry/run" / channel / "powerup_vdd.failed_5n.log").is_file() for channel in ("long", "short")]
report(status == 0 and figures.get("long_errors") == 0 and figures.get("bits", 0) >= 100 and all(kept), "standin_powerup_retry",
       f"status {status}, failed logs kept {kept}, bits {figures.get('bits')}")
status, figures, output = run_bench("powerup_stops", ROOT / "tests/standin/lane.sp", extra=dict(stopping, STOP_EVERY_POWERUP="1"))
report(status != 0 and not figures, "standin_powerup_stops_fail", f"status {status}, figures {figures}")

# A LANE THAT CANNOT RUN
broken = WORK / "lane_broken.sp"
broken.write_text("* deliberate test bug: the lane subcircuit is missing\n")
status, figures, output = run_bench("broken", broken)
report(status != 0 and not figures, "bench_fails_without_lane", f"status {status}, figures {figures}")

sys.exit(1 if failures else 0)
