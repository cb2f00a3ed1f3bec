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
