# Jabrio 16 Gb/s NRZ transmitter lane

Jabrio is one 16 Gb/s NRZ transmitter lane in IHP SG13G2, for the host-facing electrical side of
an optical-module retimer. The logic sends a 128-bit word at 125 MHz, and a CMOS serialiser of
one-hot pass-gate selectors hands the bits at 2 Gb/s to an npn13G2 CML tree. Three half-rate
Gilbert-cell AMUXes, one a tap, drive a 3-tap CML driver whose tap currents add at the pads, so
the full-rate signal exists only there. The lane calibrates its output resistance against a
reference resistor and trains its preset and its mode against the error counts of the far end.
It is designed at transistor level, with every block hand-written SPICE on the kit's devices and
the logic in SystemVerilog. This note describes the lane as it is built and simulated.

## Block diagram

```
 clk_word 125M   jabrio_logic (SystemVerilog, kit standard cells)
 registers  ---> PRBS-7/13 generator -> 2:1 stage -> R (64 flip-flops, rising clk_half)
 far-end counts   calibration, training               bank B (32, falling clk_half)
                                                          | lane_data[63:0] at 250 MHz
                                                          v
 ck2c, load ---> one-hot ring @2G -> 8 x sel8 -> 8 x retime -> 8 x cmos2cml + sampling latch
                                                          | 2 Gb/s CML
 ck2, ck4   ---> 4 x mux2 @2G (8:4) -> 2 x mux2 @4G (4:2) -> even, odd at 8 Gb/s
 ck8        ---> 8 GHz clock buffer -> latches -> pre, main, post half-rate streams
                 -> 3 x amux -> 3 x predriver -> driver (3 pairs, 6-bit tap DACs)
                 -> load_trim (6-bit trim via trim_shift) -> pad_esd -> padp, padn
 iref       ---> bias (tail references for the CML tree, DAC mirror)
 rref       ---> rcal on the loads' gate lines g0 to g5 (20:1 replica of a load and comparator,
                 on only while rcal_enable is high) -> rcal_high to the logic's calibration
```

| block | cell | count | function |
|---|---|---|---|
| word register | kit `sg13g2_dfrbpq_1` | 96 | R and bank B, placed and routed by the flow |
| one-hot ring | `onehot_ring` | 1 | eight 500 ps select phases from ck2c, aligned by load |
| selector | `sel8` | 8 | 8:1 pass-gate selector of register bits |
| retiming flip-flop | `retime` | 8 | takes each selector bit on the falling ck2c edge |
| level shifter | `cmos2cml` | 8 | CMOS to CML at 2 Gb/s |
| 2 GHz sampling latch | `latch` | 8 | takes both inputs of every 2 GHz mux2 on the rising ck2 edge |
| 2:1 stages | `mux2` | 4 at 2 GHz, 2 at 4 GHz | CML 8:4 and 4:2 |
| clock buffers | `ckbuf` | 3 | 2, 4 and 8 GHz |
| 8 GHz latches | `latch` | 7 | pre, main and post half-rate streams |
| AMUX with clock stage | `amux` | 3 | half-rate Gilbert cell, 16 Gb/s out, main tap drawn |
| predriver | `predriver` | 3 | emitter followers into the driver |
| tap DAC | `tap_dac` | 3 | 6-bit lv NMOS current DACs |
| driver | `driver` | 1 | three npn13G2 pairs summed at the pads |
| trimmed load | `load_trim` | 2 | rppd with six binary trim legs |
| trim translator | `trim_shift` | 1 | vdd-level code to gates at vcc and vcc - 1.2 V |
| pad and ESD | `pad_esd` | 2 | pad with ESD, about 145 fF |
| calibration replica | `rcal` | 1 | replica load on the loads' gate lines, and comparator |
| bias | `bias` | 1 | reference currents from iref |

## Pins and supplies

