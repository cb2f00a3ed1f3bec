# Clock phases

Every clock of the lane comes from one time base and one phase table, `benches/lane_clocks.tsv`,
which is the same at every corner because a host's clocks do not know the corner. The lane has
five retiming boundaries, and each must keep a phase margin of at least 20% of its bit on both
sides of the table's phase at tt, ss and ff.

| boundary | data launched by | captured by | bit | margin needed |
|---|---|---|---|---|
| ring to retiming flip-flops | ring and selectors on the rising ck2c edge | retiming flip-flops on the falling ck2c edge | 500 ps | 100 ps |
| CMOS to 2 GHz | retiming flip-flops on the falling ck2c edge | 2 GHz sampling latches on the rising ck2 edge | 500 ps | 100 ps |
| 2 to 4 GHz | 2 GHz mux2 | 4 GHz mux2 on ck4 | 250 ps | 50 ps |
| 4 GHz to 8 GHz | 4 GHz mux2 | latches on ck8 | 125 ps | 25 ps |
| AMUX select | latches on ck8 | AMUX select on ck8 | 62.5 ps | 12.5 ps |

## Phase table

| clock | period (ps) | delay (ps) | placed so that |
|---|---|---|---|
| clkh | 4000 | 1000 | register R and bank A load on the rising edge, bank B on the falling edge |
| data | 4000 | 3000 | the word changes 1 ns before each rising clkh edge |
| ck2c | 500 | 1550 | the edge at 1.55 ns samples load high, phase 0 starts near 1.85 ns |
| load | single edge | 1800 | falls midway between the ck2c edges at 1.55 and 2.05 ns |
| ck2 | 500 | 2335 | the rising edge samples the level shifter outputs near the middle of their bits over corners |
| ck4 | 250 | 2410 | the high half sits in the middle of the a bit of the 2 GHz outputs |
| ck8 | 125 | 2050 | both streams are captured on the falling edge, in the middle of their 125 ps bits over corners |

ck8 moved from 2035 ps to 2050 ps when the 8 GHz capture was rebuilt, and ck2c moved from 1700 ps
to 1550 ps and load from 1950 ps to 1800 ps when the CMOS boundary was rebuilt (both below).

## Phase benches

Each boundary has a command bench, `benches/phase_*.sh`, with the real blocks on both sides and
their loads as the lane wires them, fed from the phase table through 50 ohm with 15 ps edges (CML)
or through kit buffers (CMOS). The capturing clock is moved on a grid of steps from the table
phase out to the scan's end, first early and then late. Each side is run at its end first, and
where the eye falls below the criterion there, the grid between the table phase and the end is
bisected for the last passing step. Within a scan's end the capture only gets later or earlier
against the data, and a wrong bit reads negative, so the passing steps of a side run unbroken from
the table phase and the bisection finds the pair of steps that a walk outward would find, in one
to four runs a side instead of up to six. Every clock faster than the capturing one moves
with it, so each bench measures its own boundary and no other.

The eye is the smallest signed differential voltage over a PRBS-7 pattern, taken where the next
stage uses the data, each value against the bit that belongs there, so a wrong bit is negative.
The criterion is 200 mV, the same opening that the mux2 bench asks of its outputs.

| bench | moved | eye read at | step |
|---|---|---|---|
| phase_cmos | ck2 and ck4 against ck2c | 2 GHz stage output, at every ck4 crossing of the 4 GHz stage | 50 ps |
| phase_cmos, retiming scan | the flip-flops' ck2c, with ck2 and ck4, against the ring's ck2c | as above | 50 ps |
| phase_4g | ck4 and ck8 against ck2 | the three AMUX outputs, 41 ps after each 8 GHz clock crossing (mid-UI) | 20 ps |
| phase_latch | ck8 against ck4 | the three AMUX outputs, mid-UI | 10 ps |
| phase_amux | the AMUX clock against the latch clock | the three AMUX outputs, mid-UI of the AMUX clock | 5 ps |

`build/bin/margin` turns a scan into `early_margin_ps` and `late_margin_ps`, interpolating the
crossing of the criterion between the last passing and the first failing step. A side that still
passes at the end of the scan reports the scan's end, which is then a lower bound. The eye drops
from full swing to a wrong bit within one step, so a margin is good to about half a step.

In the lane one buffer drives the latches and the AMUXes. The AMUX select bench gives each its
own buffer, each with half of the wire, so that the AMUX clock can move alone. In the latch and
AMUX select benches the 2 GHz stage is replaced by 4 Gb/s sources launched 30 ps after each ck2
edge, and in the 4 GHz bench the level shifters are 2 Gb/s sources that change 115 ps before a
rising ck2 edge, ahead of the sampling latches. The CMOS bench holds two of the eight selectors
with their retiming flip-flops (those of the first 2 GHz mux2). The other six selectors load the
phase lines and the other six flip-flops load their clock as gate capacitance, and the other six
sampling latches run with static inputs as clock load.

