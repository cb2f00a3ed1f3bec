sel8: ring, selector and level shifter at 2 Gb/s from register flip-flops

* SUPPLIES
vdd vdd 0 {vdd}
vring vring 0 {vdd}                   ; ring
vsel vsel 0 {vdd}                     ; selectors
vcc vcc 0 {vcc}
vccl vccl 0 {vcc}                     ; level shifter alone, for its current

* The bias cell has a vdd of its own, which the power-up run ramps from zero.
.param biason=1 ramp=0
vbias vbias 0 pwl(0 {vdd*biason} 20n {vdd*(biason+ramp)})

* BIAS
* The host sources iref from vcc. ndac is not used here.
iiref vcc iref 100u
rhost iref 0 10meg                    ; host source output resistance
xbias iref nbias ndac vcc vbias 0 bias

* BIAS START STATE
* As in the latch and mux2 benches, the bench powers up first with every source held at its
* level at time zero, and the bias nodes reached there start the operating point of the run.
* Here only the bias cell's supply ramps, under the rest of the bench at its operating point,
* because a ramp of the whole vdd stopped at ss with a time step too small in the level
* shifter's cascodes. The start values are nodesets and not held with .ic, because a held
* nbias of 0 V stopped the power-up's operating point at ss and 0 C.
.param hold=0
.param nbias_start=0 pgate_start=0
.param core_a_start=0 core_b_start=0 core_q2_start=0 amp_bias_start=0
.param amp_tail_start=0 amp_mirror_start=0 sense_start=0 kick_start=0
.nodeset v(nbias)={biason*nbias_start} v(xbias.pgate)={biason*pgate_start}
.nodeset v(xbias.core_a)={biason*core_a_start} v(xbias.core_b)={biason*core_b_start} v(xbias.core_q2)={biason*core_q2_start}
.nodeset v(xbias.amp_bias)={biason*amp_bias_start} v(xbias.amp_tail)={biason*amp_tail_start}
.nodeset v(xbias.amp_mirror)={biason*amp_mirror_start} v(xbias.sense)={biason*sense_start} v(xbias.kick)={biason*kick_start}

* CLOCKS FROM ONE TIME BASE
* Rising edges at 0.1 ns + k x 0.5 ns (ck2) and 0.1 ns + k x 4 ns (clk_half).
vck2 ck2_src 0 pulse(0 {vdd} {0.1n+hold} 30p 30p 220p 500p)
vhalf half_src 0 pulse(0 {vdd} {0.1n+hold} 30p 30p 1970p 4n)
xbck2 ck ck2_src vdd 0 sg13g2_buf_4
xbhalf clk_half half_src vdd 0 sg13g2_buf_4
xinvb clk_half_n clk_half vdd 0 sg13g2_inv_1

* LOAD
* Held from the start and released after the ck2 edge at 1.1 ns, so phase 0 begins 1 ns
* after the clk_half edge at 0.1 ns.
vload load_src 0 pwl(0 {vdd} 1.35n {vdd} 1.38n 0) td={hold}
xbload load load_src vdd 0 sg13g2_buf_2

