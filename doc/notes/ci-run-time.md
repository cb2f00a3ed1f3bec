# CI run time over its time-out

A clean-clone `.ci/run` of commit 2235b06 on this machine (8 cores, with nothing else running)
passed every check and ended SIGNOFF OPEN, but took 128 min 58 s of wall time, over the 120
minutes that CI is given. The same benches had taken 74 to 112 minutes in earlier CI runs. The
run used 847 CPU minutes.

| part | wall time | CPU |
|---|---|---|
| build and tests | 5.5 min | |
| sign-off benches | 107.4 min | about 760 CPU min |
| planted faults | 16.2 min | |

Where the bench CPU went:

| benches | CPU min | note |
|---|---|---|
| eight lane runs (`lane` at tt, ss and ff, `lane_fixed` at tt) | 397 | 42 to 63 a run, the ss short channel the largest |
| twelve phase runs | 186 | 8 to 33 a run |
| characterisation in the `model` and `lane` benches | about 90 | about 15 a corner |
| nine driver runs | 42 | |

Two causes put the run over its time-out:

- The long channel's runs cost 25 to 27% more CPU than in the CI run of commit 1c3ec65, which
  points to a slower machine. The short channel's runs at tt and ff cost 40 to 64% more, because
  a channel in short mode now starts its operating point from the back-end seed (814 nodeset
  nodes), and the short channel cost 3174 to 3782 CPU s against 2625 to 2966 s for the long one.
- The phase benches came after the driver, model and logic benches in the configuration, so they
  started when the lanes were half done and the two slowest (phase_4g and phase_cmos at ss, 38
  minutes of wall time each) ran on after every lane had finished. Both were within 2 minutes of
  their 40-minute time-outs.

## Changes

- A phase scan now runs each side at its end first and bisects the grid where the end fails. At
  tt the four phase benches gave the same margins as the full scan of the CI run (phase_cmos at
  least 150 / at least 150 ps, phase_4g 102.6 / 82.6 ps, phase_latch 51.3 / at least 60 ps,
  phase_amux at least 30 / at least 30 ps) in 1609 CPU s against 2934 s, run by `signoff sim` with
  four benches side by side.
- Every time-out of a command bench is now at least twice its slowest run in that CI run:
  phase_4g and phase_cmos 80 minutes, phase_latch and phase_amux 40, driver and model 30, logic
  20. `lane_fixed` has 180, twice its 85 minutes in the second run below, and `lane` keeps 240
  (102 minutes at ss in the first run, and the second run's ss lane was still running after 91
  minutes when this note was written).

Listing the phase benches first in the configuration did not change the order in which signoff
started the runs (lane_fixed, lane and driver first, as before), so the configuration keeps its
order.

We tried cheaper seeds for the short channel's operating point, each run as the data deck of that
CI run cut to 4 ps, from its power-up state, with seven runs side by side. The back-end seed
without the latches and AMUXes (413 nodes) converged at tt (434 iterations, 360 CPU s with the
netlist parsing) and at ff (879 iterations, 287 s). The bias cell with the predrivers and DACs
(356 nodes) converged at tt and ff too. At ss dynamic gmin stepping failed from both, and neither
had converged after 16 minutes, when we stopped them, so the back-end seed stays.

## Why these changes are not enough

A second clean-clone run, of commit 63e3712 with the bisected scans, gave the same margins as
the full scans at every corner that it reached before this note was written: phase_cmos at tt,
ss and ff (595, 1368 and 594 CPU s against 982, 1547 and 1007), phase_4g at tt and ff (911 and 781
against 974 and 989), phase_latch at tt, ss and ff (213, 343 and 116 against 460, 754 and 495) and
phase_amux at tt, ss and ff (121, 181 and 128 against 518, 877 and 593). Its `lane_fixed` took 85 minutes of wall time and 3025 and 2960 CPU s, with
the same eyes as before.

That run started with the same benches first (lane_fixed, lane and driver). Once the three
model benches started, seventeen ngspice runs shared the eight cores, and each lane run got 52 to
63% of a core (CPU seconds over wall seconds, read from the running processes). The short channels spent over 1000 CPU s in their
operating points. At that rate the ss short channel alone needs about 105 minutes of wall time
from its start, 19 minutes into the run, before the faults' 16 minutes, so the run would not end
within 120 minutes on this machine.

The sign-off benches need about 680 CPU minutes after the phase cut, which is 85 minutes on eight
fully loaded cores before the build and the faults, and the lane runs are more than half of it.
No order of the runs brings that under 120 minutes with a margin. The fix is to begin the lane
decks at the register's outputs, which removes 3,072 of the lane's 4,720 MOSFETs from every lane
run. In the review of the trained lane, a 3 ns data run at tt fell from 615.8 to 239.5 CPU s
with each flip-flop replaced by an RC stand-in.

## Against the specification's aim

The specification aims at 30 minutes for CI, a whole clean-clone `.ci/run` on 8 cores. No run has
met it yet. The clean-clone runs recorded so far, with the CI cost notes (`doc/ci-cost.md`) giving
each bench's share:

| commit | wall time | CPU minutes |
|---|---|---|
| 7174a97 | 96 min | 666 |
| 2235b06 | 128 min 58 s | 847 |
| 6558476 | 124 min 28 s | 824 |
| b57ddb7 | 80 min 35 s | 477 |
| 06071fa | 72 min 50 s | 428 |
| 43c8c85 | 62 min 9 s | 438 |
| ce584ed | 69 min 17 s | 499 |
| 77ccb7c | 35 min 10 s | 249 |
| 80660f0 | 52 min 4 s | 271 |
| 53e1c46 | 52 min 14 s | 311 |
| 8eed05c | 34 min 27 s | 247 |
| 7a4342f | 32 min 18 s | 229 |
| 36b6440 | 41 min 40 s | not measured, with a two-core design job beside it |
| 4f2c836 | 45 min 11 s | 322 |
| acc6225 | 44 min 24 s | 313 |

The runs of 63e3712 and 9819f28 were not recorded to their end, and those of 80660f0 and 53e1c46
failed. The run of 77ccb7c ran on a machine about twice as fast as the runs before it. The largest
steps down came when the lane decks began at the register's outputs (124 to 81 minutes) and with
that machine (62 to 35 minutes, most of it the machine).
