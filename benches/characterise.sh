#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_HEADER:?characterise needs SIGNOFF_HEADER}"
: "${SIGNOFF_NETLIST:?characterise needs SIGNOFF_NETLIST}"
: "${SIGNOFF_DIR:?characterise needs SIGNOFF_DIR}"
: "${PDK_ROOT:?characterise needs PDK_ROOT}"

root=$(pwd)
model=$root/build/bin/model
out=$SIGNOFF_DIR/char
corner=${SIGNOFF_CORNER:-tt}
# Pulse runs at three sets of tap codes, pre main post. The first is the default preset and the
# others presets 15 and 0, so that every tap is measured at its top code and at two others, with
# about the same total current. The taps at code 0 give the feedthrough of a tap without current.
code_sets=("21 46 42" "63 32 63" "0 63 0")
pulse_folders=(pulse pulse_1 pulse_2)
read -r pre main post <<< "${code_sets[0]}"
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

fail() {
    echo "characterise: $*" >&2
    exit 1
}

[[ -x $model ]] || fail "build/bin/model is missing, run make first"
command -v ngspice >/dev/null || fail "ngspice is missing"
command -v python3 >/dev/null || fail "python3 is missing"
mkdir -p "$out"
rm -f "$out/corner.char"

for deck in rcal dac "${pulse_folders[@]}" zout; do
    mkdir -p "$out/$deck"
    {
        echo "set num_threads=1"
        for model_file in psp103 psp103_nqs r3_cmc mosvar; do
            echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$model_file.osdi"
        done
    } > "$out/$deck/.spiceinit"
done

# A static code is tied as the lane bench ties it: every pin 10 ohm from one sg13g2_tiehi or one
# sg13g2_tielo. Bit i of a code is floor(c/2^i) mod 2. The tie cells sit on a bench supply of their
# own, so that the codes stand from the start of the power-up. On the ramped vdd the power-up at ss
# stopped at 7 ns with a time step too small in the bias core.
code_ties() {
    local bus=$1 value=$2 bit
    if ! [[ $value =~ ^(0|[1-9][0-9]?)$ ]] || (( value > 63 )); then
        echo "characterise: code $value of $bus is not 0 to 63" >&2
        return 1
    fi
    for bit in 0 1 2 3 4 5; do
        if (( value >> bit & 1 )); then
            echo "rtie_$bus$bit code_high $bus$bit 10"
        else
            echo "rtie_$bus$bit code_low $bus$bit 10"
        fi
    done
}

for codes in "${code_sets[@]}"; do
    for code in $codes; do
        code_ties check "$code" > /dev/null || fail "the code sets hold a code outside 0 to 63"
    done
done

# A swept code goes through a kit buffer a bit.
swept_code() {
    local bus=$1 bit
    for bit in 0 1 2 3 4 5; do
        echo "b${bus}s$bit ${bus}s$bit 0 v = {vdd}*(floor((v(code) + 0.25)/$((1 << bit))) - 2*floor((v(code) + 0.25)/$((2 << bit))))"
        echo "xb${bus}$bit $bus$bit ${bus}s$bit vdd 0 sg13g2_buf_2"
    done
}

header() {
    cat <<EOF
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$stdcells"

* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iiref 0 iref dc 100u
xbias iref nbias ndac vcc vdd 0 bias
EOF
}

# The bias cell has a resting state with little current, so nbias must have come up.
nbias_up() {
    [[ -f $1 ]] && awk '$1 == "nbias_end" && $2 == "=" { ok = ($3 > 0.4 && $3 < 0.65) } END { exit !ok }' "$1"
}

# A deck with a power-up runs it first, and the times builtin of the subshell then gives the CPU
# time of both ngspice runs.
run_deck() {
    local folder=$out/$1 status=0 deck
    cd "$folder"
    rm -f powerup*.log run.log
    for deck in powerup.sp powerup_fine.sp powerup_uic.sp; do
        [[ -f $deck ]] || continue
        status=0
        rm -f state.ic
        ngspice -b $deck > powerup.log 2>&1 || status=$?
        if (( status == 0 )) && [[ -s state.ic ]] && nbias_up powerup.log; then
            break
        fi
        (( status != 0 )) || status=1
        mv powerup.log "${deck%.sp}.failed.log"
    done
    if (( status == 0 )); then
        ngspice -b deck.sp > run.log 2>&1 || status=$?
    fi
    echo $status > status.txt
    times > cpu.txt
}

