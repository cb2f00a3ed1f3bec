# One-hot ring timing

## Clock and driver sizes too small

The first ring used one clock inverter pair for all eight stages and 1.5 um output drivers. We sized it from guessed inverter delays, but an sg13g2_inv_1 with a fan-out of four takes 46 ps at tt here, with 83 ps fall times. Both clock phases slewed over about 100 ps and the phase outputs moved near the falling ck edge, so stages missed their edge and the state gained extra ones. We moved the clock inverters into each stage (ck now loads eight 1.9 um inverters) and gave the phase drivers a 3 um / 6 um output stage behind a 1 um / 1.5 um predriver.

## Setup failure at ss

The second ring took its next-state logic from the buffered phase outputs, with a nand4, a nand2 and a nand2 in front of stage 0. At ss (1.14 V, 105 C) clock to s, the gates and the three-stage master came to more than 500 ps, so every phase lasted two cycles and the ring never became one-hot (cycles_to_onehot = 22 in a 22-cycle window). The fix has three parts:

- the next-state logic reads the slave nodes, two stages ahead of the phase outputs,
- stages 1 to 7 store the complement of their phase, so that each of their inputs is a single nand2 of the previous phase and not-load,
- stage 0 takes an oai21 of not-load and two nands (nand4 of sn0 to sn3, nand3 of sn4 to sn6).

At ss the ring now settles within seven cycles from the slowest start state, as at tt.

## Bench sampling

The first bench counted the ones 450 ps after each ck edge. At ss the phase outputs were still moving at that time, so the count read 2 during the overlap of two phases and the bench reported a failure that was not there. The count is now taken clk_to_s plus 250 ps after each edge, which lies in the settled half of the cycle at every corner.

The selector bench made the same mistake. It read each bit 0.6 ns after the ring edge, but at ss the output settles 0.65 ns after that edge, and it reported 15 bit errors out of 24. It now reads each bit 400 ps after the rise of its own phase.
