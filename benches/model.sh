#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_DIR:?model needs SIGNOFF_DIR}"
: "${SIGNOFF_HEADER:?model needs SIGNOFF_HEADER}"
: "${SIGNOFF_NETLIST:?model needs SIGNOFF_NETLIST}"

root=$(pwd)
model=$root/build/bin/model
seed=${MODEL_SEED:-1}
bits=1048576

fail() {
    echo "model: $*" >&2
    exit 1
}

[[ -x $model ]] || fail "build/bin/model is missing, run make first"
for script in characterise shared_run; do
    [[ -f $root/benches/$script.sh ]] || fail "benches/$script.sh is missing"
done
for channel in long short; do
    [[ -f $root/channels/${channel}_response.tsv ]] || fail "channels/${channel}_response.tsv is missing"
done

# BLOCK CHARACTERISATION
# Shared with the lane bench at the same corner (benches/shared_run.sh).
mkdir -p "$SIGNOFF_DIR"
char=$SIGNOFF_DIR/char/corner.char
rm -f "$char"
bash "$root/benches/shared_run.sh" characterise > "$SIGNOFF_DIR/characterise.log" 2>&1 ||
    fail "benches/characterise.sh failed, see $SIGNOFF_DIR/characterise.log"
[[ -s $char ]] || fail "benches/characterise.sh wrote no $char"

# MODEL ON BOTH CHANNELS
for channel in long short; do
    "$model" train --char "$char" --channel $channel --bits $bits --seed $seed \
        --trace "$SIGNOFF_DIR/trace_$channel.tsv" --bathtub "$SIGNOFF_DIR/bathtub_$channel.tsv" \
        > "$SIGNOFF_DIR/model_$channel.txt" 2> "$SIGNOFF_DIR/model_$channel.log" ||
        fail "the model failed on the $channel channel, see $SIGNOFF_DIR/model_$channel.log"
done

# FIGURES
# Every figure must be present and numeric in both runs, or the bench fails.
figure() {
    local file=$SIGNOFF_DIR/model_$1.txt value
    value=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3; found = 1 } END { if (!found) exit 1 }' "$file") ||
        fail "no $2 in $file"
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$2 in $file is not a number: $value"
    echo "$value"
}

names=(train_word_clocks trim calibration_fault training_fault short_mode preset pre_code main_code post_code
       taps_pd eye_mv eye_ui delay_ps errors bits ber_log10 cpu_s)
declare -A long short
for name in "${names[@]}"; do
    long[$name]=$(figure long "$name")
    short[$name]=$(figure short "$name")
done

awk -v long_errors="${long[errors]}" -v short_errors="${short[errors]}" \
    -v long_bits="${long[bits]}" -v short_bits="${short[bits]}" \
    -v long_clocks="${long[train_word_clocks]}" -v short_clocks="${short[train_word_clocks]}" \
    -v ber="${long[ber_log10]}" 'BEGIN {
        printf "errors = %d\n", long_errors + short_errors
        printf "bits = %d\n", (long_bits < short_bits ? long_bits : short_bits)
        printf "train_word_clocks = %d\n", (long_clocks > short_clocks ? long_clocks : short_clocks)
        printf "ber_log10 = %.2f\n", ber
    }'
for name in "${names[@]}"; do
    [[ $name == ber_log10 ]] && continue
    echo "long_$name = ${long[$name]}"
done
for name in "${names[@]}"; do
    echo "short_$name = ${short[$name]}"
done
