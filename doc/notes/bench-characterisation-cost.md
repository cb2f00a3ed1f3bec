# Cost of the block characterisation

The block characterisation (`benches/characterise.sh`) is nearly all of the model bench's cost,
and the planted model fault reruns it at tt, ss and ff. `signoff sim` of the model bench at tt on
commit ce584ed, alone on three cores, took 150 s of wall time and 381 CPU s, of which the
characterisation printed 369 s. We profiled the pulse deck of code set 0 at tt with ngspice's
`rusage all` over its first 3 ns, from the state of that run's power-up.

| part, each of the three pulse runs | CPU s at tt |
|---|---|
| power-up, 1.2 us from the operating point at zero supplies (gmin stepping, about 10 s of it) | 14 to 16 |
| operating point of the pulse run, with every node held by `.ic` | 25 |
| transient, 15.6 ns (set 0) or 12.6 ns (sets 1 and 2) at a 2 ps maximum step | 87 or 73 |

The rcal, DAC and impedance decks took about 11 s together and the two model runs about 10 s.
Over the first 3 ns the transient spent 15.7 of its 19.9 s in device load and 2.8 s in factor and
solve, so only fewer devices or fewer iterations make it cheaper. The held operating point took
238 iterations, each about 20 times dearer than a transient one, because ngspice clears every held
row against every node in each iteration. Its first Newton iterations meet NaN in a device model
and end in gmin stepping.

## Changes

- The 25 kit buffers that held the static codes of the pulse, power-up and impedance decks (100
  PSP devices, about a quarter of the deck's MOSFETs) are replaced by one sg13g2_tiehi and one
  sg13g2_tielo with 10 ohm to each pin, the way the lane bench ties its codes. The swept codes of
  the rcal and DAC decks keep their buffers. Over the first 3 ns at tt the pad voltage moved by at
  most 1.4 uV, and the transient took 16.6 s against 19.9 s.
- The pulse run's operating point takes `noopiter`, so it goes to gmin stepping at once. Over the
  first 3 ns at tt the written waveform was the same to the last digit, and the operating point
  took 15 s against 25 s. At ff Newton converges in 5 iterations (0.5 s) without the option and
  takes 32 (2.9 s) with it.

`signoff sim` of the model bench before (commit ce584ed) and after, each alone on three cores with
other work on the machine, on the schematic:

| corner | characterisation CPU s | wall s | figures that moved |
|---|---|---|---|
| tt | 369.3, now 302.2 | 150, now 129 | ber_log10 -592.88, now -592.87 |
| ss | 399.5, now 312.5 | 176, now 143 | ber_log10 -494.06, now -494.05; short_ber_log10 -2452.60, now -2452.68 |
| ff | 302.7, now 260.1 | 133, now 115 | short_ber_log10 -2958.04, now -2957.94 |

The CPU times move by about a tenth with the load of the machine: a second pair of tt runs, back
to back with more work on the machine, gave 439.9 s before and 369.4 s after. Every other figure
that the bench prints is unchanged at every corner, the CPU times of the model
runs aside: the trim, codes, modes, eyes, delays, error counts, bits and word clocks. The CHAR files
differ by at most 0.0017 mV/mA in a pulse column, 0.06 mV/mA in the feedthrough columns of code 0,
which carry about 0.012 mA, and 0.00013 ohm in Zout. The rcal and DAC tables are equal.

## Failures on the way

- With the tie cells on the bench's vdd, which the power-up ramps, the power-up at ss stopped at
  7.06 ns with a time step too small in the bias core (`xbias.xq1`), and its uic retry stopped at
  its first time point. The tie cells now sit on a bench supply of their own that is up from time
  zero, as in the lane bench, and the power-up runs through at tt, ss and ff.
- KLU refuses the pulse deck: it cannot create the matrix elements that `.ic` needs.
- `.nodeset` on every node in place of `.ic` failed to find the transient's start after 4,345
  iterations (78 s).
- `.ic` on the latch, AMUX, clock buffer and bias nodes alone (783 of 1,175 nodes) cost 53 s of
  operating point and gave another state, up to 15 mV apart at the pads. Without the thermal and
  substrate nodes (799 held) the state moved by 3 uV and the operating point took 21 s.
- In the rcal sweep, which takes 28 s at ss against 1.5 s at tt, KLU stopped after 49 of 64 codes
  and `itl2=12` took 50 s.
