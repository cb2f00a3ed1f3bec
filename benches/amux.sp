amux 16 Gb/s output eye, levels and power down

.param swing = 0.28
.param rload_w = 8u                       $ must match xrlp in the cell
.param rload_l = 3.2u

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vicc vcc vccc 0
vvss vss 0 0

* BIAS
* host reference current into the bias cell, ndac is not used here
iiref 0 iref dc 100u
xbias iref nbias ndac vcc vdd vss bias

* MODE FLAGS
* pdsel asserts pd, quiet parks the data inputs high (their latches are off),
* ckoff parks both clock inputs high (the clock buffer is unbiased).
vpdsel pdsel 0 0
vquiet quiet 0 0
vckoff ckoff 0 0

* CLOCK STAND-IN
* 8 GHz CML clock in place of ckbuf, 50 ohm and 15 ps edges. The differential
* crossings fall at 107.5 ps + n x 62.5 ps.
vckpat ckpat 0 pulse(0 1 100p 15p 15p 47.5p 125p)
bckp cksp 0 v = {vcc} - {swing} * (1 - v(ckoff)) * (1 - v(ckpat))
bckn cksn 0 v = {vcc} - {swing} * (1 - v(ckoff)) * v(ckpat)
rckp cksp ckp 50
rckn cksn ckn 50

* DATA
* a = 0010 1101 0001 0110 and b = 0000 1111 1110 1001, repeated every 2 ns.
* Bit k of each is selected in clock period k (a while ckp is high), so the
* output stream is 0000 1000 1111 0111 0101 0110 0110 1001. a changes 20 ps
* after ck falls and b 27.5 ps after ck rises, as from the 8 GHz latches, so
* each is stable while selected.
vapat apat 0 pwl(0 0 307.5p 0 322.5p 1 432.5p 1 447.5p 0 557.5p 0 572.5p 1
+ 807.5p 1 822.5p 0 932.5p 0 947.5p 1 1057.5p 1 1072.5p 0 1432.5p 0 1447.5p 1
+ 1557.5p 1 1572.5p 0 1682.5p 0 1697.5p 1 1932.5p 1 1947.5p 0 2000p 0) r=0
vbpat bpat 0 pwl(0 0 2.5p 0 17.5p 1 127.5p 1 142.5p 0 627.5p 0 642.5p 1
+ 1502.5p 1 1517.5p 0 1627.5p 0 1642.5p 1 1752.5p 1 1767.5p 0 2000p 0) r=0
bap asp 0 v = {vcc} - {swing} * (1 - v(quiet)) * (1 - v(apat))
ban asn 0 v = {vcc} - {swing} * (1 - v(quiet)) * v(apat)
bbp bsp 0 v = {vcc} - {swing} * (1 - v(quiet)) * (1 - v(bpat))
bbn bsn 0 v = {vcc} - {swing} * (1 - v(quiet)) * v(bpat)
rap asp ap 50
ran asn an 50
rbp bsp bp 50
rbn bsn bn 50

* POWER DOWN INPUT
bpd pdsrc 0 v = {vdd} * v(pdsel)
xpdbuf pd pdsrc vdd vss sg13g2_buf_2

* DEVICE UNDER TEST
xdut ap an bp bn ckp ckn outp outn pd nbias vccc vdd vss amux

* LOAD
* Predriver follower input with the driver base behind it, and the route to it.
cinp outp vss 120f
cinn outn vss 120f
cwirep outp vss 30f
cwiren outn vss 30f

* LOAD REPLICA
* Same rppd as the cell loads, to read the tail current from the load drops.
vrep rep 0 1
xrrep rep 0 vss rppd w={rload_w} l={rload_l}

* FT DEVICE
vftc ftc 0 0.95
vftb ftb 0 dc 0 ac 1
xqft ftc ftb 0 0 npn13G2 Nx=1

.control
set num_threads=1
let ui = 62.5e-12
let t0 = 107.5e-12
let pattern = 32
let first = 32

