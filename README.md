# Jabrio

Jabrio is a 16 Gb/s NRZ transmitter lane in IHP SG13G2, with npn13G2 HBTs at 2.5 V and sg13_lv CMOS
at 1.2 V. The logic sends a 128-bit word at 125 MHz through an RTL 2:1 stage as a 64-bit word at
250 MHz, the lane serialises it down to two half-rate streams, forms pre, main and post streams in
8 GHz latches, and sums them as currents at the pads through three half-rate Gilbert-cell AMUXes
and a 3-tap CML driver. The full-rate signal exists only at the pads. The logic calibrates the
driver's impedance against a replica and trains the preset and the mode against the far end's
error counts. Every block is hand-written SPICE on the kit's devices.

```
 64 x D @250M   sg13g2_dfrbpq_1 x 96         8 x sel8, retime,          4 x mux2 @2G   2 x mux2 @4G
 ----------->  R (bank A rising, bank B  ==> cmos2cml, latch     ==> (8:4)      ==> (4:2)  ==> even, odd
               falling copy of R's high)     one-hot ring @2G (CMOS)                             8 Gb/s
                                                                                                   |
  far end <== channel <== pads + ESD <== load_trim <== driver <== 3 x predriver <== 3 x amux <== 7 x latch @8G
  50 ohm to a              (4 or 14 dB                  (3 pairs,      (pre, main, post,      (pre, main,
  floating centre          at 8 GHz)                    tap DACs)       half-rate AMUX)         post streams)
```

The datasheet, `doc/datasheet.md`, describes the lane as built: pins, supplies, clocks and the
phase table that the host must keep, modes, registers, training, and the results at each corner.

## Results

The main-tap AMUX with its 8 GHz clock stage is drawn, and every bench that holds an AMUX simulates
its capacitance-only extraction: all three AMUXes of the lane (the pre and post taps reuse the
cell), the model's block characterisation and the AMUX phase benches. Every other block is its
schematic with estimated wire loads, and each line below says whether a figure comes from the
transistors (schematic blocks with the extracted AMUX, or all schematic in the runs before the
layout), or from the model built on block runs of those transistors. signoff labels the lane rows
"met on the schematic" because their other cells are schematics, so the lane benches check their
netlist themselves and print `amux_extracted = 1` with the extraction's 328 wiring capacitors.
Bits are PRBS-7 in serial order through the whole transistor lane, the channel and the far-end
model, compared with the bits sent. A run of 132 bits proves no low error rate. The
transients in ngspice carry no device noise, so noise and jitter enter only the model's estimate.
The channels are the project's own models, and no compliance with any standard is claimed.

### Drawn AMUX

`layout/amux.py` draws the cell from the kit's PCells and its fixed npn13G2 cell (`make gds`
writes `build/gds/amux.gds`). The six switching devices sit in one common-centroid row with the
tail below and the clock stage mirrored on both sides. `signoff run signoff/amux.toml` finds no
DRC violation and an LVS match (30 devices, 13 ports), extracts 207.7 fF of wiring on 5297 um2,
and holds the AMUX's own row, its eye into the main-tap predriver, at 525.4, 497.0 and 550.5 mV at
tt, ss and ff against 300 mV (all from the extracted layout, in the clean-clone CI run of commit
8eed05c). Against the schematic the extraction adds 2.8 to 3.8 ps of delay and takes 2.5 to 22 mV
off that eye (`signoff sim signoff/amux.toml amux_eye`, with and without `--schematic`, at commit
1e440ba). The planted layout fault (a missing Via2 under the clock-pair collectors) fails its LVS
in the same CI run. Figures beside the schematic's are in `doc/blocks.md`.

![AMUX layout](doc/plots/amux_layout.png)

### Trained lane over corners

The `lane` bench runs in CI at tt, ss and ff. It characterises the blocks at the corner (the
driver chain with the lane's 8 GHz clock buffer and latches in front of the AMUXes), calibrates
and trains on the model through the Verilated logic, then runs the transistor lane from the
register's outputs on both channels with the codes and mode that training chose. The register's
outputs and load are driven by sources measured on the kit cells at the corner, ck2c by its kit
buffer, and the register's charge per clock is its own energy group (the design note on the
register boundary). Training chose preset 3 (pre 0, main 44, post 63) on the long channel and
short mode (main 32, taps off and powered down) on the short channel at every corner, with trim
30, 56 and 8 at tt, ss and ff, on the extracted AMUX as on the schematic. The lane holds the
calibration replica on the loads' gate lines, off through the data run. The figures below are
from the clean-clone CI run of commit acc6225 (`signoff run signoff/jabrio.toml` inside
`.ci/run`). The last rows are the clean-clone CI run of commit ce584ed, with every block a
schematic and the serialiser, bias cell and load trim of that time.

