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

## The cause: the ck2c source

With ck2c and the retiming flip-flops' clock back on their sg13g2_buf_4 cells, and the register's
outputs and load still on the drive table's sources, `phase_cmos` at ss reads +240.7 mV at the
table phase (`signoff sim` on a copy of commit c0de4a4 with that one change). The ck2c source
therefore moves the CMOS front end at ss, although as a linear RC its crossings match the kit
buffer's within 2.3 ps. At ss the kit buffer's 20-80% edges on ck2c are 142 and 105 ps in a 500 ps
period, and its pin never reaches either rail. The likely reason is that the ring's and the
flip-flops' input current on the pin then sets the crossings, and a resistor passes it differently
from the buffer's output stage. No run has shown that mechanism.

## The fix

ck2c is driven by its kit buffer at the corner in the lane decks and in `phase_cmos`: an ideal
30 ps ramp at ck2c's table time into sg13g2_buf_4, which drives the pin and its wire load. In the
lane decks the buffer sits on the bench's vddb with the tie cells, so its draw (about 0.01 pJ/bit,
55 to 88 fF at 1.2 V and 2 GHz) is not in the lane's energy, as the ck2c source's was not. The
register's outputs and load stay on the drive table's sources. The data run's starts at ss now try
the bias seed with the default solver first.

Single-bench runs (`signoff sim` at ss, on the schematic, commit eba2700, each with its own drive
run and characterisation):

- `phase_cmos`: table phase +240.7 mV, early margin 103.9 ps, late 150 ps (the whole scan); the
  retiming capture 53.9 ps early and 150 ps late. The bench on the kit buffers had read 104.3 ps
  early before the register boundary.
- `lane`: 0 errors in 132 bits on each channel; long eye 131.75 mV and 0.7531 UI, short eye
  286.33 mV and 0.8755 UI, energy 10.742 and 7.777 pJ/bit, model eye error 6.16%. Both channels'
  operating points converged at the first start, in 68.5 and 92.2 s of wall time; the channels
  cost 950.15 and 984.44 CPU s with their power-ups (41.99 and 39.52 s). The flip-flop lane at ss
  had read 127.74 mV and 0.735 UI long and 297.11 mV short.
