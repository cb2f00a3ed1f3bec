.subckt amux ap an bp bn ckp ckn outp outn pd nbias vcc vdd vss

* LOADS
xrlp vcc outp vss rppd w=8u l=3.2u        $ 112 ohm, 2.4 mA tail x 112 ohm = 270 mV, 8 um wide for the current
xrln vcc outn vss rppd w=8u l=3.2u        $ same as xrlp

* DATA PAIRS
* Every switching npn is Nx=1 (Ae = 0.07 x 0.90 = 0.063 um2). At the 2.4 mA tail a
* balanced device carries 1.2 mA, 19.0 mA/um2, 0.48 of the 39.9 mA/um2 of peak fT at tt.
xqap outn ap ea vss npn13G2 Nx=1          $ Ae about I_tail / J_peak at tt
xqan outp an ea vss npn13G2 Nx=1          $ as xqap
xqbp outn bp eb vss npn13G2 Nx=1          $ as xqap
xqbn outp bn eb vss npn13G2 Nx=1          $ as xqap

* CLOCK PAIR
xqckp ea xp tail vss npn13G2 Nx=1         $ as xqap, carries the whole tail when switched
xqckn eb xn tail vss npn13G2 Nx=1         $ as xqckp

* CLOCK STAGE
* The followers shift the clock one Vbe plus 0.24 V down. The extra drop keeps the
* clock pair out of forward base-collector bias while a data pair is balanced at
* 2.4 mA, and still leaves the tail drain above 0.4 V.
xqfp vcc ckp efp vss npn13G2 Nx=1         $ 0.22 mA (sink and bleed), 3.5 mA/um2
xqfn vcc ckn efn vss npn13G2 Nx=1         $ as xqfp
xrsp efp xp vss rppd w=1u l=4u            $ 1.1 kohm x 0.22 mA = 0.24 V shift
xrsn efn xn vss rppd w=1u l=4u            $ as xrsp
xcsp efp xp cap_cmim w=10u l=10u          $ 150 fF bypass, 5x the clock base load
xcsn efn xn cap_cmim w=10u l=10u          $ as xcsp

* The clock base reaches 1.54 V in operation and 1.8 V when the sink is off (both
* at ff), so each sink is placed under an npn cascode whose base is a divider of
* vcc and needs no bias or vdd.
xqcp xp vcas dp vss npn13G2 Nx=1          $ cascode, small for low load on xp
xqcn xn vcas dn vss npn13G2 Nx=1          $ as xqcp
xmsp dp ng vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ 2 x unit = 0.2 mA
xmsn dn ng vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ as xmsp
* With the sinks off the bleeds keep about 25 uA in each follower, which holds the
* clock bases and so the tail some 0.2 V lower than a follower at leakage current.
xrbp dp vss vss rppd w=0.5u l=39u         $ 20 kohm, 20 uA in operation
xrbn dn vss vss rppd w=0.5u l=39u         $ as xrbp

* CASCODE BASE
xrc1 vcc vcas vss rppd w=0.5u l=158u      $ 80 kohm, with xrc2 sets vcas = vcc / 2
xrc2 vcas vss vss rppd w=0.5u l=158u      $ 80 kohm, 16 uA, stiff against 1 uA of cascode base current
xccas vcas vss cap_cmim w=6u l=6u         $ 55 fF, holds vcas against the cascode Cbc

* TAIL
* One unit under 2.5 mA. The swing, which is the data pairs' base-collector forward bias,
* peaks at ff and vcc = 2.625 V, and the balanced density peaks at ss with fast passives.
xmtail tail ng vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=24 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ 24 x unit = 2.4 mA
* With the tail off the clock pair lets the tail float towards 1.6 V at ff. This
* bleed and the follower bleeds hold it near 1.05 V.
xrbt tail vss vss rppd w=0.5u l=96u       $ 50 kohm bleed, 10 uA in operation

* POWER DOWN
xmpi pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum inverter
xmpp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ 2x the nmos
xmpass nbias pdb ng vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ passes nbias, wide for little drop
xmoff ng pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ holds the mirror gates low
xcng ng vss cap_cmim w=12u l=12u          $ 220 fF, keeps clock feedthrough off the mirror gates

.ends amux