| figure | tt | ss | ff |
|---|---|---|---|
| bit errors, long and short channel | 0, 0 | 0, 0 | 0, 0 |
| bits compared, long and short channel | 132, 143 | 132, 143 | 132, 143 |
| long channel eye, transistors, extracted AMUX | 152.65 mV, 0.76 UI | 121.21 mV, 0.73 UI | 180.54 mV, 0.77 UI |
| long channel eye, model over the same bits | 147.42 mV (3.43% low) | 120.63 mV (0.48% low) | 164.57 mV (8.85% low) |
| short channel eye in short mode, transistors, extracted AMUX | 320.84 mV, 0.88 UI | 294.30 mV, 0.86 UI | 336.20 mV, 0.88 UI |
| energy per bit, long and short mode, extracted AMUX | 12.21, 8.97 pJ/bit | 10.67, 7.79 pJ/bit | 14.33, 10.52 pJ/bit |
| highest lv device voltage, whole lane, both modes and power-up orders | 1.2945 V | 1.2897 V | 1.3513 V |
| CPU time of the lane run, long and short channel | 1,174, 693 s | 795, 702 s | 701, 663 s |
| long channel eye, all schematic (CI run of ce584ed) | 161.45 mV, 0.77 UI | 131.75 mV, 0.75 UI | 178.38 mV, 0.78 UI |
| short channel eye, all schematic (same run) | 317.49 mV | 286.33 mV | 328.99 mV |

The binding eye row at ss with the layout extracted holds at 121.21 mV and 0.73 UI against 50 mV
and 0.45 UI, and under our own goal of 140 mV. A lane run's CPU time holds two power-ups (38 to
54 CPU s each, one in each supply order) and its data run, whose operating point took 61 to 224 s
of wall time. The long channel at ss ran its vdd-first power-up a second time at a 2 ns step
(130 CPU s for both tries, the design note on the lane power-up step), and the long channel at tt
spent part of its time in a start that failed. The model's eye over the lane's own bits is 0.5 to
9% under the transistor lane (the design note on model agreement). The lane-wide lv stress misses 1.32 V at ff on edges in the serialiser's CMOS,
and is listed in `signoff/pending` with its three recorded attempts (the design note on the
lane-wide lv stress).

Between the CI runs of commits 53e1c46 and 8eed05c, whose lanes differ only in two bleeds of the
bias cell, the eye heights moved by up to 7% at the same codes (short channel at tt, 299.63 against
320.85 mV). Hand runs outside CI on the tree of 7a4342f traced it to the data run's operating point,
which can start with the CML chain balanced and kick the DAC gate line as it resolves (4.65% of main
DAC current through the window on the short channel at tt). The lane bench does not yet hold that
point or check the drift (`lane_bias_drift` in `signoff/pending`), so an eye height here carries
about that spread. The calibration replica, which draws about 1.25 uA with its enable low, moved
the long-channel eye at ss from 126.98 mV (CI run of 8eed05c) to 121.21 mV at the same codes, and
every other eye by under 1%.

The energy rows are judged at tt. There the long mode is under the specification's 24 pJ/bit and
its 14 pJ/bit stretch row, and short mode under 14 pJ/bit, but both are over our own targets of
11 and 7.5 pJ/bit. The split by block group at tt, from the same tt run (mean over frame 1):

| block group | long mode, vcc / vdd (mA) | long mode (pJ/bit) | short mode (pJ/bit) |
|---|---|---|---|
| serialiser (CMOS, level shifters, 2 GHz latches, 2 and 4 GHz stages and clocks) | 27.47 / 2.20 | 4.46 | 4.47 |
| driver, loads and pads (with the tap currents) | 19.61 / - | 3.06 | 1.62 |
| latches and AMUXes | 17.38 / 0.00 | 2.72 | 1.51 |
| predrivers | 9.23 / 0.00 | 1.44 | 0.84 |
| 8 GHz clock buffer | 2.87 / - | 0.45 | 0.45 |
| bias cell, trim translator and calibration replica, tap DACs | 0.06 / 0.19 | 0.02 | 0.02 |
| register (96 flip-flops and their clkh buffers, from the drive run) | - / 0.84 | 0.06 | 0.06 |
| whole lane | 76.62 / 3.23 | 12.21 | 8.97 |

