# Block benches at crossed corners

The sign-off corners pair slow process with low supplies and 105 C, and fast process with high supplies and 0 C. A part can meet any other pairing, so every block bench also runs at four crossings of process, supply, temperature and passives. These runs are outside CI. `make crossed` runs `tools/crossed.sh`, which takes the benches and rows of the block benches from the sign-off configuration (copied into `benches/crossed.toml`) and runs each bench at each crossing with `signoff sim`, one bench and one crossing a run, two runs at a time. Benches named on its command line are run again, and every other bench keeps the rows, figures and CPU times already written below, with the run that made them, so a fresh clone loses none of them. The run table names each run by its command, commit and date, and every row, figure table and CPU time gives the number of its run. A bench whose run fails at a crossing is written as failed there, with that run. None of these runs has been made since the bias cell's bleeds, the load trim's bleeds and the retiming flip-flop's keeper changed for the lane-wide lv stress (the design note on it), so the figures below are those of the earlier cells.

| crossing | process | vdd (V) | vcc (V) | temperature (C) | rppd and MIM | npn13G2 |
|---|---|---|---|---|---|---|
| ss_cold | ss | 1.14 | 2.375 | 0 | wcs | wcs |
| ff_hot_low | ff | 1.14 | 2.375 | 105 | bcs | bcs |
| ss_fast_passives | ss | 1.14 | 2.375 | 105 | bcs | wcs |
| ff_slow_passives | ff | 1.26 | 2.625 | 0 | wcs | bcs |

The rows are the project's block rows. The base-collector rows of the latch, mux2 and AMUX are judged at all four crossings, because the forward bias is the output swing, which is largest at high vcc. Verdicts, limits and row figures are signoff's own. The other figures are what each bench prints. Every figure below comes from the schematic with estimated wire loads, none from an extracted layout or the model, and no mismatch sample was run.

The phase benches of the four retiming boundaries were run at the crossings too (`CROSSED_JOBS=2 bash tools/crossed.sh phase_cmos phase_4g phase_latch phase_amux`), on the lane with the CMOS boundary's retiming flip-flops and 2 GHz sampling latches, each bench starting its scans from its own power-up state held as `.ic`. Each of those boundaries held its margin at every crossing. The CMOS bench was run again once it also scanned the retiming flip-flops' capture (`CROSSED_JOBS=1 bash tools/crossed.sh phase_cmos` on commit 8f54ec0), and its rows, misses and CPU times below come from that run. The CMOS to 2 GHz boundary has its least early margin at ss_cold (104.0 ps against the 100 ps needed, where the first run read 105.5 ps at ss_fast_passives and this one the whole scan) and holds the whole 150 ps scan on the late side everywhere. The retiming capture misses its 100 ps row on the early side at ss_cold (54.0 ps) and ss_fast_passives (55.5 ps) and on the late side at ff_slow_passives (7.4 ps), as it does at ss and ff. Each of these lies between two 50 ps steps of the scan, and the design notes on the retiming capture give the cause. The phase_4g, phase_latch and phase_amux runs used the AMUX with its tail at 25 units, and they have not been run again at the crossings since the tail went to 24 units (about 4% less swing).

Before the repair the CMOS boundary read wrong bits at the table phase at ss_cold and ff_slow_passives, and its bench stopped on an ngspice failure at the other two crossings. The three CML phase benches read 0 ps at ss_fast_passives then, because the AMUX output eye at the table phase was 188 to 190 mV, under their 200 mV criterion. They now read 232 to 234 mV there and hold their whole scans. The likely cause is the old start. Those benches held nbias at a start value picked by vdd, 0.554 V, where the power-up of the crossing settles at 0.584 V with its low rppd, and a scan of a few nanoseconds is far shorter than the bias loop's settling.

## Findings

The block figures in this note come from one run of `tools/crossed.sh` on this machine (36 runs, 33 CPU minutes in all, with the pad bench run again alone), and the phase figures from the later runs named above. The AMUX and fT figures come from a later run, `CROSSED_JOBS=1 bash tools/crossed.sh amux ft` (8 runs, 5 CPU minutes), with the AMUX tail at 24 units and the fT bench starting every operating point with gmin stepping. The latch and mux2 figures come from another, `CROSSED_JOBS=1 bash tools/crossed.sh latch mux2` (8 runs, 19 CPU minutes), after their tails were cascoded. The other block rows are those of the first run, and the phase_4g, phase_latch and phase_amux benches have not been run again with the cascodes or the 24-unit AMUX tail. Every bench now runs at every crossing. The ring corrects from every start state in seven cycles, the selector reads every bit right, every lv stress row holds, and every block row is met at every crossing.

