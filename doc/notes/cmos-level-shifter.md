# Level shifter headroom and stress

## Floating emitter of the off cascode

The first cmos2cml had its cascode bases at 0.6 vcc and no path from the emitters to ground other than the switches. The emitter above the off switch floated to within a few tens of millivolts of the base, and that switch saw 1.42 V from drain to gate at tt, over the 1.32 V limit. Each emitter now has a 100 kohm rppd bleed to vss. The off emitter then sits one junction (at about 10 uA) below the base, near 1.0 V, also with vdd and nbias absent.

## Tail headroom

With 4 um switches the tail node sat at 0.35 V at tt and 0.31 V at ss, because the on switch needed 0.83 V of gate drive for 0.4 mA. The tail left saturation and the current fell to 0.37 mA. The switches are now 10 um wide (two fingers) and the bases sit at 0.68 vcc, which puts the on emitter near 0.85 V and the tail node at 0.48 V (tt), 0.43 V (ss) and 0.56 V (ff).

## Supply current

The divider (10 uA) and the two bleeds (about 18 uA) come on top of the 0.4 mA tail, so the cell draws about 0.42 mA from vcc at tt, 5% over its budget. A larger divider and bleed resistance would save part of it at the cost of more rppd area.
