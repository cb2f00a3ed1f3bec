# Replica ratio

The first `rcal` replica kept the load's resistor lengths and made every leg 20 times narrower, down to 0.5 um, with the trim switch widths divided by 20. Against a load at 10 mA the replica at 0.5 mA read 2.3 % high at code 0 at tt, and 1.6 % and 3.3 % high at ss and ff, so the error moved with the corner. The narrow fixed leg does not scale with width in this kit.

Each replica leg now keeps the width of its load leg and is made about 20 times longer, with one common length factor fitted at tt against the load at its mission current. The ratio to 20 loads is then 0.9997 at tt, 1.0075 at ss and 0.9934 at ff at every code, which moves the calibrated load by under 0.4 ohm.

A scratch check also showed the replica leg of bit 2 carrying almost nothing. Its switch drain was called `s2`, the same name as the comparator's second-stage output, so the leg was tied to that node. The comparator node is now `stage2`.
