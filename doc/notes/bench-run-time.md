# Run time of the bench

The stand-in itself is cheap, yet a 28 ns run of the bench cost about 150 CPU seconds a channel with the lumped test channels. Almost all of it is matrix load time for the bench's own kit cells (64 sg13g2_buf_2, three clock and load buffers, the tie cells), about 25 s for 6 ns with nothing else in the deck. Replacing the stand-in's 64-term behavioural sources by small ones changed nothing. We tied every static code pin to one tiehi and one tielo cell instead of one cell a pin.

With the first cut of the project channels (698 sections on the long one), the long run took 595 CPU seconds. The long channel alone with a pulse source took 231 s for 28 ns at a 2 ps maximum step with the default solver, and 183 s with KLU. The channels have since been regenerated with fewer sections.

The first transistor netlist of the lane (with mux2 still an empty subcircuit) runs far slower than the budget of about 5 CPU minutes a lane run. The operating point alone took about 60 s, and a 3 ns transient on the long channel took 457 CPU seconds at a 2 ps maximum step (2049 time points, 8143 iterations, about 37 ms of device load an iteration). A 5 ps maximum step cut that to 336 s (1285 points), so the step limit is not the main cost. At these rates a 28 ns run would take 40 to 50 CPU minutes a channel, so the bench keeps the 2 ps limit until the lane's own cost is known.

## Ring and selector benches

The one-hot ring bench cost 749 CPU seconds at tt and the selector bench 355 s (`signoff sim` on this machine with little else running). In a full CI run the ring took about 19 minutes a corner, while it shared the cores with the lane runs. Both benches now keep every start state, case and printed figure, and cost about two minutes a corner.

- Both benches loaded the phase lines with seven or eight selectors that share every net and hold the same state. Each group is now one `sel8` instance with `m=7` or `m=8`, which gives the same phase-line waveforms (clock to s, overlap and skew agree to 0.01 ps at tt) with an eighth of the device evaluations.
- The ring bench ran all six start states for 22 ns. Only the first start state (two adjacent ones, the slowest to correct) now goes on to the load and the phase 0, overlap, skew and current measurements, in 18 ns. The other five stop at 7 ns after twelve samples, which is room for a count above the row's eight cycles. They place their samples with the clock to s delay of the first run.
- The selector bench runs at a 5 ps maximum step in place of 2 ps. The delays move by under 0.1 ps and the settled swing by 0.2 mV.
- The selector bench now starts with a power-up of the bias cell of about 30 CPU seconds, which replaced the start values picked by vdd (see the note on bias start values from a power-up).

| bench | before, tt (CPU s) | after, tt | after, ss | after, ff | after, crossings |
|---|---|---|---|---|---|
| onehot_ring | 749 | 113 | 115 | 115 | 93 to 103 |
| sel8 | 355 | 128 | 117 | 149 | 122 to 144 |

The times are the user CPU seconds of one `signoff sim` run at one corner on this machine, with at most two of our runs at once and other work on the remaining cores. The ring's ss and ff times are half of one run over both corners.

The ring figures at tt, ss and ff came out equal to the earlier ones (7 cycles, 1279, 1390 and 1206 ps after load), and so did the selector figures at tt, ss and ff (at tt 0 bit errors, 196.6 ps, 287.8 mV, 1.21 and 0.97 V of lv stress).
