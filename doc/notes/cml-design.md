# CML tree and clock buffers

The CML part of the serialiser uses three cells. `mux2` is a retiming 2:1 mux, used four times at 2 GHz (8:4) and twice at 4 GHz (4:2). `latch` forms the pre, main and post streams on the 8 GHz clock. `ckbuf` takes a bench clock at the pin and drives every consumer of its rate. All three are top-referenced npn13G2 stages with rppd loads to vcc and lv NMOS tails mirrored from `nbias`, so every output swings from vcc down by about 280 mV (260 mV in `mux2`).

## Cells

`ckbuf` is one differential pair. Its pins are terminated inside the cell with 50 ohm of rppd on each side to vcc. Because the pair emitters sit about 1.5 V up, a diode-connected npn13G2 and a series rppd bring the tail drain down to about 0.5 V. The load width and the diode size scale with `units`, so the swing stays at 280 mV for every tail size.

`latch` is the classic CML latch. The track pair (d) and the cross-coupled hold pair sit on a clock pair, and that pair is driven by the cell's own emitter followers, one Vbe below the CML clock. It is transparent while ckp is above ckn. The core tail is 8 unit devices under an lv cascode and a 160 ohm rppd. The cascode gate line, two diodes fed from vcc, holds the unit drains near the voltage of the bias diode, so the swing moves little with vcc and temperature. pd is inverted locally. pd high opens the pass device from `nbias` and pulls the local gate line to vss, which turns off the core and both followers.

`mux2` is a Gilbert-style 2:1 selector with a latch on input b. Both clock pairs share one pair of followers. The a pair passes while ck is high, and the latched b pair passes while ck is low. The latch is transparent while ck is high, so it holds the b bit of the current input period while ck is low, and the output shows a, then b. Input a is not latched, so the high half of ck must sit in the middle of the input bit. Each follower takes 3 units/32 and each of the latch and the selector 3 units/8. Both tails are cascoded as in the latch and share one gate line. vdd is in the port list for the common order and is not used inside.

Every lv tail drain sits two junctions below the clock (a follower and a diode, or a follower and a clock pair) and carries an rppd bleed to vss. With the tails off (pd high, or nbias at 0 V) the bleed keeps current in those junctions, so the drains stay near 1 V without vdd or bias. The cascode gate line of the latch and mux2 is the highest lv node of those cells, 1.06 to 1.26 V over the corners and crossings, in every mode.

## Ports

| cell | ports, in order | parameter |
|---|---|---|
| ckbuf | inp inn outp outn nbias vcc vss | units (tail in 100 uA units, default 30) |
| latch | dp dn ckp ckn qp qn pd nbias vcc vdd vss | none |
| mux2 | ap an bp bn ckp ckn outp outn nbias vcc vdd vss | units (default 16) |

| port | level | notes |
|---|---|---|
| inp, inn | vcc to vcc - 0.3 V | 100 ohm differential termination inside the cell |
| dp, dn, ap, an, bp, bn, ckp, ckn | CML (vcc, vcc - 0.28 V) | data bases near vcc - 0.15 V |
| qp, qn, outp, outn | CML | rppd loads to vcc |
| pd | CMOS | high powers the latch down, followers included |
| nbias | about 0.5 V | unit tail gate line from `bias` |

## Sizes and currents

| cell | use | core tail | followers | budget (tt) | measured (tt) |
|---|---|---|---|---|---|
| ckbuf | 2 GHz, units=10 | 10 units | none | 1.0 mA | 1.03 mA |
| ckbuf | 4 GHz, units=15 | 15 units | none | 1.5 mA | 1.52 mA |
| ckbuf | 8 GHz, units=30 | 30 units | none | 3.0 mA | 2.96 mA |
| latch | 8 GHz | 8 units, 325 ohm loads | 2 x 1.5 units | 1.2 mA | 1.26 mA |
| mux2 | 2 GHz, units=16 | 2 x 6 units, 421 ohm loads | 2 x 1.5 units | 1.6 mA | 1.62 mA |
| mux2 | 4 GHz, units=24 | 2 x 9 units, 281 ohm loads | 2 x 2.25 units | 2.4 mA | 2.44 mA |