| pin | direction | level | function |
|---|---|---|---|
| vcc | supply | 2.5 V +-5% | npn13G2 CML tree, driver and loads |
| vdd | supply | 1.2 V +-5% | sg13_lv CMOS: logic, ring, selectors, DACs, bias |
| vss | ground | 0 V | |
| clk_word | in | CMOS | 125 MHz word clock of the logic |
| clk_half | in | CMOS | 250 MHz clock of the 2:1 stage and the register |
| rst_n | in | CMOS | asynchronous reset of the logic, active low |
| ck2c | in | CMOS | 2 GHz clock of the ring and the retiming flip-flops |
| load | in | CMOS | single falling edge that aligns the ring to the register |
| ck2p, ck2n | in | CML, 100 ohm across | 2 GHz clock |
| ck4p, ck4n | in | CML, 100 ohm across | 4 GHz clock |
| ck8p, ck8n | in | CML, 100 ohm across | 8 GHz clock |
| iref | in | 100 uA | reference current from the host |
| rref | in | 1 kohm to vcc | calibration reference resistor |
| padp, padn | out | CML | 16 Gb/s output, 50 ohm per side, DC-coupled to a far end terminated to a floating centre |
| reg_write, reg_address[4:0], reg_write_data[31:0] | in | CMOS, clk_word | register writes |
| reg_read_data[31:0] | out | CMOS | combinational read of reg_address |
| count_start, trial_number[7:0] | out | CMOS, clk_word | start of a counting window at the far end |
| report_valid, report_trial[7:0], report_counts[269:0] | in | CMOS, clk_word | error counts of the far end |
| pattern, training_done, short_mode, calibration_fault, training_fault | out | CMOS | status |

The CML clock inputs are terminated by 100 ohm across each pair, with a centre tap held near
vcc - 0.3 V by a high-value rppd and decoupled, so a DC-coupled clock source draws no current
from vcc. The codes (trim, pre, main, post, taps_pd) and rcal_enable, rcal_high run between the
logic and the lane inside the IP. The output common mode is vcc - 0.5 V in long mode.

Every lane result of this note is taken with the lane benches' clock drive. Each side of ck2, ck4
and ck8 is a pulse between vcc and vcc - 0.6 V with 15 ps edges (0 to 100%) behind 50 ohm, which
gives about 0.6 V peak-to-peak differential at the terminated pins. The lane was not simulated with
a smaller clock swing or slower edges, so its eyes are not known for another drive.

The pads carry ESD diodes to vcc and vss, but the IP has no clamp between vcc and vss, so the
die's supply pads must carry a vcc rail clamp. Without one a positive pad-to-vss discharge finds
no path but the CML stacks.

The supplies may come up in either order. The driver bench holds every lv device of the driver,
loads, DACs, predrivers and trim translator under 1.32 V between any two terminals in long mode,
short mode and power-up in either order, and the calibration replica and the bias cell with them
in short mode and both power-ups. These block benches hold an lv row of their own at tt, ss and ff:

- the selector bench, for its level shifter in operation and with vdd, inputs and nbias at 0 V
- the latch bench, for a latch and the 8 GHz clock buffer powered down and before the bias comes up
- the AMUX bench, for its tail and sink drains powered down and with vcc up and no bias
- the driver block bench, in mission mode, short mode and power-up

No block bench holds an lv row for the ring, the selectors, the retiming flip-flops or the mux2
stages with their clock buffers. These are covered only by the lane-wide figure, which the lane
bench reads over every lv device of the lane, in both modes and in power-ups of both orders with
ramped supplies and a host current source of 0.2 V compliance. It holds at tt and ss, and misses
at ff on edges in the ring, the selectors and the retiming flip-flops, where it is listed as
pending (see Rows not met).

## Clocks and phases

Every clock comes from one time base. The host must keep the phases of this table at the pins,
at every corner. Each clock rises at delay + n x period, the 50% point at its source (ahead of the
kit buffer on a CMOS pin).

| clock | period (ps) | delay (ps) | placed so that |
|---|---|---|---|
| clk_word | 8000 | 1000 | every rising edge coincides with a rising clk_half edge |
| clk_half | 4000 | 1000 | R loads on the rising edge, bank B on the falling edge |
| ck2c | 500 | 1550 | the edge at 1.55 ns samples load high, so phase 0 starts near 1.85 ns |
| load | single edge | 1800 | falls once, midway between the ck2c edges at 1.55 and 2.05 ns |
| ck2 | 500 | 2335 | the rising edge samples the level shifter outputs near the middle of their bits |
| ck4 | 250 | 2410 | the high half sits in the middle of the a bit of the 2 GHz outputs |
| ck8 | 125 | 2050 | both streams are captured on the falling edge, in the middle of their bits |

