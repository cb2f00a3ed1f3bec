# Lane-wide lv stress, attempt 1: a short keeper in the retiming flip-flop

The retiming flip-flops' master node dipped to -0.23 V as ck rose, 1.49 V across the master
inverter at ff. The keeper pass gates (0.3/1 um) lose their channel charge onto that node when
they turn off, and the input pass gate's n side is not yet on to return it. We cut them to
0.15/0.3 um, about a seventh of the gate area, which leaves the keeper a little stronger.

In the lane run at ff on the schematic with the extracted AMUX (`signoff sim` of lane, with this
change, the load trim's bleeds and resistor bleeds in the bias cell, which are narrow MOSFETs
since), the master node stayed between -0.075 and 1.325 V and the lane's figure fell from 1.4923
to 1.3513 V. The power-ups read at most 1.2663 V. The data runs still miss 1.32 V on 250 terminal
pairs of the ring, the selectors and the retiming flip-flops, 60 to 90 mV past a rail on edges.
In `signoff sim` of phase_cmos at ss the retiming margins were 53.9 ps early and 150 ps late, as
before. The change is kept.
