# Pad strap removed

The first `pad_esd` joined the pad and the driver output through a 200u x 0.5u rppd of about 1 ohm, only because a subcircuit with two ports can't short them without a device. The strap added 36 fF to the 300 fF output budget and about 1 ohm of series resistance that the calibration replica does not see.

The cell now has one signal port (`.subckt pad_esd pad vcc vss`), and the driver output, the loads and the pad are one net. On the driver block bench at tt (`signoff sim` on the schematic, from a configuration that was not kept in the repository, so the run is not recorded beyond the commit that brought these figures, cb2439a) this moved:

| figure | with the strap | one port |
|---|---|---|
| pad capacitance at 8 GHz | 178.7 fF | 144.1 fF |
| return loss, worst of two states | 10.08 dB | 11.06 dB |
| Rout at trim code 32 | 51.24 ohm | 50.24 ohm |

The lane generator and every bench that instantiates the pad follow the new port list. The pad
bench's `pad_capacitance` row reads 144.1, 147.7 and 142.1 fF at tt, ss and ff
(`signoff sim signoff/jabrio.toml pad --corner C` on the tree of commit 7a4342f, schematic).
