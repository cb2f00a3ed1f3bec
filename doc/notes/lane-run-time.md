# Run time of the transistor lane

A lane run is a 1.2 us power-up with every clock held, then 12.5 ns of data (frames 0 and 1 plus
what the far end holds past them, 140 and 151 compared bits). The budget is 20 CPU minutes (1200 s)
a channel. The first transistor lane took 1817 and 1670 CPU s, and `lane_fixed` in the clean-clone
CI run of the trained lane took 2697 and 2396 s on the long and short channel.

## Where the time went

We profiled the long channel at tt with ngspice's `rusage all` on a data run cut to 2 ns, started
from the power-up state of that CI run.

| part | CPU s | detail |
|---|---|---|
| power-up | 70 to 95 | about 300 steps up to the 5 ns limit |
| netlist parsing | about 23 a deck | 600,000 lines, most of them the channel ladder |
| operating point of the data run | 950 | 732 iterations at 1.3 s, ending in gmin stepping |
| data run | 100 a ns (first 2 ns) | 1303 points, 3.5 iterations a point, 34 ms an iteration |

The operating point was over a third of the run. The data deck seeded it with a `.nodeset` on all
4,800 nodes of the power-up state. In every iteration that applies nodesets, ngspice clears the
matrix row of each nodeset node by looking up every circuit node in it, and with about 22,500
equations that made such an iteration about 40 times dearer than a transient one. The point still
fell back to gmin stepping. A `.nodeset` on the 253 nodes of the bias cell, its nbias and ndac
outputs and the trim rail alone reaches the same operating point within 40 uV (every node
compared) in 95 s. Two other starts were worse:

- An `.ic` on every node holds the same rows in every iteration. It had not converged after 11
  minutes, when we stopped it.
- A `uic` start sets every internal device node to zero, the HBT thermal nodes among them, and
  those settle over several nanoseconds.

Note that this operating point is not the power-up state. The CML path settles balanced there (the
thermal nodes of both driver halves at 24 K, where the power-up held 42 K and 0 K), so every lane
run starts with the same thermal settling as before.

## Changes

- The data run is seeded from the bias nodes only, as above.
- The 64 data pins, clkh, ck2c and load are driven by PWL and PULSE sources behind the drive
  resistance of the kit buffer each one replaced. This removes 67 kit buffers (268 PSP devices).
  The tie cells stay on vddb.
- The data deck prints ngspice's `rusage all` statistics into its log.

| bench pin | buffer replaced | rise, fall delay (ps) | rise, fall edge 0 to 100% (ps) | resistance |
|---|---|---|---|---|
| d0 to d63, load | sg13g2_buf_2 | 45.9, 51.7 | 24.8, 26.3 | 2070 ohm |
| clkh, ck2c | sg13g2_buf_4 | 61.8, 53.1 | 31.9, 27.4 | 1090 ohm |

The edges are the 20-80% output transitions of the typical Liberty at 1.2 V and 1 fF, scaled to
0-100%. The resistance is the Liberty delay slope over the first load step (1 to 47 fF for buf_2, 1
to 94 fF for buf_4) divided by ln 2, averaged over both edges. The Liberty delays put the pins
about 10 ps late against the kit buffer in a tt run, so the delays come from that run instead,
with each buffer and its model driving the same gate loads (a sg13g2_dfrbpq_1 D input, and the
sg13g2_buf_8 and sg13g2_inv_8 inputs that clkh drives in the serialiser). The model then crosses
50% within 0.1 ps of the buffer on both edges.

The maximum step stays at 2 ps. A 5 ps step brings a run under the budget, but it moved the
long-channel eye height by 1.8 to 2.1% and the short-channel eye width by 1.5 to 1.6% against run 3. A 20 ps
step stopped at 0.55 ns with a time step too small in the bias core (xbias.xq1).

## Results

Every run is `lane_fixed` at tt on the schematic as it stood before the CMOS boundary repair, the
two channels side by side on two cores, with other simulations on the rest of the machine. CPU times moved by up to 20% between runs of the same
deck with the load of the machine (runs 1 and 2 differ only in four source delays).