* REGISTER BITS FOR SELECTOR 0
* Word bits 0, 8, ... 56 for frames 0 to 3. Each D changes mid-frame, 2 ns after clk_half rises.
.param tr=30p
vd0 dsrc0 0 pwl(0 0 2.1n 0 {2.1n+tr} {vdd} 6.1n {vdd} {6.1n+tr} 0 10.1n 0 {10.1n+tr} {vdd}) td={hold}
vd1 dsrc1 0 pwl(0 {vdd} 2.1n {vdd} {2.1n+tr} 0 6.1n 0 {6.1n+tr} {vdd} 10.1n {vdd} {10.1n+tr} {vdd}) td={hold}
vd2 dsrc2 0 pwl(0 0 2.1n 0 {2.1n+tr} {vdd} 6.1n {vdd} {6.1n+tr} {vdd} 10.1n {vdd} {10.1n+tr} 0) td={hold}
vd3 dsrc3 0 pwl(0 {vdd} 2.1n {vdd} {2.1n+tr} 0 6.1n 0 {6.1n+tr} {vdd} 10.1n {vdd} {10.1n+tr} 0) td={hold}
vd4 dsrc4 0 pwl(0 {vdd} 2.1n {vdd} {2.1n+tr} 0 6.1n 0 {6.1n+tr} 0 10.1n 0 {10.1n+tr} {vdd}) td={hold}
vd5 dsrc5 0 pwl(0 0 2.1n 0 {2.1n+tr} 0 6.1n 0 {6.1n+tr} {vdd} 10.1n {vdd} {10.1n+tr} 0) td={hold}
vd6 dsrc6 0 pwl(0 0 2.1n 0 {2.1n+tr} {vdd} 6.1n {vdd} {6.1n+tr} 0 10.1n 0 {10.1n+tr} {vdd}) td={hold}
vd7 dsrc7 0 pwl(0 {vdd} 2.1n {vdd} {2.1n+tr} {vdd} 6.1n {vdd} {6.1n+tr} 0 10.1n 0 {10.1n+tr} 0) td={hold}
xbd0 rd0 dsrc0 vdd 0 sg13g2_buf_2
xbd1 rd1 dsrc1 vdd 0 sg13g2_buf_2
xbd2 rd2 dsrc2 vdd 0 sg13g2_buf_2
xbd3 rd3 dsrc3 vdd 0 sg13g2_buf_2
xbd4 rd4 dsrc4 vdd 0 sg13g2_buf_2
xbd5 rd5 dsrc5 vdd 0 sg13g2_buf_2
xbd6 rd6 dsrc6 vdd 0 sg13g2_buf_2
xbd7 rd7 dsrc7 vdd 0 sg13g2_buf_2

* register R on the rising clk_half edge
xr0 d0 clk_half rd0 vdd vdd 0 sg13g2_dfrbpq_1
xr1 d1 clk_half rd1 vdd vdd 0 sg13g2_dfrbpq_1
xr2 d2 clk_half rd2 vdd vdd 0 sg13g2_dfrbpq_1
xr3 d3 clk_half rd3 vdd vdd 0 sg13g2_dfrbpq_1
xr4 r4 clk_half rd4 vdd vdd 0 sg13g2_dfrbpq_1
xr5 r5 clk_half rd5 vdd vdd 0 sg13g2_dfrbpq_1
xr6 r6 clk_half rd6 vdd vdd 0 sg13g2_dfrbpq_1
xr7 r7 clk_half rd7 vdd vdd 0 sg13g2_dfrbpq_1

* bank B, falling-edge copy of the high half
xb4 d4 clk_half_n r4 vdd vdd 0 sg13g2_dfrbpq_1
xb5 d5 clk_half_n r5 vdd vdd 0 sg13g2_dfrbpq_1
xb6 d6 clk_half_n r6 vdd vdd 0 sg13g2_dfrbpq_1
xb7 d7 clk_half_n r7 vdd vdd 0 sg13g2_dfrbpq_1

* RING AND SELECTORS
* The seven load selectors see alternating data, so each of them toggles every phase. They
* share every net and hold the same state, so one instance with m=7 stands for them.
xring ck load s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vring 0 onehot_ring
xsel d0 d1 d2 d3 d4 d5 d6 d7 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 out outb vsel 0 sel8
xsel1 0 vsel 0 vsel 0 vsel 0 vsel s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 o1 ob1 vsel 0 sel8 m=7

