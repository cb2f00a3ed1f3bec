# CI cost by bench

The specification aims at 30 minutes for CI, which we read as a whole clean-clone `.ci/run` on 8
cores. Since the review of the trained lane we also hold CI to 60 minutes (the design review, R23),
and CI is stopped at 120 minutes. No clean-clone run has met the 30 minutes yet. The clean-clone
runs recorded so far, in order:

| commit | wall time | CPU minutes | note |
|---|---|---|---|
| 7174a97 | 96 min | 666 | made at review, register in the lane decks (the design review, R23) |
| 2235b06 | 128 min 58 s | 847 | over the time-out (the design note on CI run time) |
| 63e3712 | not recorded to its end | | lane runs at 52 to 63% of a core (the design note on CI run time) |
| 6558476 | 124 min 28 s | 824 | register in the lane decks |
| 9819f28 | not recorded | | spec check failed at ss after 101 minutes, faults not finished |
| b57ddb7 | 80 min 35 s | 477 | lane decks from the register's outputs |
| 06071fa | 72 min 50 s | 428 | one process a phase scan |
| 43c8c85 | 62 min 9 s | 438 | |
| ce584ed | 69 min 17 s | 499 | made at review (the design review, Review of the lane from the register's outputs) |
| 77ccb7c | 35 min 10 s | 249 | drawn AMUX, on a machine about twice as fast as the runs above |
| 80660f0 | 52 min 4 s | 271 | logic flow added, about three cores of other work beside it, failed |
| 53e1c46 | 52 min 14 s | 311 | lane-wide stress, failed |
| 8eed05c | 34 min 27 s | 247 | SIGNOFF OPEN, 383 of 383 tests |
| 7a4342f | 32 min 18 s | 229 | made at review, SIGNOFF OPEN with 70 of 73 items (the design review, Review of the specification as built) |
| 36b6440 | 41 min 40 s | not measured | SIGNOFF OPEN with 70 of 73 items, 405 of 405 tests, with a two-core ngspice design job running beside it |
| 4f2c836 | 45 min 11 s | 322 | SIGNOFF OPEN with 70 of 73 items, 405 of 405 tests, nothing else running; lane runs 611 to 1,189 CPU s a channel |
| acc6225 | 44 min 24 s | 313 | calibration replica in the lane, SIGNOFF OPEN with 70 of 73 items, 421 of 421 tests, nothing else running |

`signoff run signoff/jabrio.toml --release` alone on a clean clone of dc848ef, whose sources equal
those of 8eed05c, took 32 minutes 52 seconds. Earlier CI runs, whose commits were not recorded
with their times, took 44 to 112 minutes.

Each table below lists every bench run at every corner and every planted fault of one clean-clone
`.ci/run` on this machine, as `tools/bench_cost.py` prints it from the run's signoff folder: the
wall time of each run (from its command file to its log, with up to eight runs sharing the cores)
and the CPU seconds that the bench itself prints. Spice benches print no CPU time.

## Commit 6558476, with the register in the lane decks

The run took 124 min 28 s of wall time and 824 CPU minutes (the closing note of that run). The
eight lane runs were about half of the CPU.

| bench or fault | corner | wall s | CPU s printed by the bench |
|---|---|---|---|
| amux | ff | 107 | none |
| amux | ss | 173 | none |
| amux | tt | 94 | none |
| bias | ff | 3 | none |
| bias | ss | 3 | none |
| bias | tt | 2 | none |
| driver | ff | 632 | driver_cpu_s 372.8 |
| driver | ss | 735 | driver_cpu_s 452.6 |
| driver | tt | 471 | driver_cpu_s 286.6 |
| driver | tt_sample_1 | 502 | driver_cpu_s 299.7 |
| driver | tt_sample_2 | 404 | driver_cpu_s 289.2 |
| driver | tt_sample_3 | 517 | driver_cpu_s 362.1 |
| driver | tt_sample_4 | 405 | driver_cpu_s 299.2 |
| driver | tt_sample_5 | 566 | driver_cpu_s 359.3 |
| driver | tt_sample_6 | 466 | driver_cpu_s 297.8 |
| driver_block | ff | 81 | none |
| driver_block | ss | 92 | none |
| driver_block | tt | 89 | none |
| ft | ff | 4 | none |
| ft | ss | 12 | none |
| ft | tt | 8 | none |
| lane | ff | 5731 | long_cpu_s 3275.39, short_cpu_s 3450.5 |
| lane | ss | 6298 | long_cpu_s 3137.64, short_cpu_s 3891.76 |
| lane | tt | 5922 | long_cpu_s 2885.72, short_cpu_s 3594.39 |
| lane_fixed | tt | 4582 | long_cpu_s 2827.76, short_cpu_s 2742.47 |
| latch | ff | 138 | none |
| latch | ss | 213 | none |
| latch | tt | 199 | none |
| logic | tt | 553 | none |
| model | ff | 731 | long_cpu_s 19.91, short_cpu_s 13.79 |
| model | ss | 932 | long_cpu_s 22.56, short_cpu_s 16.04 |
| model | tt | 879 | long_cpu_s 20.65, short_cpu_s 17.03 |
| mux2 | ff | 297 | none |
| mux2 | ss | 316 | none |
| mux2 | tt | 225 | none |
| onehot_ring | ff | 243 | none |
| onehot_ring | ss | 236 | none |
| onehot_ring | tt | 213 | none |
| pad | ff | 0 | none |
| pad | ss | 1 | none |
| pad | tt | 0 | none |
| phase_4g | ff | 1223 | cpu_s 847 |
| phase_4g | ss | 2215 | cpu_s 1737 |
| phase_4g | tt | 1121 | cpu_s 765 |
| phase_amux | ff | 198 | cpu_s 151 |
| phase_amux | ss | 275 | cpu_s 224 |
| phase_amux | tt | 206 | cpu_s 144 |
| phase_cmos | ff | 738 | cpu_s 491 |
| phase_cmos | ss | 1904 | cpu_s 1287 |
| phase_cmos | tt | 689 | cpu_s 477 |
| phase_latch | ff | 217 | cpu_s 151 |
| phase_latch | ss | 541 | cpu_s 409 |
| phase_latch | tt | 388 | cpu_s 274 |
| rcal | ff | 25 | none |
| rcal | ss | 268 | none |
| rcal | tt | 28 | none |
| rcal | tt_sample_1 | 21 | none |
| rcal | tt_sample_2 | 22 | none |
| rcal | tt_sample_3 | 23 | none |
| rcal | tt_sample_4 | 45 | none |
| rcal | tt_sample_5 | 30 | none |
| rcal | tt_sample_6 | 26 | none |
| sel8 | ff | 289 | none |
| sel8 | ss | 297 | none |
| sel8 | tt | 250 | none |
| fault_driver | every corner | 575 | none |
| fault_logic | every corner | 305 | none |
| fault_model | every corner | 811 | none |

68 runs, 763 minutes of wall time in all.

## Commit 9819f28, from the register's outputs

The lane decks begin at the register's outputs (the design note on the register boundary). The
spec check of this run took 6067 s (101 minutes) and failed at ss (the design note on the ss
failure). The lane at ss spent about 25 CPU minutes a channel in a start that failed, which made
it the longest run. The planted faults had not finished when the run was stopped, so they are left
out of the table. Each lane bench's wall time holds its block characterisation (about 15 minutes
under this load) and its drive run.

