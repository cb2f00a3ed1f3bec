# Energy of the first lane

The first transistor lane at tt draws about 84 mA from vcc at its operating point, against 65.6 mA
in the plan, and 13.15 pJ/bit over frame 1 of the `lane_fixed` run at the fixed preset. The plan
held the design to 12.5 pJ/bit in long mode, so the first cut misses that target by about 5%. It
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