The margins of each retiming boundary against this table, at tt, ss and ff, are in the results
below and in the notes on clock phases. The host's skew between clk_word and clk_half is held to
0.1 ns in the flow's timing.

## Modes

| mode | main | pre, post | taps_pd | chosen when |
|---|---|---|---|---|
| long | from the preset | from the preset | 0 | short mode fails its trial |
| short | 32 (about 10 mA) | 0 | 1: pre and post AMUXes, their predrivers and latches off | the short trial is error-free at 75 mV |

A preset p = 4 i + j sets pre = 21 i and post = 21 j, with the main code from a table that keeps
the three tap currents near 20 mA (the logic notes give it). CONTROL can force the mode or a
preset once training is done. The registers select only the 16 presets and short mode, and no
register or pin sets a tap code, so pre and post move in steps of 21 codes. The presets with one
tap on give:

| preset | pre, main, post | figure | tt | ss | ff |
|---|---|---|---|---|---|
| 0 | 0, 63, 0 | de-emphasis and preshoot | 0.01 dB | 0.01 dB | 0.01 dB |
| 1 | 0, 57, 21 | de-emphasis | 1.95 dB | 1.99 dB | 1.94 dB |
| 2 | 0, 50, 42 | de-emphasis | 4.44 dB | 4.48 dB | 4.42 dB |
| 3 | 0, 44, 63 | de-emphasis | 7.75 dB | 7.71 dB | 7.76 dB |
| 4 | 21, 59, 0 | preshoot | 1.27 dB | 1.30 dB | 1.26 dB |
| 8 | 42, 55, 0 | preshoot | 2.69 dB | 2.73 dB | 2.67 dB |
| 12 | 63, 50, 0 | preshoot | 4.44 dB | 4.48 dB | 4.42 dB |

Through the registers the de-emphasis therefore steps by up to 3.35 dB and the preshoot by up to
1.75 dB (presets 2 to 3 and 8 to 12, at ff). The finer step belongs to the tap DACs: with the DAC
codes set one by one on the driver bench, where the specification's FFE row is measured, the
driver reaches 7.7 dB of de-emphasis and 4.4 dB of preshoot in steps of at most 0.32 dB. The
table's figures are points of that bench's scans (transistors, trim 30, 56 and 8 at tt, ss and ff,
in the clean-clone CI run of commit acc6225), on which the presets' main codes lie.

## Registers

Writes take effect on the clk_word edge with reg_write high. Unused bits read 0.

| address | name | access | bits |
|---|---|---|---|
| 0x00 | CONTROL | read, write | [0] restart (reads 0), [1] mission pattern (0 PRBS-7), [2] training pattern (1 PRBS-13), [3] force codes, [4] force short mode, [11:8] forced preset (reset 6) |
| 0x01 | STATUS | read | [0] training_done, [1] short_mode, [2] calibration_fault, [3] training_fault, [5:4] state (0 calibration, 1 training, 2 done), [12:8] current trial |
| 0x02 | TIMEOUTS | read | [16:0] bit t set when trial t timed out |
| 0x03 | CODES | read | [5:0] trim, [13:8] pre, [21:16] main, [29:24] post, [31] taps_pd |
| 0x04 | CHOICE | read | [3:0] chosen preset, [15:8] trial_number |
| 0x05 | WORD_CLOCKS | read | [15:0] word clocks from reset release or restart to training_done |
| 0x08 to 0x18 | SCORE_0 to SCORE_16 | read | [2:0] score of trial 0 to 16 |

## Start-up and training

1. Supplies come up in either order, with iref from the host.
2. The clocks run at the phases above, and load falls once, which aligns the ring to clk_half.
3. rst_n is released. No register access is needed from here on.
4. Calibration runs six successive-approximation steps of 64 word clocks on the replica, then
   checks the direction at codes 0 and 63 for 64 clocks each (512 clocks). A failed check sets
   trim 32 and calibration_fault, and training goes on.
