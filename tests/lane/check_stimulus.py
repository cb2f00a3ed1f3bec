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


def write(name, clocks="benches/lane_clocks.tsv", still=0, drives="tests/cases/lane-drives.tsv"):
    spice = WORK / f"{name}.sp"
    done = subprocess.run([str(STIMULUS), "--order", "lane/bit_order.tsv", "--clocks", clocks, "--drives", drives, "--frames", "4", "--pre", "32",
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

# CK2C THROUGH ITS KIT BUFFER
# ck2c's table edge is at 1550 ps, every 500 ps, so the buffer's ideal input rises through 50% at
# 50 ps and falls at 300 ps within each period, with 30 ps edges, and the buffer drives the pin.
match = re.search(r"^vck2c ck2c_in 0 PULSE\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)$", deck, re.M)
if match:
    start, rise, fall, width, period = map(picoseconds, match.groups())
    rising = start + rise / 2
    falling = start + rise + width + fall / 2
    report(abs(rising - 50) < 0.05 and abs(falling - 300) < 0.05 and period == 500 and rise == 30 and fall == 30,
           "stimulus_ck2c_edges", f"rising {rising:.2f} ps, falling {falling:.2f} ps, edges {rise} {fall}, period {period}")
else:
    report(False, "stimulus_ck2c_edges", "no ck2c pulse")
report(re.search(r"^xbck2c ck2c ck2c_in vddb 0 sg13g2_buf_4$", deck, re.M) is not None, "stimulus_ck2c_buffer",
       "ck2c from sg13g2_buf_4 on vddb")

# REGISTER OUTPUTS AND THEIR DRIVE
# Bank A follows the rising clkh edge at 1000 ps plus a multiple of 4000 ps, and bank B the falling
# edge 2000 ps later. The table in tests/cases delays bank A by 250 ps both ways and bank B by 250 ps.
def pin_edges(prefix):
    found = []
    for _, points in re.findall(rf"^v{prefix}(\d+) {prefix}\d+_src 0 PWL\((.*)\)$", deck, re.M):
        found += crossings(points)
    return found


bank_a = pin_edges("r")
bank_b = pin_edges("b")
delays_a = {round((time - 1000) % 4000, 2) for time, _ in bank_a}
delays_b = {round((time - 3000) % 4000, 2) for time, _ in bank_b}
report(bank_a and bank_b and all(abs(delay - 250) < 0.06 for delay in delays_a | delays_b), "stimulus_register_edges",
       f"{len(bank_a)} bank A and {len(bank_b)} bank B edges, delays {delays_a} and {delays_b}")
report(any(up for _, up in bank_a) and any(not up for _, up in bank_a), "stimulus_register_both_edges", "bank A rises and falls")
pins = re.findall(r"^v([rb])(\d+) ", deck, re.M)
right_banks = len(pins) == 64 and all((bank == "r") == (int(bit) < 32) for bank, bit in pins)
report(right_banks, "stimulus_register_banks", f"{len(pins)} pins, r0 to r31 and b32 to b63")
resistors = re.findall(r"^r[rb]\d+ [rb]\d+_src [rb]\d+ (\S+)$", deck, re.M)
report(len(resistors) == 64 and set(resistors) == {"3000"}, "stimulus_register_drive", f"{len(resistors)} resistors {set(resistors)}")
bench_cells = deck.replace("sg13g2_tie", "").replace("sg13g2_buf_4\n", "", 1).replace("sg13g2_buf_1\n", "", 1)
report("sg13g2_" not in bench_cells, "stimulus_no_bench_cells", "no kit cell in the deck but the code ties, ck2c's buffer and rcal_high's load")

# A FRAME REACHES ITS PIN
# Word bit 0 of frame 1 is serial bit 64, and r0 takes it at 5250 ps.
serial = [int(bit) for line in (WORK / "running.txt").read_text().splitlines() if not line.startswith("#") for bit in line.strip()]
r0 = re.search(r"^vr0 r0_src 0 PWL\((.*)\)$", deck, re.M)
level_after = None
if r0:
    values = r0[1].split()
    level_after = values[1]
    for when, level in zip(values[0::2], values[1::2]):
        if picoseconds(when) <= 5300:
            level_after = level
report(level_after == ("{vdd}" if serial[64] else "0"), "stimulus_frame_one_on_r0", f"r0 holds {level_after} after 5.3 ns, bit {serial[64]}")

# LOAD FALLS ONCE
# At the table's load delay plus the drive table's 51.7 ps fall delay.
table = {line.split("\t")[0]: line.split("\t") for line in (ROOT / "benches" / "lane_clocks.tsv").read_text().splitlines()
         if line and not line.startswith("#")}
load_at = float(table["load"][2]) + 51.7
match = re.search(r"^vload load_src 0 PWL\((.*)\)$", deck, re.M)
load_edges = crossings(match[1]) if match else []
report(len(load_edges) == 1 and not load_edges[0][1] and abs(load_edges[0][0] - load_at) < 0.05, "stimulus_load_edge",
       f"{load_edges}, expected a fall at {load_at:.1f} ps")

# POWER-UP SOURCES HOLD
status, still = write("still", still=1)
held = re.search(r"^vck2c ck2c_in 0 0$", still, re.M) and re.search(r"^vload load_src vddb 0$", still, re.M)
report(status == 0 and held and "PULSE(0 {vdd}" not in still, "stimulus_still_holds", f"status {status}")

# Held pins follow their supplies up: register outputs at 1 tie to vddb and at 0 to ground, the CML
# clocks' high sides to vcc_lane and their low sides 0.6 V below it, never below ground.
register_ties = re.findall(r"^v[rb]\d+ [rb]\d+_src (\S+) 0$", still, re.M)
cml_high = re.findall(r"^vck[248]n ck[248]n_src vcc_lane 0$", still, re.M)
cml_low = re.findall(r"^bck[248]p ck[248]p_src 0 V = max\(v\(vcc_lane\) - 0\.6, 0\)$", still, re.M)
report(len(register_ties) == 64 and set(register_ties) == {"vddb", "0"} and len(cml_high) == 3 and len(cml_low) == 3,
       "stimulus_still_follows_supplies", f"{len(register_ties)} register ties to {sorted(set(register_ties))}, "
       f"{len(cml_high)} CML highs, {len(cml_low)} CML lows")

# The host current has its compliance in both stimuli and leaves the host's supply to the deck
host = r"^biref host iref I = 100u \* tanh\(max\(v\(host, iref\), 0\) / 0\.067\)$"
report(bool(re.search(host, still, re.M)) and bool(re.search(host, deck, re.M)) and "vhost" not in still + deck,
       "stimulus_host_compliance", "host current line")

# The replica stays off in both stimuli, with its reference to the host's vcc and its output loaded
for name, text in (("running", deck), ("still", still)):
    enable = re.findall(r"^rtie_rcal_enable (\S+) rcal_enable 10$", text, re.M)
    reference = re.findall(r"^rref host rref 1k$", text, re.M)
    load = re.findall(r"^xrcal_high rcal_sync rcal_high vddb 0 sg13g2_buf_1$", text, re.M)
    report(enable == ["code_low"] and len(reference) == 1 and len(load) == 1, f"stimulus_replica_off_{name}",
           f"enable tied to {enable}, {len(reference)} reference, {len(load)} output load")

# A GARBLED CLOCK TABLE
status, _ = write("garbled", clocks="tests/cases/bench-clocks-garbled.tsv")
report(status != 0, "stimulus_fails_on_garbled_clocks", f"status {status}")

# A GARBLED OR MISSING DRIVE TABLE
status, _ = write("garbled_drives", drives="tests/cases/lane-drives-garbled.tsv")
report(status != 0, "stimulus_fails_on_garbled_drives", f"status {status}")
status, _ = write("missing_drives", drives="tests/cases/no-such-drives.tsv")
report(status != 0, "stimulus_fails_without_drives", f"status {status}")

sys.exit(1 if failures else 0)