| run | sources | seed | max step | long CPU s | short CPU s | long eye | short eye | errors | energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|---|
| CI, clean clone | kit buffers | all nodes | 2 ps | 2697 | 2396 | 133.84 mV, 0.6744 UI | 366.30 mV, 0.8731 UI | 0, 0 | 10.738 |
| 1 | Liberty delays | bias | 5 ps | 1022 | 1001 | 136.29 mV, 0.6851 UI | 364.03 mV, 0.8604 UI | 0, 0 | 10.738 |
| 2 | fitted delays | bias | 5 ps | 1229 | 1218 | 136.62 mV, 0.6844 UI | 364.28 mV, 0.8592 UI | 0, 0 | 10.738 |
| 3 | fitted delays | bias | 2 ps | 1607 | 1556 | 133.85 mV, 0.6743 UI | 366.39 mV, 0.8733 UI | 0, 0 | 10.738 |

Run 3 matches the CI run within 0.03% on both channels, so the new seed and sources leave the eye
where it was, and the step alone accounts for the changes of runs 1 and 2. The long channel of run
3 was stopped from outside at 11.8 ns in the bench run and was run again alone from the same deck.
The short channel's data run took 122 s for the operating point and 1345 s for the transient
(8464 points, 30,162 iterations), of which 1038 s was device load and 257 s matrix factor and
solve.

At 2 ps a lane run is still about 30% over the budget, though 40% under the CI run.

## After the CMOS repair

The retiming flip-flops and the 2 GHz sampling latches added devices, and the clean-clone CI run
of that repair gave 1578 and 1520 CPU s for `lane_fixed` at tt (131.6 mV, 0.67 UI long, 366.8 mV
short). The data deck now starts its operating point from up to three seeds, two of them with `rshunt` (the design note on the operating point at ss). Two
more things were tried against the budget:

- KLU. With `rshunt` every node has a diagonal element, so the nodeset no longer stops KLU, but
  the operating point of the long channel at tt then failed at its first time point, in the bias
  cell, where the default solver converges. A 2.5 ns data run without KLU spent 59 of its 373 s
  in factor and solve, so KLU could have saved at most about a seventh.
- A 4 ps step (`LANE_MAX_STEP=4e-12`, `lane_fixed` at tt by `signoff sim`, with three other lane
  runs and the phase benches on the machine): 134.63 mV and 0.6775 UI on the long channel,
  363.62 mV and 0.867 UI on the short one, 0 errors in 132 bits on each, 1671 and 1663 CPU s. The
  long eye height moved 2.3% from the CI run, over the 2% that we hold a step change to, and the
  CPU time did not fall under that load.

The device load is about three quarters of the transient, and the serialiser's CMOS carries most
of the devices, so a step within the 2% rule cannot bring a run to 1200 s. The budget stays
unmet, at 1520 to 1578 CPU s a channel at tt in CI, and the step stays at 2 ps.

## After the register boundary

The lane decks now begin at the register's outputs (the design note on the register boundary).
Every run below is the long channel of `lane_fixed` at tt on the schematic, started from the same
power-up state by hand, with four to six other lane runs and several block benches on the
8-core machine (a load of 10 to 14). Under that load a run's CPU time reads high, so the runs are
compared with each other.

| run | solver | max step | data run CPU s | points | iterations | long eye | against the flip-flop lane |
|---|---|---|---|---|---|---|---|
| flip-flops, CI of 6558476 | default | 2 ps | 2828 with the power-up | 8341 | 29530 | 131.49 mV, 0.6698 UI | |
| sources, guessed register delay | default | 2 ps | 1024 | 8245 | 30107 | not compared | |
| sources | default | 2 ps | 897 | 8242 | 30204 | 133.56 mV, 0.6744 UI | +1.57%, +0.69% |
| sources | KLU | 2 ps | 740 | 8242 | 32065 | 133.56 mV, 0.6744 UI | +1.57%, +0.69% |
| sources | KLU | 3 ps | 553 | 6370 | 26512 | 134.89 mV, 0.6788 UI | +2.59%, +1.34% |
| sources | KLU | 4 ps | 500 | 5405 | 23670 | 136.60 mV, 0.6819 UI | +3.89%, +1.81% |

