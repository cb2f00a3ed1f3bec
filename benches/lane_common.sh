# Sourced by the lane benches (lane_fixed.sh, lane.sh), which set bench before sourcing.

: "${SIGNOFF_HEADER:?$bench needs SIGNOFF_HEADER}"
: "${SIGNOFF_NETLIST:?$bench needs SIGNOFF_NETLIST}"
: "${SIGNOFF_DIR:?$bench needs SIGNOFF_DIR}"
: "${PDK_ROOT:?$bench needs PDK_ROOT}"

root=$(pwd)
bin=$root/build/bin
stop=${LANE_STOP:-12.5e-9} # frames 0 and 1 plus the pipeline and the long channel
powerup=${LANE_POWERUP:-1.2e-6} # supply ramp and bias start-up, clocks held
max_step=${LANE_MAX_STEP:-2e-12} # 3 ps moved the long-channel eye height 2.6% from the flip-flop lane
first_bit=2e-9             # start of phase 0 of frame 0
drives=${LANE_DRIVES:-$SIGNOFF_DIR/drives/drives.tsv}       # CMOS pin drives at the corner
register=${LANE_REGISTER:-$SIGNOFF_DIR/drives/register.txt} # the register's charge per frame
powerup_order=${LANE_POWERUP_ORDER:-vdd} # the supply that comes up first in the run that seeds the data run
lv_stress=${lv_stress:-0}  # 1 reads the lv stress of the whole lane, with a power-up in the other order too

# Supply nets of the lane's block groups, each behind a 0 V source vm_<net> in the lane
supply_groups="vdd_bias vcc_serialiser vdd_serialiser vcc_clock8 vcc_streams vdd_streams vcc_predrivers vdd_predrivers
    vdd_dacs vcc_trim vdd_trim vcc_driver"

# Development runs may point LANE_DRIVES and LANE_REGISTER at fixed drive and register files in
# place of the kit cells' run, LANE_NETLIST at a stand-in, which replaces the serialiser and the lane,
# CHANNELS at a folder of lighter channel models, LANE_STOP at a shorter run, LANE_POWERUP at a
# shorter power-up (a stand-in has no bias to start), LANE_MAX_STEP at another time step, and
# LANE_SAVE and LANE_WRITE at more vectors to keep and write for a look inside.
# LANE_POWERUP_ORDER=vcc seeds the data run from the power-up with vcc first.
channels=$(realpath "${CHANNELS:-channels}")
if [[ -n ${LANE_NETLIST:-} ]]; then
    lane_includes=".include \"$(realpath "$LANE_NETLIST")\""
else
    lane_includes=".include \"$root/lane/serialiser.sp\"
.include \"$root/lane/lane.sp\""
fi

fail() {
    echo "$bench: $*" >&2
    exit 1
}

[[ $powerup_order == vdd || $powerup_order == vcc ]] || fail "LANE_POWERUP_ORDER must be vdd or vcc, not $powerup_order"
awk -v t="$powerup" 'BEGIN { exit !(t >= 100e-9) }' ||
    fail "LANE_POWERUP of $powerup s ends before the late supply's ramp (40 to 60 ns) has settled"
other_order=vcc
[[ $powerup_order == vcc ]] && other_order=vdd

check_tools() {
    local tool
    for tool in "$@"; do
        [[ -x $bin/$tool ]] || fail "build/bin/$tool is missing, run make first"
    done
}

# DRAWN AMUX
# signoff labels the lane rows by the schematic cells, so the bench itself proves that every AMUX it
# simulates is the drawn one's extraction, before the long runs, and prints that with the rest.
# A stand-in lane has no AMUX.
check_extracted_amux() {
    if [[ -n ${LANE_NETLIST:-} ]]; then
        echo "$bench: stand-in lane, no AMUX to check" >&2
        return
    fi
    mkdir -p "$SIGNOFF_DIR"
    "$bin/measure" extracted --netlist "$SIGNOFF_NETLIST" --cell amux > "$SIGNOFF_DIR/amux_extracted.txt" ||
        fail "the AMUX in $SIGNOFF_NETLIST is not the extraction of its layout"
}