The latch swing now holds between 266.6 mV (ss_cold) and 282.2 mV (ff_slow_passives), and the mux2 base-collector forward bias between 0.280 and 0.291 V. Before the cascodes the latch swing was 254.4 mV at ss_cold against 260 to 300 mV, and mux2 reached 0.302 V at ff_hot_low and 0.309 V at ff_slow_passives. At 0 C and low vcc every junction above the lv tails takes more of the 2.375 V. A probe of the same deck read the tail drains (averaged over 2 to 4 ns) at 0.34 V in the latch and 0.19 V in the clock buffer, against 0.49 V and 0.34 V at tt, so the latch tail carried 11.2 unit currents against 12.0 at tt. The cascode now holds the latch unit drains at 0.42 V there. The 8 GHz clock buffer is unchanged and still brings 224 mV of clock to the latch in place of 254 mV at tt, and its tail drain is still low. The cascode gate lines are now the highest lv nodes of the latch and mux2 benches, up to 1.263 V at ss_cold.

With its tail at 25 units the AMUX missed two rows. Its balanced density at ss_fast_passives was 0.610 of peak against 0.4 to 0.6, because low rppd raised the tail to 2.63 mA while the slow HBT's peak-fT density is only 34.2 mA/um2. Its base-collector forward bias was 0.309 V at ff_slow_passives, where the row was not judged then. With 24 units the density spans 0.422 (ss_cold) to 0.587 (ss_fast_passives), and the forward bias is at most 0.298 V (ff_slow_passives).

The fT bench used to stop at ff_hot_low in its Nx=8 sweep, where an operating point near Vbe = 0.77 V failed with NaN in the self-heating nodes. It now starts every operating point with gmin stepping, and it finds the peak there at 41.5 mA/um2 and 363 GHz.

<!-- Written by tools/crossed.sh from here on. -->

## Runs

| run | command | commit and date | benches |
|---|---|---|---|
| 1 | `tools/crossed.sh` on every block bench (36 runs, 33 CPU minutes in all, with the pad bench run again alone) | first written here in cb2439a, 2026-12-20 | sel8, onehot_ring, driver_block, bias, pad |
| 2 | `CROSSED_JOBS=2 bash tools/crossed.sh phase_cmos phase_4g phase_latch phase_amux` | first written here in 1c3ec65, 2026-12-21 | phase_4g, phase_latch, phase_amux |
| 3 | `CROSSED_JOBS=1 bash tools/crossed.sh amux ft` (8 runs, 5 CPU minutes) | first written here in d0e1053, 2026-12-21 | amux, ft |
| 4 | `CROSSED_JOBS=1 bash tools/crossed.sh latch mux2` (8 runs, 19 CPU minutes) | first written here in a1fbef8, 2026-12-21 | latch, mux2 |
| 5 | `CROSSED_JOBS=1 bash tools/crossed.sh phase_cmos` | run on 8f54ec0, first written here in 1202bf3, 2026-12-21 | phase_cmos |

## Rows at the crossings

