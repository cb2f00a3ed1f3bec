# Continuous-line pulse reference

Comparing the ladder pulse with the continuous line at first gave errors of 12 % of the peak on the short channel. The branches stop rising above their highest corner, so the continuous line still passes about -17 dB at 100 GHz, where the AC grid ends. The truncated spectrum rang in the reference. Both pulses are now passed through the same raised-cosine taper from 20 to 40 GHz, which is above the band that carries the 16 Gb/s signal.

With 5 ps sections the short channel still failed. Its peak came out 3.9 % low and the worst error was 9 % of the peak, because its edges are steep and the ladder delays its upper frequencies by a few ps. It now uses 2.5 ps sections, and the worst error is 2.4 %.
