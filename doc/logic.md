# Lane logic

The lane logic is synthesisable SystemVerilog in `rtl/`, one module a file, with `jabrio_logic` on top. Everything runs on clk_word (125 MHz) except the 2:1 stage, which runs on clk_half (250 MHz). Every flip-flop has an asynchronous active-low reset, no state is set by an initial block, and the design has no latch. After reset release the logic calibrates the load trim, trains the lane and then sends the mission pattern, with no register access needed.

| module | clock | function |
|---|---|---|
| `jabrio_logic` | both | top, pattern select |
| `prbs_generator` | clk_word | PRBS-7 and PRBS-13, 128 bits a clock |
| `half_rate_stage` | clk_word, clk_half | 128-bit word to the 64-bit frame (R and bank B) |
| `impedance_calibration` | clk_word | SAR search of the trim code and the direction check |
| `synchroniser` | clk_word | two flip-flops on rcal_high |
| `training_sequencer` | clk_word | trials, report capture, time-outs, scoring, choice |
| `trial_score` | none | score and error sum of one report |
| `register_block` | clk_word | control and status registers |
| `prbs_checker` | clk_word | error counter, used by the model's far end |

## Data path

The generator keeps the last word in its output register. Each bit of the next word is the parity of the last 13 bits sent under a mask worked out at elaboration, so no output bit waits on a chain of XOR gates. PRBS-7 is x^7 + x^6 + 1 and PRBS-13 is x^13 + x^12 + x^2 + x + 1, data[0] is the first bit in time, and reset loads all ones. A history with no one in it (possible when the pattern changes from PRBS-13 to PRBS-7) restarts from all ones, so the generator cannot lock up.

The 2:1 stage takes the word into R (64 flip-flops on the rising clk_half edge) in two halves, word[63:0] first. A clk_word toggle flip-flop and its copy on clk_half tell the two clk_half edges of a word apart: on the edge halfway through the word they differ and the low half is taken, on the edge that coincides with the next clk_word edge they agree and the high half is taken. Bank B (32 flip-flops on the falling clk_half edge) copies R[63:32]. The output frame is lane_data = {bank B, R[31:0]}, with lane_data[k] leaving in serial position k. The path from the word register to R has half a clk_word period.

## Calibration

Calibration takes 512 word clocks and starts on the first clock after reset release. rcal_enable is a flip-flop that is low in reset, rises at the end of the first of those clocks and falls at the end of the last, so the replica is on only during calibration and has 62 clocks to settle before the first read.

- Six successive-approximation steps of 64 clocks set the trim bits MSB first. A bit is kept when the synchronised rcal_high, read on the last clock of its step, is 1 (the load reads above the reference and needs more legs on).
- Code 0 is then applied for 64 clocks and must read rcal_high = 1, and code 63 for 64 clocks and must read 0.
- If either read is wrong, trim is set to 32 and calibration_fault is raised, and training goes on.

The check asks for direction and not only for opposite results, so a reversed comparator is flagged as well as a stuck one or an open reference.

## Training

Training runs 17 trials. Trial 0 is short mode (main 32, pre 0, post 0, taps_pd = 1). Trials 1 to 16 are presets 0 to 15 with taps_pd = 0, where preset p = 4 i + j has pre = 21 i, post = 21 j and main from the table below.

| pre \ post | 0 | 21 | 42 | 63 |
|---|---|---|---|---|
| 0 | 63 | 57 | 50 | 44 |
| 21 | 59 | 53 | 46 | 40 |
| 42 | 55 | 48 | 42 | 36 |
| 63 | 50 | 44 | 38 | 32 |

Each trial follows the same clock plan, counted from its first clock.

| trial clock | action |
|---|---|
| 0 | codes applied, trial_number incremented, report valid cleared |
| 0 to 63 | settling |
| 64 | count_start high for one clock, first of 1024 counting clocks |
| 64 to 1215 | a report with report_trial equal to trial_number is captured |
| 1088 to 1215 | report window: the trial is scored and ends in the clock after the one in which its report arrives (clock 1089 if it came earlier) |
| 1216 | last trial clock when no report has come: the trial times out |

The trial is scored from the captured counts, one clock after the report. Scoring the report in the clock in which it arrives put the report's input path, the sum of its 15 counts and the comparison with the best preset in one word clock, which missed setup by 1.74 ns at the slow corner in the flow (the design note on the report path).

