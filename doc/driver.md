# Driver, calibration replica and trim translator

The driver is the 3-tap CML stage described in `doc/notes/drv-driver.md`: three npn13G2 pairs on 6-bit lv NMOS DACs, summed at the pads into two trimmed rppd loads. This note covers the blocks that set its output resistance (the trim translator and the calibration replica), the driver bench that holds the driver rows of the specification, and the block runs that feed the model.

## Trim translator

`trim_shift` turns the logic's 6-bit trim code (0 V or vdd) into the gate levels of the load trim switches, vcc for a leg that is off and about vcc - 1.2 V for a leg that is on. The lv PMOS switches sit in an n-well at vcc, so their gates must never go further below vcc than 1.32 V, and nothing on the vcc side of the translator may be an lv device.

Each output is pulled up to vcc by a 250 kohm rppd and pulled down by an npn13G2 sink whose base is driven from a vdd-level gate (code and not pd). The sink takes more than the pull-up can supply, and the rest comes from an npn clamp whose emitter is the output and whose base sits at `vclamp`. A reference branch makes `vclamp`: a current of (vb - Vbe)/R through an equal R from vcc, where vb is 0.48 vcc from a divider. The clamp's junction cancels the reference junction, so the low level is vcc - 0.48 vcc whatever the temperature. The local rail (`rail`) is one junction below `vclamp`, which is the low level of the outputs.

| port | level | meaning |
|---|---|---|
| c0 to c5 | 0 or vdd | trim code, 1 turns a leg on |
| g0 to g5 | vcc or vcc - 0.48 vcc | gates of the load and replica trim switches |
| pd | 0 or vdd | high turns the rail reference off and puts every g at vcc |
| vcc, vdd, vss | | supplies |

The cell holds its outputs safe with either supply absent. Without vdd every sink is off and every output sits at vcc. Without vcc every node of the vcc side is near 0 V, and a 20 kohm base resistor limits the sink's base-collector current.

Measured with `signoff sim` on a scratch deck (schematic, three bits on, 300 fF on one output). Neither the deck nor the configuration that ran it was kept in the repository, so the run is not recorded beyond the commit that brought these figures, cb2439a:

| figure | tt | ss | ff |
|---|---|---|---|
| gate drive of an on leg (V) | 1.197 | 1.141 | 1.257 |
| vcc current, three bits on (uA) | 47.4 | 43.9 | 56.1 |
| vcc current with pd high (uA) | 10.1 | 8.6 | 11.9 |

With all six bits on it draws 79, 74 and 94 uA at tt, ss and ff. The vb divider (10 uA) stays on with pd high.

## Calibration replica

`rcal` holds a replica of one load at 20 times its resistance, driven by the same gate lines, and compares it with the bench's 1 kohm reference resistor. Both branches carry 0.5 mA (five DAC units mirrored from `nbias` under npn cascodes), so the replica sits at the mission drop of 0.5 V. Each replica leg keeps the width of its load leg and is made about 20 times longer, and each trim switch is 1/20 of the load's (`doc/notes/cal-replica-scaling.md`). The replica against 20 loads at 10 mA reads 0.9997, 1.0075 and 0.9934 at tt, ss and ff.

Those figures are for the load before its trim legs got bleeds across their switches (the design
note on the lane-wide lv stress). The replica keeps that load's legs. An operating point of the
load cell alone at a 0.75 V drop, for codes 0, 1, 31, 32 and 63 at tt, ss and ff, put today's load
within 0.2% of the old one at every code and corner, so the replica still reads the same code.

In the lane, `rcal` sits beside the loads on the same six gate lines and the lane's nbias, in the trim
translator's supply group, and its reference, enable and output are the lane ports `rref`,
`rcal_enable` and `rcal_high`. The lane benches hold rcal_enable low and put the 1 kohm reference
to vcc.

The comparator inputs are lv NMOS, so both branch nodes are divided to 0.36 of their level by long rppd dividers (1 uA). A 320 um2 NMOS pair with an 80u/2u PMOS mirror on vdd and a second stage give the output at vdd levels. `cmp_out` is high when the replica reads above the reference, that is when the logic needs a higher trim code. With `en` low the sink gate line sits at vss and the cascode bases at 0 V, so only the two dividers draw current.

