.subckt ckbuf inp inn outp outn nbias vcc vss units=30

* PIN TERMINATION
* 100 ohm across the pins. The centre tap is decoupled and held near vcc - 0.3 V, the common
* mode of a DC-coupled clock source, so the source draws no current from vcc through it.
xrtp inp tap vss rppd w=10u l=1.65u     ; 50 ohm, half of the 100 ohm differential termination
xrtn inn tap vss rppd w=10u l=1.65u     ; 50 ohm
xrtu vcc tap vss rppd w=0.5u l=23u      ; 12 kohm, with xrtd puts the tap at 0.88 vcc, 25 uA
xrtd tap vss vss rppd w=0.5u l=170u     ; 88 kohm
xctap tap vss cap_cmim w=26u l=26u      ; 1 pF, keeps the tap quiet at the clock's even harmonics

* LOADS
* Width scales with units and length is fixed, so the load is 2.8 kohm / units
* and the swing stays at 280 mV for every tail size.
xrlp vcc outp vss rppd w={0.2107u*units} l=2u   ; 93 ohm at 30 units
xrln vcc outn vss rppd w={0.2107u*units} l=2u   ; same as xrlp

* PAIR
xqp outn inp emit vss npn13G2 Nx=1      ; near peak fT current when switched at 30 units
xqn outp inn emit vss npn13G2 Nx=1      ; same as xqp

* TAIL
* The pair emitters sit about 1.5 V up, so a diode takes one Vbe off before the lv tail,
* and a resistor brings the drain down to the 0.5 V of the bias diode.
xqd emit emit shift vss npn13G2 Nx={units/5}     ; level shift diode, 0.5 mA an emitter
xrs shift sink vss rppd w={0.295u*units} l=2u   ; 0.2 V drop, 2 kohm / units
xmt sink nbias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m={units} as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; units x 100 uA
xrb sink vss vss rppd w=0.5u l=58u      ; 30 kohm bleed, holds the tail drain down before bias is up
.ends ckbuf
