# CMOS boundary over corners

The selector output changes about 400 ps after a ck2_cmos edge at tt, 600 to 640 ps at ss and
310 ps at ff (phase bench waveforms at the table phase). The 2 GHz mux2 passed its a input
straight through the high half of ck2 and latched b on the falling edge, so a level shifter bit
had to cover the whole 250 ps high half. That leaves a window of about half the 500 ps bit, and
the spread of the select path over corners does not fit in it with 100 ps on each side. At ss and
ff the table phase read wrong bits.

## First attempt: retiming flip-flops alone

A flip-flop per selector output, on the falling ck2_cmos edge, takes the select path out of the
boundary. The level shifter then sees the flip-flop's clock-to-output delay, which at tt lands
within a few picoseconds of where the selector output used to be, one 2 GHz period later. The
phase bench (`signoff sim` of phase_cmos with the flip-flops, schematic, limit 250 ps) gave these
margins, early / late:

| corner | tt | ss | ff |
|---|---|---|---|
| margin (ps) | 153.2 / 106.3 | 45.2 / 205.8 | 207.7 / 56.8 |

The window stays about 260 ps wide and moves by about 155 ps from ff to ss, because the bench's
ck2_cmos buffer, the flip-flop's clock inverters and its output inverters all slow down together.
Centred, that is about 50 ps a side.

## Fix: sampling latches at 2 GHz

Each level shifter output now goes through a CML latch that is transparent while ck2 is low, so
both inputs of every 2 GHz mux2 are sampled on the same rising ck2 edge. A level shifter bit then
has to hold only around that edge, and the window grows to most of the bit (412 ps at tt and at
least 457 ps at ff). The flip-flops stay, because the select path alone moves by about 330 ps over corners,
more than that window leaves for 100 ps a side.

ck2_cmos moved 150 ps earlier in the table, so that the rising ck2 edge sits near the middle of
the level shifter bit over corners, and load moved to 1.8 ns to stay midway between two ck2_cmos
edges. With load at its old 1.95 ns, only 100 ps ahead of the next edge, the selectors read
garbage at ss, and with load at 1.8 ns the ring came up one-hot there. The CML clocks did not move.

## The flip-flop's own window

The flip-flop captures a selector bit that is valid from about 600 to 1,100 ps after the launching
edge at ss and from 310 to 810 ps at ff, so it has about 170 ps for its setup at ss and its hold
at ff. Three versions failed on the way:

- Two inverters ahead of the master, to add hold time at ff, left only 80 ps of setup at ss, and
  the keeper wrote the old bit back into the master.
- The master's n pass gate on ck itself closed too early for a falling bit at ss.
- A keeper inverter made weak with a long channel followed mb too slowly, and when the keeper
  pass gate opened it shared charge with m and flipped it back.

The cell now closes its master pass gates one and two inverters after the falling edge, with
clock inverters wide enough that this lag stays near 40 ps at ff, and the keeper is a weak pass
gate (0.3/1 um) from mt, which follows m through two full-size inverters. At ss the selector bit
arrives about 95 ps before the clock edge and is held. At ff the next bit arrives about 35 ps
after the master has closed.
