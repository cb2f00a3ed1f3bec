# Altered source lost on reset

The first power-up check in the driver block bench altered the vdd source and then called `reset`, which reloads the circuit and restored vdd. The check ran with vdd on and reported 1.26 V at ff from the vdd gate oxides. The bench now alters the source after `reset`, and a parameter (`bias_on`) switches the bias stand-in, because `alterparam` values survive the reload.
