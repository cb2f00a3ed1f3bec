set -euo pipefail

: "${SIGNOFF_HEADER:?a phase bench needs SIGNOFF_HEADER}"
: "${SIGNOFF_NETLIST:?a phase bench needs SIGNOFF_NETLIST}"
: "${SIGNOFF_DIR:?a phase bench needs SIGNOFF_DIR}"
: "${PDK_ROOT:?a phase bench needs PDK_ROOT}"

root=$(pwd)
bin=$root/build/bin
clocks=$root/benches/lane_clocks.tsv

fail() {
    echo "$bench: $*" >&2
    exit 1
}

[[ -x $bin/margin ]] || fail "build/bin/margin is missing, run make first"
[[ -f $clocks ]] || fail "$clocks is missing"
mkdir -p "$SIGNOFF_DIR"
{
    echo "set num_threads=1"
    for model in psp103 psp103_nqs r3_cmc mosvar; do
        echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    done
} > "$SIGNOFF_DIR/.spiceinit"

# CLOCK TABLE
# Lane time less a bench's origin is bench time. Every origin is a whole number of ck2c periods,
# so every clock of 500 ps or less keeps its table phase.
table_delay() {
    local name=$1 value
    value=$(awk -F'\t' -v name="$name" '$1 == name { print $3 }' "$clocks")
    [[ $value =~ ^[0-9.]+$ ]] || fail "no delay for $name in $clocks"
    echo "$value"
}

# PATTERN
# PRBS-7 from the all-ones state, the serial order of the lane.
prbs7() {
    local count=$1
    awk -v count="$count" 'BEGIN {
        state = 127
        for (i = 0; i < count; i++) {
            bit = (int(state / 64) + int(state / 32)) % 2
            state = (state * 2 + bit) % 128
            printf "%d ", bit
        }
        print ""
    }'
}

# CML data source behind 50 ohm: cml_source NAME FIRST_EDGE_PS BIT_PS BITS...
# Bit k holds from first + (k - 1) x bit to first + k x bit, bit 0 from time zero, 15 ps edges.
# Levels are set from vcc, so that they follow it in the power-up.
cml_source() {
    local name=$1 first=$2 width=$3
    shift 3
    awk -v name="$name" -v first="$first" -v width="$width" -v bits="$*" 'BEGIN {
        count = split(bits, bit, " ")
        for (side = 0; side < 2; side++) {
            line = "v" name (side ? "n" : "p") " " name (side ? "n" : "p") "_src vcc pwl(0 " level(bit[1], side)
            for (k = 2; k <= count; k++) {
                if (bit[k] == bit[k - 1]) continue
                edge = first + (k - 2) * width
                line = line sprintf(" %.2fp %s %.2fp %s", edge - 7.5, level(bit[k - 1], side), edge + 7.5, level(bit[k], side))
            }
            print line ")"
            printf "r%s%s %s%s_src %s%s 50\n", name, (side ? "n" : "p"), name, (side ? "n" : "p"), name, (side ? "n" : "p")
        }
    }
    function level(value, side) { return (value != side) ? "0" : "-0.28" }'
}

# CML clock source, two sides between vcc - 0.6 V and vcc behind 50 ohm each, so the pins see
# 0.3 V a side around the termination's centre tap: cml_clock NAME PERIOD_PS DELAY_EXPRESSION.
# Levels are set from vcc, as for the data.
cml_clock() {
    local name=$1 period=$2 delay=$3
    local high=$(awk -v p="$period" 'BEGIN { printf "%.2fp", p / 2 - 15 }')
    echo "v${name}p ${name}p_src vcc pulse(-0.6 0 {$delay} 15p 15p $high ${period}p)"
    echo "v${name}n ${name}n_src vcc pulse(0 -0.6 {$delay} 15p 15p $high ${period}p)"
    echo "r${name}p ${name}p_src ${name}p 50"
    echo "r${name}n ${name}n_src ${name}n 50"
}

# BIAS
# The bias cell starts from the power-up like the rest of the bench. The operating points
# converged only with 100 Mohm from every node to ground, 25 nA at vcc.
bias_block() {
    cat <<'EOF'
* BIAS
iiref vcc iref 100u
rhost iref 0 10meg
xbias iref nbias ndac vcc vdd 0 bias
.option rshunt=1e8
EOF
}

