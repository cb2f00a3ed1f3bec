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
