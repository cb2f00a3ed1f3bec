# 8 GHz clock phase

The clock table is one time base for every corner. We placed each clock from the block delays
measured in the first transistor lane at tt: level shifter outputs change about 450 ps after a
ck2_cmos edge at the pin, each mux2 adds 15 to 20 ps, and the clock buffers about 10 ps. The 2 GHz
and 4 GHz clocks then sit with their high halves in the middle of their input bits.

The 8 GHz clock is the tight one. The even stream enters its first latch on one phase and the odd
stream on the other, so both capture instants of a bit pair fall inside one 125 ps half-rate bit,
62.5 ps apart. With ck8 at 2035 ps the lane ran at tt with no errors on either channel. Moving it
18 ps earlier, to centre the two capture instants by our reading of the waveforms, gave 26 errors
on the short channel in 151 bits, so the latch timing has more to it than the closing edges (setup
through the transparent phase and the clock glitch the latch shows at each crossing). The table
keeps 2035 ps. The window around it is not mapped yet, and the corners, where the ring and selector
delay moves by about 300 ps from ff to ss, will need a phase scan before they can pass on one time
base.
