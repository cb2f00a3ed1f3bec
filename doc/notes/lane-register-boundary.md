# The lane from the register's outputs

The register (R with its 64 flip-flops, bank B with 32 more, and their two clkh buffers) is logic
that the flow times, yet the lane decks simulated its 3,072 MOSFETs at every 2 ps step of the
8 GHz path. A lane run cost 2,626 to 3,892 CPU s a channel in the clean-clone CI runs, and the
register was most of the device load. The lane decks now begin at the register's outputs, the 64
selector inputs (r0 to r31 from R, b32 to b63 from bank B).

## Sources at the corner

Every CMOS pin of a lane deck is a ramp behind a resistor, with delays, edges and resistance from
a run of its kit cells at the bench's own corner (`benches/drives.sh`, fitted by `build/bin/drives`).
No figure fitted at one corner is used at another.

| pin | kit cells measured | reference edge |
|---|---|---|
| r0 to r31 | sg13g2_buf_4 (clkh), sg13g2_buf_8, sg13g2_dfrbpq_1 | rising clkh edge of the phase table |
| b32 to b63 | sg13g2_buf_4 (clkh), sg13g2_inv_8, sg13g2_dfrbpq_1 | falling clkh edge |
| ck2c | sg13g2_buf_4 | its own edge of the same direction |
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

## Figures at tt

From `benches/drives.sh` at tt on the schematic, run alone before the first lane run on the new
boundary:

| pin | rise delay (ps) | fall delay (ps) | rise edge (ps) | fall edge (ps) | load (fF) | resistance (ohm) |
|---|---|---|---|---|---|---|
| r0 to r31 | 473.9 | 463.6 | 48.1 | 36.9 | 9.98 | 2503 |
| b32 to b63 | 365.4 | 357.0 | 49.2 | 39.3 | 9.95 | 2515 |
| ck2c | 111.3 | 92.2 | 110.7 | 71.9 | 75.0 | 682 |
| load | | 57.9 | | 23.2 | 5.04 | 1234 |

The register draws 3.353 pC a clkh period (27.7 fC a flip-flop of R, 29.1 fC of bank B, 650 fC
in the two clock buffers), 0.063 pJ/bit.
