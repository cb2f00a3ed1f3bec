Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and worked from the
requirements and the plan alone. Each row below is a fault they showed with a failing case, the fix
that went into the plan, and the run or test that covers it. Where the covering part is not built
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
     - Not built yet (logic and model). Listed in ``signoff/pending``.
   * - R4
     - Return loss had 15 fF of margin at typical and 50 ohm, and falls to 7.9 dB at ss and 52 ohm.
     - high
     - Capacitance budgeted at ss, 300 fF a side. Driver pairs may run at up to 1.5 times the
       peak-fT density. T-coil as the fallback.
     - ``pad`` bench (pad and ESD capacitance at 8 GHz, every corner), ``driver_block`` return
       loss. The locked return loss row needs the driver bench, which is not built yet.
   * - R5
     - Trim legs made of PMOS channels lose conductance at the mission drop, and odd-mode Rout at ss
       reaches 56.9 ohm.
     - high
     - Each trim leg is an rppd resistor with a PMOS switch of at most 10% of it. The range covers
       rppd from 10.4% low to 11.7% high.
     - ``load_trim`` first cut and ``driver_block``. Calibration and the output resistance rows are
       not built yet.
   * - R6
     - A calibration that cannot succeed was never flagged.
     - high
     - Check step after the search, trim 32 and a flag on failure.
     - Not built yet (logic). Listed in ``signoff/pending``.
   * - R7
     - A far-end count that never arrives read as zero errors.
     - medium
     - Valid bit, 128-clock time-out, all trials timed out ends in long mode with a flag.
     - Not built yet (logic). Listed in ``signoff/pending``.
   * - R8
     - The model took its pulse responses at the mid trim code, 5.6% high at ss.
     - medium
     - The model calibrates first, then takes the block runs at the calibrated code.
     - Not built yet (model). Listed in ``signoff/pending``.
   * - R9
     - In short mode an off tap DAC node floats to vcc less two junctions, up to 1.70 V at ff.
     - medium
     - A small bleed on each tap DAC node, and a row on the voltage across every lv device.
     - Bleed in ``tap_dac``. The lv_stress row needs the driver bench, not built yet.
   * - R10
     - The CI estimate left out block runs and the planted faults.
     - medium
     - Block runs carry no channel ladder, lane benches run both channels side by side.
     - CI wall time, recorded in the README at each landing.
   * - R11
     - CML tails mirrored from a fixed reference give swings that follow rppd, 335 mV at ss.
     - medium
     - Every CML tail but the driver's is set by a reference voltage across a kit rppd.
     - ``bias`` and ``latch`` benches at tt, ss and ff.

Second review
-------------

A second reading of the plan and the specification, with no simulation, found five more cases.
Each held for the plan as written.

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
     - Not built yet. Listed as ``trim_translator`` in ``signoff/pending``. The benches apply the
       gate levels directly until then.
   * - S2
     - A powered-down AMUX or latch lets its lv tail drain float to about 1.6 V at ff, and the
       stress row, taken from the driver bench, never sees it.
     - high
     - Every lv tail node that can turn off carries a bleed or a clamp that works without vdd or
       bias (AMUX, latch, mux2, clock buffer, predriver, level shifter, tap DAC).
     - Rows ``amux_off_stress``, ``amux_nobias_stress``, ``latch_off_stress``,
       ``latch_nobias_stress`` and ``shifter_off_stress`` at every corner. The lane-wide stress
       figure in both modes and both power-up orders is not built yet (``lane_lv_stress``).
   * - S3
     - If short mode misses its eye, training picks a long-mode preset, and the short-channel rows
       then pass at 20 mA.
     - high
     - The lane bench fails unless training on the short channel ends in short mode, and takes the
       short-mode figures only from a run at 10 mA with both taps off.
     - Not built yet (``short_mode_selected``).
   * - S4
     - The calibration check retests the code next to the comparator threshold, so comparator
       noise rejects good parts and leaves the trim at 32.
     - medium
     - The check tests codes 0 and 63, which must give opposite comparator results.
     - Not built yet (``calibration_check``).
   * - S5
     - The slow-corner eye row can be met with the schematic AMUX, because the lane is built from
       the schematic files and no extraction enters it.
     - high
     - Once the AMUX is drawn, the lane bench extracts it, uses that netlist for the main tap and
       its model runs, and fails if the extraction is missing.
     - Not built yet (``amux_extracted_in_lane``).
