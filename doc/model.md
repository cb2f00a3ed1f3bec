# Link model

The model (`build/bin/model`, sources in `model/`) simulates the lane bit by bit in the form of its equations. The serial bits come from the Verilated `jabrio_logic`, the far-end voltage is a sum of pulse responses weighted by the tap DAC currents, and the far end slices it into the logic's own PRBS checkers (`model/farend.sv`), whose counts go back to the logic for its preset search. Every block figure comes from a CHAR file that `benches/characterise.sh` writes at the corner from block runs on the schematic, and the channel enters as its own linear response, the same at every corner.

## Far-end pulses

The CHAR file gives, for each tap (pre, main, post) and slot (even, odd), the differential pulse into 50 ohm per side, V50(t), in mV per mA of the tap's DAC current. Time zero is the ck8 rising edge that selects the even bit, for both slots. The driver is taken as a Norton source behind its odd-mode output impedance Zout, so in the channel

    Vfar(f) = V50(f) * (Zout || Zin) / (Zout || 50) * H(f)

where Zin is the channel's odd-mode input impedance per side with the far end attached, and H the far-end over near-end differential voltage. Both come from `channels/long_response.tsv` and `channels/short_response.tsv`, which `channels/make_channels.py` writes from each channel's own ABCD model, with the far end (50 ohm per side to a decoupled centre, 200 fF per side) as the load. The tables run from 0 to 100 GHz in steps of 1/(16384 x 1 ps), the bins of the model's FFT, and the transfer is zero above 100 GHz.

Zout comes from the CHAR file's [zout] rows (10 MHz to 40 GHz, pads included) and is interpolated linearly in admittance. Below the first row it runs linearly from the first row's conductance at 0 Hz. Above the last row it is extended as a conductance in parallel with a capacitance, fitted by least squares to the rows from half the top frequency upwards, where the pads dominate.

Each far-end pulse is kept from where the part left out at its start falls below 2e-4 of the main peak, summed over UI-spaced samples, to where the same holds for its tail. Both are taken on the pulses times the currents they carry at the present codes.

## Pulse sets

`benches/characterise.sh` measures the pulses at three sets of tap codes, listed in the CHAR file's [pulse_codes] rows and held in [pulse], [pulse_1] and [pulse_2]:

| set | pre | main | post | preset |
|---|---|---|---|---|
| 0 | 21 | 46 | 42 | 6, the default |
| 1 | 63 | 32 | 63 | 15 |
| 2 | 0 | 63 | 0 | 0 |

Each tap is then measured at its top code and at two others, with about 20 mA in all in every run, as in every preset. At the present codes the model takes each tap's absolute pulse (mV per mA times the tap's DAC current) and interpolates it linearly in that tap's own current between the two nearest measured currents, and beyond the end pair along it. A tap that gives less per mA near its top code, or that passes its predriver's edges at code 0, is followed in this way. A CHAR file with [pulse] alone is used per mA at every code.

## Bits and taps

Serial bit j leaves in slot j mod 2 of the ck8 cycle that starts at 2T floor(j/2), T = 62.5 ps. The main tap of slot j carries bit j, the pre tap bit j + 1 and the post tap bit j - 1, and the pre and post pulses carry their own negative sign. Bit n is sampled at nT + delay:

    v(n) = sum over slots j and taps k of  I_k(j) * (b_k(j) - 1/2) * q_k,(j mod 2)((n - j + (j mod 2)) T + delay)

with b_main(j) = d(j), b_pre(j) = d(j + 1), b_post(j) = d(j - 1), I_k(j) the DAC current of tap k at the codes applied when slot j left, and q the far-end pulse. The factor b - 1/2 takes the all-zeros level as minus half the sum of all pulses, which holds for a driver whose two data states are symmetric. Currents come from the CHAR file's [dac] rows at the code, and the pulses q are those of the pulse sets at the codes applied. Within a trial the codes are fixed, so one set of pulses serves the whole trial. With taps_pd set, the pre and post currents are zero.

## Far end

Each word clock the harness raises clk_word and clk_half together, drops clk_half, raises and drops it again, and reads lane_data after each fall of clk_half, when bank B holds its copy: 128 serial bits a word clock, position k of a frame leaving k-th. The far end's count_start, trial_number and pattern are the logic's outputs before the edge, and the logic's report inputs are the far end's outputs before the edge, so the two exchange registered signals only.

