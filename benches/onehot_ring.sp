onehot_ring: self-correction from arbitrary states and phase 0 after load

* SUPPLIES
vdd vdd 0 {vdd}
vring vring 0 {vdd}                  ; ring alone, for its current
vsel vsel 0 {vdd}                    ; selector loads

* CLOCKS FROM ONE TIME BASE
* Rising edges of both clocks are at 0.1 ns + k x 0.5 ns (ck2) and 0.1 ns + k x 4 ns (clk_half).
vck2 ck2_src 0 pulse(0 {vdd} 0.1n 30p 30p 220p 500p)
vhalf half_src 0 pulse(0 {vdd} 0.1n 30p 30p 1970p 4n)
xbck2 ck ck2_src vdd 0 sg13g2_buf_4
xbhalf clk_half half_src vdd 0 sg13g2_buf_4

* LOAD
* One ck2 edge sees load high, the second after the clk_half edge at 8.1 ns. Runs that only
* check self-correction move the pulse past their end.
.param tload=8.85n
vload load_src 0 pwl(0 0 {tload} 0 {tload+30p} {vdd} {tload+500p} {vdd} {tload+530p} 0)
xbload load load_src vdd 0 sg13g2_buf_2

* RING
xring ck load s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vring 0 onehot_ring

* SELECTOR LOAD
* The eight selectors see the same nets and hold the same state, so one instance with m=8
* stands for them and costs an eighth of the device evaluations.
xsel 0 vsel 0 vsel 0 vsel 0 vsel s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 o0 ob0 vsel 0 sel8 m=8

* PHASE LINE WIRING
* About 150 um of routing to reach all eight selectors.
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

* START STATE
* b0 to b7 give the state of s0 to s7 at time zero. Both slave nodes of every stage are set
* (sp and sn of each phase), and the master follows its input while ck is low.
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0
.ic v(xring.sp0)={vdd*b0} v(xring.sn0)={vdd*(1-b0)}
.ic v(xring.sp1)={vdd*b1} v(xring.sn1)={vdd*(1-b1)}
.ic v(xring.sp2)={vdd*b2} v(xring.sn2)={vdd*(1-b2)}
.ic v(xring.sp3)={vdd*b3} v(xring.sn3)={vdd*(1-b3)}
.ic v(xring.sp4)={vdd*b4} v(xring.sn4)={vdd*(1-b4)}
.ic v(xring.sp5)={vdd*b5} v(xring.sn5)={vdd*(1-b5)}
.ic v(xring.sp6)={vdd*b6} v(xring.sn6)={vdd*(1-b6)}
.ic v(xring.sp7)={vdd*b7} v(xring.sn7)={vdd*(1-b7)}

.control
set num_threads=1
let failed = 0
let worst_cycles = 0
let offset = 0
let worst_overlap = -1
let worst_skew = 0
let ck_delay = 0
let clk_to_s = 0
let ring_ma = 0

