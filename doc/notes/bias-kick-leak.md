# Start-up kick leaking into the core

With the first pull-down (w=0.5u l=20u) on the kick node, the pull-down carried 5.4 uA at ff, as much as the half-size copy of the sense current. The kick node then rested at 0.80 V with vdd at 1.26 V, and the kick PMOS leaked 1.2 uA into `core_a` in normal operation, which shifts the reference. We made the pull-down longer (l=40u, about 2 uA) and the sense copy 1:1 (about 9 uA), so the kick node now sits within 0.1 V of vdd and the leak is below 0.1 nA at every corner.

The pull-down is now 0.2/16 um, the same W/L with a sixth of the channel charge, which a fast vdd ramp had pumped into the kick node.