5. Training runs a short-mode trial and 16 preset trials. Each trial settles for 64 clocks, asks
   the far end for 1024 word clocks of error counts at five thresholds (32 to 75 mV) and three
   sampling phases, and waits up to 128 more clocks for the report.
6. Short mode wins if its trial is error-free at 75 mV. Otherwise the preset with the highest
   score wins. If every trial times out, the lane stays at preset 6 in long mode and raises
   training_fault.

With the model's far end, which answers 5 clocks after its count, the whole sequence took 19,110
word clocks (152.9 us) at tt, ss and ff in the clean-clone CI run of commit 8eed05c, against the
specification's 25,000. It takes at most 21,201 word clocks (169.6 us) if every trial times out.
Each trial is scored one clock after its report arrives.

## Results

Unless a line says otherwise, the figures come from the clean-clone CI run of commit acc6225 (`signoff run signoff/jabrio.toml`
inside `.ci/run`), with the calibration replica in the lane, and with the clock drive given under
Pins and supplies. A figure marked transistors comes from ngspice on the lane's schematics with
estimated wire loads and the main-tap AMUX's capacitance-only extraction in all three AMUXes of
the lane. Only the AMUX is drawn. `signoff`'s own tables call every lane row "met on the
schematic", because the lane's other cells are schematics, so the lane bench checks its netlist
itself and prints `amux_extracted = 1`. Corners: tt (vcc 2.5 V, vdd 1.2 V, 27 C), ss (2.375 V,
1.14 V, 105 C, wcs passives and HBTs), ff (2.625 V, 1.26 V, 0 C, bcs).

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| bit errors, long and short channel, trained codes | transistors | 0, 0 | 0, 0 | 0, 0 | 0 |
| bits compared, long and short channel | transistors | 132, 143 | 132, 143 | 132, 143 | at least 127 |
| bit errors at the fixed preset, long and short channel | transistors | 0, 0 | | | 0 at tt |
| long-channel eye height and width, trained preset | transistors | 152.65 mV, 0.760 UI | 121.21 mV, 0.731 UI | 180.54 mV, 0.774 UI | 50 mV and 0.45 UI at ss |
| short-channel eye height, short mode | transistors | 320.84 mV | 294.30 mV | 336.20 mV | at least 120 mV |
| model against transistors, long-channel eye height | model and transistors | 3.43% | 0.48% | 8.85% | at most 20% |
| trim code from the logic's calibration | transistors (replica table) and logic | 30 | 56 | 8 | |
| output resistance, odd mode, long mode, worst data state | transistors | 50.89 ohm | 50.67 ohm | 51.15 ohm | 45 to 55 ohm |
| output resistance, short mode | transistors | 50.57 ohm | 50.26 ohm | 50.84 ohm | 45 to 55 ohm |
| return loss, 10 MHz to 8 GHz, with pads, long and short mode | transistors | 10.41, 10.79 dB | 10.23, 10.87 dB | 10.29, 10.56 dB | at least 8 dB |
| de-emphasis range and largest step, DAC codes set on the driver bench | transistors | 7.75, 0.32 dB | 7.71, 0.31 dB | 7.76, 0.32 dB | 6 dB, 1 dB |
| preshoot range and largest step, DAC codes set on the driver bench | transistors | 4.44, 0.16 dB | 4.48, 0.16 dB | 4.42, 0.16 dB | 3.5 dB, 1 dB |
| highest lv device voltage, driver bench (long, short mode, power-up) | transistors | 1.200 V | 1.147 V | 1.261 V | at most 1.32 V |
| highest lv device voltage, whole lane (both modes, power-up in both orders) | transistors | 1.295 V | 1.290 V | **1.351 V** | at most 1.32 V |
| energy per bit, long and short mode | transistors | 12.21, 8.97 pJ/bit | | | 24 and 14 pJ/bit at tt |
| training choice, long and short channel | model with the logic | preset 3, short mode | preset 3, short mode | preset 3, short mode | |
| calibration and training | model with the logic | 19,110 word clocks | 19,110 | 19,110 | at most 25,000 |
| errors after training, at least 1,048,697 bits a channel | model with the logic | 0 | 0 | 0 | 0 |
| long-channel error-rate estimate (log10) | model | -585 | -504 | -711 | at most -12 (stretch) |
| CMOS to 2 GHz margin, early and late | transistors | at least 150, 150 ps | at least 150, 150 ps | at least 150, 150 ps | 100 ps |
| retiming capture margin, early and late | transistors | at least 150, 150 ps | **53.9**, at least 150 ps | at least 150, **5.8** ps | 100 ps |
| 2 to 4 GHz margin, early and late | transistors | 102.1, 82.1 ps | 81.5, 81.5 ps | 102.6, 62.6 ps | 50 ps |
| 4 to 8 GHz latch margin, early and late | transistors | 51.1, at least 60 ps | 50.7, at least 60 ps | at least 60, 51.3 ps | 25 ps |
| AMUX select margin, early and late | transistors | at least 30, 30 ps | at least 30, 30 ps | at least 30, 30 ps | 12.5 ps |
| output resistance over 6 mismatch samples, long and short mode | transistors | 50.58 to 51.97, 50.27 to 51.66 ohm | | | 45 to 55 ohm |
| rcal comparator offset over 6 mismatch samples | transistors | 0.08 to 2.41 mV | | | at most 3 mV |

