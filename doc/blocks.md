# Block benches

Each leaf block has a bench of its own in `benches/`, run by `signoff run` at tt, ss and ff with
the project's own rows in `signoff/jabrio.toml`. The figures below come from
`signoff sim signoff/jabrio.toml BENCH --corner C` at each corner (tt: vcc 2.5 V, vdd 1.2 V, 27 C;
ss: 2.375 V, 1.14 V, 105 C, wcs; ff: 2.625 V, 1.26 V, 0 C, bcs), and each table names the tree it
ran on. Every block is its schematic with estimated wire loads except the AMUX, whose benches
simulate its capacitance-only extraction since commit 1e440ba. None of the figures comes from the
model, and no mismatch run was made.

## One-hot ring and selectors

The ring and selector figures were recorded with commit e63cec2 and have not been run again since
the bias cell, which gives the selector bench its nbias, got its narrow bleeds (commit 8eed05c).

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| cycles to one-hot from the worst start state | 7 | 7 | 7 | at most 8 |
| rising clk_half edge to phase 0 after load (ps) | 1279 | 1390 | 1206 | 1000 to 1500 |
| ring clock to s (ps) | 257 | 360 | 188 | |
| overlap of adjacent phases (ps) | 1.8 | 6.3 | 3.6 | |
| ring vdd current (mA) | 0.86 | 0.80 | 0.93 | |

The selector bench runs the ring, a selector and a level shifter at 2 Gb/s with nbias from the bias
cell.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| bits read wrong | 0 | 0 | 0 | none |
| phase start to selector output (ps) | 197 | 281 | 144 | |
| out and outb skew (ps) | 15.9 | 20.8 | 14.0 | |
| level shifter swing, settled (mV) | 288 | 269 | 295 | |
| level shifter delay (ps) | 37.7 | 49.9 | 30.4 | |
| level shifter current (mA) | 0.42 | 0.37 | 0.48 | |
| lv stress in operation (V) | 1.21 | 1.15 | 1.27 | at most 1.32 |
| lv stress with vdd, inputs and nbias at 0 V (V) | 0.97 | 0.98 | 1.03 | at most 1.32 |

The ring and selector benches were cut to about two CPU minutes a corner (one instance with m=8
or m=7 for the identical load selectors, shorter runs for the start states that only test
self-correction, a 5 ps maximum step in the selector bench) at commit cb2439a, and their figures
at tt, ss and ff came out as in the table within 0.5 ps and 0.5 mV. In the first lane, from a
ck2_cmos edge at the ring to the selector output took about 450 ps at tt, 640 ps at ss and 330 ps
at ff, more than the 2 GHz stage can absorb under one phase table. Each selector output therefore goes through a retiming flip-flop
(`retime`) on the falling ck2c edge, and each level shifter output through a CML sampling latch on
the rising ck2 edge. Neither has a bench of its own: the CMOS phase bench runs both with the
ring, two selectors and the 2 GHz stage, and its figures are in the notes on clock phases. The
ring, the selectors and the retiming flip-flops have no lv stress row in a block bench, and the
lane-wide figure of the lane bench covers them.

## CML tree

The latch bench drives a chain of latches from the 8 GHz clock buffer, and the mux2 bench runs the
2 and 4 GHz stages with their clock buffers. Both take nbias from the bias cell. Their no-bias
runs hold vdd at 0 V, which switches the bias cell off, as in a power-up with vcc first.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| latch single-ended swing (mV) | 277.8 | 275.7 | 277.6 | 260 to 300 |
| latch eye at the next latch (mV) | 245.3 | 240.5 | 245.1 | |
| latch clock to output (ps) | 16.7 | 21.4 | 13.6 | |
| latch tail current (mA) | 1.26 | 1.15 | 1.42 | |
| 8 GHz clock buffer current (mA) | 2.86 | 2.60 | 3.28 | |
| latch base-collector forward bias (V) | 0.284 | 0.285 | 0.285 | at most 0.3 |
| latch lv stress, powered down (V) | 1.19 | 1.21 | 1.15 | at most 1.32 |
| latch lv stress, no bias (V) | 1.18 | 1.19 | 1.14 | at most 1.32 |
| mux2 eye at 2 GHz (mV) | 259.4 | 259.2 | 259.0 | at least 200 |
| mux2 eye at 4 GHz (mV) | 260.4 | 259.8 | 260.5 | at least 200 |
| mux2 current at 2 and 4 GHz (mA) | 1.62, 2.44 | 1.47, 2.21 | 1.82, 2.72 | |
| mux2 base-collector forward bias (V) | 0.289 | 0.290 | 0.287 | at most 0.3 |

