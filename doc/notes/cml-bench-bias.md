# Bias cell in the CML benches

The latch, mux2 and sel8 benches now take nbias from the `bias` cell in place of the rppd stand-in. The host current enters iref from vcc through a 10 Mohm source resistance, and ndac is left unused.

## No-bias run

The bias cell runs from vdd alone, so the no-bias run of the latch and mux2 benches holds vdd at 0 V while vcc, the clocks and the data run. This is the lane in a vcc-first power-up before the bias starts. The run fails if nbias rises above 50 mV. The highest lv voltage came out within 1 mV of the earlier runs with the stand-in switched off, because the tails are off in both cases and the lv drains sit on the bleeds.

## Operating point

With the bias cell in the deck, the mission-mode operating point failed in most of our attempts. The CML blocks usually miss on the first Newton pass and need true gmin stepping, with the stand-in too. As far as we can tell, the bandgap core does not survive that stepping, and the run ends in NaN ("The temperature limiting function received NaN") followed by "timestep too small". The outcome depended on small details, as the list shows:

- With the suggested start values on the core and nbias alone, the latch failed at tt and ff.
- A 1 Tohm shunt on every node (option rshunt) made the latch converge at every corner, but mux2 still failed at ss.
- Start values on every latch state in mux2 made ff converge directly, but ss still failed. A start value of 0.518 V in place of 0.52 V on nbias broke tt.
- A transient operating point (optran), more gmin steps, a larger itl1, skipping gmin stepping and the KLU solver all failed at one corner or more.

The bias cell alone converges at every corner. At ss, mux2 converged without its next latch, and also without the 8 GHz clock buffer and the extra clock loads, but not without the extra loads alone.

What works is to hold nbias and the PMOS gate line of the core (`xbias.pgate`) with `.ic` during the operating point, at the values the bias cell gives alone at that corner (picked by vdd), with the 1 Tohm shunt kept. The transient then releases both. We think this works because the CML part sees a fixed nbias during gmin stepping, and the core no longer has to start up during it. All three benches converge at tt, ss and ff this way.

## Hazard

These start values must follow the bias cell. We took them from an operating point of the cell alone:

| corner | nbias (V) | xbias.pgate (V) |
|---|---|---|
| tt | 0.51836 | 0.57473 |
| ss | 0.55387 | 0.48967 |
| ff | 0.48271 | 0.67237 |

A start value that no longer matches the cell shows up as nbias moving once it is released. Every bench fails when the average of nbias over the run is more than 2 mV away from its start value, or when nbias leaves 0.4 to 0.65 V. The first version compared the last sample instead, and sel8 failed at tt and ss. nbias there dips by up to 20 mV at each switching edge of the level shifter, while its average at tt stays within 0.1 mV of the start value. A wrong start value can also stop the operating point outright. We saw this with nbias held at 0.50 V at tt.