Between the CI runs of commits 53e1c46 and 8eed05c, whose lanes differ only in two bleeds of the
bias cell, the eye heights moved by up to 7% at the same codes (short channel at tt, 299.63
against 320.85 mV), and at tt the short channel's data run needed four starts in the first and
the long channel's two in the second. The cause was not looked into, so an eye height here carries about that spread.
The calibration replica, off through the data run, moved the long-channel eye at ss from 126.98
mV (CI run of 8eed05c) to 121.21 mV at the same codes, and every other eye by under 1%.

The bit counts are those of one transistor run of 12.5 ns of data a channel (PRBS-7), and prove
no low error rate. The model checks at least 1,048,697 bits a channel. Its error-rate figure is
an estimate that assumes 0.01 UI rms random jitter and 1 mV rms noise at the far end, and leaves
out every mechanism the model does not carry.

### Energy per bit at tt

From the tt lane run of the same CI run (transistors, extracted AMUX, mean over one frame).

| block group | long mode (pJ/bit) | short mode (pJ/bit) |
|---|---|---|
| serialiser (CMOS, level shifters, 2 GHz latches, 2 and 4 GHz stages and their clocks) | 4.46 | 4.47 |
| driver, loads and pads, with the tap currents | 3.06 | 1.62 |
| latches and AMUXes | 2.72 | 1.51 |
| predrivers | 1.44 | 0.84 |
| 8 GHz clock buffer | 0.45 | 0.45 |
| bias cell, trim translator and calibration replica, tap DACs | 0.02 | 0.02 |
| register (96 flip-flops and their clkh buffers) | 0.06 | 0.06 |
| whole lane | 12.21 | 8.97 |

The lane draws 76.6 mA from vcc and 3.2 mA from vdd, the register's 0.84 mA included, in long
mode at tt. The rest of the logic is not counted.

### Logic

The logic goes through the kit's stock OpenROAD flow, and the routed block is timed at the slow
(1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty with a 5% early and late derate and the
flow's OpenRCX parasitics (the `flow` bench of the same CI run). The register's output delays come
from the selectors' sampling window, per bank, counted from the clk_half pin (the note on the
logic flow gives the derivation).

| figure | slow | fast |
|---|---|---|
| worst setup slack | 0.061 ns | 0.601 ns |
| worst hold slack | 0.111 ns | 0.072 ns |
| setup slack, R (lane_data[31:0]) and bank B (lane_data[63:32]) | 0.085, 0.061 ns | 0.616, 0.601 ns |
| hold slack, R and bank B | 2.073, 2.110 ns | 1.613, 1.632 ns |

The routed block has no route violation, 6,136 cells (691 of them flip-flops) on a core of
207,059 um2. Bank B's outputs set the worst setup slack at both corners.

### Drawn AMUX

`signoff run signoff/amux.toml` finds no DRC violation and an LVS match (30 devices, 13 ports) on
the main-tap AMUX, 5297 um2, with 207.7 fF of extracted wiring. Its eye into the main-tap
predriver is 525.38, 496.97 and 550.48 mV at tt, ss and ff against 300 mV (extracted layout, the clean-clone CI run of commit 8eed05c).

