# Clock pin termination

The first `ckbuf` terminated each clock pin in 50 ohm to vcc. A DC-coupled bench source that swings
between vcc - 0.6 V and vcc then drives 6 mA a clock into vcc on average, 18 mA for ck2, ck4 and
ck8, which the lane bench counted as the lane's own supply current (2.8 pJ/bit).

The pins now see 100 ohm across them, two 50 ohm rppd legs to a centre tap. The tap is decoupled
by 1 pF of cap_cmim and held at 0.88 vcc (vcc - 0.3 V at tt) by a 12 kohm and 88 kohm rppd divider,
25 uA from vcc a buffer. The bench's sources swing 0.6 V each side around vcc - 0.3 V behind 50 ohm,
so the pins still see 0.3 V a side, now centred on vcc - 0.3 V and not on vcc - 0.15 V, and no
current flows between the source and the tap.

The termination stays inside `ckbuf`, the cell at each clock pin, so the lane, the block benches
and the phase benches all have it with no change to their netlists. The scans after the repair ran
with it at tt, ss and ff, and the eyes at the table phase (256 to 284 mV at the AMUX outputs) are
within 6 mV of those before.
