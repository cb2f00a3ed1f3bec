# Bias start values from a power-up

The latch, mux2 and sel8 benches held nbias and the bias core's PMOS gate line with `.ic` during the operating point, at values of the bias cell alone that the deck picked by the corner's vdd. At a crossing such as ss at 0 C, vdd gives the ss values at 105 C, which are wrong (the cell gives nbias = 0.5595 V there, the table 0.5539 V), and the bench fails its check that nbias stays within 2 mV of its start value. Every bias start value now comes from the bench itself.

Each bench first runs a power-up with every clock and data source held at its level at time zero (their delays are moved past the end of the run). It starts from an operating point with the bias cell off, which converges. The supply of the bias cell then ramps up in 20 ns and the run goes on for 2 us, by which time nbias has settled to within a few microvolts (it settles near 0.8 us at tt). The run stops if nbias moves by more than 1 mV over its last 200 ns. The end values of nbias, the gate line and eight core nodes become the start values of the mission run, through `alterparam` and `reset`.

| bench | supply ramped | start values of the mission run | maximum step of the power-up |
|---|---|---|---|
| latch, mux2 | vdd, under a live vcc (the no-bias run's state) | `.ic` on nbias and the gate line, `.nodeset` on the core | 5 ns |
| sel8 | the bias cell's own vdd, under the rest of the bench at its operating point | `.nodeset` on all ten nodes | 2 ns |

At tt, ss and ff the power-up gives the values the old table held (nbias 0.51836, 0.55387 and 0.48271 V), and the figures of all three benches are unchanged. The core nodesets are zero while the cell is off, so no value in these decks depends on the corner.

## Failures on the way

- A power-up with both supplies stepping from zero (`uic`) stopped at the first time point with a time step too small in the unit diode of the bias core (latch bench).
- Holding the sources with a delay of 1 us inside a 2 us power-up started the 8 GHz clock at 1 us under a 5 ns maximum step, and the run stopped there. The delay is now 1 s.
- In the sel8 bench a ramp of the whole vdd stopped with a time step too small in the HBTs of the next stage (tt, 5 ns step) and of the level shifter's cascodes (ss, 2 ns step), with vcc live and with vcc held at 0 V. The bench now ramps only the bias cell's supply.
- The sel8 power-up's operating point failed at ss and 0 C (NaN in the bias core) while `.ic` held nbias at 0 V with the cell off. It converges without the `.ic`, and the mission run's operating point converges at every corner and crossing with nodesets alone.
- The same power-up stopped at tt with a 5 ns maximum step as the level shifter's tail turned on. A 2 ns step runs through and costs about 30 CPU seconds.
