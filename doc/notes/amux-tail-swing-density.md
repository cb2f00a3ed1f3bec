# AMUX tail, swing and density over corners

With a tail of 25 units the AMUX missed two of its rows where they had not been judged before.

- The largest base-collector forward voltage in the cell was 0.304 V at ff and 0.309 V at ff_slow_passives, against 0.3 V. The row had been judged at ss alone, on the reasoning that only ss has the low vcc. In this stage the forward bias is the output swing, because a data device whose base sits at the input's high level (vcc) has its collector one swing below vcc. It is largest where the swing is, at high vcc.
- The balanced density was 0.610 of peak at ss_fast_passives, against 0.4 to 0.6. Low rppd raises the tail to 2.63 mA there, while the slow HBT puts peak fT at only 34.2 mA/um2.

## Why the swing grows at ff

The bias cell holds unit current times rppd within 2% of tt at every corner, but the tail's drain follows vcc. It sits one clock-pair Vbe below the clock base, and the clock's high level is vcc. At ff the drain averages 0.57 V against 0.48 V at tt, and a DC sweep of the tail's drain at tt gives 3.3% more current per 100 mV. That accounts for most of the step from 278 mV of swing at tt to 289 mV at ff.

The peak of the forward bias lies about 15 mV above the settled swing. When the clock hands the output from one pair to the other and the output stays low, the tail node dips by about 60 mV at the clock crossing. The charge that refills it then pulls the output some 15 mV below its settled level for about 20 ps (ff, a probe of the bench deck). A tail device with no drain junction at all took only 5 mV off that peak, so the peak follows the swing.

## Fix

The tail is now 24 units (2.4 mA). Both rows need a smaller current. The density at ss_fast_passives needs at least 1.7% less, and the forward bias at ff_slow_passives needs at least 3.1% less swing. Raising the loads to keep the swing at tt would have left the forward bias at ff where it was, so the swing at tt falls with the tail, by 3.7%. The 20 to 80% rise time at tt stays at 26.6 ps, because the output time constant is unchanged.

We did not take three other routes. A level shift on the data inputs needs a follower pair in front of each data pair, with its current and delay. A tail whose drain does not follow vcc needs a clock shift that grows with vcc, which reworks the clock stage. A half unit (24.5 units) would take off only about 2%, short of what ff_slow_passives needs (estimate).

## Results

Schematic with estimated wire loads. Corners from `signoff sim` of the AMUX bench, crossings from `tools/crossed.sh` (before: the first crossed run, after: `CROSSED_JOBS=1 bash tools/crossed.sh amux ft`).

| corner | swing (mV) | forward bias (V) | density (of peak) | eye (mV) |
|---|---|---|---|---|
| tt | 278 to 268 | 0.291 to 0.280 | 0.491 to 0.472 | 441 to 425 |
| ss | 272 to 263 | 0.284 to 0.274 | 0.518 to 0.498 | 405 to 391 |
| ff | 289 to 278 | 0.304 to 0.293 | 0.534 to 0.513 | 479 to 461 |
| ss_cold | 255 to 246 | 0.266 to 0.257 | 0.439 to 0.422 | 391 to 377 |
| ff_hot_low | 283 to 273 | 0.299 to 0.288 | 0.529 to 0.509 | 461 to 445 |
| ss_fast_passives | 263 to 254 | 0.277 to 0.267 | 0.610 to 0.587 | 414 to 402 |
| ff_slow_passives | 295 to 284 | 0.309 to 0.298 | 0.452 to 0.435 | 453 to 436 |

The stress rows moved by under 3 mV. The cell current at tt fell from 2.92 to 2.82 mA. The lowest density, 0.422 at ss_cold, keeps 5% from its bound, and the highest forward bias, 0.298 V at ff_slow_passives, keeps 2 mV.

The phase benches that judge the AMUX outputs were run again at tt, ss and ff with the 24-unit tail (`signoff sim`, schematic, CI scan settings). Every margin stays within 0.3 ps of the earlier figures of "Clock phases", section "Margins after the CMOS repair", given here in brackets (ps, early / late):

| boundary | tt | ss | ff |
|---|---|---|---|
| 2 to 4 GHz | 102.4 / 82.4 (102.6 / 82.6) | 81.9 / 81.9 (82.1 / 82.1) | 102.7 / 62.7 (103.0 / 63.0) |
| 4 GHz to 8 GHz latches | 51.2 / 60 (51.3 / 60) | 50.7 / 60 (50.8 / 60) | 60 / 60 (60 / 60) |
| latches to AMUX select | 30 / 30 (30 / 30) | 30 / 30 (30 / 30) | 30 / 30 (30 / 30) |

The AMUX output eye at the table phase in these benches is 262 to 264 mV at tt, 250 to 252 mV at ss and 275 to 277 mV at ff, against their 200 mV criterion. The lane and model benches were not run again.
