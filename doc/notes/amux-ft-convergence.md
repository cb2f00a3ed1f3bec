# fT sweep operating points at ss

The fT sweep first drove the base with a current source and scaled it by target / Ic on each pass. Run alone the sweep finished at ss with singular-matrix warnings, but inside the AMUX deck the operating point failed near 1 mA at 105 C (NaN in the thermal node of the self-heating model), and every later analysis of that run failed with it. The scaling also converged slowly, because beta rises with the device's own heating.

The base is now driven by a voltage source, and Vbe is corrected along the secant of ln(Ic) against Vbe, at most 50 mV a pass, until Ic is within 0.01 % of its target. h21 is the ratio of the AC collector and base currents, which is the same quantity as with current drive. The sweep now ends at 60 mA/um2 instead of 100, which is still past the peak at every corner and nearer the model's stated range. The fT deck runs at all three corners without a convergence warning. In the AMUX deck each operating point solves the whole circuit and still passes through gmin stepping, and the first one logs a NaN from a thermal node during its early iterations, but none fails.
