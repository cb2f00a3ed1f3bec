#!/usr/bin/env bash

bench=phase_cmos
source benches/phase_common.sh

origin=1000                   # ps of lane time at bench time zero, on a rising clkh edge
step=${PHASE_STEP:-50}        # ps
limit=${PHASE_LIMIT:-150}     # ps each way
criterion=200                 # mV, differential, at the 2 GHz stage output
first_ps=2000                 # bench time of the first crossing read, after phase 0 of frame 0 has passed the retiming flip-flops
crossings=28                  # 3.5 ns, the rest of frame 0
latency=0                     # y0 slot of the first crossing read, frame 0 counts from slot 0
stop=$(awk -v f=$first_ps -v n=$crossings -v l=$limit 'BEGIN { printf "%gp", f + 125 * n + l + 100 }')

ck2c=$(awk -v d="$(table_delay ck2c)" -v o=$origin 'BEGIN { print d - o }')
load=$(awk -v d="$(table_delay load)" -v o=$origin 'BEGIN { print d - o }')
ck2=$(awk -v d="$(table_delay ck2)" -v o=$origin 'BEGIN { print d - o }')
ck4=$(awk -v d="$(table_delay ck4)" -v o=$origin 'BEGIN { print d - o }')

# CMOS PIN DRIVES
# The register's outputs and load are driven as in the lane decks: ramps behind resistors from the
# kit cells' run at this corner (benches/drives.sh, shared with the lane benches through
# benches/shared_run.sh). ck2c comes from its kit buffer, as there. A development run may point
# PHASE_DRIVES at a fixed drive table in place of that run.
drives=${PHASE_DRIVES:-$SIGNOFF_DIR/drives/drives.tsv}
if [[ -z ${PHASE_DRIVES:-} ]]; then
    bash "$root/benches/shared_run.sh" drives > "$SIGNOFF_DIR/drives.log" 2>&1 ||
        fail "benches/drives.sh failed, see $SIGNOFF_DIR/drives.log"
fi
[[ -s $drives ]] || fail "no drive table in $drives"

# drive PIN FIELD, with FIELD one of rise_delay_ps fall_delay_ps rise_edge_ps fall_edge_ps ohms
drive() {
    awk -F'\t' -v pin="$1" -v field="$2" '
        $1 == "pin" { for (i = 1; i <= NF; i++) column[$i] = i; next }
        $1 == pin && column[field] { print $column[field]; found = 1 }
        END { if (!found) exit 1 }' "$drives" || fail "no $2 for $1 in $drives"
}

# PATTERN
# Three frames, -1, 0 and 1. Selector j reads serial bit 64 (f + 1) + 8p + j on input p. Inputs
# 0 to 3 (bank A) follow the rising clkh edges at 0 and 4 ns, inputs 4 to 7 (bank B) the falling
# edges at 2 and 6 ns, by the register's delay at the corner.
read -r -a serial <<< "$(prbs7 192)"
register_inputs() {
    local j p frame bit level previous points change pin middle width
    for j in 0 4; do
        for p in 0 1 2 3 4 5 6 7; do
            pin=$([[ $p -lt 4 ]] && echo register_a || echo register_b)
            previous=""
            for frame in -1 0 1; do
                bit=${serial[64 * (frame + 1) + 8 * p + j]}
                level=$([[ $bit == 1 ]] && echo "{vdd}" || echo 0)
                change=$(( (p < 4 ? 0 : 2000) + 4000 * frame ))
                if [[ -z $previous ]]; then
                    points="0 $level"
                elif (( change > 0 )); then
                    if [[ $level != "$previous" ]]; then
                        edge=$([[ $bit == 1 ]] && echo rise || echo fall)
                        middle=$(awk -v c=$change -v d="$(drive $pin ${edge}_delay_ps)" 'BEGIN { print c + d }')
                        width=$(drive $pin ${edge}_edge_ps)
                        points+=" $(awk -v m="$middle" -v w="$width" 'BEGIN { printf "%gp", m - w / 2 }') $previous"
                        points+=" $(awk -v m="$middle" -v w="$width" 'BEGIN { printf "%gp", m + w / 2 }') $level"
                    fi
                else
                    points="0 $level"
                fi
                previous=$level
            done
            echo "vq${j}_$p q${j}_${p}_src 0 pwl($points)"
            echo "rq${j}_$p q${j}_${p}_src q${j}_$p $(drive $pin ohms)"
            echo "cw_q${j}_$p q${j}_$p 0 4f"
        done
    done
}

