rcal comparator offset, trim step and supply current

.param trim_code=32 enable=1 shift=0

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* BIAS
iiref 0 iref dc 100u
xbias iref nbias ndac vcc vdd 0 bias

* REFERENCE
* The bench's 1 kohm reference to vcc. vshift moves the reference node to find the trip point.
vshift vref vcc dc {shift}
rref vref rref 1k

* CODE AND ENABLE
* CMOS levels through kit buffers. Bit i of the code on node code is floor(c/2^i) mod 2.
vcode code 0 {trim_code}
bc0 cs0 0 v = {vdd}*(floor((v(code) + 0.25)/1) - 2*floor((v(code) + 0.25)/2))
bc1 cs1 0 v = {vdd}*(floor((v(code) + 0.25)/2) - 2*floor((v(code) + 0.25)/4))
bc2 cs2 0 v = {vdd}*(floor((v(code) + 0.25)/4) - 2*floor((v(code) + 0.25)/8))
bc3 cs3 0 v = {vdd}*(floor((v(code) + 0.25)/8) - 2*floor((v(code) + 0.25)/16))
bc4 cs4 0 v = {vdd}*(floor((v(code) + 0.25)/16) - 2*floor((v(code) + 0.25)/32))
bc5 cs5 0 v = {vdd}*(floor((v(code) + 0.25)/32) - 2*floor((v(code) + 0.25)/64))
ven ens 0 {vdd*enable}
xb0 c0 cs0 vdd 0 sg13g2_buf_2
xb1 c1 cs1 vdd 0 sg13g2_buf_2
xb2 c2 cs2 vdd 0 sg13g2_buf_2
xb3 c3 cs3 vdd 0 sg13g2_buf_2
xb4 c4 cs4 vdd 0 sg13g2_buf_2
xb5 c5 cs5 vdd 0 sg13g2_buf_2
xben en ens vdd 0 sg13g2_buf_2

* DEVICE UNDER TEST
xshift c0 c1 c2 c3 c4 c5 g0 g1 g2 g3 g4 g5 0 vcc vdd 0 trim_shift
xdut g0 g1 g2 g3 g4 g5 rref cmp_out en nbias vccr vddr 0 rcal

* AMMETERS
vmcc vcc vccr 0
vmdd vdd vddr 0

* LOADS
* The two driver loads share the gate lines, and the logic's synchroniser flip-flop is on cmp_out.
cwg0 g0 0 150f
cwg1 g1 0 150f
cwg2 g2 0 150f
cwg3 g3 0 200f
cwg4 g4 0 250f
cwg5 g5 0 350f
cout cmp_out 0 10f

.control
set num_threads=1

* TRIP POINT
* A coarse sweep finds the trip, a fine one reads the replica and reference nodes there.
* Values are kept in variables because each analysis starts a new plot.
dc vshift -0.2 0.2 1m
meas dc coarse when v(cmp_out)=0.6 cross=1
let low = coarse - 2m
let high = coarse + 2m
dc vshift $&low $&high 10u
let diff = v(xdut.rep) - v(rref)
meas dc trip when v(cmp_out)=0.6 cross=1
meas dc offset find diff at=trip
let offset_mv = abs(offset)*1000
set offset_mv = "$&offset_mv"

* TRIM STEP AND CURRENT
* Replica node at codes 32 and 33 with the reference at its nominal level.
alterparam shift=0
reset
op
let vrep = v(xdut.rep)
set vrep32 = "$&vrep"
let rcal_ma = (i(vmcc) + i(vmdd) - i(vshift))*1000
set rcal_ma = "$&rcal_ma"
alter vcode dc=33
op
let step_mv = (v(xdut.rep) - $vrep32)*1000
set step_mv = "$&step_mv"

* TABLES AGAINST CODE
* Comparator output over the 64 codes, with the reference and with it left open.
alter vshift dc=0
dc vcode 0 63 1
set wr_singlescale
wrdata rcal_table.txt v(cmp_out)
alter rref = 1e12
dc vcode 0 63 1
wrdata rcal_open.txt v(cmp_out)
alter rref = 1k

* OFF IN MISSION MODE
alter vcode dc=32
alterparam enable=0
reset
op
let off_ua = (i(vmcc) + i(vmdd) - i(vshift))*1e6

echo "offset_mv = $offset_mv"
echo "trim_step_mv = $step_mv"
echo "rcal_ma = $rcal_ma"
echo "off_ua = $&off_ua"
.endc
.end
