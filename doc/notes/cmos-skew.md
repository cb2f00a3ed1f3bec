# Complementary signal skew

## Ring s and sb

With the next-state logic on one slave node only, sb left s by 30 ps at tt and 60 ps at ss. The loaded slave node moved later than its partner. The logic is now split over both slave nodes (the nand2 of the next stage on one, the all-low detect on the other), and stage 7, which feeds no logic, carries two gate loads of the same size. The output pmos went from 1.5 to 2 times the nmos because falling edges still led rising ones by about 20 ps.

When the selector pass gates had pmos twice the nmos, the sb lines carried twice the gate load of the s lines and skew rose again to 28 ps at ss. The pass gates are now equal in n and p.

## Selector out and outb

The first selector used one pass-gate node and a delay-matched path (always-on pass gate and an inverter) for outb. Delay from the phase edge was 210 to 267 ps and skew was 23 ps at tt. The register output also sagged by 0.2 V on each selection, through charge sharing with the selector node. Each input now has two local inverters, and two pass-gate muxes select the true and the inverted data onto xa and xb.

A pass gate still falls faster than it rises, so out and outb were 36 to 54 ps apart. In the level shifter this left both gates low for tens of picoseconds, the tail node dropped to 50 mV, and its recharge pushed the CML low level 85 mV below the settled level. Two weak pmos cross-coupled between xa and xb and a weak cross pair on out and outb bring the skew to 5 to 17 ps at tt. Trimming the output pmos from 2 to 1.33 times the nmos moved the residue to 6 to 16 ps at tt, 21 ps at ss and 14 ps at ff. The ss figure is still above the 15 ps we aimed for.
