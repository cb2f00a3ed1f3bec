* The drawn cell's schematic without wire estimates.
.subckt amux ap an bp bn ckp ckn outp outn pd nbias vcc vdd vss
xqap outn ap ea vss npn13G2 Nx=1
xcng ng vss cap_cmim w=12u l=12u
.ends amux
