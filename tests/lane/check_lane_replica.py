import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from netlist import instances, subcircuits

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "tests" / "lane_replica"
GATES = [f"g{bit}" for bit in range(6)]
LOADS = [f"t{bit}" for bit in range(6)]
PINS = {"rref": "rref", "en": "rcal_enable", "cmp_out": "rcal_high"}

failures = 0


def report(passed, name, detail):
    global failures
    failures += not passed
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}")


def replica_cases(folder):
    """Verdict and detail of each replica case on the lane netlists in folder/lane."""
    generated = [folder / "lane" / "serialiser.sp", folder / "lane" / "lane.sp"]
    missing = [str(path) for path in generated if not path.is_file()]
    if missing:
        return {"lane_replica_netlist": (False, f"missing {missing}")}
    cells = subcircuits(sorted((ROOT / "cells").glob("*.sp")) + generated)
    lane = cells.get("lane")
    if lane is None:
        return {"lane_replica_netlist": (False, "no lane subcircuit")}
    cases = {"lane_replica_netlist": (True, "lane subcircuit read")}

    # ONE REPLICA, IN THE LANE
    owners = [(owner, name) for owner in ("front_end", "serialiser", "streams", "lane") if owner in cells
              for name, kind, _ in instances(cells[owner], cells) if kind == "rcal"]
    cases["lane_replica_count"] = (len(owners) == 1 and owners[0][0] == "lane", f"rcal instances {owners}")
    placed = {name: (kind, pins) for name, kind, pins in instances(lane, cells)}
    replica = [pins for kind, pins in placed.values() if kind == "rcal"]
    if len(replica) != 1:
        for name in ("lane_replica_gates", "lane_replica_pins", "lane_replica_bias"):
            cases[name] = (False, f"{len(replica)} rcal instances in the lane")
        return cases
    replica = replica[0]

    # GATE LINES OF THE LOADS
    replica_gates = [replica.get(port) for port in GATES]
    loads = [[pins.get(port) for port in LOADS] for kind, pins in placed.values() if kind == "load_trim"]
    shifters = [[pins.get(port) for port in GATES] for kind, pins in placed.values() if kind == "trim_shift"]
    right = len(loads) == 2 and len(shifters) == 1 and all(lines == replica_gates for lines in loads + shifters)
    cases["lane_replica_gates"] = (right, f"replica {replica_gates}, loads {loads}, translator {shifters}")

    # REFERENCE, ENABLE AND COMPARATOR AT LANE PORTS
    wrong = []
    for port, net in PINS.items():
        if replica.get(port) != net or net not in lane["ports"]:
            wrong.append(f"{port} on {replica.get(port)}, not on the lane port {net}")
        shared = [name for name, (kind, pins) in placed.items() if kind != "rcal" and net in pins.values()]
        if shared:
            wrong.append(f"{net} also on {shared}")
    cases["lane_replica_pins"] = (not wrong, "; ".join(wrong) or "rref, rcal_enable and rcal_high are lane ports")

    # BIAS LINE AND GROUND
    bias = [pins.get("nbias") for kind, pins in placed.values() if kind == "bias"]
    right = len(bias) == 1 and replica.get("nbias") == bias[0] and replica.get("vss") == "vss"
    cases["lane_replica_bias"] = (right, f"nbias {replica.get('nbias')} against the bias cell's {bias}, vss {replica.get('vss')}")
    return cases


def patched(patch):
    """Generates the lane from a patched copy of the generator, and returns the copy's folder or a detail."""
    folder = WORK / patch.stem
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "tools").mkdir(parents=True)
    (folder / "lane").mkdir()
    shutil.copy(ROOT / "tools" / "gen_lane.py", folder / "tools")
    shutil.copy(ROOT / "lane" / "bit_order.tsv", folder / "lane")
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    if applied.returncode != 0:
        return None, f"patch did not apply: {applied.stdout.strip()} {applied.stderr.strip()}"
    made = subprocess.run([sys.executable, "tools/gen_lane.py"], cwd=folder, capture_output=True, text=True)
    if made.returncode != 0:
        return None, f"patched generator failed: {made.stderr.strip()[-300:]}"
    return folder, ""


# THE LANE AS GENERATED
for name, (passed, detail) in replica_cases(ROOT).items():
    report(passed, name, detail)

# PLANTED SLIPS
# Each patch is a deliberate test bug on a copy of the generator, and must fail its case.
for patch, case in (("lane-replica-missing.patch", "lane_replica_count"),
                    ("lane-replica-gates-crossed.patch", "lane_replica_gates"),
                    ("lane-replica-enable-tied.patch", "lane_replica_pins")):
    folder, detail = patched(ROOT / "tests" / "cases" / patch)
    if folder is None:
        report(False, f"{case}_caught_{Path(patch).stem}", detail)
        continue
    cases = replica_cases(folder)
    passed, detail = cases.get(case, (True, "case not reached"))
    others = [name for name, (verdict, _) in cases.items() if name != case and name != "lane_replica_count" and not verdict]
    report(not passed, f"{case}_caught_{Path(patch).stem}", f"{detail}; other failed cases {others}")

# A MISSING OR GARBLED NETLIST
for name, text in (("missing", None), ("garbled", ".subckt lane rref\nxrcal g0 g1 rcal\n")):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "lane").mkdir(parents=True)
    (folder / "lane" / "serialiser.sp").write_text("* no subcircuit\n")
    if text is not None:
        (folder / "lane" / "lane.sp").write_text(text)
    cases = replica_cases(folder)
    report(not all(verdict for verdict, _ in cases.values()), f"lane_replica_{name}_netlist_fails",
           "; ".join(f"{case} {detail}" for case, (verdict, detail) in cases.items() if not verdict))

# BENCH INSTANCE LINE
# ngspice 45 leaves a port past the 100th of an instance unconnected, with no warning, when its net
# has the name of a parameter, so the lane benches keep those nets clear of every parameter name.
limits = tomllib.loads((ROOT / "signoff" / "jabrio.limits.toml").read_text())
parameters = {"vdd"} | {name for corner in limits.get("corner", []) for name in corner.get("params", {})}
environment = dict(os.environ, SIGNOFF_HEADER="-", SIGNOFF_NETLIST="-", SIGNOFF_DIR=str(WORK / "pins"), PDK_ROOT=os.environ.get("PDK_ROOT", "-"))
listed = subprocess.run(["bash", "-c", "bench=pins; source benches/lane_common.sh; lane_pins"], cwd=ROOT, env=environment,
                        capture_output=True, text=True)
nets = listed.stdout.split()
lane = subcircuits([ROOT / "lane" / "lane.sp"]).get("lane", {"ports": []})
late = [net for net in nets[100:] if net in parameters]
report(listed.returncode == 0 and len(nets) == len(lane["ports"]) and not late and len(parameters) > 1, "lane_bench_pins_clear_of_parameters",
       f"{len(nets)} bench nets for {len(lane['ports'])} ports, parameters {sorted(parameters)}, late nets named like one {late}")
report(len(nets) > 100 and nets[-3:] == ["vcc_lane", "vdd_lane", "0"], "lane_bench_supply_nets", f"last nets {nets[-3:]}")

sys.exit(1 if failures else 0)
