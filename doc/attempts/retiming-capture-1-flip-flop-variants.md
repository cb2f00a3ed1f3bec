# Retiming capture, attempt 1: master pass gates that close at one instant

We tried retiming flip-flops whose master pass gates close at one instant, driven from the clock
pin or from a skewed copy of it, with the keeper and master inverters varied (runs `i2_tt`,
`i2_ss` and `i2_ff` of the flip-flop characterisation deck, schematic). The best variant had an
aperture of 4.8 ps at tt and 3.4 ps at ff, but at ss it took no bit at all: the added clock gates
on every flip-flop slowed the lane's kit clock buffer until its output peaked at 0.92 V, so the
master hardly opened. The clock buffers belong to the lane, so the variant was dropped. Neither
`phase_retime_early` (53.9 ps at ss) nor `phase_retime_late` (5.8 ps at ff) was recovered. The
design note on the retiming capture, section Attempts, gives every variant.
