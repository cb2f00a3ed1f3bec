#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_HEADER:?driver needs SIGNOFF_HEADER}"
: "${SIGNOFF_NETLIST:?driver needs SIGNOFF_NETLIST}"
: "${SIGNOFF_DIR:?driver needs SIGNOFF_DIR}"
: "${PDK_ROOT:?driver needs PDK_ROOT}"

root=$(pwd)
bin=$root/build/bin
out=$SIGNOFF_DIR/driver
corner=${SIGNOFF_CORNER:-tt}
vdd_level=${SIGNOFF_VDD:?driver needs SIGNOFF_VDD}
pre=21 post=42             # default preset, main 46, for the impedance states and power-up
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

fail() {
    echo "driver: $*" >&2
    exit 1
}

for tool in model driver; do
    [[ -x $bin/$tool ]] || fail "build/bin/$tool is missing, run make first"
done
command -v ngspice >/dev/null || fail "ngspice is missing"

# Short-mode codes as the training sequencer sets them, {taps_pd, pre, main, post}
read -r short_pd short_pre short_main short_post < <(
    sed -n "s/^ *localparam logic \[18:0\] SHORT_CODES = {1'b\([01]\), 6'd\([0-9]*\), 6'd\([0-9]*\), 6'd\([0-9]*\)};.*/\1 \2 \3 \4/p" \
        rtl/training_sequencer.sv) || true
[[ ${short_post:-} =~ ^[0-9]+$ ]] || fail "no short-mode codes in rtl/training_sequencer.sv"
rm -rf "$out"
mkdir -p "$out"

spiceinit() {
    mkdir -p "$out/$1"
    {
        echo "set num_threads=1"
        for model_file in psp103 psp103_nqs r3_cmc mosvar; do
            echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$model_file.osdi"
        done
    } > "$out/$1/.spiceinit"
}

# A deck that asks for KLU and fails with it runs again with the default solver, and the failed
# log is kept as run.klu_failed.log.
run_deck() {
    local folder=$out/$1 status=0
    cd "$folder"
    rm -f run.klu_failed.log
    ngspice -b deck.sp > run.log 2>&1 || status=$?
    if grep -q '^\.option klu' deck.sp && { (( status != 0 )) || deck_failed run.log; }; then
        mv run.log run.klu_failed.log
        status=0
        sed '/^\.option klu/d' deck.sp > deck_sparse.sp
        ngspice -b deck_sparse.sp > run.log 2>&1 || status=$?
    fi
    echo $status > status.txt
    times > cpu.txt
}

deck_failed() {
    grep -Eiq '^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|no such vector|failed!|not available' "$1"
}

check_deck() {
    local folder=$out/$1 file
    [[ $(cat "$folder/status.txt") == 0 ]] || fail "ngspice failed on the $1 deck, see $folder/run.log"
    if deck_failed "$folder/run.log"; then
        fail "ngspice reported an error on the $1 deck, see $folder/run.log"
    fi
    for file in "${@:2}"; do
        [[ -s $folder/$file ]] || fail "the $1 deck wrote no $file"
    done
}

# Two decks at a time, or one after the other with DRIVER_JOBS=1 on a busy machine.
run_pair() {
    local first=$1 second=$2 first_job second_job
    if [[ ${DRIVER_JOBS:-2} == 1 ]]; then
        ( run_deck "$first" ) || fail "the $first job failed"
        ( run_deck "$second" ) || fail "the $second job failed"
        return
    fi
    ( run_deck "$first" ) &
    first_job=$!
    ( run_deck "$second" ) &
    second_job=$!
    wait $first_job || fail "the $first job failed"
    wait $second_job || fail "the $second job failed"
}

# Bit i of a code at vdd levels through a kit buffer. The code is a node voltage, so the
# scans can step it in one DC sweep.
code_bits() {
    local bus=$1 expression=$2 bit
    for bit in 0 1 2 3 4 5; do
        echo "b${bus}s$bit ${bus}s$bit 0 v = v(vdd)*(floor(($expression + 0.25)/$((1 << bit))) - 2*floor(($expression + 0.25)/$((2 << bit))))"
        echo "xb${bus}$bit $bus$bit ${bus}s$bit vdd 0 sg13g2_buf_2"
    done
}

