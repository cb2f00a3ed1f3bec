# Lane-wide lv stress, attempt 3: slower selector input buffers

The selector's second input inverter (dd) passes vdd by up to 86 mV in the lane at ff while its
input rises in about 40 ps. We halved the first inverter of each input (0.5 and 1 um), so that
the second one sees a slower edge. In the copy of the sel8 bench deck at ff that reads every ring
and selector device (attempt 2), the dd nodes fell from 77 to 63 mV above vdd, still over the
60 mV that 1.32 V leaves at ff, and the selector's delay grew from 144.18 to 178.03 ps. At ss the
select path already sets the retiming capture's early side (53.9 ps against 100 ps), so the
change was not kept.

The kick on a CMOS node is the gate-drain charge of its driver and of the pass gates on it,
against the node's load and what the driver returns within the edge. A wider driver raises both
its charge and its return, so at a given edge rate only more load on the node or a slower edge
lowers the kick, and either costs the same delay. The edges that give the serialiser its
timing at ss give 60 to 90 mV at ff. In the same bench deck at ff, the kit's own flip-flop
(sg13g2_dfrbpq_1) read 1.4792 V across its internal devices, with a node 0.22 V below ground.
Only a serialiser whose edges are slower at ff than at ss, or whose supply follows the corner,
would meet 1.32 V, and neither is built. The design note on the lane-wide lv stress gives the
node list.