| bench or fault | corner | wall s | CPU s printed by the bench |
|---|---|---|---|
| amux | ff | 79 | none |
| amux | ss | 121 | none |
| amux | tt | 79 | none |
| bias | ff | 3 | none |
| bias | ss | 3 | none |
| bias | tt | 2 | none |
| driver | ff | 741 | driver_cpu_s 387.4 |
| driver | ss | 860 | driver_cpu_s 466 |
| driver | tt | 588 | driver_cpu_s 305.3 |
| driver | tt_sample_1 | 602 | driver_cpu_s 315.8 |
| driver | tt_sample_2 | 418 | driver_cpu_s 283 |
| driver | tt_sample_3 | 548 | driver_cpu_s 360.8 |
| driver | tt_sample_4 | 399 | driver_cpu_s 291.2 |
| driver | tt_sample_5 | 513 | driver_cpu_s 339.9 |
| driver | tt_sample_6 | 477 | driver_cpu_s 290.1 |
| driver_block | ff | 63 | none |
| driver_block | ss | 73 | none |
| driver_block | tt | 68 | none |
| ft | ff | 3 | none |
| ft | ss | 5 | none |
| ft | tt | 3 | none |
| lane | ff | 2548 | long_cpu_s 999.66, short_cpu_s 952.92, long_powerup_cpu_s 50.59, short_powerup_cpu_s 48.89 |
| lane | ss | 6066 | none |
| lane | tt | 2612 | long_cpu_s 929.44, short_cpu_s 963.97, long_powerup_cpu_s 43.68, short_powerup_cpu_s 43.1 |
| lane_fixed | tt | 2238 | long_cpu_s 977.04, short_cpu_s 902.59, long_powerup_cpu_s 46.38, short_powerup_cpu_s 45.37 |
| latch | ff | 158 | none |
| latch | ss | 190 | none |
| latch | tt | 180 | none |
| logic | tt | 642 | none |
| model | ff | 878 | long_cpu_s 26.38, short_cpu_s 18.75 |
| model | ss | 1106 | long_cpu_s 27.41, short_cpu_s 18.6 |
| model | tt | 1010 | long_cpu_s 27.29, short_cpu_s 18.51 |
| mux2 | ff | 241 | none |
| mux2 | ss | 258 | none |
| mux2 | tt | 214 | none |
| onehot_ring | ff | 298 | none |
| onehot_ring | ss | 283 | none |
| onehot_ring | tt | 305 | none |
| pad | ff | 0 | none |
| pad | ss | 0 | none |
| pad | tt | 0 | none |
| phase_4g | ff | 1121 | cpu_s 831 |
| phase_4g | ss | 2129 | cpu_s 1775 |
| phase_4g | tt | 1218 | cpu_s 870 |
| phase_amux | ff | 166 | cpu_s 147 |
| phase_amux | ss | 252 | cpu_s 225 |
| phase_amux | tt | 154 | cpu_s 137 |
| phase_cmos | ff | 1160 | cpu_s 681, retime_cpu_s 633 |
| phase_cmos | ss | 1250 | cpu_s 911, retime_cpu_s 719 |
| phase_cmos | tt | 938 | cpu_s 1125, retime_cpu_s 462 |
| phase_latch | ff | 330 | cpu_s 265 |
| phase_latch | ss | 635 | cpu_s 429 |
| phase_latch | tt | 338 | cpu_s 238 |
| rcal | ff | 13 | none |
| rcal | ss | 173 | none |
| rcal | tt | 16 | none |
| rcal | tt_sample_1 | 16 | none |
| rcal | tt_sample_2 | 15 | none |
| rcal | tt_sample_3 | 16 | none |
| rcal | tt_sample_4 | 32 | none |
| rcal | tt_sample_5 | 18 | none |
| rcal | tt_sample_6 | 17 | none |
| sel8 | ff | 278 | none |
| sel8 | ss | 312 | none |
| sel8 | tt | 324 | none |