check_deck() {
    local folder=$out/$1 log
    [[ $(cat "$folder/status.txt") == 0 ]] || fail "ngspice failed on the $1 deck, see the logs in $folder"
    for log in "$folder/powerup.log" "$folder/run.log"; do
        [[ -f $log ]] || continue
        if grep -Eiq '^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|no such vector|failed!' "$log"; then
            fail "ngspice reported an error on the $1 deck, see $log"
        fi
    done
    if [[ -f $folder/powerup.sp ]]; then
        nbias_up "$folder/powerup.log" || fail "the bias did not come up in the $1 power-up, see $folder/powerup.log"
    fi
    for file in "${@:2}"; do
        [[ -s $folder/$file ]] || fail "the $1 deck wrote no $file"
    done
}

# REPLICA AGAINST CODE
# The code is stepped through trim_shift in one DC sweep, with the 1 kohm reference in place.
cat > "$out/rcal/deck.sp" <<EOF
characterise: rcal comparator against trim code, $corner
$(header)
vcode code 0 0
$(swept_code c)
vens ens 0 {vdd}
xben en ens vdd 0 sg13g2_buf_2
xshift c0 c1 c2 c3 c4 c5 g0 g1 g2 g3 g4 g5 0 vcc vdd 0 trim_shift
xdut g0 g1 g2 g3 g4 g5 rref cmp_out en nbias vcc vdd 0 rcal
rref vcc rref 1k

.control
dc vcode 0 63 1
set wr_singlescale
wrdata rcal.txt v(cmp_out)
.endc
.end
EOF

# DAC CURRENT AGAINST CODE
# Tails held at 0.6 V, near the driver's own tail level.
cat > "$out/dac/deck.sp" <<EOF
characterise: tap DAC current against code, $corner
$(header)
vcode code 0 0
$(swept_code c)
vtpre tpre 0 0.6
vtmain tmain 0 0.6
vtpost tpost 0 0.6
xdac_pre c0 c1 c2 c3 c4 c5 tpre ndac vdd 0 tap_dac lsb=0.63492
xdac_main c0 c1 c2 c3 c4 c5 tmain ndac vdd 0 tap_dac lsb=3.1746
xdac_post c0 c1 c2 c3 c4 c5 tpost ndac vdd 0 tap_dac lsb=0.95238

.control
dc vcode 0 63 1
let pre_ma = -i(vtpre)*1000
let main_ma = -i(vtmain)*1000
let post_ma = -i(vtpost)*1000
set wr_singlescale
wrdata dac.txt pre_ma main_ma post_ma
.endc
.end
EOF

( run_deck rcal ) &
rcal_job=$!
( run_deck dac ) &
dac_job=$!
wait $rcal_job || fail "the rcal job failed"
wait $dac_job || fail "the dac job failed"
check_deck rcal rcal.txt
check_deck dac dac.txt

# CALIBRATION
# The logic reads the comparator high above vdd/2.
vdd_level=${SIGNOFF_VDD:?characterise needs SIGNOFF_VDD}
awk -v half="$(awk -v v="$vdd_level" 'BEGIN { print v/2 }')" '
    BEGIN { print "[rcal] code high" }
    NF == 2 && $1 ~ /^[-0-9.eE+]+$/ { printf "%d %d\n", int($1 + 0.5), ($2 > half ? 1 : 0); rows++ }
    END { if (rows != 64) exit 1 }' "$out/rcal/rcal.txt" > "$out/rcal_table.txt" ||
    fail "the rcal sweep did not give 64 codes"
"$model" calibrate --rcal "$out/rcal_table.txt" > "$out/calibrate.txt" 2>&1 ||
    fail "model calibrate failed, see $out/calibrate.txt"
trim=$(awk '$1 == "trim" && $2 == "=" { print $3 }' "$out/calibrate.txt")
calibration_fault=$(awk '$1 == "calibration_fault" && $2 == "=" { print $3 }' "$out/calibrate.txt")
[[ $trim =~ ^[0-9]+$ ]] && (( trim <= 63 )) || fail "no trim code in $out/calibrate.txt"
[[ $calibration_fault =~ ^[01]$ ]] || fail "no calibration_fault in $out/calibrate.txt"