# A CMOS clock from its kit buffer, as in the lane decks: sg13g2_buf_4 at the corner, its input an
# ideal 30 ps ramp crossing 50% at START ps of bench time plus the shift
# cmos_clock NAME START SHIFT
cmos_clock() {
    local name=$1 start=$2 shift=$3
    awk -v name="$name" -v start="$start" -v shift="$shift" 'BEGIN {
            printf "v%s %s_in 0 pulse(0 {vdd} {%gp%s} 30p 30p 220p 500p)\n", name, name, start - 15, shift
            printf "xb%s %s %s_in vdd 0 sg13g2_buf_4\n", name, name, name
        }'
}

# EYE
# y0 carries serial bit 8p on the high half of ck2 and 8p + 4 on the low half, 250 ps slots.
# It is read at every ck4 crossing at the 4 GHz stage, two in each slot, and the first crossing
# read is the second of its slot.
control_setup="compose serial values ${serial[*]}"
eye_block() {
    cat <<EOF
  let ckd = v(c4p) - v(c4n)
  let y = v(y0p) - v(y0n)
  let from = ($first_ps + offset)*1p
  let eye = 1e9
  let k = 0
  while k < $crossings
    let kk = k + 1
    let tc = 1e9
    meas tran tc when ckd=0 cross=\$&kk td=\$&from
    let slot = floor((k + 1)/2) + $latency
    let bit = 64 + 8*floor(slot/2) + 4*(slot - 2*floor(slot/2))
    let value = -1e9
    meas tran value find y at=\$&tc
    let signed = 1000*value*(2*serial[bit] - 1)
    if signed < eye
      let eye = signed
    end
    let k = k + 1
  end
EOF
}