## Changes after that run

- ck2c is driven by its kit buffer in the lane and phase decks, and the lane at ss tries the
  bias seed with the default solver first (the design note on the ss failure).
- The block characterisation at a corner (about 1,000 to 1,200 CPU s) is made once for the lane
  and model benches, and the drive run at a corner (about 200 CPU s) once for `lane`,
  `lane_fixed` and `phase_cmos` (`benches/shared_run.sh`). The first bench of a signoff run to
  need one makes it and the others copy its results, so three characterisations and four drive runs
  fewer are made in each CI run.

## Commit b57ddb7, with those changes

The whole `.ci/run` took 80 min 35 s of wall time and 477 CPU minutes (user time of the run),
with the build and tests about 7 minutes, the spec check 3655 s and the planted faults 786 s. It
ended SIGNOFF OPEN. The phase benches, whose rows follow the specification's own rows in the
configuration, started 33 minutes into the spec check, after every run of those rows had started,
and `phase_4g` and `phase_cmos` at ss were its last 20 minutes, on two to four busy cores. The
`cpu_s` that `phase_cmos` printed in this and earlier runs may hold the retiming scan's CPU as
well, because the bench's shell had reaped that scan's processes when it read its times.

| bench or fault | corner | wall s | CPU s printed by the bench |
|---|---|---|---|
| amux | ff | 73 | none |
| amux | ss | 110 | none |
| amux | tt | 69 | none |
| bias | ff | 2 | none |
| bias | ss | 2 | none |
| bias | tt | 2 | none |
| driver | ff | 606 | driver_cpu_s 331.6 |
| driver | ss | 726 | driver_cpu_s 415.1 |
| driver | tt | 482 | driver_cpu_s 271.8 |
| driver | tt_sample_1 | 505 | driver_cpu_s 281.4 |
| driver | tt_sample_2 | 379 | driver_cpu_s 265.5 |
| driver | tt_sample_3 | 487 | driver_cpu_s 334.2 |
| driver | tt_sample_4 | 338 | driver_cpu_s 262.2 |
| driver | tt_sample_5 | 415 | driver_cpu_s 311 |
| driver | tt_sample_6 | 344 | driver_cpu_s 248 |
| driver_block | ff | 52 | none |
| driver_block | ss | 68 | none |
| driver_block | tt | 55 | none |
| ft | ff | 4 | none |
| ft | ss | 5 | none |
| ft | tt | 3 | none |
| lane | ff | 2002 | long_cpu_s 899.42, short_cpu_s 854.62, long_powerup_cpu_s 51.04, short_powerup_cpu_s 43.07 |
| lane | ss | 2332 | long_cpu_s 964.94, short_cpu_s 1018.85, long_powerup_cpu_s 41.81, short_powerup_cpu_s 41.05 |
| lane | tt | 2039 | long_cpu_s 823.87, short_cpu_s 850.75, long_powerup_cpu_s 39.6, short_powerup_cpu_s 36.84 |
| lane_fixed | tt | 1697 | long_cpu_s 867.09, short_cpu_s 815.05, long_powerup_cpu_s 41.43, short_powerup_cpu_s 42.39 |
| latch | ff | 137 | none |
| latch | ss | 158 | none |
| latch | tt | 145 | none |
| logic | tt | 405 | none |
| model | ff | 51 | long_cpu_s 21.44, short_cpu_s 13.45 |
| model | ss | 61 | long_cpu_s 23.64, short_cpu_s 17.21 |
| model | tt | 52 | long_cpu_s 20.97, short_cpu_s 14.88 |
| mux2 | ff | 256 | none |
| mux2 | ss | 231 | none |
| mux2 | tt | 231 | none |
| onehot_ring | ff | 286 | none |
| onehot_ring | ss | 250 | none |
| onehot_ring | tt | 261 | none |
| pad | ff | 0 | none |
| pad | ss | 0 | none |
| pad | tt | 0 | none |
| phase_4g | ff | 904 | cpu_s 703 |
| phase_4g | ss | 1652 | cpu_s 1461 |
| phase_4g | tt | 907 | cpu_s 715 |
| phase_amux | ff | 118 | cpu_s 117 |
| phase_amux | ss | 171 | cpu_s 168 |
| phase_amux | tt | 131 | cpu_s 116 |
| phase_cmos | ff | 751 | cpu_s 426, retime_cpu_s 541 |
| phase_cmos | ss | 1177 | cpu_s 1925, retime_cpu_s 961 |
| phase_cmos | tt | 598 | cpu_s 416, retime_cpu_s 402 |
| phase_latch | ff | 246 | cpu_s 211 |
| phase_latch | ss | 416 | cpu_s 334 |
| phase_latch | tt | 313 | cpu_s 225 |
| rcal | ff | 14 | none |
| rcal | ss | 217 | none |
| rcal | tt | 15 | none |
| rcal | tt_sample_1 | 14 | none |
| rcal | tt_sample_2 | 14 | none |
| rcal | tt_sample_3 | 20 | none |
| rcal | tt_sample_4 | 31 | none |
| rcal | tt_sample_5 | 18 | none |
| rcal | tt_sample_6 | 27 | none |
| sel8 | ff | 256 | none |
| sel8 | ss | 288 | none |
| sel8 | tt | 290 | none |
| fault_driver | every corner | 529 | none |
| fault_logic | every corner | 305 | none |
| fault_model | every corner | 783 | none |

