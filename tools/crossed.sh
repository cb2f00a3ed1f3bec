#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

# BENCHES AND CORNERS
# The shortest bench of each block, and the phase bench of each retiming boundary.
block_benches="sel8 latch mux2 amux onehot_ring driver_block bias pad ft"
phase_benches="phase_cmos phase_4g phase_latch phase_amux"
corners="ss_cold ff_hot_low ss_fast_passives ff_slow_passives"
config=benches/crossed.toml
report=doc/crossed.md
out=build/crossed
jobs=${CROSSED_JOBS:-2}

command -v signoff >/dev/null || { echo "crossed: signoff is missing"; exit 1; }
[[ -f $config && -f $report ]] || { echo "crossed: $config or $report is missing"; exit 1; }
signoff validate "$config" || exit 1

# Benches named on the command line are run again and the others keep their last results.
selected=${*:-$block_benches $phase_benches}
mkdir -p "$out"

# RUNS
# One bench at one corner a run, each in its own folder, at most $jobs at once.
run_one() {
    local bench=$1 corner=$2 folder=$out/$1.$2 status=0 TIMEFORMAT=%U
    { time signoff sim "$config" "$bench" --corner "$corner" --out "$folder" > "$folder.log" 2>&1 || status=$?; } 2> "$folder.cpu"
    echo "$bench $corner $status $(< "$folder.cpu")" > "$folder.status"
    echo "crossed: $bench at $corner, exit $status, $(< "$folder.cpu") CPU seconds"
}

for bench in $selected; do
    [[ " $block_benches $phase_benches " == *" $bench "* ]] || { echo "crossed: no bench $bench"; exit 1; }
    for corner in $corners; do
        rm -rf "$out/$bench.$corner" "$out/$bench.$corner".*
        while (( $(jobs -rp | wc -l) >= jobs )); do
            wait -n
        done
        run_one "$bench" "$corner" &
    done
done
wait

# REPORT
# Rows, limits and verdicts are signoff's own (spec/values.csv and spec/table.md of each run).
# The other figures are the "name = value" lines that each bench echoes.
python3 - "$config" "$out" "$report" "$corners" $block_benches $phase_benches <<'PYTHON'
import csv, re, sys, tomllib
from pathlib import Path

config, out, report, corners, *benches = sys.argv[1:]
out, report, corners = Path(out), Path(report), corners.split()
rows = tomllib.loads(Path(config).read_text())["spec"]
figure_line = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")

def number(text):
    return f"{float(text):.4g}"

def run_of(bench, corner):
    folder = out / f"{bench}.{corner}"
    status_path = out / f"{bench}.{corner}.status"
    status = status_path.read_text().split() if status_path.exists() else [bench, corner, "-1", "0"]
    values = {}
    csv_path = folder / "spec" / "values.csv"
    if csv_path.exists():
        for line in csv.DictReader(csv_path.open()):
            values[line["row"]] = line["value"]
    verdicts = {}
    table = folder / "spec" / "table.md"
    if table.exists():
        for line in table.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) == 8:
                verdicts[cells[0]] = cells[7]
    figures = {}
    log = folder / "spec" / bench / corner / "run.log"
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            match = figure_line.match(line.strip())
            if match:
                figures[match[1]] = match[2]
    return {"exit": int(status[2]), "seconds": float(status[3]), "values": values,
            "verdicts": verdicts, "figures": figures}

runs = {(bench, corner): run_of(bench, corner) for bench in benches for corner in corners}

lines = ["## Rows at the crossings", "",
         "| row | limit | " + " | ".join(corners) + " |",
         "|---|---|" + "---|" * len(corners)]
misses = []
for row in rows:
    bench = row["figure"].split(".")[0]
    if bench not in benches:
        continue
    limit = " to ".join(f"{row[key]:g}" for key in ("min", "max") if key in row)
    if "min" in row and "max" not in row:
        limit = f"at least {row['min']:g}"
    if "max" in row and "min" not in row:
        limit = f"at most {row['max']:g}"
    cells = []
    for corner in corners:
        run = runs[(bench, corner)]
        if "corners" in row and corner not in row["corners"]:
            cells.append("not judged")
            continue
        verdict = run["verdicts"].get(row["about"], "no verdict")
        value = run["values"].get(row["name"])
        shown = number(value) if value else "no figure"
        if not verdict.startswith("met"):
            misses.append(f"- {row['name']} at {corner}: {shown} {row.get('unit', '')}, {verdict}")
        cells.append(f"{shown}, {verdict}")
    lines.append(f"| {row['name']} | {limit} {row.get('unit', '')} | " + " | ".join(cells) + " |")

lines += ["", "## Misses", ""]
lines += misses if misses else ["Every row held at every crossing."]

for bench in benches:
    names = []
    for corner in corners:
        names += [name for name in runs[(bench, corner)]["figures"] if name not in names]
    lines += ["", f"## {bench}", "", "| figure | " + " | ".join(corners) + " |",
              "|---|" + "---|" * len(corners)]
    for name in names:
        cells = [runs[(bench, corner)]["figures"].get(name) for corner in corners]
        lines.append(f"| {name} | " + " | ".join(number(cell) if cell else "none" for cell in cells) + " |")

lines += ["", "## CPU time of each run", "", "| bench | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
for bench in benches:
    cells = []
    for corner in corners:
        run = runs[(bench, corner)]
        cells.append(f"{run['seconds']:.0f} s" + ("" if run["exit"] == 0 else f", exit {run['exit']}"))
    lines.append(f"| {bench} | " + " | ".join(cells) + " |")

text = report.read_text()
marker = "<!-- Written by tools/crossed.sh from here on. -->"
if marker not in text:
    sys.exit(f"crossed: {report} has no marker line")
report.write_text(text[:text.index(marker) + len(marker)] + "\n\n" + "\n".join(lines) + "\n")
print(f"crossed: {len(misses)} misses written to {report}")
sys.exit(1 if misses else 0)
PYTHON
