# Lane-wide lv stress, first trial

The lane bench does not yet print the highest voltage across an lv device of the whole lane. We
tried it once on the deck without the register: `driver lv-pairs` on the lane's data deck with
the lane's netlists and the channel (2,843 terminal pairs on 692 nodes), every one of those
nodes written from the power-up in both orders, and `driver lv-stress` on the result. The long
channel at tt on the schematic, trained codes 0/44/63 and trim 30, run alone by hand:

| power-up | highest voltage | across |
|---|---|---|
| vdd first | 2.543 V | ground and the bias cell's kick node |
| vcc first | 1.936 V | vdd_bias and the bias cell's amp_bias node |

Both are in the bias cell, and both are over the 1.32 V bound, so the row cannot be added as met.
Neither figure is yet a finding on the design, because the lane's power-up is not a stress
bench:

- With vdd first, vdd is a DC source under `uic`, so it steps from 0 to 1.2 V in the first time
  step while every node starts at zero. The driver bench ramps vdd over 10 ns and covers each
  order with a stepped DC sweep as well.
- With vcc first, iref is an ideal 100 uA source from a host net at vcc, on from time zero, so it
  pushes the unpowered bias cell's input up until something conducts. A host's current source
  has a compliance set by its own supply.

The vcc-first power-up cost 82 CPU s on top of the lane's other runs. The row needs ramped
supplies in both orders, a host current source with a stated compliance, and the data run's lv
nodes written in each mode. It stays in `signoff/pending` until those are built.
