# Power-up with vdd ramping under vcc

The lane bench powers the lane up with vdd first by default, with vdd up at time zero and vcc
ramping behind it over 20 ns. With `LANE_POWERUP_ORDER=vcc`, vcc ramps over 20 ns first and vdd
ramps under it from 40 to 60 ns with a corner every 200 ps. Both orders run through the 1.2 us
power-up at tt, ss and ff and reach the same bias (below). The stall that the vcc-first order used
to hit is a simulator artefact of a long time step while the serialiser's CMOS comes alive, not a
circuit fault.

## The stall

With vdd ramping under a live vcc and the bench's 5 ns step limit, ngspice stopped with a time step
too small when vdd was between 0.37 and 0.86 V. The first lane found that the integration method,
the iteration limit, gmin, a shunt and a slower ramp did not help, and that the named device moved
from the post pair to the pre pair and then to the 8 GHz clock buffer as self-heating was turned
off in each. Every stalled run printed the VBIC warning that its temperature limiting function
received NaN.

We traced it as follows:

- At the step that failed, the final Newton iterate held NaN on every node but the bench's source
  nodes and the three thermal nodes of the bias cell's HBTs, which no model uses when self-heating
  is off.
- With self-heating off in all 58 HBTs the lane still stalled, now naming the bias cell's xq1, and
  the NaN warning was gone. The warning comes from the VBIC thermal-node limiter, which is only
  the first self-heating device to read a NaN. The named device is only the last one that
  reported non-convergence, so it moves with any change to the netlist.
- A wrapper around the kit's OSDI models logged every evaluation whose terminal voltages left the
  rails. In S1's failing step (first tried from 44.1 to 49.4 ns, vdd at 0.57 V), the first
  iterates put the gates of the one-hot ring, the selectors and the register flip-flops of the
  serialiser at 3.5 to 4.1 V, and the first 4000 logged evaluations all lay in the serialiser. In
  S2 the first model to return NaN was PSP in the tail NMOS of latch xo1, evaluated at a drain of
  -3.2 MV and a gate of 14 kV.
- The bias cell and the serialiser alone stalled the same way, and the lane without the serialiser
  (its CML outputs held by resistors) ran through.

We read the runs as follows. While vdd crosses about 0.4 to 0.9 V, the flip-flops, latches and the
ring of the serialiser pass from one stable state to two. Their loop gain crosses one there. With a
step of a few nanoseconds the capacitive terms are too small to keep the Newton matrix well
conditioned, so the iterate overshoots by volts. ngspice limits the HBT junctions from one iterate
to the next, but PSP and the rppd model took iterates of kilovolts unchanged, and the overshoot grew
until PSP took the square root of a negative number. The NaN then filled the solution, and every
retry at a shorter step failed the same way down to a step of 6e-21 s. The vdd-first deck never
meets this because vdd is up from time zero. The driver bench has no bistable CMOS, so it ran both
orders.

## Runs

All runs are of the schematic, long channel, power-up deck of the lane bench with clocks held,
1.2 us unless the table says where it stopped. In every vcc-first run vcc ramps from 0 to 20 ns and
vdd from 40 to 60 ns. CPU times are on a shared machine.

| run | corner | what changed | result | CPU s |
|---|---|---|---|---|
| S1 | tt | vdd a straight ramp, 5 ns step limit | stalled at 46.2 ns (vdd 0.37 V), NaN warning, named xdrv.xpostn | 89 |
| S2 | tt | S1 with self-heating off in every HBT | stalled at 47.8 ns (vdd 0.47 V), no NaN warning, named xbias.xq1 | 100 |
| S3 | tt | bias cell and serialiser only | stalled at 45.7 ns, named a serialiser HBT | 90 |
| S4 | tt | lane without the serialiser, 120 ns | ran through | 4 |
| S5 | tt | S1 with a 100 ps step limit, 120 ns | ran through | 229 |
| S6 | tt | vdd corners every 2 ns | stalled at 52.8 ns (vdd 0.77 V) | 130 |
| S7 | tt | vdd corners every 1 ns | stalled at 54.3 ns (vdd 0.86 V) | 135 |
| S8 | tt, ss, ff | vdd corners every 500 ps | ran through | 127, 148, 131 |
| S9 | tt, ss, ff | vdd corners every 200 ps, deck from the bench | ran through | 157, 169, 211 |
| S10 | tt | S9 on the short channel | ran through | 171 |
| S11 | tt, ss, ff | vdd first, deck from the bench | ran through, no NaN warning | 102, 113, 104 |

The bench uses 200 ps, 2.5 times finer than the coarsest spacing that passed at every corner. It
costs about 60 CPU s more than the vdd-first power-up.

## Result

Schematic, S9 against S11 at 1.2 us:

| corner | nbias (mV) vcc first, vdd first | ndac (mV) vcc first, vdd first | largest difference on the 253 seed nodes |
|---|---|---|---|
| tt | 518.5, 518.5 | 517.4, 517.4 | 0.94 mV |
| ss | 553.8, 554.0 | 565.1, 565.2 | 0.19 mV |
| ff | 482.8, 482.8 | 471.3, 471.3 | 0.26 mV |

The ring's stage 3 settles at the other level in the two orders. The ring holds no valid phase until
`load` is clocked, and the data run seeds the bias nodes only, so this does not reach the data run.

During the vdd ramp at tt (S9's deck with its vectors written out), the vdd current peaked at
1.2 mA at 53 ns and the vcc current stayed below 54 mA, under its final 77 mA. In both orders the
host's iref holds ndac up and the tie cells on vddb hold the tap codes from the start, so the DACs
carry their coded 18.5 mA before vdd is up. The pads stay below the driver bases for about 300 ns
while the far end's 4 nF centre capacitor charges from zero, so the driver pairs run saturated
(base-collector up to 0.65 V forward) in that time. This comes from the bench's cold start and was
not taken further.

## Not covered

- The lane's lv stress with vcc first has not been read from these runs. The driver bench reads it
  from stepped DC sweeps.
- The data run still follows the vdd-first power-up.
- The CML clock sources of the bench are live at time zero in both orders, so the clock buffer's
  input pair sees base-collector forward bias while vcc ramps (its thermal node reached 39 K at
  8 ns in S1).
- The phase benches ramp vdd over 10 ns under a 5 ns step limit, and the CMOS phase bench's
  power-up stalled there at ss (Operating point at ss after the CMOS repair). The same step bound
  may cure it. It was not tried.
