latch chain on the 8 GHz clock buffer

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 pwl(0 {vdd*vddon} 20n {vdd*(vddon+ramp)})
vmeasl vcc vccl 0                ; current of the measured latch
vmeasb vcc vccb 0                ; current of the clock buffer

* BIAS
* The host sources iref from vcc. ndac is not used here.
* The bias cell runs from vdd alone, so the first run holds vdd at 0 V to take the bias away.
* The power-up run ramps vdd from there.
.param vddon=0 ramp=0
iiref vcc iref 100u
rhost iref 0 10meg                ; host source output resistance
xbias iref nbias ndac vcc vdd 0 bias

* POWER DOWN
* pd of the measured latch rises at 4.2 ns, after the mission-mode measurements
vpdin pdin 0 pwl(0 0 4.2n 0 4.25n {vdd}) td={hold}
xpdbuf pd pdin vdd 0 sg13g2_buf_2
xpdon pdon 0 vdd 0 sg13g2_buf_2

* CLOCK AT THE PINS
vckp ckpsrc 0 pulse({vcc-0.6} {vcc} {hold} 15p 15p 47.5p 125p)
vckn cknsrc 0 pulse({vcc} {vcc-0.6} {hold} 15p 15p 47.5p 125p)
rckp ckpsrc pinp 50
rckn cknsrc pinn 50
xckbuf pinp pinn ckp ckn nbias vccb 0 ckbuf units=30

* CLOCK LOAD
* Three AMUX clock followers at 0.22 mA, and the clock wiring
xqkp1 vcc ckp ekp1 0 npn13G2 Nx=1
xqkp2 vcc ckp ekp2 0 npn13G2 Nx=1
xqkp3 vcc ckp ekp3 0 npn13G2 Nx=1
xqkn1 vcc ckn ekn1 0 npn13G2 Nx=1
xqkn2 vcc ckn ekn2 0 npn13G2 Nx=1
xqkn3 vcc ckn ekn3 0 npn13G2 Nx=1
xrkp1 ekp1 0 0 rppd w=1u l=28u
xrkp2 ekp2 0 0 rppd w=1u l=28u
xrkp3 ekp3 0 0 rppd w=1u l=28u
xrkn1 ekn1 0 0 rppd w=1u l=28u
xrkn2 ekn2 0 0 rppd w=1u l=28u
xrkn3 ekn3 0 0 rppd w=1u l=28u
ckp1 ekp1 0 30f
ckp2 ekp2 0 30f
ckp3 ekp3 0 30f
ckn1 ekn1 0 30f
ckn2 ekn2 0 30f
ckn3 ekn3 0 30f
cwckp ckp 0 150f
cwckn ckn 0 150f

* DATA SOURCE
* Repeating 16-bit pattern 1011000111100100 at 8 Gb/s, CML levels behind 50 ohm,
* edges in the middle of the hold phase of the first latch
.param hi={vcc} lo={vcc-0.28}
vdp dpsrc 0 pwl(0 {lo} 112.5p {lo} 127.5p {hi} 237.5p {hi} 252.5p {lo} 362.5p {lo} 377.5p {hi}
+ 612.5p {hi} 627.5p {lo} 987.5p {lo} 1002.5p {hi} 1487.5p {hi} 1502.5p {lo}
+ 1737.5p {lo} 1752.5p {hi} 1862.5p {hi} 1877.5p {lo} 2000p {lo}) r=0 td={hold}
vdn dnsrc 0 pwl(0 {hi} 112.5p {hi} 127.5p {lo} 237.5p {lo} 252.5p {hi} 362.5p {hi} 377.5p {lo}
+ 612.5p {lo} 627.5p {hi} 987.5p {hi} 1002.5p {lo} 1487.5p {lo} 1502.5p {hi}
+ 1737.5p {hi} 1752.5p {lo} 1862.5p {lo} 1877.5p {hi} 2000p {hi}) r=0 td={hold}
rdp dpsrc dp 50
rdn dnsrc dn 50

* LATCH CHAIN
* x2 is measured. It runs on the opposite phase to x1 and x3.
x1 dp dn ckp ckn q1p q1n pdon nbias vcc vdd 0 latch
x2 q1p q1n ckn ckp q2p q2n pd nbias vccl vdd 0 latch
x3 q2p q2n ckp ckn q3p q3n pdon nbias vcc vdd 0 latch

