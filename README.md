# Jabrio

Jabrio is a 16 Gb/s NRZ transmitter lane in IHP SG13G2, with npn13G2 HBTs at 2.5 V and sg13_lv CMOS
at 1.2 V. It serialises a 64-bit word at 250 MHz down to two half-rate streams, forms pre, main and
post streams in 8 GHz latches, and sums them as currents at the pads through three half-rate
Gilbert-cell AMUXes and a 3-tap CML driver. The full-rate signal exists only at the pads. Every block
is hand-written SPICE on the kit's devices.

```
 64 x D @250M   sg13g2_dfrbpq_1 x 96         8 x sel8 + cmos2cml        4 x mux2 @2G   2 x mux2 @4G
 ----------->  R (bank A rising, bank B  ==> one-hot ring @2G (CMOS) ==> (8:4)      ==> (4:2)  ==> even, odd
               falling copy of R's high)                                                         8 Gb/s
                                                                                                   |
  far end <== channel <== pads + ESD <== load_trim <== driver <== 3 x predriver <== 3 x amux <== 6 x latch @8G
  50 ohm to a              (4 or 14 dB                  (3 pairs,      (pre, main, post,      (pre, main,
  floating centre          at 8 GHz)                    tap DACs)       half-rate AMUX)         post streams)
```

## Results

Figures from the `lane_fixed` bench at the typical corner (tt, vcc 2.5 V, vdd 1.2 V, 27 C), on the
schematic with estimated wire loads, at the fixed long-mode preset pre 32, main 44, post 42 (about
2, 14 and 4 mA) and trim code 32. The run is `make lane`. Bits are PRBS-7 in serial order through
the whole transistor lane, the channel and the far-end model, compared with the bits sent. A run
this short proves no low error rate.

| figure | long channel (14 dB) | short channel (4 dB) |
|---|---|---|
| bit errors | 0 | 0 |
| bits compared | 140 | 151 |
| far-end eye height | 119.9 mV | 338.4 mV |
| far-end eye width | 0.66 UI | 0.87 UI |
| CPU time of the lane run (power-up and data) | 1817 s | 1670 s |

The energy per bit of the whole lane with its clock buffers, from the supply currents of the long
run over frame 1, is 13.15 pJ/bit (about 210 mW). That is under the specification's 24 pJ/bit and
its 14 pJ/bit stretch row, and over our own design target of 12.5 pJ/bit (see
`doc/notes/lane-energy.md`). These figures come from one `lane_fixed` run at tt on the schematic
(`signoff sim signoff/jabrio.toml lane_fixed --corner tt`), not from an extracted layout and not
from the model. The eye heights come from 140 and 151 bits and say nothing of a low error rate.
The same figures came out of the CI run on a clean clone, where the lane took 1835 and 1766 CPU
seconds and the whole of `.ci/run` took 36 minutes of wall time on 8 cores.

![Far-end eyes at tt](doc/plots/lane_eyes.png)

`doc/plots/lane_eyes.png` is drawn by `tools/plot_eye.py` from that run's far-end waveforms, and
`doc/plots/channel_loss.png` shows the two channels' loss.

The rows of the specification that are not met yet, and the parts not built yet, are listed with
their reasons in `signoff/pending`. The block benches and their figures at each corner are in
`doc/blocks.md`.

## Use

Two commands do the whole set-up on a fresh machine of this kind, each installing what it needs:

| command | what it does |
|---|---|
| `make lane` | builds the tools and netlists, runs the whole lane at tt on both channels and prints its figures |
| `make test` | builds everything and runs the project's tests, ending with `tests: N passed, N failed` |

`make plots` redraws the channel loss and fT density plots. `.ci/run` is what CI runs: the build,
the tests, then `signoff run` on each configuration in `signoff/`, then the pending list.

The project needs the machine's `signoff` command, which is its sign-off. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list. ngspice 45, the ihp-sg13g2 kit under `$PDK_ROOT`, g++ and
python3 with numpy are needed too.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, with the reason for each size beside the device |
| `lane/` | the bit-order table and the generated serialiser and lane netlists (`tools/gen_lane.py`) |
| `channels/` | channel and far-end generator, parameters and generated ladders |
| `benches/` | ngspice decks and the `lane_fixed` command bench |
| `src/` | C++ stimulus writer and measurements (eye, slicing, alignment, energy) |
| `tests/` | unit tests, channel tests, the behavioural stand-in lane and test inputs |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, tables and plots |
