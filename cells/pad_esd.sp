.subckt pad_esd pad core vcc vss

* PAD METAL
* Wire estimate, not a kit model: 80 um octagonal pad drawn as the kit's bondpad
* (TopMetal2 plate, TopMetal1 and Metal5 rings) about 11 um above the substrate.
* The plate gives 17 fF over its area, its fringe and the two rings bring it to about 50 fF.
cwpad pad vss 50f

* ESD CLAMPS
xesd_up vcc pad vss diodevdd_4kv    $ 4 kV rather than 2 kV, the lane output leaves the module on a host connector
xesd_down vcc pad vss diodevss_4kv  $ same rating on the ground side

* PAD LEAD
* The strap to the driver is a short, wide rppd of about 1 ohm, because a subcircuit
* can't join two ports without a device. Narrower would add series resistance that
* the replica doesn't see, wider only adds capacitance (36 fF here).
xlead pad core vss rppd w=200u l=0.5u   $ 1/400 square of 260 ohm/sq plus two 0.35 ohm heads

.ends pad_esd