* OTHER CLOCK LOADS
* Three more latches complete the six on the 8 GHz clock
vstatic lowlevel 0 {vcc-0.28}
x4 vcc lowlevel ckp ckn q4p q4n pdon nbias vcc vdd 0 latch
x5 vcc lowlevel ckn ckp q5p q5n pdon nbias vcc vdd 0 latch
x6 vcc lowlevel ckp ckn q6p q6n pdon nbias vcc vdd 0 latch

* LATCH OUTPUT LOADS
* Each output drives an AMUX data pair (Nx=1 on a 2.5 mA tail) and 20 fF of wire a side
xqa1p vcc q1p ea1 0 npn13G2 Nx=1
xqa1n vcc q1n ea1 0 npn13G2 Nx=1
xra1 ea1 0 0 rppd w=2u l=4.28u
xqa2p vcc q2p ea2 0 npn13G2 Nx=1
xqa2n vcc q2n ea2 0 npn13G2 Nx=1
xra2 ea2 0 0 rppd w=2u l=4.28u
xqa3p vcc q3p ea3 0 npn13G2 Nx=1
xqa3n vcc q3n ea3 0 npn13G2 Nx=1
xra3 ea3 0 0 rppd w=2u l=4.28u
cwq1p q1p 0 20f
cwq1n q1n 0 20f
cwq2p q2p 0 20f
cwq2n q2n 0 20f
cwq3p q3p 0 20f
cwq3n q3n 0 20f

* START STATE
* The latches are bistable, and the operating point converges only from a start state.
.nodeset v(q1p)={vcc} v(q1n)={vcc-0.28} v(q2p)={vcc} v(q2n)={vcc-0.28} v(q3p)={vcc} v(q3n)={vcc-0.28}
.nodeset v(q4p)={vcc} v(q4n)={vcc-0.28} v(q5p)={vcc} v(q5n)={vcc-0.28} v(q6p)={vcc} v(q6n)={vcc-0.28}
.nodeset v(pd)=0 v(pdon)=0

* BIAS START STATE
* The CML blocks reach their operating point only through gmin stepping, which loses the
* bandgap core of the bias cell and fails. The bench therefore powers up first, with every
* source held at its level at time zero, and the operating point of the mission run holds
* nbias and the core's PMOS gate line at the values reached there. The transient releases
* them. The other core nodes start from the power-up too, so no value depends on the corner.
.param hold=0
.param nbias_start=0 pgate_start=0
.param core_a_start=0 core_b_start=0 core_q2_start=0 amp_bias_start=0
.param amp_tail_start=0 amp_mirror_start=0 sense_start=0 kick_start=0
.ic v(nbias)={vddon*nbias_start} v(xbias.pgate)={vddon*pgate_start}
.nodeset v(xbias.core_a)={vddon*core_a_start} v(xbias.core_b)={vddon*core_b_start} v(xbias.core_q2)={vddon*core_q2_start}
.nodeset v(xbias.amp_bias)={vddon*amp_bias_start} v(xbias.amp_tail)={vddon*amp_tail_start}
.nodeset v(xbias.amp_mirror)={vddon*amp_mirror_start} v(xbias.sense)={vddon*sense_start} v(xbias.kick)={vddon*kick_start}
.option rshunt=1e12                   ; a few pA, part of the one setup that converged at every corner

.control
set num_threads=1
option method=gear

* A failed measure keeps its old value, so every measure starts from 1e9 and any value
* left above 1e8 stops the run before a figure is printed.
let failed = 0

* NO BIAS
* vdd at 0 V with vcc, clock and data up, as in a vcc-first power-up before the bias cell
* starts. Highest lv drain of x2, its cascodes included, and of the clock buffer.
tran 1p 2n 0 1p
let nbias_max = 1e9
let nbias_max = vecmax(v(nbias))
if nbias_max > 0.05
  echo "error: nbias not down with vdd at 0 V"
  let failed = failed + 1
end
let nobias_lv_max_v = -1e9
foreach node x2.sink x2.drain x2.cascode x2.shiftp x2.shiftn xckbuf.sink
  let drain = 1e9
  meas tran drain max v($node) from=500p to=2000p
  if drain > 1e8
    let failed = failed + 1
  end
  if drain > nobias_lv_max_v
    let nobias_lv_max_v = drain
  end
end

* Vectors live in the plot of their run, so the result is carried over as a variable.
set nobias_figure = "$&nobias_lv_max_v"
set nobias_failed = "$&failed"

