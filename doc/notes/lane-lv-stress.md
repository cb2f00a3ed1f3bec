# Lane-wide lv stress

The lane bench reads the highest voltage between any two terminals of every lv device of the lane
(3,014 terminal pairs on the schematic with the extracted AMUX). The list comes from a deck of the
lane alone through `driver lv-pairs`, and the same nodes are written from each mode's data run and
from a power-up of each channel in both supply orders. `lv_max_v` is the highest of the six cases,
and the log names each case's worst pair.

## Power-up as a stress run

The first trial read 2.54 V with vdd first and 1.94 V with vcc first, but its power-up was no
stress run. vdd stepped to 1.2 V in the first time step under `uic`, and the host's 100 uA came
from an ideal source on a host net at vcc from time zero. The bench now powers up as follows:

- The early supply ramps from 0 to 20 ns and the late one from 40 to 60 ns. A vdd ramp has a corner
  every 200 ps, which keeps ngspice from stalling while the serialiser's CMOS comes alive (the
  design note on the power-up order).
- The host's supply follows vcc. Its current source gives 100 uA down to 0.2 V of headroom (99.5 %)
  and nothing at none, so iref cannot be pushed above the host's supply into an unpowered lane.
- The bench's tie cells, the held register outputs, `load` and ck2c's kit buffer sit on vddb, which
  follows vdd. The held CML clocks follow vcc. Every source that a powered-down host could not
  drive therefore stays at zero until its supply comes up.
- The power-up that seeds the data run is the vdd-first one. The other order runs after the data
  run and adds 42 to 49 CPU s a channel at ff.

With these changes the eyes, error counts and energies of the lane at ff equal those of the
clean-clone CI run of 80660f0 to the printed digit.

## Findings before the mends

The lane run at ff on the schematic with the extracted AMUX (run by hand with `signoff sim`,
before any mend) read:

| case | long channel | short channel |
|---|---|---|
| data run | 1.4923 V | 1.4923 V |
| power-up, vdd first | 2.0545 V | 2.0545 V |
| power-up, vcc first | 2.0544 V | 2.0544 V |

- In both power-ups, the bias cell's `amp_bias` reached -0.79 V at the end of the vdd ramp and
  its `kick` node 1.57 V. The long always-on bleeds (a 0.5/20 um PMOS and a 0.5/40 um NMOS) must
  take their channel charge from those nodes while vdd ramps, and nothing else holds them then.
- With vdd first, the load trim's off switches held 1.38 V from 81 to 96 ns. vcc is up by then,
  but the pads stay low while the far end's centre capacitor charges.
- In the data runs, the retiming flip-flops' master node dipped to -0.23 V as ck rose (1.49 V
  across `m` and `mb`). In all, 262 pairs of the serialiser's CMOS (ring, selectors and retiming
  flip-flops) passed 1.32 V on edges, up to 90 mV above the 1.26 V vdd of ff.

## Mends

- The bias cell's amplifier bleed and kick pull-down keep their currents but are narrow (0.15/6
  and 0.2/16 um in place of 0.5/20 and 0.5/40 um), so their channels hold an eleventh and a
  sixth of the charge. In the lane's power-ups at ff, `amp_bias` then stays between 0 and
  0.42 V and `kick` under vdd.
- Each trim leg of the load has a bleed of twice its length from its switch node to vcc, so an
  off switch holds two thirds of the drop from vcc to the pad. The legs and the fixed leg are
  resized so that the code map stays within 0.2% of the old one at tt, ss and ff.
- The retiming flip-flop's keeper pass gates are 0.15/0.3 um in place of 0.3/1 um (attempt 1
  of the lane-wide stress).
- The ring's stage 0 gate has a 0.3 um PMOS from loadb that holds the node between its two series
  PMOS (`d0p`) at vdd during load. Left floating it dipped to -0.14 V at ff, 1.40 V across the
  upper PMOS. The ring bench at ff gave the same self-correction and phase 0 offset as before.

In the clean-clone CI run of 8eed05c, with the narrow bleeds, the lane bench read 1.2945, 1.2915
and 1.3513 V at tt, ss and ff. At ff the power-ups read at most 1.2664 V and the data runs of both
modes 1.3513 V, across a selector's phase line and its input buffer's output.

The lane run at ff with the three mends, with rhigh resistors for the two bleeds (`signoff sim` of
lane, schematic with the extracted AMUX), read 1.2663 V with vdd first and 1.2662 V with vcc first
(long channel), and 1.3513 V in both data runs. The power-up decks of that run with the narrow
bleeds read 1.2648 and 1.2664 V. Eyes, errors and energy moved by under 3% (long eye 180.54 against
176.36 mV, 0 errors in 132 bits on each channel).

## What stays over 1.32 V

At ff, 250 terminal pairs still pass 1.32 V in the data runs, all in the serialiser's CMOS and
all on edges of 20 to 40 ps. The highest nodes above vdd and below ground were:

| node | above vdd | below ground |
|---|---|---|
| retiming flip-flop, `mb` | 90 mV | 27 mV |
| ring, stage 0 nand3 `y` | 89 mV | 81 mV |
| selector input buffer, `dd` | 86 mV | 63 mV |
| ring stage master, `m` | 86 mV | 77 mV |
| retiming flip-flop, `mt` | 83 mV | 53 mV |

Each is a CMOS node kicked through its driver's gate-drain capacitance by a fast input edge. The
ring keeper and slower selector inputs were tried (attempts 2 and 3) and did not clear it. The
row `lane_lv_stress` therefore stands as out of reach at ff with 1.3513 V. The same bench at tt and
ss (`signoff sim` of lane, schematic with the extracted AMUX) read 1.2945 and 1.2915 V. At ss the
highest pair is the host pin iref, which reaches 1.29 V while vcc ramps and the DAC gate line's
filter lags.

## Bleeds that stalled other benches

The first mend of the bias cell used rhigh resistors for both bleeds, 0.9 Mohm and 570 kohm. They
held both nodes in the lane at tt, ss and ff, but in the clean-clone CI run of 53e1c46 the sel8
bench's power-up at tt stopped with a time step too small in the level shifter, and the rcal
bench's operating point at ss failed in the bias core. The two added resistors also moved the rcal
bench's mismatch draws, whose six samples at tt then read 0.70 to 4.58 mV against 3 mV. Before
that CI run, the characterisation's power-up of the pulse circuit at ss had stopped the same way
4.2 ns into the vdd ramp, with either resistor alone passing, and passed with a 2 ns step, which
is now that power-up's second try ahead of uic.

Narrow MOSFETs keep the cell's device list, so the mismatch draws of every bench stay those of the
earlier cell. With both at 0.15 um, the AMUX bench's operating point failed at ss. A pull-down of
0.2/16 um passed it, and so did the sel8, rcal, mux2, latch, model, driver and characterisation
runs tried before the CI run. A bleed of 0.2/8 um with the 0.15 um pull-down passed the AMUX bench
too, but one of six rcal mismatch samples at ss then failed its operating point. The
characterisation and AMUX failures passed with a finer step or another bleed size, so we took them
for solver failures of the bias cell's two stable states. The sel8 and rcal failures were not run
again with the resistor bleeds.
