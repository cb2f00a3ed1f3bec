# AMUX

The AMUX is a half-rate Gilbert cell. The 8 GHz clock pair sits at the bottom on an lv NMOS tail, and the two data pairs sit on top and share rppd loads to vcc, so the output carries a while ckp is above ckn and b while it is below. Each of the three taps uses the same cell. The clock arrives at CML level from the 8 GHz `ckbuf` and passes through the cell's own clock stage, an emitter follower per side with an rppd level shift, before it reaches the clock pair.

## Ports

| port | direction | level | notes |
|---|---|---|---|
| ap, an | in | CML (vcc, vcc - 0.28 V) | selected while ckp > ckn, stable in that half period |
| bp, bn | in | CML | selected while ckp < ckn |
| ckp, ckn | in | CML | 8 GHz from `ckbuf` |
| outp, outn | out | CML | 16 Gb/s into a predriver follower |
| pd | in | CMOS | high powers down the whole cell, clock stage included |
| nbias | in | about 0.5 V | unit tail gate line from `bias` |
| vcc, vdd, vss | supply | 2.5 V, 1.2 V, 0 | vdd feeds the pd inverter only |

## Sizing

Every switching npn13G2 (both data pairs and the clock pair) is Nx=1. The model file gives the emitter mask as Nx x (0.07 x 0.90) um, so Ae is 0.063 um2 per Nx. The `le` and `we` parameters of the subcircuit are not used by the model. The fT bench puts peak fT at 39.9 mA/um2 at tt (Vce = 0.95 V), so the rule Ae = I_tail / J_peak asks for a 2.5 mA tail with Nx=1. A balanced device then carries 1.25 mA (19.8 mA/um2, half the peak density), and a fully switched one sits at peak fT. Nx=1 is the smallest device, so the tail cannot shrink far without leaving the rule. The tail is one unit under that, 2.4 mA, so that the swing holds the base-collector bound at ff and the density stays under 0.6 of peak at ss with fast passives (note "AMUX tail, swing and density over corners").

The tail is 24 unit devices (sg13_lv_nmos w=5u l=0.5u, m=24) on a local copy of nbias. The loads are 112 ohm (w=8u l=3.2u), which gives 270 mV at 2.4 mA. The output load in the bench is 120 fF of predriver input and 30 fF of route per side, so the output time constant is about 20 ps.

The clock followers (Nx=1) carry 0.22 mA each, 0.2 mA from two unit sinks and the rest in a 20 kohm bleed. Each follower drops an extra 0.24 V across a 1.1 kohm rppd, bypassed by a 150 fF MIM capacitor so that the edges pass. Without the extra drop the clock base would sit one Vbe below the clock input, and because an Nx=1 device at 2.5 mA needs about 0.1 V more Vbe than the follower, the clock pair would see up to 0.28 V of forward base-collector bias while a data pair is balanced (hand estimate). With it the tail drain averages 0.46 to 0.57 V over the corners.

The clock base reaches 1.44 V in operation at tt and 1.54 V at ff, so the follower sinks cannot hang on it directly. Each sink is placed under an npn cascode whose base (vcas) is half of vcc from an 80 kohm / 80 kohm rppd divider, which needs neither bias nor vdd. The sink drains sit near 0.4 V.

## Power down

pd is inverted locally. pd high opens the pass device from nbias and pulls the local gate line (ng) to vss, which turns off the tail and both follower sinks. The same holds before the bias is up, because nbias is then at zero. With the sinks off the clock bases follow the clock input less one Vbe at low current (up to 1.8 V at ff), and the clock pair would let the tail drain float towards 1.6 V at ff. Two bleeds hold it down without vdd or bias:

- 20 kohm from each cascode emitter keeps about 25 uA in each follower, which lowers the clock bases by some 0.2 V compared with a follower at leakage current.
- 50 kohm from the tail drain draws enough through the clock pair to take another Vbe drop.

In power down the cell draws 76 to 101 uA from vcc, most of it in these bleeds and the divider.