# DRIVER CHAIN
# AMUXes, predrivers, DACs, driver, trimmed loads and pads with the lane's wire estimates.
# The driver pairs are fed n to p as in the lane, so a one on main puts padp high.
# chain PRE MAIN POST (tap codes)
chain() {
    cat <<EOF
vvddb vddb 0 {vdd}
xtiehi code_high vddb 0 sg13g2_tiehi
xtielo code_low vddb 0 sg13g2_tielo
$(code_ties pre $1)
$(code_ties main $2)
$(code_ties post $3)
$(code_ties trim "$trim")
rtie_pd code_low pd 10
xshift trim0 trim1 trim2 trim3 trim4 trim5 g0 g1 g2 g3 g4 g5 0 vcc vdd 0 trim_shift

* AMUXES
xamux_pre prea_p prea_n preb_p preb_n ck8p ck8n apre_p apre_n pd nbias vcc vdd 0 amux
xamux_main maina_p maina_n mainb_p mainb_n ck8p ck8n amain_p amain_n 0 nbias vcc vdd 0 amux
xamux_post posta_p posta_n postb_p postb_n ck8p ck8n apost_p apost_n pd nbias vcc vdd 0 amux

* PREDRIVERS, DACS, DRIVER, LOADS AND PADS
xpd_pre apre_p apre_n bpre_p bpre_n pd nbias vcc vdd 0 predriver units=20
xpd_main amain_p amain_n bmain_p bmain_n 0 nbias vcc vdd 0 predriver units=50
xpd_post apost_p apost_n bpost_p bpost_n pd nbias vcc vdd 0 predriver units=20
xdac_pre pre0 pre1 pre2 pre3 pre4 pre5 tpre ndac vdd 0 tap_dac lsb=0.63492
xdac_main main0 main1 main2 main3 main4 main5 tmain ndac vdd 0 tap_dac lsb=3.1746
xdac_post post0 post1 post2 post3 post4 post5 tpost ndac vdd 0 tap_dac lsb=0.95238
xdrv bpre_n bpre_p bmain_n bmain_p bpost_n bpost_p tpre tmain tpost padp padn vcc 0 driver
xload_p padp g0 g1 g2 g3 g4 g5 vcc load_trim
xload_n padn g0 g1 g2 g3 g4 g5 vcc load_trim
xpad_p padp vcc 0 pad_esd
xpad_n padn vcc 0 pad_esd

* WIRE LOADS
cw_ck8p ck8p 0 60f
cw_ck8n ck8n 0 60f
$(for net in apre amain apost; do echo "cw_${net}_p ${net}_p 0 30f"; echo "cw_${net}_n ${net}_n 0 30f"; done)
$(for net in bpre bmain bpost; do echo "cw_${net}_p ${net}_p 0 20f"; echo "cw_${net}_n ${net}_n 0 20f"; done)
cw_tpre tpre 0 15f
cw_tmain tmain 0 15f
cw_tpost tpost 0 15f
cw_padp padp 0 15f
cw_padn padn 0 15f

* FAR END
rfar_p padp centre 50
rfar_n padn centre 50
ccentre centre 0 1n
EOF
}

