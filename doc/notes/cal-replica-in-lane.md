# Calibration replica in the lane

The lane netlist held `trim_shift` and the two `load_trim` cells on the gate lines g0 to g5, but no
`rcal`. No subcircuit that `tools/gen_lane.py` writes (`front_end`, `serialiser`, `streams`, `lane`)
placed the replica, and the lane had no port for the reference resistor, the replica's enable or
its comparator output. The replica was simulated only in the benches that place it beside their own
`trim_shift` (the rcal bench, the driver bench and the characterisation), and the lane benches took
the trim code from the model's calibration as a pin value. Every calibrated row therefore held on a
circuit that the lane netlist did not contain. A chip built from that netlist would leave the
logic's rcal_high undriven, so the successive approximation could not find a code. At the fallback
code of 32 the driver block bench reads 56.08 ohm at ss (the block table, tree of commit 7a4342f),
outside 45 to 55 ohm.

## Fix

- `rcal` is placed in `lane` on g0 to g5, the lane's nbias and the trim group's supply nets, beside
  the loads, so the code that the logic finds on the replica is the code that the loads take.
- Its reference, enable and comparator output are lane ports with the names that the logic uses:
  `rref`, `rcal_enable` and `rcal_high`. Each carries a 30 fF wire estimate to the lane's edge, and
  each gate line now carries 15 fF for its run past the replica.
- The lane benches tie rcal_enable low through the code tie cell, put the 1 kohm reference from
  rref to the host's vcc, and load rcal_high with a kit buffer's input in place of the logic's
  synchroniser. The replica's nodes join the bias cell's and the translator's in the seed of the
  data run's operating point.
- The stand-in lane takes the three ports, with rref's 2 Mohm divider load and rcal_high held low.

With rcal_enable low the replica draws only its input divider, about 1.25 uA from vcc, and its
comparator sits with its tail off. In the clean-clone CI run of commit acc6225 (schematic with the
extracted AMUX) the trim group drew 62 uA from vcc at tt. Every lane row held where it held before,
and the eyes moved by under 1% against the CI run of 8eed05c but for the long channel at ss, which
read 121.21 mV against 126.98 mV at the same codes, inside the spread that the data run's operating
point gives (the design review, R54). The lane-wide lv stress stayed at 1.3513 V at ff, and the
replica's own 57 terminal pairs read at most 1.2920 V there (g3 against the bit-3 switch drain in
the long channel's data run, read with `build/bin/driver lv-stress` from that run's ff folder).

## Check

`tests/lane/check_lane_replica.py` reads the generated netlists. It requires exactly one `rcal`,
placed in `lane`, on the same six nets as both loads' trim gates and the translator's outputs, with
rref, rcal_enable and rcal_high on lane ports that no other block uses, and on the bias cell's
nbias. It failed on the lane as it stood, with no rcal instance found. Three patches applied to a
copy of the generator (replica left out, g0 and g1 crossed, enable tied to vss inside the lane)
must each fail their case.

The benches' lane instance line grows from 103 to 106 nodes. ngspice 45 leaves a port past the
100th unconnected, with no warning, when its net has the name of a `.param`, so the same test
checks that the benches' nets past the 100th are clear of every parameter name that signoff sets.
