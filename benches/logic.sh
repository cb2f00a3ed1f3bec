#!/usr/bin/env bash
# Logic bench: the Icarus reset test, then the training and calibration cases on the model.
# The cases run on the synthetic characterisation, because they test the logic's sequences and
# no corner or block figure bears on them.
set -uo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/logic}
model=build/bin/model
char=tests/cases/model-synthetic.char

mkdir -p "$work" || exit 1
for needed in "$model" "$char" rtl/jabrio_logic.sv; do
    [[ -e $needed ]] || { echo "logic bench: $needed is missing" >&2; exit 1; }
done

# RESET TEST
reset_output=$(bash benches/logic_reset.sh rtl "$work/reset") || { echo "logic bench: the reset test failed" >&2; exit 1; }
echo "$reset_output" | grep -v '^reset_unknowns = '
reset_line=$(echo "$reset_output" | grep -E '^reset_unknowns = [0-9]+$')

# MODEL CASES
python3 benches/logic_cases.py --model "$model" --char "$char" --work "$work/cases" > "$work/cases.log"
status=$?
cat "$work/cases.log"
(( status == 0 )) || { echo "logic bench: a case could not run" >&2; exit 1; }
grep -Eq '^failures = [0-9]+$' "$work/cases.log" && grep -Eq '^cases = [0-9]+$' "$work/cases.log" ||
    { echo "logic bench: no failures or cases figure" >&2; exit 1; }

echo "$reset_line"
