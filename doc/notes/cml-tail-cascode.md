# Cascoded tails in the latch and mux2

The base-collector forward bias of a CML input pair is the swing of the stage it drives, plus whatever the edges add. It is therefore largest where the swing is largest, at ff and at the fast crossings, not at the lowest vcc. With the old tails the mux2 bench read 0.3025 V at ff, 0.302 V at ff_hot_low and 0.309 V at ff_slow_passives, and the latch swing ran from 254.4 mV at ss_cold to 292 mV at ff_slow_passives. That spread is wider than the room between the 260 mV floor of the latch swing row and the 0.3 V bound, so the swing had to move less over corners, not just sit lower.

## Cause

The spread came from the lv tails, not from the bias. The unit tail drain sat 0.29 V below the tail node behind a series rppd, and the tail node is two junctions below vcc. It moves with vcc and with 2 Vbe (about 0.4 V between 0 C and 105 C), while `nbias` does not. The 0.5 um tail device has enough channel-length modulation that the drain offset turned into current. At ss_cold the latch drain averaged 0.34 V against an `nbias` of 0.56 V, and the latch drew 11.2 unit currents against 12.0 at tt. At the fast crossings the drain sat above `nbias` and the tail carried more.

## Design

Each tail now has an lv NMOS cascode between a shorter series rppd and the unit devices. The cascode gate comes from two diode-connected devices fed by 27 kohm from vcc. The top one runs at the cascode's current density and the bottom one near the unit density, so the unit drains sit near 0.48 V at tt and follow `nbias` at every corner where the tail node leaves room. At ss_cold the tail node is only 0.6 V up, the cascode runs in its linear region and the drains fall to 0.42 V, which still costs less current than the old 0.34 V. The gate line needs neither vdd nor `nbias`, so it holds in power-down and before the bias starts. It costs 50 uA from vcc a cell.

The latch loads were widened by 1.2% so that the tt swing stays at 277.7 mV. The mux2 loads were widened by 4% (about 260 mV at tt). Its input a still carries 7 to 17 mV of overshoot above vcc from the previous stage, and its output dips 20 mV under the static low after each clock edge, so the static swing must stay well under 0.3 V. The mux2 output is sampled by a latch, which restores the full swing.

## Tries that failed

- A 0.5 um cascode at the unit density (40 um wide in the latch) lowered the latch eye at ff_slow_passives from 262 to 241 mV and raised the mux2 dip after a clock edge from 20 to 29 mV. Its drain capacitance sat on the tail node, which the clock pair must recharge at every clock edge.
- A 0.13 um cascode at 60 to 80 uA/um had little drain capacitance, but its gate line reached 1.36 V at ss_cold, over the 1.32 V that an lv device may see. Devices at 0.13 um run at a higher Vgs than at 0.5 um for the same density in this kit (0.64 V against 0.59 V at 20 uA/um, tt, 0.5 V source).
- The 0.13 um cascode at 30 uA/um straight on the tail node, without the series resistor, held the latch swing within 281 to 288 mV, but the latch eye at tt fell from 248.6 to 242.2 mV. A 160 ohm rppd between tail node and cascode brought it back to 248.4 mV before the load trim.

## Figures

Figures from `benches/latch.sp` and `benches/mux2.sp`, run with `signoff sim` at each sign-off corner and with `tools/crossed.sh` at the crossings, on the schematic with the `bias` cell. No mismatch sample and no extracted layout were run.

The "before" column is the previous revision of both cells on the same benches. Its crossings come from the first run of `tools/crossed.sh` in the crossed-corner note, two of which (latch at ss_cold, mux2 at ff_slow_passives) we ran again and matched to the last digit.

| cells | corner | latch swing (mV) | latch base-collector (V) | latch eye (mV) |
|---|---|---|---|---|
| before | tt | 277.6 | 0.2840 | 248.6 |
| before | ss | 274.8 | 0.2842 | 241.7 |
| before | ff | 285.7 | 0.2929 | 257.1 |
| before | ss_cold | 254.4 | 0.2597 | 227.3 |
| before | ff_hot_low | 284.4 | 0.2902 | 254.5 |
| before | ss_fast_passives | 268.0 | 0.2778 | 235.6 |
| before | ff_slow_passives | 292.0 | 0.2988 | 262.3 |
| cascoded | tt | 277.7 | 0.2844 | 245.2 |
| cascoded | ss | 275.7 | 0.2853 | 240.5 |
| cascoded | ff | 277.4 | 0.2846 | 245.0 |
| cascoded | ss_cold | 266.6 | 0.2722 | 235.3 |
| cascoded | ff_hot_low | 277.6 | 0.2836 | 245.0 |
| cascoded | ss_fast_passives | 270.0 | 0.2800 | 235.3 |
| cascoded | ff_slow_passives | 282.2 | 0.2890 | 248.4 |

| cells | corner | mux2 base-collector (V) | 2 GHz eye (mV) | 4 GHz eye (mV) |
|---|---|---|---|---|
| before | tt | 0.2974 | 270.5 | 267.9 |
| before | ss | 0.2987 | 269.6 | 265.7 |
| before | ff | 0.3025 | 277.5 | 275.7 |
| before | ss_cold | 0.2771 | 250.6 | 246.1 |
| before | ff_hot_low | 0.3023 | 275.5 | 274.0 |
| before | ss_fast_passives | 0.2928 | 264.1 | 260.2 |
| before | ff_slow_passives | 0.3088 | 283.8 | 282.0 |
| cascoded | tt | 0.2891 | 259.3 | 260.3 |
| cascoded | ss | 0.2900 | 259.1 | 259.8 |
| cascoded | ff | 0.2866 | 258.8 | 260.3 |
| cascoded | ss_cold | 0.2804 | 252.0 | 250.4 |
| cascoded | ff_hot_low | 0.2872 | 258.2 | 260.2 |
| cascoded | ss_fast_passives | 0.2854 | 254.9 | 254.5 |
| cascoded | ff_slow_passives | 0.2910 | 262.8 | 264.7 |

At tt the latch draws 1.261 mA against 1.205 mA, and the 2 and 4 GHz muxes 1.624 and 2.436 mA against 1.584 and 2.381 mA, most of the difference being the gate line. The gate line is now the highest lv node of both cells. The latch bench reads it in its stress figures, 1.143 to 1.207 V at tt, ss and ff and up to 1.263 V at ss_cold, where it was 0.965 to 1.044 V before. The phase benches that hold these cells keep their margins with the cascodes, run with `signoff sim` on the schematic:

| bench | tt early / late (ps) | ss early / late (ps) | ff early / late (ps) |
|---|---|---|---|
| phase_4g | 102.6 / 82.6 | 82.1 / 82.1 | 103 / 63 |
| phase_latch | 51.3 / 60 | 50.8 / 60 | 60 / 51.5 |
| phase_amux | 30 / 30 | 30 / 30 | 30 / 30 |

At tt these are the margins of the previous cells to the digit. A margin of 60 ps (phase_latch) or 30 ps (phase_amux) is the end of its scan. The lane bench and the phase benches at the crossings have not been run with the cascodes.