print_extracted_amux() {
    [[ -n ${LANE_NETLIST:-} ]] || cat "$SIGNOFF_DIR/amux_extracted.txt"
}

# CMOS PIN DRIVES
# The register's outputs and load are driven as the kit cells drive them at the corner, from the
# drive run that the benches at the corner share (benches/shared_run.sh). ck2c keeps its kit buffer.
characterise_drives() {
    if [[ -n ${LANE_DRIVES:-} || -n ${LANE_REGISTER:-} ]]; then
        [[ -s $drives && -s $register ]] || fail "LANE_DRIVES and LANE_REGISTER must both name files"
        return
    fi
    bash "$root/benches/shared_run.sh" drives > "$SIGNOFF_DIR/drives.log" 2>&1 ||
        fail "benches/drives.sh failed, see $SIGNOFF_DIR/drives.log"
    [[ -s $drives && -s $register ]] || fail "benches/drives.sh wrote no drive table"
}

# STIMULUS
# Writes the data and power-up stimulus of one channel with its own codes. The data runs a frame
# past the stop time so that the last compared bits see real neighbours.
write_stimulus() {
    local channel=$1 pre=$2 main=$3 post=$4 trim=$5 pd=$6 still frames
    local folder=$SIGNOFF_DIR/$channel
    frames=$(awk "BEGIN { print int($stop / 4e-9) + 2 }")
    mkdir -p "$folder"
    for still in 0 1; do
        "$bin/stimulus" --order lane/bit_order.tsv --clocks benches/lane_clocks.tsv --drives "$drives" --frames "$frames" \
            --pre "$pre" --main "$main" --post "$post" --trim "$trim" --pd "$pd" --still $still \
            --spice "$folder/stimulus$still.sp" --bits "$folder/serial.txt" ||
            fail "the stimulus writer failed on the $channel channel"
    done
    echo "$pd" > "$folder/taps_pd.txt"
}

lane_pins() {
    local pins="" bit bus
    for bit in $(seq 0 31); do pins+="r$bit "; done
    for bit in $(seq 32 63); do pins+="b$bit "; done
    pins+="ck2c load ck2p ck2n ck4p ck4n ck8p ck8n iref"
    for bus in pre main post trim; do
        for bit in 0 1 2 3 4 5; do pins+=" $bus$bit"; done
    done
    echo "$pins rref rcal_enable rcal_high pd padp padn vcc_lane vdd_lane 0"
}

# LV DEVICES
# Every terminal pair of every lv device in the lane, from a deck of the lane alone, and the nodes
# that the data run and the power-ups write for them.
lv_nodes=""
list_lv_pairs() {
    local folder=$SIGNOFF_DIR/lv netlists="$SIGNOFF_NETLIST"
    mkdir -p "$folder"
    if [[ -n ${LANE_NETLIST:-} ]]; then
        netlists+=",$(realpath "$LANE_NETLIST")"
    else
        netlists+=",$root/lane/serialiser.sp,$root/lane/lane.sp"
    fi
    printf '%s\nxlane %s lane\n.end\n' "lv devices of the lane" "$(lane_pins)" > "$folder/lane.sp"
    "$bin/driver" lv-pairs --deck "$folder/lane.sp" --netlists "$netlists" > "$folder/pairs.txt" ||
        fail "the lane's lv pair list failed"
    lv_nodes=$("$bin/driver" lv-nodes --pairs "$folder/pairs.txt" | tr '\n' ' ') || fail "the lane's lv node list failed"
    [[ -n $lv_nodes ]] || fail "the lane has no lv node"
}