# BODY
# The ring and the retiming flip-flops take ck2c from kit buffers of their own, each loaded with
# the other's clock gates, so that at zero shift both see the edge of the lane's one ck2c net. The
# CMOS boundary scan moves ck2 and ck4 against both. The retiming scan moves the flip-flops' clock
# against the ring's, and ck2 and ck4 with it, so that it measures the flip-flops' capture alone.
# body SHIFT_OF_CK2R
body() {
    local retime_shift=$1
    cat <<EOF
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

$(bias_block)
.option gmin=1e-10

* CMOS CLOCKS FROM THEIR KIT BUFFERS AND LOAD AS ITS KIT CELL DRIVES IT, SHIFT IN PS
.param shift=0
$(cmos_clock ck2c $ck2c "")
$(cmos_clock ck2r $ck2c "$retime_shift")
$(awk -v l=$load -v d="$(drive load fall_delay_ps)" -v w="$(drive load fall_edge_ps)" \
    'BEGIN { printf "vload load_src 0 pwl(0 {vdd} %gp {vdd} %gp 0)\n", l + d - w / 2, l + d + w / 2 }')
rload load_src load $(drive load ohms)

* CML CLOCKS FROM THE TABLE, SHIFT MOVES CK2 AND CK4
$(cml_clock ck2 500 "${ck2}p + shift*1p")
$(cml_clock ck4 250 "${ck4}p + shift*1p")

* REGISTER OUTPUTS FOR SELECTORS 0 AND 4
$(register_inputs)

* RING
xring ck2c load s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd 0 onehot_ring
$(for p in 0 1 2 3 4 5 6 7; do echo "cw_s$p s$p 0 25f"; echo "cw_sb$p sb$p 0 25f"; done)

* SELECTORS 0 AND 4, THEIR RETIMING FLIP-FLOPS AND LEVEL SHIFTERS
xsel0 q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 q0_7 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 so0 sob0 vdd 0 sel8
xsel4 q4_0 q4_1 q4_2 q4_3 q4_4 q4_5 q4_6 q4_7 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 so4 sob4 vdd 0 sel8
xrt0 so0 ck2r t0 tb0 vdd 0 retime
xrt4 so4 ck2r t4 tb4 vdd 0 retime
cw_t0 t0 0 4f
cw_tb0 tb0 0 4f
cw_t4 t4 0 4f
cw_tb4 tb4 0 4f
xshift0 t0 tb0 l0p l0n nbias vcc vdd 0 cmos2cml
xshift4 t4 tb4 l4p l4n nbias vcc vdd 0 cmos2cml
cw_l0p l0p 0 10f
cw_l0n l0n 0 10f
cw_l4p l4p 0 10f
cw_l4n l4n 0 10f

* THE OTHER SIX SELECTORS ON THE PHASE LINES
* Each phase line carries the gates of two pass devices in every selector, 1 um each. The six
* selectors not simulated are these gates, held in inversion, which is their largest value.
$(for p in 0 1 2 3 4 5 6 7; do
    echo "xmds$p 0 s$p 0 0 sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u"
    echo "xmdsb$p vdd sb$p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u"
done)

* THE OTHER SIX RETIMING FLIP-FLOPS ON CK2R
* Each takes a 1.5/2.25 um inverter and a 0.74 um pass gate from the clock, held here as gate
* capacitance.
xmdrn 0 ck2r 0 0 sg13_lv_nmos w=13.44u l=0.13u ng=1 as=4.57p ad=4.57p ps=27.56u pd=27.56u
xmdrp vdd ck2r vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=1 as=4.59p ad=4.59p ps=27.68u pd=27.68u

* EACH CMOS CLOCK BUFFER CARRIES THE OTHER'S GATES
* The eight flip-flops on ck2c (eight times 2.24/2.25 um) and the ring's eight clock inverters on
* ck2r (eight times 0.74/1.12 um).
xmdfn 0 ck2c 0 0 sg13_lv_nmos w=17.92u l=0.13u ng=1 as=6.09p ad=6.09p ps=36.52u pd=36.52u
xmdfp vdd ck2c vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
xmdgn 0 ck2r 0 0 sg13_lv_nmos w=5.92u l=0.13u ng=1 as=2.01p ad=2.01p ps=12.52u pd=12.52u
xmdgp vdd ck2r vdd vdd sg13_lv_pmos w=8.96u l=0.13u ng=1 as=3.05p ad=3.05p ps=18.64u pd=18.64u

* 2 GHZ STAGE, Y0 AND THREE MORE ON THE CLOCK
* The sampling latches of selectors 0 and 4 feed y0, and the other six hold static inputs as
* clock load.
vstatic vcc lowlevel 0.28
xck2 ck2p ck2n c2p c2n nbias vcc 0 ckbuf units=10
cw_c2p c2p 0 70f
cw_c2n c2n 0 70f
xl2g0 l0p l0n c2n c2p k0p k0n 0 nbias vcc vdd 0 latch
xl2g4 l4p l4n c2n c2p k4p k4n 0 nbias vcc vdd 0 latch
$(for j in 1 2 3 5 6 7; do echo "xl2g$j vcc lowlevel c2n c2p k${j}p k${j}n 0 nbias vcc vdd 0 latch"; done)
cw_k0p k0p 0 15f
cw_k0n k0n 0 15f
cw_k4p k4p 0 15f
cw_k4n k4n 0 15f
xm2g0 k0p k0n k4p k4n c2p c2n y0p y0n nbias vcc vdd 0 mux2 units=16
xm2g1 vcc lowlevel vcc lowlevel c2p c2n y1p y1n nbias vcc vdd 0 mux2 units=16
xm2g2 vcc lowlevel vcc lowlevel c2p c2n y2p y2n nbias vcc vdd 0 mux2 units=16
xm2g3 vcc lowlevel vcc lowlevel c2p c2n y3p y3n nbias vcc vdd 0 mux2 units=16
cw_y0p y0p 0 15f
cw_y0n y0n 0 15f

* 4 GHZ STAGE AS THE LOAD OF Y0
xck4 ck4p ck4n c4p c4n nbias vcc 0 ckbuf units=15
cw_c4p c4p 0 25f
cw_c4n c4n 0 25f
xm4g0 y0p y0n vcc lowlevel c4p c4n ep en nbias vcc vdd 0 mux2 units=24
xm4g1 vcc lowlevel vcc lowlevel c4p c4n op on nbias vcc vdd 0 mux2 units=24

EOF
}

# SCANS
# One power-up, then both scans side by side, two ngspice runs at once. The retiming scan runs in
# a folder of its own and its figures are named retime_*.
body=$SIGNOFF_DIR/body.sp
body "" > "$body"
power_up "$body"
control=$(scan_control $step $limit $criterion "$stop" "$(eye_block)")
write_deck "phase bench, CMOS to 2 GHz" "$body" "$control"

retime=$SIGNOFF_DIR/retime
mkdir -p "$retime"
cp "$SIGNOFF_DIR/.spiceinit" "$SIGNOFF_DIR/state.ic" "$retime/"
body "+shift*1p" > "$retime/body.sp"
(
    SIGNOFF_DIR=$retime
    write_deck "phase bench, retiming flip-flops' capture" "$retime/body.sp" "$control"
    run_scan "$retime/deck.sp" $criterion
) > "$retime/figures.txt" 2> "$retime/errors.txt" &
retime_job=$!

run_scan "$SIGNOFF_DIR/deck.sp" $criterion
wait $retime_job || { cat "$retime/errors.txt" >&2; fail "the retiming scan failed"; }
sed 's/^/retime_/' "$retime/figures.txt"
