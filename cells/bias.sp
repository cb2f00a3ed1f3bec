.subckt bias iref nbias ndac vcc vdd vss

* DAC GATE LINE
Xmdac iref ndac vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; copy of the DAC unit, carries iref 1:1
Xrdac iref ndac vss rppd w=1u l=38u  ; 10 kohm, with Xcdac a 7 MHz filter for noise from the host pin
Xcdac ndac vss cap_cmim w=36u l=36u  ; 2 pF

* REFERENCE CORE
* The whole cell runs from vdd, so no lv device sees more than 1.26 V. The vcc port
* is kept only for the lane's common port order.
Xm1 core_a pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 25 uA branch, l=2u for mirror accuracy
Xm2 core_b pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; matches Xm1
* Self-heating is off in the HBTs. They dissipate under 10 uW (0.1 K), and the thermal node made
* ngspice fail with a vanishing time step while the core switched on.
Xq1 core_a core_a vss vss npn13G2 Nx=1 selft=0  ; unit emitter
Xq2 core_q2 core_q2 vss vss npn13G2 Nx=8 selft=0  ; 8:1 area, 54 mV of dVbe at 27 C
* R1 and R2 are strings of the same short segment, so that their share of contact resistance
* is that of a typical CML load (about 11 %) and the swing tracks short loads too.
Xr1 core_b core_q2 vss bias_string  ; 6.4 kohm, PTAT share of the branch current
Xr2a1 core_a a1 vss bias_string  ; R2 = 7 x R1 for a near-flat Vbe + dVbe
Xr2a2 a1 a2 vss bias_string
Xr2a3 a2 a3 vss bias_string
Xr2a4 a3 a4 vss bias_string
Xr2a5 a4 a5 vss bias_string
Xr2a6 a5 a6 vss bias_string
Xr2a7 a6 vss vss bias_string
Xr2b1 core_b b1 vss bias_string  ; matches Xr2a1 to Xr2a7
Xr2b2 b1 b2 vss bias_string
Xr2b3 b2 b3 vss bias_string
Xr2b4 b3 b4 vss bias_string
Xr2b5 b4 b5 vss bias_string
Xr2b6 b5 b6 vss bias_string
Xr2b7 b6 vss vss bias_string

* CML BIAS LINE
Xm3 nbias pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=1 m=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; four branches, 100 uA
Xmbias nbias nbias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; copy of the unit tail

* AMPLIFIER
Xm4 amp_bias pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; half a branch, 12.5 uA
* The amplifier bleed and the kick pull-down are narrow, at the W/L of the first cut. While vdd
* ramps, their channels take their charge from amp_bias and kick, which have no other path then,
* and at 0.5 um wide they pumped amp_bias to 0.79 V below ground and kick to 0.31 V above vdd at ff.
Xmtw amp_bias vss vdd vdd sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; about 1 uA that keeps the amplifier alive while pgate is high
Xmtd amp_bias amp_bias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; tail mirror input
Xmtail amp_tail amp_bias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1:1 with Xmtd
Xmip amp_mirror core_b amp_tail vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; large area, 1 mV of offset moves I_unit by 0.8 %
Xmin pgate core_a amp_tail vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; matches Xmip
Xmld amp_mirror amp_mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; long load for gain
Xmlo pgate amp_mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; matches Xmld
Xcc pgate vdd cap_cmim w=20u l=20u  ; 0.6 pF dominant pole, loop crosses 0 dB near 5 MHz

* START-UP
* Below about 0.5 V on core_a both diodes are off, core_a equals core_b at any current, and the
* loop can rest there. Current is injected into core_a until Xqs, at the density of Xq1, conducts.
Xqs sense core_a vss vss npn13G2 Nx=1 selft=0  ; same density as Xq1, so it conducts only near the operating point
Xmpd sense sense vdd vdd sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; wide, holds Xqs base-collector under 0.1 V forward at ss
Xmpm kick sense vdd vdd sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 1:1 copy of the sense current
Xmpl kick vdd vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u  ; weak pull-down, a quarter of the sense current
Xmkick core_a kick vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; tens of uA into core_a while the core is off
.ends

.subckt bias_string top bottom sub segment=2.23u
Xs1 top s1 sub rppd w=0.5u l={segment}  ; 1.3 kohm segment, trimmed for a 100 uA unit tail at tt
Xs2 s1 s2 sub rppd w=0.5u l={segment}
Xs3 s2 s3 sub rppd w=0.5u l={segment}
Xs4 s3 s4 sub rppd w=0.5u l={segment}
Xs5 s4 bottom sub rppd w=0.5u l={segment}
.ends
