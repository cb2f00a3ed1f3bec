# Sink sources off the substrate tie

The same first run of the AMUX layout reported M1.b (Metal1 space under 0.18 um) at the two clock-stage sinks, and LVS found `vss` short of two nmos source/drain terminals, with the sinks' sources on a net of their own.

## Cause

The sources of xmsp and xmsn were joined by a Metal1 bar whose lower edge lay at y = -27.0 um, on the upper edge of the ptap1's active area below it. The ptap1 PCell draws its Metal1 0.03 um inside its active area, so the bar and the tie's Metal1 were 30 nm apart. DRC saw the gap and LVS saw the sources floating.

## Fix

The source bar now reaches 0.07 um into the tie's Metal1. A wire that meets a PCell's terminal is drawn to overlap the PCell's own Metal1, not its active area.