- The far end places three samplers 0.225 UI apart. The centre one sits where the smallest of the three eyes over the 127-bit PRBS-7 sequence is largest, at the present codes, and it moves whenever the codes change, so within the 64 settling clocks of a trial (see `doc/notes/model-sampler-placement.md`).
- Every sample gets 1 mV rms of Gaussian noise, one draw for each bit and sampler, shared by the sampler's ten slicers. The generator (xorshift and Box-Muller) is seeded by `--seed`, default 1, so a run repeats exactly.
- Each sample is sliced at plus and minus 32, 40, 48, 56 and 75 mV. The 30 streams, 128 bits a word clock, feed 30 `prbs_checker` in `model/farend.sv`, and the plus and minus counts of each threshold and phase are summed into report_counts.
- After count_start the far end clears its checkers, enables them for one word that loads their state and 1024 counted words, and raises report_valid two clocks later. The logic takes the report 1029 word clocks after it raised count_start, 5 after the 1024 counting clocks, and scores it one clock later, so training takes 512 + 17 x 1094 = 19,110 word clocks.
- The far end is told the pattern by the logic's pattern output.

## Check run and error rate

Four word clocks after training_done the model reads the logic's registers, and the codes are then the mission codes. The check run slices the centre sampler's noisy sample at zero and compares it bit by bit with the bits sent, for at least 1,048,576 bits of the mission pattern (PRBS-7).

The error rate is an estimate over the 127-bit PRBS-7 sequence at the centre sampler of the long channel, with 1 mV rms Gaussian noise and 0.01 UI (0.625 ps) rms Gaussian random jitter. Each bit's sample v(n), with its own slope v'(n) from samples 0.5 ps either side, has an error probability of Q(m(n) / s(n)), where m(n) is the sample's distance from zero on its correct side and s(n)^2 = (1 mV)^2 + (v'(n) x 0.625 ps)^2. The estimate is the mean over the sequence. It leaves out jitter beyond first order in the slope, crosstalk and any deterministic jitter that the pulses do not carry.

The model eye is measured as the lane bench measures the transistor lane's: over the 127-bit PRBS-7 sequence, the lowest one less the highest zero at each delay on a grid of UI/64, the highest of those within a UI of the main pulse's peak, and the open width around it (`open_width` in `src/link.cpp`).

The lane's data run is no periodic sequence. It starts from the register's all-zeros state, so its first one follows about 45 UI of zeros, and at every corner that bit sets the lane's eye. With `--sequence` the model takes the same eye over the bits the lane sent (its `serial.txt`), sent once with zeros in every slot before the first bit, and `--count` names the bits compared. A sample that still needs a later bit than the file holds fails. `measure trained --long-model-sequence FILE` then sets that figure against the lane's eye in place of the periodic one, and fails unless both cover the same number of bits. The note on the model eye against the lane at ss gives the figures.

## Commands

| command | prints |
|---|---|
| `model calibrate --rcal FILE [--comparator MODE] [--trace FILE]` | trim, calibration_fault, calibration_clocks |
| `model train --char FILE --channel long\|short [--bits N] [--seed N] [options]` | train_word_clocks, trim, calibration_fault, training_fault, short_mode, preset (-1 in short mode), pre_code, main_code, post_code, taps_pd, eye_mv, eye_ui, delay_ps, errors, bits, ber_log10, cpu_s and others |
| `model eye --char FILE --channel long\|short --pre N --main N --post N [--taps-pd 0\|1]` | eye_mv, eye_ui, eye_delay_ps, margin_mv, ber_log10 at fixed codes, without the logic |
| `model eye ... --sequence FILE --count N` | the same, and sequence_eye_mv, sequence_eye_ui, sequence_eye_delay_ps and sequence_bits over the first N bits of FILE sent once after zeros |

`calibrate` reads the comparator output against trim code from the [rcal] section of FILE, which may be a CHAR file or a file holding only that section, and runs the logic from reset until rcal_enable falls. `train` fails if the logic calibrates to another trim than the one at which the CHAR file was measured, unless the comparator is overridden. `--bits 0` leaves out the check run.

The logic bench uses these options of `train` to build its cases.

| option | effect |
|---|---|
| `--comparator normal\|stuck-high\|stuck-low\|inverted` | rcal_high from the table, held at 1 or 0, or inverted |
| `--rcal FILE` | comparator table from FILE in place of the CHAR file's |
| `--far-end normal\|silent\|late:N` | the far end never reports, or every report reaches the logic N word clocks late |
| `--gain X` | far-end voltage scaled by X before the noise |
| `--report FILE` | the logic's final state read through its registers (mode, preset, codes, trim, flags, time-out bits, the 17 scores), and the model eye and the smallest eye of the three samplers for each trial in order |
| `--trace FILE`, `--bathtub FILE` | the calibration codes and trials, and the estimate against sampling phase, for the plots |
| `--responses DIR` | folder of the channel response tables, `channels` by default, from the working folder |

## Results at tt

