#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_HEADER:?drives needs SIGNOFF_HEADER}"
: "${SIGNOFF_NETLIST:?drives needs SIGNOFF_NETLIST}"
: "${SIGNOFF_DIR:?drives needs SIGNOFF_DIR}"
: "${PDK_ROOT:?drives needs PDK_ROOT}"

root=$(pwd)
bin=$root/build/bin
out=$SIGNOFF_DIR/drives
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
frames=3
periods=2 # whole clkh periods of register charge, one rising and one falling output of each flop
stop=8.7n
flop_probes="10e-15 20e-15" # each cell's drive resistance from two probes on these loads
buf4_probes="30e-15 40e-15"
buf2_probes="10e-15 20e-15"

fail() {
    echo "drives: $*" >&2
    exit 1
}

for tool in stimulus drives; do
    [[ -x $bin/$tool ]] || fail "build/bin/$tool is missing, run make first"
done
command -v ngspice >/dev/null || fail "ngspice is missing"
rm -rf "$out"
mkdir -p "$out"
"$bin/stimulus" --order lane/bit_order.tsv --clocks benches/lane_clocks.tsv --frames $frames --kit 1 \
    --spice "$out/inputs.sp" --bits "$out/serial.txt" || fail "the stimulus writer failed"
read -r flop1 flop2 <<< "$flop_probes"
read -r buf41 buf42 <<< "$buf4_probes"
read -r buf21 buf22 <<< "$buf2_probes"

# Front-end inputs: r0 and b32 come from the measured flip-flops, the rest are held low.
inputs="ra"
for bit in $(seq 1 31); do inputs+=" 0"; done
inputs+=" rb"
for bit in $(seq 33 63); do inputs+=" 0"; done
retimed=$(for j in 0 1 2 3 4 5 6 7; do printf 't%s tb%s ' $j $j; done)

# DECK
# One flip-flop of each bank drives a selector input of the lane's front end through a 0 V source,
# from reset to a one and back, so that its delays, edges and load charge can be read. The other
# flip-flops of R and bank B hold a zero and load the clkh buffers as in the register. Probe cells
# on two loads give each cell's drive resistance. The supplies are split so that the register's
# charge per clock is that of the clkh buffers plus, for each flip-flop, the mean of a clock with
# and one without a new output, which is the PRBS activity.
cat > "$out/deck.sp" <<DECK
drives
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/lane/serialiser.sp"
.include "$stdcells"
.include "$out/inputs.sp"

* SUPPLIES
vvdd vdd 0 {vdd}
vvclock vclock 0 {vdd}
vvtoggle_a vtoggle_a 0 {vdd}
vvhold_a vhold_a 0 {vdd}
vvtoggle_b vtoggle_b 0 {vdd}
vvhold_b vhold_b 0 {vdd}

* RESET AND DATA OF THE MEASURED FLIP-FLOPS
* R takes a one at 1 ns and a zero at 5 ns, bank B at 3 ns and 7 ns.
vrst rst 0 PWL(0 0 300p 0 330p {vdd})
vda da 0 PWL(0 {vdd} 2985p {vdd} 3015p 0)
vdb db 0 PWL(0 {vdd} 4985p {vdd} 5015p 0)

* CLKH, CK2C AND LOAD BUFFERS
xbclkh clkh clkh_in vdd 0 sg13g2_buf_4
xbck2c ck2c_cell ck2c_in vdd 0 sg13g2_buf_4
xbload load_cell load_in vdd 0 sg13g2_buf_2

* CLKH DISTRIBUTION
xclk_a clka clkh vclock 0 sg13g2_buf_8
xclk_b clkb clkh vclock 0 sg13g2_inv_8
cw_clka clka 0 60f ; clock spine over 96 flops
cw_clkb clkb 0 60f

* MEASURED FLIP-FLOPS AND THEIR PINS
xra qa clka da rst vtoggle_a 0 sg13g2_dfrbpq_1
xrb qb clkb db rst vtoggle_b 0 sg13g2_dfrbpq_1
vmra qa ra 0
vmrb qb rb 0
xha ha clka 0 rst vhold_a 0 sg13g2_dfrbpq_1
xhb hb clkb 0 rst vhold_b 0 sg13g2_dfrbpq_1

