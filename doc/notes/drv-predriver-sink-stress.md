# Predriver sink drain against its body

The first predriver had an lv NMOS cascode on each follower output, with its gate at 0.48 vcc. We counted only drain to gate and drain to source. The follower output sits near 1.6 V at tt, and that is the drain of the cascode against a body at vss, so the device saw more than 1.32 V in normal operation.

We replaced the lv cascodes with npn13G2 cascodes (Nx=2) whose base is held at 0.52 vcc by an rppd divider. The lv mirror below now sees at most 0.78 V, and the cascode base-collector junctions stay within 0.13 V forward at the low output.
