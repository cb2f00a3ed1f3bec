.subckt mux2 ap an bp bn ckp ckn outp outn nbias vcc vdd vss units=16

* CURRENT SPLIT
* Each clock follower takes 3 units/32 and each of the latch and the selector 3 units/8,
* which leaves room in the budget for the bleeds and the cascode gate line. Load widths scale
* with units, so the swing holds at 260 mV for any size. vdd is not used inside the cell.

* OUTPUT LOADS
xrop vcc outp vss rppd w={0.1646u*units} l=4u   ; 421 ohm at 16 units, 4% under 280 mV so that input a keeps its base-collector under 0.3 V
xron vcc outn vss rppd w={0.1646u*units} l=4u   ; same as xrop

* SELECTOR
xqap outn ap selecta vss npn13G2 Nx=1       ; 0.6 mA at 16 units, one emitter keeps the output node small
xqan outp an selecta vss npn13G2 Nx=1       ; same as xqap
xqbp outn latchp selectb vss npn13G2 Nx=1   ; same as xqap
xqbn outp latchn selectb vss npn13G2 Nx=1   ; same as xqap
xqsa selecta clockp selecttail vss npn13G2 Nx=1   ; a passes while ck is high
xqsb selectb clockn selecttail vss npn13G2 Nx=1   ; latched b passes while ck is low
xrss selecttail selectdrain vss rppd w={0.0918u*units} l=1u   ; 0.13 V drop, keeps the cascode's drain capacitance off the tail node
xmcs selectdrain cascode selectsink vss sg13_lv_nmos w=5u l=0.13u ng=1 m={units/4} as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 30 uA/um, short for little drain capacitance
xmts selectsink nbias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m={3*units/8} as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 3 units/8 unit tails
xrbs selectsink vss vss rppd w=0.5u l={1237u/units}   ; bleed, 2% of the tail

* LATCH LOADS
xrlp vcc latchp vss rppd w={0.1646u*units} l=4u   ; same as xrop
xrln vcc latchn vss rppd w={0.1646u*units} l=4u   ; same as xrop

* LATCH ON B
* Transparent while ck is high, so it holds the b bit of the current period while ck is low
xqtp latchn bp track vss npn13G2 Nx=1       ; same as xqap
xqtn latchp bn track vss npn13G2 Nx=1       ; same as xqap
xqhp latchn latchp hold vss npn13G2 Nx=1    ; same as xqap
xqhn latchp latchn hold vss npn13G2 Nx=1    ; same as xqap
xqlt track clockp latchtail vss npn13G2 Nx=1    ; same as xqsa
xqlh hold clockn latchtail vss npn13G2 Nx=1     ; same as xqsa
xrsl latchtail latchdrain vss rppd w={0.0918u*units} l=1u   ; same as xrss
xmcl latchdrain cascode latchsink vss sg13_lv_nmos w=5u l=0.13u ng=1 m={units/4} as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; same as xmcs
xmtl latchsink nbias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m={3*units/8} as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; same as xmts
xrbl latchsink vss vss rppd w=0.5u l={1237u/units}   ; same as xrbs

* CASCODE GATE
* The cascodes hold the unit drains near the bias diode voltage while vcc and the junctions
* above move the tail nodes, so both tails follow nbias over corners. One diode at the cascode
* density over one near the unit density puts the gate line one cascode Vgs above the unit
* drains, 1.06 to 1.26 V over the corners. It runs from vcc and needs neither vdd nor nbias.
xrcg vcc cascode vss rppd w=0.5u l=51u    ; 27 kohm, about 50 uA
xmgu cascode cascode stack vss sg13_lv_nmos w=1.67u l=0.13u ng=1 as=0.57p ad=0.57p ps=4.02u pd=4.02u   ; 30 uA/um, as xmcs
xmgl stack stack vss vss sg13_lv_nmos w=3.33u l=0.5u ng=1 as=1.13p ad=1.13p ps=7.34u pd=7.34u         ; 15 uA/um, unit drains near 0.48 V at tt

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
