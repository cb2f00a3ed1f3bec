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

# REPORT
# Arguments: configuration, run folder, report, the rerun's command and its commit and date, then
# the benches that were rerun. Every other bench keeps the figures, verdicts, CPU times and run
# already written in the report. Exit 2 leaves the report untouched.
write_report() {
    python3 - "$corners" "$block_benches $phase_benches" "$@" <<'PYTHON'
import csv, re, sys, tomllib
from pathlib import Path

corners, benches, config, out, report, command, source, *rerun = sys.argv[1:]
corners, benches, out, report = corners.split(), benches.split(), Path(out), Path(report)
marker = "<!-- Written by tools/crossed.sh from here on. -->"
figure_line = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
number_text = r"-?(?:[0-9.]+(?:e[-+][0-9]+)?|nan|inf)"
figure_cell = re.compile(rf"^(?:{number_text}|none|failed)$")
row_cell = re.compile(rf"^(?:not judged|failed|(?:{number_text}|no figure), [^|]+)$")
cpu_cell = re.compile(r"^[0-9]+ s(?:, exit -?[0-9]+)?$")
run_line = re.compile(r"^Run ([0-9]+)(, failed at [a-z_, ]+)?\.$")


def stop(message):
    print(f"crossed: {message}")
    sys.exit(2)


def number(text):
    return f"{float(text):.4g}"


def cells_of(line, count, where):
    if not (line.startswith("| ") and line.endswith(" |")):
        stop(f"{where}: not a table line: {line}")
    cells = [cell.strip() for cell in line[2:-2].split(" | ")]
    if len(cells) != count:
        stop(f"{where}: {len(cells)} cells where {count} belong: {line}")
    return cells


def corner_list(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# INPUTS
unknown = [bench for bench in rerun if bench not in benches]
if unknown:
    stop(f"no bench {' '.join(unknown)}")
try:
    rows = [row for row in tomllib.loads(Path(config).read_text())["spec"]
            if row["figure"].split(".")[0] in benches]
except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
    stop(f"{config} cannot be read ({error})")
try:
    text = report.read_text()
except OSError as error:
    stop(f"{report} cannot be read ({error})")
if text.count(marker) != 1:
    stop(f"{report} has no marker line, or more than one")
head, written = text[:text.index(marker) + len(marker)], text[text.index(marker) + len(marker):]

# WRITTEN PART OF THE REPORT
sections, title = {}, None
for line in written.splitlines():
    if line.startswith("## "):
        title = line[3:]
        if title in sections:
            stop(f"{report}: section {title} twice")
        sections[title] = []
    elif line:
        if title is None:
            stop(f"{report}: text ahead of the first section: {line}")
        sections[title].append(line)


def table(title, header):
    lines = sections.get(title)
    if lines is None:
        stop(f"{report}: no section {title}")
    if lines[:2] != [header, "|---" * header.count(" | ") + "|---|"]:
        stop(f"{report}: section {title} has no table headed {header}")
    return lines[2:]


old_runs = {}
for line in table("Runs", "| run | command | commit and date | benches |"):
    run, run_command, run_source, _ = cells_of(line, 4, "Runs")
    if not run.isdigit() or run in old_runs:
        stop(f"{report}: run {run} unnumbered or twice")
    old_runs[run] = (run_command, run_source)

corner_header = " | ".join(corners)
old_rows = {}
for line in table("Rows at the crossings", f"| row | limit | {corner_header} | run |"):
    name, limit, *cells, run = cells_of(line, len(corners) + 3, "Rows at the crossings")
    for cell in cells:
        if not row_cell.match(cell):
            stop(f"{report}: row {name} has a garbled cell: {cell}")
    old_rows[name] = (limit, cells, run)

old_cpu = {}
for line in table("CPU time of each run", f"| bench | {corner_header} | run |"):
    bench, *cells, run = cells_of(line, len(corners) + 2, "CPU time of each run")
    for cell in cells:
        if not cpu_cell.match(cell):
            stop(f"{report}: CPU time of {bench} is garbled: {cell}")
    old_cpu[bench] = (cells, run)

kept = {}
for bench in benches:
    if bench in rerun:
        continue
    lines = sections.get(bench)
    if not lines:
        stop(f"{report}: no section {bench}, so its figures cannot be kept")
    match = run_line.match(lines[0])
    if not match:
        stop(f"{report}: section {bench} does not begin with its run: {lines[0]}")
    run = match[1]
    sections[bench] = lines[1:]
    figures = {}
    for line in table(bench, f"| figure | {corner_header} |"):
        name, *cells = cells_of(line, len(corners) + 1, bench)
        if not all(figure_cell.match(cell) for cell in cells):
            stop(f"{report}: figure {name} of {bench} is garbled: {line}")
        figures[name] = cells
    if run not in old_runs:
        stop(f"{report}: {bench} names run {run}, which the run table lacks")
    if bench not in old_cpu:
        stop(f"{report}: no CPU times of {bench}")
    if old_cpu[bench][1] != run:
        stop(f"{report}: the CPU times of {bench} name another run than its figures")
    kept[bench] = {"run": run, "line": lines[0], "figures": figures, "cpu": old_cpu[bench][0]}

for row in rows:
    bench = row["figure"].split(".")[0]
    if bench in kept:
        if row["name"] not in old_rows:
            stop(f"{report}: row {row['name']} is not written, so {bench} must be rerun")
        if old_rows[row["name"]][2] != kept[bench]["run"]:
            stop(f"{report}: row {row['name']} names another run than the figures of {bench}")
for name in old_rows:
    if name not in [row["name"] for row in rows]:
        print(f"crossed: row {name} is no longer in {config} and is left out")

# RERUNS
# signoff sim exits 1 on a missed row as well, so a run failed only when it left no value and no
# figure of its bench.
def run_of(bench, corner):
    folder = out / f"{bench}.{corner}"
    status_path = out / f"{bench}.{corner}.status"
    if not status_path.exists():
        stop(f"{status_path} is missing")
    status = status_path.read_text().split()
    if (len(status) != 4 or status[:2] != [bench, corner] or not re.fullmatch(r"-?[0-9]+", status[2])
            or not re.fullmatch(r"[0-9.]+", status[3])):
        stop(f"{status_path} is garbled: {' '.join(status)}")
    exit_code, seconds = int(status[2]), float(status[3])
    names = [row["name"] for row in rows if row["figure"].split(".")[0] == bench]
    values = {}
    csv_path = folder / "spec" / "values.csv"
    if csv_path.exists():
        with csv_path.open() as handle:
            reader = csv.DictReader(handle)
            if not {"row", "value"} <= set(reader.fieldnames or []):
                stop(f"{csv_path} has no row and value columns")
            for line in reader:
                try:
                    float(line["value"] or "0")
                except ValueError:
                    stop(f"{csv_path}: row {line['row']} has no number: {line['value']}")
                values[line["row"]] = line["value"]
    elif exit_code == 0:
        stop(f"{csv_path} is missing after a run that exited 0")
    verdicts = {}
    table_path = folder / "spec" / "table.md"
    if table_path.exists():
        for line in table_path.read_text().splitlines()[2:]:
            cells = cells_of(line, 8, table_path)
            verdicts[cells[0]] = cells[7]
    elif values:
        stop(f"{table_path} is missing beside {csv_path}")
    figures = {}
    log = folder / "spec" / bench / corner / "run.log"
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            match = figure_line.match(line.strip())
            if match:
                figures[match[1]] = match[2]
    failed = exit_code != 0 and not any(name in values for name in names) and not figures
    return {"exit": exit_code, "seconds": seconds, "values": values, "verdicts": verdicts,
            "figures": figures, "failed": failed}


runs = {(bench, corner): run_of(bench, corner) for bench in rerun for corner in corners}
new_run = str(max(map(int, old_runs), default=0) + 1)
run_of_bench = {bench: kept[bench]["run"] if bench in kept else new_run for bench in benches}

# ROWS AND MISSES
lines = ["## Runs", "", "| run | command | commit and date | benches |", "|---|---|---|---|"]
for run, (run_command, run_source) in sorted(old_runs.items(), key=lambda item: int(item[0])):
    named = [bench for bench in benches if run_of_bench[bench] == run]
    if named:
        lines.append(f"| {run} | {run_command} | {run_source} | {', '.join(named)} |")
if rerun:
    lines.append(f"| {new_run} | {command} | {source} | {', '.join(b for b in benches if b in rerun)} |")

lines += ["", "## Rows at the crossings", "", f"| row | limit | {corner_header} | run |",
          "|---|---|" + "---|" * len(corners) + "---|"]
misses = []
for row in rows:
    bench = row["figure"].split(".")[0]
    unit = row.get("unit", "")
    if bench in kept:
        limit, cells, _ = old_rows[row["name"]]
    else:
        limit = " to ".join(f"{row[key]:g}" for key in ("min", "max") if key in row) + f" {unit}"
        if "min" in row and "max" not in row:
            limit = f"at least {row['min']:g} {unit}"
        if "max" in row and "min" not in row:
            limit = f"at most {row['max']:g} {unit}"
        cells = []
        for corner in corners:
            run = runs[(bench, corner)]
            if run["failed"]:
                cells.append("failed")
            elif "corners" in row and corner not in row["corners"]:
                cells.append("not judged")
            else:
                value = run["values"].get(row["name"])
                cells.append(f"{number(value) if value else 'no figure'}, "
                             f"{run['verdicts'].get(row.get('about', row['name']), 'no verdict')}")
    for corner, cell in zip(corners, cells):
        if cell == "failed":
            misses.append(f"- {row['name']} at {corner}: failed (run {run_of_bench[bench]})")
        elif cell != "not judged" and not cell.split(", ", 1)[1].startswith("met"):
            shown, verdict = cell.split(", ", 1)
            misses.append(f"- {row['name']} at {corner}: {shown} {unit}, {verdict} (run {run_of_bench[bench]})")
    lines.append(f"| {row['name']} | {limit.strip()} | " + " | ".join(cells) + f" | {run_of_bench[bench]} |")

lines += ["", "## Misses", ""]
lines += misses if misses else ["Every row held at every crossing."]

# FIGURES OF EACH BENCH
for bench in benches:
    if bench in kept:
        run_text, figures = kept[bench]["line"], kept[bench]["figures"]
    else:
        failed = [corner for corner in corners if runs[(bench, corner)]["failed"]]
        run_text = f"Run {new_run}" + (f", failed at {corner_list(failed)}." if failed else ".")
        figures = {}
        for corner in corners:
            for name in runs[(bench, corner)]["figures"]:
                figures.setdefault(name, [])
        for name in figures:
            for corner in corners:
                run = runs[(bench, corner)]
                value = run["figures"].get(name)
                figures[name].append("failed" if run["failed"] else number(value) if value else "none")
    lines += ["", f"## {bench}", "", run_text, "", f"| figure | {corner_header} |",
              "|---|" + "---|" * len(corners)]
    lines += [f"| {name} | " + " | ".join(cells) + " |" for name, cells in figures.items()]

lines += ["", "## CPU time of each run", "", f"| bench | {corner_header} | run |",
          "|---|" + "---|" * len(corners) + "---|"]
for bench in benches:
    if bench in kept:
        cells = kept[bench]["cpu"]
    else:
        cells = [f"{runs[(bench, corner)]['seconds']:.0f} s" + ("" if runs[(bench, corner)]["exit"] == 0
                 else f", exit {runs[(bench, corner)]['exit']}") for corner in corners]
    lines.append(f"| {bench} | " + " | ".join(cells) + f" | {run_of_bench[bench]} |")

report.write_text(head + "\n\n" + "\n".join(lines) + "\n")
print(f"crossed: {len(misses)} misses written to {report}")
sys.exit(1 if misses else 0)
PYTHON
}

if [[ ${1:-} == --report ]]; then
    (( $# >= 6 )) || { echo "usage: tools/crossed.sh --report CONFIG FOLDER REPORT COMMAND COMMIT_AND_DATE [BENCH...]"; exit 2; }
    shift
    write_report "$@"
    exit
fi

command -v signoff >/dev/null || { echo "crossed: signoff is missing"; exit 1; }
[[ -f $config && -f $report ]] || { echo "crossed: $config or $report is missing"; exit 1; }
signoff validate "$config" || exit 1

# Benches named on the command line are run again, and the others keep what the report holds.
selected=${*:-$block_benches $phase_benches}
for bench in $selected; do
    [[ " $block_benches $phase_benches " == *" $bench "* ]] || { echo "crossed: no bench $bench"; exit 1; }
done
commit=$(git rev-parse --short HEAD) || { echo "crossed: no commit to name the run by"; exit 1; }
[[ -z $(git status --porcelain --untracked-files=no) ]] || commit="$commit with local changes"
command_line="\`CROSSED_JOBS=$jobs bash tools/crossed.sh${*:+ $*}\`"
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
    for corner in $corners; do
        rm -rf "$out/$bench.$corner" "$out/$bench.$corner".*
        while (( $(jobs -rp | wc -l) >= jobs )); do
            wait -n
        done
        run_one "$bench" "$corner" &
    done
done
wait

# Rows, limits and verdicts are signoff's own (spec/values.csv and spec/table.md of each run).
# The other figures are the "name = value" lines that each bench echoes.
write_report "$config" "$out" "$report" "$command_line" "run on $commit, $(date -u +%Y-%m-%d)" $selected
