# CMOS boundary over corners

The CMOS phase bench scans ck2 (with ck4) against ck2c on the landed ring, two selectors, their
level shifters and the 2 GHz stage. At tt the table phase holds at least 150 ps early and 106 ps
late. At ff the table phase itself reads wrong bits: the selector outputs arrive earlier, and the
high half of ck2 already overlaps the next bit. Moving ck2 50, 100 or 150 ps early reads every bit right at ff.

The first lane measured the select path at 330 ps at ff, 450 ps at tt and 640 ps at ss. With the
tt window of about 256 ps (150 + 106) centred where the table puts ck2, ff needs ck2 at least
14 ps early and ss at least 40 ps late, so no single table phase passes at all three corners, let
alone with 100 ps of margin. The boundary needs the retiming flip-flops on ck2c or a faster select
path. Neither is built yet.

The bench first would not reach an operating point with the 2 GHz stage attached. It converged
once gmin was raised to 1e-10 S (0.1 nA at 1 V across each junction) on top of the power-up seed.
At ss the power-up stopped at 19 ns, during the vcc ramp, in a mux2 level shift diode, and the scan
then had no operating point. The power-up now ramps vcc over 200 ns, which has not been tried at ss
yet.
