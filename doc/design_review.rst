Design review
=============

The architecture was reviewed before any design work by reviewers who had no part in it and worked
from the specification and the architecture alone. Each row below is a fault they showed with a
failing case, the fix that went into the architecture, and the run or test that covers it. Where the covering part is not built
yet, the row says so and the part is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the far end as 50 ohm per side to ground, each pad sits near half of vcc less the drop,
       and the driver pairs saturate with 0.65 to 0.9 V of base-collector forward bias.
     - high
     - The far end and every 50 ohm bench load terminate to a centre node that is decoupled to
       ground with no DC path. Output common mode is vcc - 0.5 V.
     - ``lane_fixed`` at tt (far end in ``channels/farend.sp``), ``driver_block`` operating point.
       The channel test checks that the centre node has no DC path.
   * - R2
     - Banks written on opposite clk_half edges from a register that changes on the rising edge sent
       the high half of each word first, and a ring released on the first ck2 edge after load left
       no margin on one bank.
     - high
     - R changes at the start of phase 6. Bank A is R's low half and bank B a falling-edge copy of
       R's high half. The ring is released a fixed number of ck2 cycles after load, so phase 0
       begins 1 ns after the rising clk_half edge.
     - ``onehot_ring`` bench (start from random states and from load, phase 0 offset), bit order
       checked by ``lane_fixed``.
   * - R3
     - The preset search counted errors at 25 mV at the best phase only, so presets with eyes from
       52 to 120 mV tied, and eye width was never tested.
     - high
     - Parallel counts at 32, 40, 48 and 56 mV at the best phase and 0.225 UI either side. Short
       trial at 75 mV.
     - Logic bench cases ``long_channel`` (two passing presets of different score, the better
       wins) and ``tied_scores`` (two presets share the best score). ``long_eye_height`` and
       ``long_eye_width`` of the lane bench at tt, ss and ff in CI: 126.98 mV and 0.742 UI at ss in
       the clean-clone CI run of 8eed05c, on the schematic with the extracted AMUX.
   * - R4
     - Return loss had 15 fF of margin at typical and 50 ohm, and falls to 7.9 dB at ss and 52 ohm.
     - high
     - Capacitance budgeted at ss, 300 fF a side. Driver pairs may run at up to 1.5 times the
       peak-fT density. T-coil as the fallback.
     - ``pad`` bench (pad and ESD capacitance at 8 GHz, every corner), ``driver_block`` return
       loss, and the ``return_loss`` row of the driver bench at every corner.
   * - R5
     - Trim legs made of PMOS channels lose conductance at the mission drop, and odd-mode Rout at ss
       reaches 56.9 ohm.
     - high
     - Each trim leg is an rppd resistor with a PMOS switch of at most 10% of it. The range covers
       rppd from 10.4% low to 11.7% high.
     - ``output_resistance`` at every corner and ``output_resistance_mismatch`` in 6 samples at tt,
       both data states in mission mode (driver bench).
   * - R6
     - A calibration that cannot succeed was never flagged.
     - high
     - Check step after the search, trim 32 and a flag on failure.
     - Logic bench cases with the comparator stuck high, stuck low and the reference open.
   * - R7
     - A far-end count that never arrives read as zero errors.
     - medium
     - Valid bit, 128-clock time-out, all trials timed out ends in long mode with a flag.
     - Logic bench cases with a silent far end and every trial timed out; ``training_time`` at
       every corner (the worst case is 21,201 word clocks, not the 21,100 first estimated, since
       each trial is scored a clock after its report).
   * - R8
     - The model took its pulse responses at the mid trim code, 5.6% high at ss.
     - medium
     - The model calibrates first, then takes the block runs at the calibrated code.
     - ``benches/characterise.sh`` in the model bench at every corner (trim 30, 56 and 8 at tt, ss
       and ff). ``model_agreement`` of the lane bench at tt, ss and ff in CI: the model's eye 4.36,
       5.00 and 8.80% under the transistors' in the clean-clone CI run of 8eed05c.
   * - R9
     - In short mode an off tap DAC node floats to vcc less two junctions, up to 1.70 V at ff.
     - medium
     - A small bleed on each tap DAC node, and a row on the voltage across every lv device.
     - Bleed in ``tap_dac``, and ``lv_stress`` of the driver bench in long mode, short mode and
       power-up in both orders at every corner.
   * - R10
     - The CI estimate left out block runs and the planted faults.
     - medium
     - Block runs carry no channel ladder, lane benches run both channels side by side.
     - The wall time of each clean-clone ``.ci/run``, with the seconds of every bench and planted
       fault from ``tools/bench_cost.py``, in the CI cost notes (``doc/ci-cost.md``): 34 minutes
       27 seconds with 338 s of faults in the run of 8eed05c, against the specification's aim of
       30 minutes.
   * - R11
     - CML tails mirrored from a fixed reference give swings that follow rppd, 335 mV at ss.
     - medium
     - Every CML tail but the driver's is set by a reference voltage across a kit rppd.
     - ``bias`` and ``latch`` benches at tt, ss and ff.

