# Operating point at ss after the CMOS repair

With the retiming flip-flops and the 2 GHz sampling latches in, two ss runs stopped in the
operating point before their transients, each with "timestep too small" on the bias cell's xq1:

- the CMOS phase bench, seeded with every power-up node but the bias cell's, after its power-up
  had itself stalled at 8 ns of the vdd ramp and passed on a second try at reltol 5e-4;
- the short channel of the lane bench at ss, seeded with the bias cell's nodes only.

In the phase bench these did not help: reltol 5e-4 or a larger gmin in the scan, a seed with every
node, with no flip-flop nodes or with the bias nodes only, and no `.ic` on nbias and pgate. The
same phase bench deck converged when seeded from the power-up of the previous flip-flop version,
and the lane's long channel at ss converged from its own seed, so the circuit has an operating
point there and the failure lies in reaching it. The cause is not found yet.

Both runs need no operating point at all if the data run continues the power-up transient (the
clocks start once the bias has settled), which would also drop the seeding. That is the next step,
and until then the ss rows of both benches stay open.
