# CI cost by bench

CI must finish within 60 minutes on 8 cores. Each table below lists every bench run at every corner
and every planted fault of one clean-clone `.ci/run` on this machine, as `tools/bench_cost.py`
prints it from the run's signoff folder: the wall time of each run (from its command file to its
log, with up to eight runs sharing the cores) and the CPU seconds that the bench itself prints.
Spice benches print no CPU time.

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