# LATCHES IN FRONT OF THE AMUXES
# The 8 GHz clock buffer and a latch at every AMUX input, on the lane's clock phase for that
# input, so the AMUXes see the latches' own swing, edges and clock to output delay at the
# corner. Each latch has its own source so that every tap and slot can carry its own pulse.
# Where a latch output also feeds the next latch of its stream in the lane, a load latch stands
# in for that input, on a buffer of its own so that the 8 GHz buffer drives the lane's seven
# latches and three AMUXes (xom is the odd master's clock load).
front() {
    cat <<EOF
* 8 GHZ CLOCK
xck8 ckpin_p ckpin_n ck8p ck8n nbias vcc 0 ckbuf units=30
xckl ckload_p ckload_n ckl_p ckl_n nbias vcc 0 ckbuf units=30
cw_ckl_p ckl_p 0 60f
cw_ckl_n ckl_n 0 60f

* LATCHES
* An a input is selected while ck8 is high, so its latch holds then and runs on ck8n.
xo1 prea_d_p prea_d_n ck8n ck8p prea_p prea_n 0 nbias vcc vdd 0 latch
xe1 preb_d_p preb_d_n ck8p ck8n preb_p preb_n 0 nbias vcc vdd 0 latch
xe2 maina_d_p maina_d_n ck8n ck8p maina_p maina_n 0 nbias vcc vdd 0 latch
xo2 mainb_d_p mainb_d_n ck8p ck8n mainb_p mainb_n 0 nbias vcc vdd 0 latch
xo3 posta_d_p posta_d_n ck8n ck8p posta_p posta_n pd nbias vcc vdd 0 latch
xe3 postb_d_p postb_d_n ck8p ck8n postb_p postb_n pd nbias vcc vdd 0 latch
vhigh high 0 {vcc}
vlow low 0 {vcc-0.28}
xom high low ck8p ck8n om_p om_n 0 nbias vcc vdd 0 latch

* LOAD LATCHES
xle2 preb_p preb_n ckl_n ckl_p le2_p le2_n 0 nbias vcc vdd 0 latch
xle3 maina_p maina_n ckl_p ckl_n le3_p le3_n 0 nbias vcc vdd 0 latch
xlo2 prea_p prea_n ckl_p ckl_n lo2_p lo2_n 0 nbias vcc vdd 0 latch
xlo3 mainb_p mainb_n ckl_n ckl_p lo3_p lo3_n 0 nbias vcc vdd 0 latch
$(for net in prea preb maina mainb posta postb om le2 le3 lo2 lo3; do echo "cw_${net}_p ${net}_p 0 10f"; echo "cw_${net}_n ${net}_n 0 10f"; done)
EOF
}

# CML sources from 50 ohm: a one puts p at vcc and n 280 mV below it.
# cml_input NAME PATTERN NET (the p and n nets are NET_p and NET_n)
cml_input() {
    local name=$1 pattern=$2 net=$3
    cat <<EOF
v${name}pat ${name}pat 0 $pattern
b${name}p ${name}sp 0 v = {vcc} - 0.28*(1 - v(${name}pat))
b${name}n ${name}sn 0 v = {vcc} - 0.28*v(${name}pat)
r${name}p ${name}sp ${net}_p 50
r${name}n ${name}sn ${net}_n 50
EOF
}

# The buffers' pins are driven as the lane bench drives them, 0.6 V a side around vcc - 0.3 V
# behind 50 ohm.
clock_pins() {
    local pattern=$1 pins
    echo "vckpat ckpat 0 $pattern"
    for pins in ckpin ckload; do
        cat <<EOF
b${pins}p ${pins}sp 0 v = {vcc} - 0.6*(1 - v(ckpat))
b${pins}n ${pins}sn 0 v = {vcc} - 0.6*v(ckpat)
r${pins}p ${pins}sp ${pins}_p 50
r${pins}n ${pins}sn ${pins}_n 50
EOF
    done
}

# PULSE PATTERN
# ck8 rises through its differential crossing at 107.5 ps + 125 ps k at the buffer's pins, and
# about buffer_ps later at the latches and AMUXes. The even bit of cycle k is selected while ck8
# is high and the odd bit while it is low. Each latch input changes in the middle of its latch's
# hold phase, so the latch output moves on the clock edge as it does in the lane: an even bit
# from 13.75 ps + buffer_ps + 125 ps k for 125 ps, an odd bit 62.5 ps later. One pulse a tap
# and slot, 14 cycles apart, then main alone: 1010 over cycles 100 to 107, zeros, and ones from
# cycle 116 for the edge. The runs at the other code sets stop once the last pulse has died out.
pulse_cycles=(16 30 44 58 72 86)
buffer_ps=8
stop=15.6e-9
pulses_stop=12.6e-9
pwl() {
    awk -v spans="$1" 'BEGIN {
        n = split(spans, s, " ")
        printf "pwl(0 0"
        for (i = 1; i <= n; i += 2) {
            printf " %gp 0 %gp 1 %gp 1 %gp 0", s[i] - 7.5, s[i] + 7.5, s[i + 1] - 7.5, s[i + 1] + 7.5
        }
        printf ")"
    }'
}
span() {
    awk -v start="$1" -v first="$2" -v last="$3" -v buffer="$buffer_ps" \
        'BEGIN { print start + buffer + 125 * first, start + buffer + 125 + 125 * last }'
}
even_span() { span 13.75 "$1" "$2"; }
odd_span() { span 76.25 "$1" "$2"; }