* POWER-UP
* vdd ramps up in 20 ns under vcc with clocks and data held, and the bias settles within
* about 1 us. Its nodes at the end are the start values of the mission run. A step of both
* supplies from zero (uic) stopped at the first time point in the bias core.
alterparam ramp=1
alterparam hold=1
reset
tran 5n 2u 0 5n
let settle_from = 1e9
let settle_to = 1e9
meas tran settle_from find v(nbias) at=1.8u
meas tran settle_to find v(nbias) at=2u
if (settle_from > 1e8) | (settle_to > 1e8)
  echo "error: the power-up stopped before its end"
  quit 1
end
if abs(settle_to - settle_from) > 1e-3
  echo "error: nbias moves from $&settle_from to $&settle_to V at the end of the power-up"
  let failed = $nobias_failed + 1
  set nobias_failed = "$&failed"
end
let last = length(time) - 1
let start = v(nbias)[last]
alterparam nbias_start = $&start
let start = v(xbias.pgate)[last]
alterparam pgate_start = $&start
let start = v(xbias.core_a)[last]
alterparam core_a_start = $&start
let start = v(xbias.core_b)[last]
alterparam core_b_start = $&start
let start = v(xbias.core_q2)[last]
alterparam core_q2_start = $&start
let start = v(xbias.amp_bias)[last]
alterparam amp_bias_start = $&start
let start = v(xbias.amp_tail)[last]
alterparam amp_tail_start = $&start
let start = v(xbias.amp_mirror)[last]
alterparam amp_mirror_start = $&start
let start = v(xbias.sense)[last]
alterparam sense_start = $&start
let start = v(xbias.kick)[last]
alterparam kick_start = $&start
alterparam vddon=1
alterparam ramp=0
alterparam hold=0
reset

* MISSION MODE, THEN POWER DOWN
tran 0.5p 6.5n 0 0.5p
let failed = $nobias_failed

* BIAS UP
* The core has a second resting state with little current, so nbias must be near its own level.
let nbias_low = 1e9
let nbias_high = 1e9
let nbias_low = vecmin(v(nbias))
let nbias_high = vecmax(v(nbias))
if (nbias_low < 0.4) | (nbias_high > 0.65)
  echo "error: nbias from $&nbias_low to $&nbias_high V in mission mode"
  let failed = failed + 1
end

* A start value out of date shows as nbias moving away from it once released.
* The average is taken because the tails kick nbias at every switching edge.
let nbias_first = 0
let nbias_mean = 1
let nbias_first = v(nbias)[0]
let nbias_area = integ(v(nbias))
let nbias_mean = nbias_area[length(nbias_area) - 1]/time[length(time) - 1]
if abs(nbias_mean - nbias_first) > 0.002
  echo "error: nbias averages $&nbias_mean V against a start value of $&nbias_first V"
  let failed = failed + 1
end

let ckdiff = v(ckp) - v(ckn)
let q2diff = v(q2p) - v(q2n)

* LEVELS
* Read 12 ps ahead of a clock crossing, where the clock glitch has died out
let cross_one = 1e9
let cross_zero = 1e9
meas tran cross_one when ckdiff=0 cross=1 td=3300p
meas tran cross_zero when ckdiff=0 cross=1 td=2850p
let at_one = cross_one - 12p
let at_zero = cross_zero - 12p
let qhigh_p = 1e9
let qlow_p = 1e9
let qhigh_n = 1e9
let qlow_n = 1e9
meas tran qhigh_p find v(q2p) at=$&at_one
meas tran qlow_p find v(q2p) at=$&at_zero
meas tran qhigh_n find v(q2n) at=$&at_zero
meas tran qlow_n find v(q2n) at=$&at_one

* EYE
* x2 is read at the closing edges of x3 over the 16-bit pattern. The smallest signed
* opening at the best alignment is kept, so a wrong bit gives a negative eye.
let sample = 0*vector(16)
let k = 0
while k < 16
  let kk = k + 1
  let tclose = 1e9
  let vclose = 1e9
  meas tran tclose when ckdiff=0 fall=$&kk td=2000p
  meas tran vclose find q2diff at=$&tclose
  if vclose > 1e8
    let failed = failed + 1
  end
  let sample[k] = vclose
  let k = k + 1
end
compose expect values 1 0 1 1 0 0 0 1 1 1 1 0 0 1 0 0
let best = -10
let shift = 0
while shift < 16
  let worst = 10
  let k = 0
  while k < 16
    let j = k + shift
    if j > 15
      let j = j - 16
    end
    let opening = (2*expect[j] - 1)*sample[k]
    if opening < worst
      let worst = opening
    end
    let k = k + 1
  end
  if worst > best
    let best = worst
  end
  let shift = shift + 1
