# DAC at full scale with vdd absent

The first driver bench swept vdd from 0 V under a live vcc, with the host's 100 uA already flowing into `iref`. At vdd = 0 V the load trim switch of leg 2 saw 1.34 V from drain to source at tt, over the 1.32 V limit.

`ndac` is made by the host current in a diode and does not need vdd, so it stood at 0.52 V. Each tap DAC bit had a PMOS pass beside the NMOS pass, with its gate on the bit's inverted code. With vdd absent that gate sits at 0 V, so the PMOS passed `ndac` to every unit of every bit, and each DAC ran at full scale (27 mA into one load, 1.34 V below vcc).

We removed the PMOS pass. The NMOS pass alone has 0.6 V of drive at ss, and it carries no DC, so it only sets how fast the unit gates settle after a code change. With vdd absent its gate is at 0 V and the units stay off. The vcc-first sweep then gives 1.2 V at tt, from the vdd gate oxides.
