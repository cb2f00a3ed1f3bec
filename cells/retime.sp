.subckt retime d ck q qb vdd vss

* Retiming flip-flop between a selector and its level shifter. It captures on the falling ck2_cmos
* edge, half a period after the ring launches a phase, so the ring and selector delay (330 to
* 640 ps from ff to ss) only has to fall inside one 500 ps bit, and the level shifter sees this
* cell's clock-to-output delay alone. The kit flip-flop is not used: its Q_N leads Q by one
* inverter, and the level shifter needs both inputs to cross near mid-rail. Here both outputs are
* one inverter from the two slave nodes, which are written at once.

* LOCAL CLOCK PHASES
xmnc cn ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     ; four pass gates and the cp inverter, a short lag keeps the hold time at ff
xmpc cn ck vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u  ; 1.5 x n for equal edges
xmnp cp cn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     ; four pass gates
xmpp cp cn vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u  ; 1.5 x n

* MASTER, OPEN WHILE CK IS HIGH
* At ss the selector bit arrives only about 95 ps before the falling edge. The keeper is a weak
* pass gate from mt, which follows m through two full-size inverters, so it cannot pull m back
* before mt has followed it.
xmn1 d cp m vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u    ; closes two inverters after the edge, which gives a falling bit time at ss
xmp1 d cn m vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u    ; closes one inverter after the edge
xmn2 mb m vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; drives a slave pass gate and mt
xmp2 mb m vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u      ; 1.5 x n
xmn3 mt mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; drives the other slave pass gate and the keeper
xmp3 mt mb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     ; 1.5 x n
* The keeper gates are short because a 1 um channel dumped enough charge as it turned off to
* pull m to -0.23 V at ff.
xmn5 mt cn m vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     ; weak keeper, closes the loop while ck is low
xmp5 mt cp m vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     ; weak keeper

* SLAVE, OPEN WHILE CK IS LOW
* Both slave nodes are written at once from the settled master, so q and qb start together.
xmn6 mt cn qp vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     ; overpowers the cross pair and drives the qb inverter
xmp6 mt cp qp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     ; pairs with xmn6
xmn7 mb cn qn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     ; same as xmn6
xmp7 mb cp qn vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     ; pairs with xmn7
xmn8 qn qp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak cross pair holds the slave
xmp8 qn qp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak cross pair
xmn9 qp qn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak cross pair
xmp9 qp qn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak cross pair

* OUTPUT INVERTERS
* One stage each, so the clock-to-output delay and its spread over corners stay small. The load
* is a level shifter switch (10 um, about 20 fF) and its wire.
xmnq q qn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; 25 fF in about 40 ps at tt
xmpq q qn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 2 x n, so the rise matches the fall
xmnqb qb qp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; same as the q inverter
xmpqb qb qp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; same as the q inverter
.ends retime
