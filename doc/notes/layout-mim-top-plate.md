# Floating top plates on the small MIM capacitors

The first DRC and LVS run of the AMUX layout (`signoff run signoff/amux.toml --only drc,lvs,pex`) reported MIM.e (TopMetal1 space to MIM under 0.6 um) and TM1.b (TopMetal1 notch under 1.64 um) at xccas and xcng, and LVS found `vcas` and `ng` without their capacitors. The bypass capacitors xcsp and xcsn, drawn the same way, passed.

## Cause

The kit's cmim PCell does not draw its TopMetal1 top plate at a fixed offset from the MIM layer. At w = l = 10 um the plate reaches 0.04 um beyond the MIM on every side, but at 6 um it is inset by 0.48 um and at 12 um by 0.33 um, so that the Vmim array fits. The tabs that lead the top plates out were started at the 10 um plate's edge, 0.04 um outside the MIM. On the two smaller capacitors they therefore touched nothing, and sat 0.04 um from the MIM edge.

## Fix

Every top-plate tab now starts over the plate that the PCell draws, 1 to 1.5 um inside the MIM edge on the two small capacitors, whatever the inset. DRC was clean and LVS matched on the next run.