# POWER-UP
# The latches are bistable, and with them and the two buffers in the circuit the operating point
# failed at tt from the latches' start state, in gmin stepping through the bias cell. The chain is
# powered up instead with every source held at its level at time zero (vdd and iref first, vcc
# behind them), and the pulse run holds every node at the state reached there while it finds its
# operating point. The power-up starts from the operating point at zero supplies. With uic its
# first time point failed at ss in the bias cell's xq1, and with iref up at time zero the
# operating point failed at tt, so uic is only the last try. At ss, with a bias cell tried with
# resistor bleeds, the 5 ns step stopped with a time step too small in the trim shifter's clamp
# diode 4.2 ns into the vdd ramp, and the same power-up passed with a 2 ns step, so that is the
# second try.
# powerup_deck PRE MAIN POST STEP [uic]
powerup_deck() {
    cat <<EOF
characterise: power-up of the pulse circuit, $corner, trim $trim, codes $1 $2 $3
$(header | sed '/^vvcc \|^vvdd \|^iiref /d')
vvdd vdd 0 pwl(0 0 10n {vdd})
vvcc vcc 0 pwl(0 0 10n 0 210n {vcc})
iiref 0 iref pwl(0 0 10n 100u)
$(clock_pins 0)
$(for name in prea preb maina mainb posta postb; do cml_input $name 0 ${name}_d; done)
$(front)
$(chain $1 $2 $3)

.control
option method=gear
tran 100p 1.2u 0 $4 ${5:-}
let nbias_end = v(nbias)[length(time) - 1]
echo "nbias_end = \$&nbias_end"
wrnodev state.ic
.endc
.end
EOF
}

# pulse_deck PRE MAIN POST STOP
pulse_deck() {
    cat <<EOF
characterise: tap pulse responses, UI widths and edge, $corner, trim $trim, codes $1 $2 $3
$(header)

* CLOCK
$(clock_pins "pulse(0 1 100p 15p 15p 47.5p 125p)")

* DATA
$(cml_input prea "$(pwl "$(even_span 16 16)")" prea_d)
$(cml_input preb "$(pwl "$(odd_span 30 30)")" preb_d)
$(cml_input maina "$(pwl "$(even_span 44 44) $(even_span 100 107) $(even_span 116 124)")" maina_d)
$(cml_input mainb "$(pwl "$(odd_span 58 58) $(odd_span 116 124)")" mainb_d)
$(cml_input posta "$(pwl "$(even_span 72 72)")" posta_d)
$(cml_input postb "$(pwl "$(odd_span 86 86)")" postb_d)
$(front)
$(chain $1 $2 $3)
.include "state.ic"

* With every node held, the first Newton iterations of the operating point meet NaN in a device
* model at tt and ss and end in gmin stepping, and each iteration costs about 20 transient ones
* because ngspice clears every held row against every node. noopiter goes to gmin stepping at once,
* which reaches the same point in about half the time. At ff, where Newton converges at once, it
* costs about 2 s more.
.option noopiter

.control
tran 1p $4 0 2p
let vdiff = v(padp) - v(padn)
let vck = v(ck8p) - v(ck8n)
linearize vdiff vck
set wr_singlescale
wrdata pulse.txt vdiff vck
.endc
.end
EOF
}

for set in 0 1 2; do
    folder=$out/${pulse_folders[$set]}
    run_stop=$pulses_stop
    (( set != 0 )) || run_stop=$stop
    powerup_deck ${code_sets[$set]} 5n > "$folder/powerup.sp"
    powerup_deck ${code_sets[$set]} 2n > "$folder/powerup_fine.sp"
    powerup_deck ${code_sets[$set]} 5n uic > "$folder/powerup_uic.sp"
    pulse_deck ${code_sets[$set]} $run_stop > "$folder/deck.sp"
done

