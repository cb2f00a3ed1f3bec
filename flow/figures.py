import argparse
import json
import math
import re
import sys
from pathlib import Path

GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (.+)$")
ROW = re.compile(r"^(\S+) \(([^()]+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
HEADER = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
WORST = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$")
LANE = re.compile(r"^lane_data\[(\d+)\]$")
VIOLATION = re.compile(r"^violation type: \S")
BOX = re.compile(r"^\s+bbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+$")
PATH_LINE = re.compile(r"^(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(\S.*)$")
ARRIVAL = re.compile(r"^(-?\d+\.\d+)\s+data arrival time$")
PIN = re.compile(r"^[v^] \S+ \([^()]+\)$")
OTHER_STEP = re.compile(r"^(clock \S+ \((rise|fall) edge\)|clock source latency|clock network delay \((propagated|ideal)\)"
                        r"|[v^] input external delay)$")
PATH_HEAD = re.compile(r"^(Startpoint|Endpoint|Path Group): \S")
TABLE_HEAD = re.compile(r"^Delay\s+Time\s+Description$")
PATH_POINT = re.compile(r"^(Startpoint|Endpoint): \S+$")
WRAPPED_KIND = re.compile(r"^\([^()]+\)$")
ROUNDING = 2e-4  # two slacks of four digits
PATH_ROUNDING = 2e-6  # two times of six digits
SHORTEST_PATH = 0.05  # ns, so that six digits hold the ratio to 0.01%
LANE_BITS = 64
BANK_B_FIRST = 32
SKIPPED_TYPES = ("CORE_SPACER", "CORE_WELLTAP", "ENDCAP")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


# DETAILED ROUTER
# The router writes an empty report when it ends clean, so its count is held against the
# metric that it logs as well.
def route_violations(report_path, metrics_path):
    count = 0
    boxes = 0
    for number, line in enumerate(read(report_path).splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if count > boxes:
                raise ReportError(f"{report_path}:{number}: violation {count} has no bbox")
            count += 1
        elif count and BOX.match(line):
            boxes += 1
        elif not (count and line[0].isspace()):
            raise ReportError(f"{report_path}:{number}: unread line: {line.strip()}")
    if count != boxes:
        raise ReportError(f"{report_path}: violation {count} has no bbox")

    try:
        metrics = json.loads(read(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: {error}") from None
    logged = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(logged, int) or isinstance(logged, bool) or logged < 0:
        raise ReportError(f"{metrics_path} holds no count of detailed routing violations")
    if logged != count:
        raise ReportError(f"{report_path} lists {count} violations, the router logged {logged}")
    return count


# PATH TABLES
def endpoint_table(path, kind):
    rows = []
    group = None
    for number, line in enumerate(read(path).splitlines(), 1):
        line = line.rstrip()
        if not line.strip():
            continue
        match = GROUP.match(line)
        if match:
            if match[1] != kind:
                raise ReportError(f"{path}:{number}: a {match[1]} group in a {kind} table")
            group = match[2]
            continue
        if HEADER.match(line.strip()):
            continue
        match = ROW.match(line)
        if not match or group is None:
            raise ReportError(f"{path}:{number}: unread line: {line.strip()}")
        required, actual, slack = (float(match[index]) for index in (3, 4, 5))
        expected = required - actual if kind == "max_delay/setup" else actual - required
        if abs(slack - expected) > ROUNDING or (match[6] == "MET") != (slack >= 0):
            raise ReportError(f"{path}:{number}: slack does not follow from its delays: {line.strip()}")
        rows.append((match[1], match[2], slack))
    if not rows:
        raise ReportError(f"{path} holds no path")
    return rows


def lane_slacks(rows, path):
    worst = {}
    for endpoint, kind, slack in rows:
        match = LANE.match(endpoint)
        if match and kind == "output":
            bit = int(match[1])
            worst[bit] = min(slack, worst.get(bit, math.inf))
    missing = sorted(set(range(LANE_BITS)) - set(worst))
    if missing or len(worst) != LANE_BITS:
        raise ReportError(f"{path} has no path to lane_data bits {missing or sorted(set(worst) - set(range(LANE_BITS)))}")
    register_r = min(worst[bit] for bit in range(BANK_B_FIRST))
    bank_b = min(worst[bit] for bit in range(BANK_B_FIRST, LANE_BITS))
    return register_r, bank_b


# SUMMARY OF A CORNER
def summary(path):
    values = {}
    cells = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.strip():
            continue
        match = WORST.match(line.strip())
        fields = line.split()
        try:
            if match:
                key, value = f"worst_{match[1]}", float(match[2])
            elif fields[0] == "cell" and len(fields) == 4:
                cells[fields[1]] = (fields[2], int(fields[3]))
                continue
            elif len(fields) == 2 and fields[0] == "core_area_um2":
                key, value = fields[0], float(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise ReportError(f"{path}:{number}: unread line: {line.strip()}") from None
        if key in values or not math.isfinite(value):
            raise ReportError(f"{path}:{number}: {key} again or not a number")
        values[key] = value
    for key in ("worst_max", "worst_min", "core_area_um2"):
        if key not in values:
            raise ReportError(f"{path} has no {key}")
    if not cells:
        raise ReportError(f"{path} lists no cells")
    return values, cells


# DERATE
# One path timed with the SDC's derate and again with none. Only the pins' own steps carry the
# derate, so the clock edge and the external delays stay out of the ratio.
def path_steps(path, kind):
    lines = [line.strip() for line in read(path).splitlines()]
    types = [line for line in lines if line.startswith("Path Type:")]
    if len(types) != 1:
        raise ReportError(f"{path} holds {len(types)} paths, not one")
    if types[0] != f"Path Type: {kind}":
        raise ReportError(f"{path}: {types[0]} where a {kind} path was asked for")
    steps = []
    time = None
    table = False
    previous = ""
    for number, line in enumerate(lines, 1):
        if not line:
            continue
        if not table:
            # A long start or end point puts its kind on a line of its own.
            wrapped = PATH_POINT.match(previous) and WRAPPED_KIND.match(line)
            if line.startswith("-") and set(line) == {"-"}:
                table = True
            elif not (PATH_HEAD.match(line) or line.startswith("Path Type:") or TABLE_HEAD.match(line) or wrapped):
                raise ReportError(f"{path}:{number}: unread line: {line}")
            previous = line
            continue
        match = ARRIVAL.match(line)
        if match:
            if time is None or abs(float(match[1]) - time) > PATH_ROUNDING:
                raise ReportError(f"{path}:{number}: arrival {match[1]} does not follow from its steps")
            return steps
        match = PATH_LINE.match(line)
        if not match or not (PIN.match(match[3]) or OTHER_STEP.match(match[3])):
            raise ReportError(f"{path}:{number}: unread line: {line}")
        step, reached = float(match[1]), float(match[2])
        if time is not None and abs(time + step - reached) > PATH_ROUNDING:
            raise ReportError(f"{path}:{number}: time {reached} does not follow from its step")
        time = reached
        steps.append((match[3], step, bool(PIN.match(match[3]))))
    raise ReportError(f"{path} has no data arrival time")


def derate_pct(derated_path, plain_path, kind):
    derated = path_steps(derated_path, kind)
    plain = path_steps(plain_path, kind)
    if [name for name, *_ in derated] != [name for name, *_ in plain]:
        raise ReportError(f"{derated_path} and {plain_path} time different paths")
    with_derate = sum(step for _, step, pin in derated if pin)
    without = sum(step for _, step, pin in plain if pin)
    if without < SHORTEST_PATH:
        raise ReportError(f"{plain_path}: a path of {without:.6f} ns is too short to read a derate from")
    ratio = with_derate / without
    return 100 * (ratio - 1) if kind == "max" else 100 * (1 - ratio)


def check_setup(path):
    lines = [line.strip() for line in read(path).splitlines() if line.strip()]
    if lines:
        raise ReportError(f"{path}: the constraints leave paths out: {' '.join(lines)}")


# PARASITICS
# Only drivers that reach no load may lack parasitics (unused inputs, the tree's dummy loads).
def annotation(path, unloaded_path):
    unloaded = {name.strip().replace("\\", "") for name in read(unloaded_path).splitlines() if name.strip()}
    found = {}
    section = None
    for number, line in enumerate(read(path).splitlines(), 1):
        match = re.match(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", line.strip())
        if match:
            section = match[2]
            found[section] = [int(match[1]), []]
        elif line.strip() and section and line[0].isspace():
            found[section][1].append(line.strip().replace("\\", ""))
        elif line.strip():
            raise ReportError(f"{path}:{number}: unread line: {line.strip()}")
    for section in ("unannotated", "partially unannotated"):
        if section not in found or found[section][0] != len(found[section][1]):
            raise ReportError(f"{path}: no complete list of {section} drivers")
    if found["partially unannotated"][0]:
        raise ReportError(f"{path}: drivers partly without parasitics: {found['partially unannotated'][1][:5]}")
    loaded = sorted(set(found["unannotated"][1]) - unloaded)
    if loaded:
        raise ReportError(f"{path}: drivers with loads and no parasitics: {loaded[:5]}")


def corner(directory):
    directory = Path(directory)
    setup = endpoint_table(directory / "setup.txt", "max_delay/setup")
    hold = endpoint_table(directory / "hold.txt", "min_delay/hold")
    values, cells = summary(directory / "summary.txt")
    check_setup(directory / "check_setup.txt")
    annotation(directory / "annotation.txt", directory / "unloaded.txt")

    # The tables must hold the worst path that the timer knows of.
    worst_setup = min(slack for *_, slack in setup)
    worst_hold = min(slack for *_, slack in hold)
    for name, table, timer in (("setup", worst_setup, values["worst_max"]), ("hold", worst_hold, values["worst_min"])):
        if abs(table - timer) > ROUNDING:
            raise ReportError(f"{directory}: worst {name} slack {table} in the table, {timer} from the timer")

    late = derate_pct(directory / "worst_setup_derated.txt", directory / "worst_setup_plain.txt", "max")
    early = derate_pct(directory / "worst_hold_derated.txt", directory / "worst_hold_plain.txt", "min")

    setup_r, setup_b = lane_slacks(setup, directory / "setup.txt")
    hold_r, hold_b = lane_slacks(hold, directory / "hold.txt")
    return {
        "setup": worst_setup, "hold": worst_hold,
        "setup_r": setup_r, "setup_b": setup_b, "hold_r": hold_r, "hold_b": hold_b,
        "derate_late_pct": late, "derate_early_pct": early, "core_area_um2": values["core_area_um2"],
        "cell_count": sum(count for kind, count in cells.values() if not kind.startswith(SKIPPED_TYPES)),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--wall", required=True)
    options = parser.parse_args()

    try:
        violations = route_violations(options.drc, options.route_metrics)
        corners = {"slow": corner(options.slow), "fast": corner(options.fast)}
        try:
            wall = float(options.wall)
        except ValueError:
            raise ReportError(f"flow wall time {options.wall!r} is not a number") from None
        if not math.isfinite(wall) or wall <= 0:
            raise ReportError(f"flow wall time {options.wall!r} is not a time")
        for key in ("core_area_um2", "cell_count"):
            if corners["slow"][key] != corners["fast"][key]:
                raise ReportError(f"{key} differs between the corners' sessions")
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for name, figures in corners.items():
        print(f"setup_slack_{name}_ns = {figures['setup']:.4f}")
        print(f"hold_slack_{name}_ns = {figures['hold']:.4f}")
    for name, figures in corners.items():
        for check in ("setup", "hold"):
            print(f"{check}_slack_{name}_r_ns = {figures[check + '_r']:.4f}")
            print(f"{check}_slack_{name}_b_ns = {figures[check + '_b']:.4f}")
    late = min(figures["derate_late_pct"] for figures in corners.values())
    early = min(figures["derate_early_pct"] for figures in corners.values())
    print(f"derate_late_pct = {late:.2f}")
    print(f"derate_early_pct = {early:.2f}")
    print(f"derate_pct = {min(late, early):.2f}")
    print(f"cell_count = {corners['slow']['cell_count']}")
    print(f"core_area_um2 = {corners['slow']['core_area_um2']:.1f}")
    print(f"flow_wall_s = {wall:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
