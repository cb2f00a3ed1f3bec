pad and ESD capacitance at the mission bias

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* PAD AT MISSION COMMON MODE
vsource source 0 dc {vcc - 0.5} ac 1
rsource source pad 50
xdut pad vcc 0 pad_esd

.control
set num_threads=1

op
let leak_ua = -i(vsource)*1e6
echo "leak_ua = $&leak_ua"

ac lin 3 7.9e9 8.1e9
let capacitance = imag(-i(vsource)/v(pad))/(2*pi*frequency)*1e15
meas ac cap_ff find capacitance at=8e9
.endc
.end