# DECKS
write_deck() {
    local channel=$1 folder=$SIGNOFF_DIR/$1 net group_saves="" group_lets="" group_columns="" order
    mkdir -p "$folder"
    for net in $supply_groups; do
        group_saves+=" i(v.xlane.vm_$net)"
        group_lets+="let i$net = i(v.xlane.vm_$net)"$'\n'
        group_columns+=" i$net"
    done
    {
        echo "set num_threads=1"
        for model in psp103 psp103_nqs r3_cmc mosvar; do
            echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
        done
    } > "$folder/.spiceinit"

    # POWER-UP DECKS
    # The lane's operating point does not converge from a cold guess, because its latches are
    # bistable and the bias cell has a zero-current state. The lane is powered up instead, with
    # every clock held, until the bias has started, and the bias voltages reached there seed the
    # operating point of the run that follows. The lv stress reads a power-up in each order.
    for order in $powerup_order $([[ $lv_stress == 1 ]] && echo $other_order); do
        cat > "$folder/powerup_$order.sp" <<EOF
$bench power-up, $order first, $channel channel
$(deck_body "$channel" "$folder/stimulus1.sp")

$(powerup_supplies $order)

.control
save v(padp) v(padn) i(vvcc) i(vvdd) $lv_nodes
tran 100p $powerup 0 5n uic
$([[ $order == "$powerup_order" ]] && echo "wrnodev state.ic")
$([[ $lv_stress == 1 ]] && printf 'set wr_singlescale\nset wr_vecnames\nwrdata lv_powerup_%s.txt %s' "$order" "$lv_nodes")
.endc
.end
EOF
    done

    # DATA DECK
    cat > "$folder/deck.sp" <<EOF
$bench, $channel channel
$(deck_body "$channel" "$folder/stimulus0.sp")
.include "$folder/start.sp"

* SUPPLIES
vvcc vcc_lane 0 {vcc}
vvdd vdd_lane 0 {vdd}
vvddb vddb 0 {vdd}
vhost host 0 {vcc}

.control
save v(farp) v(farn) v(vcc_lane) v(vdd_lane) i(vvcc) i(vvdd)$group_saves ${LANE_SAVE:-} $lv_nodes
tran 1p $stop 0 $max_step
rusage all
set wr_singlescale
set wr_vecnames
$([[ $lv_stress == 1 ]] && echo "wrdata lv_data.txt $lv_nodes")
let vfar = v(farp) - v(farn)
let vcc = v(vcc_lane)
let vdd = v(vdd_lane)
let ivcc = i(vvcc)
let ivdd = i(vvdd)
$group_lets
linearize vfar vcc ivcc vdd ivdd$group_columns
wrdata far.txt vfar
wrdata supply.txt vcc ivcc vdd ivdd
wrdata groups.txt vcc ivcc vdd ivdd$group_columns
${LANE_WRITE:-}
.endc
.end
EOF
}

# POWER-UP SUPPLIES
# The early supply ramps from 0 to 20 ns and the late one from 40 to 60 ns. The host's supply and
# its current follow vcc, and the bench's tie cells, register outputs and ck2c buffer sit on vddb,
# which follows vdd. A vdd ramp has a corner every 200 ps. Each corner is a breakpoint, so the step
# stays within 200 ps while the serialiser's flip-flops and latches come alive. With 1 ns corners or
# more, Newton overshot there by volts until a model returned NaN, and the run stopped on a
# too-small time step.
vdd_ramp() {
    awk -v start="$1" 'BEGIN {
        printf "PWL(0 0"
        if (start > 0) printf " %gn 0", start
        for (i = 1; i <= 100; i++) {
            if (i % 10 == 1) printf "\n+"
            printf " %.1fn {vdd*%g}", start + 0.2 * i, i / 100
        }
        print ")"
    }'
}

