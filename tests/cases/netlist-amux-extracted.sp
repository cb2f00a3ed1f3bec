* Cells as a bench's netlist holds them: the drawn cell from its extraction, its neighbour from the schematic.
* amux, extracted by Magic
.subckt amux ap an bp bn ckp ckn outp outn pd nbias vcc vdd vss
X0 outn ap ea vss npn13g2 nx=1
X1 ng vss cap_cmim l=12u w=12u
Cw0 outp vss 8e-15
Cw1 outn vss 1.25e-14
Cw2 xp ea 5e-16
.ends amux

.subckt latch dp dn ckp ckn qp qn pd nbias vcc vdd vss
cwq qp vss 3f
Cw0 qn vss 4e-15
.ends latch
