# Operating point at ss after the CMOS repair

With the retiming flip-flops and the 2 GHz sampling latches in, two ss runs stopped in the
operating point before their transients, each with "timestep too small" on the bias cell's xq1:

- the CMOS phase bench, seeded with every power-up node but the bias cell's, after its power-up
  had itself stalled at 8 ns of the vdd ramp and passed on a second try at reltol 5e-4;
- the short channel of the lane bench at ss, seeded with the bias cell's nodes only.

## Cause

Every operating point of these benches starts with a Newton iteration that returns NaN. ngspice
prints "The temperature limiting function received NaN" from the npn13G2 model once a run, and
it does so at tt too. Even the bias cell alone at ss needs gmin stepping, and the bias cell with
one latch, one mux2, one level shifter or one clock buffer prints the warning. The operating
point then stands or falls by gmin stepping. At tt it recovers, while at ss dynamic and true gmin
stepping, source stepping and the transient operating point all failed in the CMOS phase bench,
whatever the seed:

| run (CMOS phase bench at ss, operating point only) | result |
|---|---|
| bench as it was (nodeset from the power-up without the bias cell, bias `.ic` by vdd) | failed |
| nodeset on every power-up node, no bias `.ic` | failed |
| nodeset without the thermal and substrate nodes | failed |
| nodeset on the top-level nets only, or no seed | failed |
| `noopiter`, then gmin stepping | failed |
| transient operating point (`optran`) from zero with supply ramping | failed at its first point |
| transient operating point from the power-up voltages (`uic`) | failed at its first point |
| `.ic` on every power-up node, held in the operating point | converged by dynamic gmin stepping |

A start with `uic` from the power-up voltages is no way round it. At tt it ran, but it set every
internal node of the devices to zero, which pulled nbias from 0.520 V to 0.187 V at the first
step, and the 2 GHz stage output still swung 0.49 V instead of 0.27 V at 5.9 ns.

## Fix

- The phase benches hold every power-up node as `.ic` in the operating point of each run of a
  scan, and the transient releases them. The bias cell starts from its own power-up state, so the
  start values that the benches picked by vdd are gone. At tt the CMOS bench's table eye moved
  from 267.7 to 270.5 mV, because nbias is 0.520 V after the power-up where the bench had held
  0.518 V.
- The lane's data run could not take the same way. Holding every node of the lane as `.ic` was
  still in gmin stepping after 13 CPU minutes, when we stopped it, because each such iteration
  costs over a second on the lane's 22,500 equations. Its bias-cell nodeset works at most corners,
  but whether gmin stepping converges from it changes with small changes to the matrix. With
  100 Mohm from every node to ground (`rshunt`, about 60 uA from the supplies in all) the short
  channel at ss found its operating point in 162 s, but in the next bench run at ss the long
  channel, which had converged without `rshunt`, failed with it. A nodeset on the 813 nodes of
  the bias cell and the analog back end converged on the short channel (318 s, and 479 s with
  `rshunt`) and was still failing on the long one after 18 CPU minutes. The bench therefore tries
  up to three starts from the same power-up state, in this order: the bias nodeset with `rshunt`,
  the bias nodeset alone, and the back-end nodeset with `rshunt`. A failed start costs about 17
  CPU minutes at ss.
- In the clean-clone CI run of that bench (commit 1c3ec65) every channel at tt and ff and the long
  channel at ss converged from the first start, and the short channel at ss failed from the first
  two. From the back-end nodeset with `rshunt`, the operating point of the short channel's data
  deck of that run converged at tt (295 s), ss (1136 s, under the CI load) and ff (171 s), each an
  operating point alone. A channel in short mode, with the pre and post paths powered down, now
  starts from the back-end nodeset and falls back to the other two.

Each run above is one `ngspice` deck cut from the bench's own run folder at ss, schematic.