trial_number is an 8-bit counter that is not cleared by a restart, so a number is not reused within 256 trials. A report carrying another number is dropped, which is what keeps a late answer from being credited to a later trial. A trial that times out sets its bit in TIMEOUTS and is scored as all errors (every count at 2^18 - 1).

The score of a trial is the number of thresholds, counted from 32 mV upwards, that are error-free at all three phases, so a score of 5 means error-free up to 75 mV. After the last trial:

- short mode is chosen if trial 0 scored 5;
- otherwise the preset with the highest score wins, then the one with the smaller sum of its 15 counts, then the lower index;
- if every preset trial timed out and short mode did not pass, the lane stays in long mode at preset 6 (pre 21, main 46, post 42) and training_fault is raised.

A short trial that answers does not hide presets that never did. When the short trial fails and every preset times out, the result is the same as with a silent far end.

training_done is then raised and the codes follow the choice, or the forced codes when CONTROL asks for them. The generator sends the training pattern (PRBS-13 by default) until training_done and the mission pattern (PRBS-7 by default) after it. The pattern output shows which one is being sent.

## Word-clock budget

A trial takes 64 + 1024 + d + 1 clocks, where d (1 to 128) counts the window clocks up to and including the one in which the report arrives. The whole sequence takes 512 + 17 x (64 + 1024 + d + 1) word clocks, and at most 512 + 17 x 1217 = 21,201 when every trial times out, against the specification's limit of 25,000. The model's far end answers 5 clocks after its 1024 counted clocks, which gives 512 + 17 x 1094 = 19,110 word clocks. Both figures come from the logic bench run below (model, synthetic characterisation).

## Registers

Writes take effect on the clk_word edge with reg_write high. reg_read_data is a combinational read of reg_address. Unused bits read 0 and addresses not listed read 0.

| address | name | access | bits |
|---|---|---|---|
| 0x00 | CONTROL | read, write | [0] restart (write 1, reads 0), [1] mission pattern (reset 0, PRBS-7), [2] training pattern (reset 1, PRBS-13), [3] force codes after training, [4] force short mode, [11:8] forced preset (reset 6) |
| 0x01 | STATUS | read | [0] training_done, [1] short_mode, [2] calibration_fault, [3] training_fault, [5:4] state (0 calibration, 1 training, 2 done), [12:8] current trial |
| 0x02 | TIMEOUTS | read | [16:0] bit t set when trial t timed out |
| 0x03 | CODES | read | [5:0] trim, [13:8] pre, [21:16] main, [29:24] post, [31] taps_pd |
| 0x04 | CHOICE | read | [3:0] chosen preset (the best preset even when short mode wins, 6 after a training fault), [15:8] trial_number |
| 0x05 | WORD_CLOCKS | read | [15:0] word clocks from reset release or restart to training_done |
| 0x08 to 0x18 | SCORE_0 to SCORE_16 | read | [2:0] score of trial 0 to 16 |

A restart runs the whole sequence again, calibration included, and clears the status bits, time-outs and scores. The forced codes apply only once training_done is high, so a forced mode never disturbs the trials.

## Far-end count interface

count_start is high for one clock, and trial_number holds the trial's number from its first settling clock, so both are steady when the far end samples them. The far end clears its counters and counts the next 1024 word clocks of received data. Its report is one clock of report_valid with report_trial and report_counts, count i at [18 i +: 18], i = 5 x phase + threshold (phases best - 0.225 UI, best, best + 0.225 UI, thresholds 32, 40, 48, 56 and 75 mV).

`prbs_checker` is the counter that the model's far end instantiates 30 times. After clear or reset, its first enabled word loads the state from the received bits and is not counted. Every later bit is compared with its own sequence, so one wrong bit counts once. A word with more than 32 wrong bits is counted and the state is reloaded from it. enable works as a word-valid strobe: while it is low, the checker holds its state and count. clear wins over enable, and the word seen in the clear clock is not used. A constant input (all zeros, say) is counted as errors and never taken for a locked sequence.

## Verification

Lint and synthesis, run on the files as they stand:

- `verilator --lint-only -Wall --top-module jabrio_logic rtl/*.sv` is clean. The one waiver covers the reserved bits of reg_write_data.
- `yosys -p "read_slang rtl/*.sv --top jabrio_logic; synth -top jabrio_logic; select -assert-none t:\$dlatch t:\$_DLATCH_*"` maps the design with no latch (691 flip-flops, 32 of them on the falling clk_half edge).