Second review
-------------

A second reading of the architecture and the specification, with no simulation, found five more
cases. Each held for the architecture as written.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The logic drives the trim code at 0 or 1.2 V, while the load trim's PMOS gates need vcc or
       vcc - 1.2 V. No block translates the code or makes the local rail, so benches that apply
       shifted levels pass while the real logic cannot trim the load.
     - high
     - A translator and the vcc - 1.2 V rail come as blocks with the calibration replica, and the
       driver and lane benches then drive trim at 0 and vdd levels, power-up included.
     - ``trim_shift`` in the driver bench (lv_stress, output resistance) and in the lane, whose
       trim pins are now at vdd levels.
   * - S2
     - A powered-down AMUX or latch lets its lv tail drain float to about 1.6 V at ff, and the
       stress row, taken from the driver bench, never sees it.
     - high
     - Every lv tail node that can turn off carries a bleed or a clamp that works without vdd or
       bias (AMUX, latch, mux2, clock buffer, predriver, level shifter, tap DAC).
     - Rows ``amux_off_stress``, ``amux_nobias_stress``, ``latch_off_stress``,
       ``latch_nobias_stress`` and ``shifter_off_stress`` at every corner, and ``lane_lv_stress``
       over every lv device of the lane in both modes and both power-up orders.
   * - S3
     - If short mode misses its eye, training picks a long-mode preset, and the short-channel rows
       then pass at 20 mA.
     - high
     - The lane bench fails unless training on the short channel ends in short mode, and takes the
       short-mode figures only from a run at 10 mA with both taps off.
     - The lane bench prints short_eye_mv and energy_short_pj only from a short-channel run at
       main code 32 with both taps at zero and powered down, so the rows find no figure otherwise
       (tested on the stand-in lane). The lane bench runs in CI at tt, ss and ff.
   * - S4
     - The calibration check retests the code next to the comparator threshold, so comparator
       noise rejects good parts and leaves the trim at 32.
     - medium
     - The check tests codes 0 and 63, and, after R19, their direction too.
     - Logic bench cases; the calibration runs in the driver and model benches at every corner.
   * - S5
     - The slow-corner eye row can be met with the schematic AMUX, because the lane is built from
       the schematic files and no extraction enters it.
     - high
     - Once the AMUX is drawn, the lane bench extracts it, uses that netlist for the main tap and
       its model runs, and fails if the extraction is missing.
     - The lane benches check before their long runs that the AMUX of their netlist holds the
       extraction's wiring capacitors, fail if it does not, and print ``amux_extracted`` (R34). The
       model's characterisation simulates the same extraction. ``long_eye_height`` at ss on the
       extraction: 126.98 mV in the clean-clone CI run of 8eed05c, with ``amux_extracted = 1``.

Review of the first lane
------------------------

