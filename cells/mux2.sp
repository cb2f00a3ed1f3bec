.subckt mux2 ap an bp bn ckp ckn outp outn nbias vcc vdd vss units=16

* CURRENT SPLIT
* Each clock follower takes 3 units/32 and each of the latch and the selector 3 units/8,
* which leaves room in the budget for the bleeds. Load widths scale with units, so the
* swing holds at 280 mV for any size. vdd is not used inside the cell.

* OUTPUT LOADS
xrop vcc outp vss rppd w={0.1583u*units} l=4u   ; 438 ohm at 16 units
xron vcc outn vss rppd w={0.1583u*units} l=4u   ; same as xrop

* SELECTOR
xqap outn ap selecta vss npn13G2 Nx=1       ; 0.6 mA at 16 units, one emitter keeps the output node small
xqan outp an selecta vss npn13G2 Nx=1       ; same as xqap
xqbp outn latchp selectb vss npn13G2 Nx=1   ; same as xqap
xqbn outp latchn selectb vss npn13G2 Nx=1   ; same as xqap
xqsa selecta clockp selecttail vss npn13G2 Nx=1   ; a passes while ck is high
xqsb selectb clockn selecttail vss npn13G2 Nx=1   ; latched b passes while ck is low
xrss selecttail selectsink vss rppd w={0.0918u*units} l=2.46u   ; 0.29 V drop, brings the tail drain to the bias diode voltage
xmts selectsink nbias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m={3*units/8} as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 3 units/8 unit tails
xrbs selectsink vss vss rppd w=0.5u l={1237u/units}   ; bleed, 2% of the tail

* LATCH LOADS
xrlp vcc latchp vss rppd w={0.1583u*units} l=4u   ; same as xrop
xrln vcc latchn vss rppd w={0.1583u*units} l=4u   ; same as xrop

* LATCH ON B
* Transparent while ck is high, so it holds the b bit of the current period while ck is low
xqtp latchn bp track vss npn13G2 Nx=1       ; same as xqap
xqtn latchp bn track vss npn13G2 Nx=1       ; same as xqap
xqhp latchn latchp hold vss npn13G2 Nx=1    ; same as xqap
xqhn latchp latchn hold vss npn13G2 Nx=1    ; same as xqap
xqlt track clockp latchtail vss npn13G2 Nx=1    ; same as xqsa
xqlh hold clockn latchtail vss npn13G2 Nx=1     ; same as xqsa
xrsl latchtail latchsink vss rppd w={0.0918u*units} l=2.46u   ; same as xrss
xmtl latchsink nbias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m={3*units/8} as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; same as xmts
xrbl latchsink vss vss rppd w=0.5u l={1237u/units}   ; same as xrbs

* CLOCK FOLLOWERS
* Shared by the latch and the selector. Each drops into its tail through a diode, so the
* tail drain stays under 1.32 V when the bias is off.
xqfp vcc ckp clockp vss npn13G2 Nx=1        ; 0.15 mA at 16 units
xqfn vcc ckn clockn vss npn13G2 Nx=1        ; same as xqfp
xqdp clockp clockp shiftp vss npn13G2 Nx=1  ; level shift diode
xqdn clockn clockn shiftn vss npn13G2 Nx=1  ; same as xqdp
xmfp shiftp nbias vss vss sg13_lv_nmos w={15u*units/32} l=0.5u ng=1 as={5.1p*units/32} ad={5.1p*units/32} ps={(30u*units/32)+0.68u} pd={(30u*units/32)+0.68u}   ; 3 units/32 unit tails, width scaled
xmfn shiftn nbias vss vss sg13_lv_nmos w={15u*units/32} l=0.5u ng=1 as={5.1p*units/32} ad={5.1p*units/32} ps={(30u*units/32)+0.68u} pd={(30u*units/32)+0.68u}   ; same as xmfp
xrbp shiftp vss vss rppd w=0.5u l=193u      ; 100 kohm bleed, small beside the follower current
xrbn shiftn vss vss rppd w=0.5u l=193u      ; same as xrbp
.ends mux2