# CML data from 50 ohm at the predriver inputs: a one puts p at vcc and n 280 mV below it.
cml_input() {
    local name=$1
    cat <<EOF
b${name}p ${name}sp 0 v = v(vcc) - 0.28*(1 - v(${name}_state))
b${name}n ${name}sn 0 v = v(vcc) - 0.28*v(${name}_state)
r${name}p ${name}sp ${name}_p 50
r${name}n ${name}sn ${name}_n 50
EOF
}

# BIAS
# The bias cell, except in the scan decks. There a code step that a plain Newton solve misses
# falls back to gmin stepping, and in one mismatch sample at tt that stepping failed in the
# bias cell's core. The scan decks take the driver block bench's stand-in: ndac is the host's
# 100 uA in a DAC unit diode behind the cell's 10 kohm, as in the cell, and nbias is 1.5 V
# through rppd into a unit device, about 100 uA at tt and following 1/R as the cell does.
bias_lines() {
    if [[ $1 == without_rcal ]]; then
        cat <<EOF
vnref nref 0 1.5
xrnbias nref nbias 0 rppd w=1u l=38.4u
xmnbias nbias nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmndac iref ndac 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrdac iref ndac 0 rppd w=1u l=38u
EOF
    else
        echo "xbias iref nbias ndac vcc vdd 0 bias"
    fi
}

# DRIVER CIRCUIT
# Predrivers, DACs, driver, trimmed loads and pads as in the lane, with trim_shift driving the
# loads and the replica, rcal with its reference, the bias cell, and the lane's wire estimates.
# Codes, data states, pd and enable are node voltages set by v sources that the decks alter.
# Main follows pre and post as the presets set it, round(63 (1 - pre/315 - post/210)), unless
# main_auto is 0 and main_set gives the code.
circuit() {
    local trim=$1 replica=${2:-with_rcal}
    cat <<EOF
* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iiref 0 iref dc 100u
$(bias_lines "$replica")

* CONTROLS
vpre_code pre_code 0 $pre
vmain_set main_set 0 0
vmain_auto main_auto 0 1
bmain_code main_code 0 v = v(main_set) + v(main_auto)*floor(63*(1 - v(pre_code)/315 - v(post_code)/210) + 0.5)
vpost_code post_code 0 $post
vtrim_code trim_code 0 $trim
vpre_state pre_state 0 0
vmain_state main_state 0 1
vpost_state post_state 0 0
vpd_level pd_level 0 0
ven_level en_level 0 0
$(code_bits pre "v(pre_code)")
$(code_bits main "v(main_code)")
$(code_bits post "v(post_code)")
$(code_bits trim "v(trim_code)")
bpds pds 0 v = v(vdd)*v(pd_level)
xbpd pd pds vdd 0 sg13g2_buf_2
bens ens 0 v = v(vdd)*v(en_level)
xben en ens vdd 0 sg13g2_buf_2

* DATA
$(cml_input pre)
$(cml_input main)
$(cml_input post)

* CALIBRATION
xshift trim0 trim1 trim2 trim3 trim4 trim5 g0 g1 g2 g3 g4 g5 0 vcc vdd 0 trim_shift
$([[ $replica == with_rcal ]] && echo "xrcal g0 g1 g2 g3 g4 g5 rref cmp_out en nbias vcc vdd 0 rcal" || echo "cw_rcal_g5 g5 0 20f")
rref vcc rref 1k

* DRIVER PATH
* The pairs are fed n to p as in the lane, so a one on main puts padp high.
xpd_pre pre_p pre_n bpre_p bpre_n pd nbias vcc vdd 0 predriver units=20
xpd_main main_p main_n bmain_p bmain_n 0 nbias vcc vdd 0 predriver units=50
xpd_post post_p post_n bpost_p bpost_n pd nbias vcc vdd 0 predriver units=20
xdac_pre pre0 pre1 pre2 pre3 pre4 pre5 tpre ndac vdd 0 tap_dac lsb=0.63492
xdac_main main0 main1 main2 main3 main4 main5 tmain ndac vdd 0 tap_dac lsb=3.1746
xdac_post post0 post1 post2 post3 post4 post5 tpost ndac vdd 0 tap_dac lsb=0.95238
xdrv bpre_n bpre_p bmain_n bmain_p bpost_n bpost_p tpre tmain tpost padp padn vcc 0 driver
xload_p padp g0 g1 g2 g3 g4 g5 vcc load_trim
xload_n padn g0 g1 g2 g3 g4 g5 vcc load_trim
xpad_p padp vcc 0 pad_esd
xpad_n padn vcc 0 pad_esd

* WIRE LOADS
$(for net in pre main post; do echo "cw_${net}_p ${net}_p 0 30f"; echo "cw_${net}_n ${net}_n 0 30f"; done)
$(for net in bpre bmain bpost; do echo "cw_${net}_p ${net}_p 0 20f"; echo "cw_${net}_n ${net}_n 0 20f"; done)
cw_tpre tpre 0 15f
cw_tmain tmain 0 15f
cw_tpost tpost 0 15f
cw_padp padp 0 15f
cw_padn padn 0 15f
$(for bit in 0 1 2 3 4 5; do echo "cw_g$bit g$bit 0 $((150 + 40 * bit))f"; done)
EOF
}