The first transistor lane was read at review together with the revised architecture, and a clean-clone CI
run was made for it. Eleven more cases were found.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - The 8 GHz latches captured even and odd on opposite phases, 62.5 ps apart in a 125 ps bit,
       and ck8 18 ps early gave 26 errors at tt.
     - high
     - Both streams are captured on the same ck8 edge by a master latch each, and the half-UI
       offset is made after the capture.
     - ``phase_latch`` at tt, ss and ff (55.8, 50.7 and at least 60 ps early, at least 60 ps late).
   * - R13
     - The CMOS path from ck2c to the selector output spreads by 310 ps over corners under one
       phase table.
     - high
     - A retiming flip-flop per selector output on the falling ck2c edge (``retime``), and a
       CML sampling latch per level shifter on the rising ck2 edge, so both inputs of every
       2 GHz mux2 are taken at one instant. ck2c and load moved 150 ps earlier in the table.
     - ``phase_cmos`` at tt, ss and ff: at least 150 ps a side at tt and ff and 104.3 / at
       least 150 ps at ss, to the end of a 150 ps scan. The flip-flops alone left about 50 ps a
       side.
   * - R14
     - Each CML clock pin was terminated to vcc, putting 18 mA of the clock source on the lane.
     - medium
     - 100 ohm across the pins in ``ckbuf`` with a decoupled centre tap held at 0.88 vcc.
     - Lane bench energy at tt in CI: 12.17 pJ/bit in long mode (10.72 before the CMOS repair's
       2 GHz sampling latches, 13.15 before this fix), under the 24 pJ/bit row and over our
       11 pJ/bit target.
   * - R15
     - The pad cell's 1 ohm strap added 36 fF a side for a netlisting reason.
     - medium
     - ``pad_esd`` has one signal port.
     - ``pad`` bench (144 fF at tt) and ``return_loss`` at every corner.
   * - R16
     - A lane run cost about 30 CPU minutes a channel.
     - medium
     - Hold a lane run to 20 CPU minutes.
     - Met against the 20 minutes, not against the 600 CPU s held since the register boundary:
       820 to 1035 CPU s a channel in the clean-clone CI run of 43c8c85 (708 to 878 s in that of
       06071fa), from 2,213 to 3,892 s with the register's flip-flops in the deck. A 3 ps step
       moved the long eye height 2.6%, so the step stays at 2 ps. Seeds from more nodes and a
       ``uic`` start did not shorten the operating point without moving the eye
       (``lane_run_time`` in ``signoff/pending``, and the design note on lane run time).
   * - R17
     - The short trial needed a 75 mV count that the far end did not make.
     - high
     - Counts at 75 mV too, at all three phases.
     - Logic bench case with the short-mode eye scaled to 131 mV, which is rejected.
   * - R18
     - A late count set the valid bit of the next trial.
     - medium
     - Counts carry the trial number, and a count with another number is dropped.
     - Logic bench cases with reports 129, 600 and 1,200 clocks late.
   * - R19
     - A reversed comparator passed a check that asked only for opposite results.
     - medium
     - The check asks code 0 to read above the reference and code 63 below it.
     - Logic bench case with an inverted comparator; ``fault_logic`` plants the old check.
   * - R20
     - A transient with vdd ramping under a live vcc stalled ngspice.
     - medium
     - Each power-up order is also covered by a stepped DC sweep.
     - ``lv_stress`` of the driver bench at every corner, with DC sweeps in both orders. The
       stall is a simulator artefact in the serialiser's CMOS, whose flip-flops become bistable
       inside a 2 to 5 ns step of the vdd ramp until Newton's overshoot makes a PSP evaluation
       return NaN. With the vdd ramp's corners 200 ps apart the lane's vcc-first power-up runs
       at tt, ss and ff (``LANE_POWERUP_ORDER=vcc``, outside CI) and reaches the vdd-first bias
       within 0.94 mV.
   * - R21
     - The model's eye came from a million bits and the lane's from about 140.
     - medium
     - The model's eye for the agreement row is taken over the same 127-bit sequence, codes and
       slicing as the lane.
     - ``model_eye_error_pct`` of the lane bench in CI at every corner (4.32% at tt). The model's
       characterisation now has the lane's latches and 8 GHz clock buffer in front of the AMUXes
       and pulses at three code sets.
   * - R22
     - ``lane_fixed`` was stopped at its 40-minute time-out under full CI load.
     - high
     - Lane time-outs at twice the slowest run under load, and the ring and selector benches cut.
     - ``lane_fixed`` at 90 minutes and ``lane`` at 120 minutes a corner in
       ``signoff/jabrio.toml``, each at least twice its slowest run in a clean-clone CI run (24 and
       33 minutes in that of 06071fa, 26 and 28 minutes in that of 77ccb7c). The ring and selector
       benches took 65 to 94 s of wall time a corner in the run of 77ccb7c.

Review of the trained lane
--------------------------