The buffer currents leave out the termination current, which the bench clock source supplies through the pins. The latch and mux2 figures include the 50 uA of their cascode gate lines, which the budget leaves out, and come from `signoff sim` of their benches at tt on the schematic. Every switching npn13G2 is Nx=1, which at these currents is below the peak-fT density and keeps the output nodes small.

## Benches

`benches/latch.sp` runs the 8 GHz `ckbuf` into six latches and three AMUX clock followers (0.22 mA each) with 150 fF of wire a side. Three latches form a chain on alternating phases with an 8 Gb/s 16-bit pattern at the input, and each latch output carries an AMUX data pair (Nx=1 on a 2.5 mA tail) and 20 fF a side. The middle latch (x2) is measured. Its levels are read 12 ps before a clock crossing, its eye at the closing edges of the next latch, and pd rises after 4.2 ns for the stress figure. A first run with `nbias` at 0 V gives the no-bias stress.

`benches/mux2.sp` runs two 2 GHz muxes into one 4 GHz mux, which drives a latch on the 8 GHz clock with 20 fF a side. Four 2 Gb/s patterns make a 32-bit stream at 8 Gb/s. Each clock buffer carries its full count of mux loads, and we estimate 100 fF of wire a side for the 2 and 4 GHz clocks. The 4 Gb/s outputs are read at every ck4 crossing at the 4 GHz mux and the 8 Gb/s output at every closing edge of the latch. Each eye is the smallest signed opening at the best alignment with the expected bits, so a wrong bit gives a negative eye.

Both benches use a bias stand-in (2 V across an rppd into a diode-connected unit tail). Every measure starts from a sentinel, and a run with any failed measure exits with an error before it prints a figure.

## Results

Latch bench, `signoff sim` at each corner:

| corner | swing_mv | eye_mv | delay_ps | tail_ma | ckbuf_ma | ck_swing_mv | vbc_max_v | pd_lv_max_v | nobias_lv_max_v |
|---|---|---|---|---|---|---|---|---|---|
| tt | 276.7 | 247.3 | 16.9 | 1.20 | 2.96 | 265.2 | 0.283 | 0.964 | 1.020 |
| ss | 262.7 | 230.5 | 21.8 | 1.05 | 2.58 | 245.6 | 0.272 | 0.985 | 1.066 |
| ff | 294.5 | 264.2 | 13.7 | 1.41 | 3.49 | 290.3 | 0.302 | 1.043 | 1.086 |

Mux bench, `signoff sim` at each corner:

| corner | eye_2g_mv | eye_4g_mv | delay_2g_ps | delay_4g_ps | mux_2g_ma | mux_4g_ma | ckbuf_2g_ma | ckbuf_4g_ma | vbc_max_v | nobias_lv_max_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 269.4 | 266.7 | 15.5 | 15.6 | 1.57 | 2.37 | 1.03 | 1.52 | 0.297 | 1.043 |
| ss | 257.7 | 253.6 | 21.4 | 20.5 | 1.38 | 2.06 | 0.90 | 1.32 | 0.287 | 1.092 |
| ff | 285.8 | 283.8 | 11.8 | 12.5 | 1.85 | 2.78 | 1.21 | 1.79 | 0.311 | 1.108 |

swing_mv is the settled single-ended swing of x2 and the eyes are differential. vbc_max_v is the largest base-collector forward voltage over time of the probed HBTs (x2, the 8 GHz buffer and the first latch input pair in the latch bench, the input pairs of the 4 GHz mux in the mux bench). It includes the dips of the clock glitch. The 0.3 V limit applies at vcc = 2.375 V (ss), where both benches stay under it. At ff the swing is 5 % higher and the figure reaches 0.31 V.

## Open points

- With the bias stand-in the swing moves by -5 % at ss and +6 % at ff. We also ran the latch bench once at each corner with the `bias` cell of the working tree in place of the stand-in (a private copy of the deck, with a 100 uA host current and a start value of 0.52 V on `nbias`). The swing was then 278, 275 and 286 mV at tt, ss and ff, and vbc_max_v 0.285 V at ss and 0.293 V at ff. Most of the spread therefore comes from the stand-in, and the benches should move to the `bias` cell once it is in.
- The wire estimates (100 fF and 150 fF a clock side, 20 fF a data side) stand until the cells are drawn. The cells carry no wire capacitors of their own yet.
- The AMUX loads in the latch bench are a plain pair and followers, sized from the AMUX design note, not the AMUX cell.
- No mismatch run was made.
