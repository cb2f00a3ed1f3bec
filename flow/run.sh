#!/usr/bin/env bash
set -uo pipefail

work=${1:-${SIGNOFF_DIR:-}}
[[ -z $work ]] || { mkdir -p "$work" && work=$(cd "$work" && pwd); } || exit 1
cd "$(dirname "$0")/.."
root=$PWD
work=${work:-$root/build/flow}

fail() { echo "flow: $*" >&2; exit 1; }

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the OpenROAD flow"
for tool in make yosys openroad python3; do
    command -v "$tool" >/dev/null || fail "$tool is missing"
done

orfs=$work/orfs
base=ihp-sg13g2/jabrio_logic/base
results=$orfs/results/$base
cores=${NUM_CORES:-$(nproc)}
# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs")

# CORNERS
declare -A liberty=()
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty[$corner]=$("${flow[@]}" --no-print-directory "print-$variable" 2>/dev/null | sed -n "s/^$variable: //p" | xargs)
    [[ -n ${liberty[$corner]} && ${liberty[$corner]} != *" "* && -f ${liberty[$corner]} ]] ||
        fail "no single $corner Liberty file from the platform (${liberty[$corner]})"
done

mkdir -p "$work" || exit 1
rm -rf "$orfs" "$work/timing"

# FLOW
start=$(date +%s.%N)
"${flow[@]}" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 ||
    { tail -n 20 "$work/flow.log" >&2; fail "make failed, see $work/flow.log"; }
end=$(date +%s.%N)
wall=$(awk -v start="$start" -v end="$end" 'BEGIN { print end - start }')
for needed in 6_final.odb 6_final.spef 6_final.gds; do
    [[ -s $results/$needed ]] || fail "the flow left no $needed"
done

# TIMING
# One session a corner, on the routed block with the flow's OpenRCX parasitics and our own SDC.
for corner in slow fast; do
    FLOW_LIBERTY=${liberty[$corner]} FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
    FLOW_SDC=$root/flow/jabrio_logic.sdc FLOW_REPORTS=$work/timing/$corner \
        openroad -no_init -no_splash -exit flow/timing.tcl > "$work/timing_$corner.log" 2>&1 ||
        fail "the $corner timing session failed, see $work/timing_$corner.log"
    ! grep -q '^\[ERROR' "$work/timing_$corner.log" || fail "the $corner timing session logged an error"
done

# FIGURES
python3 flow/figures.py --drc "$orfs/reports/$base/5_route_drc.rpt" \
    --route-metrics "$orfs/logs/$base/5_2_route.json" \
    --slow "$work/timing/slow" --fast "$work/timing/fast" --wall "$wall"
