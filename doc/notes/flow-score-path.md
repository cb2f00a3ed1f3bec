# Trial scoring at the slow Liberty

The first runs of the flow bench missed setup at the slow Liberty (1.08 V, 125 C, 5% derate) by
1.738 ns, on the 33 clk_word paths that end in the training sequencer's choice (best_sum,
best_score, best_preset and chosen_preset). Every other path met its setup and hold at both
corners, and nothing missed at the fast Liberty. The figures come from the flow bench in
`signoff sim` on the working tree of commit 15ed2c0, with the sequencer as committed there (routed
layout, OpenRCX parasitics).

## Cause

A trial ended in the clock in which its report arrived, and the sequencer scored that report in
the same clock. One clk_word period held the whole chain: the compare of report_trial with
trial_number, the select of the 270 count bits between report_counts and the captured counts
(report_hit reaches every count bit through three levels of buffers), the sum of the 15 counts,
and the compare with the best trial that enables the choice registers.

| start of the worst path | arrival at the slow Liberty | slack |
|---|---|---|
| report_trial[7] (input, 2.4 ns after clk_word) | 10.336 ns | -1.738 ns |
| trial_clock[8] (register, 0.88 ns of clock tree) | 9.261 ns | -0.593 ns |

Even the path from the sequencer's own trial counter missed by 0.59 ns. About 35 cells lie on it,
each taking 0.15 to 0.5 ns at the slow Liberty.

## What the flow could do

The flow's repair after the clock tree stopped at -1.67 ns (42 buffers inserted and 38 cells sized
up). Two more settings, each run up to the clock tree on top of `flow/config.mk`, gained nothing:

- MATCH_CELL_FOOTPRINT = 0, so that the repair may change a cell's footprint: -1.67 ns, with the
  same moves.
- SWAP_ARITH_OPERATORS = 1 with OPENROAD_HIERARCHICAL = 1, so that the repair may swap adder
  architectures: -3.10 ns.

A tighter ABC target (2.5 ns in place of 4 ns) gave a netlist of the same area.

## Fix

The sequencer now scores the counts that it has captured, one clock after the report (the design
note on the far-end report path). The report inputs end at the capture registers, and the sum and
the compare have a clock of their own. With that change the flow bench gives 0.061 ns of setup
slack at the slow Liberty, on a lane port, and the worst clk_word path keeps 0.42 ns (the same
bench on the same tree with the changed sequencer).
