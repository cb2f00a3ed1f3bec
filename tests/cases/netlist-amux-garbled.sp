* An extraction whose wiring capacitor lost its value.
.subckt amux ap an bp bn ckp ckn outp outn pd nbias vcc vdd vss
Cw0 outp vss 8e-15
Cw1 outn vss
.ends amux
