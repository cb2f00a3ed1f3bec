* STAGE FLIP-FLOP
.subckt onehot_ring_stage d ck q qb qp qn vdd vss

* local clock phases
xmnc cn ck vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; four pass gates and the cp inverter
xmpc cn ck vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; 1.5 x n for equal edges
xmnp cp cn vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; four pass gates
xmpp cp cn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; 1.5 x n

* master, open while ck is low
xmn1 d cn m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u   ; input pass gate, wins over the keeper
xmp1 d cp m vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u   ; input pass gate
xmn2 mb m vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; drives a slave pass gate and mt
xmp2 mb m vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u      ; 1.5 x n
xmn3 mt mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; drives the other slave pass gate
xmp3 mt mb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     ; 1.5 x n
xmn4 mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak keeper
xmp4 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak keeper
xmn5 mf cp m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; keeper gate, light clock load
xmp5 mf cn m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; keeper gate

* slave, open while ck is high
* Both slave nodes are written at once from the settled master, so q and qb start together.
xmn6 mt cp qp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; overpowers the cross pair
xmp6 mt cn qp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pairs with xmn6
xmn7 mb cp qn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; same as xmn6
xmp7 mb cn qn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pairs with xmn7
xmn8 qn qp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak cross pair holds the slave
xmp8 qn qp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak cross pair
xmn9 qp qn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak cross pair
xmp9 qp qn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak cross pair

* phase drivers, two stages each
xmn10 qx qp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; taper of 3 into the output stage
xmp10 qx qp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    ; 1.5 x n
xmn11 q qx vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; 16 pass gates in 8 selectors and wire, about 60 fF
xmp11 q qx vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 2 x n, so the rise matches the fall
xmn12 qbx qn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; same as the q side
xmp12 qbx qn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5 x n
xmn13 qb qbx vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; same as the q driver
xmp13 qb qbx vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; same as the q driver
.ends onehot_ring_stage

* RING
.subckt onehot_ring ck load s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss

* STAGES
* Stage 0 stores s0. Stages 1 to 7 store the complement, so that each next-state input is a
* single nand on a slave node. Nets sp and sn are the slave nodes of phase p and its complement.
xstage0 d0 ck s0 sb0 sp0 sn0 vdd vss onehot_ring_stage
xstage1 d1 ck sb1 s1 sn1 sp1 vdd vss onehot_ring_stage
xstage2 d2 ck sb2 s2 sn2 sp2 vdd vss onehot_ring_stage
xstage3 d3 ck sb3 s3 sn3 sp3 vdd vss onehot_ring_stage
xstage4 d4 ck sb4 s4 sn4 sp4 vdd vss onehot_ring_stage
xstage5 d5 ck sb5 s5 sn5 sp5 vdd vss onehot_ring_stage
xstage6 d6 ck sb6 s6 sn6 sp6 vdd vss onehot_ring_stage
xstage7 d7 ck sb7 s7 sn7 sp7 vdd vss onehot_ring_stage

* Stage 7 drives no logic. These gate loads match the nand inputs on the other stages so its
* phase edges line up with theirs.
xmdp7 vss sp7 vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u  ; one nand2 input
xmdn7 vss sn7 vss vss sg13_lv_nmos w=1.95u l=0.13u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u  ; one nand3 input

* LOAD INVERSE
xmnl loadb load vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; eight gate loads
xmpl loadb load vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5 x n

* STAGES 1 TO 7, SHIFT UNLESS LOAD
xmn1a d1 sp0 d1n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; nand2, 2 in series
xmn1b d1n loadb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 2 in series
xmp1a d1 sp0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; parallel pull-up
xmp1b d1 loadb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; parallel pull-up
xmn2a d2 sp1 d2n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the stage 1 nand2
xmn2b d2n loadb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the stage 1 nand2
xmp2a d2 sp1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as the stage 1 nand2
xmp2b d2 loadb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as the stage 1 nand2
xmn3a d3 sp2 d3n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the stage 1 nand2
xmn3b d3n loadb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the stage 1 nand2
xmp3a d3 sp2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as the stage 1 nand2
xmp3b d3 loadb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as the stage 1 nand2
xmn4a d4 sp3 d4n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the stage 1 nand2
xmn4b d4n loadb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the stage 1 nand2
xmp4a d4 sp3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as the stage 1 nand2
xmp4b d4 loadb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as the stage 1 nand2
xmn5a d5 sp4 d5n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the stage 1 nand2
xmn5b d5n loadb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the stage 1 nand2
xmp5a d5 sp4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as the stage 1 nand2
xmp5b d5 loadb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as the stage 1 nand2
xmn6a d6 sp5 d6n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the stage 1 nand2
xmn6b d6n loadb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the stage 1 nand2
xmp6a d6 sp5 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as the stage 1 nand2
xmp6b d6 loadb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as the stage 1 nand2
xmn7a d7 sp6 d7n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the stage 1 nand2
xmn7b d7n loadb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the stage 1 nand2
xmp7a d7 sp6 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as the stage 1 nand2
xmp7b d7 loadb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as the stage 1 nand2

* STAGE 0, LOAD OR PHASES 0 TO 6 ALL LOW
xmnx0 x1 sn0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     ; nand4, 4 in series
xmnx1 x2 sn1 x1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 4 in series
xmnx2 x3 sn2 x2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 4 in series
xmnx3 x sn3 x3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 4 in series
xmpx0 x sn0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u   ; parallel pull-up
xmpx1 x sn1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; parallel pull-up
xmpx2 x sn2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; parallel pull-up
xmpx3 x sn3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; parallel pull-up
xmny4 y1 sn4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   ; nand3, 3 in series
xmny5 y2 sn5 y1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 3 in series
xmny6 y sn6 y2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 3 in series
xmpy4 y sn4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u   ; parallel pull-up
xmpy5 y sn5 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; parallel pull-up
xmpy6 y sn6 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; parallel pull-up
xmnd1 d0 loadb d0n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; oai21, 2 in series
xmnd2 d0n x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; with xmnd1, 2 in series
xmnd3 d0n y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; with xmnd1, 2 in series
xmpd1 d0 loadb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; load path, not timing critical
xmpd2 d0p x vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u       ; 2 in series, sets the phase 0 rise
xmpd3 d0 y d0p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 2 in series
xmpd4 d0p loadb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds d0p at vdd during load
.ends onehot_ring