* WIRING
* Phase lines run about 150 um to reach all eight selectors. Register outputs and the
* selector output each run about 50 um.
cws0 s0 0 30f
cws1 s1 0 30f
cws2 s2 0 30f
cws3 s3 0 30f
cws4 s4 0 30f
cws5 s5 0 30f
cws6 s6 0 30f
cws7 s7 0 30f
cwsb0 sb0 0 30f
cwsb1 sb1 0 30f
cwsb2 sb2 0 30f
cwsb3 sb3 0 30f
cwsb4 sb4 0 30f
cwsb5 sb5 0 30f
cwsb6 sb6 0 30f
cwsb7 sb7 0 30f
cwd0 d0 0 10f
cwd1 d1 0 10f
cwd2 d2 0 10f
cwd3 d3 0 10f
cwd4 d4 0 10f
cwd5 d5 0 10f
cwd6 d6 0 10f
cwd7 d7 0 10f
cwout out 0 10f
cwoutb outb 0 10f

* LEVEL SHIFTER
xc2c out outb outp outn nbias vccl vdd 0 cmos2cml

* NEXT STAGE
* A mux2 data pair of Nx=1 with its 0.8 mA tail and loads, plus 10 fF of wire each side.
xqlp lcp outp ce 0 npn13G2 Nx=1
xqln lcn outn ce 0 npn13G2 Nx=1
xmlt ce nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8
xrlp vcc lcp 0 rppd w=2u l=2.6u
xrln vcc lcn 0 rppd w=2u l=2.6u
cwp outp 0 10f
cwn outn 0 10f

* LEVEL SHIFTER WITHOUT VDD
* A second copy with vdd, its inputs and nbias at 0 V and vcc up, for the stress check.
xc2coff 0 0 offp offn 0 vcc 0 0 cmos2cml

.control
set num_threads=1
let failed = 0

* POWER-UP
* The bias supply ramps up in 20 ns with clocks and data held, and the bias settles within
* about 1 us. Its nodes at the end are the start values of the run. With a 5 ns maximum
* step the run stopped at tt as the level shifter's tail turned on.
alterparam biason=0
alterparam ramp=1
alterparam hold=1
reset
tran 2n 2u 0 2n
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
  let failed = failed + 1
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
alterparam biason=1
alterparam ramp=0
alterparam hold=0
reset

* OPERATION
* A 5 ps maximum step moves the delays by under 0.1 ps from a 2 ps one, in 40% of the time.
tran 2p 18n 0 5p
let half = v(vdd)[0]/2

* The bias core has a second resting state with little current, so nbias must be near its own level.
let nbias_low = 1e9
let nbias_high = 1e9
let nbias_low = vecmin(v(nbias))
let nbias_high = vecmax(v(nbias))
if (nbias_low < 0.4) | (nbias_high > 0.65)
  echo "error: nbias from $&nbias_low to $&nbias_high V"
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

* Bits of selector 0, frames 0 to 3, phases 0 to 7
compose bits values 0 1 0 1 1 0 0 1 1 0 1 0 0 0 1 1 0 1 1 1 0 1 0 0 1 1 0 0 1 0 1 0