## Plots

![Channel loss](plots/channel_loss.png)

The two channels' loss, from the channels' own RLGC models.

![Far-end eyes at tt](plots/lane_eyes.png)

Far-end eyes of the tt lane run on both channels at the trained codes (transistors with the
extracted AMUX, a single-bench run on the tree of commit acc6225 whose figures equal those of its
clean-clone CI run), over exactly the bits that each channel compares.

![Training at tt](plots/training_trace.png)

Calibration codes and the model eye and score of every trial at tt (model).

![Long channel estimate against phase at tt](plots/bathtub.png)

The model's error-rate estimate on the long channel against sampling phase at tt (model, with the
jitter and noise above).

![Phase scans](plots/margin_scan.png)

The phase scans of each retiming boundary at tt, ss and ff (transistors).

![AMUX layout](plots/amux_layout.png)

The main-tap AMUX with its 8 GHz clock stage.

![Routed logic](plots/flow_layout.png)

The routed logic, Metal1 to Metal5 and the power grid.

## What was not simulated

- No long error-rate run was made on transistors. Each transistor lane run compares 132 bits on
  the long channel and 143 on the short one.
- ngspice's devices are silent in a transient, so no transistor run carries noise. Noise and
  jitter enter only the model's estimate.
- Only the main-tap AMUX is drawn and extracted (capacitance only). Every other block is its
  schematic with estimated wire loads. The logic is placed and routed, and its timing comes from
  the flow's parasitics and the kit's Liberty corners, not from a transistor run.
- No mismatch run was made of the lane. The driver and rcal benches run six fixed-seed mismatch
  samples at tt.
- The crossed corners (ss with cold or fast passives, ff with slow passives, ff hot at low vdd)
  are run by hand on the block benches only (`make crossed`).
- A second lane on the same clock spine, and crosstalk between lanes, are not covered.

## Rows not met

These stay open at a release, each listed with its figure in `signoff/pending`:

- The retiming capture misses its 100 ps on the early side at ss (53.9 ps) and the late side at ff
  (5.8 ps). The select path from ck2c through the ring and the selectors moves by about 320 ps
  from ff to ss on a 500 ps bit, more than a fixed capture edge can absorb. Three recorded
  attempts (flip-flop variants, a wider master pass gate, a capture clock that follows the select
  path) and their analysis show it out of reach with today's select path (the note on the
  retiming capture). The lane still carries PRBS-7 error-free at every corner at the table phase.
- The lane-wide lv stress reads 1.3513 V at ff against 1.32 V, in the data runs of both modes.
  The power-ups read at most 1.2662 V there, and the whole figure holds at tt (1.2945 V) and ss
  (1.2897 V). At ff, 250 terminal pairs of the ring, the selectors and the retiming flip-flops
  pass 1.32 V for 20 to 40 ps on edges, their nodes kicked 60 to 90 mV past a rail through their
  drivers' gate-drain capacitance. Three recorded attempts (a shorter retiming keeper, which is
  kept, other ring keepers, slower selector inputs) and their analysis show it out of reach with
  today's serialiser, whose edges are those that the ss timing needs. The kit's own flip-flop
  reads 1.48 V in the same selector bench at ff (the design note on the lane-wide lv stress).
- The lane bench neither holds the data run's operating point to the power-up state nor checks
  the bias lines' drift through the window. A start with the CML chain balanced moved the main
  DAC current by 4.65% on the short channel at tt in hand runs outside CI on the tree of 7a4342f (`lane_bias_drift`).
- The trained launch of the ring (`ring_delay` and the logic's sweep) is not built
  (`trained_launch`).
- A lane run costs more CPU than our own budget of 10 minutes a channel on all eight channels
  (611 to 1,174 CPU s), the most after a first start whose operating point fails.

Our own goals are not met either: 12.21 and 8.97 pJ/bit at tt against 11 and 7.5 pJ/bit, and a
long-channel eye of 121.21 mV at ss against 140 mV. The specification's own energy and eye rows
hold.

## Standards

The channels are the project's own RLGC models, and no compliance with any standard is claimed.