| row | limit | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives | run |
|---|---|---|---|---|---|---|
| ring_self_correct | at most 8 cycles | 7, met on the schematic | 7, met on the schematic | 7, met on the schematic | 7, met on the schematic | 1 |
| ring_phase0_offset | 1000 to 1500 ps | 1381, met on the schematic | 1254, met on the schematic | 1390, met on the schematic | 1206, met on the schematic | 1 |
| selector_errors | at most 0 bits | 0, met on the schematic | 0, met on the schematic | 0, met on the schematic | 0, met on the schematic | 1 |
| shifter_stress | at most 1.32 V | 1.153, met on the schematic | 1.152, met on the schematic | 1.153, met on the schematic | 1.275, met on the schematic | 1 |
| shifter_off_stress | at most 1.32 V | 0.8545, met on the schematic | 0.9897, met on the schematic | 0.9699, met on the schematic | 1.034, met on the schematic | 1 |
| latch_swing | 260 to 300 mV | 266.6, met on the schematic | 277.6, met on the schematic | 270, met on the schematic | 282.2, met on the schematic | 4 |
| latch_off_stress | at most 1.32 V | 1.263, met on the schematic | 1.061, met on the schematic | 1.246, met on the schematic | 1.108, met on the schematic | 4 |
| latch_nobias_stress | at most 1.32 V | 1.251, met on the schematic | 1.068, met on the schematic | 1.234, met on the schematic | 1.103, met on the schematic | 4 |
| latch_saturation | at most 0.3 V | 0.2722, met on the schematic | 0.2836, met on the schematic | 0.28, met on the schematic | 0.289, met on the schematic | 4 |
| mux2_eye_2g | at least 200 mV | 252, met on the schematic | 258.2, met on the schematic | 254.9, met on the schematic | 262.8, met on the schematic | 4 |
| mux2_eye_4g | at least 200 mV | 250.4, met on the schematic | 260.2, met on the schematic | 254.5, met on the schematic | 264.7, met on the schematic | 4 |
| mux2_saturation | at most 0.3 V | 0.2804, met on the schematic | 0.2872, met on the schematic | 0.2854, met on the schematic | 0.291, met on the schematic | 4 |
| amux_density | 0.4 to 0.6 of peak | 0.4223, met on the schematic | 0.5088, met on the schematic | 0.5865, met on the schematic | 0.4349, met on the schematic | 3 |
| amux_eye | at least 300 mV | 376.9, met on the schematic | 445.1, met on the schematic | 402.1, met on the schematic | 435.9, met on the schematic | 3 |
| amux_off_stress | at most 1.32 V | 0.7992, met on the schematic | 1.031, met on the schematic | 1.004, met on the schematic | 1.053, met on the schematic | 3 |
| amux_nobias_stress | at most 1.32 V | 0.7841, met on the schematic | 1.053, met on the schematic | 1.026, met on the schematic | 0.9989, met on the schematic | 3 |
| amux_saturation | at most 0.3 V | 0.2565, met on the schematic | 0.2882, met on the schematic | 0.2669, met on the schematic | 0.2977, met on the schematic | 3 |
| ft_peak_found | at least 10 mA/um2 | 37.47, met | 41.51, met | 34.23, met | 41.97, met | 3 |
| pad_capacitance | at most 200 fF | 143.3, met on the schematic | 147.7, met on the schematic | 147.7, met on the schematic | 142.1, met on the schematic | 1 |
| bias_tracking | 0.97 to 1.03 of tt | 0.9844, met on the schematic | 1.02, met on the schematic | 0.9953, met on the schematic | 1.011, met on the schematic | 1 |
| bias_startup | at least 1 flag | 1, met on the schematic | 1, met on the schematic | 1, met on the schematic | 1, met on the schematic | 1 |
| driver_block_return_loss | at least 8 dB | 10.47, met on the schematic | 11.29, met on the schematic | 10.78, met on the schematic | 11.03, met on the schematic | 1 |
| driver_block_stress | at most 1.32 V | 1.201, met on the schematic | 1.201, met on the schematic | 1.201, met on the schematic | 1.26, met on the schematic | 1 |
| driver_block_saturation | at most 0.3 V | 0.1928, met on the schematic | 0.128, met on the schematic | 0.1028, met on the schematic | 0.1014, met on the schematic | 1 |
| driver_block_dac_drain | at most 0.7 V | 0.4147, met on the schematic | 0.5887, met on the schematic | 0.5561, met on the schematic | 0.6918, met on the schematic | 1 |
| phase_cmos_early | at least 100 ps | 104, met on the schematic | 150, met on the schematic | 150, met on the schematic | 150, met on the schematic | 5 |
| phase_cmos_late | at least 100 ps | 150, met on the schematic | 150, met on the schematic | 150, met on the schematic | 150, met on the schematic | 5 |
| phase_retime_early | at least 100 ps | 54, missed on the schematic | 150, met on the schematic | 55.5, missed on the schematic | 150, met on the schematic | 5 |
| phase_retime_late | at least 100 ps | 150, met on the schematic | 106.9, met on the schematic | 150, met on the schematic | 7.4, missed on the schematic | 5 |
| phase_4g_early | at least 50 ps | 89.5, met on the schematic | 102.6, met on the schematic | 101.3, met on the schematic | 103.2, met on the schematic | 2 |
| phase_4g_late | at least 50 ps | 81.9, met on the schematic | 62.6, met on the schematic | 81.3, met on the schematic | 83.2, met on the schematic | 2 |
| phase_latch_early | at least 25 ps | 51, met on the schematic | 60, met on the schematic | 50.7, met on the schematic | 51.6, met on the schematic | 2 |
| phase_latch_late | at least 25 ps | 60, met on the schematic | 60, met on the schematic | 60, met on the schematic | 60, met on the schematic | 2 |
| phase_amux_early | at least 12.5 ps | 30, met on the schematic | 30, met on the schematic | 30, met on the schematic | 30, met on the schematic | 2 |
| phase_amux_late | at least 12.5 ps | 30, met on the schematic | 30, met on the schematic | 30, met on the schematic | 30, met on the schematic | 2 |

