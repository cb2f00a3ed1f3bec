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

## Findings

The lane run at ff on the schematic with the extracted AMUX (run by hand with `signoff sim`,
before any mend) read:

| case | long channel | short channel |
|---|---|---|
| data run | 1.4923 V | 1.4923 V |
| power-up, vdd first | 2.0545 V | 2.0545 V |
| power-up, vcc first | 2.0544 V | 2.0544 V |

- In both power-ups, the bias cell's `amp_bias` reaches -0.79 V at the end of the vdd ramp and
  its `kick` node 1.57 V. The long always-on bleeds (Xmtw and Xmpl) must take their channel charge
  from those nodes while vdd ramps, and nothing else holds them then.
- With vdd first, the load trim's off switches hold 1.38 V from 81 to 96 ns. vcc is up by then,
  but the pads stay low while the far end's centre capacitor charges.
- In the data runs, the retiming flip-flops' master node `m` dips to -0.23 V as ck rises (1.49 V
  across `m` and `mb`). In all, 262 pairs of the serialiser's CMOS (ring, selectors and retiming
  flip-flops) pass 1.32 V on edges, up to 90 mV above the 1.26 V vdd of ff.