## Results

Figures from `benches/amux.sp` on the schematic with its estimated wire loads, run with `signoff sim` at each corner with the `bias` cell driven by a 100 uA host current. The bench drives a and b from 8 Gb/s CML sources (different patterns, 50 ohm, 15 ps edges) and the clock from a 50 ohm, 15 ps source in place of `ckbuf`. The eye is the smallest differential opening over 32 UI, sampled at the centre between the mean output crossings. The density ratio divides the balanced density of a switching device (half of the load current over 0.063 um2) by the peak-fT density that the same deck finds at that corner. The two stress figures are the highest voltage on the tail drain and on the two sink drains, against vss, with pd high (clock running, data parked high) and with vcc alone.

| corner | eye_mv | swing_mv | rise_ps | tail_ma | vcc_ma | density_ratio | tail_vds_v | hbt_vbc_max_v | pd_lv_max_v | pd_vcc_ma | nobias_lv_max_v |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 425 | 268 | 26.6 | 2.37 | 2.82 | 0.47 | 0.48 | 0.280 | 0.98 | 0.085 | 0.98 |
| ss | 391 | 263 | 30.2 | 2.14 | 2.55 | 0.50 | 0.46 | 0.274 | 1.02 | 0.076 | 1.04 |
| ff | 461 | 278 | 23.3 | 2.71 | 3.22 | 0.51 | 0.57 | 0.293 | 1.04 | 0.101 | 1.00 |

The budget of 3 mA (typical, clock stage included) is met with 2.82 mA. The tail reads 2.37 mA rather than 2.4 mA, mostly because its drain sits lower than that of the diode in `bias`, so the density ratio at tt is 0.47. hbt_vbc_max_v is the largest forward base-collector voltage of any npn in the cell and comes from the data pairs (the swing). Its row holds at every corner, 0.293 V at ff, and at every crossing, 0.298 V at ff_slow_passives ("Block benches at crossed corners").

Note that pd_lv_max_v covers the nodes that float when the cell is off. The pd inverter and the pulldown on ng see vdd (1.26 V at ff), which is above the tail figure at every corner.

## fT table

`benches/ft.sp` sweeps Ic of one npn13G2 at Vce = 0.95 V in 41 log steps from 1 to 60 mA/um2, with the base voltage-driven and corrected until Ic is within 0.01 % of each target. fT is |h21| x 10 GHz, which is the usual extrapolation along the -20 dB/decade slope. At 1.8 mA (28 mA/um2, tt) this gives 335 GHz, while |h21| itself crosses 1 near 408 GHz because of excess phase, so figures from the two methods must not be mixed. Points above 48 mA/um2 lie outside the model's stated range (3 mA per Nx) and only show the fall after the peak. The bench fails if the peak lands at either end of the sweep, and it repeats the sweep for Nx = 2, 4 and 8 to check the scaling.

| corner | peak_ft_ghz | peak_jc_ma_um2 | Nx=2 | Nx=4 | Nx=8 | nx_spread_pct |
|---|---|---|---|---|---|---|
| tt | 343 | 39.9 | 39.6 | 39.3 | 39.1 | 1.9 |
| ss | 244 | 34.2 | 33.9 | 33.6 | 33.3 | 2.9 |
| ff | 445 | 42.0 | 41.8 | 41.5 | 41.3 | 1.6 |

The peak density per um2 falls by under 3 % from Nx=1 to Nx=8, so a density taken at Nx=1 holds for larger devices. `tools/ft_table.py` runs the same deck at the three corners with the kit's corner sections and writes `doc/ft_table.tsv` and `doc/plots/ft_density.png`.

## Open points

- The wire estimates in the cell (4 to 8 fF a node) stand until the cell is drawn. The bottom plates of the bypass capacitors will add load on the clock bases.
- The bench loads the output with capacitors, not with a predriver. The 60 fF light load was not run.
- The density ratio at ss and ff (0.50 and 0.51) follows the bias current, which tracks 1/R of rppd rather than the peak-fT density.
