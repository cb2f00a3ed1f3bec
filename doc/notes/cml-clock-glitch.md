# Clock glitch on the latch output

At every clock crossing the latch output shows a spike of about 70 mV on the low side and a dip of about 30 mV on the high side. The emitter node of the pair that turns on must be pulled down by a few hundred millivolts, and that charge is taken from the tail for a few picoseconds. The output is flat again well before the next latch closes.

Reading the swing as an average over a run of equal bits took the spikes in and gave 258 mV against 279 mV of settled swing. The bench now reads the levels 12 ps before a clock crossing.
