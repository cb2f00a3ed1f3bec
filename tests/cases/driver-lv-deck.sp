lv pair expansion case
.subckt inner a b vdd
xn a b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ drain a, gate b
xr a vdd 0 rppd w=0.5u l=10u
.ends inner
.subckt outer in out vdd
xp out in vdd vdd sg13_lv_pmos w=1u l={0.13u * 1}
+ ng=1
xi1 out mid vdd inner
xi2 mid in vdd inner
.ends outer
xtop pin pout vdd outer
xbuf pin src vdd 0 sg13g2_buf_2
