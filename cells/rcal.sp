.subckt rcal g0 g1 g2 g3 g4 g5 rref cmp_out en nbias vcc vdd vss

* REPLICA
* One load_trim at 20 times its resistance, so 0.5 mA gives the 0.5 V mission drop. Each
* leg keeps the width of its load leg and is made about 20 times longer, with one length
* factor fitted at tt against a load at 10 mA, because a narrower rppd of the same length
* ratios 2 to 3 % off and drifts over corners. The switches are 1/20 of the load's, the
* smallest at the same W/L with the width raised to the minimum. The load's bleeds and resized
* legs are not copied, because its code map stayed within 0.2 % of this one.
xfixed vcc rep vcc rppd w=24u l=108.1u     $ 1176 ohm, 20 x 58.8 ohm
xleg0 rep s0 vcc rppd w=0.5u l=372.6u      $ 192 kohm, 20 x 9.6 kohm
xleg1 rep s1 vcc rppd w=0.5u l=186.2u      $ 96 kohm
xleg2 rep s2 vcc rppd w=0.5u l=93.0u       $ 48 kohm
xleg3 rep s3 vcc rppd w=1u l=92.4u         $ 24 kohm
xleg4 rep s4 vcc rppd w=2u l=92.1u         $ 12 kohm
xleg5 rep s5 vcc rppd w=4u l=91.9u         $ 6 kohm
xsw0 s0 g0 vcc vcc sg13_lv_pmos w=0.15u l=0.19u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ W/L of 2.08u/0.13u over 20
xsw1 s1 g1 vcc vcc sg13_lv_pmos w=0.21u l=0.13u ng=1 as=0.071p ad=0.071p ps=1.1u pd=1.1u     $ 1/20 of the load switch
xsw2 s2 g2 vcc vcc sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u   $ 1/20
xsw3 s3 g3 vcc vcc sg13_lv_pmos w=0.83u l=0.13u ng=1 as=0.282p ad=0.282p ps=2.34u pd=2.34u   $ 1/20
xsw4 s4 g4 vcc vcc sg13_lv_pmos w=1.67u l=0.13u ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u   $ 1/20
xsw5 s5 g5 vcc vcc sg13_lv_pmos w=3.34u l=0.13u ng=1 as=1.136p ad=1.136p ps=7.36u pd=7.36u   $ 1/20

* ENABLE
xen1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ static, smallest practical
xen1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ twice the n width for balance
xen2n enbuf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ drives the cascode bases, 2 uA
xen2p enbuf enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ twice the n width for balance

* SINK GATE LINE
* ng follows nbias with en high and sits at vss with en low, so nothing draws current in
* mission mode.
xtgn ng enbuf nbias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ carries no DC, only settles the gates
xtgp ng enb nbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ helps the n pass at ss
xngoff ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ leakage only

* BRANCH SINKS
* The lv sinks hide below npn cascodes whose bases sit at vdd from the enable buffer.
* The collectors sit near vcc - 0.5 V, the lv drains near 0.4 V.
xrcas enbuf vcas vss rppd w=0.5u l=19.4u   $ 10 kohm, limits the base-collector current when vcc is absent
xqcrep rep vcas srep vss npn13G2 Nx=2      $ 0.5 mA, Nx=2 keeps it near a quarter of peak fT density
xqcref rref vcas sref vss npn13G2 Nx=2     $ same as xqcrep
xmrep srep ng vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ 5 DAC units of 100 uA
xmref sref ng vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ same as xmrep

* INPUT DIVIDERS
* The comparator inputs are lv NMOS, so both nodes are divided to 0.36 of their level, which
* keeps the pair and its tail in saturation at ss and the gates under 0.95 V at ff with the
* replica off. Long rppd for matching and a 1 uA load.
xrdrepa rep drep vss rppd w=0.5u l=2490u     $ 1.28 Mohm
xrdrepb drep vss vss rppd w=0.5u l=1400u     $ 720 kohm
xrdrefa rref dref vss rppd w=0.5u l=2490u    $ same as xrdrepa
xrdrefb dref vss vss rppd w=0.5u l=1400u     $ same as xrdrepb

* COMPARATOR
* Two stages, DC only, so the devices are large for matching (0.3 mV of threshold sigma).
xm1 d1 drep tail vss sg13_lv_nmos w=160u l=2u ng=16 as=20.4p ad=19.04p ps=200.8u pd=179u   $ 50 uA in weak inversion, 320 um2 for matching
xm2 d2 dref tail vss sg13_lv_nmos w=160u l=2u ng=16 as=20.4p ad=19.04p ps=200.8u pd=179u   $ same as xm1
xm3 d1 d1 vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=10.2p ad=9.52p ps=100.4u pd=89.52u   $ mirror, wide for a low gate drive that leaves the pair room at ss
xm4 d2 d1 vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=10.2p ad=9.52p ps=100.4u pd=89.52u   $ same as xm3
xmtail tail ng vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ one DAC unit, 100 uA
xm5 stage2 d2 vdd vdd sg13_lv_pmos w=80u l=2u ng=8 m=2 as=10.2p ad=9.52p ps=100.4u pd=89.52u   $ second stage, two mirror copies so it balances xm6 at zero input
xm6 stage2 ng vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u       $ 100 uA, the tail current

* OUTPUT
* cmp_out = stage2 and en, high when the replica reads above the reference.
xnan1 x stage2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ static, smallest practical
xnan2 x enbuf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as xnan1
xnan3 x stage2 nm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ two in series
xnan4 nm enbuf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xnan3
xoutn cmp_out x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives the logic pin
xoutp cmp_out x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the n width for balance

.ends rcal