68 runs, 425 minutes of wall time in all.

## Both sides of a scan side by side, tried

In the clean-clone CI run of commit c41e3d4 the phase benches ran the two sides of each scan side by
side, each side in its own ngspice process that also ran the table phase. That run ended SIGNOFF
OPEN in 80 min 57 s and 527 CPU minutes (477 above), with the same figures (every line of its
values.csv equal). The spec check took 3625 s against 3655 s, and the phase benches printed 10,494
CPU s against 8,721 s. With eight benches running two to four processes each, the load reached 22 on
the eight cores, so every process ran slower and the tail did not shorten. The benches went back to
one process a scan. Each scan's CPU time is now read in a subshell of its own, because `phase_cmos`
could count its retiming scan's CPU in its other scan's figure.

## Commit 06071fa, one process a scan again

The whole `.ci/run` took 72 min 50 s of wall time and 428 CPU minutes, with the build and tests
6 minutes, the spec check 3282 s and the planted faults 729 s. It ended SIGNOFF OPEN, with every
line of its values.csv equal to that of the run of b57ddb7. In the spec check the phase benches
started 28 minutes in, after every run of the specification's own rows had started, and
`phase_4g` at ss ended it at 54.7 minutes. The planted faults then took 12.1 minutes, of which the
model fault's three characterisations, two corners at a time, were the tail.

| bench or fault | corner | wall s | CPU s printed by the bench |
|---|---|---|---|
| amux | ff | 67 | none |
| amux | ss | 90 | none |
| amux | tt | 70 | none |
| bias | ff | 2 | none |
| bias | ss | 2 | none |
| bias | tt | 1 | none |
| driver | ff | 543 | driver_cpu_s 297.9 |
| driver | ss | 622 | driver_cpu_s 364.5 |
| driver | tt | 419 | driver_cpu_s 230.5 |
| driver | tt_sample_1 | 420 | driver_cpu_s 231.1 |
| driver | tt_sample_2 | 297 | driver_cpu_s 217.6 |
| driver | tt_sample_3 | 356 | driver_cpu_s 259.4 |
| driver | tt_sample_4 | 266 | driver_cpu_s 193.6 |
| driver | tt_sample_5 | 277 | driver_cpu_s 221 |
| driver | tt_sample_6 | 270 | driver_cpu_s 191.9 |
| driver_block | ff | 51 | none |
| driver_block | ss | 67 | none |
| driver_block | tt | 52 | none |
| ft | ff | 4 | none |
| ft | ss | 5 | none |
| ft | tt | 2 | none |
| lane | ff | 1793 | long_cpu_s 770.35, short_cpu_s 737.63, long_powerup_cpu_s 35.6, short_powerup_cpu_s 32.01 |
| lane | ss | 1998 | long_cpu_s 845.11, short_cpu_s 877.97, long_powerup_cpu_s 28.45, short_powerup_cpu_s 27.02 |
| lane | tt | 1784 | long_cpu_s 745.62, short_cpu_s 750.48, long_powerup_cpu_s 30.65, short_powerup_cpu_s 29.04 |
| lane_fixed | tt | 1438 | long_cpu_s 744.23, short_cpu_s 708.33, long_powerup_cpu_s 35.02, short_powerup_cpu_s 35.57 |
| latch | ff | 139 | none |
| latch | ss | 171 | none |
| latch | tt | 128 | none |
| logic | tt | 396 | none |
| model | ff | 47 | long_cpu_s 18.8, short_cpu_s 13.58 |
| model | ss | 52 | long_cpu_s 19.48, short_cpu_s 13.12 |
| model | tt | 42 | long_cpu_s 18.62, short_cpu_s 12.75 |
| mux2 | ff | 194 | none |
| mux2 | ss | 232 | none |
| mux2 | tt | 191 | none |
| onehot_ring | ff | 238 | none |
| onehot_ring | ss | 231 | none |
| onehot_ring | tt | 248 | none |
| pad | ff | 0 | none |
| pad | ss | 0 | none |
| pad | tt | 0 | none |
| phase_4g | ff | 825 | cpu_s 663 |
| phase_4g | ss | 1498 | cpu_s 1325 |
| phase_4g | tt | 886 | cpu_s 680 |
| phase_amux | ff | 129 | cpu_s 122 |
| phase_amux | ss | 209 | cpu_s 195 |
| phase_amux | tt | 119 | cpu_s 97 |
| phase_cmos | ff | 710 | cpu_s 378, retime_cpu_s 517 |
| phase_cmos | ss | 1130 | cpu_s 892, retime_cpu_s 915 |
| phase_cmos | tt | 549 | cpu_s 361, retime_cpu_s 365 |
| phase_latch | ff | 247 | cpu_s 195 |
| phase_latch | ss | 408 | cpu_s 309 |
| phase_latch | tt | 267 | cpu_s 184 |
| rcal | ff | 17 | none |
| rcal | ss | 227 | none |
| rcal | tt | 16 | none |
| rcal | tt_sample_1 | 17 | none |
| rcal | tt_sample_2 | 12 | none |
| rcal | tt_sample_3 | 16 | none |
| rcal | tt_sample_4 | 29 | none |
| rcal | tt_sample_5 | 16 | none |
| rcal | tt_sample_6 | 15 | none |
| sel8 | ff | 241 | none |
| sel8 | ss | 217 | none |
| sel8 | tt | 235 | none |
| fault_driver | every corner | 504 | none |
| fault_logic | every corner | 285 | none |
| fault_model | every corner | 728 | none |

