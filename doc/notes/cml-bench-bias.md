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

What works is to hold nbias and the PMOS gate line of the core (`xbias.pgate`) with `.ic` during the operating point, with the 1 Tohm shunt kept. The transient then releases both. We think this works because the CML part sees a fixed nbias during gmin stepping, and the core no longer has to start up during it.

The first benches took these start values from a table picked by the corner's vdd, which fails at a crossed corner (a slow corner at 0 C has the slow corner's vdd and another bias point). Each bench now powers up first with clocks and data held, and the end values of that run become the start values of the real one (see `bench-bias-powerup.md`). At tt, ss and ff the power-up lands on the old table values (0.51836, 0.55387 and 0.48271 V for nbias).

## Hazard

A start value that no longer matches the cell shows up as nbias moving once it is released. Every bench fails when the average of nbias over the run is more than 2 mV away from its start value, or when nbias leaves 0.4 to 0.65 V. The first version compared the last sample instead, and sel8 failed at tt and ss. nbias there dips by up to 20 mV at each switching edge of the level shifter, while its average at tt stays within 0.1 mV of the start value. A wrong start value can also stop the operating point outright. We saw this with nbias held at 0.50 V at tt.