The trained lane at tt, ss and ff was read at review with its cells, benches, pending list and the
block-bench logs of a clean-clone CI run, and a short cost trial was run on the lane deck. Five
more cases were found.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R23
     - The lane decks simulated the logic's register (96 kit flip-flops, 3,072 of the lane's
       4,720 MOSFETs) at every 2 ps step, and a lane run cost 2,213 to 3,892 CPU s a channel.
     - high
     - The lane decks begin at the register's outputs, driven by sources measured on the kit
       flip-flop and its clkh buffer at the corner, and the register's charge per clock is its
       own energy group.
     - CPU seconds printed by every lane run, the eye against the flip-flop lane at tt (the design
       notes on the register boundary and on lane run time), and ``energy_register_pj`` in the
       lane bench's supply split.
   * - R24
     - ck2c, clkh and load were driven from sources fitted to the kit buffers at tt and used at
       ss and ff, while the CMOS phase bench drove ck2c through the kit buffer at its corner.
     - high
     - Every register output and load of a lane or phase deck takes its delay, edges and
       resistance from a run of its kit cells at that bench's corner, into the pin's own load
       (``benches/drives.sh``). ck2c is driven by its kit buffer at the corner, because a fitted
       source for it failed at ss (the design note on the ss failure).
     - ``lane``, ``lane_fixed`` and ``phase_cmos`` at tt, ss and ff, with the drive run of their
       corner.
   * - R25
     - The ring and the eight retiming flip-flops share ck2c, and the CMOS phase bench moved only
       ck2 and ck4 against it, so the flip-flops' own capture was never scanned.
     - high
     - The CMOS phase bench gives the flip-flops a clock of their own and scans it against the
       ring's with ck2 and ck4 following, rows at 100 ps a side.
     - Not met: the ``phase_cmos`` retiming scan reads 54.3 ps early at ss and 41.4 ps late at ff
       (150 ps both sides at tt), 54.0 and 55.5 ps early at ss_cold and ss_fast_passives, and
       7.4 ps late at ff_slow_passives. A clock that follows the select path moves the
       flip-flops' output by as much, and the 2 GHz boundary has under 50 ps of room at ss.
       The flip-flop's aperture is 45.6, 71.9 and 29.8 ps at tt, ss and ff, set by rising bits.
       A master p pass gate of 2.5 um narrows it to 21.8, 26.6 and 11.6 ps and gave 90 to 100 ps
       early at ss in an unfinished 10 ps scan, but 41.2 ps late at ff, where the next selector
       bit sets the margin. The select path has to vary less over corners, and that is not built
       (``phase_retime_early`` and ``phase_retime_late`` in ``signoff/pending``).
   * - R26
     - The saturation rows of latch, mux2 and AMUX were judged at ss alone, while the forward
       base-collector voltage is the swing, largest at ff (0.304 V in the AMUX and 0.3025 V in
       mux2 at ff, 0.309 V in both at ff_slow_passives).
     - medium
     - The rows are judged at every corner and crossing. The latch and mux2 tails are cascoded
       from a gate line fed by vcc, so the swing follows nbias over vcc and temperature, and the
       mux2 loads are 4% lower. The AMUX tail is 24 units (2.4 mA) in place of 25.
     - ``latch_saturation`` and ``mux2_saturation`` at tt, ss and ff (worst 0.2853 and 0.2900 V)
       and at the four crossings (worst 0.2890 and 0.2910 V at ff_slow_passives);
       ``amux_saturation`` at tt, ss and ff (0.280, 0.274 and 0.293 V) and at the four crossings
       (at most 0.298 V, ff_slow_passives), ``amux_density`` 0.422 to 0.587 over the crossings.
       All by ``signoff sim`` on the schematic.
   * - R27
     - Output resistance and return loss were measured in long mode only, while training puts
       the short channel in short mode at every corner, where the load drop is about 0.25 V
       against the 0.5 V at which the replica calibrates.
     - medium
     - The driver bench also reads both in short mode, at the training sequencer's short-mode
       codes and the bench's own calibrated trim, in both data states.
     - ``output_resistance_short``, ``output_resistance_short_mismatch`` and
       ``return_loss_short`` of the driver bench at tt, ss and ff (50.57, 50.10 and 50.92 ohm;
       10.79, 10.99 and 10.43 dB by ``signoff sim``, schematic).

Review of the lane from the register's outputs
----------------------------------------------

