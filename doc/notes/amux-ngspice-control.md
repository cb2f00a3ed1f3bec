# ngspice control blocks in the AMUX decks

- In a deck that loads the kit's MOS models, `max()` in the control block resolves to a two-argument function (ngspice reports "the user-defined function max has 2 args"), and the maximum of a vector fails. We use `vecmax()`.
- A vector made with `let` after an analysis belongs to that analysis's plot and is lost with `destroy all`. The load resistance read from an `op` vanished this way before the transient used it. Every result is now created at the start of the control block, in the constants plot, and only updated afterwards.
- A failed `meas` keeps the old value of its vector, so each measured vector is set to an impossible value before the `meas` and checked after it. The deck exits with status 1 and prints no figure when any check fails.
