import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "tests" / "bench_cost"

failures = 0


def report(passed, name, detail):
    global failures
    failures += not passed
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}")


def run(folder, start, seconds, log="command.log", text=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{log}.cmd").write_text("bash benches/x.sh\n")
    (folder / log).write_text(text)
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (start + seconds, start + seconds))


def table(root):
    done = subprocess.run([sys.executable, str(ROOT / "tools/bench_cost.py"), str(root)], capture_output=True, text=True)
    rows = {}
    for line in done.stdout.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 4 and cells[2].isdigit():
            rows[(cells[0], cells[1])] = (int(cells[2]), cells[3])
    return done.returncode, rows


shutil.rmtree(WORK, ignore_errors=True)

# KNOWN WALL TIMES AND PRINTED CPU
# A command bench that ran 600 s and printed both channels' CPU, a spice bench of 90 s, and a fault.
run(WORK / "good/spec/lane/tt", 1000, 600, text="long_errors = 0\nlong_cpu_s = 512.5\nshort_cpu_s = 498\n")
run(WORK / "good/spec/amux/ss", 5000, 90, log="run.log")
run(WORK / "good/faults/fault_driver", 9000, 300, log="run.log")
status, rows = table(WORK / "good")
report(status == 0 and rows.get(("lane", "tt"), (0, ""))[0] == 600, "bench_cost_wall", f"{rows.get(('lane', 'tt'))}")
report("long_cpu_s 512.5" in rows.get(("lane", "tt"), (0, ""))[1] and "short_cpu_s 498" in rows.get(("lane", "tt"), (0, ""))[1],
       "bench_cost_printed_cpu", f"{rows.get(('lane', 'tt'))}")
report(rows.get(("amux", "ss")) == (90, "none"), "bench_cost_spice_bench", f"{rows.get(('amux', 'ss'))}")
report(rows.get(("fault_driver", "every corner"), (0, ""))[0] == 300, "bench_cost_fault", f"{rows.get(('fault_driver', 'every corner'))}")

# A RUN WITHOUT ITS LOG, AND NO SPEC FOLDER
(WORK / "broken/spec/latch/tt").mkdir(parents=True)
status, _ = table(WORK / "broken")
report(status != 0, "bench_cost_fails_without_log", f"status {status}")
status, _ = table(WORK / "nothing")
report(status != 0, "bench_cost_fails_without_spec", f"status {status}")

sys.exit(1 if failures else 0)