* results live in the constants plot, which no analysis deletes
let jpeak = 0
let rload = 0
let eye = 0
let swingse = 0
let rise = 0
let tailma = 0
let vccma = 0
let ratio = 0
let vtailavg = -1
let pdmax = 0
let pdma = 0
let nobias = 0
let vbcmax = -1

* PEAK FT DENSITY AT THIS CORNER
* Same sweep as the fT bench, Nx=1 at Vce = 0.95 V, fT = |h21| x 10 GHz.
let points = 31
let jmin = 5
let jmax = 60
let freq = 10e9
let ae = 0.063
let jc = vector(points)
let ft = vector(points)
let k = 0
let vb = 0.7
while k < points
  let jc[k] = jmin * (jmax / jmin) ^ (k / (points - 1))
  let target = jc[k] * ae * 1e-3
  let pass = 0
  let error = 1
  let slope = 30
  let vold = vb
  let lnold = 0
  while pass < 12 & error > 1e-4
    alter vftb dc = vb
    op
    let icdc = -i(vftc)
    let error = abs(icdc / target - 1)
    if pass > 0 & abs(vb - vold) > 1e-7
      let slope = (ln(icdc) - lnold) / (vb - vold)
    end
    let vold = vb
    let lnold = ln(icdc)
    let dv = (ln(target) - ln(icdc)) / slope
    if dv > 0.05
      let dv = 0.05
    end
    if dv < -0.05
      let dv = -0.05
    end
    let vb = vb + dv
    let pass = pass + 1
  end
  if error > 1e-4
    echo "error: fT device current did not settle"
    quit 1
  end
  alter vftb dc = vb
  ac lin 1 $&freq $&freq
  let ft[k] = abs(i(vftc) / i(vftb)) * freq / 1e9
  destroy all
  let k = k + 1
end
alter vftb dc = 0
alter vftb ac = 0
let best = 0
let k = 1
while k < points
  if ft[k] > ft[best]
    let best = k
  end
  let k = k + 1
end
if best = 0 | best = points - 1
  echo "error: fT peak at the edge of the sweep"
  quit 1
end
let y0 = ft[best - 1]
let y1 = ft[best]
let y2 = ft[best + 1]
let shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
let jpeak = jc[best] * 10 ^ (shift * log10(jmax / jmin) / (points - 1))

* LOAD RESISTANCE
op
let rload = 1 / (-i(vrep))
destroy all

* OPERATION
tran 0.5p 4.15n 0 0.5p
let vdiff = v(outp) - v(outn)

* output delay from the mean offset of the crossings in the second repeat,
* each offset unwrapped against the first
let crossings = 12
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
let centre = offset / crossings + 0.5

* one sample a UI, at its centre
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

* single-ended swing from settled runs (UI 11 high, UI 2 low)
let tp1 = t0 + (first + 11 + centre) * ui
let tp0 = t0 + (first + 2 + centre) * ui
let vhi = -1
let vlo = -1
meas tran vhi find v(outp) at=$&tp1
meas tran vlo find v(outp) at=$&tp0
if vhi < 0 | vlo < 0
  echo "error: swing sample missing"
  quit 1
end
let swingse = (vhi - vlo) * 1e3

* 20-80 % rise after three zeros (UI 7 low, UIs 8 to 11 high)
let ta = t0 + (first + 7 + centre) * ui
let tb = t0 + (first + 9 + centre) * ui
let dlow = samples[7]
let dhigh = samples[10]
let v20 = dlow + 0.2 * (dhigh - dlow)
let v80 = dlow + 0.8 * (dhigh - dlow)
let t20 = -1
let t80 = -1
meas tran t20 when vdiff=$&v20 rise=1 from=$&ta to=$&tb
meas tran t80 when vdiff=$&v80 rise=1 from=$&ta to=$&tb
if t20 < 0 | t80 < 0
  echo "error: rise edge missing"
  quit 1
end
let rise = (t80 - t20) * 1e12

