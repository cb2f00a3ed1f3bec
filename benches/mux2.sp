8:4 and 4:2 retiming muxes on their clock buffers

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 pwl(0 {vdd*vddon} 20n {vdd*(vddon+ramp)})
vmeas2 vcc vcc2 0                ; current of muxa, 2 GHz
vmeas4 vcc vcc4 0                ; current of muxc, 4 GHz
vmeasb2 vcc vccb2 0              ; current of the 2 GHz clock buffer
vmeasb4 vcc vccb4 0              ; current of the 4 GHz clock buffer

* BIAS
* The host sources iref from vcc. ndac is not used here.
* The bias cell runs from vdd alone, so the first run holds vdd at 0 V to take the bias away.
* The power-up run ramps vdd from there.
.param vddon=0 ramp=0
iiref vcc iref 100u
rhost iref 0 10meg                ; host source output resistance
xbias iref nbias ndac vcc vdd 0 bias

* CLOCKS AT THE PINS
* Each side between vcc and vcc - 0.6 V behind 50 ohm. The phases put the high half of
* ck2 in the middle of the 2 Gb/s bits, the high half of ck4 in the middle of the 4 Gb/s
* bits, and the closing edge of the 8 GHz latch in the middle of the 8 Gb/s bits.
.param td2=197.5p td4=40p td8=68p
vck2p ck2psrc 0 pulse({vcc-0.6} {vcc} {td2+hold} 15p 15p 235p 500p)
vck2n ck2nsrc 0 pulse({vcc} {vcc-0.6} {td2+hold} 15p 15p 235p 500p)
vck4p ck4psrc 0 pulse({vcc-0.6} {vcc} {td4+hold} 15p 15p 110p 250p)
vck4n ck4nsrc 0 pulse({vcc} {vcc-0.6} {td4+hold} 15p 15p 110p 250p)
vck8p ck8psrc 0 pulse({vcc-0.6} {vcc} {td8+hold} 15p 15p 47.5p 125p)
vck8n ck8nsrc 0 pulse({vcc} {vcc-0.6} {td8+hold} 15p 15p 47.5p 125p)
rck2p ck2psrc pin2p 50
rck2n ck2nsrc pin2n 50
rck4p ck4psrc pin4p 50
rck4n ck4nsrc pin4n 50
rck8p ck8psrc pin8p 50
rck8n ck8nsrc pin8n 50
xckbuf2 pin2p pin2n ck2p ck2n nbias vccb2 0 ckbuf units=10
xckbuf4 pin4p pin4n ck4p ck4n nbias vccb4 0 ckbuf units=15
xckbuf8 pin8p pin8n ck8p ck8n nbias vcc 0 ckbuf units=30

* CLOCK WIRING
* Our estimate: 100 fF a side for the 2 and 4 GHz clock trees, 150 fF for 8 GHz
cwck2p ck2p 0 100f
cwck2n ck2n 0 100f
cwck4p ck4p 0 100f
cwck4n ck4n 0 100f
cwck8p ck8p 0 150f
cwck8n ck8n 0 150f

