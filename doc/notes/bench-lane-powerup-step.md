# Lane power-up step

Each lane run starts with a power-up of 1.2 us under a 5 ns maximum step, and its end state seeds
the data run. With the calibration replica in the lane, the long channel's vdd-first power-up at
ss stopped at 51 ns, while vcc ramped, with a time step too small in the driver's post pair after
a NaN in the HBT's self-heating. The short channel at ss and both channels at ff and tt ran
through.

The stop is numerical. The same deck ran through without the replica, with the replica and the gate
lines' old 10 fF wire estimates in place of 15 fF, and with a 2 ns maximum step (hand runs of the
stopped deck, 43 to 57 CPU s each). A circuit change that small should not decide whether a lane
run starts, so the lane benches now run a power-up that stops on a too-small time step once more
with a 2 ns step, in either supply order, and keep the stopped log beside it as
`powerup_<order>.failed_5n.log`. The 2 ns step cost 56.6 CPU s against 47.8 s at 5 ns in those
hand runs, and only a stopped power-up pays it.

The stand-in test checks both ways: an ngspice stand-in that stops every power-up at the 5 ns step
must leave a passing bench with both failed logs kept, and one that stops every power-up must fail
the bench.
