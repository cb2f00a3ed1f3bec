# Driver, tap DACs, predrivers, loads and pads

## Design

Each AMUX output drives an emitter-follower predriver, which drives one npn13G2 pair of the 3-tap driver. The pair tails are 6-bit lv NMOS DACs that mirror `ndac`. The collectors of all three pairs join at `outp` and `outn`, where each side has a trimmed rppd load to vcc and a pad with ESD diodes. The pre and post pairs are crossed inside `driver`, so `prep` steers its current into `outn` while `mainp` steers into `outp`. A logic one on main therefore pulls `outp` low, and the lane must account for that polarity.

We size the driver pairs from our own fT sweep of npn13G2 (tt, Vce 1.0 to 1.4 V), which peaks at about 2.4 mA an emitter. Main uses Nx=6 (1.4 x peak at 20 mA), post Nx=2 (1.25 x at 6 mA) and pre Nx=2 (0.8 x at 4 mA, because Nx=1 would reach 1.7 x).

The predriver followers sit above lv NMOS mirrors of `nbias`. The follower outputs are near 1.6 V, more than an lv drain may see against its body, so each mirror hides below an npn13G2 cascode whose base is held at 0.52 vcc by an rppd divider. The divider needs neither vdd nor bias. A 40 kohm bleed on each output keeps the follower conducting when the sinks are off. A small rppd in series with each follower drops a further 0.18 V at 20 units and 0.07 V at 50 units, which keeps every DAC drain below 0.7 V at ff.

Each DAC bit is built from a sub-unit of 31.75 uA (1.805u/0.5u), with 2 sub-units per LSB for pre, 3 for post and 10 for main. The taps and bits therefore ratio exactly. Unit gates are switched between `ndac` and vss by NMOS passes and pull-downs from vdd (`doc/notes/drv-dac-pass-off.md`). A 50 kohm rppd bleeds every tail node.

Each load is a 58.8 ohm fixed rppd leg in parallel with six binary trim legs. A leg is 90 % rppd and 10 % lv PMOS switch at tt, and one code adds 93.75 uS (about 0.23 ohm near 50 ohm).

The pad is an 80 um pad estimated at 50 fF of metal, with the kit's 4 kV diodes to vcc and vss. The driver output and the pad are one net (`doc/notes/drv-pad-strap.md`).

## Cells

| cell | ports | parameters |
|---|---|---|
| `predriver` | inp inn outp outn pd nbias vcc vdd vss | `units` (sink current for the pair in 100 uA, even), default 50 |
| `tap_dac` | c0 c1 c2 c3 c4 c5 tail ndac vdd vss | `lsb` (LSB / 100 uA, rounded to sub-units of 0.31746), default 1 |
| `driver` | prep pren mainp mainn postp postn tpre tmain tpost outp outn vcc vss | none |
| `load_trim` | out t0 t1 t2 t3 t4 t5 vcc | none |
| `pad_esd` | pad vcc vss | none |

Trim gates are on at vcc - 1.2 V and off at vcc. A higher code turns more legs on and lowers the resistance. `load_trim` has no vss port, so its rppd bodies go to vcc (resistors over an n-well tied to vcc).

## Supply current at tt

Measured in the driver block at the fixed preset, long-run data state.

| cell | current | budget |
|---|---|---|
| predriver, units=50 | 4.88 mA from vcc | 5 mA |
| predriver, units=20 | 2.09 mA and 2.10 mA from vcc | 2 mA |
| driver (from the DACs) | 20.05 mA (main 14.06, pre 2.06, post 3.98) | 20 mA |
| tap_dac | tail current only, no static vdd current | |
| load_trim, pad_esd | none | none |

Each predriver includes 0.1 mA for its cascode divider.

## Tap DAC current

Tail held at 0.6 V, with the `ndac` stand-in of 100 uA into a 5u/0.5u unit. The figures include the bleed (12 uA at 0.6 V).

| tap | code 0 | code 1 | code 32 | code 63 |
|---|---|---|---|---|
| pre, tt | 0.012 mA | 0.077 mA | 2.076 mA | 4.075 mA |
| post, tt | 0.012 mA | 0.109 mA | 3.108 mA | 6.106 mA |
| main, tt | 0.012 mA | 0.335 mA | 10.33 mA | 20.32 mA |
| pre, ss / ff | 0.011 / 0.014 | 0.075 / 0.080 | 2.066 / 2.136 | 4.057 / 4.192 |
| post, ss / ff | 0.011 / 0.014 | 0.108 / 0.113 | 3.094 / 3.197 | 6.080 / 6.281 |
| main, ss / ff | 0.012 / 0.014 | 0.333 / 0.345 | 10.29 / 10.62 | 20.24 / 20.90 |