The CMOS bench runs two scans side by side from one power-up. In the lane one ck2c net drives the
ring and the flip-flops. In the bench each has a kit buffer of its own that also carries the
other's clock gates, so at zero shift both see the lane's edge. The first scan moves ck2 and ck4
against both buffers and measures the CMOS to 2 GHz boundary. The retiming scan moves the
flip-flops' buffer against the ring's, with ck2 and ck4 following, so that it measures the
flip-flops' capture of the selector bits and no other boundary. Its figures are printed as
`retime_early_margin_ps` and `retime_late_margin_ps`.

Every bench powers up first (1.2 us, clocks held), and the node voltages reached are held as
`.ic` in the operating point of each run of the scan, then released by the transient. A power-up
that stops on a too-small time step is run once more with reltol at 5e-4 (the CMOS bench at ss
stalled at 8 ns of its vdd ramp), and a bench whose power-up fails twice fails. The CMOS bench
also raises gmin to 1e-10 S, without which it found no operating point.

## Margins before the repair

Runs of `benches/phase_*.sh` on the design as landed (cells and lane of the last commit, ck8 at
2035 ps), schematic with estimated wire loads, started outside `signoff` with the corner headers
that `signoff` writes. Margins in ps, early / late. A figure with >= is the end of the scan and so
a lower bound.

| boundary | needed | tt | ss | ff |
|---|---|---|---|---|
| CMOS to 2 GHz | 100 | >= 150 / 106.1 | no operating point | **0 / 0** |
| 2 to 4 GHz | 50 | 102.6 / 62.6 | 82.2 / 62.2 | 103.0 / 62.9 |
| 4 GHz to 8 GHz | 25 | 41.4 / **11.3** | 32.6 / **11.0** | 41.5 / **11.5** |
| AMUX select | 12.5 | >= 30 / >= 30 | not run | not run |

The 8 GHz boundary misses on the late side at every corner. At ff the CMOS table phase itself
reads wrong bits, so both margins are zero, and at ss the CMOS bench found no operating point (its
power-up stopped during the vcc ramp). The AMUX select was scanned at tt only before the repair,
which does not touch it.

## Repair of the 8 GHz capture

The even stream entered its first latch on the high phase of ck8 and the odd stream on the low
phase, so the two were captured 62.5 ps apart inside one 125 ps bit of the 4 GHz outputs. Both
outputs change about 12 ps after a rising ck8 edge at tt, and the odd stream was captured right at
that edge, with about 11 ps of late margin at every corner.

Both streams are now captured on the falling edge of ck8, the even stream by its first latch as
before and the odd stream by a new master latch on the same phase. The odd stream's old first
latch becomes the slave, so the half-UI offset that the AMUXes need is made after the capture.
From there on the chains are unchanged: the even stream goes through a master-slave pair and the
odd stream through master-slave-master, as in the 2:1 multiplexer with in-phase data inputs of
Kehrer et al., "40-Gb/s 2:1 Multiplexer and 1:2 Demultiplexer in 120-nm Standard CMOS" (JSSC 2003,
Section II). The added latch costs about 1.2 mA at 2.5 V, 0.19 pJ/bit.

With both captures on one edge the late side gained at least 49 ps, and ck8 moved 15 ps later to
share the window between the sides over corners.

## Margins after the repair

Runs of the same benches on the repaired lane (odd master latch, ck8 at 2050 ps, pin termination
across the pins), schematic with estimated wire loads, outside `signoff` as above.

| boundary | needed | tt | ss | ff |
|---|---|---|---|---|
| CMOS to 2 GHz | 100 | not run | 0 / 0 | 0 / 0 |
| 2 to 4 GHz | 50 | 102.5 / 62.6 | 101.9 / 62.1 | 120 / 62.9 |
| 4 GHz to 8 GHz | 25 | 55.8 / >= 60 | 50.7 / >= 60 | >= 60 / >= 60 |
| AMUX select | 12.5 | >= 30 / >= 30 | >= 30 / >= 30 | >= 30 / >= 30 |

The tt figures of the 2 to 4 GHz and 4 GHz to 8 GHz boundaries come from `signoff sim` of the
phase_4g and phase_latch benches at tt, and the latch run gave the same scan as the run outside
`signoff`. The CMOS boundary at ss and ff, the 2 to 4 GHz boundary at ss and ff and the AMUX
select at ff come from `signoff sim` of each bench at that corner on the repaired lane, with the
slower vcc ramp in the CMOS bench's power-up. The CMOS bench was not run at tt on the repaired
lane, because the repair does not touch the CMOS boundary.

![Phase scans](plots/margin_scan.png)