# Most code steps fail a plain Newton solve and go to gmin stepping, so a short iteration limit
# for the DC sweeps saves a third of their time with the same result.
header() {
    cat <<EOF
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$stdcells"
.options itl2=12
EOF
}

# LV PAIRS
# Every pair of terminals of every lv device in the circuit, bench buffers excepted. The scan
# decks leave rcal out, which is off in mission mode and costs half their time, and take the
# bias stand-in, so they have a list of their own.
for replica in with_rcal without_rcal; do
    circuit 0 $replica > "$out/circuit_$replica.sp"
    sed -i '1i driver circuit for the lv pair list' "$out/circuit_$replica.sp"
    "$bin/driver" lv-pairs --deck "$out/circuit_$replica.sp" --netlists "$SIGNOFF_NETLIST" --leaves sg13g2_buf_2 \
        > "$out/lv_pairs_$replica.txt" || fail "the lv pair list failed"
done
lv_nodes=$("$bin/driver" lv-nodes --pairs "$out/lv_pairs_with_rcal.txt" | tr '\n' ' ') || fail "the lv node list failed"
core_nodes=$("$bin/driver" lv-nodes --pairs "$out/lv_pairs_without_rcal.txt" | tr '\n' ' ') || fail "the lv node list failed"

# REPLICA AGAINST CODE
# The replica, trim_shift and the bias cell alone, because the driver path's operating point
# makes each of the 64 steps several times slower and sits at the long-mode state that the
# scans read anyway.
replica() {
    cat <<EOF
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iiref 0 iref dc 100u
xbias iref nbias ndac vcc vdd 0 bias
vtrim_code trim_code 0 0
$(code_bits trim "v(trim_code)")
vens ens 0 {vdd}
xben en ens vdd 0 sg13g2_buf_2
xshift trim0 trim1 trim2 trim3 trim4 trim5 g0 g1 g2 g3 g4 g5 0 vcc vdd 0 trim_shift
xrcal g0 g1 g2 g3 g4 g5 rref cmp_out en nbias vcc vdd 0 rcal
rref vcc rref 1k
$(for bit in 0 1 2 3 4 5; do echo "cw_g$bit g$bit 0 $((150 + 40 * bit))f"; done)
EOF
}
replica > "$out/circuit_replica.sp"
sed -i '1i driver replica circuit for the lv pair list' "$out/circuit_replica.sp"
"$bin/driver" lv-pairs --deck "$out/circuit_replica.sp" --netlists "$SIGNOFF_NETLIST" --leaves sg13g2_buf_2 \
    > "$out/lv_pairs_replica.txt" || fail "the lv pair list failed"
replica_nodes=$("$bin/driver" lv-nodes --pairs "$out/lv_pairs_replica.txt" | tr '\n' ' ') || fail "the lv node list failed"

spiceinit rcal
cat > "$out/rcal/deck.sp" <<EOF
driver: rcal comparator against trim code, $corner
$(header)
$(replica)

.control
dc vtrim_code 0 63 1
set wr_singlescale
wrdata rcal.txt v(cmp_out)
set wr_vecnames
wrdata lv_rcal.txt $replica_nodes
.endc
.end
EOF
( run_deck rcal ) || fail "the rcal job failed"
check_deck rcal rcal.txt lv_rcal.txt

# CALIBRATION BY THE LOGIC
awk -v half="$(awk -v v="$vdd_level" 'BEGIN { print v/2 }')" '
    BEGIN { print "[rcal] code high" }
    NF == 2 && $1 ~ /^[-0-9.eE+]+$/ { printf "%d %d\n", int($1 + 0.5), ($2 > half ? 1 : 0); rows++ }
    END { if (rows != 64) exit 1 }' "$out/rcal/rcal.txt" > "$out/rcal_table.txt" ||
    fail "the rcal sweep did not give 64 codes"
