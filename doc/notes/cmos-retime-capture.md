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
| a falling bit is still taken after the falling clock edge until (ps) | 40 | 58 | 30 |
| falling clock edge to output crossing (ps) | 192 to 197 | 269 to 278 | 143 to 148 |

The capture edge comes 732 ps after the launching edge at every corner. At ss the selector bit
arrives only about 100 ps before it, and at ff the next bit arrives about 82 ps after it. Even a
flip-flop with no setup or hold time would keep at most about 100 ps early at ss and 82 ps late
at ff. The flip-flop samples a rising bit 60 to 130 ps earlier than a falling one, because its
master closes the p pass gate one inverter after the edge and the n pass gate two inverters after
it. Rising bits therefore set the early side and falling bits the late side, and each loses part
of that spread.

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
polarities at one instant near its edge gains back part of the 60 to 130 ps it loses today.

Nothing has been built yet. The flip-flops stay on ck2c in the lane, and the rows of the retiming
capture are unmet at ss (early side) and ff (late side).
