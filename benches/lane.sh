#!/usr/bin/env bash
set -euo pipefail

bench=lane
lv_stress=1
source benches/lane_common.sh
seed=${MODEL_SEED:-1}

check_tools stimulus measure model
check_extracted_amux
for script in characterise shared_run; do
    [[ -f $root/benches/$script.sh ]] || fail "benches/$script.sh is missing"
done

# BLOCK CHARACTERISATION AND PIN DRIVES
# The block runs are shared with the model bench at the same corner, and the pin drives with the
# fixed-preset lane and the CMOS phase bench (benches/shared_run.sh).
# A development run on a stand-in lane may point LANE_CHAR at a CHAR file in place of the block runs.
# The pin drives run beside the block runs.
mkdir -p "$SIGNOFF_DIR"
( characterise_drives ) &
drives_job=$!
char=$SIGNOFF_DIR/char/corner.char
rm -f "$char"
if [[ -n ${LANE_CHAR:-} ]]; then
    mkdir -p "$(dirname "$char")"
    cp "$LANE_CHAR" "$char" || fail "cannot read $LANE_CHAR"
else
    bash "$root/benches/shared_run.sh" characterise > "$SIGNOFF_DIR/characterise.log" 2>&1 ||
        fail "benches/characterise.sh failed, see $SIGNOFF_DIR/characterise.log"
fi
[[ -s $char ]] || fail "no block characterisation in $char"
wait $drives_job || fail "the pin drives could not be measured"

# TRAINING ON THE MODEL
# Training alone, without the model's long check run, which the model bench makes.
for channel in long short; do
    "$bin/model" train --char "$char" --channel $channel --bits 0 --seed "$seed" \
        > "$SIGNOFF_DIR/model_$channel.txt" 2> "$SIGNOFF_DIR/model_$channel.log" ||
        fail "training on the model failed on the $channel channel, see $SIGNOFF_DIR/model_$channel.log"
done

code() {
    awk -v name="$2" '$1 == name && $2 == "=" && $3 ~ /^[0-9]+$/ { print $3; found = 1 } END { if (!found) exit 1 }' \
        "$SIGNOFF_DIR/model_$1.txt" || fail "no $2 in the model's $1 channel figures"
}

# TRANSISTOR LANE WITH THE TRAINED CODES
for channel in long short; do
    write_stimulus $channel "$(code $channel pre_code)" "$(code $channel main_code)" "$(code $channel post_code)" \
        "$(code $channel trim)" "$(code $channel taps_pd)"
done
run_channels

# MEASUREMENTS
for channel in long short; do
    measure_eye $channel
    measure_energy $channel
    measure_groups $channel
done
measure_lv_stress

# MODEL OVER THE LANE'S DATA RUN
# The model's eye for the agreement covers exactly the bits that the lane's eye covers.
"$bin/model" eye --char "$char" --channel long --pre "$(code long pre_code)" --main "$(code long main_code)" \
    --post "$(code long post_code)" --taps-pd "$(code long taps_pd)" --sequence "$SIGNOFF_DIR/long/serial.txt" \
    --count "$(awk '$1 == "bits" && $2 == "=" { print $3 }' "$SIGNOFF_DIR/long/eye.txt")" \
    > "$SIGNOFF_DIR/model_sequence_long.txt" || fail "the model's eye over the long channel's data run failed"

"$bin/measure" trained --long "$SIGNOFF_DIR/long/eye.txt" --short "$SIGNOFF_DIR/short/eye.txt" \
    --long-model "$SIGNOFF_DIR/model_long.txt" --short-model "$SIGNOFF_DIR/model_short.txt" \
    --long-energy "$SIGNOFF_DIR/long/energy.txt" --short-energy "$SIGNOFF_DIR/short/energy.txt" \
    --long-cpu "$SIGNOFF_DIR/long/cpu.txt" --short-cpu "$SIGNOFF_DIR/short/cpu.txt" \
    --long-model-sequence "$SIGNOFF_DIR/model_sequence_long.txt" > "$SIGNOFF_DIR/figures.txt" || fail "the lane figures could not be made"
cat "$SIGNOFF_DIR/figures.txt"
for channel in long short; do
    for name in trim pre_code main_code post_code taps_pd short_mode train_word_clocks; do
        echo "${channel}_$name = $(code $channel $name)"
    done
done
for channel in long short; do print_groups $channel; done
for channel in long short; do print_cpu $channel; done
print_lv_stress
print_extracted_amux