# OUTPUT IMPEDANCE
# The AMUX inputs sit at zero from bench sources and the clock is held low at the AMUX pins, with
# 50 ohm a side to the decoupled far end and a differential current into the pads. Each side
# then reads Zout in parallel with 50 ohm, and the 50 ohm is taken out. The latches are left
# out because the inputs are static, and the operating point converges without a power-up.
# Without the far end, or with the clock pins driven directly, the operating point failed at ff
# in the HBTs' thermal nodes.
cat > "$out/zout/deck.sp" <<EOF
characterise: odd-mode output impedance, $corner, trim $trim
$(header)
vckpat ckpat 0 0
bckp cksp 0 v = {vcc} - 0.28*(1 - v(ckpat))
bckn cksn 0 v = {vcc} - 0.28*v(ckpat)
rckp cksp ck8p 50
rckn cksn ck8n 50
$(for name in prea preb maina mainb posta postb; do cml_input $name 0 $name; done)
$(chain $pre $main $post)
iprobe padn padp dc 0 ac 1

.control
ac dec 20 10e6 40e9
let zside = 1/(2/(v(padp) - v(padn)) - 1/50)
let resistance_ohm = real(zside)
let reactance_ohm = imag(zside)
set wr_singlescale
wrdata zout.txt resistance_ohm reactance_ohm
.endc
.end
EOF

( run_deck zout ) || fail "the zout job failed"
check_deck zout zout.txt
pulse_jobs=()
for folder in "${pulse_folders[@]}"; do
    ( run_deck "$folder" ) &
    pulse_jobs+=($!)
done
for job in "${pulse_jobs[@]}"; do
    wait "$job" || fail "a pulse job failed"
done
for folder in "${pulse_folders[@]}"; do
    check_deck "$folder" pulse.txt
done

# CHAR FILE
python3 - "$out" "$corner" "$trim" "$calibration_fault" "${pulse_cycles[*]}" "$buffer_ps" \
    "${pulse_folders[*]}" "${code_sets[@]}" <<'PYTHON'
import sys
import numpy as np

out, corner, trim, fault = sys.argv[1:5]
cycles = [int(c) for c in sys.argv[5].split()]
buffer_ps = float(sys.argv[6])
folders = sys.argv[7].split()
code_sets = [dict(zip(("pre", "main", "post"), map(int, codes.split()))) for codes in sys.argv[8:]]
period = 125.0


def table(path, columns):
    rows = []
    for line in open(path):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(f) for f in fields]
        except ValueError:
            continue
        if len(values) != columns:
            sys.exit(f"characterise: {path}: row of {len(values)} columns, {columns} expected")
        rows.append(values)
    if not rows:
        sys.exit(f"characterise: {path} holds no rows")
    return np.array(rows)


dac = table(f"{out}/dac/dac.txt", 4)
if len(dac) != 64:
    sys.exit("characterise: the DAC sweep did not give 64 codes")
zout = table(f"{out}/zout/zout.txt", 3)


