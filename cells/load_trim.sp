.subckt load_trim out t0 t1 t2 t3 t4 t5 vcc

* The resistors sit over an n-well tied to vcc, because the cell has no vss port.
* Their body terminal goes to vcc.

* FIXED LEG
xfixed vcc out vcc rppd w=24u l=5.16u   $ 58.8 ohm, 12.7 mA at a 0.75 V drop is about 0.5 mA/um

* TRIM LEGS
* Each leg is 90 % rppd and 10 % switch at tt (93.75 uS a code), so code 32 gives 50 ohm
* and codes 0 to 63 reach 58.8 to 43.5 ohm.
xleg0 out s0 vcc rppd w=0.5u l=18.41u   $ 9.6 kohm
xleg1 out s1 vcc rppd w=0.5u l=9.07u    $ 4.8 kohm
xleg2 out s2 vcc rppd w=0.5u l=4.40u    $ 2.4 kohm
xleg3 out s3 vcc rppd w=1u l=4.37u      $ 1.2 kohm
xleg4 out s4 vcc rppd w=2u l=4.36u      $ 600 ohm
xleg5 out s5 vcc rppd w=4u l=4.35u      $ 300 ohm, 2.3 mA at a 0.75 V drop

* SWITCHES
* On at a gate of vcc - 1.2 V, sized at 2.2 kohm um so each is 10 % of its leg.
xsw0 s0 t0 vcc vcc sg13_lv_pmos w=2.08u l=0.13u ng=1 as=0.708p ad=0.708p ps=4.84u pd=4.84u      $ 1.07 kohm
xsw1 s1 t1 vcc vcc sg13_lv_pmos w=4.17u l=0.13u ng=1 as=1.418p ad=1.418p ps=9.02u pd=9.02u      $ 533 ohm
xsw2 s2 t2 vcc vcc sg13_lv_pmos w=8.34u l=0.13u ng=1 as=2.836p ad=2.836p ps=17.36u pd=17.36u    $ 267 ohm
xsw3 s3 t3 vcc vcc sg13_lv_pmos w=16.68u l=0.13u ng=2 as=5.671p ad=3.169p ps=34.72u pd=17.44u   $ 133 ohm
xsw4 s4 t4 vcc vcc sg13_lv_pmos w=33.36u l=0.13u ng=4 as=8.84p ad=6.338p ps=52.16u pd=34.88u    $ 67 ohm
xsw5 s5 t5 vcc vcc sg13_lv_pmos w=66.72u l=0.13u ng=8 as=15.18p ad=12.68p ps=87.04u pd=69.76u   $ 33 ohm

.ends load_trim
