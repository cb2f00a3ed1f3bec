# DAC ratios from width scaling

The first DAC drew each LSB as lsb x 5 um of width (3.17 um for pre, 4.76 um for post, 15.9 um for main). At code 63 the taps came out at -4 %, +1.7 % and +3.6 % of nominal at tt. Current per width in the kit's lv NMOS grows with width at l = 0.5 um (a 1.6 um device gives 0.87 of the 5 um unit per micron, a 10 um device 1.15), so width scaling does not ratio exactly.

We now build every bit from one sub-unit of 1.805u/0.5u that carries 31.75 uA at `ndac` (2 sub-units per pre LSB, 3 per post, 10 per main). The taps and bits ratio exactly, and the scale error is below 0.3 % at tt and ss and 2.8 % at ff.
