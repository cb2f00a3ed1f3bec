# Lane-wide lv stress, attempt 2: the ring stage's keeper gates

The ring stage's master node passes vdd by up to 86 mV and ground by 77 mV in the lane at ff. We
tried the keeper pass gates of the stage (0.3 um) at the input pass gate's 0.74 um, so that their
channel charge cancels the input gate's, and at 0.15 um, to inject less. Each was run in a copy of
the sel8 bench deck at ff (ring, selector and level shifter from kit flip-flops, schematic) that
writes every ring and selector node and reads the highest voltage across each lv device as the
lane bench does. Today's stage reads +93 and -106 mV past the rails there.

| keeper gates | above vdd | below ground | selector delay |
|---|---|---|---|
| 0.3 um (today) | 93 mV | 106 mV | 144.18 ps |
| 0.74 um | 124 mV | 110 mV | 144.21 ps |
| 0.15 um | 92 mV | 105 mV | 144.17 ps |

The keeper is not the cause. The edge comes from the clock inverters through the input pass
gate's overlap, and the node follows it before the pass gate or the keeper can hold it. Neither
change was kept.