* currents and tail over one pattern
let tstart = t0 + first * ui
let tstop = tstart + pattern * ui
let iloads = (2 * v(vcc) - v(outp) - v(outn)) / rload
let icell = i(vicc)
let vtail = v(xdut.tail)
let tailavg = -1
let vccavg = -1
meas tran tailavg avg iloads from=$&tstart to=$&tstop
meas tran vccavg avg icell from=$&tstart to=$&tstop
meas tran vtailavg avg vtail from=$&tstart to=$&tstop
if tailavg < 0 | vccavg < 0 | vtailavg < 0
  echo "error: current average missing"
  quit 1
end
* largest forward base-collector voltage of any npn in the cell
let vbc = v(ap) - v(outn)
let vbc = 0.5 * (vbc + (v(an) - v(outp)) + abs(vbc - (v(an) - v(outp))))
let vbc = 0.5 * (vbc + (v(bp) - v(outn)) + abs(vbc - (v(bp) - v(outn))))
let vbc = 0.5 * (vbc + (v(bn) - v(outp)) + abs(vbc - (v(bn) - v(outp))))
let vbc = 0.5 * (vbc + (v(xdut.xp) - v(xdut.ea)) + abs(vbc - (v(xdut.xp) - v(xdut.ea))))
let vbc = 0.5 * (vbc + (v(xdut.xn) - v(xdut.eb)) + abs(vbc - (v(xdut.xn) - v(xdut.eb))))
let vbc = 0.5 * (vbc + (v(xdut.vcas) - v(xdut.xp)) + abs(vbc - (v(xdut.vcas) - v(xdut.xp))))
let vbc = 0.5 * (vbc + (v(xdut.vcas) - v(xdut.xn)) + abs(vbc - (v(xdut.vcas) - v(xdut.xn))))
let vbc = 0.5 * (vbc + (v(ckp) - v(vccc)) + abs(vbc - (v(ckp) - v(vccc))))
let vbc = 0.5 * (vbc + (v(ckn) - v(vccc)) + abs(vbc - (v(ckn) - v(vccc))))
meas tran vbcmax max vbc from=$&tstart to=$&tstop
if vbcmax < -0.99
  echo "error: base-collector maximum missing"
  quit 1
end
let tailma = tailavg * 1e3
let vccma = vccavg * 1e3
let ratio = (tailavg / 2 * 1e3 / ae) / jpeak
destroy all

* POWER DOWN
* pd high, the clock buffer still running for the main tap, data inputs high
alter vpdsel dc = 1
alter vquiet dc = 1
tran 1p 1.5n 0 1p
let pdmax = vecmax(v(xdut.tail))
if vecmax(v(xdut.dp)) > pdmax
  let pdmax = vecmax(v(xdut.dp))
end
if vecmax(v(xdut.dn)) > pdmax
  let pdmax = vecmax(v(xdut.dn))
end
let ipd = -1
meas tran ipd avg i(vicc) from=0.5n to=1.5n
if ipd < 0
  echo "error: power-down current missing"
  quit 1
end
let pdma = ipd * 1e3
destroy all

* BIAS NOT UP
* The bias cell runs from vdd, so vcc alone is the case where nbias is zero.
* Clock and data inputs are parked high as their own stages are unbiased too.
alter vpdsel dc = 0
alter vckoff dc = 1
alter vvdd dc = 0
op
let nobias = v(xdut.tail)
if v(xdut.dp) > nobias
  let nobias = v(xdut.dp)
end
if v(xdut.dn) > nobias
  let nobias = v(xdut.dn)
end
if v(nbias) > 0.05
  echo "error: nbias not down with vdd off"
  quit 1
end

echo "eye_mv = $&eye"
echo "swing_mv = $&swingse"
echo "rise_ps = $&rise"
echo "tail_ma = $&tailma"
echo "vcc_ma = $&vccma"
echo "density_ratio = $&ratio"
echo "peak_jc_ma_um2 = $&jpeak"
echo "tail_vds_v = $&vtailavg"
echo "hbt_vbc_max_v = $&vbcmax"
echo "pd_lv_max_v = $&pdmax"
echo "pd_vcc_ma = $&pdma"
echo "nobias_lv_max_v = $&nobias"
.endc
.end
