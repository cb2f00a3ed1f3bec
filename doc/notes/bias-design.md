# Bias cell

The CML tails take their current from a current-mode bandgap. Two diode-connected npn13G2 (Nx=1 and Nx=8) sit in two branches fed by matched PMOS sources. R1 in series with the large device carries the PTAT part (dVbe/R1), and an R2 across each branch carries Vbe/R2. An amplifier holds the two branch tops equal, so each branch carries (Vbe + (R2/R1) dVbe)/R2. All three resistors are rppd, so the current is a near-flat reference voltage divided by an rppd resistance, and a tail current times an rppd load stays put when the sheet moves. R1 is a string of five 2.23 um segments and R2 is seven such strings. The segments carry about 11 % of contact resistance, close to the CML loads of the lane, so loads from 1.2 to 5.2 um long all track the bias within 2 %. Four branch copies (100 uA) feed a diode-connected copy of the unit tail, whose gate is `nbias`.

The DAC line is simpler. The host's iref enters a diode-connected copy of the DAC unit, and its gate reaches `ndac` through a 10 kohm rppd with a 2 pF MIM capacitor, which filters noise picked up on the host pin.

The cell runs from vdd only. Every node then stays at or below vdd, so no lv device can see more than 1.26 V in any supply order, and the reference does not care which supply comes first. The vcc port is kept for the lane's common port order and is not connected inside.

## Ports

| port | direction | level | notes |
|---|---|---|---|
| iref | in | about 0.5 V | the host sources 100 uA into it |
| nbias | out | 0.48 to 0.55 V | unit tail w=5u l=0.5u carries 100 uA at tt; load assumed 2 pF |
| ndac | out | 0.47 to 0.57 V | unit DAC device carries iref; load assumed 0.2 pF |
| vcc | supply | 2.5 V | not used |
| vdd | supply | 1.2 V | all of the cell current |
| vss | supply | 0 | |

The subcircuit `bias_string` (five rppd segments in series, parameter `segment`) is defined in the same file. Its segment length was trimmed at tt for a 100 uA unit tail.

## Start-up

The core has a second resting state. Below about 0.5 V on the branch tops both diodes are off, both tops are equal at any current, and the amplifier has nothing to correct. A sense HBT at the density of the unit diode watches `core_a`, and while it conducts less than the weak pull-down, a PMOS injects tens of microamps into `core_a`. The sense only conducts near the operating point, so the kick stays on until the core is there. A narrow PMOS (0.15/6 um) keeps about 1 uA in the amplifier tail, so the amplifier is alive while the PMOS gate line is still high. The bleed and the kick pull-down were 0.5 um wide at first, and a fast vdd ramp pumped their nodes past the rails through their channel charge (the design note on the lane-wide lv stress). The failures that led here are in the notes on start-up, on sense saturation and on the kick leak.

## Results

Figures from `benches/bias.sp`, run with `signoff sim` at each corner. A ratio is the unit tail current times the resistance of an rppd load, divided by the same product at tt, which is the swing drift that a CML stage with that load sees from the bias. The reference load is w=1u l=2u (about 590 ohm). The short and long loads are the shortest and longest CML loads in the lane (w=1u l=1.22u in the latch, w=2u l=5.2u in the level shifter).

| corner | i_unit_ua | i_unit_rppd_ratio | ratio_short_load | ratio_long_load | idac_ua | bias_ma | nbias_v | startup_ok |
|---|---|---|---|---|---|---|---|---|
| tt | 100.12 | 1.000 | 1.000 | 1.000 | 99.38 | 0.189 | 0.518 | 1 |
| ss | 91.56 | 1.001 | 0.990 | 1.013 | 98.08 | 0.175 | 0.554 | 1 |
| ff | 110.64 | 1.007 | 1.016 | 0.997 | 100.96 | 0.207 | 0.483 | 1 |

The supply current is all on vdd, against a budget of 0.5 mA. The host source in the bench has 10 Mohm of output resistance, which takes about 0.05 uA of iref at tt.

We also ran these outside the bench, at all three corners unless noted:

- Supply ramps of 10 ns, 300 ns, 3 us, 30 us and 100 us in both orders. The cell starts in every case.
- A 60 mV step on vdd moves the unit current by at most 0.1 %.
- A double-injection loop measurement at the PMOS gate line gives a 0 dB crossing between 3.4 and 6.3 MHz with under 85 degrees of phase shift. A step on vdd and a charge kick on `nbias` both settle without ringing.
- At the tt process the product of unit current and reference load resistance rises by 1.4 % from 0 to 105 C. A flatter reference (smaller R2/R1) would widen the drift at ss and ff, so we kept this tilt.
- During the start-up transients the sense HBT never has more than 0.08 V of base-collector forward bias.

No mismatch run was made. A 1 mV offset at the amplifier input moves the unit current by 0.8 %, so the input pair is drawn large (w=8u l=2u).

## Known limits

- The tail copy and the DAC copy are plain diodes, so their drain sits at their own Vgs and not at the 0.5 V where the figures are taken. With l=0.5u the unit current moves by about 3 % per 100 mV of drain voltage. This is about -1.6 % at ss and +1 % at ff in the table, partly offset by the tilt of the reference, and it applies in the same way to any cell whose tail or DAC drain is not at 0.5 V.
- The driver's DAC drains sit nearer 0.6 to 0.7 V than 0.5 V, so the DAC units will carry a few percent more than iref there. The driver bench should report this at its own drain voltage.
- An rppd load has a fixed contact resistance with its own temperature coefficient, so a load tracks the bias only as far as its share of contact resistance matches the segments (about 11 %). Loads outside 1.2 to 5.2 um in length will drift more than the table shows.
- Self-heating is turned off (selft=0) in the three HBTs of the cell. Each dissipates under 10 uW, so the error is below 0.1 K, and with it on the start-up transients failed to converge.
