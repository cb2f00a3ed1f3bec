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

## Results

Every figure here is from the schematic with estimated wire loads, or from the model built on
block runs of that schematic, as each line says. Nothing is extracted yet. Bits are PRBS-7 in
serial order through the whole transistor lane, the channel and the far-end model, compared with
the bits sent. A run of 140 bits proves no low error rate.

### Trained lane over corners

The `lane` bench runs in CI at tt, ss and ff. It characterises the blocks at the corner (the
driver chain with the lane's 8 GHz clock buffer and latches in front of the AMUXes), calibrates
and trains on the model through the Verilated logic, then runs the whole transistor lane on both
channels with the codes and mode that training chose. Training chose preset 3 (pre 0, main 44,
post 63) on the long channel and short mode (main 32, taps off and powered down) on the short
channel at every corner, with trim 30, 56 and 8 at tt, ss and ff. The figures below are from the
clean-clone CI run of commit 1c3ec65 (`signoff run signoff/jabrio.toml` inside `.ci/run`).

| figure | tt | ss | ff |
|---|---|---|---|
| bit errors, long and short channel | 0, 0 | 0, 0 | 0, 0 |
| bits compared on each channel | 132 | 132 | 132 |
| long channel eye, transistors | 160.99 mV, 0.77 UI | 127.74 mV, 0.74 UI | 176.32 mV, 0.77 UI |
| long channel eye, model over the same 127-bit sequence | 167.94 mV (4.32% high) | 143.12 mV (12.04% high) | 184.20 mV (4.47% high) |
| short channel eye in short mode, transistors | 319.70 mV, 0.88 UI | 297.11 mV, 0.86 UI | 329.12 mV, 0.88 UI |
| energy per bit, long and short mode | 12.17, 8.85 pJ/bit | 10.66, 7.70 pJ/bit | 14.31, 10.44 pJ/bit |
| CPU time of the lane run, long and short channel | 2071, 2003 s | 2291, 3955 s | 2334, 2263 s |

At ss the short channel's operating point failed in that run from its first two starts (the bias
nodeset with and without rshunt) and converged from the third (the back-end nodeset), which is why
its CPU time is the highest. The bench now starts a channel in short mode from the back-end
nodeset, which converged at tt, ss and ff in separate runs of the same decks.

The energy rows are judged at tt. There the long mode is under the specification's 24 pJ/bit and
its 14 pJ/bit stretch row, and short mode under 14 pJ/bit, but both are over our own targets of
11 and 7.5 pJ/bit. The split by block group at tt, from the same run (mean over frame 1):

| block group | long mode, vcc / vdd (mA) | long mode (pJ/bit) | short mode (pJ/bit) |
|---|---|---|---|
| serialiser (CMOS, level shifters, 2 GHz latches, 2 and 4 GHz stages and clocks) | 26.93 / 3.11 | 4.44 | 4.45 |
| driver, loads and pads (with the tap currents) | 19.86 / - | 3.10 | 1.62 |
| latches and AMUXes | 17.38 / 0.00 | 2.72 | 1.47 |
| predrivers | 9.23 / 0.00 | 1.44 | 0.83 |
| 8 GHz clock buffer | 2.87 / - | 0.45 | 0.45 |
| bias cell, trim translator, tap DACs | 0.06 / 0.19 | 0.02 | 0.02 |
| whole lane | 76.32 / 3.31 | 12.17 | 8.85 |

The serialiser's CML half takes the largest share, more than the taps themselves. The eight 2 GHz
sampling latches of the CMOS repair added about 1.4 pJ/bit: the same lane before that repair gave
10.72 and 7.37 pJ/bit. The CPU times were taken with up to twelve simulations sharing the eight
cores of the CI run.

![Far-end eyes at tt](doc/plots/lane_eyes.png)

`doc/plots/lane_eyes.png` is drawn by `tools/plot_eye.py` from the far-end waveforms of the tt lane
run of the same CI run, and `doc/plots/channel_loss.png` shows the two channels' loss.

### Fixed preset at tt

The `lane_fixed` bench runs in CI at the fixed long-mode preset pre 32, main 44, post 42 (about 2,
14 and 4 mA) and trim code 32 on both channels. In the same CI run it gave:

| figure | long channel (14 dB) | short channel (4 dB) |
|---|---|---|
| bit errors | 0 | 0 |
| bits compared | 132 | 132 |
| far-end eye height | 131.49 mV | 366.35 mV |
| far-end eye width | 0.67 UI | 0.87 UI |
| CPU time of the lane run (power-up and data) | 2201 s | 2141 s |

