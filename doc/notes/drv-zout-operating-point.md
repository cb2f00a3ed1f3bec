# Output impedance deck at ff

The model bench stopped at ff because the output impedance deck of the block characterisation found
no operating point. Dynamic and true gmin stepping, source stepping and the transient operating
point all failed, with NaN in the HBTs' thermal nodes. The deck held the clock pins directly at vcc
and vcc - 0.28 V, had main at ones and the taps at zeros, and left the pads without a far end. The
bias stand-in of the driver bench, a 1 Tohm or 1 Gohm shunt on every node, a lower gmin, the clock
the other way round and all data at zero each failed alone.

The pulse deck of the same script reaches its operating point at every corner. The impedance deck
now uses its circuit and sources held at their first values: the clock through 50 ohm a side with
ck8p low, every data input at zero, and the far end of 50 ohm a side to a decoupled centre node. Each
side then reads Zout in parallel with 50 ohm, and the deck takes the 50 ohm out,
Zout = 1 / (2 / (v(padp) - v(padn)) - 1/50) for a 1 A differential probe. At ff this gives 51.1 ohm
at 10 MHz, against 51.23 ohm from the driver bench's own impedance deck. The model bench then
passes at tt, ss and ff.
