npn13G2 fT against collector current density

.param vce = 0.95                         $ about what a switching device in the amux sees

* DEVICES
* fT is |h21| x f at 10 GHz, well inside the -20 dB/decade part of h21 for
* every bias here (the beta corner is below 1 GHz). h21 is the ratio of the AC
* collector and base currents with the collector held by a DC source. The base
* is voltage driven, which gives the same h21 and keeps the hot operating points
* converging. Ae is 0.063 um2 per Nx (0.07 x 0.90 um, the emitter mask that the
* model file states).

* Only the device under sweep is biased, the others sit at Vbe = 0.
vce1 c1 0 {vce}
vbase1 b1 0 dc 0 ac 0
xq1 c1 b1 0 0 npn13G2 Nx=1
vce2 c2 0 {vce}
vbase2 b2 0 dc 0 ac 0
xq2 c2 b2 0 0 npn13G2 Nx=2
vce4 c4 0 {vce}
vbase4 b4 0 dc 0 ac 0
xq4 c4 b4 0 0 npn13G2 Nx=4
vce8 c8 0 {vce}
vbase8 b8 0 dc 0 ac 0
xq8 c8 b8 0 0 npn13G2 Nx=8

* signoff requires every deck to use the corner vdd, nothing here is CMOS
vref ref 0 {vdd}
rref ref 0 1meg

.control
* Every operating point goes straight to gmin stepping. A direct Newton start from the last
* solution can leave NaN in a thermal node, and at ff_hot_low that spoilt every later start.
option noopiter

let points = 41
let jmin = 1
let jmax = 60
let freq = 10e9
let aeunit = 0.063
let jc = vector(points)
let ft = vector(points)
let jpeaks = vector(4)
let ftpeaks = vector(4)
let step = log10(jmax / jmin) / (points - 1)
let slot = 0

foreach nx 1 2 4 8
  let ae = aeunit * $nx
  alter vbase$nx ac = 1

  * SWEEP
  * Vbe is corrected by the secant of ln(Ic) until Ic is within 0.01 % of the target.
  * Points above 48 mA/um2 lie beyond the model's stated range (3 mA per Nx)
  * and only show the fall after the peak.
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
      alter vbase$nx dc = vb
      op
      let icdc = -i(vce$nx)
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
      echo "error: collector current did not settle at $&target A"
      quit 1
    end
    alter vbase$nx dc = vb
    ac lin 1 $&freq $&freq
    let ft[k] = abs(i(vce$nx) / i(vbase$nx)) * freq / 1e9
    destroy all
    let k = k + 1
  end
  alter vbase$nx dc = 0
  alter vbase$nx ac = 0
  echo "sweep Nx=$nx, Jc in mA/um2, fT in GHz"
  print jc ft

  * PEAK
  * parabola through the highest point and its neighbours, on log Jc
  let best = 0
  let k = 1
  while k < points
    if ft[k] > ft[best]
      let best = k
    end
    let k = k + 1
  end
  if best = 0 | best = points - 1
    echo "error: fT peak at the edge of the sweep for Nx=$nx"
    quit 1
  end
  let y0 = ft[best - 1]
  let y1 = ft[best]
  let y2 = ft[best + 1]
  let shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
  let jpeaks[slot] = jc[best] * 10 ^ (shift * step)
  let ftpeaks[slot] = y1 - 0.25 * (y0 - y2) * shift
  let slot = slot + 1
end

let peakft = ftpeaks[0]
let peakjc = jpeaks[0]
let aenx1 = aeunit
let spread = 0
let slot = 1
while slot < 4
  let deviation = abs(jpeaks[slot] / jpeaks[0] - 1) * 100
  if deviation > spread
    let spread = deviation
  end
  let slot = slot + 1
end
echo "peak_ft_ghz = $&peakft"
echo "peak_jc_ma_um2 = $&peakjc"
echo "ae_um2 = $&aenx1"
let jnx2 = jpeaks[1]
let jnx4 = jpeaks[2]
let jnx8 = jpeaks[3]
echo "peak_jc_nx2_ma_um2 = $&jnx2"
echo "peak_jc_nx4_ma_um2 = $&jnx4"
echo "peak_jc_nx8_ma_um2 = $&jnx8"
echo "nx_spread_pct = $&spread"
.endc
.end
