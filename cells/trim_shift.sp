.subckt trim_shift c0 c1 c2 c3 c4 c5 g0 g1 g2 g3 g4 g5 pd vcc vdd vss

* The vcc side holds only npn13G2 and rppd, so no lv device of this cell
* sees vcc. Each output is pulled up to vcc by a resistor, pulled down by an npn sink driven
* from the vdd-level code, and caught by an npn clamp one junction below vclamp. The clamp
* junction cancels the junction of the reference, so the low level is vcc - 0.48 vcc
* (1.14, 1.2 and 1.26 V below vcc at ss, tt and ff) whatever the temperature.

* RAIL REFERENCE
xrb1 vcc vb vss rppd w=0.5u l=253u   $ 130 kohm, with xrb2 puts vb at 0.48 vcc, 10 uA
xrb2 vb vss vss rppd w=0.5u l=233u   $ 120 kohm
xrtop vcc vclamp vss rppd w=0.5u l=175u   $ 90 kohm, must equal xre so the junctions cancel
xqd vclamp vclamp rail vss npn13G2 Nx=1   $ diode, puts the rail one junction below vclamp and keeps xqc out of high Vce
xqc rail vb ec vss npn13G2 Nx=1           $ 5 uA from (vb - Vbe)/xre
xre ec en vss rppd w=0.5u l=175u          $ 90 kohm
xmen en pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 5 uA, drain held below vb - Vbe when off

* POWER DOWN
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ static, smallest practical
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ twice the n width for balance

* BITS
xbit0 c0 g0 pd vclamp vcc vdd vss trim_shift_bit
xbit1 c1 g1 pd vclamp vcc vdd vss trim_shift_bit
xbit2 c2 g2 pd vclamp vcc vdd vss trim_shift_bit
xbit3 c3 g3 pd vclamp vcc vdd vss trim_shift_bit
xbit4 c4 g4 pd vclamp vcc vdd vss trim_shift_bit
xbit5 c5 g5 pd vclamp vcc vdd vss trim_shift_bit

.ends trim_shift

.subckt trim_shift_bit c g pd vclamp vcc vdd vss

* CODE GATE
* on = c and not pd, at vdd levels
xinvn cb c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ static code, smallest practical
xinvp cb c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ twice the n width for balance
xnorn1 on cb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ smallest practical
xnorn2 on pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ smallest practical
xnorp1 mid cb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ two in series, twice the inverter p
xnorp2 on pd mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as xnorp1

* SINK
* The base resistor limits the base-collector current to about 20 uA when vcc is absent.
xrbase on base vss rppd w=0.5u l=39u   $ 20 kohm, 0.2 mV drop at the 10 nA base current
xqs g base es vss npn13G2 Nx=1          $ off at base 0 with Vce up to vcc, no lv device on the collector
xrs es vss vss rppd w=0.5u l=87u        $ 45 kohm, 9 uA at tt, more than xrg takes at any corner

* PULL-UP AND CLAMP
xrg vcc g vss rppd w=0.5u l=486u        $ 250 kohm, 5 uA at the low level, sets the 75 ns off edge with three gate loads
xqcl vcc vclamp g vss npn13G2 Nx=1      $ carries the rest of the sink current, about 4 uA, the density of xqc

.ends trim_shift_bit
