amux 16 Gb/s output eye into the predriver, delay, edges and UI widths

* The bias and predriver cells are not drawn, so this deck carries their schematics itself.
.include "$ROOT/cells/bias.sp"
.include "$ROOT/cells/predriver.sp"

.param swing = 0.28

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0

* BIAS
iiref 0 iref dc 100u                      $ host reference current
xbias iref nbias ndac vcc vdd vss bias

* CLOCK
* 8 GHz CML clock from the ckbuf level, 50 ohm and 15 ps edges. The differential crossings
* fall at 107.5 ps + n x 62.5 ps, ckp high from the even ones.
vckpat ckpat 0 pulse(0 1 100p 15p 15p 47.5p 125p)
bckp cksp 0 v = {vcc} - {swing} * (1 - v(ckpat))
bckn cksn 0 v = {vcc} - {swing} * v(ckpat)
rckp cksp ckp 50
rckn cksn ckn 50

* DATA
* a = 0010 1101 0001 0110 and b = 0000 1111 1110 1001, repeated every 2 ns. Bit k of each is
* selected in clock period k (a while ckp is high), so the output stream is
* 0000 1000 1111 0111 0101 0110 0110 1001. a changes 20 ps after ck falls and b 27.5 ps after
* ck rises, as from the 8 GHz latches, so each is stable while selected.
vapat apat 0 pwl(0 0 307.5p 0 322.5p 1 432.5p 1 447.5p 0 557.5p 0 572.5p 1
+ 807.5p 1 822.5p 0 932.5p 0 947.5p 1 1057.5p 1 1072.5p 0 1432.5p 0 1447.5p 1
+ 1557.5p 1 1572.5p 0 1682.5p 0 1697.5p 1 1932.5p 1 1947.5p 0 2000p 0) r=0
vbpat bpat 0 pwl(0 0 2.5p 0 17.5p 1 127.5p 1 142.5p 0 627.5p 0 642.5p 1
+ 1502.5p 1 1517.5p 0 1627.5p 0 1642.5p 1 1752.5p 1 1767.5p 0 2000p 0) r=0
bap asp 0 v = {vcc} - {swing} * (1 - v(apat))
ban asn 0 v = {vcc} - {swing} * v(apat)
bbp bsp 0 v = {vcc} - {swing} * (1 - v(bpat))
bbn bsn 0 v = {vcc} - {swing} * v(bpat)
rap asp ap 50
ran asn an 50
rbp bsp bp 50
rbn bsn bn 50

* DEVICE UNDER TEST
xdut ap an bp bn ckp ckn outp outn vss nbias vcc vdd vss amux

* LOAD
* The main-tap predriver behind the lane's 30 fF route estimate. Its outputs carry the driver's
* main pair bases, estimated as half the input capacitance of an Nx=6 pair at 10 mA a side plus
* its Miller part.
cwirep outp vss 30f
cwiren outn vss 30f
xpd outp outn pdp pdn vss nbias vcc vdd vss predriver units=50
cbasep pdp vss 120f
cbasen pdn vss 120f

.control
set num_threads=1
let ui = 62.5e-12
let t0 = 107.5e-12
let pattern = 32
let first = 32

tran 0.5p 4.15n 0 0.5p
let vdiff = v(outp) - v(outn)

* OUTPUT DELAY
* Mean offset of the crossings in the second repeat from the clock source's crossings, each
* unwrapped against the first.
let crossings = 12
let times = vector(crossings)
let offset = 0
let reference = 0
let n = 1
while n <= crossings
  let tc = -1
  meas tran tc when vdiff=0 cross=$&n from=2.05n
  if tc < 0
    echo "error: output crossing missing"
    quit 1
  end
  let times[n - 1] = tc
  let phase = (tc - t0) / ui
  let phase = phase - floor(phase)
  if n = 1
    let reference = phase
  end
  if phase - reference > 0.5
    let phase = phase - 1
  end
  if phase - reference < -0.5
    let phase = phase + 1
  end
  let offset = offset + phase
  let n = n + 1
end
let delay = offset / crossings
let centre = delay + 0.5

* EYE
* One sample a UI at its centre, over one whole repeat.
compose expected values 0 0 0 0 1 0 0 0 1 1 1 1 0 1 1 1 0 1 0 1 0 1 1 0 0 1 1 0 1 0 0 1
let low1 = 1e3
let high0 = -1e3
let samples = vector(pattern)
let j = 0
while j < pattern
  let ts = t0 + (first + j + centre) * ui
  let vs = -1e3
  meas tran vs find vdiff at=$&ts
  if vs < -1e2
    echo "error: eye sample missing"
    quit 1
  end
  let samples[j] = vs
  if expected[j] > 0.5
    if vs < low1
      let low1 = vs
    end
  else
    if vs > high0
      let high0 = vs
    end
  end
  let j = j + 1
end
let eye = (low1 - high0) * 1e3

* UI WIDTHS
* Two crossings about one UI apart bound one UI, which is even when its slot starts on a
* crossing with ckp rising.
let evensum = 0
let evencount = 0
let oddsum = 0
let oddcount = 0
let n = 0
while n < crossings - 1
  let width = times[n + 1] - times[n]
  if width > 0.5 * ui & width < 1.5 * ui
    let slot = floor((times[n] - t0) / ui - delay + 0.5)
    if slot - 2 * floor(slot / 2) < 0.5
      let evensum = evensum + width
      let evencount = evencount + 1
    else
      let oddsum = oddsum + width
      let oddcount = oddcount + 1
    end
  end
  let n = n + 1
end
if evencount < 2 | oddcount < 2
  echo "error: too few single UIs for the even and odd widths"
  quit 1
end
let evenui = evensum / evencount * 1e12
let oddui = oddsum / oddcount * 1e12

* EDGES
* 20 to 80% of the step between the sampled levels: the rise from UI 7 (low after three lows)
* to UI 8 (high before three highs), the fall from UI 22 (high after a high) to UI 23 (low
* before a low).
let ta = t0 + (first + 7 + centre) * ui
let tb = t0 + (first + 9 + centre) * ui
let v20 = samples[7] + 0.2 * (samples[10] - samples[7])
let v80 = samples[7] + 0.8 * (samples[10] - samples[7])
let t20 = -1
let t80 = -1
meas tran t20 when vdiff=$&v20 rise=1 from=$&ta to=$&tb
meas tran t80 when vdiff=$&v80 rise=1 from=$&ta to=$&tb
if t20 < 0 | t80 < 0
  echo "error: rise edge missing"
  quit 1
end
let rise = (t80 - t20) * 1e12
let ta = t0 + (first + 22 + centre) * ui
let tb = t0 + (first + 24 + centre) * ui
let v80 = samples[24] + 0.8 * (samples[22] - samples[24])
let v20 = samples[24] + 0.2 * (samples[22] - samples[24])
let t80 = -1
let t20 = -1
meas tran t80 when vdiff=$&v80 fall=1 from=$&ta to=$&tb
meas tran t20 when vdiff=$&v20 fall=1 from=$&ta to=$&tb
if t20 < 0 | t80 < 0
  echo "error: fall edge missing"
  quit 1
end
let fall = (t20 - t80) * 1e12
let delayps = delay * ui * 1e12

echo "eye_mv = $&eye"
echo "delay_ps = $&delayps"
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "even_ui_ps = $&evenui"
echo "odd_ui_ps = $&oddui"
.endc
.end