68 runs, 379 minutes of wall time in all.

## Changes after that run

- The phase rows come first among the project's rows, so that signoff queues the phase benches
  right behind the benches of the specification's own rows.
- The phase scans solve with KLU and fall back to the default solver where KLU fails. At ss every
  scan point's operating point ends in gmin stepping, and KLU took it from 80 s to 34 s in
  `phase_4g`. Run one bench at a time by `signoff sim` at tt, ss and ff on commit 8866e2c, the
  four phase benches printed every figure of the CI run of 06071fa and 6,539 CPU s against 7,198 s.
- The driver's FFE sweeps solve with KLU and a 1 Tohm shunt on every node, and fall back the same
  way. Every code step of these sweeps ends in gmin stepping. At tt the sweeps took 173 s against
  219 s alone, and `signoff sim` of `driver` at tt (with its six samples), ss and ff on commit
  c387e7f printed every figure of the CI run of 06071fa.
- In the block characterisation, main alone at the first code set (the 1010 run and the edge)
  ran in a run of its own beside the three pulse runs, so that the longest of them stopped at
  12.6 ns instead of 15.6 ns. `signoff sim` of `model` at tt, ss and ff on commit 93826e9 trained
  the same codes at every corner with long-channel eyes within 0.02 mV of the CI run's.
- The build runs on every core, and the tests run side by side, one program a core.

## Commit 43c8c85, with those changes

The whole `.ci/run` took 62 min 9 s of wall time and 438 CPU minutes, with the build and tests
2.6 minutes, the spec check 2844 s and the planted faults 732 s. It ended SIGNOFF OPEN. Its
values.csv equals that of 06071fa but for `model_agreement` (7.71, 6.13 and 8.05% against 7.73,
6.16 and 8.07%) and the stretch row `ber_stretch`, which the characterisation change moved.

- The phase benches started 15 minutes into the spec check, and the spec check ended with short
  block benches at 45 to 47 minutes, so its end is now set by the CPU of its runs, not by one long
  bench.
- The lanes shared the machine with the phase benches from then on, and their runs printed 820 to
  1035 CPU s a channel against 708 to 878 s in the run of 06071fa. They ended 35 to 40 minutes in.
- The model fault took 12.2 minutes, as before: its tt and ss characterisations ran side by side
  with the driver and logic faults, and ff ran alone after them for 5.6 minutes. Main alone in a
  run of its own did not shorten a corner, because every corner's pulse runs still take 12.6 ns
  and a power-up and an operating point each, and it cost those once more. It was taken back
  after this run.

| bench or fault | corner | wall s | CPU s printed by the bench |
|---|---|---|---|
| amux | ff | 66 | none |
| amux | ss | 102 | none |
| amux | tt | 63 | none |
| bias | ff | 2 | none |
| bias | ss | 2 | none |
| bias | tt | 1 | none |
| driver | ff | 469 | driver_cpu_s 234.1 |
| driver | ss | 628 | driver_cpu_s 314 |
| driver | tt | 377 | driver_cpu_s 194.2 |
| driver | tt_sample_1 | 378 | driver_cpu_s 196.1 |
| driver | tt_sample_2 | 336 | driver_cpu_s 192.4 |
| driver | tt_sample_3 | 390 | driver_cpu_s 228.9 |
| driver | tt_sample_4 | 317 | driver_cpu_s 197.9 |
| driver | tt_sample_5 | 298 | driver_cpu_s 220.1 |
| driver | tt_sample_6 | 258 | driver_cpu_s 185.2 |
| driver_block | ff | 52 | none |
| driver_block | ss | 52 | none |
| driver_block | tt | 47 | none |
| ft | ff | 2 | none |
| ft | ss | 4 | none |
| ft | tt | 2 | none |
| lane | ff | 2096 | long_cpu_s 900.38, short_cpu_s 852.13, long_powerup_cpu_s 43.8, short_powerup_cpu_s 36.32 |
| lane | ss | 2401 | long_cpu_s 1013.28, short_cpu_s 1035.42, long_powerup_cpu_s 39.71, short_powerup_cpu_s 34.97 |
| lane | tt | 2134 | long_cpu_s 844.78, short_cpu_s 903.48, long_powerup_cpu_s 40.09, short_powerup_cpu_s 35.21 |
| lane_fixed | tt | 1781 | long_cpu_s 884.34, short_cpu_s 820.17, long_powerup_cpu_s 41.31, short_powerup_cpu_s 38.11 |
| latch | ff | 102 | none |
| latch | ss | 135 | none |
| latch | tt | 111 | none |
| logic | tt | 391 | none |
| model | ff | 66 | long_cpu_s 22.36, short_cpu_s 19.27 |
| model | ss | 56 | long_cpu_s 20.66, short_cpu_s 14.71 |
| model | tt | 58 | long_cpu_s 21.36, short_cpu_s 13.93 |
| mux2 | ff | 169 | none |
| mux2 | ss | 178 | none |
| mux2 | tt | 159 | none |
| onehot_ring | ff | 148 | none |
| onehot_ring | ss | 153 | none |
| onehot_ring | tt | 165 | none |
| pad | ff | 0 | none |
| pad | ss | 0 | none |
| pad | tt | 0 | none |
| phase_4g | ff | 951 | cpu_s 607 |
| phase_4g | ss | 1510 | cpu_s 983 |
| phase_4g | tt | 931 | cpu_s 594 |
| phase_amux | ff | 131 | cpu_s 92 |
| phase_amux | ss | 213 | cpu_s 141 |
| phase_amux | tt | 186 | cpu_s 118 |
| phase_cmos | ff | 695 | cpu_s 373, retime_cpu_s 479 |
| phase_cmos | ss | 976 | cpu_s 684, retime_cpu_s 714 |
| phase_cmos | tt | 583 | cpu_s 338, retime_cpu_s 337 |
| phase_latch | ff | 314 | cpu_s 208 |
| phase_latch | ss | 416 | cpu_s 261 |
| phase_latch | tt | 296 | cpu_s 195 |
| rcal | ff | 9 | none |
| rcal | ss | 102 | none |
| rcal | tt | 11 | none |
| rcal | tt_sample_1 | 12 | none |
| rcal | tt_sample_2 | 13 | none |
| rcal | tt_sample_3 | 16 | none |
| rcal | tt_sample_4 | 23 | none |
| rcal | tt_sample_5 | 15 | none |
| rcal | tt_sample_6 | 11 | none |
| sel8 | ff | 186 | none |
| sel8 | ss | 187 | none |
| sel8 | tt | 182 | none |
| fault_driver | every corner | 406 | none |
| fault_logic | every corner | 296 | none |
| fault_model | every corner | 730 | none |

