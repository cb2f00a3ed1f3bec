.subckt tap_dac c0 c1 c2 c3 c4 c5 tail ndac vdd vss lsb=1

* Every bit is built from one sub-unit of 31.75 uA (2 for pre, 3 for post, 10 for main),
* so the taps and bits ratio exactly. Current per width grows with width in this kit
* (a 1.6u device gives 13 % less per micron than the 5u unit), so the sub-unit width
* was found by simulation, 1.805u for 31.75 uA at ndac.
.param subunits = {floor(lsb/0.31746 + 0.5)}

* CURRENT UNITS
xu0 tail g0 vss vss sg13_lv_nmos w=1.805u l=0.5u ng=1 m={1*subunits} as=0.614p ad=0.614p ps=4.29u pd=4.29u   $ 1 LSB
xu1 tail g1 vss vss sg13_lv_nmos w=1.805u l=0.5u ng=1 m={2*subunits} as=0.614p ad=0.614p ps=4.29u pd=4.29u   $ 2 LSB
xu2 tail g2 vss vss sg13_lv_nmos w=1.805u l=0.5u ng=1 m={4*subunits} as=0.614p ad=0.614p ps=4.29u pd=4.29u   $ 4 LSB
xu3 tail g3 vss vss sg13_lv_nmos w=1.805u l=0.5u ng=1 m={8*subunits} as=0.614p ad=0.614p ps=4.29u pd=4.29u   $ 8 LSB
xu4 tail g4 vss vss sg13_lv_nmos w=1.805u l=0.5u ng=1 m={16*subunits} as=0.614p ad=0.614p ps=4.29u pd=4.29u   $ 16 LSB
xu5 tail g5 vss vss sg13_lv_nmos w=1.805u l=0.5u ng=1 m={32*subunits} as=0.614p ad=0.614p ps=4.29u pd=4.29u   $ 32 LSB

* TAIL BLEED
* Holds the tail near 1 V when the code is 0 or the predriver is off, with or without
* vdd and bias, at the cost of about 12 uA (0.2 pre LSB) in mission mode.
xbleed tail vss vss rppd w=0.5u l=97u   $ 50 kohm

* GATE SWITCHES
xsw0 c0 cb0 g0 ndac vdd vss tap_dac_switch
xsw1 c1 cb1 g1 ndac vdd vss tap_dac_switch
xsw2 c2 cb2 g2 ndac vdd vss tap_dac_switch
xsw3 c3 cb3 g3 ndac vdd vss tap_dac_switch
xsw4 c4 cb4 g4 ndac vdd vss tap_dac_switch
xsw5 c5 cb5 g5 ndac vdd vss tap_dac_switch

.ends tap_dac

.subckt tap_dac_switch c cb gate ndac vdd vss
xinvn cb c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ static code, smallest practical
xinvp cb c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ twice the n width for balance
xpassn gate c ndac vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ carries no DC, only settles the unit gates, 0.6 V of drive at ss
* No PMOS pass: with vdd absent its gate sits at 0 V and it passed ndac, which the host's iref
* holds up, to every unit, so the DACs ran at full scale.
xoff gate cb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ holds the unit gates at vss, leakage only
.ends tap_dac_switch