powerup_supplies() {
    local vdd_start=0 vcc_start=40
    [[ $1 == vcc ]] && vdd_start=40 vcc_start=0
    echo "* SUPPLIES, $1 FIRST"
    echo "vvcc vcc_lane 0 PWL(0 0 ${vcc_start}n 0 $((vcc_start + 20))n {vcc})"
    echo "vhost host 0 PWL(0 0 ${vcc_start}n 0 $((vcc_start + 20))n {vcc})"
    echo "vvdd vdd_lane 0 $(vdd_ramp $vdd_start)"
    echo "vvddb vddb 0 $(vdd_ramp $vdd_start)"
}

# The bench's tie cells sit on vddb so that vvcc and vvdd carry the lane alone. The lane's supply nets
# are not called vcc and vdd because ngspice turns a node named like a parameter into {vcc} on an
# instance line of more than 100 nodes, which leaves the lane unpowered.
deck_body() {
    local channel=$1 stimulus=$2
    cat <<EOF
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
$lane_includes
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$channels/$channel.sp"
.include "$root/channels/farend.sp"
.include "$stimulus"

* LANE, CHANNEL AND FAR END
xlane $(lane_pins) lane
xchannel padp padn farp farn channel_$channel
xfar farp farn farend
EOF
}

# RUNS
# The data run's operating point starts from a seed of the power-up state. Only the bias cell, its
# nbias and ndac outputs, the trim rail and the calibration replica seed it at first. A nodeset on every node of the
# power-up cost about 950 CPU s of operating point, because ngspice clears each nodeset row against
# every circuit node in each iteration, and it still ended in gmin stepping at the point that 253
# of these nodes, the replica's 37 not yet among them, reached within 40 uV in a tenth of the time.
seed_bias() {
    awk '$2 ~ /^v\(xlane\.(xbias\.|xtrim\.|xrcal\.|nbias\)|ndac\))/ { sub(/^\.ic/, ".nodeset"); print }'
}

# The analog back end too: latches, AMUXes, 8 GHz clock buffer, predrivers, DACs, loads and driver.
seed_back_end() {
    awk '$2 ~ /^v\(xlane\.(xbias\.|xtrim\.|xrcal\.|nbias\)|ndac\)|xstreams\.|xpd_|xck8\.|xload_|xdac_|xdrv\.)/ { sub(/^\.ic/, ".nodeset"); print }'
}

# The first Newton iterations of the operating point meet NaN from a device model, and the point
# is then left to gmin stepping, which converges or fails with small changes to the matrix. At ss
# the short channel failed and the long one converged, and with rshunt the other way round. A data
# run whose operating point fails is run again from the next start, and its log is kept as
# run.failed_<start>_<solver>.log. Every start seeds from the same power-up state, and rshunt is
# 100 Mohm from every node to ground, about 60 uA from the supplies in all. The back-end seed (3)
# converged with KLU on both channels of the trained lane at tt, where the bias seed (1) failed with
# KLU on the long channel, and it converged with the default solver at tt, ss and ff on a channel
# in short mode, where the bias seed failed at ss. KLU took a fifth off the data run at tt with the
# same eye to the printed digit. Each channel tries the back-end seed with KLU first, then the start
# that the default solver has always taken in CI for its mode, then the rest. At ss, in the first CI
# run from the register's outputs, the back-end seed failed with KLU on both channels after about
# 25 CPU minutes each and with the default solver on the short channel after 36 more, and the bias
# seed with rshunt and the default solver converged on both, so ss tries that start first.
write_start() {
    case $1 in
        1) seed_bias < state.ic; echo ".option rshunt=1e8" ;;
        2) seed_bias < state.ic ;;
        3) seed_back_end < state.ic; echo ".option rshunt=1e8" ;;
    esac > start.sp
    [[ $2 == klu ]] && echo ".option klu" >> start.sp
    return 0
}

run_failed() {
    grep -q 'operating point could not be simulated\|Transient op failed\|timestep too small\|simulation(s) aborted' run.log
}

