# Skin and dielectric branch fit

The first fit spread the corners of the skin and dielectric branches from 0.2 to 50 GHz, weighted by relative error. The fitted curves bent away from sqrt(f) and from constant tan(delta) at the low end, and the long channel lost 0.7 dB too much at 1 GHz and 1.3 dB at worst between 1 and 16 GHz.

We fitted over 0.5 to 30 GHz instead and moved the corners to 0.5, 3 and 20 GHz (skin) and 0.8, 5 and 30 GHz (dielectric). The worst deviation on the long channel dropped to 0.32 dB.
