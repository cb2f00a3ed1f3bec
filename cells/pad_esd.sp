.subckt pad_esd pad vcc vss

* PAD METAL
* Wire estimate, not a kit model: 80 um octagonal pad drawn as the kit's bondpad
* (TopMetal2 plate, TopMetal1 and Metal5 rings) about 11 um above the substrate.
* The plate gives 17 fF over its area, its fringe and the two rings bring it to about 50 fF.
cwpad pad vss 50f

* ESD CLAMPS
xesd_up vcc pad vss diodevdd_4kv    $ 4 kV rather than 2 kV, the lane output leaves the module on a host connector
xesd_down vcc pad vss diodevss_4kv  $ same rating on the ground side

.ends pad_esd