* Start states, one run each: the slowest to correct (two adjacent ones), all zero, all ones,
* and three drawn once with Python random.seed(1), one getrandbits(1) per stage.
* The first run goes on to load the ring and gives the clock to output delay that places the
* samples of the others. The others stop after their self-correction window with load low.
compose states values 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 1 1 1 1 0 0 0 0 1 0 0 1 0 1 0 0 0 0 1 1 0 0 1
let run = 0
while run < 6
  let bit = 0
  while bit < 8
    let index = run*8 + bit
    let value = states[index]
    alterparam b$&bit = $&value
    let bit = bit + 1
  end
  if run = 0
    alterparam tload = 8.85n
    reset
    tran 5p 18n
  else
    alterparam tload = 1u
    reset
    tran 5p 7n
  end

  let half = v(vring)[0]/2

  * CASE 2, PHASE 0 AFTER LOAD
  * Load is seen at 9.1 ns, and phase 0 is read one frame later, after the clk_half edge at
  * 12.1 ns, so a phase 0 that was already running at the load cannot hide a late start.
  if run = 0
    let t_half = -999
    let t_s0 = -999
    let t_ck = -999
    meas tran t_half when v(clk_half)=$&half rise=1 td=12.0n
    meas tran t_s0 when v(s0)=$&half rise=1 td=12.1n
    meas tran t_ck when v(ck)=$&half rise=1 td=13.0n
    if (t_half = -999) | (t_s0 = -999) | (t_ck = -999)
      let failed = failed + 1
    end
    let offset = (t_s0 - t_half)*1e12
    let ck_delay = t_ck - 13.1e-9
    let clk_to_s = (t_s0 - t_ck)*1e12
  end

  * CASE 1, STATE SAMPLED MIDWAY THROUGH EACH CYCLE
  * Sample j is taken clk_to_s plus a quarter period after the j-th ck edge, where the state
  * is settled at every corner, and sample 0 before the first edge. Twelve samples leave room
  * for a count above the row's eight cycles.
  let count = (v(s0) gt half) + (v(s1) gt half) + (v(s2) gt half) + (v(s3) gt half) + (v(s4) gt half) + (v(s5) gt half) + (v(s6) gt half) + (v(s7) gt half)
  let last_bad = -1
  let cycle = 0
  while cycle < 12
    let tsample = 0.05e-9
    if cycle > 0
      let tsample = 0.1e-9 + ck_delay + 0.5e-9*(cycle - 1) + clk_to_s*1e-12 + 250e-12
    end
    let ones = -999
    meas tran ones find count at=$&tsample
    if ones = -999
      let failed = failed + 1
    end
    if ones ne 1
      let last_bad = cycle
    end
    let cycle = cycle + 1
  end
  let cycles = last_bad + 1
  echo "start state $&run, cycles to one-hot $&cycles"
  if cycles > worst_cycles
    let worst_cycles = cycles
  end

  * ADJACENT OVERLAP AND S TO SB SKEW
  if run = 0
    let p = 0
    while p < 8
      let q = p + 1
      if q = 8
        let q = 0
      end
      let tstart = 13.4e-9 + 0.5e-9*p
      let t_rise = -999
      let t_fall = -999
      let t_sbr = -999
      let t_sbf = -999
      meas tran t_rise when v(s$&q)=$&half rise=1 td=$&tstart
      meas tran t_fall when v(s$&p)=$&half fall=1 td=$&tstart
      meas tran t_sbr when v(sb$&p)=$&half rise=1 td=$&tstart
      meas tran t_sbf when v(sb$&q)=$&half fall=1 td=$&tstart
      if (t_rise = -999) | (t_fall = -999) | (t_sbr = -999) | (t_sbf = -999)
        let failed = failed + 1
      end
      let overlap = (t_fall - t_rise)*1e12
      if overlap > worst_overlap
        let worst_overlap = overlap
      end
      let skew = abs(t_sbr - t_fall)*1e12
      if skew > worst_skew
        let worst_skew = skew
      end
      let skew = abs(t_sbf - t_rise)*1e12
      if skew > worst_skew
        let worst_skew = skew
      end
      let p = p + 1
    end

    * RING SUPPLY CURRENT OVER ONE FRAME
    let ivdd = -999
    meas tran ivdd avg i(vring) from=13.1n to=17.1n
    if ivdd = -999
      let failed = failed + 1
    end
    let ring_ma = -ivdd*1e3
  end

  let run = run + 1
end

if failed > 0
  echo "$&failed measures failed, no figures"
  quit 1
end
if worst_overlap < 0
  let worst_overlap = 0
end
echo "cycles_to_onehot = $&worst_cycles"
echo "phase0_offset_ps = $&offset"
echo "clk_to_s_ps = $&clk_to_s"
echo "overlap_ps = $&worst_overlap"
echo "s_skew_ps = $&worst_skew"
echo "vdd_ma = $&ring_ma"
.endc
.end
