# The lane from the register's outputs

The register (R with its 64 flip-flops, bank B with 32 more, and their two clkh buffers) is logic
that the flow times, yet the lane decks simulated its 3,072 MOSFETs at every 2 ps step of the
8 GHz path. A lane run cost 2,626 to 3,892 CPU s a channel in the clean-clone CI runs, and the
register was most of the device load. The lane decks now begin at the register's outputs, the 64
selector inputs (r0 to r31 from R, b32 to b63 from bank B).

## Sources at the corner

Every CMOS data pin of a lane deck, and load, is a ramp behind a resistor, with delays, edges and
resistance from a run of its kit cells at the bench's own corner (`benches/drives.sh`, fitted by
`build/bin/drives`). No figure fitted at one corner is used at another. ck2c keeps its kit buffer
(sg13g2_buf_4 at the corner, from an ideal 30 ps ramp at its table time, on the bench's own supply),
because its source failed at ss (the design note on the ss failure). The drive run still measures
ck2c, and the table below gives those figures. The benches at one corner of a signoff run share one
drive run (`benches/shared_run.sh`).

| pin | kit cells measured | reference edge |
|---|---|---|
| r0 to r31 | sg13g2_buf_4 (clkh), sg13g2_buf_8, sg13g2_dfrbpq_1 | rising clkh edge of the phase table |
| b32 to b63 | sg13g2_buf_4 (clkh), sg13g2_inv_8, sg13g2_dfrbpq_1 | falling clkh edge |
| ck2c (measured only; the decks keep the kit cell) | sg13g2_buf_4 | its own edge of the same direction |
| load | sg13g2_buf_2 | its single falling edge |

The drive deck holds the whole register clock tree: 64 flip-flops on the buf_8 and 32 on the
inv_8, each with its 60 fF spine. One flip-flop of each bank goes from reset to a one and back and
drives its selector input in the lane's own front end (ring, selectors, retiming flip-flops and
their wire loads) through a 0 V source. The others hold, so that the clock buffers see their full
load. ck2c and load drive the same front end. Each pin then gives its 50% delay after its
reference edge, its 20-80% edge, and its load, which is the charge it takes over a transition
divided by vdd.

Each cell's resistance is its delay slope between two probe copies on plain capacitors (10 and
20 fF for the flip-flop and sg13g2_buf_2, 30 and 40 fF for sg13g2_buf_4). The ramp's width and
delay are then solved so that the ramp behind that resistance puts the measured delay and edge on
the measured load, exactly for a linear load. A saturated CMOS output slows with load faster than
a ramp behind a resistor with the same edge, so the fit keeps the delay slope and lets the edge's
growth with load fall a little short. The probes' flip-flops count among the 64 and 32 on each
clock buffer.

The first drive run at ff failed there. ck2c's falling edge (58.6 ps, 20-80%) was faster than the
probes' 488 ohm could give on the 88 fF that its charge counted, because the charge over a ck2c
transition holds the ring's kickback as well as its gate load. Where that happens the source now
steps (a 1 ps ramp) with the pin's delay, and the bench prints `<pin>_edge_from_resistance = 1`.
The step behind 488 ohm puts a 59.8 ps edge on that load.

## Energy

The register's charge per clkh period is added to the lane's energy as its own group
(`energy_register_pj`), so `energy_long` and `energy_short` still count it. It is the clock
buffers' charge plus, for each of the 96 flip-flops, the mean of a clock that brings a new output
and one that does not, which is the activity of PRBS data. Both are read from split supplies of
the drive deck over two clkh periods.

## Figures over corners

From `benches/drives.sh` inside the `lane` bench of the clean-clone CI run of commit 9819f28, on
the schematic. Delays and edges are those of the kit cells on the pin (20-80% edges), loads are
charge over vdd, and resistances are the probes' delay slope.

| pin | figure | tt | ss | ff |
|---|---|---|---|---|
| r0 to r31 | rise, fall delay (ps) | 473.9, 463.6 | 652.9, 640.5 | 346.4, 341.7 |
| | rise, fall edge (ps) | 48.1, 36.9 | 63.7, 52.1 | 35.3, 30.8 |
| | load (fF), resistance (ohm) | 9.98, 2503 | 9.71, 3639 | 10.24, 1798 |
| b32 to b63 | rise, fall delay (ps) | 365.4, 357.0 | 503.3, 493.0 | 267.8, 264.6 |
| | rise, fall edge (ps) | 49.2, 39.3 | 64.0, 52.0 | 38.4, 31.9 |
| | load (fF), resistance (ohm) | 9.95, 2515 | 9.63, 3626 | 10.27, 1727 |
| ck2c | rise, fall delay (ps) | 111.3, 92.2 | 144.2, 103.2 | 86.9, 73.8 |
| | rise, fall edge (ps) | 110.7, 71.9 | 142.5, 105.1 | 85.6, 58.6 (step) |
| | load (fF), resistance (ohm) | 75.0, 682 | 55.6, 945 | 88.4, 488 |
| load | fall delay, edge (ps) | 57.9, 23.2 | 77.6, 28.4 | 44.1, 19.8 |
| | load (fF), resistance (ohm) | 5.04, 1234 | 4.82, 1858 | 5.28, 904 |
| register | charge a clkh period (pC) | 3.354 | 3.140 | 3.673 |
| | energy (pJ/bit) | 0.063 | 0.056 | 0.072 |

At tt a flip-flop of R draws 27.7 fC a clock at PRBS activity, one of bank B 29.1 fC, and the two
clock buffers 650 fC.