"$bin/model" calibrate --rcal "$out/rcal_table.txt" > "$out/calibrate.txt" 2>&1 ||
    fail "model calibrate failed, see $out/calibrate.txt"
trim=$(awk '$1 == "trim" && $2 == "=" { print $3 }' "$out/calibrate.txt")
calibration_fault=$(awk '$1 == "calibration_fault" && $2 == "=" { print $3 }' "$out/calibrate.txt")
[[ $trim =~ ^[0-9]+$ ]] && (( trim <= 63 )) || fail "no trim code in $out/calibrate.txt"
[[ $calibration_fault =~ ^[01]$ ]] || fail "no calibration_fault in $out/calibrate.txt"

# Controls of short mode, and back to long mode at the default preset
short_mode() {
    cat <<EOF
alter vpd_level dc=$short_pd
alter vmain_auto dc=0
alter vmain_set dc=$short_main
alter vpre_code dc=$short_pre
alter vpost_code dc=$short_post
EOF
}

long_mode() {
    cat <<EOF
alter vpd_level dc=0
alter vmain_auto dc=1
alter vmain_set dc=0
alter vpre_code dc=$pre
alter vpost_code dc=$post
EOF
}

# OUTPUT IMPEDANCE
# Long mode in two data states at the default preset: a long run (main and both taps at one, 14
# and 6 mA a side) and the bit before a transition (taps at zero, 20 and 0 mA). Short mode at the
# training's codes with main at one and at zero. The trim stays at the calibrated code, so the
# short-mode loads drop about half of the 0.5 V that the replica is calibrated at. A differential
# current into the pads with no far end reads half of the P to N impedance on each side.
impedance_run() {
    cat <<EOF
ac dec 40 10e6 8e9
let resistance = real(v(padp) - v(padn))/2
let reactance = imag(v(padp) - v(padn))/2
wrdata $1.txt resistance reactance
EOF
}

spiceinit impedance
cat > "$out/impedance/deck.sp" <<EOF
driver: output impedance in long and short mode, $corner, trim $trim
$(header)
$(circuit "$trim" without_rcal)
iprobe padn padp dc 0 ac 1

.control
set wr_singlescale
alter vpre_state dc=1
alter vpost_state dc=1
$(impedance_run long_run)
alter vpre_state dc=0
alter vpost_state dc=0
$(impedance_run transition)
$(short_mode)
$(impedance_run short_1)
alter vmain_state dc=0
$(impedance_run short_0)
.endc
.end
EOF

# FFE LEVELS
# Static levels into 50 ohm a side. De-emphasis scans post from 0 with main set as the presets
# set it, round(63 (1 - post/210)), and compares the bit after a transition (post at zero) with
# a long run (post at one). Preshoot scans pre with main at round(63 (1 - pre/315)) and compares
# the bit before a transition (pre at zero) with a long run. Each sweep is long mode, so the lv
# pairs are read at every point.
ffe_scans() {
    local tap other state
    for tap in post pre; do
        other=$([[ $tap == post ]] && echo pre || echo post)
        echo "alter v${other}_code dc=0"
        for state in 1 0; do
            echo "alter v${tap}_state dc=$state"
            echo "dc v${tap}_code 0 63 1"
            echo "let vdiff = v(padp) - v(padn)"
            echo "unset wr_vecnames"
            echo "wrdata ${tap}_$state.txt vdiff"
            echo "set wr_vecnames"
            echo "wrdata lv_${tap}_$state.txt $core_nodes"
        done
    done
}

spiceinit ffe
# Every code step ends in gmin stepping, and KLU with a 1 Tohm shunt on every node took a fifth
# off the sweeps at tt, with the same levels within 0.2 uV and lv node voltages within 0.1 mV.
cat > "$out/ffe/deck.sp" <<EOF
driver: FFE levels into 50 ohm, $corner, trim $trim
$(header)
.option klu rshunt=1e12
$(circuit "$trim" without_rcal)
rfar_p padp centre 50
rfar_n padn centre 50
ccentre centre 0 1n

.control
set wr_singlescale
alter vmain_state dc=1
$(ffe_scans)
.endc
.end
EOF