# SCAN
# The bench's deck prints "scan OFFSET EYE" for every offset, in ps and mV. A failed measure
# leaves 1e9 or -1e9 behind, and either stops the bench here.
# The deck solves with KLU, which took three fifths off an operating point at ss with the same
# iterations. A scan that fails with KLU runs again with the default solver, and the failed log is
# kept as run.klu_failed.log.
scan_failed() {
    grep -Eiq '^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector' "$1" ||
        awk '$1 == "scan" && ($3 > 1e8 || $3 < -1e8) { bad = 1 } END { exit !bad }' "$1"
}

run_scan() {
    local deck=$1 criterion=$2 status=0
    cd "$SIGNOFF_DIR"
    rm -f run.klu_failed.log
    # In a subshell of its own, so that its times hold this run and no other child of the bench
    # (phase_cmos runs its two scans side by side).
    (
        ngspice -b "$deck" > run.log 2>&1 || status=$?
        if (( status != 0 )) || scan_failed run.log; then
            mv run.log run.klu_failed.log
            status=0
            sed '/^\.option klu$/d' "$deck" > "${deck%.sp}_sparse.sp"
            ngspice -b "${deck%.sp}_sparse.sp" > run.log 2>&1 || status=$?
        fi
        echo $status > status.txt
        times > cpu.txt
    )
    status=$(cat status.txt)
    (( status == 0 )) || fail "ngspice failed, see $SIGNOFF_DIR/run.log"
    if grep -Eiq '^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector' run.log; then
        fail "ngspice reported an error, see $SIGNOFF_DIR/run.log"
    fi
    awk '$1 == "scan" { print $2, $3 }' run.log > scan.tsv
    [[ -s scan.tsv ]] || fail "the deck printed no scan points"
    if awk '{ if ($2 > 1e8 || $2 < -1e8) bad = 1 } END { exit !bad }' scan.tsv; then
        fail "a measure failed in the scan, see $SIGNOFF_DIR/run.log"
    fi
    "$bin/margin" --scan scan.tsv --criterion "$criterion" > margins.txt || fail "no margins from scan.tsv"
    cat margins.txt
    awk 'NR == 2 { total = 0
        for (i = 1; i <= 2; i++) { split($i, part, "m"); sub("s", "", part[2]); total += 60 * part[1] + part[2] }
        printf "cpu_s = %.0f\n", total }' cpu.txt
}

# SCAN CONTROL
# The table phase first, then each side on a grid of STEP out to LIMIT: the far end first, and
# where it fails, a bisection of the grid between the table phase and the far end for the last
# passing step. The margin tool interpolates between that step and the next, as it would on a
# full scan, because the passing steps of a side run unbroken from the table phase. A table phase
# that fails is followed by one step on each side only. In the deck, mode is 0 at the table phase,
# 1 for that single step, 2 at a far end and 3 while bisecting. The bench's eye block reads the run
# and leaves the smallest signed eye in mV in eye. For a look inside, PHASE_WRITE may hold a
# wrdata line that runs after each step, and PHASE_STEP and PHASE_LIMIT may change the scan.
scan_control() {
    local step=$1 limit=$2 criterion=$3 stop=$4 eye_block=$5 count
    count=$(( limit / step ))
    (( count >= 1 && count * step == limit )) || fail "the scan limit $limit ps is no whole number of $step ps steps"
    cat <<EOF
.control
set num_threads=1
option method=gear
${control_setup:-}
let offset = 0
let mode = 0
let side = -1
let low = 0
let high = $count
let middle = 0
let running = 1
while running > 0
  alterparam shift=\$&offset
  reset
  tran 1p $stop 0 2p
$eye_block
  ${PHASE_WRITE:-}
  echo "scan \$&offset \$&eye"
  let pass = eye ge $criterion
  let side_done = 0
  if mode eq 0
    if pass
      let mode = 2
      let offset = side*$count*$step
    else
      let mode = 1
      let offset = side*$step
    end
  else
    if mode eq 1
      let side_done = 1
    else
      if mode eq 2
        if pass
          let side_done = 1
        else
          let low = 0
          let high = $count
        end
      else
        if pass
          let low = middle
        else
          let high = middle
        end
      end
      if side_done eq 0
        if high - low > 1
          let mode = 3
          let middle = floor((low + high)/2)
          let offset = side*middle*$step
        else
          let side_done = 1
        end
      end
    end
  end
  if side_done
    if side < 0
      let side = 1
      if mode eq 1
        let offset = $step
      else
        let mode = 2
        let offset = $count*$step
      end
    else
      let running = 0
    end
  end
end
.endc
.end
EOF
}