end

* DELAY
* Falling clock at x2 to its output crossing, one rising and one falling output
let delay_rise = 1e9
let delay_fall = 1e9
meas tran delay_rise trig ckdiff val=0 fall=1 td=3040p targ q2diff val=0 rise=1 td=3040p
meas tran delay_fall trig ckdiff val=0 fall=1 td=3540p targ q2diff val=0 fall=1 td=3540p

* CURRENTS
* The buffer figure leaves out the pin termination current.
let pin_i = (v(pinp) - v(ckpsrc) + v(pinn) - v(cknsrc))/50
let latch_i = 1e9
let ckbuf_i = 1e9
let term_i = 1e9
meas tran latch_i avg i(vmeasl) from=2000p to=4000p
meas tran ckbuf_i avg i(vmeasb) from=2000p to=4000p
meas tran term_i avg pin_i from=2000p to=4000p

* CLOCK SWING AT THE LATCHES
let ck_max = 1e9
let ck_min = 1e9
meas tran ck_max max ckdiff from=2000p to=4000p
meas tran ck_min min ckdiff from=2000p to=4000p

* BASE-COLLECTOR
* Every HBT of x2 and of the clock buffer, and the first latch input pair
let bc_track_p = v(q1p) - v(q2n)
let bc_track_n = v(q1n) - v(q2p)
let bc_hold_p = v(q2p) - v(q2n)
let bc_hold_n = v(q2n) - v(q2p)
let bc_clock_p = v(x2.clockp) - v(x2.track)
let bc_clock_n = v(x2.clockn) - v(x2.hold)
let bc_follow_p = v(ckn) - v(vccl)
let bc_follow_n = v(ckp) - v(vccl)
let bc_buf_p = v(pinp) - v(ckn)
let bc_buf_n = v(pinn) - v(ckp)
let bc_first_p = v(dp) - v(q1n)
let bc_first_n = v(dn) - v(q1p)
let vbc_max_v = -1e9
foreach junction bc_track_p bc_track_n bc_hold_p bc_hold_n bc_clock_p bc_clock_n bc_follow_p bc_follow_n bc_buf_p bc_buf_n bc_first_p bc_first_n
  let vbc = 1e9
  meas tran vbc max $junction from=2000p to=4000p
  if vbc > 1e8
    let failed = failed + 1
  end
  if vbc > vbc_max_v
    let vbc_max_v = vbc
  end
end

* POWER DOWN
* Drain to gate and drain to source of every tail device of x2, gate at vss in pd, and the
* cascode drains
let stress_tail = v(x2.sink) - v(x2.gate)
let stress_shiftp = v(x2.shiftp) - v(x2.gate)
let stress_shiftn = v(x2.shiftn) - v(x2.gate)
let pd_lv_max_v = -1e9
foreach node stress_tail stress_shiftp stress_shiftn v(x2.sink) v(x2.drain) v(x2.cascode) v(x2.shiftp) v(x2.shiftn)
  let stress = 1e9
  meas tran stress max $node from=5200p to=6500p
  if stress > 1e8
    let failed = failed + 1
  end
  if stress > pd_lv_max_v
    let pd_lv_max_v = stress
  end
end

* FIGURES
foreach name cross_one cross_zero qhigh_p qlow_p qhigh_n qlow_n delay_rise delay_fall latch_i ckbuf_i term_i ck_max ck_min
  if $name > 1e8
    let failed = failed + 1
  end
end
if failed > 0
  echo "error: $&failed measures failed"
  quit 1
end
let swing_mv = 1000*(qhigh_p - qlow_p + qhigh_n - qlow_n)/2
let eye_mv = 1000*best
let delay_ps = 1e12*(delay_rise + delay_fall)/2
let tail_ma = 1000*latch_i
let ckbuf_ma = 1000*(ckbuf_i - term_i)
let ck_swing_mv = 1000*(ck_max - ck_min)/2
echo "swing_mv = $&swing_mv"
echo "eye_mv = $&eye_mv"
echo "delay_ps = $&delay_ps"
echo "tail_ma = $&tail_ma"
echo "ckbuf_ma = $&ckbuf_ma"
echo "ck_swing_mv = $&ck_swing_mv"
echo "vbc_max_v = $&vbc_max_v"
echo "pd_lv_max_v = $&pd_lv_max_v"
echo "nobias_lv_max_v = $nobias_figure"
.endc
.end