68 runs, 393 minutes of wall time in all.

## Commit 77ccb7c, with the drawn AMUX

The whole `.ci/run` took 35 min 10 s of wall time and 249 CPU minutes. The build and tests took
under a minute, `signoff run signoff/amux.toml` 20 s (DRC 5 s, LVS, extraction and the fault 1 to
4 s each, the AMUX eye row at three corners 15 s), the spec check of `signoff/jabrio.toml` 1669 s
and its planted faults 372 s. Both ended as before, the AMUX's configuration SIGNOFF PASS and the
lane's SIGNOFF OPEN with only the pending rows failing.

This run's machine was not the one of the runs above. Benches that no change since 43c8c85
touched ran about twice as fast on it: the driver bench at tt printed 93.5 CPU s against 194.2, the
CMOS phase bench at tt 174 against 338, and the ring bench at tt took 68 s of wall time against
165. Most of the drop from 62 to 35 minutes is the machine, and a run on the earlier machine would
take about 60 to 70 minutes by the same ratio. That has not been measured. The lane runs printed 471 to
955 CPU s a channel, and the tt long channel and the fixed-preset short channel were the two over
600 s, each because its first start failed its operating point after about 360 s (the design
note on the lane's operating point). The model fault took 370 s, against 730 s in the run of 43c8c85, which matches the machine
and the fifth that the characterisation change took off.

The drawn AMUX adds its own configuration (20 s of wall time, about one CPU minute) and its
extraction in each bench that holds it (a second or two). In the lane it replaces the multiplied tail
and sinks (three instances) by 28 separate devices and adds 328 wiring capacitors in each of the three
AMUXes, 75 MOSFET instances on top of the lane's 1,400 or so. The fixed-preset lane at tt,
run side by side on the extraction and on the schematic with wire estimates (`signoff sim` on the
tree of 4c187d5, the check of the extraction taken out of the schematic copy), printed 487 and 847
against 425 and 395 CPU s. The long channel's 15% is the extraction's own cost. The short
channel's first start failed on the extraction, which doubled it.

| bench or fault | corner | wall s | CPU s printed by the bench |
|---|---|---|---|
| amux | ff | 46 | none |
| amux | ss | 73 | none |
| amux | tt | 39 | none |
| bias | ff | 1 | none |
| bias | ss | 1 | none |
| bias | tt | 1 | none |
| driver | ff | 208 | driver_cpu_s 110.3 |
| driver | ss | 262 | driver_cpu_s 149.8 |
| driver | tt | 158 | driver_cpu_s 93.5 |
| driver | tt_sample_1 | 160 | driver_cpu_s 91.9 |
| driver | tt_sample_2 | 161 | driver_cpu_s 91.1 |
| driver | tt_sample_3 | 196 | driver_cpu_s 109.9 |
| driver | tt_sample_4 | 159 | driver_cpu_s 98.8 |
| driver | tt_sample_5 | 153 | driver_cpu_s 111.6 |
| driver | tt_sample_6 | 111 | driver_cpu_s 90.7 |
| driver_block | ff | 21 | none |
| driver_block | ss | 22 | none |
| driver_block | tt | 21 | none |
| ft | ff | 1 | none |
| ft | ss | 2 | none |
| ft | tt | 1 | none |
| lane | ff | 1248 | long_cpu_s 571.8, short_cpu_s 527.31, long_powerup_cpu_s 35.38, short_powerup_cpu_s 29.63 |
| lane | ss | 1299 | long_cpu_s 570.25, short_cpu_s 554.53, long_powerup_cpu_s 24.79, short_powerup_cpu_s 23.23 |
| lane | tt | 1662 | long_cpu_s 947.84, short_cpu_s 471.12, long_powerup_cpu_s 30.49, short_powerup_cpu_s 27 |
| lane_fixed | tt | 1547 | long_cpu_s 547.78, short_cpu_s 955.46, long_powerup_cpu_s 24.27, short_powerup_cpu_s 22.45 |
| latch | ff | 49 | none |
| latch | ss | 59 | none |
| latch | tt | 49 | none |
| logic | tt | 119 | none |
| model | ff | 14 | long_cpu_s 6.46, short_cpu_s 4.7 |
| model | ss | 59 | long_cpu_s 6.89, short_cpu_s 4.69 |
| model | tt | 35 | long_cpu_s 6.37, short_cpu_s 4.89 |
| mux2 | ff | 69 | none |
| mux2 | ss | 77 | none |
| mux2 | tt | 62 | none |
| onehot_ring | ff | 70 | none |
| onehot_ring | ss | 65 | none |
| onehot_ring | tt | 68 | none |
| pad | ff | 0 | none |
| pad | ss | 0 | none |
| pad | tt | 0 | none |
| phase_4g | ff | 612 | cpu_s 363 |
| phase_4g | ss | 1076 | cpu_s 727 |
| phase_4g | tt | 593 | cpu_s 369 |
| phase_amux | ff | 64 | cpu_s 55 |
| phase_amux | ss | 102 | cpu_s 92 |
| phase_amux | tt | 68 | cpu_s 55 |
| phase_cmos | ff | 359 | cpu_s 179, retime_cpu_s 235 |
| phase_cmos | ss | 563 | cpu_s 371, retime_cpu_s 379 |
| phase_cmos | tt | 319 | cpu_s 174, retime_cpu_s 176 |
| phase_latch | ff | 149 | cpu_s 114 |
| phase_latch | ss | 212 | cpu_s 183 |
| phase_latch | tt | 198 | cpu_s 117 |
| rcal | ff | 6 | none |
| rcal | ss | 55 | none |
| rcal | tt | 6 | none |
| rcal | tt_sample_1 | 7 | none |
| rcal | tt_sample_2 | 6 | none |
| rcal | tt_sample_3 | 6 | none |
| rcal | tt_sample_4 | 12 | none |
| rcal | tt_sample_5 | 6 | none |
| rcal | tt_sample_6 | 6 | none |
| sel8 | ff | 94 | none |
| sel8 | ss | 87 | none |
| sel8 | tt | 94 | none |
| fault_driver | every corner | 168 | none |
| fault_logic | every corner | 77 | none |
| fault_model | every corner | 370 | none |

68 runs, 228 minutes of wall time in all.

## Planted faults

Each planted fault reruns its row at every corner of that row, so each is aimed at the shortest
bench whose row it moves.

| fault | slip | bench and row | why no shorter bench |
|---|---|---|---|
| fault_driver | trim_shift's rail divider with its two resistors swapped | driver, `lv_stress` (tt, ss, ff) | trim_shift sits in the driver, rcal, model and lane benches, and only the driver bench judges lv stress; the rcal bench at ff with the slip gave the same rows as without it (offset 0.266 against 0.267 mV, off current 2.970 uA) |
| fault_model | the driver's post pair not crossed | model, `model_errors` (tt, ss, ff) | only the model bench prints model rows |
| fault_logic | the calibration check asks only for opposite results at codes 0 and 63 | logic, `logic_failures` (no corners) | a working comparator calibrates the same with the slip, so no model or lane row moves |

Every model row rests on the pulse runs of the block characterisation, which are nearly all of
the model bench's cost. A slip in any cell of the model bench reaches them: the one cell outside
the pulse decks, rcal, reaches the model through the trim code, which the pulse decks then use. A
planted fault runs in its own signoff folder, so its shared store is empty and it cannot take the
spec check's characterisation. The model fault therefore costs what the characterisation costs,
and we made the characterisation cheaper at every corner without moving its figures (the design
note on the cost of the block characterisation). The static codes of the pulse, power-up and
impedance decks are now tied as the lane bench ties them, which removes 25 kit buffers, and the
pulse run's held operating point goes to gmin stepping at once. In `signoff sim` of the model bench
at tt, ss and ff the characterisation printed 302, 313 and 260 CPU s against 369, 400 and 303 s
before, and every printed figure stayed equal but the error-rate estimates (`ber_log10` -592.87
against -592.88 at tt and -494.05 against -494.06 at ss, equal at ff). A second pair of tt runs,
back to back with more work on the machine, gave 369 against 440 CPU s.

That is about a fifth, and it is as far as this goes. The transient of the three pulse runs, 41 ns
in all at a 2 ps maximum step, is now about two thirds of the bench's CPU, and three quarters of
that is the device load of the IP's own cells, which no change to the bench can remove without
moving the figures. The power-ups and held operating points are most of the rest.

### Seconds of each fault

`signoff sim` of each fault's bench at each corner of its row, on a copy of commit ce584ed with the
characterisation change and the fault's patch applied (and `make build/bin/model` for the logic
fault, 7 s), on the schematic. Each ran alone, on at most three cores, with other work on the
machine. Wall is the whole `signoff sim`, and CPU is its user time, or the `driver_cpu_s` that the
driver bench prints, with its mismatch samples left out as the fault's row has none.

