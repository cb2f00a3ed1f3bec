.subckt load_trim out t0 t1 t2 t3 t4 t5 vcc

* The resistors sit over an n-well tied to vcc, because the cell has no vss port.
* Their body terminal goes to vcc.

* FIXED LEG
xfixed vcc out vcc rppd w=24u l=6.55u   $ 74 ohm, with the off legs in parallel 58.8 ohm at code 0

* TRIM LEGS
* A code's step is 95 uS at tt, from a leg with its switch on to the same leg in series with its
* bleed, so code 32 gives 50 ohm and codes 0 to 63 reach 58.8 to 43.6 ohm.
xleg0 out s0 vcc rppd w=0.5u l=11.53u   $ 6.0 kohm
xleg1 out s1 vcc rppd w=0.5u l=5.63u    $ 3.0 kohm
xleg2 out s2 vcc rppd w=0.8u l=4.42u    $ 1.5 kohm
xleg3 out s3 vcc rppd w=1.6u l=4.41u    $ 750 ohm
xleg4 out s4 vcc rppd w=3.2u l=4.41u    $ 375 ohm
xleg5 out s5 vcc rppd w=6.4u l=4.41u    $ 188 ohm, 2.7 mA at a 0.75 V drop with its switch on

* BLEEDS
* An off switch would hold the whole drop from vcc to the pad, 1.38 V at ff while the far end's
* centre capacitor charges after power-up. Each bleed is twice its leg, so an off switch holds
* two thirds of that drop.
xbleed0 s0 vcc vcc rppd w=0.5u l=23.35u  $ 12.1 kohm
xbleed1 s1 vcc vcc rppd w=0.5u l=11.53u  $ 6.0 kohm
xbleed2 s2 vcc vcc rppd w=0.8u l=9.12u   $ 3.0 kohm
xbleed3 s3 vcc vcc rppd w=1.6u l=9.1u    $ 1.5 kohm
xbleed4 s4 vcc vcc rppd w=3.2u l=9.1u    $ 750 ohm
xbleed5 s5 vcc vcc rppd w=6.4u l=9.09u   $ 375 ohm

* SWITCHES
* On at a gate of vcc - 1.2 V, sized at 2.2 kohm um so each is about 11 % of its leg.
xsw0 s0 t0 vcc vcc sg13_lv_pmos w=3.16u l=0.13u ng=1 as=1.074p ad=1.074p ps=7u pd=7u                          $ 700 ohm
xsw1 s1 t1 vcc vcc sg13_lv_pmos w=6.31u l=0.13u ng=1 as=2.145p ad=2.145p ps=13.3u pd=13.3u                    $ 350 ohm
xsw2 s2 t2 vcc vcc sg13_lv_pmos w=12.7u l=0.13u ng=2 as=4.318p ad=2.413p ps=26.76u pd=13.46u                  $ 175 ohm
xsw3 s3 t3 vcc vcc sg13_lv_pmos w=25.44u l=0.13u ng=4 as=6.742p ad=4.834p ps=40.28u pd=26.96u                 $ 87 ohm
xsw4 s4 t4 vcc vcc sg13_lv_pmos w=50.88u l=0.13u ng=6 as=12.211p ad=9.667p ps=70.72u pd=53.16u                $ 43 ohm
xsw5 s5 t5 vcc vcc sg13_lv_pmos w=101.76u l=0.13u ng=12 as=21.878p ad=19.334p ps=123.88u pd=106.32u           $ 22 ohm

.ends load_trim