* DATA SOURCES
* Four 8-bit patterns at 2 Gb/s, CML levels behind 50 ohm, edges at 100 ps + n x 500 ps.
* The 8 Gb/s stream at muxc is a0 a1 b0 b1 for each input bit.
.param hi={vcc} lo={vcc-0.28}
va0p a0psrc 0 pwl(0p {lo} 92.5p {lo} 107.5p {hi} 1092.5p {hi} 1107.5p {lo} 1592.5p {lo} 1607.5p {hi}
+ 2092.5p {hi} 2107.5p {lo} 3092.5p {lo} 3107.5p {hi} 3592.5p {hi} 3607.5p {lo} 4000p {lo}) r=0 td={hold}
va0n a0nsrc 0 pwl(0p {hi} 92.5p {hi} 107.5p {lo} 1092.5p {lo} 1107.5p {hi} 1592.5p {hi} 1607.5p {lo}
+ 2092.5p {lo} 2107.5p {hi} 3092.5p {hi} 3107.5p {lo} 3592.5p {lo} 3607.5p {hi} 4000p {hi}) r=0 td={hold}
vb0p b0psrc 0 pwl(0p {lo} 92.5p {lo} 107.5p {hi} 592.5p {hi} 607.5p {lo} 1592.5p {lo} 1607.5p {hi}
+ 3092.5p {hi} 3107.5p {lo} 4000p {lo}) r=0 td={hold}
vb0n b0nsrc 0 pwl(0p {hi} 92.5p {hi} 107.5p {lo} 592.5p {lo} 607.5p {hi} 1592.5p {hi} 1607.5p {lo}
+ 3092.5p {lo} 3107.5p {hi} 4000p {hi}) r=0 td={hold}
va1p a1psrc 0 pwl(0p {hi} 92.5p {hi} 107.5p {lo} 592.5p {lo} 607.5p {hi} 1092.5p {hi} 1107.5p {lo}
+ 1592.5p {lo} 1607.5p {hi} 2592.5p {hi} 2607.5p {lo} 3592.5p {lo} 3607.5p {hi} 4000p {hi}) r=0 td={hold}
va1n a1nsrc 0 pwl(0p {lo} 92.5p {lo} 107.5p {hi} 592.5p {hi} 607.5p {lo} 1092.5p {lo} 1107.5p {hi}
+ 1592.5p {hi} 1607.5p {lo} 2592.5p {lo} 2607.5p {hi} 3592.5p {hi} 3607.5p {lo} 4000p {lo}) r=0 td={hold}
vb1p b1psrc 0 pwl(0p {lo} 1092.5p {lo} 1107.5p {hi} 2092.5p {hi} 2107.5p {lo} 2592.5p {lo} 2607.5p {hi}
+ 3592.5p {hi} 3607.5p {lo} 4000p {lo}) r=0 td={hold}
vb1n b1nsrc 0 pwl(0p {hi} 1092.5p {hi} 1107.5p {lo} 2092.5p {lo} 2107.5p {hi} 2592.5p {hi} 2607.5p {lo}
+ 3592.5p {lo} 3607.5p {hi} 4000p {hi}) r=0 td={hold}
ra0p a0psrc a0p 50
ra0n a0nsrc a0n 50
rb0p b0psrc b0p 50
rb0n b0nsrc b0n 50
ra1p a1psrc a1p 50
ra1n a1nsrc a1n 50
rb1p b1psrc b1p 50
rb1n b1nsrc b1n 50

* 8:4 STAGE
xmuxa a0p a0n b0p b0n ck2p ck2n ap an nbias vcc2 vdd 0 mux2 units=16
xmuxb a1p a1n b1p b1n ck2p ck2n bp bn nbias vcc vdd 0 mux2 units=16

* 4:2 STAGE
xmuxc ap an bp bn ck4p ck4n cp cn nbias vcc4 vdd 0 mux2 units=24
cwcp cp 0 20f
cwcn cn 0 20f

* NEXT LATCH
xpdon pdon 0 vdd 0 sg13g2_buf_2
xlatch cp cn ck8p ck8n qp qn pdon nbias vcc vdd 0 latch
cwqp qp 0 20f
cwqn qn 0 20f

* OTHER CLOCK LOADS
* Two more 2 GHz muxes and one more 4 GHz mux, inputs held
vstatic lowlevel 0 {vcc-0.28}
xdummy1 vcc lowlevel vcc lowlevel ck2p ck2n d1p d1n nbias vcc vdd 0 mux2 units=16
xdummy2 vcc lowlevel vcc lowlevel ck2p ck2n d2p d2n nbias vcc vdd 0 mux2 units=16
xdummy3 vcc lowlevel vcc lowlevel ck4p ck4n d3p d3n nbias vcc vdd 0 mux2 units=24

