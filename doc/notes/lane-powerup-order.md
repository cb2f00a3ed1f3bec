# Power-up with vdd ramping under vcc

The first power-up deck ramped vcc and vdd together over 20 ns. It stopped with a time step too
small in a driver pair (xpostn) when vdd crossed about 0.7 V, at the same instant whatever the
integration method, iteration limit, gmin or shunt. With self-heating off in the post pair it
stopped in the pre pair instead, and with self-heating off everywhere in the 8 GHz clock buffer.
Holding the DAC codes at zero did not help, and neither did a slower ramp or vcc coming up after
vdd while vdd still ramped.

A power-up with vdd already up and vcc ramping behind it runs through at tt. The bench uses that
order. The failing order is a simulator stall, not a circuit fault we have shown, and power-up in
either supply order remains a case for the driver and lane benches (lv_stress), which are not built
yet.
