# Energy of the first lane

The first transistor lane at tt draws about 84 mA from vcc at its operating point, against the
65.6 mA that the architecture then budgeted from the block benches (the architecture, Energy), and
13.15 pJ/bit over frame 1 of the `lane_fixed` run at the fixed preset. The architecture then held
the design to 12.5 pJ/bit in long mode, so the first cut misses that target by about 5%. It
meets the specification's 24 pJ/bit and its 14 pJ/bit stretch row.

Where the current goes was not split in the lane run. The block benches give the larger shares:
the driver with its loads and pads 28.9 mA, the predrivers 9.1 mA, three AMUXes 8.8 mA, six
latches 7.2 mA, the three clock buffers 5.5 mA (pin terminations not counted), six mux2 cells
11.0 mA and eight level shifters 3.3 mA. The driver block figure includes its DAC bleeds and the
predriver cascode dividers, and several cells carry bleeds for the stress rule, each a few tens of
microamps. The next cut should split the lane's supply current by block before trimming.

## After the CMOS boundary repair

The pin terminations (R14) brought the trained lane at tt to 10.72 pJ/bit in long mode and 7.37
pJ/bit in short mode, under our targets of 11 and 7.5. The eight 2 GHz sampling latches of the
CMOS boundary repair (about 1.15 mA each from vcc, with their clock followers) and the retiming
flip-flops took that to 12.10 and 8.78 pJ/bit in the lane bench at tt, so both targets are now
missed by about 10% and 17%. The rows (24 and 14 pJ/bit) and the 14 pJ/bit stretch row hold. The
latches are the 8 GHz cell run at 2 GHz, so a cell with its tail scaled to the slower clock is the
first place to win the targets back; it was not built here.

## Split by block group

The lane now has a 0 V source between its own vcc and vdd and the supply net of each block group,
on each supply that the group uses. The `lane_fixed` and `lane` benches write these currents with
the two bench sources for each channel and print the mean current of each group and its energy per
bit over the same frames as the energy figure (`long_supply_vcc_streams_ma`,
`long_energy_streams_pj` and so on). The groups on each supply must add up to the bench source
within 0.1% of its current, or the bench fails. A test of the generated netlist checks that the
lane's ports are unchanged and that every supply port a block uses sits on a group net of the same
supply, since a block left unpowered would only show as a dead eye.

| group | blocks | supplies |
|---|---|---|
| bias | bias cell | vdd |
| serialiser | CMOS registers, ring, selectors, retiming flip-flops, level shifters, 2 GHz sampling latches, 2 and 4 GHz clock buffers and mux2 cells | vcc, vdd |
| clock8 | 8 GHz clock buffer | vcc |
| streams | six latches and three AMUXes | vcc, vdd |
| predrivers | three predrivers | vcc, vdd |
| dacs | three tap DACs | vdd |
| trim | trim translator | vcc, vdd |
| driver | driver, both loads and both pads | vcc |

The bias cell runs from vdd alone, so its vcc port stays on the lane's vcc without a source. The
serialiser is kept as one group because its vdd current is its CMOS part and its vcc current its
CML part. The tap DAC currents flow from vcc through the loads and the driver, so they show in the
driver group, and the DACs themselves draw well under a microamp from vdd.

We ran `lane_fixed` once at tt on the schematic with the data run cut to 10.2 ns (`LANE_STOP=10.2e-9`,
outside CI), which leaves frame 1 (6 to 10 ns) as the energy window, as in the full run. The
preset is pre 32, main 44, post 42 and trim 32. Long channel:

| group | vcc, mA | vdd, mA | pJ/bit | share |
|---|---|---|---|---|
| serialiser | 26.925 | 3.113 | 4.441 | 36.4% |
| driver | 20.012 | | 3.127 | 25.6% |
| streams | 17.379 | 0.000 | 2.716 | 22.3% |
| predrivers | 9.229 | 0.000 | 1.442 | 11.8% |
| clock8 | 2.870 | | 0.449 | 3.7% |
| bias | | 0.192 | 0.014 | 0.1% |
| trim | 0.028 | 0.000 | 0.004 | |
| dacs | | 0.000 | 0.000 | |
| bench sources | 76.445 | 3.305 | 12.192 | |

The groups fall short of the sources by 25 nA on vcc and 12 nA on vdd, which is the 100 Mohm shunt
of the lane's own supply nodes. The total equals the bench's `energy_pj` of the same run (12.192
pJ/bit). A `lane_fixed` run of the lane without the sources (12.5 ns, 4 ps step) gave 12.192 pJ/bit
as well, so the sources change nothing. The 12.12 pJ/bit under "Fixed preset at tt" in the project's
results comes from the CI run at commit c6432d1, before the data run had its shunt, and we did not
trace that difference. On the short channel every group reads the same within 0.02 mA, since the
preset is the same.

The serialiser's CML side (26.9 mA from vcc, 4.21 pJ/bit) is the largest single draw, over the tap
current itself at 3.13 pJ/bit, while its CMOS side costs 0.23 pJ/bit. Its sampling latches and
mux2 cells are where the 11 pJ/bit target can be won back.
