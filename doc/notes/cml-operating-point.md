# Operating point of the latch benches

The latch bench first failed to find an operating point. The first cause was ours: the power-down buffer was wired as A, VDD, VSS, X, while the kit cell sg13g2_buf_2 has the ports X, A, VDD, VSS.

With that fixed, the operating point still failed at tt, because every latch is bistable and starts from a balanced guess. A .nodeset on each latch output and on the buffer outputs makes it converge at tt, ss and ff. A 1 Gohm shunt on every node (option rshunt) made the powered-down case converge at tt but broke the mission case at ss, so we dropped it. The powered-down case is now reached in the same transient, with pd rising after the mission-mode measurements, and needs no operating point of its own.

With the `bias` cell in place of the bench stand-in, the latch bench also needed a start value of 0.52 V on `nbias` before the operating point converged.
