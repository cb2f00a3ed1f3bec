# Power-up order in the driver bench

The first lane stalled with a time step too small in a driver pair when vdd ramped under a live vcc (`doc/notes/lane-powerup-order.md`). The driver bench therefore reads the lv stress of both power-up orders from stepped DC sweeps of the late supply under the early one, 50 mV a step, with the host's 100 uA in `iref` and the trim code at vdd levels through `trim_shift`.

We also ran both orders as transients on the driver bench circuit at tt (predrivers, tap DACs, driver, loads, pads, `trim_shift`, `rcal` and the bias cell, without the AMUXes, latches and clock buffers), with the late supply ramped over 20 ns and 40 ns simulated. Run by hand with ngspice from the deck that the driver bench writes for its stress sweeps:

| late supply | tap DAC | result | CPU |
|---|---|---|---|
| vdd | NMOS pass only | ran through | 32 s |
| vdd | first cut, NMOS and PMOS pass | ran through | 46 s |
| vcc | NMOS pass only | ran through | 45 s |

The stall does not occur in the driver path alone, with or without the DAC's PMOS pass. Its cause lies in the serialiser's CMOS, whose flip-flops and latches become bistable while vdd rises through about 0.4 to 0.9 V inside a long time step. Newton then overshoots by volts until a PSP evaluation returns NaN. The design note on power-up with vdd ramping under vcc gives the runs and the bench's fix. Every DC run here also prints the model's warning that its temperature limiting function received NaN, once a run.

The transients are not part of the driver bench, to keep its CPU time down. Their highest lv voltage was not read.
