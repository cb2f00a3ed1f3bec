# Checker enable

The first known-answer test of `prbs_checker` dropped enable for four words while the generator kept running, and the checker then counted 65 errors with no wrong bit sent. The checker held its state while disabled, so after the gap it expected words that had gone by. We kept that behaviour and defined enable as a word-valid strobe: with enable low, nothing is compared or counted and the state holds, so a stream that pauses with it stays locked. A far end that only wants a count window clears the checker at the start of the window. The test now pauses the generator with the same enable.