The energy per bit at that preset is 12.19 pJ/bit. Before the CMOS repair the same bench gave 133.8
and 366.3 mV on 140 and 151 bits and 10.74 pJ/bit. The first lane gave 13.15 pJ/bit before the
clock pins were terminated across the pins, and 119.9 mV on the long channel before the pad strap
was removed and the 8 GHz capture moved to one edge. A lane run costs over the 20 CPU minutes held
as our target (`lane_run_time` in `signoff/pending`, and the design note on lane run time). That CI
run took 112 minutes of wall time on 8 cores, most of it the ss lane's failed starts. A clean-clone
run of commit 2235b06 on another 8-core machine, which ran the long-channel lane 25 to 27%
slower, gave the same figures, except a short-channel eye of 319.32 mV at tt now that short mode
starts from the back-end seed, and took 129 minutes, over the 120 that CI is given (the design
note on CI run time).

### Over corners

Driver bench, model bench and phase benches at each corner in the same CI run (the driver and
phase figures from the schematic, the model figures from the model on block runs of the
schematic). The phase figures are the same as those of `signoff sim` of each phase bench at each
corner on commit 0b6df81.

| figure | tt | ss | ff |
|---|---|---|---|
| trim code from the logic's calibration | 30 | 56 | 8 |
| output resistance, odd mode, worst data state | 50.88 ohm | 50.46 ohm | 51.23 ohm |
| return loss, 10 MHz to 8 GHz, with pads | 10.41 dB | 10.35 dB | 10.18 dB |
| de-emphasis range and largest step | 7.75 and 0.32 dB | 7.71 and 0.31 dB | 7.76 and 0.32 dB |
| preshoot range and largest step | 4.44 and 0.16 dB | 4.48 and 0.16 dB | 4.42 and 0.16 dB |
| highest lv device voltage, driver bench | 1.200 V | 1.147 V | 1.261 V |
| model, long channel: choice and eye | preset 3, 167.9 mV, 0.80 UI | preset 3, 143.1 mV, 0.78 UI | preset 3, 184.2 mV, 0.80 UI |
| model, short channel: choice and eye | short mode, 319.3 mV, 0.89 UI | short mode, 302.6 mV, 0.89 UI | short mode, 334.1 mV, 0.89 UI |
| model, training word clocks (each channel) | 19,093 | 19,093 | 19,093 |
| model, errors in 1,048,697 bits a channel | 0 | 0 | 0 |
| model, long-channel error rate estimate (log10) | -583 | -544 | -653 |
| CMOS to 2 GHz margin, early and late (100 ps needed) | at least 150, at least 150 ps | 104.3, at least 150 ps | at least 150, at least 150 ps |
| 2 to 4 GHz margin (50 ps needed) | 102.6, 82.6 ps | 82.1, 82.1 ps | 103.0, 63.0 ps |
| 4 to 8 GHz latches margin (25 ps needed) | 51.3, at least 60 ps | 50.8, at least 60 ps | at least 60, at least 60 ps |
| AMUX select margin (12.5 ps needed) | at least 30, at least 30 ps | at least 30, at least 30 ps | at least 30, at least 30 ps |

A figure given as "at least" is the end of the bench's scan. Every boundary also holds its margin
at the four crossed corners (`doc/crossed.md`). In 6 mismatch samples at tt the output resistance
lies from 50.52 to 51.97 ohm, and the rcal comparator's input-referred offset from 0.08 to 2.41 mV
against one trim step of 2.33 mV. The error rate estimate assumes 0.01 UI rms random jitter and
1 mV rms noise at the far end, and the model counts its errors with that noise added. An estimate
of 1e-583 says only that Gaussian noise and jitter of that size cannot close an eye of 168 mV. It
leaves out every mechanism that the model does not carry. The design notes behind these figures
are in `doc/driver.md`, `doc/model.md`, `doc/logic.md` and `doc/phases.md`, the block benches at
each corner in `doc/blocks.md`, and the block benches at the crossed corners in `doc/crossed.md`.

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

`make plots` redraws the channel loss, fT density, training trace and bathtub plots. `.ci/run` is what CI runs: the build,
the tests, then `signoff run` on each configuration in `signoff/`, then the pending list.

The project needs the machine's `signoff` command, which is its sign-off. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list. ngspice 45, Verilator 5 and Icarus Verilog 13 (on the machine's
PATH), the ihp-sg13g2 kit under `$PDK_ROOT`, g++ and python3 with numpy are needed too.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, with the reason for each size beside the device |
| `rtl/` | the logic in SystemVerilog: 2:1 stage, PRBS generators and checkers, calibration, training sequencer, registers |
| `model/` | the C++ link model around the Verilated logic, and its far end |
| `lane/` | the bit-order table and the generated serialiser and lane netlists (`tools/gen_lane.py`) |
| `channels/` | channel and far-end generator, parameters and generated ladders |
| `benches/` | ngspice decks and the command benches (lane, lane_fixed, driver, model, logic, phase, characterisation) |
| `src/` | C++ stimulus writer and measurements (eye, slicing, alignment, energy, driver figures, phase margins) |
| `tests/` | unit tests, channel tests, the behavioural stand-in lane and test inputs |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, tables and plots |
