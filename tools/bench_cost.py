#!/usr/bin/env python3
"""Prints the cost of every bench run and planted fault of a signoff run as a Markdown table."""

import pathlib
import re
import sys

FIGURE = re.compile(r"^(\w*cpu_s) = ([0-9.]+)$")


def seconds_between(start, end):
    if not start.exists() or not end.exists():
        return None
    return end.stat().st_mtime - start.stat().st_mtime


def run_cost(folder):
    """Wall seconds from the command file to its log, and the CPU seconds that the bench prints."""
    for log in ("command.log", "run.log"):
        wall = seconds_between(folder / f"{log}.cmd", folder / log)
        if wall is not None:
            break
    else:
        return None
    cpu = {}
    log = folder / "command.log"
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                cpu[match[1]] = float(match[2])
    return wall, cpu


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bench_cost.py SIGNOFF_OUTPUT  (the folder holding spec/ and faults/)")
    root = pathlib.Path(sys.argv[1])
    spec = root / "spec"
    faults = root / "faults"
    if not spec.is_dir():
        sys.exit(f"bench_cost: {spec} is missing")

    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            cost = run_cost(corner)
            if cost is None:
                sys.exit(f"bench_cost: no command or run log in {corner}")
            rows.append((bench.name, corner.name, *cost))
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            cost = run_cost(fault)
            if cost is None:
                sys.exit(f"bench_cost: no run log in {fault}")
            rows.append((fault.name, "every corner", *cost))

    print("| bench or fault | corner | wall s | CPU s printed by the bench |")
    print("|---|---|---|---|")
    for name, corner, wall, cpu in rows:
        printed = ", ".join(f"{key} {value:g}" for key, value in cpu.items()) or "none"
        print(f"| {name} | {corner} | {wall:.0f} | {printed} |")
    print(f"\n{len(rows)} runs, {sum(row[2] for row in rows) / 60:.0f} minutes of wall time in all.")


if __name__ == "__main__":
    main()
