# lane_fixed bench

The lane_fixed bench runs the whole transistor lane on both channels at one fixed long-mode preset (pre 32, main 44, post 42, trim 32, pd low) and compares the far-end bits with those sent. It is a signoff command bench, `benches/lane_fixed.sh`, run from the project root. It builds nothing, so `make` must have put `stimulus` and `measure` in `build/bin` first.

## Stimulus

`build/bin/stimulus` writes the bench side of both decks from two tables:

- `lane/bit_order.tsv` maps each word bit to its serial position. Word bit k of frame f carries serial bit 64 f + serial(k) of a continuous PRBS-7 (x^7 + x^6 + 1, state 0x7f). The same file drives the netlist generator of the lane, so neither side assumes serial = word_bit.
- `benches/lane_clocks.tsv` gives each clock's period and delay. Every clock rises at delay + n period, taken as the 50% point at the source. The `load` row has period 0 and is a single falling edge.

| pin | source | path into the lane |
|---|---|---|
| d0 to d63 | PWL, 0 to vdd, 30 ps edges, changes 1 ns before each rising clkh edge | sg13g2_buf_2 on vddb |
| clkh, ck2c | PULSE, 0 to vdd, 30 ps edges | sg13g2_buf_4 on vddb |
| load | PWL, high from 0, one falling edge | sg13g2_buf_2 on vddb |
| ck2, ck4, ck8 (p and n) | PULSE between vcc and vcc - 0.6 V, 15 ps edges, complementary | 50 ohm per side, 100 ohm termination in the lane |
| pre, main, post, pd | static code | one sg13g2_tiehi and one sg13g2_tielo on vddb, 10 ohm to each pin |
| trim0 to trim5 | static, vcc - 1.2 V for a leg that is on, vcc for one that is off | 1 kohm per pin |
| iref | 100 uA host current from a separate vcc-level host supply | direct |

The clkh row puts rising edges at 1.0 + 4 k ns and the data row changes the word at 4 k - 1 ns, so frame 0's word is the initial value. The ck2c edges are advanced 100 ps from the phase boundaries at 2.0 + 0.5 m ns to cover the buffer and the ring, and load falls in the middle of the ck2c period that starts phase 0. The ck2, ck4 and ck8 delays are first guesses, a quarter period after the phase boundary, and are to be tuned on the transistor lane.

The bench buffers and tie cells sit on their own supply (vddb), so the sources vvcc and vvdd carry the lane alone. The far end is `channels/farend.sp` behind `channels/long.sp` or `channels/short.sp`, and the measured signal is v(farp) - v(farn).

## Runs

The two channels (long/ and short/ under $SIGNOFF_DIR) run side by side and differ only in the channel. Each folder gets its own `.spiceinit` with `set num_threads=1` and the kit's OSDI models, and holds two decks that include $SIGNOFF_HEADER, $SIGNOFF_NETLIST, `lane/serialiser.sp`, `lane/lane.sp`, the kit standard cells, the channel and the far end.

- `powerup.sp` holds every source at its level at time zero, keeps vdd up and ramps vcc over 20 ns, and runs 1.2 us with `uic` until the bias has started. It writes its final node voltages with `wrnodev` (see `lane-operating-point.md`).
- `deck.sp` takes those voltages as `.nodeset` lines, finds its operating point and runs 12.5 ns of data (frames 0 and 1 and the pipeline and channel delay) with a 2 ps maximum step. It writes the far-end voltage and both supplies (voltage and current) on a 1 ps grid with `linearize` and `wrdata`, and in `groups.txt` the same supplies with the current of each block group of the lane, read from the lane's 0 V sources `vm_vcc_<group>` and `vm_vdd_<group>`.

Each run's CPU time is the children's time from the `times` builtin of the subshell that ran both decks.

The bench exits non-zero if either ngspice exits non-zero or logs an error, if the power-up leaves no node voltages, if a record ends before the stop time, or if any measurement fails. Figures are printed only after every step has succeeded.

## Measurement

`build/bin/measure eye` scans the sampling delay from 0 to 121 UI in steps of 1/64 UI. At each delay it samples every sent bit from frame 0 on (`--skip 0`, because the register holds frame 0 from the first rising clk_half edge) whose sample falls at least 125 ps before the end of the record, slices at 0 V with padp high for a one, and counts errors. Polarity is fixed, and a swapped pair or a reversed frame shows as errors because the bits are compared in serial order.

