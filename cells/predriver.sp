.subckt predriver inp inn outp outn pd nbias vcc vdd vss units=50

* The shift resistors keep the DAC drains below 0.7 V. The taps' followers and pairs run at
* a lower density than main, so their outputs sit about 0.1 V higher and get the larger shift
* (0.18 V at 20 units, 0.07 V at 50).
.param rshift = {72000/(units*units)}

* FOLLOWERS
xqp vcc inp ep vss npn13G2 Nx=1   $ 2.5 mA at main is the peak-fT density, 1 mA at the taps still gives 300 GHz
xqn vcc inn en vss npn13G2 Nx=1   $ same as xqp
xshiftp ep outp vss rppd w=10u l={(rshift - 7)*10.006/260*1u}   $ 29 ohm at main, 180 ohm at the taps, wide for a drawable length at main
xshiftn en outn vss rppd w=10u l={(rshift - 7)*10.006/260*1u}   $ same as xshiftp

* Each output carries a bleed so the follower keeps conducting when the sinks are off.
* Without it the output floats to 2.0 V at ff and the driver tail below it reaches 1.25 V.
xbleedp outp vss vss rppd w=0.5u l=77.6u   $ 40 kohm, 40 uA at 1.6 V
xbleedn outn vss vss rppd w=0.5u l=77.6u   $ same as xbleedp

* SINKS
* The outputs sit near 1.6 V, above the rating of an lv drain to its body, so the
* mirrors hide below HBT cascodes.
xcp outp vcasc dp vss npn13G2 Nx=2   $ two emitters for 18 mV more mirror headroom, about 5 fF on the output
xcn outn vcasc dn vss npn13G2 Nx=2   $ same as xcp
xsp dp gsink vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m={units/2} as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ unit mirror, units/2 x 100 uA a side
xsn dn gsink vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m={units/2} as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ same as xsp

* CASCODE BASE
* 0.52 vcc from vcc alone, so it stands before vdd and bias. It keeps the mirror drains
* above 0.4 V and the cascode base-collector junctions within 0.3 V forward at the low output.
xtop vcc vcasc vss rppd w=0.5u l=23.08u   $ 12 kohm, 100 uA so the cascode base current moves it little
xbot vcasc vss vss rppd w=0.5u l=25.03u   $ 13 kohm

* POWER DOWN
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ static control, smallest practical
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ twice the n width for balance
xpassn gsink pdb nbias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ carries no DC, only settles the sink gates
xpassp gsink pd nbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ helps the n pass at ss
xoff gsink pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ holds the sink gates at vss, leakage only

.ends predriver