The figures below come from one run of the model bench (`benches/model.sh`) at tt under `signoff sim`, made before each trial was scored a clock after its report (so it counts 19,093 word clocks of training, where today's logic takes 19,110; the note on the far-end report path): the block runs of `benches/characterise.sh` on the schematic with estimated wire loads, then the model on both channels with seed 1. They are model figures, not transistor figures, and none comes from an extracted layout. The error rate is an estimate that assumes 1 mV rms noise and 0.01 UI rms random jitter.

| figure | long channel | short channel |
|---|---|---|
| trim code (calibration fault) | 30 (0) | 30 (0) |
| mode, preset | long, preset 3 | short |
| pre, main, post codes | 0, 44, 63 | 0, 32, 0, taps off |
| score of the chosen trial | 1 (error-free at 32 mV) | 5 (error-free at 75 mV) |
| model eye, 127-bit PRBS-7 | 167.9 mV, 0.80 UI | 319.3 mV, 0.89 UI |
| word clocks from reset release to training_done | 19,093 | 19,093 |
| errors in the check run | 0 in 1,048,697 bits | 0 in 1,048,698 bits |
| log10 of the estimated error rate | -582.6 | -3266.8 |
| CPU time of the model run | 7.2 s | 5.8 s |

The block runs took 544 CPU seconds, the three pulse runs side by side, and the whole bench 3.6 minutes of wall time. On the long channel the estimate stays below 1e-12 from 0.33 UI before the centre sampler to 0.31 UI after it. The long channel's scores are limited by PRBS-13, which the logic sends while it trains: at preset 3 the smallest eye of the three samplers is 103 mV over PRBS-7 but 79 mV over PRBS-13, so the trial is error-free at 32 mV and not at 40 mV. Presets 3 and 7 both scored 1, and preset 3 had the smaller sum of counts.

The same bench at ss (vcc 2.375 V, 105 C) calibrated to trim 56, trained the long channel to preset 3 with a 143.1 mV, 0.78 UI model eye and an estimate of 10^-544.5, and chose short mode on the short channel with a 302.6 mV, 0.89 UI eye. At ff (trim 8) it gave preset 3 with 184.2 mV and 0.80 UI (10^-653.1) and short mode with 334.1 mV and 0.89 UI. At both corners the check run counted no errors in at least 1,048,697 bits a channel, training took 19,093 word clocks, and the block runs took 704 and 586 CPU seconds.

## Against the fixed-preset lane

`model eye` on the tt CHAR file above, at the fixed preset of the `lane_fixed` bench (pre 32, main 44, post 42), gives 139.0 mV and 0.69 UI on the long channel and 339.4 mV and 0.87 UI on the short one. The `lane_fixed` run of the clean-clone CI run at commit c6432d1 measured 131.6 mV and 0.67 UI, and 366.8 mV and 0.87 UI, on transistors. That comparison is not the agreement row: the lane run is at trim 32 where the CHAR file is at trim 30, and its eye is taken from the start of the data run, which the model's periodic PRBS-7 eye does not see.

The agreement row itself, and what the block runs needed for it (the latches and clock buffer in front of the AMUXes, and pulses at more than one set of codes), are in `doc/notes/model-latch-front.md`.

![Training at tt](plots/training_trace.png)

`doc/plots/training_trace.png` shows the calibration codes of the long-channel run and, for every trial of both channels, the model eye and the smallest eye of the three samplers over PRBS-13, with the trial's score. `doc/plots/bathtub.png` shows the long channel's estimate against the sampling phase. Both are drawn by `tools/plot_training.py` and `tools/plot_bathtub.py` (`make plots`) from the run's trace tables, kept in `doc/plots/model_tt_*.tsv`.

![Long channel estimate against phase at tt](plots/bathtub.png)

## Tests

`tests/unit/test_model_link.cpp` checks the CHAR reader (and its rejection of a garbled number, a missing [pulse], a short [rcal], a broken time grid, a pulse set without [pulse_codes], a code of 64 and a missing file), the pulse sets (each tap exact at its measured currents with the sets in both orders, halfway and beyond the end pair in its own current only, one set per mA at any current), the far-end transfer (identity when matched, 4/3 for 50 ohm into 100 ohm, the sign of a 100 ps delay), the Zout fit above its table, hand-computed eyes and samples that tell the pre tap from the post tap, the streaming sampler against the periodic sum (also after later delays widen its reach), the sampler placement on pulses skewed both ways, a sequence sent once (a lone one with hand-computed neighbours, the zeros before its first bit, agreement with the periodic sum where that does not wrap, and the failures for missing later bits or no compared bits), the PRBS-13 sequence, and the error-rate estimate on a flat-topped pulse. `tests/model/check_model.py` compares the response tables with ngspice AC runs of the channel and far end (and the pad-free table with the channel tests' own transient pulse), rejects a doubled, inverted, swapped, garbled or missing table, and runs the model on the synthetic CHAR file: calibration, `model eye` against the eye that training prints at the same codes, the second pulse set of `tests/cases/model-pulse-sets.char` against the synthetic file at half the main current, training in 19,110 word clocks, a silent far end (21,201 clocks, default preset, training_fault), short mode refused at a 134 mV eye, and an error count on a 2.9 mV eye that agrees with the estimate within 15 %.
