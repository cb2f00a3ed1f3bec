.subckt driver prep pren mainp mainn postp postn tpre tmain tpost outp outn vcc vss

* Pairs are sized for their largest tail at up to 1.5 x the peak-fT density of npn13G2
* (2.4 mA an emitter at tt, Vce 1 to 1.4 V).

* MAIN PAIR
xmainp outp mainp tmain vss npn13G2 Nx=6   $ 20 mA at code 63 is 1.4 x peak fT
xmainn outn mainn tmain vss npn13G2 Nx=6   $ same as xmainp

* PRE PAIR, CROSSED
xprep outn prep tpre vss npn13G2 Nx=2      $ 4 mA at code 63 is 0.8 x peak fT
xpren outp pren tpre vss npn13G2 Nx=2      $ same as xprep

* POST PAIR, CROSSED
xpostp outn postp tpost vss npn13G2 Nx=2   $ 6 mA at code 63 is 1.25 x peak fT
xpostn outp postn tpost vss npn13G2 Nx=2   $ same as xpostp

.ends driver