`doc/plots/margin_scan.png` is drawn by `tools/plot_margin.py` from scan tables of `signoff`
runs at tt, ss and ff. Both scans of the CMOS bench come from the runs under "Retiming capture"
below, and the other three benches from a `signoff run` of commit 6558476 on this machine, whose
margins are those under "Margins after the CMOS repair".

## Repair of the CMOS boundary

The selector output reaches its level shifter about 400 ps after a ck2c edge at tt, 600 to 640 ps
at ss and 310 ps at ff. The 2 GHz mux2 passes its a input through the whole high half of ck2, so a
level shifter bit had to cover 250 ps of a 500 ps bit, and one ck2 phase could not keep 100 ps on
both sides at ss and ff. The repair has two parts, both needed:

- A retiming flip-flop (`cells/retime.sp`) after each selector captures its bit on the falling
  ck2c edge and drives the level shifter, so the level shifter sees one flip-flop delay instead of
  the ring and selector path. On its own it left a window of about 260 ps that moved by about
  155 ps from ff to ss (45.2 / 205.8 ps at ss, 207.7 / 56.8 ps at ff).
- A CML sampling latch after each level shifter, transparent while ck2 is low, takes both inputs
  of every 2 GHz mux2 on the rising ck2 edge. The window is then most of the bit.

ck2c moved 150 ps earlier and load 150 ps earlier with it, which puts the rising ck2 edge near the
middle of the level shifter bit over corners. The CML clocks kept their phases. The eight latches
draw about 9 mA from vcc. The design notes on the CMOS boundary give the flip-flop's own timing
and the versions that failed.

## Margins after the CMOS repair

`signoff sim` of each phase bench at each corner with the flip-flops, the sampling latches, the
new table and the power-up start described above, schematic with estimated wire loads, scans of
150 ps a side for the CMOS bench, 120 ps for the 2 to 4 GHz bench and 60 and 30 ps for the latch
and AMUX select benches (the CI settings, so a figure equal to the limit is the end of the scan).
Margins in ps, early / late.

| boundary | needed | tt | ss | ff |
|---|---|---|---|---|
| CMOS to 2 GHz | 100 | 150 / 150 | 104.3 / 150 | 150 / 150 |
| 2 to 4 GHz | 50 | 102.6 / 82.6 | 82.1 / 82.1 | 103.0 / 63.0 |
| 4 GHz to 8 GHz latches | 25 | 51.3 / 60 | 50.8 / 60 | 60 / 60 |
| latches to AMUX select | 12.5 | 30 / 30 | 30 / 30 | 30 / 30 |

Earlier scans of the CMOS bench to 300 ps a side read 206.1 / 206.1 ps at tt and at least
300 / 157.0 ps at ff, with the bias start values that the bench then picked by vdd.

The table leaves ss 104 ps early and ff 157 ps late at the CMOS boundary. Moving ck2c and load
about 25 ps earlier would share that as about 130 ps a side. It was not done, because every lane
run of this repair was made on the table as it stands.

## Retiming capture

The retiming scan of the CMOS bench (see the phase benches above) moves the flip-flops' clock
against the ring's. These are `signoff sim` runs of phase_cmos at each corner on commit 8f54ec0,
schematic with estimated wire loads, 150 ps a side in 50 ps steps, with both scans of each run.
Margins in ps, early / late.

| boundary | needed | tt | ss | ff |
|---|---|---|---|---|
| ring to retiming flip-flops | 100 | 150 / 150 | **54.3** / 150 | 150 / **7.2** |
| CMOS to 2 GHz | 100 | 150 / 150 | 104.3 / 150 | 150 / 150 |

At the four crossings of "Block benches at crossed corners" (`CROSSED_JOBS=1 bash
tools/crossed.sh phase_cmos` on the same commit, same scans):

| boundary | needed | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|
| ring to retiming flip-flops | 100 | **54.0** / 150 | 150 / 106.9 | **55.5** / 150 | 150 / **7.4** |
| CMOS to 2 GHz | 100 | 104.0 / 150 | 150 / 150 | 150 / 150 | 150 / 150 |

The CMOS to 2 GHz boundary reads as it did with one ck2c buffer for the ring and the flip-flops.
The retiming capture misses its row on the early side at ss, ss_cold and ss_fast_passives (the
scan passes at 50 ps and fails at 100 ps) and on the late side at ff and ff_slow_passives (it
fails at 50 ps, and a run at ff with 10 ps steps passes at 40 ps, 41.4 ps interpolated). The capture edge sits 732 ps after the launching edge at every
corner, while the selector bit arrives about 100 ps before it at ss and the next bit about 82 ps
after it at ff. A clock that follows the select path would move the flip-flops' output by as much,
and the 2 GHz boundary has less than 50 ps of room for that at ss. The design notes on the
retiming capture give the timing behind these figures and what a fix needs. The flip-flops stay
on ck2c in the lane.
