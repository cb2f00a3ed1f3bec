# The lane from the register's outputs fails at ss

The first clean-clone CI run of the lane decks without the register (commit 9819f28, on this
machine) passed at tt and ff and failed at ss:

- `lane` at ss, long channel: the far-end record lost its alignment, with 17 errors in the 60
  bits that the eye measure could place (latency 106 UI, eye -332.55 mV). At tt and ff both
  channels carried 132 bits without an error.
- `phase_cmos` at ss read -279.9 mV at the table phase, a wrong bit, so both of its boundaries
  read 0 ps. The same bench on the kit buffers (ck2c and load through sg13g2_buf_4 and
  sg13g2_buf_2, the register's outputs through sg13g2_buf_2) had read 104.3 ps early at ss.
- The data runs' operating points at ss failed from the back-end seed with KLU on both channels,
  each after about 25 minutes of gmin and source stepping. The long channel then converged from
  the bias seed with the default solver. The short channel's back-end seed with the default
  solver was still in source stepping 35 minutes later.

## What was ruled out

- The cascoded latch and mux2 tails: `phase_cmos` at ss with the earlier latch and mux2 cells
  (`signoff sim` on a copy of that commit) read -290.3 mV at the table phase as well.
- The ck2c source's crossings: the ss drive table's ramp behind 945 ohm on 55.6 fF, worked out as a
  linear RC over a whole period, crosses 50% within 2.3 ps of the kit buffer's pin in the drive
  deck at every edge from 3 to 5 ns, and swings 0.05 to 1.01 V where the kit's pin swings 0.03 to
  0.96 V.

## What is left

The cause is not found yet. The retiming capture holds only about 54 ps early at ss on the kit
buffers (the design note on the retiming capture), so a small shift of ck2c, load or a register
output against the kit cell's may be enough to move that capture past its edge, but no run has
shown which. The next runs to make are `phase_cmos` at ss with each pin in turn back on its kit
cell, and the data run's starts at ss with the default solver first.
