# Comparator headroom at ss

The first `rcal` comparator divided both inputs to 0.425 of their level, near 0.85 V, into an lv NMOS pair with a PMOS mirror load on vdd. At ss (vdd 1.14 V, 105 C) the mirror needed about 0.6 V, which left the pair 0.17 V from drain to source. The pair sat at the edge of saturation and the comparator showed 9.2 mV of offset with no mismatch (rcal bench, ss), against 1.8 mV at tt. The second stage also could not switch, because its PMOS was a single copy of the mirror device against a sink of twice the mirror current.

The dividers now give 0.36 of the input level (0.69 V at ss), the mirror devices are 80u/2u so they need less gate drive, and the second-stage PMOS is two mirror copies so that it balances its sink at zero input. The offset with no mismatch is now 0.45, 0.64 and 0.27 mV at tt, ss and ff.