The Icarus reset test (`benches/logic_reset.sv`, run by `benches/logic_reset.sh`) holds every input at a defined level from time zero, asserts reset for 4 word clocks, releases it on a falling clk_word edge and runs 16 clocks. At the end of reset and at every clock after it, it samples each of the 15 output ports, and reads reg_read_data at all 32 addresses. It prints `reset_unknowns` as the number of ports that held an x or z bit at any sample. The project tests in `tests/logic/check_logic.py` show that it counts a flip-flop whose reset is removed (calibration_fault, and a CONTROL field seen only through reg_read_data), and that a missing or garbled source fails the test without a figure. The same script runs known-answer testbenches of the generator, the checker and the 2:1 stage order, and tests the bench's own scoring rules.

## Logic bench

`benches/logic.sh` is the signoff command bench `logic`. It runs the reset test and then 16 cases on `build/bin/model`, the C++ link model around the Verilated logic, with the synthetic characterisation `tests/cases/model-synthetic.char`. No corner bears on the cases, because they test the logic's sequences. For every training case the bench reads the model's report (status, codes and scores through the register block) and its trace (the 15 counts of every trial as the far end sent them). It recomputes each score, every time-out and the choice from those counts by the rules above, and compares them with what the logic did. A case fails on any difference or when its own aim is not met. The bench prints `failures`, `cases` and `reset_unknowns`, and exits non-zero when a model run fails or its output cannot be read.

| case | set-up | checked besides the recomputed scores, time-outs and choice |
|---|---|---|
| long_channel | long channel | long mode, no fault, at least two passing presets of different score, the better one chosen |
| short_channel | short channel | short mode (main 32, taps off) |
| tied_scores | long channel, far-end gain 1.5 (or the next of a short list until two presets tie) | two presets share the best score and the smaller error sum wins |
| comparator_stuck_high | comparator always 1 | calibration_fault, trim 32, training completes |
| comparator_stuck_low | comparator always 0 | as above |
| reference_open | table `tests/cases/logic-rcal-open.txt` | as above |
| comparator_inverted | comparator reversed | as above |
| calibration_code_20 | `model calibrate`, table high up to code 20 | trim 20, no fault, 512 clocks |
| far_end_silent | long channel, far end never reports | all 17 time-outs, long mode, preset 6, training_fault, 21,201 clocks |
| every_trial_timed_out_short | short channel, far end never reports | as above, with short mode not chosen |
| far_end_late_129, _600, _1200 | reports 129, 600 and 1,200 clocks late | as above, and no late count scored |
| report_last_clock | reports late so that they arrive on the last window clock (placed from long_channel's trial length) | no time-out, 21,201 clocks |
| report_one_clock_late | one clock later than that | every trial times out |
| short_eye_rejected | short channel, far-end gain set from short_channel's eye to aim at 131 mV | short-mode model eye between 112 and 150 mV, short mode rejected |

The table for an open reference reads 0 at every code, because the reference branch sink of `rcal` then pulls its node low and the comparator sees the replica below the reference. The table is written by hand. One operating-point run of the `rcal` schematic with `trim_shift` and `bias` at tt, outside the benches, read cmp_out at 0 V at codes 0, 32 and 63 with the reference open (reference node at 13 mV), and at 1.2 V for code 0 with the 1 kohm reference in place.

One run of the bench through `signoff sim` at tt (model with the synthetic characterisation, not the schematic) gave failures 0, cases 16 and reset_unknowns 0. The model runs of the cases took 79 CPU seconds in all, and the whole bench 80 seconds of wall time. In that run the long channel chose preset 7 (score 2, against score 1 for presets 3 and 11), and the short channel chose short mode with a model eye of 297 mV. In tied_scores presets 3 and 7 both scored 4, with error sums of 433 and 429, and preset 7 was chosen. The rejected short-mode eye was 131 mV (gain 0.44) with a trial 0 score of 2.

The planted fault `tests/faults/logic_calibration_direction.patch` turns the calibration check into a test of opposite results only. It is caught by comparator_inverted (calibration_fault 0 and trim 0 in place of 1 and 32), and `signoff run` with only the faults check passed on it.
