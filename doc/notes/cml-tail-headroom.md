# CML tails: keeping lv drains below 1.32 V

The first clock buffer put the lv tail straight under the input pair. The pair emitters sit one Vbe below the pin common mode (vcc - 0.15 V), about 1.45 V at tt and 1.6 V at ff, which is above the 1.32 V that an sg13_lv device may see. A series resistor alone does not help, because with the bias off the drain rises to the emitter voltage unless a bleed resistor of a few hundred ohms holds it, and that bleed would take a third of the tail current.

We now drop one Vbe in a diode-connected npn13G2 between the emitters and the tail, and keep a 30 kohm rppd bleed on the drain. With the tail off the bleed still draws tens of microamps through both junctions, so the drain stays two Vbe below the clock. The latch and mux2 clock followers use the same diode, and the latch core tail sits two junctions below the clock by construction. With pd high or nbias at 0 V the highest tail drain is 0.96 to 1.09 V over the corners. The cascode gate lines that the latch and mux2 tails gained later sit higher, at 1.06 to 1.26 V over the corners and crossings, because they run from vcc in every mode.
