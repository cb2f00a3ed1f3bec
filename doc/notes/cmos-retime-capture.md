# Retiming capture over corners

The retiming flip-flops take the selector bits on the falling ck2c edge, from the same ck2c net as
the ring that launches them. The CMOS phase bench now gives the flip-flops a clock buffer of their
own and moves it against the ring's, with ck2 and ck4 following, so that the capture is scanned as
a boundary of its own. On the design as it stands the scan gives these margins, early / late, in
ps against the 100 ps row:

| corner | tt | ss | ff |
|---|---|---|---|
| retiming capture | >= 150 / >= 150 | 54.3 / >= 150 | >= 150 / 7.2 |
| CMOS to 2 GHz, same runs | >= 150 / >= 150 | 104.3 / >= 150 | >= 150 / >= 150 |

These come from `signoff sim` of phase_cmos at each corner on commit 8f54ec0, schematic with
estimated wire loads. A figure with >= is the end of the 150 ps scan. The eye falls from full
swing to a wrong bit within one 50 ps step, so the interpolated figures only bound the margin:
the retiming capture holds between 50 and 100 ps early at ss and less than 50 ps late at ff, and
the CMOS to 2 GHz boundary between 100 and 150 ps early at ss. A run at ff with 10 ps steps
(`PHASE_STEP=10`, same commit) passes the retiming scan at 40 ps late and fails it at 50 ps
(41.4 ps interpolated). At the crossings the capture reads
54.0 and 55.5 ps early at ss_cold and ss_fast_passives and 7.4 ps late at ff_slow_passives, and
holds 106.9 ps late at ff_hot_low, where low vdd and 105 C slow the fast process down.

## Select path and flip-flop timing

We ran the ring, two selectors with static inputs and their flip-flops alone (the bench's clock
buffer and loads, CMOS only, 7 ns), and the flip-flop alone with a data edge stepped against the
clock in 10 ps steps. Both are schematic runs at each corner with the headers that `signoff`
writes, outside any bench.

| figure | tt | ss | ff |
|---|---|---|---|
| ck2c edge at the ring to selector output crossing (ps) | 432 to 437 | 623 to 638 | 313 to 315 |
| a rising bit must arrive before the falling clock edge by (ps) | 49 | 75 | 29 |
| falling clock edge to output crossing (ps) | 192 to 197 | 269 to 278 | 143 to 148 |

The capture edge comes 732 ps after the launching edge at every corner. At ss the selector bit
arrives only about 100 ps before it, and at ff the next bit arrives about 82 ps after it. Even a
flip-flop with no setup or hold time would keep at most about 100 ps early at ss and 82 ps late
at ff. The flip-flop samples a rising bit 30 to 70 ps earlier than a falling one, because a rising
bit has to pass the master's p pass gate before it closes one inverter after the edge. Rising
bits therefore set the early side. The falling-bit figures of the first run came from captures
that left the output unchanged and are withdrawn. The characterisation under Attempts replaces
them.

## Why the clock cannot fix it

For 100 ps a side the capture has to come up to 50 ps later than today at ss and 50 to 60 ps
earlier at ff. A clock that follows the select path does this, since every CMOS delay here is
about twice as long at ss as at ff. A replica of the ring's clock-to-select and the selector delay
puts the edge in the middle of the selector bit at every corner.

The flip-flop's output moves with its clock, though, and the 2 GHz sampling latches take it on a
ck2 edge that stays where the table puts it. The 2 GHz boundary has less than 50 ps to spare on
its early side at ss and about 57 ps on its late side at ff (157 ps in the earlier 300 ps scan). A
full replica moves the output about 150 ps later at ss and 170 ps earlier at ff.

A partial one does not fit either. From the falling ck2c edge CMOS stages can only delay the
capture, and ff needs it earlier. From the rising edge 500 ps after the launching one, the chain
would have to add between 175 and 182 ps at ff and no more than 282 ps at ss, at most 1.6 times as much, where the select path
takes 2.0 times as long at ss as at ff and the flip-flop's clock-to-output 1.9 times. A faster or
slower flip-flop moves its output the same way and does not open this by more than a few ps.

