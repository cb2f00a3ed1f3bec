# CMOS serialiser cells

The 8:1 stage of the serialiser is built from three leaf cells. A one-hot ring (`onehot_ring`) on ck2_cmos makes eight phases of 500 ps each. Eight selectors (`sel8`) pass one register bit each per phase and drive complementary CMOS outputs. A level shifter (`cmos2cml`) behind each selector turns that pair into a CML pair for a `mux2` input. The register, its bank B copy and the tree above are wired by the level above.

## One-hot ring

Each of the eight stages is a static master-slave flip-flop built from pass gates, with its own clock inverters. The slave has two nodes written at once from the settled master, so the two phase drivers (s and sb) start together. On a rising ck edge with load high the ring goes to phase 0. With load low it rotates from phase p to p+1. Stage 0 takes load or "phases 0 to 6 all low", so an extra one shifts out at stage 7 and an empty ring refills at stage 0. From any state the ring is one-hot within seven cycles, and the logic model of the feedback agrees with the transistor runs on every start state we tried.

Stages 1 to 7 store the complement of their phase, so each next-state input is a single nand2 on a slave node. This was needed for setup at ss.

| port | dir | description |
|---|---|---|
| ck | in | ck2_cmos, 2 GHz CMOS, rising edge active. About 20 fF (eight local inverters), so it needs a buffer such as sg13g2_buf_4 |
| load | in | CMOS, sampled on the rising ck edge. One small inverter |
| s0 to s7 | out | phase p is high for one ck cycle. Drives 8 selectors (16 pass-gate nmos of 1 um each) and about 30 fF of wire |
| sb0 to sb7 | out | complement of s_p, same load with pmos gates |
| vdd, vss | supply | 1.2 V CMOS supply |

Phase 0 starts one clock to output delay after the ck edge that samples load high. For phase 0 to start 1 ns after a rising clk_half edge, load must be high at the second rising ck2_cmos edge after that clk_half edge and low at the third.

## Selector

Each input is buffered twice next to the pass gates, so the register output sees 3 um of gate. Two one-hot pass-gate muxes select the true data onto xa and the inverted data onto xb, and one inverter on each node drives out and outb. Weak pmos cross-coupled on xa and xb and a weak cross pair on the outputs keep the two outputs crossing near mid-rail. The level shifter needs that, because its tail node drops whenever both of its gates are low.

| port | dir | description |
|---|---|---|
| d0 to d7 | in | register bits, CMOS, stable across their phase |
| s0 to s7, sb0 to sb7 | in | one-hot phases from the ring. d_p is passed while s_p is high |
| out, outb | out | selected bit and its complement, CMOS, for one cmos2cml (about 20 fF each with wire) |
| vdd, vss | supply | 1.2 V CMOS supply |

## Level shifter

An lv nmos pair (10 um, two fingers) is switched by out and outb and steers a 0.4 mA tail (four unit tails on nbias). npn13G2 common-base cascodes carry the current to two 700 ohm rppd loads at vcc. The cascode bases sit at 0.68 vcc from an rppd divider decoupled by a 150 fF MIM capacitor. A 100 kohm rppd bleed from each emitter to vss keeps the off emitter one junction below the base, so the pair never sees more than about 1.1 V, with or without vdd and nbias. The vdd port is not used inside the cell.

| port | dir | description |
|---|---|---|
| in, inb | in | complementary CMOS from sel8 |
| outp, outn | out | CML, high about vcc, low about vcc - 0.28 V. outp follows in |
| nbias | in | CML tail bias line from the bias cell |
| vcc, vdd, vss | supply | 2.5 V, 1.2 V (unused), ground |

## Results

Benches `benches/onehot_ring.sp` and `benches/sel8.sp`, run with the bias stand-in described in each deck (a fixed 1.2 V through an rppd into a unit device).

| figure | tt | ss | ff |
|---|---|---|---|
| cycles_to_onehot | 7 | 7 | 7 |
| phase0_offset_ps | 1279 | 1390 | 1206 |
| clk_to_s_ps | 257 | 360 | 188 |
| overlap_ps | 1.8 | 6.2 | 3.6 |
| s_skew_ps | 12.6 | 16.7 | 7.1 |
| ring vdd_ma | 0.86 | 0.80 | 0.93 |
| bit_errors | 0 | 0 | 0 |
| sel_delay_ps | 197 | 281 | 144 |
| out_skew_ps | 15.8 | 20.9 | 14.0 |
| cml_swing_mv | 284 | 249 | 308 |
| cml_peak_mv | 377 | 344 | 413 |
| cml_delay_ps | 38 | 50 | 30 |
| cmos2cml vcc_ma | 0.41 | 0.34 | 0.50 |
| sel8_vdd_ma | 0.091 | 0.086 | 0.099 |
| lv_max_v | 1.21 | 1.15 | 1.27 |
| lv_max_off_v | 0.97 | 0.98 | 1.03 |

The cml_swing_mv figure is the settled difference of outp and outn 350 ps after each crossing. Its spread over corners (249 to 308 mV) comes mostly from the bench stand-in, whose fixed 1.2 V source leaves the tail current with part of the Vgs spread on top of 1/R. We have not run these benches with the bias cell, which should hold the swing closer to 280 mV. The peak figure includes a dip of the low level, about 90 mV, that follows each input crossing while the tail node recharges. It is short (about 30 ps) and only drives the next pair harder.

The sel8_vdd_ma figure is per selector with data that toggle every phase. With the ring this gives about 1.6 mA on vdd at tt for the ring and eight selectors, out of the 6 mA shared with the register.

The delay from a rising ck2_cmos edge at the ring to the CMOS selector output is about 450 ps at tt, 640 ps at ss and 330 ps at ff. The clock phase of the mux2 that retimes these outputs must allow for that spread.