- The latency is the earliest delay with the lowest error rate. The search stops below 127 UI because PRBS-7 repeats after 127 bits, and a longer search can find a clean alias that skips a bad frame. The tool refuses a search that reaches the sequence's own repeat.
- The best phase is the delay with the fewest errors within half a UI before that point and one UI after it, and the highest eye among those.
- The eye height is the lowest one minus the highest zero at the best phase. The width is the span of delays around the best phase where the height stays positive, with both crossings interpolated between phases.

`build/bin/measure energy` averages vcc I(vcc) + vdd I(vdd) of the lane over the whole frames that start at 6 ns (the start of frame 1) and end before the stop time, which is frame 1 alone in a 12.5 ns run, and divides by 16 Gb/s. Each supply must draw power on its own, which catches a sign error and a lane left unpowered.

`build/bin/measure supply` reads `groups.txt` of each channel and averages every group's current over the same frames. A group's energy per bit is the mean of V I over both of its supplies divided by 16 Gb/s. The groups on each supply must add up to the bench source's current within 0.1% of it, or the measurement fails. A block wired to the lane's own supply net, or a group column left out, shows there.

## Figures

| figure | meaning |
|---|---|
| long_errors, short_errors | errors at the best phase on each channel |
| bits | compared bits, the smaller count of the two channels |
| long_eye_mv, short_eye_mv | eye height at the best phase, mV |
| long_eye_ui, short_eye_ui | eye width, UI |
| energy_pj | energy per bit of the lane in long mode, from the long-channel run, pJ |
| long_cpu_s, short_cpu_s | CPU seconds of each ngspice run |
| long_supply_vcc_GROUP_ma, long_supply_vdd_GROUP_ma | mean current of a block group from vcc or vdd, mA, and the same with short_ |
| long_energy_GROUP_pj | energy per bit of a block group, both supplies, pJ |
| long_supply_vcc_total_ma, long_supply_vdd_total_ma, long_energy_total_pj | the same from the bench sources |
| long_supply_vcc_residual_ua, long_supply_vdd_residual_ua | bench source less the sum of its groups, uA |

## Development runs

Three environment variables serve development and tests, and sign-off sets none of them:

- `LANE_NETLIST` replaces `lane/serialiser.sp` and `lane/lane.sp` with another file, such as the behavioural stand-in `tests/standin/lane.sp`.
- `CHANNELS` points at another folder holding `long.sp` and `short.sp`, such as the lumped stand-ins in `tests/standin/`.
- `LANE_STOP` shortens the run.

The stand-in is generated by `build/bin/standin` from the bit order table. It captures d0 to d63 on clkh in XSPICE flip-flops, copies bank B on the falling edge, and steers 20 mA between the pads from main, pre and post streams with tap currents read from its code pins. Its serial windows are fixed at phase 0 = 2.0 ns plus 250 ps. It has the lane's supply group sources, with its loads in the driver group and its vdd load in the serialiser group. The generator has no fault switch of its own: the bit-order fault for the tests is a patch, `tests/cases/standin-swap.patch`, that swaps word bits 5 and 6 in a copy of its source.

## Results on the stand-in (tt)

| run | long_errors | short_errors | bits | long_eye_mv | long_eye_ui | short_eye_mv | short_eye_ui | energy_pj | long_cpu_s | short_cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| stand-in, project channels (long one of 251 sections) | 0 | 0 | 329 | 138.16 | 0.704 | 349.75 | 0.894 | 3.200 | 149 | 139 |
| stand-in with word bits 5 and 6 swapped, project channels | 6 | 6 | 329 | -90.83 | 0 | -204.14 | 0 | 3.200 | 137 | 122 |
| stand-in, lumped channels | 0 | 0 | 343 | 284.47 | 0.886 | 364.39 | 0.877 | 3.200 | 154 | 154 |

These stand-in runs lasted 28 ns, before the bench was cut to 12.5 ns. The stand-in draws exactly 20 mA from vcc and 1 mA from vdd, so 3.200 pJ is the expected energy. The swapped stand-in errs in the three compared frames where word bits 5 and 6 differ. These runs check the bench and the measurement only. The transistor lane figures are in the README.

`tests/standin/check_standin.py` repeats the clean and swapped cases on the lumped channels with a 14 ns run, checks the energy, and checks that the bench fails with no figures when the lane cannot be simulated. For the swapped case it applies the patch to a copy of `src/` in its scratch folder and builds the generator there. One run of the test cost about 67 CPU s during the work that led to commit 36b6440.