# SHORT MODE AND POWER-UP
# Short mode: main at 10 mA (code 32), both taps at code 0 and powered down, both data states.
# Then trim codes 0 and 63 in long mode with all 20 mA on one side, which the calibration's
# check step applies while the driver may be running.
# Power-up in each order is a stepped DC sweep of the late supply under the early one, in long
# mode at the default preset, with trim and codes at vdd levels through the kit buffers.
vcc_level=${SIGNOFF_VCC:?driver needs SIGNOFF_VCC}
spiceinit stress
cat > "$out/stress/deck.sp" <<EOF
driver: lv stress in short mode and at power-up, $corner, trim $trim
$(header)
$(circuit "$trim")
vdummy dummy 0 0
rfar_p padp centre 50
rfar_n padn centre 50
ccentre centre 0 1n

.control
set wr_singlescale
set wr_vecnames
$(short_mode)
alter vmain_state dc=1
dc vdummy 0 1 1
wrdata lv_short_1.txt $lv_nodes
alter vmain_state dc=0
dc vdummy 0 1 1
wrdata lv_short_0.txt $lv_nodes
$(long_mode)
alter vmain_state dc=1
dc vtrim_code 0 63 63
wrdata lv_trim_ends.txt $lv_nodes
alter vtrim_code dc=$trim
dc vvdd 0 $vdd_level 0.05
wrdata lv_vcc_first.txt $lv_nodes
alter vvdd dc=$vdd_level
dc vvcc 0 $vcc_level 0.05
wrdata lv_vdd_first.txt $lv_nodes
.endc
.end
EOF
run_pair ffe stress
( run_deck impedance ) || fail "the impedance job failed"
check_deck impedance long_run.txt transition.txt short_1.txt short_0.txt
check_deck ffe post_1.txt post_0.txt pre_1.txt pre_0.txt
check_deck stress lv_short_1.txt lv_short_0.txt lv_trim_ends.txt lv_vcc_first.txt lv_vdd_first.txt

# FIGURES
for tap in post pre; do
    paste "$out/ffe/${tap}_1.txt" "$out/ffe/${tap}_0.txt" | awk 'NF == 4 { print $1, $2, $4 }' > "$out/${tap}_levels.txt"
done
long_waves=$out/ffe/lv_post_1.txt,$out/ffe/lv_post_0.txt,$out/ffe/lv_pre_1.txt,$out/ffe/lv_pre_0.txt
short_waves=$out/stress/lv_short_1.txt,$out/stress/lv_short_0.txt
full=$out/lv_pairs_with_rcal.txt
core=$out/lv_pairs_without_rcal.txt
: > "$out/figures.txt"
: > "$out/figures.log"
figure() {
    "$bin/driver" "$@" >> "$out/figures.txt" 2>> "$out/figures.log" || fail "driver $1 failed, see $out/figures.log"
}
figure impedance --mode long --states "$out/impedance/long_run.txt,$out/impedance/transition.txt" --reference 50 --highest 8e9
figure impedance --mode short --states "$out/impedance/short_1.txt,$out/impedance/short_0.txt" --reference 50 --highest 8e9
figure ffe --levels "$out/post_levels.txt" --name deemphasis
figure ffe --levels "$out/pre_levels.txt" --name preshoot
figure lv-stress --pairs "$core" --name lv_long_v --waves "$long_waves"
figure lv-stress --pairs "$out/lv_pairs_replica.txt" --name lv_calibration_v --waves "$out/rcal/lv_rcal.txt"
figure lv-stress --pairs "$full" --name lv_trim_ends_v --waves "$out/stress/lv_trim_ends.txt"
figure lv-stress --pairs "$full" --name lv_short_v --waves "$short_waves"
figure lv-stress --pairs "$full" --name lv_vcc_first_v --waves "$out/stress/lv_vcc_first.txt"
figure lv-stress --pairs "$full" --name lv_vdd_first_v --waves "$out/stress/lv_vdd_first.txt"

# Every case must have given its figure.
awk '$1 ~ /^lv_(long|calibration|trim_ends|short|vcc_first|vdd_first)_v$/ && $2 == "=" { cases++; if ($3 > worst) worst = $3 }
     END { if (cases != 6) exit 1; printf "lv_stress_v = %.4f\n", worst }' "$out/figures.txt" >> "$out/figures.txt" ||
    fail "an lv stress case is missing"

cat "$out/figures.txt"
echo "trim = $trim"
echo "calibration_fault = $calibration_fault"
cat "$out"/*/cpu.txt | awk 'NR % 2 == 0 { split($1, a, /[ms]/); total += a[1] * 60 + a[2] } END { printf "driver_cpu_s = %.1f\n", total }'
