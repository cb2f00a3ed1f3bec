#!/usr/bin/env bash
# A corner run that several benches of one signoff run need, made once.
#
#     bash benches/shared_run.sh characterise    block characterisation, char/corner.char
#     bash benches/shared_run.sh drives          kit-cell pin drives, drives/{drives,register,figures}
#
# The lane and model benches read the same block characterisation at a corner (260 to 313 CPU s
# a run alone), and the lane, fixed-preset lane and CMOS phase benches the same pin drives (about 200
# CPU s). The first bench of a signoff run to take the run's lock at its corner makes it and files
# its results under a key of everything that the run reads: the corner's settings, the kit header,
# the subcircuits it simulates, its scripts, tables and binaries. A bench that finds the key filed
# copies the results, and one that does not makes the run itself. The store lies in the signoff
# run's own folder, which every signoff run empties first.
set -euo pipefail

: "${SIGNOFF_HEADER:?shared_run needs SIGNOFF_HEADER}"
: "${SIGNOFF_NETLIST:?shared_run needs SIGNOFF_NETLIST}"
: "${SIGNOFF_DIR:?shared_run needs SIGNOFF_DIR}"

root=$(pwd)
kind=${1:-}

fail() {
    echo "shared_run: $*" >&2
    exit 1
}

case $kind in
    characterise)
        cells="ckbuf latch amux predriver tap_dac driver load_trim pad_esd trim_shift rcal bias"
        inputs="benches/characterise.sh build/bin/model"
        results="char/corner.char"
        ;;
    drives)
        cells="onehot_ring sel8 retime"
        inputs="benches/drives.sh build/bin/stimulus build/bin/drives lane/serialiser.sp lane/bit_order.tsv benches/lane_clocks.tsv"
        results="drives/drives.tsv drives/register.txt drives/figures.txt"
        ;;
    *) fail "usage: shared_run.sh characterise|drives" ;;
esac

for tool in flock sha256sum awk; do
    command -v $tool >/dev/null || fail "$tool is missing"
done
for file in $inputs; do
    [[ -f $root/$file ]] || fail "$file is missing"
done
[[ -f $SIGNOFF_HEADER && -f $SIGNOFF_NETLIST ]] || fail "the header or the netlist is missing"

# The simulated cells' subcircuits in a fixed order, so that netlists that list the cells in another
# order or hold more cells give the same key. A cell missing from the netlist fails.
subcircuits() {
    awk -v cells="$cells" '
        BEGIN { n = split(cells, list, " "); for (i = 1; i <= n; i++) want[list[i]] = 1 }
        tolower($1) == ".subckt" { name = $2; keep = (name in want); if (keep) seen[name] = 1 }
        keep { body[name] = body[name] $0 "\n" }
        tolower($1) == ".ends" { keep = 0 }
        END {
            for (i = 1; i <= n; i++) {
                if (!(list[i] in seen)) { print "no subcircuit " list[i] > "/dev/stderr"; exit 1 }
                printf "%s", body[list[i]]
            }
        }' "$SIGNOFF_NETLIST"
}

gathered=$(mktemp)
trap 'rm -f "$gathered"' EXIT
{
    echo "kind=$kind"
    for name in SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP PDK_ROOT; do echo "$name=${!name:-}"; done
    cat "$SIGNOFF_HEADER"
    for file in $inputs; do sha256sum < "$root/$file"; done
    subcircuits || fail "the netlist lacks a cell that the $kind run simulates"
} > "$gathered" || fail "cannot gather the $kind run's inputs"
key=$kind-$(sha256sum < "$gathered" | cut -c1-16)

# SIGNOFF_DIR is build/signoff/NAME/<check>/<bench>/<corner>; the store sits in build/signoff/NAME.
store=$(dirname "$(dirname "$(dirname "$SIGNOFF_DIR")")")/shared_runs
mkdir -p "$store"
for result in $results; do rm -f "$SIGNOFF_DIR/$result"; done

exec 9> "$store/$key.lock"
flock 9
if [[ -f $store/$key.done ]]; then
    for result in $results; do
        mkdir -p "$(dirname "$SIGNOFF_DIR/$result")"
        cp "$store/$key/$result" "$SIGNOFF_DIR/$result"
    done
    echo "shared_run: $kind results copied from $(cat "$store/$key.done"), key $key, whose run printed:"
    cat "$store/$key.log"
else
    bash "$root/benches/$kind.sh" | tee "$store/$key.log" || fail "benches/$kind.sh failed"
    for result in $results; do
        [[ -s $SIGNOFF_DIR/$result ]] || fail "benches/$kind.sh wrote no $result"
        mkdir -p "$(dirname "$store/$key/$result")"
        cp "$SIGNOFF_DIR/$result" "$store/$key/$result"
    done
    echo "$SIGNOFF_DIR" > "$store/$key.done"
    echo "shared_run: $kind results filed under key $key"
fi