The serialiser's CML half takes the largest share, more than the taps themselves. ck2c's kit
buffer sits on the bench's own supply and is not counted (about 0.01 pJ/bit).

![Far-end eyes at tt](doc/plots/lane_eyes.png)

`doc/plots/lane_eyes.png` is drawn by `tools/plot_eye.py` from the far-end waveforms of the
single-bench tt lane run (`signoff sim signoff/jabrio.toml lane --corner tt`) on the tree of
commit acc6225, whose figures equal the CI run's, over exactly the bits that each channel compares. `doc/plots/channel_loss.png` shows the two channels'
loss.

### Logic flow

The logic, the 2:1 stage with R and bank B included, goes through the kit's stock OpenROAD flow in
CI (`flow/run.sh`, the `flow` bench). The routed block is timed at the slow and the fast Liberty
with a 5% early and late derate, with the register's output delays taken from the selectors'
sampling window per bank. In the clean-clone CI run of commit 8eed05c (`doc/flow.md`, routed
layout with OpenRCX parasitics) it had no route violation, 6,136 cells on a core of
207,059 um2, and a worst setup and hold slack of 0.061 and 0.111 ns at the slow Liberty and 0.601
and 0.072 ns at the fast one. Bank B's lane outputs set the worst setup slack at both corners.

![Routed logic](doc/plots/flow_layout.png)

### Fixed preset at tt

The `lane_fixed` bench runs in CI at the fixed long-mode preset pre 32, main 44, post 42 (about 2,
14 and 4 mA) and trim code 32 on both channels. In the clean-clone CI run of commit acc6225, with
the extracted AMUX, it gave:

| figure | long channel (14 dB) | short channel (4 dB) |
|---|---|---|
| bit errors | 0 | 0 |
| bits compared | 132 | 143 |
| far-end eye height | 124.11 mV | 346.48 mV |
| far-end eye width | 0.67 UI | 0.88 UI |
| CPU time of the lane run (power-up and data) | 635 s | 611 s |

The energy per bit at that preset is 12.23 pJ/bit. With every block a schematic, and before the
serialiser, bias cell and load trim changes of the lane-wide stress, the same bench gave 132.83
and 364.38 mV (0.67 and 0.87 UI) in the CI run of commit b57ddb7. A lane run costs under the 20
CPU minutes held as the review's budget, but none of the eight runs of that CI run is under the 10
minutes that we hold it to now (`lane_run_time` in `signoff/pending`, and the design note on lane
run time). The clean-clone CI run of acc6225 took 44 minutes 24 seconds of wall time on 8 cores
and 313 CPU minutes (`doc/ci-cost.md`).

### Over corners

Driver bench, model bench and phase benches at each corner in the clean-clone CI run of commit
8eed05c (the driver and phase figures from the transistors, with the extracted AMUX in the phase
benches that hold one, the model figures from the model on block runs of the same).

| figure | tt | ss | ff |
|---|---|---|---|
| trim code from the logic's calibration | 30 | 56 | 8 |
| output resistance, odd mode, worst data state | 50.89 ohm | 50.67 ohm | 51.15 ohm |
| return loss, 10 MHz to 8 GHz, with pads | 10.41 dB | 10.23 dB | 10.29 dB |
| output resistance and return loss in short mode | 50.57 ohm, 10.79 dB | 50.26 ohm, 10.87 dB | 50.84 ohm, 10.56 dB |
| de-emphasis range and largest step | 7.75 and 0.32 dB | 7.71 and 0.31 dB | 7.76 and 0.32 dB |
| preshoot range and largest step | 4.44 and 0.16 dB | 4.48 and 0.16 dB | 4.42 and 0.16 dB |
| highest lv device voltage, driver bench | 1.200 V | 1.147 V | 1.261 V |
| model, long channel: choice and eye | preset 3, 165.1 mV, 0.79 UI | preset 3, 138.7 mV, 0.78 UI | preset 3, 183.9 mV, 0.80 UI |
| model, short channel: choice and eye | short mode, 320.6 mV, 0.89 UI | short mode, 300.2 mV, 0.88 UI | short mode, 338.4 mV, 0.89 UI |
| model, training word clocks (each channel) | 19,110 | 19,110 | 19,110 |
| model, errors in 1,048,697 or 1,048,698 bits a channel | 0 | 0 | 0 |
| model, long-channel error rate estimate (log10) | -585 | -504 | -711 |
| CMOS to 2 GHz margin, early and late (100 ps needed) | at least 150, at least 150 ps | at least 150, at least 150 ps | at least 150, at least 150 ps |
| retiming capture, early and late (100 ps needed) | at least 150, at least 150 ps | 53.9, at least 150 ps | at least 150, 5.8 ps |
| 2 to 4 GHz margin (50 ps needed) | 102.1, 82.1 ps | 81.5, 81.5 ps | 102.6, 62.6 ps |
| 4 to 8 GHz latches margin (25 ps needed) | 51.1, at least 60 ps | 50.7, at least 60 ps | at least 60, 51.3 ps |
| AMUX select margin (12.5 ps needed) | at least 30, at least 30 ps | at least 30, at least 30 ps | at least 30, at least 30 ps |

