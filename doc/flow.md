# Logic flow

The lane logic (`jabrio_logic`, with the 2:1 stage `half_rate_stage`) goes through the kit's stock
OpenROAD flow for ihp-sg13g2, from the SystemVerilog in `rtl/` to a routed and filled GDS. The
routed block is then timed at the slow and the fast Liberty with a 5% derate. `flow/run.sh` does
both and prints the figures. It is the command bench `flow` of `signoff/jabrio.toml`, and
`make flow` runs it into `build/flow`. Every figure in this note is from the routed layout with the
flow's OpenRCX parasitics, and none of it is from a transistor simulation.

## Flow settings

`flow/config.mk` holds the design's settings, and `flow/run.sh` hands it to
`make -f $FLOW_HOME/Makefile` with the work folder as WORK_HOME (`$SIGNOFF_DIR` in a sign-off run)
and NUM_CORES from `nproc`. Yosys runs with TMPDIR=/tmp, because its abc hangs under a long TMPDIR.

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the flow reads `rtl/*.sv` with Yosys's built-in read_slang, so no conversion step is needed |
| ABC_CLOCK_PERIOD_IN_PS | 4000 | synthesis aims at clk_half's period; the platform would take clk_word's 8 ns, the first period in the SDC |
| CORNERS | slow fast | the stock flow repairs one corner; SLOW_LIB_FILES and FAST_LIB_FILES stay the platform's (`sg13g2_stdcell_slow_1p08V_125C`, `sg13g2_stdcell_fast_1p32V_m40C`) |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | the repair stops a little past zero, for the step from the flow's estimated parasitics to the extracted ones |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | a core of 207,059 um2 (455 um square), 47% filled by cells after routing |
| CORE_MARGIN | 20 um | the power ring sits between core and die |
| MAKE_TRACKS | `flow/tracks.tcl` | the platform's tracks miss the cells' grid; Metal1 to Metal5 take 0.48 um across and 0.42 um upright, the pitches of the technology LEF |
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment 0.3 on Metal2 to Metal5 |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 binds the clock tree's leaves too |
| CTS_BUF_DISTANCE | 100 um | the root of the tree needs buffers along its wires |
| FILL_CELLS | sg13g2_fill_1, 2, 4, 8 | filler without the kit's decap cells |

The SDC sets the 5% derate itself, so the flow repairs against the same derated timing that the
bench reports. The port delays count from the clock pins and not from the mean clock arrival, so
the SDC read before the clock tree already holds the final budgets, and the flow's own repair
after the tree is kept (SKIP_CTS_REPAIR_TIMING stays 0).

## Clocks

clk_word (125 MHz, 8 ns) and clk_half (250 MHz, 4 ns) come from one source in the host, and every
clk_word rising edge coincides with a clk_half rising edge at the pins. The SDC creates both on
their ports with rising edges at 0, so they are synchronous and the paths between them are timed
(from the word register to R within half a clk_word period). The host's skew between the two pins
is an inter-clock uncertainty of 0.1 ns, in both directions. The bench times with propagated
clocks.

## Lane data

The register's outputs drive the selectors, so their output delays come from the selectors'
sampling window, per bank. They count from the clk_half pin with the register's clock tree
included (propagated clocks, no latency on the capture side), as the lane's sources count.

| ports | register | launching edge | -max | -min |
|---|---|---|---|---|
| lane_data[31:0] | R | rising clk_half | 2.961 ns | 1.267 ns |
| lane_data[63:32] | bank B | falling clk_half (`-clock_fall`) | 2.961 ns | 1.267 ns |

The phase table places the rising clkh edge at 1000 ps and the falling one at 3000 ps. The
selector input of ring phase k is taken by its retiming flip-flop on the falling ck2c edge at
2300 + 500 k ps, and R holds phases 0 to 3 and bank B phases 4 to 7. A bit must therefore reach
its selector input by that edge plus the ck2c kit buffer's fall delay, less the flip-flop's setup
and less the selector's data-input-to-output delay. For phase 0 (and phase 4 of bank B) this is,
after the launching clk_half edge:

| corner | ck2c edge | buffer fall | flip-flop setup | selector delay | latest arrival |
|---|---|---|---|---|---|
| tt | 1300 | +92.2 | -39.8 | -204.4 | 1148.0 ps |
| ss | 1300 | +103.2 | -76.3 | -287.6 | 1039.3 ps |
| ff | 1300 | +73.8 | -24.4 | -154.7 | 1194.7 ps |

