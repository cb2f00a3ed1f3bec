#!/usr/bin/env bash

bench=phase_4g
source benches/phase_common.sh

origin=2000                   # ps of lane time at bench time zero
step=${PHASE_STEP:-20}        # ps
limit=${PHASE_LIMIT:-120}     # ps each way
criterion=200                 # mV, differential, at the AMUX outputs
sample_ps=41                  # 8 GHz clock crossing to the middle of the UI at the AMUX outputs (10 ps AMUX delay at tt)
# The first UI read starts 1.5 ns in, on the phase of ck8, so that it stays the same UI when the
# table moves ck8.
first_ps=$(awk -v d="$(table_delay ck8)" -v o=$origin 'BEGIN { print 1500 + d - o }')
uis=32
latency=24                    # serial bit on the main output in the UI after the first crossing read
stop=$(awk -v f=$first_ps -v n=$uis 'BEGIN { printf "%gp", f + 62.5 * n + 300 }')

ck2=$(awk -v d="$(table_delay ck2)" -v o=$origin 'BEGIN { print d - o }')
ck4=$(awk -v d="$(table_delay ck4)" -v o=$origin 'BEGIN { print d - o }')
ck8=$(awk -v d="$(table_delay ck8)" -v o=$origin 'BEGIN { print d - o }')
read -r -a serial <<< "$(prbs7 128)"
control_setup="compose serial values ${serial[*]}"

# 2 GB/S DATA
# Level shifter j carries serial bits 8p + j. Its bits change 115 ps before a rising ck2 edge at
# the pins, so that the high half of ck2 sits in their middle, as the table intends.
launch=$(awk -v d="$ck2" 'BEGIN { t = d - 115; while (t > 500) t -= 500; print t }')
sources() {
    local j p bits
    for j in 0 1 2 3 4 5 6 7; do
        bits=""
        for ((p = 0; p < ${#serial[@]} / 8; p++)); do bits+="${serial[8 * p + j]} "; done
        cml_source "l$j" "$launch" 500 $bits
    done
}

body=$SIGNOFF_DIR/body.sp
cat > "$body" <<EOF
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/lane/lane.sp"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

xpdon pdon 0 vdd 0 sg13g2_buf_2

$(bias_block)

* CLOCKS FROM THE TABLE, SHIFT MOVES CK4 AND CK8 IN PS
.param shift=0
$(cml_clock ck2 500 "${ck2}p")
$(cml_clock ck4 250 "${ck4}p + shift*1p")
$(cml_clock ck8 125 "${ck8}p + shift*1p")
xck8 ck8p ck8n c8p c8n nbias vcc 0 ckbuf units=30
cw_c8p c8p 0 60f
cw_c8n c8n 0 60f

* 2 GB/S DATA
$(sources)

* 8:4 STAGE AS IN THE LANE
$(stage_2g)

$(back_end c8 c8 stage2)

EOF

power_up "$body"
write_deck "phase bench, 2 GHz to 4 GHz" "$body" "$(scan_control $step $limit $criterion "$stop" "$(amux_eye c8 $sample_ps $first_ps $uis $latency)")"
run_scan "$SIGNOFF_DIR/deck.sp" $criterion
