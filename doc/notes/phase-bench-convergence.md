# Operating point of the phase benches

The first phase benches started each run from an operating point, with nbias and the bias core's
gate line held at their own values as in the block benches. The 4 GHz to 8 GHz bench converged on
one run and failed on the next, and the AMUX select bench, which differs from it only by a second
8 GHz clock buffer, failed every time: gmin stepping and source stepping both gave up. Start states
on every latch output and on the latch inside each mux2 did not help.

Two changes brought the CML benches through at tt, ss and ff:

- 100 Mohm from every node to ground (`.option rshunt=1e8`), 25 nA a node at vcc against tens of
  microamps in the smallest bleed;
- a power-up run ahead of the scan, as in the lane bench: vdd ramps up in 10 ns and vcc after it,
  every clock is held, and the node voltages after 1.2 us seed the operating point of each run.

The power-up needs the whole 1.2 us. After 150 ns the bias cell still rested near its zero-current
state (nbias 0.21 V at tt). It costs about 5 CPU seconds. A power-up that stops early (the AMUX
select bench once stopped at 21 ns in a predriver cascode) leaves the scan without a seed, and the
scan then stands or falls by its own operating point.

Starting each run from the power-up state with `uic` and no operating point did not work: the bias
nodes came up at 0.11 V, not at their recorded 0.52 V, and nbias then overshot to 0.7 V over 5 ns.

The CMOS bench (ring, two selectors, two level shifters and the 2 GHz stage) still has no
operating point. Without the 2 GHz stage and its clock buffer it converges, and with them it
fails with the power-up seed too.
