# Lane unpowered on a long instance line

The first stand-in run measured 3.125 pJ a bit where 3.200 pJ was expected, and the vdd current read exactly zero. An operating point of the stand-in alone drew nothing from either supply and listed top-level nodes named `{vcc}` and `{vdd}`. On an instance line of more than 100 nodes, ngspice turns a node whose name equals a `.param` (here vcc and vdd, which the sign-off header defines) into a parameter reference. The lane has 104 ports, so its supply ports were left on floating nodes.

We checked it in isolation: the same subcircuit with 100 ports or fewer, or with the parameter renamed, connects correctly.

The bench now calls the lane's supply nets `vcc_lane` and `vdd_lane`, and the energy measurement fails when either supply draws no power. No other pin name of the lane matches a parameter of the sign-off header or the kit's model files. The same trap applies to any instance of more than 100 nodes in the lane itself.
