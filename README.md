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

The `lane` bench (`make lane-trained CORNER=tt`, the bench of `benches/lane.toml`) characterises
the blocks at the corner, calibrates and trains on the model through the Verilated logic, then runs
the whole transistor lane on both channels with the codes and mode that training chose. It was run
once at each corner with `signoff sim` from a configuration of the same library, outside CI, on
the lane with the retiming flip-flops and 2 GHz sampling latches. Training chose preset 3 (pre 0,
main 44, post 63) on the long channel and short mode (main 32, taps off and powered down) on the
short channel at every corner, with trim 30, 56 and 8 at tt, ss and ff.

| figure | tt | ss | ff |
|---|---|---|---|
| bit errors, long and short channel | 0, 0 | 0, no run | 0, 0 |
| bits compared on each channel | 132 | 132, no run | 132 |
| long channel eye, transistors | 160.9 mV, 0.77 UI | 127.1 mV, 0.73 UI | 176.7 mV, 0.77 UI |
| long channel eye, model over the same 127-bit sequence | 184.1 mV (14.41% high) | 163.8 mV (28.9% high) | 195.8 mV (10.81% high) |
| short channel eye in short mode, transistors | 319.6 mV, 0.88 UI | no run | 329.2 mV, 0.88 UI |
| energy per bit, long and short mode | 12.10, 8.78 pJ/bit | 10.62 pJ/bit, no run | 14.22, 10.36 pJ/bit |
| CPU time of the lane run, long and short channel | 2087, 2024 s | 1936 s, no run | 2656, 2272 s |

At ss the short channel's data run did not reach its operating point (the bias cell's xq1, as in
the CMOS phase bench at ss), so the bench failed and printed nothing. The long channel's run
finished, and its figures above come from `build/bin/measure eye` and `energy` on that run's
waveforms with the bench's own settings, outside the bench. The model reads 28.9% high there,
over the 20% that `model_agreement` allows, so the model misses some of the CML tree's loss at
ss.

The energy rows are judged at tt. There the long mode is under the specification's 24 pJ/bit and
its 14 pJ/bit stretch row, and short mode under 14 pJ/bit, but both are over our own targets of
11 and 7.5 pJ/bit. The eight 2 GHz sampling latches added about 1.4 pJ/bit: the same lane before the
repair gave 10.72 and 7.37 pJ/bit, 162.9 mV and 0.77 UI on the long channel (12.97% under the model)
and 320.9 mV on the short one. The lane bench is not in CI yet (`signoff/pending`), so its rows stand
there with these figures. The CPU times were taken with up to nine simulations sharing the eight
cores.

![Far-end eyes at tt](doc/plots/lane_eyes.png)

`doc/plots/lane_eyes.png` is drawn by `tools/plot_eye.py` from that run's far-end waveforms, and
`doc/plots/channel_loss.png` shows the two channels' loss.

### Fixed preset at tt

The `lane_fixed` bench runs in CI at the fixed long-mode preset pre 32, main 44, post 42 (about 2,
14 and 4 mA) and trim code 32 on both channels. In the clean-clone CI run of the CMOS boundary
repair (`signoff run signoff/jabrio.toml` inside `.ci/run`, commit c6432d1) it gave:

| figure | long channel (14 dB) | short channel (4 dB) |
|---|---|---|
| bit errors | 0 | 0 |
| bits compared | 132 | 132 |
| far-end eye height | 131.6 mV | 366.8 mV |
| far-end eye width | 0.67 UI | 0.87 UI |
| CPU time of the lane run (power-up and data) | 1578 s | 1520 s |

The energy per bit at that preset is 12.12 pJ/bit. Before the repair the same bench gave 133.8 and
366.3 mV on 140 and 151 bits and 10.74 pJ/bit, with 2591 and 2316 CPU s. The first lane gave
13.15 pJ/bit before the clock pins were terminated across the pins, and 119.9 mV on the long
channel before the pad strap was removed and the 8 GHz capture moved to one edge. The whole of
`.ci/run` took 42 minutes of wall time on 8 cores (58 before the repair, when a lane run cost
about 2500 CPU s a channel).

### Over corners

Driver bench, model bench and phase benches, each run by `signoff sim` at the corner (the driver
figures from the schematic, the model figures from the model on block runs of the schematic).

| figure | tt | ss | ff |
|---|---|---|---|
| trim code from the logic's calibration | 30 | 56 | 8 |
| output resistance, odd mode, worst data state | 50.88 ohm | 50.46 ohm | 51.23 ohm |
| return loss, 10 MHz to 8 GHz, with pads | 10.41 dB | 10.35 dB | 10.18 dB |
| de-emphasis range and largest step | 7.75 and 0.32 dB | 7.71 and 0.31 dB | 7.76 and 0.32 dB |
| preshoot range and largest step | 4.44 and 0.16 dB | 4.48 and 0.16 dB | 4.42 and 0.16 dB |
| highest lv device voltage, driver bench | 1.200 V | 1.147 V | 1.261 V |
| model, long channel: choice and eye | preset 3, 184.1 mV, 0.81 UI | preset 3, 163.8 mV, 0.79 UI | preset 3, 195.8 mV, 0.81 UI |
| model, short channel: choice and eye | short mode, 307.6 mV, 0.90 UI | short mode, 284.1 mV, 0.89 UI | short mode, 327.3 mV, 0.90 UI |
| model, training word clocks (each channel) | 19,093 | 19,093 | 19,093 |
| model, errors in 1,048,697 bits a channel | 0 | 0 | 0 |
| model, long-channel error rate estimate (log10) | -694 | -554 | -753 |
| CMOS to 2 GHz margin, early and late (100 ps needed) | 206.1, 206.1 ps | not reached (see below) | at least 300, 157.0 ps |
| 2 to 4 GHz margin (50 ps needed) | 102.5, 82.5 ps | 82.1, 82.1 ps | 102.9, 62.9 ps |
| 4 to 8 GHz latches margin (25 ps needed) | 55.8, at least 60 ps | 50.7, at least 60 ps | at least 60, at least 60 ps |
| AMUX select margin (12.5 ps needed) | at least 30, at least 30 ps | at least 30, at least 30 ps | at least 30, at least 30 ps |

The CMOS and 2 to 4 GHz margins come from the lane with the retiming flip-flops and the 2 GHz
sampling latches, the CMOS scan run to 300 ps each way. At ss the CMOS bench does not reach its
operating point after its power-up, so its rows stay open there; a run of the same circuit seeded
by hand read 243 mV at the table phase and 104.1 ps of early margin (`doc/phases.md`). In 6 mismatch samples at tt the output resistance lies from 50.52 to 51.97 ohm, and the rcal
comparator's input-referred offset from 0.08 to 2.41 mV against one trim step of 2.33 mV. The error
rate estimate assumes 0.01 UI rms random jitter and 1 mV rms noise at the far end, and the model
counts its errors with that noise added. An estimate of 1e-694 says only that Gaussian noise and
jitter of that size cannot close an eye of 184 mV; it leaves out every mechanism that the model
does not carry. The design notes behind these figures are in
`doc/driver.md`, `doc/model.md`, `doc/logic.md` and `doc/phases.md`, the block benches at each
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