## What would hold

The select path has to move less over corners. With the capture edge and the flip-flop as they
are, the selector output must cross 0 to 50 ps sooner than today at ss and 50 to 60 ps later at
ff, so that it moves by about 210 to 270 ps from ff to ss against 318 ps today (the scan's 50 ps
step at ss leaves that range). The 2 GHz boundary is then untouched. A flip-flop that samples both
polarities at one instant near its edge gains back part of the 30 to 70 ps it loses today.

Nothing has been built yet. The flip-flops stay on ck2c in the lane, and the rows of the retiming
capture are unmet at ss (early side) and ff (late side).

## Attempts

### Characterisation of the flip-flop alone

We characterised the cell alone at tt, ss and ff. The deck drives its clock from a kit
sg13g2_buf_4, loaded with the clock gates of seven more flip-flops and the ring's eight clock
inverters, and its data from a kit inverter with 25 fF of wire. The outputs carry their 4 fF wires
and a level shifter biased as in the lane. A rising bit is stepped against the second falling
clock edge and a falling bit against the fourth, in 5 ps steps from 150 ps before to 150 ps after
the edge (61 transients, about 4 CPU minutes a corner). A bit is taken when q and qb have settled
to it 450 ps after the edge. Arrival is the data crossing at half of vdd, measured from the clock
crossing at the cell's pin.

The aperture is the window in which the data must hold still for both polarities. Setup is the
time before the edge by which the earlier polarity must arrive, and hold the time after it until
which the later one is still taken, each taken midway between the last step taken and the first
not taken. Their sum is the aperture, and its centre is given against the edge (negative before
it). The deck has no row of its own, because the specification sets no limit on the aperture, so
it stays with its runs outside the repository.

The first version of the deck stepped the falling bit against the third edge, right after the
rising one. Where the rising bit had not been taken the output was already low, and a falling
bit that the master lost still read as taken. Its falling-bit figures, and those of the earlier
run in the select path table, were therefore 25 to 70 ps too late. Only the rising-bit figures
of that version are kept below.

Today's cell (runs `base2_tt`, `base2_ss`, `base2_ff`, schematic), in ps:

| figure | tt | ss | ff |
|---|---|---|---|
| rising bit, last taken / first lost | -42.3 / -37.3 | -79.4 / -73.3 | -26.9 / -21.9 |
| falling bit, last taken / first lost | 3.3 / 8.2 | -7.0 / -1.8 | 2.9 / 7.9 |
| setup / hold | 39.8 / 5.8 | 76.3 / -4.4 | 24.4 / 5.4 |
| aperture / centre | 45.6 / -17.0 | 71.9 / -40.4 | 29.8 / -9.5 |
| clock to output, rising / falling bit | 179.3 / 183.5 | 264.0 / 259.2 | 131.4 / 133.9 |

The rising bit sets the setup at every corner. It has to charge m through the 0.74 um p pass gate
before that gate closes one inverter after the edge, since the n pass gate passes a high level
only to vdd less a threshold. A falling bit is carried by the n pass gate, which stays open one
inverter longer.

### Master pass gates from one balanced clock pair

The first variants closed both master pass gates at one instant. All are schematic runs of the
deck above.

- The n pass gate straight on the clock pin, the p pass gate on a small inverter of it. The clock
  at the pin is a kit buffer's output with about 150 ps edges, so the n gate lost its drive well
  before the edge and a falling bit had to arrive 60 to 80 ps early at tt and ff. The rising bit
  moved from -42 to -59 ps at tt and from -27 to -44 ps at ff.
- The n pass gate on its own two-inverter copy of the clock, skewed so that it falls with cn
  (11 ps apart at tt). The rising bit stayed at -43 ps at tt and -28 ps at ff and moved to -120 ps
  at ss, because the skewed copy rose slowly and the n gate opened late.
- The same with the keeper's n device on a third inverter, one stage after cp. The rising bit did
  not move (-43, -125 and -28 ps at tt, ss and ff), so the keeper does not set it.
- The same with master inverters twice as wide. The rising bit went to -175 ps at ss, because m
  carries twice the gate load.