def crossings(time_ps, signal, level, rising, start, stop):
    found = []
    for i in range(int(start), int(stop)):
        a, b = signal[i] - level, signal[i + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            found.append(time_ps[i] + a / (a - b))
    return np.array(found)


class Run:
    """One pulse run: its waveform, and cycle k's ck8 rising edge at the AMUX pins as zero[k]."""

    def __init__(self, folder):
        wave = table(f"{out}/{folder}/pulse.txt", 3)
        self.time_ps = wave[:, 0] * 1e12
        self.vdiff = wave[:, 1] * 1000
        vck = wave[:, 2]
        if np.any(np.abs(np.diff(self.time_ps) - 1.0) > 1e-3):
            sys.exit(f"characterise: the {folder} waveform is not on a 1 ps grid")
        edges = crossings(self.time_ps, vck, 0.0, True, 50, len(vck) - 2)
        if len(edges) < 100:
            sys.exit(f"characterise: too few ck8 edges at the AMUX pins in {folder}")
        delay = np.median(edges - 107.5 - period * np.round((edges - 107.5) / period))
        # The latch inputs change in mid-hold only while the buffer delay stays near buffer_ps.
        if abs(delay - buffer_ps) > 20:
            sys.exit(f"characterise: ck8 reaches the AMUXes {delay:.1f} ps after the pins in {folder}, "
                     f"{buffer_ps:g} ps was assumed")
        self.zero = {k: 107.5 + period * k + delay for k in range(200)}

        # All-zeros level, folded over one clock period from cycles 8 to 15.
        self.start = self.zero[8]
        self.phase = np.arange(0, period)
        self.baseline = np.mean([self.at(self.start + period * n + self.phase) for n in range(8)], axis=0)

    def at(self, t):
        return np.interp(t, self.time_ps, self.vdiff)

    def zeros_level(self, t):
        return np.interp((t - self.start) % period, self.phase, self.baseline, period=period)


names = ["pre_even", "pre_odd", "main_even", "main_odd", "post_even", "post_odd"]
window = np.arange(-100, 1501)


def pulses(run, codes):
    columns = []
    for name, cycle in zip(names, cycles):
        tap = name.split("_")[0]
        current = dac[codes[tap], {"pre": 1, "main": 2, "post": 3}[tap]]
        t = run.zero[cycle] + window
        columns.append((run.at(t) - run.zeros_level(t)) / current)
    return columns


runs = [Run(folder) for folder in folders]
sets = [pulses(run, codes) for run, codes in zip(runs, code_sets)]
run = runs[0]
time_ps, zero, at = run.time_ps, run.zero, run.at
vdiff = run.vdiff

# Main alone: UI widths from the 1010 run, edge from the zeros to ones step.
level = np.mean(at(zero[102] + np.arange(0, 6 * period)))
first, last = np.searchsorted(time_ps, zero[102]), np.searchsorted(time_ps, zero[108])
rises = crossings(time_ps, vdiff, level, True, first, last)
falls = crossings(time_ps, vdiff, level, False, first, last)
if len(rises) < 4 or len(falls) < 4:
    sys.exit("characterise: the 1010 run gave too few crossings")
even, odd = [], []
for r in rises:
    after = falls[falls > r]
    if len(after) and after[0] - r < period:
        even.append(after[0] - r)
        nxt = rises[rises > after[0]]
        if len(nxt) and nxt[0] - r < 1.5 * period:
            odd.append(nxt[0] - after[0])
if len(even) < 3 or len(odd) < 3:
    sys.exit("characterise: the 1010 run gave too few UI widths")
low = np.mean(at(zero[111] + np.arange(0, 4 * period)))
high = np.mean(at(zero[120] + np.arange(0, 4 * period)))
first = np.searchsorted(time_ps, zero[115])
t20 = crossings(time_ps, vdiff, low + 0.2 * (high - low), True, first, first + 300)
t80 = crossings(time_ps, vdiff, low + 0.8 * (high - low), True, first, first + 300)
if not (high - low > 50 and len(t20) and len(t80)):
    sys.exit("characterise: the main edge was not found")

with open(f"{out}/corner.char.part", "w") as char:
    char.write(f"# Block runs of benches/characterise.sh at {corner}, schematic with estimated wire loads.\n")
    char.write("# Pulses per mA at the codes of [pulse_codes], [pulse] at set 0; DAC tails at 0.6 V.\n")
    char.write(f"corner {corner}\ntrim {trim}\ncalibration_fault {fault}\nunit_interval_ps 62.5\n")
    char.write(f"even_ui_ps {np.mean(even):.2f}\nodd_ui_ps {np.mean(odd):.2f}\nrise_ps {t80[0] - t20[0]:.2f}\n")
    char.write("[rcal] code high\n")
    char.write("".join(open(f"{out}/rcal_table.txt").readlines()[1:]))
    char.write("[dac] code pre_ma main_ma post_ma\n")
    for row in dac:
        char.write(f"{int(round(row[0]))} {row[1]:.5f} {row[2]:.5f} {row[3]:.5f}\n")
    char.write("[zout] frequency_hz resistance_ohm reactance_ohm\n")
    for row in zout:
        char.write(f"{row[0]:.6g} {row[1]:.5f} {row[2]:.5f}\n")
    for number, columns in enumerate(sets):
        char.write(f"[{'pulse' if number == 0 else f'pulse_{number}'}] time_ps " + " ".join(names) + "\n")
        for i, t in enumerate(window):
            char.write(f"{t} " + " ".join(f"{c[i]:.5f}" for c in columns) + "\n")
    char.write("[pulse_codes] set pre main post\n")
    for number, codes in enumerate(code_sets):
        char.write(f"{number} {codes['pre']} {codes['main']} {codes['post']}\n")
PYTHON
mv "$out/corner.char.part" "$out/corner.char"

cpu=$(cat "$out"/*/cpu.txt | awk 'NR % 2 == 0 { split($1, a, /[ms]/); total += a[1] * 60 + a[2] } END { printf "%.1f", total }')
echo "trim = $trim"
echo "calibration_fault = $calibration_fault"
echo "char_cpu_s = $cpu"
