import re
import sys
from pathlib import Path

from netlist import SUPPLIES, subcircuits

ROOT = Path(__file__).resolve().parents[2]
AMMETER = re.compile(r"^vm_(vcc|vdd)_(\w+)$")

failures = 0


def report(passed, name, detail):
    global failures
    failures += not passed
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}")


cells = subcircuits(sorted((ROOT / "cells").glob("*.sp")) + [ROOT / "lane/serialiser.sp", ROOT / "lane/lane.sp"])
lane = cells.get("lane")
if lane is None:
    report(False, "lane_supply_netlist", "lane/lane.sp has no lane subcircuit")
    sys.exit(1)

# PORTS
wanted = [f"r{bit}" for bit in range(32)] + [f"b{bit}" for bit in range(32, 64)] + "ck2c load ck2p ck2n ck4p ck4n ck8p ck8n iref".split()
wanted += [f"{bus}{bit}" for bus in ("pre", "main", "post", "trim") for bit in range(6)]
wanted += "rref rcal_enable rcal_high pd padp padn vcc vdd vss".split()
report(lane["ports"] == wanted, "lane_ports", f"{len(lane['ports'])} ports")

# AMMETERS
groups = {}
for words in lane["body"]:
    match = AMMETER.match(words[0])
    if match:
        supply, group = match.groups()
        right = words[1:] == [supply, f"{supply}_{group}", "0"]
        report(right, f"lane_ammeter_{supply}_{group}", " ".join(words))
        groups[f"{supply}_{group}"] = 0
report(len(groups) > 0, "lane_has_ammeters", f"{len(groups)} group nets")

# EVERY BLOCK ON ITS GROUP NETS
# A supply port that the cell never uses may stay on the lane's own net.
blocks = 0
wrong = []
for words in lane["body"]:
    if not words[0].lower().startswith("x"):
        if not AMMETER.match(words[0]) and set(words[1:3]) & set(SUPPLIES):
            wrong.append(f"{words[0]} sits on the lane's supply")
        continue
    nodes = [word for word in words[1:] if "=" not in word]
    cell = cells.get(nodes[-1])
    if cell is None:
        wrong.append(f"{words[0]}: no subcircuit {nodes[-1]}")
        continue
    blocks += 1
    pins = dict(zip(cell["ports"], nodes[:-1]))
    if len(nodes) - 1 != len(cell["ports"]):
        wrong.append(f"{words[0]}: {len(nodes) - 1} nodes for {len(cell['ports'])} ports")
    if len(nodes) - 1 > 100 and set(nodes) & set(SUPPLIES):
        wrong.append(f"{words[0]}: a node named like a parameter on a line of more than 100 nodes")
    for supply in SUPPLIES:
        net = pins.get(supply)
        if net is None:
            continue
        if net in groups and net.startswith(supply + "_"):
            groups[net] += 1
        elif supply in cell["uses"]:
            wrong.append(f"{words[0]}: {supply} port on {net}")
report(blocks > 0 and not wrong, "lane_blocks_on_group_nets", f"{blocks} blocks; {'; '.join(wrong)}")
idle = [net for net, count in groups.items() if count == 0]
report(not idle, "lane_group_nets_used", f"unused: {idle}")

sys.exit(1 if failures else 0)