* BITS AND DELAYS AT EVERY DATA EDGE OF FRAMES 1 TO 3
let worst_sel = 0
let worst_skew = 0
let worst_cml = 0
let errors = 0
let settled = 10
let dcml = v(outp) - v(outn)
let k = 8
while k < 32
  let previous = k - 1
  let phase = k - 8*floor(k/8)

  * phase start, and the bit 400 ps after it
  let tstart = 1.0e-9 + 0.5e-9*k
  let t_s = -999
  meas tran t_s when v(s$&phase)=$&half rise=1 td=$&tstart
  if t_s = -999
    let failed = failed + 1
    let t_s = tstart
  end
  let tbit = t_s + 400e-12
  let level = -999
  meas tran level find v(out) at=$&tbit
  if level = -999
    let failed = failed + 1
  end
  if (level gt half) ne bits[k]
    let errors = errors + 1
  end

  if bits[k] ne bits[previous]
    let t_out = -999
    let t_outb = -999
    let t_cml = -999
    meas tran t_out when v(out)=$&half cross=1 td=$&t_s
    meas tran t_outb when v(outb)=$&half cross=1 td=$&t_s
    meas tran t_cml when dcml=0 cross=1 td=$&t_s
    if (t_out = -999) | (t_outb = -999) | (t_cml = -999)
      let failed = failed + 1
    end
    * settled CML level 350 ps after its crossing
    let tlevel = t_cml + 350e-12
    let vp = -999
    let vn = -999
    meas tran vp find v(outp) at=$&tlevel
    meas tran vn find v(outn) at=$&tlevel
    if (vp = -999) | (vn = -999)
      let failed = failed + 1
    end
    if abs(vp - vn) < settled
      let settled = abs(vp - vn)
    end

    let sel = (t_out - t_s)*1e12
    let skew = abs(t_outb - t_out)*1e12
    let cml = (t_cml - t_out)*1e12
    echo "bit $&k phase $&phase: sel $&sel ps, skew $&skew ps, cml $&cml ps"
    if sel > 450
      echo "bit $&k: selector output later than the phase"
      let failed = failed + 1
    end
    if sel > worst_sel
      let worst_sel = sel
    end
    if skew > worst_skew
      let worst_skew = skew
    end
    if cml > worst_cml
      let worst_cml = cml
    end
  end
  let k = k + 1
end

* CML PEAK LEVELS AND CURRENT OVER FRAMES 1 TO 3
let p_high = -999
let p_low = -999
let n_high = -999
let n_low = -999
let icc = -999
meas tran p_high max v(outp) from=5.1n to=17.1n
meas tran p_low min v(outp) from=5.1n to=17.1n
meas tran n_high max v(outn) from=5.1n to=17.1n
meas tran n_low min v(outn) from=5.1n to=17.1n
meas tran icc avg i(vccl) from=5.1n to=17.1n
let isel = -999
meas tran isel avg i(vsel) from=5.1n to=17.1n
if (p_high = -999) | (p_low = -999) | (n_high = -999) | (n_low = -999) | (icc = -999) | (isel = -999)
  let failed = failed + 1
end
let swing = 1e3*settled
let peak = 1e3*max((p_high - p_low), (n_high - n_low))
let vcc_ma = -icc*1e3
let sel_ma = -isel*1e3/8

* LV DEVICE STRESS IN THE LEVEL SHIFTER
let pair_p = max(max(vecmax(abs(v(xc2c.ep) - v(xc2c.tail))), vecmax(abs(v(out) - v(xc2c.ep)))), vecmax(abs(v(out) - v(xc2c.tail))))
let pair_n = max(max(vecmax(abs(v(xc2c.en) - v(xc2c.tail))), vecmax(abs(v(outb) - v(xc2c.en)))), vecmax(abs(v(outb) - v(xc2c.tail))))
let bulk = max(max(vecmax(v(xc2c.ep)), vecmax(v(xc2c.en))), max(vecmax(v(out)), vecmax(v(outb))))
let tail = max(vecmax(abs(v(nbias) - v(xc2c.tail))), vecmax(v(xc2c.tail)))
let lv_max = max(max(pair_p, pair_n), max(bulk, tail))
let lv_off = max(max(vecmax(v(xc2coff.ep)), vecmax(v(xc2coff.en))), vecmax(v(xc2coff.tail)))

if failed > 0
  echo "$&failed measures failed, no figures"
  quit 1
end
echo "bit_errors = $&errors"
echo "sel_delay_ps = $&worst_sel"
echo "out_skew_ps = $&worst_skew"
echo "cml_swing_mv = $&swing"
echo "cml_peak_mv = $&peak"
echo "cml_delay_ps = $&worst_cml"
echo "vcc_ma = $&vcc_ma"
echo "sel8_vdd_ma = $&sel_ma"
echo "lv_max_v = $&lv_max"
echo "lv_max_off_v = $&lv_off"
.endc
.end