* START STATE
* The latches are bistable, and the operating point converges only from a start state.
.nodeset v(qp)={vcc} v(qn)={vcc-0.28} v(pdon)=0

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
* vdd at 0 V with vcc, clocks and data up, as in a vcc-first power-up before the bias cell
* starts. Highest lv drain of the muxes, their cascodes included, and of the clock buffers.
tran 1p 1.5n 0 1p
let nbias_max = 1e9
let nbias_max = vecmax(v(nbias))
if nbias_max > 0.05
  echo "error: nbias not down with vdd at 0 V"
  let failed = failed + 1
end
let nobias_lv_max_v = -1e9
foreach node xmuxa.selectsink xmuxa.latchsink xmuxa.selectdrain xmuxa.latchdrain xmuxa.cascode xmuxa.shiftp xmuxa.shiftn xmuxc.selectsink xmuxc.latchsink xmuxc.selectdrain xmuxc.latchdrain xmuxc.cascode xmuxc.shiftp xmuxc.shiftn xckbuf2.sink xckbuf4.sink
  let drain = 1e9
  meas tran drain max v($node) from=0.5n to=1.5n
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

* MISSION MODE
tran 0.5p 5.6n 0 0.5p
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

* SAMPLES
* muxa and muxb are read at every ck4 crossing at muxc, and muxc at every closing edge
* of the next latch, over the 4 ns pattern
let ck4d = v(ck4p) - v(ck4n)
let ck8d = v(ck8p) - v(ck8n)
let ad = v(ap) - v(an)
let bd = v(bp) - v(bn)
let cd = v(cp) - v(cn)
let samplea = 0*vector(32)
let sampleb = 0*vector(32)
let samplec = 0*vector(32)
let k = 0
while k < 32
  let kk = k + 1
  let t4 = 1e9
  let t8 = 1e9
  let va = 1e9
  let vb = 1e9
  let vc = 1e9
  meas tran t4 when ck4d=0 cross=$&kk td=1.5n
  meas tran t8 when ck8d=0 fall=$&kk td=1.5n
  meas tran va find ad at=$&t4
  meas tran vb find bd at=$&t4
  meas tran vc find cd at=$&t8
  foreach name va vb vc
    if $name > 1e8
      let failed = failed + 1
    end
  end
  let samplea[k] = va
  let sampleb[k] = vb
  let samplec[k] = vc
  let k = k + 1
end

* EXPECTED BITS
* Two samples a bit at 4 Gb/s, one at 8 Gb/s
compose expecta values 1 1 1 1 1 1 0 0 0 0 0 0 1 1 1 1 0 0 1 1 0 0 1 1 1 1 0 0 0 0 0 0
compose expectb values 0 0 0 0 1 1 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 1 1 0 0 1 1 1 1 0 0
compose expectc values 1 0 1 0 1 1 0 0 0 0 0 1 1 1 1 1 0 1 1 0 0 0 1 1 1 0 0 1 0 1 0 0

* EYE
* The smallest signed opening at the best alignment, so a wrong bit gives a negative eye
let eye = 0*vector(3)
let stream = 0
while stream < 3
  if stream = 0
    let sample = samplea
    let expect = expecta
  end
  if stream = 1
    let sample = sampleb
    let expect = expectb
  end
  if stream = 2
    let sample = samplec
    let expect = expectc
  end
  let best = -10
  let shift = 0
  while shift < 32
    let worst = 10
    let k = 0
    while k < 32
      let j = k + shift
      if j > 31
        let j = j - 32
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
  let eye[stream] = best
  let stream = stream + 1
end