* PROBES
xpa1 pa1 clka da rst vdd 0 sg13g2_dfrbpq_1
xpa2 pa2 clka da rst vdd 0 sg13g2_dfrbpq_1
xpb1 pb1 clkb db rst vdd 0 sg13g2_dfrbpq_1
xpb2 pb2 clkb db rst vdd 0 sg13g2_dfrbpq_1
cpa1 pa1 0 $flop1
cpa2 pa2 0 $flop2
cpb1 pb1 0 $flop1
cpb2 pb2 0 $flop2
xpck1 pck1 ck2c_in vdd 0 sg13g2_buf_4
xpck2 pck2 ck2c_in vdd 0 sg13g2_buf_4
cpck1 pck1 0 $buf41
cpck2 pck2 0 $buf42
xpld1 pld1 load_in vdd 0 sg13g2_buf_2
xpld2 pld2 load_in vdd 0 sg13g2_buf_2
cpld1 pld1 0 $buf21
cpld2 pld2 0 $buf22

* THE REST OF R AND BANK B, HOLDING
$(for bit in $(seq 1 60); do echo "xra$bit ra${bit}_q clka 0 rst vdd 0 sg13g2_dfrbpq_1"; done)
$(for bit in $(seq 1 28); do echo "xrb$bit rb${bit}_q clkb 0 rst vdd 0 sg13g2_dfrbpq_1"; done)

* CK2C AND LOAD PINS
vmck2c ck2c_cell ck2c 0
vmload load_cell load 0

* FRONT END
xfront $inputs ck2c load $retimed vdd 0 front_end
$(for j in 0 1 2 3 4 5 6 7; do echo "cw_t$j t$j 0 4f"; echo "cw_tb$j tb$j 0 4f"; done)

.control
tran 5p $stop 0 20p
let vdd = v(vdd)
let i_register_a = i(vmra)
let i_register_b = i(vmrb)
let i_ck2c = i(vmck2c)
let i_load = i(vmload)
let iclock = -i(vvclock)
let itoggle_a = -i(vvtoggle_a)
let ihold_a = -i(vvhold_a)
let itoggle_b = -i(vvtoggle_b)
let ihold_b = -i(vvhold_b)
let register_a = v(ra)
let register_b = v(rb)
let ck2c = v(ck2c)
let load = v(load)
let register_a_1 = v(pa1)
let register_a_2 = v(pa2)
let register_b_1 = v(pb1)
let register_b_2 = v(pb2)
let ck2c_1 = v(pck1)
let ck2c_2 = v(pck2)
let load_1 = v(pld1)
let load_2 = v(pld2)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vdd iclock itoggle_a ihold_a itoggle_b ihold_b register_a i_register_a register_b i_register_b ck2c i_ck2c load i_load register_a_1 register_a_2 register_b_1 register_b_2 ck2c_1 ck2c_2 load_1 load_2
rusage all
.endc
.end
DECK
{
    echo "set num_threads=1"
    for model in psp103 psp103_nqs r3_cmc mosvar; do
        echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    done
} > "$out/.spiceinit"

# RUN
status=0
( cd "$out" && ngspice -b deck.sp > run.log 2>&1 ) || status=$?
(( status == 0 )) || fail "ngspice failed, see $out/run.log"
if grep -Eiq '^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector' "$out/run.log"; then
    fail "ngspice reported an error, see $out/run.log"
fi
[[ -s $out/wave.txt ]] || fail "no waveform in $out"

# FIT
"$bin/drives" --wave "$out/wave.txt" --clocks benches/lane_clocks.tsv --periods $periods \
    --flop-probes "$flop1,$flop2" --buf4-probes "$buf41,$buf42" --buf2-probes "$buf21,$buf22" \
    --drives "$out/drives.tsv" --register "$out/register.txt" > "$out/figures.txt" || fail "the drive fit failed"
cat "$out/figures.txt"
