# Gate bar against the active area

Before the AMUX was drawn, a small test layout with one device of each kind went through the block's DRC and LVS. Its two-finger nmos, whose gates were joined by a GatPoly bar laid from the top edge of the active area, failed Gat.d (GatPoly space to Activ at least 0.07 um) and Cnt.f (contact on Activ space to GatPoly at least 0.11 um, here 0.07 um to the drain's top contact).

## Cause

Between two fingers the drain region is active area, and a bar that starts at the active edge runs along it. The PCell's gate fingers already reach 0.18 um past the active area.

## Fix

Every gate bar in the AMUX starts at the fingers' ends, 0.18 um above the active area, and its contacts sit 0.41 um above it. The tail (24 fingers) and the sinks (2 fingers) are drawn this way and pass.
