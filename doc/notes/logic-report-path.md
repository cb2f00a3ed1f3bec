# Far-end report path at the slow corner

The first flow run of the logic missed setup by 1.74 ns at the slow corner (1.08 V, 125 C, 5%
derate). The path ran from report_trial through the trial-number compare and the capture mux,
through the sum of the 15 counts of `trial_score`, and into the comparison with the best preset
that loads best_sum, all in one 8 ns word clock behind the report's 2.4 ns input delay. No setting
of the flow can take 1.74 ns out of a path of about 30 cells, and the report comes from outside
the block, so its input delay cannot be assumed away.

The sequencer already registers the report's counts. It now scores the trial from those
registers, one clock after the report arrives, so the input path ends at the capture register and
the sum and comparison have a whole clock of their own. Every trial is one clock longer: training
takes 19,110 word clocks with the model's far end and at most 21,201 when every trial times out,
against 19,093 and 21,184 before and the specification's 25,000. A report is still taken from
clock 64 to clock 1215 of its trial, so the window that the far end sees is unchanged, and the
logic bench's late-report cases keep their places.
