.subckt latch dp dn ckp ckn qp qn pd nbias vcc vdd vss

* LOADS
xrlp vcc qp vss rppd w=3.41u l=4u     ; 325 ohm, long so that the contacts do not upset the 1/R tracking
xrln vcc qn vss rppd w=3.41u l=4u     ; same as xrlp

* TRACK PAIR
xqtp qn dp track vss npn13G2 Nx=1      ; 0.8 mA switched, below peak fT current to keep the output node small
xqtn qp dn track vss npn13G2 Nx=1      ; same as xqtp

* HOLD PAIR
xqhp qn qp hold vss npn13G2 Nx=1       ; same as xqtp
xqhn qp qn hold vss npn13G2 Nx=1       ; same as xqtp

* CLOCK PAIR
xqcp track clockp tail vss npn13G2 Nx=1   ; carries the whole tail, one device is enough
xqcn hold clockn tail vss npn13G2 Nx=1    ; same as xqcp

* CLOCK FOLLOWERS
* Each follower drops into its tail through a diode, so the tail drain sits two junctions
* below the clock and stays under 1.32 V when the tail is off.
xqfp vcc ckp clockp vss npn13G2 Nx=1      ; 0.17 mA, emitter one Vbe below the CML clock
xqfn vcc ckn clockn vss npn13G2 Nx=1      ; same as xqfp
xqdp clockp clockp shiftp vss npn13G2 Nx=1   ; level shift diode at the follower current
xqdn clockn clockn shiftn vss npn13G2 Nx=1   ; same as xqdp
xmfp shiftp gate vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u   ; 1.5 unit tails, 0.15 mA slews the clock pair base at 8 GHz
xmfn shiftn gate vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u   ; same as xmfp

* TAIL
* The cascode holds the unit drains near the bias diode voltage while vcc and the junctions
* above move the tail node, so the tail current follows nbias over corners. The resistor keeps
* the cascode's drain capacitance off the tail node, which the clock pair charges at every edge.
xrs tail drain vss rppd w=2u l=1u        ; 160 ohm, 0.13 V at 0.82 mA
xmc drain cascode sink vss sg13_lv_nmos w=6.67u l=0.13u ng=1 m=4 as=2.27p ad=2.27p ps=14.02u pd=14.02u   ; 30 uA/um, short for little drain capacitance
xmt sink gate vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 8 unit tails, 0.8 mA

* CASCODE GATE
* One diode at the cascode density over one near the unit density puts the gate line one
* cascode Vgs above the unit drains, 1.06 to 1.26 V over the corners. It runs from vcc, so
* it needs neither vdd nor nbias and stays on in pd.
xrcg vcc cascode vss rppd w=0.5u l=51u    ; 27 kohm, about 50 uA
xmcu cascode cascode stack vss sg13_lv_nmos w=1.67u l=0.13u ng=1 as=0.57p ad=0.57p ps=4.02u pd=4.02u   ; 30 uA/um, as xmc
xmcl stack stack vss vss sg13_lv_nmos w=3.33u l=0.5u ng=1 as=1.13p ad=1.13p ps=7.34u pd=7.34u         ; 15 uA/um, unit drains near 0.48 V at tt

* BLEEDS
* The bleeds keep current in the junctions above every tail drain when the tails are off
* (pd high, or no bias yet), so those nodes stay two Vbe below the clock.
xrbt sink vss vss rppd w=0.5u l=58u       ; 30 kohm, about 17 uA
xrbp shiftp vss vss rppd w=0.5u l=58u     ; 30 kohm
xrbn shiftn vss vss rppd w=0.5u l=58u     ; 30 kohm

* POWER DOWN
xmip pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum inverter, static signal
xmin pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same
xmpass nbias pdb gate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes nbias with 0.6 V of overdrive
xmoff gate pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; holds the tail gates at vss in pd
.ends latch
