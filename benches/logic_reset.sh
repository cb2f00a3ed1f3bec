#!/usr/bin/env bash
# Usage: logic_reset.sh RTL_DIR WORK_DIR
set -uo pipefail

rtl=${1:?RTL folder}
work=${2:?work folder}
bench=$(cd "$(dirname "$0")" && pwd)/logic_reset.sv

for tool in iverilog vvp; do
    command -v $tool >/dev/null || { echo "$tool is missing" >&2; exit 1; }
done
sources=("$rtl"/*.sv)
[[ -f ${sources[0]} ]] || { echo "no RTL in $rtl" >&2; exit 1; }
mkdir -p "$work" || exit 1

# Icarus says sorry for constant selects in always_comb and makes the process sensitive to the
# whole vector, which changes nothing here, so that one message is dropped.
iverilog -g2012 -s logic_reset -o "$work/logic_reset.vvp" "${sources[@]}" "$bench" 2> "$work/iverilog.log"
status=$?
grep -v "constant selects in always_\* processes" "$work/iverilog.log" >&2
(( status == 0 )) || { echo "iverilog failed" >&2; exit 1; }

output=$(vvp -n "$work/logic_reset.vvp") || { echo "vvp failed" >&2; exit 1; }
echo "$output" | grep -v '\$finish'
echo "$output" | grep -Eq '^reset_unknowns = [0-9]+$' || { echo "no reset_unknowns figure" >&2; exit 1; }