The smallest, at ss, sets -max = 4000 - 1039.3 = 2960.7 ps. The old bit of phase 3 (phase 7 for
bank B) must stay at its flip-flop until 3800 ps plus the buffer's fall delay and the hold time,
and the new bit reaches the selector output one selector delay after it leaves the register. In
ps from the next launching edge, the new bit may leave no earlier than:

| corner | ck2c edge | buffer fall | flip-flop hold | selector delay | earliest departure |
|---|---|---|---|---|---|
| tt | -1200 | +92.2 | +5.8 | -202.1 | -1304.1 ps |
| ss | -1200 | +103.2 | -4.4 | -284.4 | -1385.6 ps |
| ff | -1200 | +73.8 | +5.4 | -146.1 | -1266.9 ps |

The latest, at ff, sets -min = 1266.9 ps. The buffer's fall delay comes from `benches/drives.sh`
in the lane bench of the clean-clone CI run of commit 9819f28 (the design note on the register
boundary, Figures over corners). The flip-flop's setup and hold come from the aperture runs of
today's cell (the design note on the retiming capture, Attempts, schematic). The selector's delay
(rise and fall: 204.4 and 202.1 ps at tt, 287.6 and 284.4 at ss, 154.7 and 146.1 at ff) comes from
a run of `cells/sel8.sp` with its retiming flip-flop and 4 fF on the output, select static and a
60 ps input ramp, with the corner headers of the clean-clone CI run of commit ebd6898, schematic.
The rising delay bounds the setup side and the falling delay the hold side.

The window comes from the lane's ss corner (1.14 V, 105 C), and the flow holds it against the slow
Liberty (1.08 V, 125 C), which is slower. That is pessimistic on the logic's side. Bank B needs its
own reference edge. With the rising edge for both banks, bank B shows -1.94 ns of setup slack at
the slow Liberty, because its window then ends 2 ns early (our own session on the routed block of
the results below, with `-clock_fall` taken out). Each lane_data port carries 10 fF, the load that
the lane's drive run counted at the pin (9.98 fF with the selector input and its wire).

## Other ports

Every other port is timed against clk_word. The host and the far end are taken to launch and
capture on clk_word registers of their own.

| ports | constraint | reason |
|---|---|---|
| reg_write, reg_address, reg_write_data | input 2.4 ns max, 0.4 ns min | the host's register and wire, 30% of the period |
| reg_read_data | output 2.4 ns max, 0 min | decoded from reg_address in the same clock, read by the host on the next edge |
| report_valid, report_trial, report_counts | input 2.4 ns max, 0.4 ns min | the far end's report, one clock of report_valid |
| count_start, trial_number | output 2.4 ns max, 0 min | sampled by the far end |
| rcal_enable, trim, pre_code, main_code, post_code, taps_pd, pattern, training_done, short_mode, calibration_fault, training_fault | output 2.4 ns max, 0 min | settings and flags, steady for many clocks |
| rst_n | input 1.0 ns max, 0.4 ns min | asserts asynchronously; its release comes from a host register on clk_word, so recovery and removal are timed against clk_word |
| rcal_high | max delay 2.0 ns with no clock latency, no hold check | asynchronous, into the first stage of its synchroniser |

Inputs are driven by sg13g2_buf_4 and outputs other than lane_data carry 5 fF. rcal_high also has
an input delay of 0 on clk_word, only to give its bound a start so that check_setup finds no
unconstrained path.

## Timing of the routed block

After the flow, `flow/timing.tcl` opens `6_final.odb` in one OpenROAD session a corner, with only
that corner's Liberty loaded, so that no corner's latency mixes into another's paths. Each session
reads `flow/jabrio_logic.sdc` (the SDC the flow used), sets propagated clocks and
`set_timing_derate -early 0.95 -late 1.05` on cell and net delays, and then reads `6_final.spef`,
the flow's OpenRCX extraction of the detailed routing. The session fails the bench unless
check_setup is clean and every driver with a load has parasitics.