## Misses

- phase_retime_early at ss_cold: 54 ps, missed on the schematic (run 5)
- phase_retime_early at ss_fast_passives: 55.5 ps, missed on the schematic (run 5)
- phase_retime_late at ff_slow_passives: 7.4 ps, missed on the schematic (run 5)

## sel8

Run 1.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| bit_errors | 0 | 0 | 0 | 0 |
| sel_delay_ps | 274.9 | 181.9 | 280.8 | 143.8 |
| out_skew_ps | 15.04 | 18.77 | 20.51 | 13.68 |
| cml_swing_mv | 269 | 293.3 | 263.6 | 302.6 |
| cml_peak_mv | 351 | 388.6 | 344.2 | 411.5 |
| cml_delay_ps | 47.33 | 36.6 | 46.52 | 33.18 |
| vcc_ma | 0.3577 | 0.4663 | 0.4319 | 0.4063 |
| sel8_vdd_ma | 0.08336 | 0.09358 | 0.08606 | 0.09944 |
| lv_max_v | 1.153 | 1.152 | 1.153 | 1.275 |
| lv_max_off_v | 0.8545 | 0.9897 | 0.9699 | 1.034 |

## latch

Run 4.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| swing_mv | 266.6 | 277.6 | 270 | 282.2 |
| eye_mv | 235.3 | 245 | 235.3 | 248.4 |
| delay_ps | 19.38 | 15.57 | 18.56 | 15.77 |
| tail_ma | 1.088 | 1.384 | 1.366 | 1.187 |
| ckbuf_ma | 2.343 | 3.205 | 3.027 | 2.783 |
| ck_swing_mv | 224.2 | 263.5 | 243 | 266.5 |
| vbc_max_v | 0.2722 | 0.2836 | 0.28 | 0.289 |
| pd_lv_max_v | 1.263 | 1.061 | 1.246 | 1.108 |
| nobias_lv_max_v | 1.251 | 1.068 | 1.234 | 1.103 |

## mux2

Run 4.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| eye_2g_mv | 252 | 258.2 | 254.9 | 262.8 |
| eye_4g_mv | 250.4 | 260.2 | 254.5 | 264.7 |
| delay_2g_ps | 17.73 | 14.37 | 18.05 | 13.47 |
| delay_4g_ps | 17.58 | 14.37 | 17.39 | 14.14 |
| delay_ps | 17.73 | 14.37 | 18.05 | 14.14 |
| mux_2g_ma | 1.426 | 1.783 | 1.754 | 1.521 |
| mux_4g_ma | 2.135 | 2.663 | 2.62 | 2.284 |
| ckbuf_2g_ma | 0.8493 | 1.132 | 1.09 | 0.9785 |
| ckbuf_4g_ma | 1.238 | 1.66 | 1.589 | 1.436 |
| vbc_max_v | 0.2804 | 0.2872 | 0.2854 | 0.291 |
| nobias_lv_max_v | 1.251 | 1.113 | 1.234 | 1.117 |

## amux

Run 3.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| eye_mv | 376.9 | 445.1 | 402.1 | 435.9 |
| swing_mv | 246 | 272.8 | 253.8 | 283.8 |
| rise_ps | 28.93 | 24.61 | 26.37 | 27.91 |
| tail_ma | 1.995 | 2.663 | 2.526 | 2.299 |
| vcc_ma | 2.375 | 3.166 | 3.01 | 2.726 |
| density_ratio | 0.4223 | 0.5088 | 0.5865 | 0.4349 |
| peak_jc_ma_um2 | 37.48 | 41.55 | 34.18 | 41.94 |
| tail_vds_v | 0.3198 | 0.4983 | 0.4392 | 0.5898 |
| hbt_vbc_max_v | 0.2565 | 0.2882 | 0.2669 | 0.2977 |
| pd_lv_max_v | 0.7992 | 1.031 | 1.004 | 1.053 |
| pd_vcc_ma | 0.06355 | 0.1004 | 0.0931 | 0.08349 |
| nobias_lv_max_v | 0.7841 | 1.053 | 1.026 | 0.9989 |

## onehot_ring