At 0.6 V the currents are 1.6 % above nominal at tt, from channel-length modulation against the reference, whose drain sits at 0.52 V.

## Load trim

One load at a 0.5 V drop.

| corner | code 0 | code 32 | code 63 |
|---|---|---|---|
| tt | 58.8 ohm | 49.9 ohm | 43.5 ohm |
| ss | 65.1 ohm | 55.4 ohm | 48.4 ohm |
| ff | 53.1 ohm | 45.0 ohm | 39.2 ohm |

The load reaches 50 ohm at every corner, with 3.3 % to spare at ss and 6 % at ff.

## Benches

`benches/pad.sp` biases the pad at vcc - 0.5 V and reads the capacitance at 8 GHz from the admittance.

`benches/driver_block.sp` runs all five cells with the lane's wire estimates, CML data from 50 ohm with 15 ps edges, the fixed preset (pre 32, main 44, post 42) and trim code 32, into 50 ohm a side to a decoupled centre plus 200 fF a side. The bias cell is replaced by a bench stand-in. The runs are:

- a transient of a 46-bit pattern with long runs and isolated ones, which gives the swing, the FFE levels, the common mode, the low output, the junction and drain figures and the vcc current,
- AC with a differential current injected at the pads, in two data states (long run at 14 and 6 mA a side, and 20 and 0 mA), with the ideal far end taken out of the measured impedance,
- Rout at trim codes 0 and 63,
- operating points in short mode (pre and post powered down with code 0, main at code 32) and at power-up (vcc present, vdd and bias absent).

`swing_diff_mv` is half the difference between the differential levels of a long run of ones and a long run of zeros. The FFE levels are read at the bit centres, from the first and last bits of the long runs. `lv_max_v` covers the vdd domain, the DAC and mirror drains and every trim switch, and the trim gate drive of 1.2 V sets it at tt and ss.

## Results

| figure | tt | ss | ff |
|---|---|---|---|
| pad cap_ff | 178.7 | 182.3 | 176.6 |
| pad leak_ua | 1.5e-6 | 2.0e-6 | 1.6e-6 |
| swing_diff_mv | 193.5 | 196.0 | 196.3 |
| vcm_v | 2.004 | 1.834 | 2.149 |
| vlow_v | 1.760 | 1.586 | 1.905 |
| vbc_max_v | 0.128 | 0.097 | 0.103 |
| dac_drain_v | 0.579 | 0.562 | 0.681 |
| deemph_db | 5.63 | 5.46 | 5.64 |
| preshoot_db | 3.68 | 3.68 | 3.66 |
| vcc_ma | 28.9 | 27.2 | 31.9 |
| rout_ohm, code 32 | 51.24, 51.36 | 56.95, 57.02 | 46.13, 46.24 |
| return_loss_db | 10.08, 10.12 | 9.21, 9.27 | 10.65, 10.68 |
| rout_trim0_ohm | 60.2 | 66.8 | 54.3 |
| rout_trim63_ohm | 44.8 | 49.8 | 40.3 |
| lv_max_v | 1.201 | 1.201 | 1.26 |

These figures were taken with the first pad cell, which had a strap between pad and core. Without it, at tt, the pad reads 144.1 fF, Rout at code 32 50.24 ohm and the return loss 11.06 dB (`doc/notes/drv-pad-strap.md`); the other corners were not rerun.

Rout at code 32 is uncalibrated, so ss and ff fall outside 45 to 55 ohm until the trim moves. Rout at the pad was about 1.3 ohm above the load, from the pad strap and the driver collectors. At ss the output capacitance is 290 fF a side against the 300 fF budget, of which the pad and ESD take 182 fF.

The ideal preset math gives 6.06 dB of de-emphasis and 3.58 dB of preshoot. The first bit after a transition has not settled at its centre, which takes about 0.4 dB off the de-emphasis.

Apart from the trim gates, the highest lv stress is a DAC tail at 1.09 V (ff, power-up). Off taps in short mode sit at 1.07 V.

## Open items

- The driver block bench still drives the trim gates from fixed levels through 1 kohm. The driver bench (`doc/driver.md`) drives them through `trim_shift` from vdd-level codes, with the calibrated code, both power-up orders and mismatch.
- The trim step is 0.23 ohm rather than 0.2 ohm, which raises the replica's step at the comparator in proportion (2.33 mV at tt).