The short channel of the default-solver run gave 366.59 mV and 0.8724 UI against 366.35 mV and
0.8724 UI with the flip-flops, and the power-up cost 37 to 40 CPU s a channel. Without the
flip-flops the data run costs about a third of what it did, and KLU takes a fifth off that with
the same eye to the printed digit (KLU's factor and solve took 123 s of 1429 s of wall time,
against 320 s of 1298 s without it). A 3 ps step moves the long eye height by more than the 2%
we hold a step change to, so the step stays at 2 ps and the data deck tries KLU first, falling
back to the default solver where KLU fails. The device load is now about 85% of the transient,
and the ring, selectors and retiming flip-flops carry 1,076 of the lane's 1,400 or so MOSFETs.

## In CI from the register's outputs

In the clean-clone CI run of commit b57ddb7 (schematic, eight benches sharing the eight cores) a
lane run cost, long and short channel, with the power-up and the data run:

| bench and corner | CPU s | power-up CPU s | operating point, wall s |
|---|---|---|---|
| `lane` tt | 823.87, 850.75 | 39.60, 36.84 | 199.0, 290.5 |
| `lane` ss | 964.94, 1018.85 | 41.81, 41.05 | 116.6, 153.7 |
| `lane` ff | 899.42, 854.62 | 51.04, 43.07 | 153.4, 133.5 |
| `lane_fixed` tt | 867.09, 815.05 | 41.43, 42.39 | 268.5, 203.5 |

Every operating point converged at its first start: the back-end seed with KLU at tt and ff, and
the bias seed with the default solver at ss. In the clean-clone CI run of 43c8c85, where the phase
benches ran beside the lanes from 15 minutes in, the same runs printed 845 and 903 s (tt), 1013
and 1035 s (ss), 900 and 852 s (ff) and 884 and 820 s (`lane_fixed`), so the load of the machine
moves a run's CPU time by a fifth or more. The runs are under the review's 1200 s and over the
600 s that we now hold a lane run to. The data run (about 600 s at 2 ps with KLU) is most of it,
and the step stays at 2 ps for the reasons above.

## Operating point trials

The data run's operating point (about 195 s of wall time in a lane run under CI load) is the part
of a lane run that the time step does not set. In every start that converges, the first Newton
iterations meet NaN in the HBTs' temperature limiting, and dynamic gmin stepping then takes about
2,300 iterations. We ran the long channel's data deck of the clean-clone CI run of 06071fa at tt
alone, with 20 ps of transient, from the same power-up state, with up to six other ngspice runs on
the machine.

| start | operating point | iterations | result |
|---|---|---|---|
| back-end seed, `rshunt`, KLU (the bench's first start at tt) | 104 s | 2,311 | converged, gmin stepping |
| every node of the power-up as a nodeset, `rshunt`, KLU | over 290 s | | stopped in gmin stepping |
| back-end and serialiser nodes as a nodeset, `rshunt`, KLU | 290 s | 2,211 | converged, gmin stepping |
| no operating point: `uic` from every node of the power-up, `rshunt`, KLU | none | | see below |

The `uic` start ran the whole 12.5 ns data run in 539 s (long) and 532 s (short) of transient.
The eyes, though, fell to -1.89 mV with 1 error in 133 bits on the long channel and to 25.12 mV and
0.8311 UI on the short one (161.45 mV and 317.49 mV in the CI run). The start takes the power-up's
latch states and its unbalanced HBT temperatures (42 K and 0 K in the two main driver halves, where
the operating point holds both near 24 K), and sets the devices' internal nodes to zero, which
kicks the bias as the phase benches' note records. None of these starts is kept.

The bench's own transient was not run alone on a quiet machine. In the CI run of 06071fa it took
832 s of the long channel's 1,027 s of data-run wall time, and the operating point 195 s, where it
took 104 s here. A lane run is therefore about 30 s of power-up, 100 to 200 s of operating point
and the rest transient, and the load of the machine moves the total by a fifth or more (708 to
878 CPU s a channel in that run).