Run 1.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| cycles_to_onehot | 7 | 7 | 7 | 7 |
| phase0_offset_ps | 1381 | 1254 | 1390 | 1206 |
| clk_to_s_ps | 353.8 | 231.6 | 359.7 | 188.1 |
| overlap_ps | 2.85 | 6.67 | 6.29 | 3.64 |
| s_skew_ps | 19.27 | 6.86 | 16.73 | 7.06 |
| vdd_ma | 0.7961 | 0.8412 | 0.7953 | 0.9265 |

## driver_block

Run 1.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| swing_diff_mv | 180.9 | 199.3 | 178.7 | 219.4 |
| vcm_v | 1.894 | 1.89 | 1.928 | 2.05 |
| vlow_v | 1.661 | 1.637 | 1.696 | 1.776 |
| vbc_max_v | 0.1928 | 0.128 | 0.1028 | 0.1014 |
| dac_drain_v | 0.4147 | 0.5887 | 0.5561 | 0.6918 |
| deemph_db | 5.75 | 5.751 | 5.815 | 5.608 |
| preshoot_db | 3.725 | 3.706 | 3.804 | 3.637 |
| vcc_ma | 25.17 | 31.63 | 28.49 | 30.29 |
| rout_ohm | 55.13 | 45.99 | 46.32 | 54.74 |
| return_loss_db | 10.47 | 11.29 | 10.78 | 11.03 |
| rout_trim0_ohm | 64.96 | 54.12 | 54.24 | 64.61 |
| rout_trim63_ohm | 48.01 | 39.95 | 40.48 | 47.42 |
| lv_max_v | 1.201 | 1.201 | 1.201 | 1.26 |
| lv_mission_v | 1.201 | 1.201 | 1.201 | 1.26 |
| lv_short_v | 1.2 | 1.2 | 1.2 | 1.26 |
| lv_powerup_v | 1.2 | 1.2 | 1.2 | 1.2 |

## bias

Run 1.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| startup_ok | 1 | 1 | 1 | 1 |
| startup_error_a | 2.748e-05 | 5.375e-08 | 2.869e-08 | 2.063e-05 |
| startup_error_b | 9.985e-10 | 8.719e-10 | 2.567e-10 | 1.055e-09 |
| i_unit_ua | 90.67 | 111.5 | 108.8 | 93.1 |
| i_unit_rppd_ratio | 0.9844 | 1.02 | 0.9953 | 1.011 |
| ratio_short_load | 0.9804 | 1.021 | 0.9961 | 1.007 |
| ratio_long_load | 0.9888 | 1.019 | 0.9944 | 1.015 |
| idac_ua | 97.74 | 101 | 98.08 | 101 |
| bias_ma | 0.1719 | 0.2095 | 0.2087 | 0.1734 |
| nbias_v | 0.5595 | 0.4826 | 0.5828 | 0.4615 |
| load_ohm | 634.6 | 534.5 | 534.5 | 634.6 |

## pad

Run 1.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| leak_ua | 1.375e-06 | 2.023e-06 | 2.023e-06 | 1.625e-06 |

## ft

Run 3.

| figure | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| peak_ft_ghz | 299.3 | 363.1 | 243.8 | 444.6 |
| peak_jc_ma_um2 | 37.47 | 41.51 | 34.23 | 41.97 |
| ae_um2 | 0.063 | 0.063 | 0.063 | 0.063 |
| peak_jc_nx2_ma_um2 | 37.18 | 41.22 | 33.92 | 41.76 |
| peak_jc_nx4_ma_um2 | 36.88 | 40.93 | 33.59 | 41.54 |
| peak_jc_nx8_ma_um2 | 36.58 | 40.63 | 33.25 | 41.31 |
| nx_spread_pct | 2.376 | 2.105 | 2.856 | 1.576 |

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
| onehot_ring | 103 s | 93 s | 103 s | 103 s | 1 |
| driver_block | 36 s | 34 s | 34 s | 30 s | 1 |
| bias | 2 s | 2 s | 2 s | 2 s | 1 |
| pad | 1 s | 1 s | 1 s | 1 s | 1 |
| ft | 3 s | 4 s | 5 s | 3 s | 3 |
| phase_cmos | 1526 s, exit 1 | 1772 s | 1515 s, exit 1 | 1032 s, exit 1 | 5 |
| phase_4g | 490 s | 1145 s | 1253 s | 573 s | 2 |
| phase_latch | 270 s | 464 s | 457 s | 267 s | 2 |
| phase_amux | 292 s | 507 s | 510 s | 288 s | 2 |
