# Operating point of the whole lane

The first lane decks never reached an operating point. Newton from the default guess failed, gmin
stepping and source stepping failed, and ngspice's transient operating point gave up with a time
step too small in the bias core after nine minutes. Parts of the lane converged alone (the CMOS
serialiser in 28 s, the driver end from fixed inputs in a second), but every larger piece that held
latches, AMUXes and the bias cell together failed. Start values on the latch outputs made it worse,
because a latch output at vcc with its emitters still at 0 V gives the first iteration a 2.5 V
junction.

The causes are the bistable latches and the zero-current state of the bias core, which gmin and
source stepping cannot steer. We no longer ask for a cold operating point. The `lane_fixed` bench
powers the lane up first, with every clock and data source held at its level at time zero, and
keeps going until the bias has started (1.2 us, the bias settles near 0.8 us at tt). The node
voltages reached there (ngspice `wrnodev`) become `.nodeset` lines of the data run, whose operating
point then converges directly, in 13 iterations at tt.

## First start with the extracted AMUX

With the AMUX's extraction in the lane, the first start of a data run (the back-end seed with KLU)
failed its operating point on two of the eight channels of the clean-clone CI run of 77ccb7c (the
tt long channel of `lane` and the short channel of `lane_fixed`) and on the short channel of a
single-bench `lane_fixed` run at tt on the same tree. Each failure ended in gmin and source
stepping failing, with a singular matrix at the 2 GHz clock buffer's sink node, after about 360 s,
and the next start converged. In the CI run that the design note on lane run time tabulates, on the
schematic, every first start had converged. The failed start costs the channel about as much CPU again: the single-bench
`lane_fixed` at tt printed 487 and 847 CPU s on the extraction against 425 and 395 s on the
schematic with wire estimates, run side by side, with the same 8,267 time points in each data run.
The start order is unchanged, because lane run time stays with its recorded attempts (the design
note on lane run time).