# 8 GHZ BACK END
# The 4:2 stage on ck4 into the latches, AMUXes and predrivers as the lane wires them. With
# "sources" the 4:2 stage is fed by 4 Gb/s sources: a0 carries serial bits 4k, a1 4k + 1, b0
# 4k + 2 and b1 4k + 3, launched 30 ps after every ck2 edge at the pins, as the 2 GHz stage does.
# With "stage2" it takes y0 to y3 of the 2 GHz stage.
# back_end LATCH_CLOCK AMUX_CLOCK sources|stage2 (clock net stems of ckbuf outputs)
back_end() {
    local latch_clock=$1 amux_clock=$2 feed=$3 start k
    local inputs="a0p a0n b0p b0n a1p a1n b1p b1n"
    if [[ $feed == sources ]]; then
        local launch=$(awk -v d="$ck2" 'BEGIN { t = d + 30; while (t > 250) t -= 250; print t }')
        echo "* 4 GB/S DATA"
        for start in 0 1 2 3; do
            local bits=""
            for ((k = 0; k < ${#serial[@]} / 4; k++)); do bits+="${serial[4 * k + start]} "; done
            cml_source "$([[ $start -lt 2 ]] && echo a || echo b)$((start % 2))" "$launch" 250 $bits
        done
    else
        inputs="y0p y0n y1p y1n y2p y2n y3p y3n"
    fi
    set -- $inputs
    cat <<EOF

* 4:2 STAGE AS IN THE LANE
xck4 ck4p ck4n c4p c4n nbias vcc 0 ckbuf units=15
cw_c4p c4p 0 25f
cw_c4n c4n 0 25f
xm4g0 $1 $2 $3 $4 c4p c4n ep en nbias vcc vdd 0 mux2 units=24
xm4g1 $5 $6 $7 $8 c4p c4n op on nbias vcc vdd 0 mux2 units=24
cw_ep ep 0 20f
cw_en en 0 20f
cw_op op 0 20f
cw_on on 0 20f

* LATCHES, AMUXES AND PREDRIVERS AS IN THE LANE
xstreams ep en op on ${latch_clock}p ${latch_clock}n ${amux_clock}p ${amux_clock}n apre_p apre_n amain_p amain_n apost_p apost_n pdon nbias vcc vdd 0 streams
cw_apre_p apre_p 0 30f
cw_apre_n apre_n 0 30f
cw_amain_p amain_p 0 30f
cw_amain_n amain_n 0 30f
cw_apost_p apost_p 0 30f
cw_apost_n apost_n 0 30f
xpd_pre apre_p apre_n bpre_p bpre_n pdon nbias vcc vdd 0 predriver units=20
xpd_main amain_p amain_n bmain_p bmain_n pdon nbias vcc vdd 0 predriver units=50
xpd_post apost_p apost_n bpost_p bpost_n pdon nbias vcc vdd 0 predriver units=20
cw_bpre_p bpre_p 0 20f
cw_bpre_n bpre_n 0 20f
cw_bmain_p bmain_p 0 20f
cw_bmain_n bmain_n 0 20f
cw_bpost_p bpost_p 0 20f
cw_bpost_n bpost_n 0 20f
EOF
}

# AMUX EYE
# Each UI is read at the AMUX outputs a fixed time after the crossing of the AMUX clock that
# starts it, main against its serial bit, pre against the next and post against the one before.
# amux_eye CLOCK SAMPLE_PS FIRST_PS UIS LATENCY
amux_eye() {
    local clock=$1 sample=$2 first=$3 uis=$4 latency=$5
    cat <<EOF
  let ckd = v(${clock}p) - v(${clock}n)
  let pre = v(apre_p) - v(apre_n)
  let main = v(amain_p) - v(amain_n)
  let post = v(apost_p) - v(apost_n)
  let from = ($first + offset)*1p
  let eye = 1e9
  let k = 0
  while k < $uis
    let kk = k + 1
    let tc = 1e9
    meas tran tc when ckd=0 cross=\$&kk td=\$&from
    let ts = tc + $sample*1p
    let bit = k + $latency
    let vpre = -1e9
    let vmain = -1e9
    let vpost = -1e9
    meas tran vpre find pre at=\$&ts
    meas tran vmain find main at=\$&ts
    meas tran vpost find post at=\$&ts
    let signed = 1000*vmain*(2*serial[bit] - 1)
    if signed < eye
      let eye = signed
    end
    let signed = 1000*vpre*(2*serial[bit + 1] - 1)
    if signed < eye
      let eye = signed
    end
    let signed = 1000*vpost*(2*serial[bit - 1] - 1)
    if signed < eye
      let eye = signed
    end
    let k = k + 1
  end
EOF
}

# 2 GHZ STAGE
# Four mux2 on ck2 as the lane wires them: y0 takes l0 and l4, y1 l2 and l6, y2 l1 and l5, y3 l3
# and l7, so that level shifter j carries serial bits 8p + j.
stage_2g() {
    local j
    cat <<EOF
xck2 ck2p ck2n c2p c2n nbias vcc 0 ckbuf units=10
cw_c2p c2p 0 70f
cw_c2n c2n 0 70f
$(for j in 0 1 2 3 4 5 6 7; do
    echo "cw_l${j}p l${j}p 0 10f"
    echo "cw_l${j}n l${j}n 0 10f"
    echo "xl2g$j l${j}p l${j}n c2n c2p k${j}p k${j}n 0 nbias vcc vdd 0 latch"
    echo "cw_k${j}p k${j}p 0 15f"
    echo "cw_k${j}n k${j}n 0 15f"
done)
xm2g0 k0p k0n k4p k4n c2p c2n y0p y0n nbias vcc vdd 0 mux2 units=16
xm2g1 k2p k2n k6p k6n c2p c2n y1p y1n nbias vcc vdd 0 mux2 units=16
xm2g2 k1p k1n k5p k5n c2p c2n y2p y2n nbias vcc vdd 0 mux2 units=16
xm2g3 k3p k3n k7p k7n c2p c2n y3p y3n nbias vcc vdd 0 mux2 units=16
cw_y0p y0p 0 15f
cw_y0n y0n 0 15f
cw_y1p y1p 0 15f
cw_y1n y1n 0 15f
cw_y2p y2p 0 15f
cw_y2n y2n 0 15f
cw_y3p y3p 0 15f
cw_y3n y3n 0 15f
EOF
}


# POWER-UP
# The latches are bistable and the operating point of a larger bench may not converge from a cold
# guess. Each bench therefore powers up first, as the lane bench does: vdd ramps up in 10 ns and
# vcc over the next 200 ns, every clock is held at its level at time zero, and the node voltages
# after 1.2 us are held as .ic in the operating point of every run of the scan. The transient
# releases them. A nodeset seed left the operating point to gmin stepping, which failed at ss
# with NaN in the bias core, and a uic start from the same voltages kicked nbias down by 0.3 V
# through the devices' internal nodes, which uic sets to zero.
# power_up BODY writes state.ic.
power_up() {
    local body=$1 options
    # A power-up that stops on a too-small time step is tried once more with a tighter relative
    # tolerance. At ss the CMOS bench's power-up stalled at 8 ns, with vdd near 1 V and vcc at 0.
    for options in "" "reltol=5e-4"; do
        write_power_up "$body" "$options"
        rm -f "$SIGNOFF_DIR/state.ic"
        (cd "$SIGNOFF_DIR" && ngspice -b powerup.sp > powerup.log 2>&1) || true
        if [[ -s $SIGNOFF_DIR/state.ic ]] && awk '$1 == "nbias_end" { ok = ($2 > 0.4 && $2 < 0.65) } END { exit !ok }' "$SIGNOFF_DIR/powerup.log"; then
            return
        fi
        mv "$SIGNOFF_DIR/powerup.log" "$SIGNOFF_DIR/powerup.failed.log"
    done
    fail "the power-up failed twice, see $SIGNOFF_DIR/powerup.failed.log"
}

write_power_up() {
    local body=$1 options=$2
    cat > "$SIGNOFF_DIR/powerup.sp" <<EOF
$bench power-up
$(grep -v '^\.ic \|^\.nodeset ' "$body" | sed 's/ pulse(\([^ ]*\) .*/ \1/')
vvdd vdd 0 pwl(0 0 10n {vdd})
vvcc vcc 0 pwl(0 0 10n 0 210n {vcc})
.control
set num_threads=1
option method=gear $options
tran 100p 1.2u 0 5n uic
let nbias_end = v(nbias)[length(time) - 1]
echo "nbias_end \$&nbias_end"
wrnodev state.ic
.endc
.end
EOF
}

# DECK
# write_deck TITLE BODY CONTROL: the scan deck around a bench's body.
write_deck() {
    local title=$1 body=$2 control=$3
    cat > "$SIGNOFF_DIR/deck.sp" <<EOF
$title
.include "$body"
.include "$SIGNOFF_DIR/state.ic"

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
.option klu

$control
EOF
}
