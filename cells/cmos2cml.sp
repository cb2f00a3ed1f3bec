.subckt cmos2cml in inb outp outn nbias vcc vdd vss

* LOADS
xrlp vcc outp vss rppd w=2u l=5.3u   ; 700 ohm, 0.4 mA gives 280 mV
xrln vcc outn vss rppd w=2u l=5.3u   ; 700 ohm

* CASCODES
xqp outn vb ep vss npn13G2 Nx=1      ; 0.4 mA, well below peak fT current, small collector
xqn outp vb en vss npn13G2 Nx=1      ; 0.4 mA

* CASCODE BASE
* The divider runs at 10 uA to keep close to the cell budget, and the capacitor holds vb
* against the base current steps when the pair switches.
xrb1 vcc vb vss rppd w=0.5u l=155u   ; 80 kohm, vb at 0.68 vcc puts the on emitter near 0.85 V
xrb2 vb vss vss rppd w=0.5u l=330u   ; 170 kohm
xcb vb vss cap_cmim w=10u l=10u      ; about 150 fF

* EMITTER BLEEDS
* Each emitter is held near vb less one junction at 10 uA. Without them the emitter of an off
* cascode floats to about vb, and the switch below would see 1.6 V from drain to gate, also
* with vdd or nbias absent.
xrep ep vss vss rppd w=0.5u l=194u   ; 100 kohm
xren en vss vss rppd w=0.5u l=194u   ; 100 kohm

* SWITCH PAIR
xmp ep in tail vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; wide, so the tail node keeps 0.43 V at ss
xmn en inb tail vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; same as xmp

* TAIL
xmt tail nbias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u m=4 ; 4 unit tails, 0.4 mA
.ends cmos2cml