These figures are from the tree of commit 7a4342f, with the latch and mux2 tails cascoded from a
gate line fed by vcc (the review's R26), so the swing and the base-collector bias hold their rows
at every corner, ff included. The latch's lv stress rows read about 0.2 V higher than in the first
cut (0.97 to 1.04 V at commit cb2439a), and keep at least 0.11 V under the row. The mux2 stages
and their 2 and 4 GHz clock buffers have no lv stress row of their own.

## AMUX and the peak-fT density

The fT bench sweeps an npn13G2 (Nx = 1, Ae = 0.063 um2) at Vce 0.95 V and takes fT from the
current gain at 10 GHz. The table and plot are `doc/ft_table.tsv` and `doc/plots/ft_density.png`
(`make plots`).

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| peak fT (GHz) | 343 | 244 | 445 | |
| collector density at peak fT (mA/um2) | 39.9 | 34.2 | 42.0 | found inside the sweep |
| AMUX balanced density over peak density | 0.47 | 0.50 | 0.51 | 0.4 to 0.6 |
| AMUX eye at 16 Gb/s into its load (mV) | 423 | 387 | 461 | at least 300 |
| AMUX swing (mV) | 266 | 259 | 277 | |
| AMUX cell current (mA) | 2.83 | 2.56 | 3.23 | |
| lv stress, powered down (V) | 0.98 | 1.02 | 1.05 | at most 1.32 |
| lv stress, vcc up and no bias (V) | 0.99 | 1.04 | 1.02 | at most 1.32 |
| base-collector forward bias (V) | 0.276 | 0.271 | 0.289 | at most 0.3 |

The fT bench and the AMUX bench ran on the tree of commit 7a4342f, the AMUX bench on the drawn
cell's extraction.

The AMUX tail is 24 units, one under the 2.5 mA that Ae = I_tail / J_peak gives at tt, so that
the base-collector row holds at ff and the density row at ss with fast passives (note "AMUX tail,
swing and density over corners").

## Drawn AMUX

The main-tap AMUX with its clock stage is drawn by `layout/amux.py` (`make gds`), which places the
kit's PCells and its fixed npn13G2 cell and draws the wires between them. The six switching devices
sit in one common-centroid row (qap qbp qckp qckn qbn qan) with the 24-finger tail below, the loads
above, and the clock stage mirrored on both sides. `signoff run signoff/amux.toml` finds no DRC
violation and an LVS match (30 devices, 13 ports) on it, and extracts capacitance only.

| figure | value |
|---|---|
| area (um2) | 5297 |
| wiring capacitance, sum over every net (fF) | 207.7 |
| outp, outn to everything (fF each) | 4.7, against the old estimate of 8 |
| xp, xn to everything (fF each) | 8.0, against 4 |
| tail to everything (fF) | 17.7, against 5 |

The AMUX's own row runs `benches/amux_eye.sp`, with the main-tap predriver as its load behind the
lane's 30 fF route estimate and the bias cell, both as schematics. The clock and data come from
50 ohm sources with 15 ps edges at the ckbuf and latch levels. The delay is taken from the clock
source's crossing to the output crossing, and the edges are 20 to 80% of the sampled step. The
figures come from `signoff sim signoff/amux.toml amux_eye` at commit 1e440ba, on the extracted
layout and with `--schematic` on the schematic without wire loads. The first figure of each corner
is from the same deck on the schematic with the old wire estimates (the cells of commit ce584ed).

| figure | tt: estimate, schematic, extracted | ss | ff | row |
|---|---|---|---|---|
| eye at 16 Gb/s into the predriver (mV) | 532.5, 534.3, 525.2 | 513.5, 519.0, 496.9 | 553.5, 552.6, 550.1 | at least 300 |
| clock to output delay (ps) | 9.3, 7.9, 11.2 | 11.8, 10.2, 14.0 | 7.6, 6.4, 9.3 | |
| rise, 20 to 80% (ps) | 9.4, 8.1, 10.1 | 12.3, 10.2, 13.7 | 7.9, 7.2, 8.2 | |
| fall, 80 to 20% (ps) | 8.8, 7.8, 9.1 | 11.2, 9.7, 11.2 | 7.6, 7.0, 7.6 | |
| even UI, ckp high (ps) | 61.5, 61.6, 61.3 | 61.5, 61.7, 61.3 | 61.4, 61.5, 61.3 | |
| odd UI (ps) | 63.5, 63.4, 63.7 | 63.5, 63.3, 63.7 | 63.6, 63.6, 63.8 | |

The extraction costs 2.8 to 3.8 ps of delay and up to 3.5 ps of rise at ss against the schematic, and
the eye loses 22 mV there, mostly on the clock lines and the tail node, whose wiring is twice to
three times the old estimates. The even and odd UIs move by under 0.4 ps. The block bench
`benches/amux.sp` also runs on the extraction now (`signoff sim signoff/jabrio.toml amux`, same
commit): eye 423.3, 387.0 and 460.5 mV into its 150 fF capacitive load at tt, ss and ff, density
ratio 0.47, 0.50 and 0.51, base-collector forward bias 0.276, 0.271 and 0.289 V, every row met.

## Driver, pads and bias

The driver block bench runs the predrivers, tap DACs, driver, loads and pads at the fixed preset
(pre 32, main 44, post 42) and trim code 32, into 50 ohm per side to a decoupled centre node, with
a stand-in for the bias cell. The pad bench drives one `pad_esd` from 50 ohm at the mission common
mode, and the bias bench runs the bias cell alone. Every figure below is from the tree of commit
7a4342f, with the pad cell of one signal port (the design note on the pad strap) and the load
trim's bleeds across its off switches. Where the bench prints both data states, the table gives
both.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| pad and ESD capacitance at 8 GHz (fF), pad bench | 144.1 | 147.7 | 142.1 | at most 200 |
| differential swing, long run of ones (mV) | 195.4 | 198.2 | 198.1 | |
| output common mode (V) | 2.00 | 1.83 | 2.15 | |
| return loss, worst to 8 GHz (dB) | 11.07, 11.11 | 10.02, 10.09 | 11.69, 11.72 | at least 8 |
| odd-mode output resistance at code 32 (ohm) | 50.27, 50.38 | 56.08, 56.14 | 45.11, 45.22 | |
| odd-mode output resistance at codes 0 and 63 (ohm) | 59.2, 43.8 | 65.9, 48.9 | 53.3, 39.2 | |
| de-emphasis at the preset (dB) | 5.84 | 5.67 | 5.83 | |
| preshoot at the preset (dB) | 3.73 | 3.73 | 3.70 | |
| vcc current (mA) | 28.9 | 27.2 | 31.9 | |
| highest DAC drain (V) | 0.58 | 0.56 | 0.68 | at most 0.7 |
| highest lv stress, mission, short mode and power-up (V) | 1.20 | 1.20 | 1.26 | at most 1.32 |
| highest base-collector forward bias (V) | 0.128 | 0.098 | 0.103 | at most 0.3 |
| bias: unit tail current (uA) | 100.2 | 91.6 | 110.7 | |
| bias: tail current times an rppd load, over tt | 1.000 | 1.001 | 1.008 | 0.97 to 1.03 |
| bias: unit DAC current (uA) | 99.4 | 98.1 | 101.0 | |

The output resistance at the fixed code 32 lies outside 45 to 55 ohm at ss, and near its low end
at ff. It is the uncalibrated value, and codes 0 to 63 span 50 ohm at every corner. The lane sets
the code by calibrating against the replica in `rcal`, and the driver bench holds the calibrated
figures at every corner: 50.89, 50.67 and 51.15 ohm at trim 30, 56 and 8 at tt, ss and ff in the
clean-clone CI run of 8eed05c (the note on the driver, calibration replica and trim translator).

The first cut of this table, recorded with commit e63cec2, had the pad strap in place and read
178.7, 182.3 and 176.6 fF of pad capacitance and 10.1, 9.2 and 10.7 dB of return loss.

## Crossed corners

The same benches also run at four crossings of process, supply, temperature and passives, outside
CI (`make crossed`). Their figures and the rows that miss there are in the note "Block benches at
crossed corners".