| port | meaning |
|---|---|
| g0 to g5 | trim gates from `trim_shift` |
| rref | reference node, 1 kohm to vcc on the bench |
| cmp_out | comparator output, vdd levels |
| en | vdd level, high during calibration |
| nbias | CML bias line, 100 uA a unit device |
| vcc, vdd, vss | supplies |

`benches/rcal.sp` runs trim_shift and rcal with the bias cell at code 32. It moves the reference node with a source in series with the 1 kohm resistor, finds the trip point in a fine sweep and prints the difference between the replica and reference nodes there (`offset_mv`, as a magnitude). It also prints the replica step from code 32 to 33, the current and the current with `en` low, and writes the comparator output against code with the reference in place and left open (`rcal_table.txt`, `rcal_open.txt`).

Measured with `signoff sim` of the rcal bench on the schematic, from a configuration that was not kept in the repository, so the run is not recorded beyond the commit that brought these figures, cb2439a:

| figure | tt | ss | ff |
|---|---|---|---|
| offset, no mismatch (mV) | 0.45 | 0.64 | 0.27 |
| trim step at the replica (mV) | 2.33 | 2.34 | 2.36 |
| current, en high (mA) | 1.14 | 1.07 | 1.19 |
| current, en low (uA) | 2.53 | 2.18 | 2.97 |

In six mismatch samples at tt the offset ranged from 0.08 to 2.41 mV, with a sigma of 1.11 mV, against the 3 mV row. That run came from the same configuration and is not recorded, but `rcal_offset` in the clean-clone CI run of 8eed05c gave the same range. The trip point itself moved by 5 mV sigma, most of it from the mismatch of the two 0.5 mA sinks. That shifts the calibrated code by about two steps (0.5 ohm), and the output resistance rows over mismatch cover it.

## Driver bench

`benches/driver.sh` is a command bench. Its decks hold the predrivers, tap DACs, driver, trimmed loads and pads with the lane's wire estimates, `trim_shift` driving the loads, `rcal` and its reference, and the bias cell. Data come from CML sources through 50 ohm at the predriver inputs. Codes, trim, pd and enable are vdd-level signals through kit buffers. The pairs are fed n to p as in the lane.

The FFE scans and the impedance run leave `rcal` out (it is off in mission mode) and take the driver block bench's bias stand-in in place of the bias cell: `ndac` from the host's 100 uA in a DAC unit diode, as in the cell, and `nbias` from 1.5 V through rppd into a unit device. Most code steps of a scan fail a plain Newton solve and fall back to gmin stepping, and in one mismatch sample at tt that stepping failed in the bias cell's core. The replica table, the trim ends, short mode and both power-up sweeps keep the bias cell.

The bench runs, at the corner or mismatch sample:

1. the replica table, the comparator output over the 64 trim codes in one DC sweep,
2. the logic's calibration on that table (`build/bin/model calibrate`), which gives the trim code,
3. at that code, in parallel, the FFE level scans and the short mode and power-up sweeps,
4. the output impedance in long mode and in short mode, two data states each.

With `DRIVER_JOBS=1` in the environment the two decks of step 3 run one after the other, for a machine that is shared with other runs.

| figure | how it is taken |
|---|---|
| rout_ohm | real part at 10 MHz of half the P to N impedance, taps on at the default preset (pre 21, main 46, post 42), in a long-run state (main and taps at one) and a transition state (taps at zero), printing the state farther from 50 ohm |
| return_loss_db | worst over 10 MHz to 8 GHz and over both states, against 50 ohm a side, pads included |
| short_rout_ohm, short_return_loss_db | the same in short mode at the calibrated trim, main at one and at zero |
| deemphasis_range_db, deemphasis_step_db | post scanned from 0 to 63 with main at round(63 (1 - post/210)) as the presets set it, static levels into 50 ohm a side, 20 log10 of the bit after a transition over a long run |
| preshoot_range_db, preshoot_step_db | pre scanned the same way with main at round(63 (1 - pre/315)), the bit before a transition over a long run |
| lv_stress_v | highest voltage between any two terminals of any lv device, over the cases below |
| trim, calibration_fault | from the logic's calibration |

