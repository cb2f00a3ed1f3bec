# Run time of the transistor lane

The plan put a lane run at about 300 bit times and 5 CPU minutes. The first transistor lane at tt
took 1817 CPU seconds on the long channel and 1670 s on the short one, for a 12.5 ns data run (140
and 151 compared bits) and a 1.2 us power-up that costs about 100 s of it. That is about 2 CPU
minutes a nanosecond, six times the plan's rate.

Almost all of it is device evaluation. The 96 kit flip-flops of the register and bank B, with the
selectors, the ring and the bench's own buffers, hold about 3,000 PSP transistors, and each costs
about 9 us an iteration (a CMOS-only run took 28 ms an iteration in matrix load). They switch at
250 MHz and 2 GHz, yet every time step of the 8 GHz CML path evaluates them. The maximum step is
not the limit (a 5 ps step saved a quarter), and the matrix factor is a tenth of the load time.

We cut the data run to two frames (frames 0 and 1, 128 bits plus what the far end holds past
them) rather than six, which keeps the lane bench near 30 minutes of wall time with its two
channels side by side. Frame 0 is compared too, because the register holds it from the first
rising clk_half edge at 1 ns and the CML path settles in the first nanosecond. The CI total with
the block benches then lands near 40 minutes on 8 cores, over the 30 minutes that CI aims at.

## Trained lane and the 20-minute budget

The lane bench with trained codes at tt took 2945 CPU seconds on the long channel and 2667 on the
short one while the machine ran six other simulations, and `lane_fixed` in the clean-clone CI run
took 2591 and 2316. The budget is 20 CPU minutes (1200 s) a channel, so a lane run is still 2 to 2.5
times over it. The larger time step, one power-up state shared by both channels and bench CMOS
sources without the 64 kit buffers have not been tried yet, and the lane bench stays out of CI
until the corners hold.
