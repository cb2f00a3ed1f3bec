#!/usr/bin/env bash
set -euo pipefail

bench=lane_fixed
source benches/lane_common.sh
pre=32 main=44 post=42 trim=32

check_tools stimulus measure
check_extracted_amux

# RUNS
characterise_drives
for channel in long short; do write_stimulus $channel $pre $main $post $trim 0; done
run_channels

# MEASUREMENTS
for channel in long short; do
    measure_eye $channel
    measure_groups $channel
done
measure_energy long
"$bin/measure" report --long "$SIGNOFF_DIR/long/eye.txt" --short "$SIGNOFF_DIR/short/eye.txt" \
    --energy "$SIGNOFF_DIR/long/energy.txt" --long-cpu "$SIGNOFF_DIR/long/cpu.txt" --short-cpu "$SIGNOFF_DIR/short/cpu.txt" \
    > "$SIGNOFF_DIR/figures.txt" || fail "the report could not be made"
cat "$SIGNOFF_DIR/figures.txt"
for channel in long short; do print_groups $channel; done
for channel in long short; do print_cpu $channel; done
print_extracted_amux
