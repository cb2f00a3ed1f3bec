# Crossed corners of a made-up record

Every figure below is made up for the test of the report step, and none comes from a run.

<!-- Written by tools/crossed.sh from here on. -->

## Runs

| run | command | commit and date | benches |
|---|---|---|---|
| 1 | `bash tools/crossed.sh` | first made-up run | sel8, onehot_ring, driver_block, bias, pad |
| 2 | `bash tools/crossed.sh phase_4g phase_latch phase_amux` | second made-up run | phase_4g, phase_latch, phase_amux |
| 3 | `bash tools/crossed.sh amux ft` | third made-up run | amux, ft |
| 4 | `bash tools/crossed.sh latch mux2` | fourth made-up run | latch, mux2 |
| 5 | `bash tools/crossed.sh phase_cmos` | fifth made-up run | phase_cmos |

## Rows at the crossings

| row | limit | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives | run |
|---|---|---|---|---|---|---|
| selector_errors | at most 0 bits | 0, met on the schematic | 0, met on the schematic | 1, missed on the schematic | 0, met on the schematic | 1 |
| latch_swing | 260 to 300 mV | 266.6, met on the schematic | 277.4, met on the schematic | 270, met on the schematic | 282.2, met on the schematic | 4 |
| latch_saturation | at most 0.3 V | 0.2722, met on the schematic | 0.2836, met on the schematic | 0.28, met on the schematic | not judged | 4 |
| mux2_eye_4g | at least 200 mV | 250.4, met on the schematic | 260.2, met on the schematic | 254.5, met on the schematic | 264.7, met on the schematic | 4 |
| ft_peak_found | at least 10 mA/um2 | 37.47, met | failed | 34.23, met | 41.97, met | 3 |
| pad_capacitance | at most 200 fF | 143.3, met on the schematic | 147.7, met on the schematic | 147.6, met on the schematic | 142.1, met on the schematic | 1 |
| phase_retime_early | at least 100 ps | 54, missed on the schematic | 150, met on the schematic | no figure, not measured | 106.9, met on the schematic | 5 |

## Misses

- selector_errors at ss_fast_passives: 1 bits, missed on the schematic (run 1)
- ft_peak_found at ff_hot_low: failed (run 3)
- phase_retime_early at ss_cold: 54 ps, missed on the schematic (run 5)
- phase_retime_early at ss_fast_passives: no figure ps, not measured (run 5)

## sel8

Run 1.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| bit_errors | 0 | 0 | 1 | 0 |
| sel_delay_ps | 274.9 | 181.9 | 280.8 | 143.8 |

## latch

Run 4.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| swing_mv | 266.6 | 277.4 | 270 | 282.2 |
| vbc_max_v | 0.2722 | 0.2836 | 0.28 | 0.289 |
| delay_ps | 19.38 | 15.57 | 18.56 | 15.77 |

## mux2

Run 4.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| eye_4g_mv | 250.4 | 260.2 | 254.5 | 264.7 |

## amux

Run 3.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| eye_mv | 376.9 | 445.1 | 402.1 | 435.9 |

## onehot_ring

Run 1.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| cycles_to_onehot | 7 | 6 | 7 | 5 |

## driver_block

Run 1.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| rout_ohm | 55.13 | 45.99 | 46.32 | 54.74 |

## bias

Run 1.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| startup_error_a | 2.748e-05 | 5.375e-08 | 2.869e-08 | 2.063e-05 |

## pad

Run 1.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| cap_ff | 143.3 | 147.7 | 147.6 | 142.1 |
| leak_ua | 1.375e-06 | 2.023e-06 | 2.024e-06 | 1.625e-06 |

## ft

Run 3, failed at ff_hot_low.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| peak_jc_ma_um2 | 37.47 | failed | 34.23 | 41.97 |
| ae_um2 | 0.063 | failed | 0.063 | none |

## phase_cmos

Run 5.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|

## phase_4g

Run 2.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|

## phase_latch

Run 2.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|

## phase_amux

Run 2.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|

## CPU time of each run

| bench | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives | run |
|---|---|---|---|---|---|
| sel8 | 144 s | 128 s | 122 s | 126 s | 1 |
| latch | 135 s | 146 s | 151 s | 125 s | 4 |
| mux2 | 151 s | 127 s | 146 s | 169 s | 4 |
| amux | 67 s | 86 s | 68 s | 65 s | 3 |
| onehot_ring | 103 s | 93 s | 104 s | 102 s | 1 |
| driver_block | 36 s | 34 s | 33 s | 30 s | 1 |
| bias | 2 s | 3 s | 2 s | 1 s | 1 |
| pad | 1 s | 2 s | 1 s | 1 s | 1 |
| ft | 3 s | 11 s, exit 1 | 5 s | 4 s | 3 |
| phase_cmos | 1526 s, exit 1 | 1772 s | 1515 s, exit 1 | 1032 s | 5 |
| phase_4g | 490 s | 1145 s | 1253 s | 573 s | 2 |
| phase_latch | 270 s | 464 s | 457 s | 267 s | 2 |
| phase_amux | 292 s | 507 s | 510 s | 288 s | 2 |
