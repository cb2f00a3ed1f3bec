# Power-up order in the driver bench

The first lane stalled with a time step too small in a driver pair when vdd ramped under a live vcc (`doc/notes/lane-powerup-order.md`). The driver bench therefore reads the lv stress of both power-up orders from stepped DC sweeps of the late supply under the early one, 50 mV a step, with the host's 100 uA in `iref` and the trim code at vdd levels through `trim_shift`.

We also ran both orders as transients on the driver bench circuit at tt (predrivers, tap DACs, driver, loads, pads, `trim_shift`, `rcal` and the bias cell, without the AMUXes, latches and clock buffers), with the late supply ramped over 20 ns and 40 ns simulated. Run by hand with ngspice from the deck that the driver bench writes for its stress sweeps:

| late supply | tap DAC | result | CPU |
|---|---|---|---|
| vdd | NMOS pass only | ran through | 32 s |
| vdd | first cut, NMOS and PMOS pass | ran through | 46 s |
| vcc | NMOS pass only | ran through | 45 s |

The stall does not occur in the driver path alone, with or without the DAC's PMOS pass, so its cause lies in the blocks that the lane adds (AMUXes, latches, clock buffers and the CMOS serialiser). We have not found it. The first lane saw the stall move from the post pair to the pre pair and then to the 8 GHz clock buffer as self-heating was turned off in each, which points at the npn13G2 thermal node when many tails switch on at once. Every DC run here also prints the model's warning that its temperature limiting function received NaN, once a run.

The transients are not part of the driver bench, to keep its CPU time down. Their highest lv voltage was not read.