`flow/figures.py` reads what the sessions write: the worst setup and hold slack over every path
end (register, port, recovery, removal and max delay), the worst of R's and bank B's lane_data
ports, the derate, the core area and the cells. It checks each table's worst against the timer's
worst slack, and it fails on a missing or unread report. The derate is read from the timer, not
from the script: each session reports its worst setup and hold path twice, with the derate and
with none, pinned to the same start and end pins and edges, and the ratio of the pins' own delays
gives the late and the early derate in per cent. `derate_pct` is the smallest of the four. Route
violations come from the detailed router's report (`5_route_drc.rpt`), which must agree with the count the router logs.
`cell_count` counts every placed instance except the CORE SPACER filler (the layout has no tap or
decap cells). It includes the clock tree, the buffers of the repair and the tie cells.

## Results

From the flow bench in `signoff sim signoff/jabrio.toml flow` on 3 cores, on the working tree of
commit 15ed2c0 with the sequencer that scores a report one clock after it arrives (the design note
on the far-end report path). The figures are from the routed layout with OpenRCX parasitics and
the 5% derate. `NUM_CORES=8 bash flow/run.sh` on the same tree gave every figure to the last
digit. Slacks in ns:

| figure | slow | fast |
|---|---|---|
| worst setup slack | 0.061 | 0.601 |
| worst hold slack | 0.111 | 0.072 |
| setup slack, R (lane_data[31:0]) | 0.085 | 0.616 |
| setup slack, bank B (lane_data[63:32]) | 0.061 | 0.601 |
| hold slack, R | 2.073 | 1.613 |
| hold slack, bank B | 2.110 | 1.632 |

| figure | value |
|---|---|
| route violations | 0 |
| derate | 5% early and late, on cell and net delays |
| cells (without filler) | 6,136, of which 691 flip-flops and 140 clock buffers |
| core area | 207,059 um2 |

Every row of the flow holds. Bank B's ports set the worst setup slack at both corners, so the
selectors' window is the binding constraint of the block. A lane port's path at the slow Liberty
is about 0.5 ns of clock tree (bank B's passes one more inverter), 0.3 ns from clock to output in
sg13g2_dfrbpq_1 or _2 and 0.12 to 0.14 ns in the port's buffer, against 1.039 ns. The clock
tree's latency at the slow Liberty is 0.43 to 0.55 ns on clk_half and 0.60 to 0.82 ns on
clk_word. The worst clk_word path (into best_sum) keeps 0.42 ns of setup slack. Hold is closest
on the report inputs into the captured counts at the slow Liberty and on the synchroniser's second
stage at the fast one.

The first runs, with a sequencer that scored a report in the clock it arrived in, missed setup at
the slow Liberty by 1.738 ns on the scoring path and met every other row. The design note on trial
scoring at the slow Liberty gives what the flow tried before the RTL changed.

## Run time

| run | cores | beside it | wall time |
|---|---|---|---|
| `NUM_CORES=8 bash flow/run.sh` | 8 | one to five ngspice runs of other work, load average 2.9 to 9 | 493 s |
| the flow bench of the results above | 3 | one to three ngspice runs of other work | 472 s |
| the flow bench in the clean-clone CI run of commit 80660f0 | 8 | the lane, phase and block benches of the CI run (load average 11 to 17) | 2,040 s |
| the flow bench in the clean-clone CI run of commit 53e1c46 | 8 | the same | 1,547 s |
| the flow bench in the clean-clone CI run of commit 8eed05c | 8 | the same | 1,310 s |

No idle machine was free, so the 8-core figure is not the flow's time alone. In each CI run the
bench gave the same figures as the results above, to the last digit. Global placement took 105 s
in the 8-core run against 15 s on 3 cores, because its threads waited on the other work's, and
detailed routing took 236 s against 297 s. The timing sessions add about half a minute. The
bench's time-out is 70 minutes, twice the longest CI run of it rounded up, because in CI the bench
runs while the lane benches load every core.

## Layout

![Routed logic](plots/flow_layout.png)

`doc/plots/flow_layout.png` is drawn by `tools/plot_flow_layout.py` (KLayout in batch, with
`$PYTHON_EXE`) from `6_final.gds` of the run of the results above. It shows Metal1 to Metal5 and
the power ring and stripes on TopMetal1 and TopMetal2.

## Tests

`tests/flow/check_flow.py` feeds `flow/figures.py` made-up reports from `tests/cases/flow-*` with
known answers, in file order and with each table's rows reversed, with the worst bit moved between
the banks and onto a lane port, and checks that each missing or garbled report fails for its own
reason. It also runs `flow/run.sh` against a stand-in for the flow's Makefile, which must fail on a
failed step, a missing routed database, a missing fast corner and an unreadable database.