- The same with the p pass gate at 1.5 um, then 2.5 um. The rising bit moved to -25 ps at tt,
  -67 and then -55 ps at ss, and -18 and then -11 ps at ff.

With the corrected deck and the clock gates of its copy (0.6/2.4 um per flip-flop) in the load,
the last of these (runs `i2_tt`, `i2_ss`, `i2_ff`) has an aperture of 4.8 ps at tt (setup 12.9,
hold -8.1) and 3.4 ps at ff (setup 7.7, hold -4.2), with clock to output 191 to 197 ps at tt and
141 to 142 ps at ff. At ss it takes no bit at all. The added 3 um of gate on every flip-flop's
clock slows the kit buffer until its output peaks at 0.92 V, so the master hardly opens. The clock
buffers belong to the lane, so this variant was dropped.

### A wider master p pass gate

The p pass gate alone, widened from 0.74 um to 2.5 um on today's cell, keeps the clock load of the
pins as it is and adds 1.8 um of gate to cn. Runs `k_tt`, `k_ss`, `k_ff`, schematic, in ps:

| figure | tt | ss | ff |
|---|---|---|---|
| rising bit, last taken / first lost | -18.8 / -13.9 | -35.1 / -29.7 | -9.7 / -4.8 |
| falling bit, last taken / first lost | 2.9 / 8.0 | -8.5 / -3.1 | 1.8 / 6.8 |
| setup / hold | 16.4 / 5.5 | 32.4 / -5.8 | 7.2 / 4.3 |
| aperture / centre | 21.8 / -5.5 | 26.6 / -19.1 | 11.6 / -1.5 |
| clock to output, rising / falling bit | 181.8 / 188.9 | 251.5 / 267.4 | 134.2 / 137.7 |

The aperture narrows by 23.8, 45.3 and 18.2 ps at tt, ss and ff, and the clock to output stays
within 13 ps of today's. A rising bit is now taken 44 ps later at ss, which is where the early
side of the retiming scan is lost. The falling bit hardly moves. It is lost from 7 to 8 ps after
the edge at ff in both cells, so with the 41.4 ps of the 10 ps scan the next bit reaches the
flip-flop about 46 ps after the edge there. For 100 ps late at ff a flip-flop would have to sample
about 55 ps before its edge at ff and no earlier than about 30 ps before it at ss, while every
CMOS delay in it is about twice as long at ss as at ff. The late side at ff therefore stays with the select
path. At ff even today's aperture is only 29.8 ps, so no variant can narrow it by 40 ps there.

### Phase bench with the wider p pass gate

We ran `signoff sim` of phase_cmos with the wider p pass gate in place of today's cell (commit
06071fa with that one line changed, schematic with estimated wire loads), at ss with the bench's
50 ps steps and at ff with 10 ps steps (`PHASE_STEP=10`). Margins, early / late, in ps:

| scan | ss, 50 ps steps | ff, 10 ps steps |
|---|---|---|
| retiming capture | 53.9 / >= 150 | >= 150 / 41.2 |
| CMOS to 2 GHz | 103.9 / >= 150 | >= 150 / >= 150 |

The figures at ss equal those of today's cell. Its retiming scan passes at 50 ps early and fails at
100 ps with either cell, and the eye falls from full swing to a wrong bit within the step, so the
44 ps that a rising bit gains in the cell alone cannot show at this step. At ff the retiming scan
passes at 40 ps late and fails at 50 ps, against 41.4 ps for today's cell with 10 ps steps on
commit 8f54ec0. The CMOS to 2 GHz rows stay met at both corners. The tt run and the crossings were
not made with this cell.

A second ss run with 10 ps steps out to 100 ps (`PHASE_STEP=10 PHASE_LIMIT=100`) was stopped
after the early side of the retiming scan had been bisected, at 90 ps passing and 100 ps failing,
so that side lies between 90 and 100 ps with this cell (about 91 ps interpolated). Its late side
and the CMOS to 2 GHz figures were not finished, and today's cell has no 10 ps scan at ss to set
against it.

The cell stays as it is in the lane. The variant comes close to the early row at ss but is no
improvement on the late side at ff, which the flip-flop cannot recover.