| fault | corner | wall s | CPU s | row |
|---|---|---|---|---|
| fault_driver | tt | 72 | 77.0 | lv_stress 1.2936 V, met |
| fault_driver | ss | 116 | 122.0 | lv_stress 1.2347 V, met |
| fault_driver | ff | 89 | 93.1 | lv_stress 1.3578 V, over 1.32: caught |
| fault_model | tt | 123 | 304 | model_errors 4134 bits: caught |
| fault_model | ss | 145 | 319 | model_errors 12373 bits: caught |
| fault_model | ff | 126 | 297 | model_errors 4140 bits: caught |
| fault_logic | no corners | 83 | 74 | logic_failures 1: caught |

Without the fault, the same copy counted no model errors at any corner, and `lv_stress` holds at
every corner in the CI runs above. Before the change, `signoff run --only
faults` of a configuration holding the model fault alone, held to three cores, ran the three
corners side by side and took 488 s, with 4134 to 12372 bits in error. Note that such a run, with no
spec check before it in the same folder, goes on to run the whole spec check on a clean copy,
lane benches included, so the faults are timed here by `signoff sim` instead. A CI run with these
changes has not been made, so the faults' share of it is not measured yet. At the three-core
figures above, the model fault takes 2 to 2.5 minutes a corner alone, and in CI, where signoff runs
two of its corners at a time beside the other faults, it stays the faults' tail.