A range is the highest figure reached from 0 dB with every step between neighbouring codes at most 1 dB. A step is the largest step between neighbouring codes from 0 dB up to the highest figure of the scan. `build/bin/driver` computes both, the impedance figures and the stress, and `tests/unit/test_driver.cpp` tests them.

Short mode takes its codes from the training sequencer's short-mode constant (main 32, pre and post 0, taps powered down), and the bench fails if it cannot read them. Training keeps the trim that the calibration found in long mode, so in short mode each load drops about 0.25 V against the 0.5 V at which the replica sets the trim.

The lv pairs are listed by `driver lv-pairs`, which expands the bench circuit through the cell netlist to every terminal of every sg13_lv device (the bench's kit buffers excepted). The stress cases are:

| case | run |
|---|---|
| long mode | every point of the four FFE scans |
| calibration | every code of the replica table, comparator on |
| trim ends | trim codes 0 and 63 in long mode with the transition state |
| short mode | main at code 32, taps at code 0 and powered down, both data states |
| vcc first | vdd swept from 0 V to its corner value in 50 mV steps under vcc |
| vdd first | vcc swept from 0 V to its corner value in 50 mV steps under vdd |

The host's 100 uA reference flows in both power-up sweeps.

## Results

Schematic with estimated wire loads, no extracted layout, from `signoff sim` of the driver bench at each corner with no mismatch sample. The configuration of that run was not kept in the repository, so the run is not recorded beyond the commit that brought these figures, cb2439a. The short-mode runs below, from `signoff/jabrio.toml`, gave the same trim codes, `rout_ohm` and `return_loss_db`:

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| trim code | 30 | 56 | 8 | |
| rout_ohm | 50.88 | 50.46 | 51.23 | 45 to 55 |
| return_loss_db | 10.41 | 10.35 | 10.18 | at least 8 |
| deemphasis_range_db | 7.75 | 7.71 | 7.76 | at least 6 |
| deemphasis_step_db | 0.32 | 0.31 | 0.32 | at most 1 |
| preshoot_range_db | 4.44 | 4.48 | 4.42 | at least 3.5 |
| preshoot_step_db | 0.16 | 0.16 | 0.16 | at most 1 |
| lv_stress_v | 1.200 | 1.147 | 1.261 | at most 1.32 |
| CPU seconds | 179 | 247 | 268 | |

The highest lv stress is the gate oxide of a vdd-domain device at vdd, or a trim switch gate at the translator's low level (1.147 V at ss, 1.261 V at ff).

The calibrated code lands one or two codes below the point where the replica equals the reference, because the search keeps the highest code that still reads the replica above the reference.

In six mismatch samples at tt (`signoff sim` of the driver bench on the schematic, from the same configuration, whose run is not recorded) the calibrated code ranged from 26 to 32 and the figures stayed inside their rows:

| figure | lowest | highest | row |
|---|---|---|---|
| rout_ohm | 50.52 | 51.97 | 45 to 55 |
| return_loss_db | 10.12 | 10.49 | at least 8 |
| deemphasis_range_db | 7.66 | 7.84 | at least 6 |
| preshoot_range_db | 4.41 | 4.46 | at least 3.5 |
| lv_stress_v | 1.201 | 1.210 | at most 1.32 |

Each sample run took 168 to 221 CPU seconds.

### Short mode

Training puts the short channel in short mode at every corner, so the bench reads output resistance and return loss there too, at the trim that its own calibration found. Schematic with estimated wire loads, from `signoff sim signoff/jabrio.toml driver --corner C --samples 0` with `DRIVER_JOBS=1`:

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| trim code | 30 | 56 | 8 | |
| rout_ohm | 50.88 | 50.46 | 51.23 | 45 to 55 |
| short_rout_ohm | 50.57 | 50.10 | 50.92 | 45 to 55 |
| return_loss_db | 10.41 | 10.35 | 10.18 | at least 8 |
| short_return_loss_db | 10.79 | 10.99 | 10.43 | at least 8 |

Short mode reads 0.31 to 0.37 ohm below long mode, and its return loss is 0.25 to 0.64 dB better, so both rows keep the margin that they have in long mode. We have not split the difference into its causes (trim switches at a lower drain voltage, tap pairs without current). The two short-mode data states agree to within a milliohm at tt.

In six mismatch samples at tt (`signoff sim -j 1 signoff/jabrio.toml driver --corner tt --samples 6` with `DRIVER_JOBS=1`, schematic) the calibrated code ranged from 26 to 32, as before, and short mode read 0.29 to 0.34 ohm below long mode in every sample:

| figure | lowest | highest | row |
|---|---|---|---|
| short_rout_ohm | 50.21 | 51.68 | 45 to 55 |
| short_return_loss_db | 10.55 | 10.79 | at least 8 |

The impedance deck has no far end, so the whole tail current flows in one load: at tt the pads sit at vcc and vcc - 1.0 V in long mode and at vcc and vcc - 0.52 V in short mode. The mean drop over the two loads is then the lane's (0.5 V and 0.25 V), and the odd-mode figure is the mean of the two sides.

The short-mode runs add two AC sweeps to the impedance deck. In two pairs of runs at tt, one deck at a time on a shared machine, the impedance deck took 6.6 and 4.1 CPU seconds against 4.2 and 2.5 without them, and the whole bench 311.2 and 192.6 against 307.6 and 236.2. The FFE deck (175 to 280 s) varies with the machine's load by far more than the short-mode runs cost.

Power-up is read from DC sweeps. Transients of both orders on the same circuit ran through at tt and are described in `doc/notes/drv-powerup-order.md`, but they are not part of the bench.

## Planted fault

`tests/faults/driver_shift_divider.patch` swaps the lengths of the two resistors of the rail reference divider in `trim_shift`, so that vb sits at 0.52 vcc. The on gates then sit 0.52 vcc below vcc, and the driver bench's lv stress at ff exceeds the 1.32 V row.

## Block runs for the model

`benches/characterise.sh` makes the corner's characterisation file, `$SIGNOFF_DIR/char/corner.char`, in the format that the model reads. It runs the replica table and the DAC currents of all 64 codes (tails held at 0.6 V) as two DC sweeps, calls the logic's calibration for the trim code, then runs at that code an AC run of the odd-mode impedance into one pad from 10 MHz to 40 GHz with the taps on, and a transient of the lane's 8 GHz end into 50 ohm a side to a decoupled centre at each of three sets of tap codes. The transient holds the 8 GHz clock buffer, a latch at every AMUX input on the lane's clock phase for that input, the AMUXes, predrivers, DACs, driver, loads and pads, with the lane's wire loads, and load latches where a latch output also feeds the next latch of its stream in the lane. The buffer's pins and the latch inputs come from CML sources through 50 ohm with 15 ps edges, and the bias from the bias cell. The impedance run keeps the AMUX inputs and ck8 on bench sources, since they are static there.

The transient holds one pulse a tap and slot (a one into the latch before the a input, even, or the b input, odd, for exactly one 125 ps half-rate bit, changed in the middle of the latch's hold phase), 14 clock cycles apart, then a 1010 run and a step on the main tap alone. Each pulse is taken less the all-zeros level, folded over one clock period before the first pulse, and divided by the tap's DAC current at the run's code. The code sets are pre 21, main 46, post 42 (the default preset), 63, 32, 63 and 0, 63, 0, and the model interpolates between them (`doc/model.md`). Time zero is the rising ck8 crossing at the AMUX clock pins that selects the even bit. The UI widths come from the crossings of the 1010 run at its mean level and the rise time from 20 to 80 % of the step, in the run at the default preset. Every transient follows a power-up of its own circuit, because the latches are bistable (`doc/notes/model-latch-front.md`).

A tt file made before the latches and the further code sets went in (`signoff sim` of the characterisation at tt, schematic, 136 CPU seconds) has trim 30, even and odd UI widths of 61.1 and 63.9 ps, and a rise time of 13.2 ps. The main pulse peaks at 49.1 mV per mA, 49 ps after time zero. That run's configuration was not kept in the repository, so the run is not recorded beyond the commit that brought these figures, cb2439a. The tt file of the model bench with the latches in front (544 CPU seconds) has UI widths of 60.6 and 64.4 ps and a rise time of 13.7 ps.