The lane from the register's outputs was read at review with its notes, the drive sources and
headers of the ss lane deck, the phase scans, the eye plot, the pending list and the sign-off
configuration, together with a clean-clone CI run of commit ce584ed. The remaining work in the
architecture was read against the sign-off command's rules. R33 concerns the logic flow, and its fix came with
the flow. The cases found while drawing the AMUX follow the review's own rows (R35 to R38), and
those found while building the flow and the lane-wide stress after them (R39 to R44).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R28
     - CI had little room for the drawn AMUX and the flow. The planted model fault reran the
       model bench's characterisation at three corners, about 12 minutes of every CI run.
     - high
     - Each fault is aimed at the shortest bench whose row it moves. Only the model bench prints
       model rows, and every one rests on the pulse runs of its block characterisation, so the
       model fault stays there and the characterisation was made cheaper without moving its
       figures: the static codes are tied by two kit tie cells in place of 25 kit buffers, and
       the held operating point of each pulse run goes to gmin stepping at once. The driver and
       logic faults already sat on their shortest benches.
     - The characterisation's CPU at tt, ss and ff (302, 313 and 260 s against 369, 400 and
       303 s, every figure but the error-rate estimates equal); each fault's seconds at each
       corner in ``doc/ci-cost.md`` (model fault 123 to 145 s a corner alone);
       ``tests/model/check_characterise_ties.py``. The model fault is still the faults' tail in
       CI.
   * - R29
     - The eye plot drew the start-up zero level as a flat line, and its short-channel count of
       143 bits did not match the bench's ``bits`` figure of 132.
     - low
     - The plot takes the delay, bit count, error count and eye height from the bench's own
       figures, draws one trace for each compared bit and nothing else, and fails if any of them
       disagrees. The bench's eye figure is still taken over every compared bit. The two counts
       are both right: each channel compares the bits that its own latency leaves in the run
       (132 on the long channel, 143 on the short one, 11 UI less late), and ``bits`` is the
       smaller of the two.
     - ``tests/lane/check_plot_eye.py`` (known answers on synthetic far ends with a start-up
       level, an off-by-one at either end, a doubled UI, inverted polarity, and 17 bad inputs);
       ``doc/plots/lane_eyes.png`` from the tt lane run on the extracted AMUX (132 and 143
       bits, each channel's own count).
   * - R30
     - The crossed-corner script rewrote every bench that it did not rerun as "no figure" in a
       fresh clone, which would lose the crossed-corner record under R25 and R26.
     - medium
     - The script keeps every bench that it does not rerun from the committed record, as text,
       numbers each run with its command, commit and date, and names the run of every figure.
       A bench that fails at a crossing is written as failed with that run.
     - ``tests/crossed/check_crossed.py`` (one bench rerun on a made-up record, a failed crossing,
       a fresh clone with no run folder that must leave the record byte for byte, and 17 bad
       inputs).
   * - R31
     - The drawn AMUX's own row could not pass in a configuration of kind analog that listed the
       bias or predriver, because a bench holding a listed cell with no layout fails at every
       corner.
     - high
     - ``signoff/amux.toml`` lists ``amux`` alone. Its row runs ``benches/amux_eye.sp``, which
       includes the bias and predriver schematics itself and loads the AMUX with the main-tap
       predriver.
     - ``amux_eye`` of ``signoff/amux.toml`` at tt, ss and ff on the extraction (525.2, 496.9
       and 550.1 mV against 300 mV, ``signoff sim`` at commit 1e440ba).
   * - R32
     - A layout fault in the models configuration is refused, and one in the analog
       configuration without a build is judged on the clean GDS.
     - medium
     - ``fault_layout`` sits in ``signoff/amux.toml``. Its patch drops the Via2 under the
       clock-pair collectors' stacks, and its build remakes the GDS from the patched script.
     - The faults check of ``signoff run signoff/amux.toml``: LVS finds ``ea`` and ``eb`` split
       from the clock-pair collectors, while DRC stays clean.
   * - R33
     - R takes its bits on the rising clk_half edge and bank B on the falling one, 2 ns apart,
       while the architecture gave the flow one output delay from the selectors' window. With R's value
       bank B would show about -1.5 ns of setup slack at the slow corner, and with bank B's, R
       would be 2 ns under-constrained.
     - medium
     - Output delays per bank from the selectors' sampling window, bank B's with respect to the
       falling edge, counted from the clk_half pin with the register's clock tree included, as
       the lane's sources count. The latest arrival comes from ss and the earliest departure from
       ff, so one SDC serves both Liberty corners.
     - ``setup_slack_slow``, ``hold_slack_slow``, ``setup_slack_fast`` and ``hold_slack_fast`` of
       the flow bench, with R's and bank B's slack printed apart (``doc/flow.md``). With the
       rising edge for both banks bank B showed -1.94 ns at the slow Liberty on the routed
       block.
   * - R34
     - With only the AMUX drawn, signoff labels every lane row "met on the schematic", the
       binding row at ss with the layout extracted among them.
     - low
     - The lane benches check, before their long runs, that the AMUX of their netlist holds the
       extraction's wiring capacitors and no other capacitor, fail if it does not, and print
       ``amux_extracted``, ``amux_wiring_capacitors`` and ``amux_wiring_ff``. The README says
       which figures come from the extracted AMUX.
     - ``tests/unit/test_files.cpp`` (an extracted cell, a schematic with and without wire
       estimates, a missing cell, a cell defined twice, a garbled capacitor); the lane at ss
       printed ``amux_extracted = 1`` with 328 capacitors and 207.73 fF.
   * - R35
     - The AMUX's wiring came out two to three and a half times the schematic's estimates on the
       clock lines and the tail (8.0 against 4 fF, 17.7 against 5 fF) and about half on the
       outputs, which adds 2.8 to 3.8 ps to the AMUX delay and takes 22 mV off its eye at ss.
     - medium
     - None needed in the cell. The lane, the model's characterisation and the phase benches
       simulate the extraction, so the delay reaches the phase margins and the model's edges.
     - ``long_eye_height`` and ``long_eye_width`` at ss on the extraction (126.26 mV and
       0.7416 UI against 131.75 mV and 0.75 UI on the schematic); the three AMUX phase benches
       at tt, ss and ff in CI.
   * - R36
     - The block bench of the AMUX loads it with 120 fF of capacitance for the predriver and
       30 fF of route. The follower's own input is bootstrapped and far smaller: into the real
       predriver the rise is 10.1 ps at tt on the extraction, against 26.9 ps into the
       capacitors.
     - low
     - None. The block bench stays as the pessimistic case, and the row of the drawn AMUX runs
       the real predriver.
     - ``amux_eye`` of ``signoff/amux.toml`` and ``amux_eye`` of ``signoff/jabrio.toml``.
   * - R37
     - Each series segment of a long rppd resistor in the layout is simulated with its own
       contact heads, about 69 ohm each at 0.5 um, so the extracted bleeds and the cascode-base
       divider sit 0.7 to 1.4% above the schematic. LVS merges the segments and does not see it.
     - low
     - None. The divider's halves move alike, so vcas stays at vcc / 2, and the bleeds carry
       tens of microamps.
     - ``amux_eye`` of ``signoff/amux.toml`` on the extraction at tt, ss and ff (525.4, 497.0 and
       550.5 mV in the clean-clone CI run of 8eed05c), and the AMUX block bench on the extraction
       (``signoff sim signoff/jabrio.toml amux`` at commit 1e440ba, every row met), with the figures
       in ``doc/blocks.md``.
   * - R38
     - With the extraction in the lane, the first start of a data run (the back-end seed with KLU)
       fails its operating point at tt on some channels after about 360 s, and the next start
       converges, so those channels cost about twice the CPU.
     - medium
     - None yet. The start order stays while lane run time keeps its recorded attempts.
     - The CPU seconds that every lane run prints: in the clean-clone CI run of 8eed05c the long
       channel at tt took 986 CPU s in ``lane`` and 931 s in ``lane_fixed``, each after one failed
       start (``lane_run_time`` in ``signoff/pending``, and the design note on the lane's operating
       point).

   * - R39
     - The sequencer scored a far-end report in the clock in which it arrived. The report's input
       path, the select of the 270 count bits, the sum of 15 counts and the comparison with the
       best preset fell in one word clock and missed setup by 1.74 ns at the slow Liberty with
       the 5% derate. Flow settings could not recover it.
     - high
     - The trial is scored from the captured counts one clock after the report. Each trial is
       one clock longer, so training takes 19,110 word clocks with the model's far end and at
       most 21,201, against 25,000. The report window that the far end sees is unchanged.
     - ``setup_slack_slow`` of the flow bench (the worst clk_word path keeps 0.42 ns);
       ``training_time`` of the model bench; the logic bench's late-report cases and
       ``tests/logic/check_logic.py``, ``tests/model/check_model.py``.
   * - R40
     - The routed block puts a port buffer after each register flip-flop, so R's outputs leave
       about 0.95 ns after the clk_half pin at the slow Liberty, where the lane's sources at ss
       take the bare kit flip-flop's 0.65 ns. The lane benches simulate an earlier arrival than
       the routed logic gives.
     - low
     - None in the lane. The output delays hold every arrival to the selectors' window at ss,
       and the slow Liberty (1.08 V, 125 C) is slower than the lane's ss corner.
     - ``setup_slack_slow`` of the flow bench (bank B 0.061 ns, R 0.085 ns).
   * - R41
     - A lane bench that prints the lane-wide lv stress, with supplies ramped in both orders and
       iref from a host source of 2.3 V compliance, read 1.94, 1.74 and 2.05 V at tt, ss and ff.
       The power-ups are set by the bias cell's long bleeds, which a fast vdd ramp pumps below
       ground, and the data runs by the retiming flip-flops' master node (1.43, 1.36 and 1.49 V),
       with the selectors' input buffers and the ck2c kit buffer also past vdd by 70 to 90 mV.
       The load trim's off switches took 1.38 V at ff.
     - high
     - The bias cell's amplifier bleed and kick pull-down are narrow, each trim leg of the load
       has a bleed from its switch to vcc, and the retiming flip-flop's keeper gates are short.
       The power-ups then read 1.27 V at ff, and the data runs 1.3513 V (R43).
     - ``lane_lv_stress`` at every corner, listed as out of reach at ff with three attempt
       records.
   * - R42
     - rhigh bleeds in the bias cell stopped the characterisation's power-up at ss, the sel8
       bench's power-up at tt and the rcal bench's operating point at ss, and their two extra
       devices moved the rcal bench's mismatch draws. Narrow MOSFETs at 0.15 um stopped the AMUX
       bench's operating point at ss.
     - medium
     - The bleeds are narrow MOSFETs (0.15/6 and 0.2/16 um), which keep the device list and its
       draws, and a 2 ns step is the characterisation power-up's second try, ahead of uic.
     - Every bench that holds the bias cell, at every corner.
   * - R43
     - In the data runs at ff, 250 terminal pairs of the ring, selectors and retiming flip-flops
       pass 1.32 V by up to 31 mV. Their nodes are kicked 60 to 90 mV past a rail through their
       drivers' gate-drain capacitance by edges of 20 to 40 ps, which the ss timing needs. Slower
       selector inputs cut one such kick by 14 mV for 34 ps of selector delay, and the kit's own
       flip-flop reads 1.48 V in the same bench.
     - medium
     - None. Three recorded attempts show the row out of reach at ff with today's serialiser.
     - ``lane_lv_stress`` in ``signoff/pending`` with its best figure.
   * - R44
     - The rcal comparator's six fixed-seed mismatch samples at tt read 0.08 to 2.41 mV, but the
       draws that two more devices in the bias cell gave read 0.70 to 4.58 mV against 3 mV. Its
       offset over the twelve samples spreads by about 2 mV rms, so the row holds on today's draws
       only.
     - medium
     - None yet. The input dividers and the pair are not resized.
     - ``rcal_offset`` (six samples at tt).

Review of the specification as built
------------------------------------

The lane as built was read at review with its cells, benches, flow constraints, pending list and
attempt records, together with a clean-clone CI run of commit 7a4342f (32 minutes 18 seconds of
wall time, 229 CPU minutes, SIGNOFF OPEN with 70 of 73 items). Its far-end eyes were measured again
from the waveforms by an independent script and agreed with the printed figures within 0.01 mV.
R46 to R50 are cases of the trained launch that fixes R45. The trained launch is not built yet, so
their last column names the run that will cover each, and ``signoff/pending`` lists the part.
Three more rows, on the second lane and its share of the clock spine, come with that part.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R45
     - The retiming capture holds 53.9 ps early at ss and 5.8 ps late at ff (41.4 ps in a 10 ps
       scan) against 100 ps, because the select path takes 313 ps at ff and 638 ps at ss from the
       ring's edge and the capture edge is fixed. A capture edge that moves takes the flip-flops'
       output into the 2 GHz boundary's room, and a host skew of about 40 ps between ck2c and ck2
       at ff gives bit errors.
     - high
     - The launch is trained. ck2c and load reach the ring through ``ring_delay``, a CMOS delay
       with a 4-bit code, and the sequencer picks the code from a sweep on the model before
       calibration. The capture stays on the falling ck2c edge at the pin.
     - Not built yet. ``phase_retime_early`` and ``phase_retime_late`` of the CMOS phase bench at tt, ss and ff,
       each at the code that the logic chooses on the model at its corner, and the same scans at
       the four crossed corners outside CI (``make crossed``).
   * - R46
     - Delaying the ring moves the selectors' reading windows later against the register, so
       output delays taken at one code do not bound every arrival.
     - medium
     - The flow's output delays cover every code at every corner, setup from code 0 at ff and hold
       from code 15 at ss. The model checks the register's window at the selector inputs for each
       code.
     - Not built yet. ``setup_slack_slow``, ``hold_slack_slow``, ``setup_slack_fast`` and ``hold_slack_fast`` of
       the flow bench, with R's and bank B's slacks printed apart; the model's capture decision.
   * - R47
     - A sweep trial scored like a preset, error-free at all three sampler phases, fails at every
       code before calibration: the tt model trace counts 184 and 784 errors on the outer samplers
       at preset 6. The code stays at its default and the launch is never trained.
     - high
     - The sweep scores each code on the centre sampler at the lowest threshold, where a failed
       capture flips whole selector streams.
     - Not built yet. The logic bench's case in which the outer phases count errors at a good code and the sweep
       must still choose it.
   * - R48
     - The sweep changes the code seventeen times after load has aligned the ring. A change inside
       a clock phase, or a binary change through distant taps such as 7 to 8, gives a runt, extra
       or missed edge. The ring stays one-hot but whole phases off the register: one phase early at
       ss reads phase 0 at 539 ps, before R's word at 653 ps.
     - high
     - The code changes only on the delayed clock's low phase, and one tap at a time.
     - Not built yet. The ``ring_step`` rows at tt, ss and ff: a transistor bench of ``ring_delay`` and the ring
       with code steps during the run, which checks every edge and the ring's alignment to load.
   * - R49
     - CMOS delay doubles from ff to ss in this kit, so a span of 750 ps at ff is 1,500 ps or more
       at ss. Codes above about 1,626 ps at ss move phases 3 and 7 four ck2c edges later, past the
       register's next word (hold slack about -0.27 ns at the fast Liberty).
     - high
     - Sixteen taps spanning at least 600 ps at ff, at most 1,400 ps at code 15 at ss with the
       insertion delay, and no step over 100 ps at ss.
     - Not built yet. The ``ring_delay`` block rows at tt, ss and ff, and the flow bench's slack rows.
   * - R50
     - With every count timed out, training takes 21,201 + 16 x 257 = 25,313 word clocks, over the
       25,000 of the specification.
     - medium
     - A sweep trial waits at most 32 clocks for its counts, and the sweep ends at its first
       time-out with the default code and a flag. Training then takes about 21,254 word clocks,
       and at most 23,777.
     - Not built yet. ``training_time`` of the model bench at tt, ss and ff, and the logic bench's case with a
       silent far end.
   * - R54
     - Eye heights moved by up to 7% between the clean-clone CI runs of 53e1c46 and 8eed05c, whose
       lanes differ only in two bleeds of the bias cell, and the cause was not found. Each data run
       solves a fresh operating point, and the DAC gate line's filter (10 kohm with about 7 pF)
       settles in about 75 ns against a data window of 12.5 ns.
     - medium
     - The lane bench prints nbias, ndac and the main DAC current at the start and end of each data
       run and fails beyond 1% from the power-up state. The cause of the spread is found and
       written down.
     - Not built yet. The lane bench's bias figures on both channels at tt, ss and ff in CI.
   * - R55
     - Every CML tail and DAC unit takes its bias as a bare gate voltage referred to an ideal vss,
       and a few mV of ground drop under 77 mA moves each tail by 1 to 1.3% a mV.
     - medium
     - The two-lane bench refers the bias lines to each lane's own vss after the package model. A
       tail that moves more than its margin gets a local current reference.
     - Not built yet: the two-lane bench's eyes and saturation at tt.
   * - R56
     - The pads carry diodes to vcc and vss but nothing joins vcc to vss, so a positive
       pad-to-vss discharge finds no path but the CML stacks.
     - medium
     - A vcc rail clamp beside the pads when the output stage is drawn. Until then the datasheet
       states that the die's supply pads must carry one.
     - Open: no rail clamp is drawn. The drawn output stage's configuration will cover it.
   * - R57
     - The lane netlist held no ``rcal``, so the lane could not calibrate. Trim 32 reads 56.08 ohm at ss.
     - high
     - ``rcal`` in ``lane`` on g0 to g5 and nbias, with rref, rcal_enable and rcal_high as lane ports.
     - ``tests/lane/check_lane_replica.py``, the lane benches.
   * - R58
     - The datasheet put rref to vss, gave the DACs' FFE step as the registers', and left out the clock drive.
     - medium
     - rref to vcc, the presets' FFE figures and the clock drive stated.
     - The driver and lane benches.

No requirement of the specification was eased by any fix.