# A power-up that stops on a too-small time step runs again with a 2 ns step in place of 5 ns, and
# its failed log is kept as powerup_<order>.failed_5n.log. At ss the long channel's vdd-first
# power-up stopped at 51 ns, as vcc ramped, on a NaN in the driver's post pair, and converged with
# the 2 ns step, which costs about a fifth more CPU.
run_powerup() {
    local order=$1 status=0
    ngspice -b powerup_$order.sp > powerup_$order.log 2>&1 || status=$?
    if (( status != 0 )) || grep -q 'timestep too small\|simulation(s) aborted' powerup_$order.log; then
        mv powerup_$order.log powerup_$order.failed_5n.log
        sed 's/^tran 100p \([^ ]*\) 0 5n uic$/tran 100p \1 0 2n uic/' powerup_$order.sp > powerup_${order}_2n.sp
        grep -q '^tran 100p [^ ]* 0 2n uic$' powerup_${order}_2n.sp || return 1
        status=0
        ngspice -b powerup_${order}_2n.sp > powerup_$order.log 2>&1 || status=$?
    fi
    return $status
}

# The times builtin of the subshell gives the CPU time of all of its ngspice runs.
run_deck() {
    local folder=$SIGNOFF_DIR/$1 status=0 attempt attempts="3:klu 1:sparse 1:klu 2:klu 2:sparse 3:sparse"
    cd "$folder"
    [[ $(cat taps_pd.txt) == 1 ]] && attempts="3:klu 3:sparse 1:klu 1:sparse 2:klu 2:sparse"
    [[ ${SIGNOFF_CORNER:-tt} == ss ]] && attempts="1:sparse 3:sparse 1:klu 3:klu 2:klu 2:sparse"
    rm -f far.txt supply.txt groups.txt state.ic start.sp run.failed*.log lv_*.txt powerup_*.failed_5n.log powerup_*_2n.sp
    run_powerup $powerup_order || status=$?
    times > cpu_powerup.txt
    if (( status == 0 )) && [[ -s state.ic ]]; then
        for attempt in $attempts; do
            status=0
            write_start ${attempt%:*} ${attempt#*:}
            ngspice -b deck.sp > run.log 2>&1 || status=$?
            (( status != 0 )) || run_failed || break
            cp run.log run.failed_${attempt/:/_}.log
        done
    elif (( status == 0 )); then
        status=1
    fi
    times > cpu_data.txt
    if (( status == 0 )) && [[ $lv_stress == 1 ]]; then
        run_powerup $other_order || status=$?
    fi
    echo $status > status.txt
    times > cpu.txt
}

check_run() {
    local folder=$SIGNOFF_DIR/$1 log
    local logs="powerup_$powerup_order.log run.log"
    [[ $lv_stress == 1 ]] && logs+=" powerup_$other_order.log"
    [[ $(cat "$folder/status.txt") == 0 ]] || fail "ngspice failed on the $1 channel, see the logs in $folder"
    for log in $logs; do
        if grep -Eiq '^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|no such vector' "$folder/$log"; then
            fail "ngspice reported an error on the $1 channel, see $folder/$log"
        fi
    done
}

# Both channels side by side, each in its own ngspice process.
run_channels() {
    local channel long_job short_job long_status=0 short_status=0
    [[ $lv_stress == 1 ]] && list_lv_pairs
    for channel in long short; do write_deck $channel; done
    ( run_deck long ) &
    long_job=$!
    ( run_deck short ) &
    short_job=$!
    wait $long_job || long_status=$?
    wait $short_job || short_status=$?
    (( long_status == 0 && short_status == 0 )) || fail "a simulation job failed"
    for channel in long short; do check_run $channel; done
}

# MEASUREMENTS
measure_eye() {
    local channel=$1
    "$bin/measure" eye --wave "$SIGNOFF_DIR/$channel/far.txt" --bits "$SIGNOFF_DIR/$channel/serial.txt" \
        --first $first_bit --skip 0 --stop $stop > "$SIGNOFF_DIR/$channel/eye.txt" ||
        fail "no eye on the $channel channel"
}

# Energy over whole frames after the first data frame.
energy_from=$(awk "BEGIN { print $first_bit + 4e-9 }")
measure_energy() {
    local channel=$1
    "$bin/measure" energy --wave "$SIGNOFF_DIR/$channel/supply.txt" --register "$register" --from "$energy_from" \
        --stop $stop > "$SIGNOFF_DIR/$channel/energy.txt" || fail "no energy on the $channel channel"
}

# Current and energy of each block group over the same frames, checked against the bench sources.
measure_groups() {
    local channel=$1
    "$bin/measure" supply --wave "$SIGNOFF_DIR/$channel/groups.txt" --register "$register" --from "$energy_from" \
        --stop $stop > "$SIGNOFF_DIR/$channel/split.txt" || fail "no supply split on the $channel channel"
}

# LV STRESS
# Highest voltage across any lv device of the lane in each mode's data run and in its power-ups in
# both orders, and the highest of them. Each figure's pair and file go to the bench's log.
measure_lv_stress() {
    local channel case waves worst=$SIGNOFF_DIR/lv/figures.txt
    : > "$worst"
    for channel in long short; do
        for case in data powerup_vdd powerup_vcc; do
            waves=$SIGNOFF_DIR/$channel/lv_$case.txt
            [[ -s $waves ]] || fail "no lv voltages in $waves"
            "$bin/driver" lv-stress --pairs "$SIGNOFF_DIR/lv/pairs.txt" --waves "$waves" --name "lv_${channel}_${case}_v" \
                >> "$worst" || fail "the lv stress of the $channel channel's $case run failed"
        done
    done
    awk '$1 ~ /^lv_(long|short)_(data|powerup_vdd|powerup_vcc)_v$/ && $2 == "=" { cases++; if ($3 > worst) worst = $3 }
         END { if (cases != 6) exit 1; printf "lv_max_v = %.4f\n", worst }' "$worst" >> "$worst" ||
        fail "the lane's lv stress has not six cases"
}

print_lv_stress() {
    cat "$SIGNOFF_DIR/lv/figures.txt"
    echo "lv_pairs = $(wc -l < "$SIGNOFF_DIR/lv/pairs.txt")"
}

# CPU seconds of each channel's power-up, of its data run alone (operating point and transient), and
# the operating point's share of the data run's wall time from ngspice's own statistics
print_cpu() {
    local channel=$1 folder=$SIGNOFF_DIR/$1
    "$bin/measure" cpu --times "$folder/cpu_powerup.txt" --name "${channel}_powerup_cpu_s" || fail "no power-up CPU time"
    if [[ $lv_stress == 1 ]]; then
        "$bin/measure" cpu --times "$folder/cpu_data.txt" --name data > "$folder/cpu_data_s.txt" &&
            "$bin/measure" cpu --times "$folder/cpu.txt" --name all > "$folder/cpu_all_s.txt" ||
            fail "no CPU time of the second power-up"
        awk -v name="${channel}_powerup_${other_order}_cpu_s" '$2 == "=" { seconds[FILENAME] = $3 }
            END { if (length(seconds) != 2) exit 1; printf "%s = %.2f\n", name, seconds[ARGV[2]] - seconds[ARGV[1]] }' \
            "$folder/cpu_data_s.txt" "$folder/cpu_all_s.txt" || fail "no CPU time of the second power-up"
    fi
    awk -v name="${channel}_op_wall_s" '/^Total analysis time/ { total = $NF } /^Transient analysis time/ { transient = $NF }
        END { if (total == "" || transient == "") exit 1; printf "%s = %.1f\n", name, total - transient }' "$folder/run.log" ||
        fail "no ngspice statistics in $folder/run.log"
}

print_groups() {
    local channel=$1
    sed "s/^/${channel}_/" "$SIGNOFF_DIR/$channel/split.txt"
}
