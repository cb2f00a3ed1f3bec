# fT sweep operating points at ss

The fT sweep first drove the base with a current source and scaled it by target / Ic on each pass. Run alone the sweep finished at ss with singular-matrix warnings, but inside the AMUX deck the operating point failed near 1 mA at 105 C (NaN in the thermal node of the self-heating model), and every later analysis of that run failed with it. The scaling also converged slowly, because beta rises with the device's own heating.

The base is now driven by a voltage source, and Vbe is corrected along the secant of ln(Ic) against Vbe, at most 50 mV a pass, until Ic is within 0.01 % of its target. h21 is the ratio of the AC collector and base currents, which is the same quantity as with current drive. The sweep now ends at 60 mA/um2 instead of 100, which is still past the peak at every corner and nearer the model's stated range. The fT deck runs at all three corners without a convergence warning. In the AMUX deck each operating point solves the whole circuit and still passes through gmin stepping, and the first one logs a NaN from a thermal node during its early iterations, but none fails.

## Nx=8 at ff_hot_low

At ff_hot_low (ff process, 105 C, low supplies, bcs passives and HBT) the fT bench stopped in its Nx=8 sweep near Vbe = 0.767 V. The operating point under the AC analysis failed with NaN in the thermal nodes, and every operating point after it failed too, also with a 0.8 V start and 20 mV steps. In that sweep the direct Newton iteration from the last solution failed at every point, and ngspice went on to gmin stepping. The likely cause of the stop is NaN left in a thermal node by a failed direct iteration, from which gmin stepping, source stepping and the transient start then began.

The fT deck now sets `noopiter`, so every operating point starts with gmin stepping. The bench then runs at every corner and crossing without an error. At tt and ss every point already went through gmin stepping, and every printed figure is unchanged. At ff the direct iteration had converged at every point, and the peak moves within the operating point's tolerance, from 41.968 to 41.971 mA/um2 and from 444.58 to 444.57 GHz, and the same holds at ss_cold and ff_slow_passives. `doc/ft_table.tsv` comes out the same to its printed digits. The AMUX bench keeps its own sweep as it was, since it ran at every crossing.
