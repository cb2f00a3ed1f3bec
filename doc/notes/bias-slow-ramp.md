# Time-step failures during start-up

A start-up run with 100 us ramps stopped with "timestep too small" in the unit diode at about 151 us, while vdd was near 0.6 V and the core was switching on. The transient had no maximum step, and with a 100 ns maximum step that run completed. The failure came back with the final sizes, though, at 10 ns ramps (ff) and 100 us ramps (tt), always in an HBT of the vcc-first copy and always as the core switched on. The same runs had printed "The temperature limiting function received NaN" during the first operating point.

Both symptoms come from the self-heating node of npn13G2. The three HBTs in this cell dissipate under 10 uW each, less than 0.1 K of heating, so we set selft=0 on them. Single-device Vbe moves by less than 0.1 mV, and every ramp from 10 ns to 100 us now completes at all corners. The bench also sets a 20 ns maximum step and prints no start-up figure when its transient does not reach the end.
