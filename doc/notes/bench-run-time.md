# Run time of the bench

The stand-in itself is cheap, yet a 28 ns run of the bench cost about 150 CPU seconds a channel with the lumped test channels. Almost all of it is matrix load time for the bench's own kit cells (64 sg13g2_buf_2, three clock and load buffers, the tie cells), about 25 s for 6 ns with nothing else in the deck. Replacing the stand-in's 64-term behavioural sources by small ones changed nothing. We tied every static code pin to one tiehi and one tielo cell instead of one cell a pin.

With the first cut of the project channels (698 sections on the long one), the long run took 595 CPU seconds. The long channel alone with a pulse source took 231 s for 28 ns at a 2 ps maximum step with the default solver, and 183 s with KLU. The channels have since been regenerated with fewer sections.

The first transistor netlist of the lane (with mux2 still an empty subcircuit) runs far slower than the budget of about 5 CPU minutes a lane run. The operating point alone took about 60 s, and a 3 ns transient on the long channel took 457 CPU seconds at a 2 ps maximum step (2049 time points, 8143 iterations, about 37 ms of device load an iteration). A 5 ps maximum step cut that to 336 s (1285 points), so the step limit is not the main cost. At these rates a 28 ns run would take 40 to 50 CPU minutes a channel, so the bench keeps the 2 ps limit until the lane's own cost is known.
