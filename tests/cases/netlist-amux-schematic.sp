* The drawn cell's schematic with its old wire estimates.
.subckt amux ap an bp bn ckp ckn outp outn pd nbias vcc vdd vss
xqap outn ap ea vss npn13G2 Nx=1
cwoutp outp vss 8f
.ends amux