## Commit 80660f0, with the logic flow

The clean-clone CI run of commit 80660f0 added the `flow` bench. It took 52 minutes 4 seconds of
wall time and 271 CPU minutes on 8 cores, against 34 to 35 minutes in the three runs of the drawn
AMUX. About three cores of other work (lane and driver benches of the lane-wide stress trial) ran
beside it for most of its length, so the wall time is not the run's own.

- The spec check of `signoff/jabrio.toml` took 2,459 s. The flow bench took 2,040 s of it
  (`flow_wall_s`), against 472 to 493 s alone, because it ran with NUM_CORES at 8 beside the
  lane, phase and block benches.
- Every figure of the lane, driver, model, phase and block benches equalled the clean-clone CI run
  of ebd6898 except `training_time`, which is 19,110 word clocks now that each trial is scored one
  clock after its report. The lane's CPU a channel was tt 1003 and 449 s, ss 541 and 522 s, ff
  506 and 479 s, and `lane_fixed` 507 and 954 s.
- The run failed. The retiming rows gave `out_of_reach` as three sentences, where `signoff` reads
  three records as files, and the spec check stopped with an error on the first of them. The
  faults check then could not run its reference. The records are now files in `doc/attempts/`.
  The same judging on a made-up configuration with a failing row and three record files printed
  the row as open and "recorded as out of reach".

## Commit 53e1c46, with the lane-wide stress

The clean-clone CI run of commit 53e1c46 was the first with the lane-wide lv stress in the lane
bench and the mends of the bias cell, the load trim and the retiming flip-flop. It took 52 minutes
14 seconds of wall time and 311 CPU minutes on 8 cores, with nothing else running.

- The spec check of `signoff/jabrio.toml` took 2,647 s, and the flow bench 1,547 s of it.
- The lane's CPU a channel was tt 653 and 1,845 s, ss 818 and 652 s, ff 642 and 580 s, and
  `lane_fixed` 1,090 and 541 s. The short channel at tt ran its data run four times, the first
  three starts failing their operating point. Each lane run now holds two power-ups, 40 to 61
  CPU s each.
- The run failed. The sel8 bench's power-up at tt and the rcal bench's operating point at ss
  stopped with a time step too small, and `rcal_offset` read 4.58 mV at tt in sample 3 against
  3 mV. All three came from the rhigh bleeds of the bias cell (the design note on the lane-wide
  lv stress), which are narrow MOSFETs since.

## Commit 8eed05c, with narrow bleeds in the bias cell

The clean-clone CI run of commit 8eed05c took 34 minutes 27 seconds of wall time and 247 CPU
minutes on 8 cores, with nothing else running, and ended SIGNOFF OPEN for `signoff/jabrio.toml`
(the retiming capture rows and `lane_lv_stress`, each recorded as out of reach) and SIGNOFF PASS
for `signoff/amux.toml`. The tests passed 383 of 383.

- The spec check of `signoff/jabrio.toml` took 1,663 s, the flow bench 1,310 s of it, and the
  faults check 338 s.
- The lane's CPU a channel was tt 986 and 573 s, ss 616 and 592 s, ff 560 and 527 s, and
  `lane_fixed` 931 and 489 s. At tt the long channel's data run failed one start before the next
  converged, in both benches. The two power-ups of a lane run took 33 to 44 CPU s each.
- The run is 18 minutes shorter than that of 53e1c46, mostly because no channel needed four
  starts, so the short channel at tt no longer held the lane bench's tail.

`signoff run signoff/jabrio.toml --release` on a clean clone of commit dc848ef, whose sources
equal those of 8eed05c, took 32 minutes 52 seconds and ended SIGNOFF OPEN. The spec check passed
70 of 73 items, and the three open rows (`phase_retime_early`, `phase_retime_late` and
`lane_lv_stress`) are each recorded as out of reach. The lock and faults checks passed.

## Commit acc6225, with the calibration replica in the lane

The clean-clone CI run of commit acc6225 took 44 minutes 24 seconds of wall time and 313 CPU
minutes on 8 cores, with nothing else running, and ended SIGNOFF OPEN for `signoff/jabrio.toml`
(70 of 73 spec items, the three open rows recorded as out of reach, faults 3 of 3) and SIGNOFF PASS
for `signoff/amux.toml`. The tests passed 421 of 421.

- The spec check of `signoff/jabrio.toml` took 2,104 s, the flow bench 1,595 s of it, and the
  faults check 432 s.
- The lane's CPU a channel was tt 1,174 and 693 s, ss 795 and 702 s, ff 701 and 663 s, and
  `lane_fixed` 635 and 611 s. At tt the long channel's data run failed one start before the next
  converged. At ss the long channel's vdd-first power-up stopped at the 5 ns step and ran again at
  2 ns (130 CPU s for both). The other power-ups took 38 to 58 CPU s each.
- The lane bench at tt ran 2,031 s of wall time, the longest run of the spec check.
