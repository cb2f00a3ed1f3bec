.subckt latch dp dn ckp ckn qp qn pd nbias vcc vdd vss

* LOADS
xrlp vcc qp vss rppd w=3.37u l=4u     ; 329 ohm, long so that the contacts do not upset the 1/R tracking
xrln vcc qn vss rppd w=3.37u l=4u     ; same as xrlp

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
* The series resistor brings the tail drain down to the 0.5 V of the bias diode, so the
* unit carries its nominal current at every corner.
xrs tail sink vss rppd w=2u l=2.46u      ; 354 ohm, 0.29 V at 0.82 mA
xmt sink gate vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 8 unit tails, 0.8 mA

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
