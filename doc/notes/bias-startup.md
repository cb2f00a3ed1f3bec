# Start-up of the bandgap core

The first start-up circuit pulled the PMOS gate line low through an NMOS whose gate was high while an NMOS sense on `core_a` was off. After a 1 us vdd ramp the core rested with both branch tops at 0.27 V and the unit tail at 27 uA. At that level both HBT diodes are off, so the two tops are equal at any current and the amplifier sees no error. The NMOS sense was already on at 0.27 V, so the kick had been released.

We replaced the NMOS sense by an npn13G2 at the same density as the unit diode, which conducts only near the real operating point, and we now inject current into `core_a` instead of pulling the gate line.

That alone still failed. The amplifier tail was biased only from the PMOS gate line, so with the core off the amplifier was off too, and the injected current lifted `core_a` to 0.33 V without any response from the loop. A long PMOS now keeps about 1 uA in the amplifier tail at all times, and the cell starts at every corner with 10 ns, 1 us and 100 us ramps in both supply orders.
