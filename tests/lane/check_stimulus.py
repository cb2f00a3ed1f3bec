import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "tests" / "stimulus"
STIMULUS = ROOT / "build" / "bin" / "stimulus"

failures = 0


def report(passed, name, detail):
    global failures
    failures += not passed
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}")


def picoseconds(text):
    return 0.0 if text == "0" else float(text.removesuffix("p"))


def write(name, clocks="benches/lane_clocks.tsv", still=0):
    spice = WORK / f"{name}.sp"
    done = subprocess.run([str(STIMULUS), "--order", "lane/bit_order.tsv", "--clocks", clocks, "--frames", "4", "--pre", "32",
                           "--main", "44", "--post", "42", "--trim", "32", "--pd", "0", "--still", str(still), "--spice", str(spice),
                           "--bits", str(WORK / f"{name}.txt")], cwd=ROOT, capture_output=True, text=True)
    return done.returncode, spice.read_text() if done.returncode == 0 else ""


def crossings(points):
    """50% crossings of a PWL point list as (time in ps, rising)."""
    values = points.split()
    pairs = [(values[index], values[index + 1]) for index in range(0, len(values), 2)]
    found = []
    for (start, low), (end, high) in zip(pairs, pairs[1:]):
        if low != high:
            found.append(((picoseconds(start) + picoseconds(end)) / 2, high == "{vdd}"))
    return found


WORK.mkdir(parents=True, exist_ok=True)
status, deck = write("running")
report(status == 0, "stimulus_writes", f"status {status}")

# CLOCK EDGES AT THE PIN
# clkh rises at 1000 ps at the source of the table, so its pin crosses 50% at 1061.8 ps (sg13g2_buf_4
# rise delay) and falls at 3053.1 ps.
match = re.search(r"^vclkh clkh_src 0 PULSE\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)$", deck, re.M)
if match:
    start, rise, fall, width, period = map(picoseconds, match.groups())
    rising = start + rise / 2
    falling = start + rise + width + fall / 2
    report(abs(rising - 1061.8) < 0.05 and abs(falling - 3053.1) < 0.05 and period == 4000, "stimulus_clkh_edges",
           f"rising {rising:.2f} ps, falling {falling:.2f} ps, period {period}")
else:
    report(False, "stimulus_clkh_edges", "no clkh pulse")

# DATA EDGES AND DRIVE
# Every data pin changes at 3000 ps plus a multiple of 4000 ps, delayed by 45.9 ps rising or 51.7 ps falling.
edges = []
for pin, points in re.findall(r"^vd(\d+) d\d+_src 0 PWL\((.*)\)$", deck, re.M):
    edges += crossings(points)
rising = {round((time - 3000) % 4000, 2) for time, up in edges if time > 0 and up}
falling = {round((time - 3000) % 4000, 2) for time, up in edges if time > 0 and not up}
# The writer prints six digits, so a crossing late in the run is good to 0.05 ps.
matched = rising and falling and all(abs(delay - 45.9) < 0.06 for delay in rising) and all(abs(delay - 51.7) < 0.06 for delay in falling)
report(matched, "stimulus_data_edges", f"{len(edges)} edges, rising {rising}, falling {falling}")
resistors = re.findall(r"^rd\d+ d\d+_src d\d+ (\S+)$", deck, re.M)
report(len(resistors) == 64 and set(resistors) == {"2070"}, "stimulus_data_drive", f"{len(resistors)} resistors {set(resistors)}")
report("sg13g2_buf" not in deck, "stimulus_no_bench_buffers", "no kit buffer in the deck")

# LOAD FALLS ONCE
# At the table's load delay plus the 51.7 ps fall delay of sg13g2_buf_2.
table = {line.split("\t")[0]: line.split("\t") for line in (ROOT / "benches" / "lane_clocks.tsv").read_text().splitlines()
         if line and not line.startswith("#")}
load_at = float(table["load"][2]) + 51.7
match = re.search(r"^vload load_src 0 PWL\((.*)\)$", deck, re.M)
load_edges = crossings(match[1]) if match else []
report(len(load_edges) == 1 and not load_edges[0][1] and abs(load_edges[0][0] - load_at) < 0.05, "stimulus_load_edge",
       f"{load_edges}, expected a fall at {load_at:.1f} ps")

# POWER-UP SOURCES HOLD
status, still = write("still", still=1)
held = re.search(r"^vclkh clkh_src 0 0$", still, re.M) and re.search(r"^vload load_src 0 \{vdd\}$", still, re.M)
report(status == 0 and held and "PULSE(0 {vdd}" not in still, "stimulus_still_holds", f"status {status}")

# A GARBLED CLOCK TABLE
status, _ = write("garbled", clocks="tests/cases/bench-clocks-garbled.tsv")
report(status != 0, "stimulus_fails_on_garbled_clocks", f"status {status}")

sys.exit(1 if failures else 0)