In 6 mismatch samples at tt the output resistance lies from 50.58 to 51.97 ohm (50.27 to 51.66 ohm
in short mode), and the rcal comparator's input-referred offset from 0.08 to 2.41 mV against one
trim step of 2.33 mV. A figure given as "at least" is the end of the bench's scan. The retiming
capture misses its 100 ps at ss (early) and ff (late), and is listed in `signoff/pending` with the
design note on the retiming capture. The other boundaries also held their margins at the four
crossed corners (`doc/crossed.md`), in runs made before the bias cell, load trim and retiming
flip-flop changed for the lane-wide stress, and not made again since. The error rate estimate assumes 0.01 UI rms random jitter and 1
mV rms noise at the far end, and the model counts its errors with that noise added. An estimate of
1e-585 says only that Gaussian noise and jitter of that size cannot close an eye of 165 mV. It
leaves out every mechanism that the model does not carry. The design notes behind these figures are
in `doc/driver.md`, `doc/model.md`, `doc/logic.md` and `doc/phases.md`, the block benches at each
corner in `doc/blocks.md`, and the block benches at the crossed corners in `doc/crossed.md`.

The rows of the specification that are not met yet, and the parts not built yet, are listed with
their reasons in `signoff/pending`.

## Use

Two commands do the whole set-up on a fresh machine of this kind, each installing what it needs:

| command | what it does |
|---|---|
| `make lane` | builds the tools, the model and the netlists, runs the whole lane at tt on both channels at the fixed preset and prints its figures |
| `make lane-trained CORNER=tt` | the lane with the codes that training finds on the model at one corner (outside CI, about 100 CPU minutes) |
| `make crossed` | every block bench at the four crossed corners of `benches/crossed.toml` (outside CI), written into `doc/crossed.md` |
| `make test` | builds everything and runs the project's tests, ending with `tests: N passed, N failed` |
| `make gds` | draws the AMUX layout into `build/gds/amux.gds` (KLayout in batch mode, part of `make all`) |
| `make flow` | runs the logic through the kit's OpenROAD flow into `build/flow` and prints its route violations and slacks (about 8 minutes on 8 cores) |

`make plots` redraws the channel loss, fT density, training trace, bathtub and AMUX layout plots, and
`tools/plot_eye.py RUN` the far-end eyes from a lane run's folder. `.ci/run` is what CI runs: the build,
the tests, then `signoff run` on each configuration in `signoff/`, then the pending list.

The project needs the machine's `signoff` command, which is its sign-off. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list. ngspice 45, Verilator 5, Icarus Verilog 13, KLayout, Yosys and
OpenROAD (on the machine's PATH), OpenROAD-flow-scripts under `$FLOW_HOME`, the ihp-sg13g2 kit under
`$PDK_ROOT`, g++ and python3 with numpy are needed too.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, with the reason for each size beside the device |
| `layout/` | the KLayout script that draws the AMUX |
| `rtl/` | the logic in SystemVerilog: 2:1 stage, PRBS generators and checkers, calibration, training sequencer, registers |
| `flow/` | the logic's OpenROAD flow settings, its SDC and the script that runs and times it |
| `model/` | the C++ link model around the Verilated logic, and its far end |
| `lane/` | the bit-order table and the generated serialiser and lane netlists (`tools/gen_lane.py`) |
| `channels/` | channel and far-end generator, parameters and generated ladders |
| `benches/` | ngspice decks and the command benches (lane, lane_fixed, driver, model, logic, phase, characterisation) |
| `src/` | C++ stimulus writer and measurements (eye, slicing, alignment, energy, driver figures, phase margins) |
| `tests/` | unit tests, channel tests, the behavioural stand-in lane and test inputs |
| `signoff/` | sign-off configurations (the lane's, and the drawn AMUX's of kind analog), the locked limits and the pending list |
| `doc/` | design review, design notes, tables and plots |