* DELAYS
* Clock crossing at the mux to the next output crossing, one rising and one falling output
let ck2d = v(ck2p) - v(ck2n)
let out2r = 1e9
let out2f = 1e9
let out4r = 1e9
let out4f = 1e9
meas tran out2r when ad=0 rise=1 td=2.5n
meas tran out2f when ad=0 fall=1 td=2.5n
meas tran out4r when cd=0 rise=1 td=2.5n
meas tran out4f when cd=0 fall=1 td=2.5n
let from2r = out2r - 200p
let from2f = out2f - 200p
let from4r = out4r - 100p
let from4f = out4f - 100p
let ck2r = 1e9
let ck2f = 1e9
let ck4r = 1e9
let ck4f = 1e9
meas tran ck2r when ck2d=0 cross=1 td=$&from2r
meas tran ck2f when ck2d=0 cross=1 td=$&from2f
meas tran ck4r when ck4d=0 cross=1 td=$&from4r
meas tran ck4f when ck4d=0 cross=1 td=$&from4f

* CURRENTS
* The buffer figures leave out the pin termination current.
let pin2_i = (v(pin2p) - v(ck2psrc) + v(pin2n) - v(ck2nsrc))/50
let pin4_i = (v(pin4p) - v(ck4psrc) + v(pin4n) - v(ck4nsrc))/50
let mux2g_i = 1e9
let mux4g_i = 1e9
let buf2_i = 1e9
let buf4_i = 1e9
let term2_i = 1e9
let term4_i = 1e9
meas tran mux2g_i avg i(vmeas2) from=1.5n to=5.5n
meas tran mux4g_i avg i(vmeas4) from=1.5n to=5.5n
meas tran buf2_i avg i(vmeasb2) from=1.5n to=5.5n
meas tran buf4_i avg i(vmeasb4) from=1.5n to=5.5n
meas tran term2_i avg pin2_i from=1.5n to=5.5n
meas tran term4_i avg pin4_i from=1.5n to=5.5n

* BASE-COLLECTOR
* Input pairs of muxc, which see the widest forward bias
let bc_a = v(ap) - v(cn)
let bc_latch = v(xmuxc.latchp) - v(cn)
let bc_b = v(bp) - v(xmuxc.latchn)
let vbc_max_v = -1e9
foreach junction bc_a bc_latch bc_b
  let vbc = 1e9
  meas tran vbc max $junction from=1.5n to=5.5n
  if vbc > 1e8
    let failed = failed + 1
  end
  if vbc > vbc_max_v
    let vbc_max_v = vbc
  end
end

* FIGURES
foreach name out2r out2f out4r out4f ck2r ck2f ck4r ck4f mux2g_i mux4g_i buf2_i buf4_i term2_i term4_i
  if $name > 1e8
    let failed = failed + 1
  end
end
if failed > 0
  echo "error: $&failed measures failed"
  quit 1
end
let eye_2g_mv = 1000*eye[0]
if eye[1] < eye[0]
  let eye_2g_mv = 1000*eye[1]
end
let eye_4g_mv = 1000*eye[2]
let delay_2g_ps = 1e12*(out2r - ck2r + out2f - ck2f)/2
let delay_4g_ps = 1e12*(out4r - ck4r + out4f - ck4f)/2
let delay_ps = delay_2g_ps
if delay_4g_ps > delay_ps
  let delay_ps = delay_4g_ps
end
let mux_2g_ma = 1000*mux2g_i
let mux_4g_ma = 1000*mux4g_i
let ckbuf_2g_ma = 1000*(buf2_i - term2_i)
let ckbuf_4g_ma = 1000*(buf4_i - term4_i)
echo "eye_2g_mv = $&eye_2g_mv"
echo "eye_4g_mv = $&eye_4g_mv"
echo "delay_2g_ps = $&delay_2g_ps"
echo "delay_4g_ps = $&delay_4g_ps"
echo "delay_ps = $&delay_ps"
echo "mux_2g_ma = $&mux_2g_ma"
echo "mux_4g_ma = $&mux_4g_ma"
echo "ckbuf_2g_ma = $&ckbuf_2g_ma"
echo "ckbuf_4g_ma = $&ckbuf_4g_ma"
echo "vbc_max_v = $&vbc_max_v"
echo "nobias_lv_max_v = $nobias_figure"
.endc
.end
