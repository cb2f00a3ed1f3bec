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
- The configuration lists the benches longest first, so that the phase benches start with the
  lanes and the short block benches fill the end of the run.
- Every time-out of a command bench is now twice its slowest run in that CI run: `lane_fixed` 150
  minutes (71 minutes), phase_4g and phase_cmos 80, phase_latch and phase_amux 40, driver and
  model 30, logic 20.

We tried cheaper seeds for the short channel's operating point, each run as the data deck of that
CI run cut to 4 ps, from its power-up state, with seven runs side by side. The back-end seed
without the latches and AMUXes (413 nodes) converged at tt (434 iterations, 360 CPU s with the
netlist parsing) and at ff (879 iterations, 287 s). The bias cell with the predrivers and DACs
(356 nodes) converged at tt and ff too. At ss both left dynamic gmin stepping for true gmin
stepping and had not converged after 16 minutes, when we stopped them, so the back-end seed stays.

The lasting fix is to begin the lane decks at the register's outputs, which removes 3,072 of the
lane's 4,720 MOSFETs from every lane run.
