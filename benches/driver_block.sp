driver block: predrivers, tap DACs, driver, trimmed loads and pads into 50 ohm

.param main_state=0 taps_state=0 bias_on=1 taps_down=0
.param pre_code=32 main_code=44 post_code=42 trim_code=32

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vref vref 0 {vcc}

* BIAS STAND-IN
* Stands in for the bias cell: nbias from a fixed voltage through rppd into a unit
* device (about 100 uA at tt, following 1/R), ndac from 100 uA into a unit device.
vnref nref 0 {1.5*bias_on}
xrnbias nref nbias 0 rppd w=1u l=38.4u
xmnbias nbias nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
idac vdd ndac {100u*bias_on}
xmndac ndac ndac 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* DATA
* CML levels (vcc high, vcc - 0.28 V low) from 50 ohm with 15 ps edges. The pre stream
* leads main by one UI and post trails it by one. The dc values set the static state
* of the AC and operating-point runs.
vpre_p spre_p vref dc {-0.28*(1 - taps_state)} pwl(0p -0.28 492.5p -0.28 507.5p 0 992.5p 0 1007.5p -0.28 1492.5p -0.28 1507.5p 0 1555p 0 1570p -0.28 1805p -0.28 1820p 0 1867.5p 0 1882.5p -0.28 2117.5p -0.28 2132.5p 0 2617.5p 0 2632.5p -0.28) td=0p
vpre_n spre_n vref dc {-0.28*taps_state} pwl(0p 0 492.5p 0 507.5p -0.28 992.5p -0.28 1007.5p 0 1492.5p 0 1507.5p -0.28 1555p -0.28 1570p 0 1805p 0 1820p -0.28 1867.5p -0.28 1882.5p 0 2117.5p 0 2132.5p -0.28 2617.5p -0.28 2632.5p 0) td=0p
vmain_p smain_p vref dc {-0.28*(1 - main_state)} pwl(0p -0.28 492.5p -0.28 507.5p 0 992.5p 0 1007.5p -0.28 1492.5p -0.28 1507.5p 0 1555p 0 1570p -0.28 1805p -0.28 1820p 0 1867.5p 0 1882.5p -0.28 2117.5p -0.28 2132.5p 0 2617.5p 0 2632.5p -0.28) td=62.5p
vmain_n smain_n vref dc {-0.28*main_state} pwl(0p 0 492.5p 0 507.5p -0.28 992.5p -0.28 1007.5p 0 1492.5p 0 1507.5p -0.28 1555p -0.28 1570p 0 1805p 0 1820p -0.28 1867.5p -0.28 1882.5p 0 2117.5p 0 2132.5p -0.28 2617.5p -0.28 2632.5p 0) td=62.5p
vpost_p spost_p vref dc {-0.28*(1 - taps_state)} pwl(0p -0.28 492.5p -0.28 507.5p 0 992.5p 0 1007.5p -0.28 1492.5p -0.28 1507.5p 0 1555p 0 1570p -0.28 1805p -0.28 1820p 0 1867.5p 0 1882.5p -0.28 2117.5p -0.28 2132.5p 0 2617.5p 0 2632.5p -0.28) td=125p
vpost_n spost_n vref dc {-0.28*taps_state} pwl(0p 0 492.5p 0 507.5p -0.28 992.5p -0.28 1007.5p 0 1492.5p 0 1507.5p -0.28 1555p -0.28 1570p 0 1805p 0 1820p -0.28 1867.5p -0.28 1882.5p 0 2117.5p 0 2132.5p -0.28 2617.5p -0.28 2632.5p 0) td=125p
rpre_p spre_p apre_p 50
rpre_n spre_n apre_n 50
rmain_p smain_p amain_p 50
rmain_n smain_n amain_n 50
rpost_p spost_p apost_p 50
rpost_n spost_n apost_n 50

* CODES
* Static CMOS levels through kit buffers. Bit i of a code c is floor(c/2^i) mod 2.
vcpre0 cpre0 0 {vdd*(floor(pre_code/1) - 2*floor(pre_code/2))}
vcpre1 cpre1 0 {vdd*(floor(pre_code/2) - 2*floor(pre_code/4))}
vcpre2 cpre2 0 {vdd*(floor(pre_code/4) - 2*floor(pre_code/8))}
vcpre3 cpre3 0 {vdd*(floor(pre_code/8) - 2*floor(pre_code/16))}
vcpre4 cpre4 0 {vdd*(floor(pre_code/16) - 2*floor(pre_code/32))}
vcpre5 cpre5 0 {vdd*(floor(pre_code/32) - 2*floor(pre_code/64))}
vcmain0 cmain0 0 {vdd*(floor(main_code/1) - 2*floor(main_code/2))}
vcmain1 cmain1 0 {vdd*(floor(main_code/2) - 2*floor(main_code/4))}
vcmain2 cmain2 0 {vdd*(floor(main_code/4) - 2*floor(main_code/8))}
vcmain3 cmain3 0 {vdd*(floor(main_code/8) - 2*floor(main_code/16))}
vcmain4 cmain4 0 {vdd*(floor(main_code/16) - 2*floor(main_code/32))}
vcmain5 cmain5 0 {vdd*(floor(main_code/32) - 2*floor(main_code/64))}
vcpost0 cpost0 0 {vdd*(floor(post_code/1) - 2*floor(post_code/2))}
vcpost1 cpost1 0 {vdd*(floor(post_code/2) - 2*floor(post_code/4))}
vcpost2 cpost2 0 {vdd*(floor(post_code/4) - 2*floor(post_code/8))}
vcpost3 cpost3 0 {vdd*(floor(post_code/8) - 2*floor(post_code/16))}
vcpost4 cpost4 0 {vdd*(floor(post_code/16) - 2*floor(post_code/32))}
vcpost5 cpost5 0 {vdd*(floor(post_code/32) - 2*floor(post_code/64))}
vctaps ctaps 0 {vdd*taps_down}
xbpre0 pre0 cpre0 vdd 0 sg13g2_buf_2
xbpre1 pre1 cpre1 vdd 0 sg13g2_buf_2
xbpre2 pre2 cpre2 vdd 0 sg13g2_buf_2
xbpre3 pre3 cpre3 vdd 0 sg13g2_buf_2
xbpre4 pre4 cpre4 vdd 0 sg13g2_buf_2
xbpre5 pre5 cpre5 vdd 0 sg13g2_buf_2
xbmain0 main0 cmain0 vdd 0 sg13g2_buf_2
xbmain1 main1 cmain1 vdd 0 sg13g2_buf_2
xbmain2 main2 cmain2 vdd 0 sg13g2_buf_2
xbmain3 main3 cmain3 vdd 0 sg13g2_buf_2
xbmain4 main4 cmain4 vdd 0 sg13g2_buf_2
xbmain5 main5 cmain5 vdd 0 sg13g2_buf_2
xbpost0 post0 cpost0 vdd 0 sg13g2_buf_2
xbpost1 post1 cpost1 vdd 0 sg13g2_buf_2
xbpost2 post2 cpost2 vdd 0 sg13g2_buf_2
xbpost3 post3 cpost3 vdd 0 sg13g2_buf_2
xbpost4 post4 cpost4 vdd 0 sg13g2_buf_2
xbpost5 post5 cpost5 vdd 0 sg13g2_buf_2
xbtaps pd ctaps vdd 0 sg13g2_buf_2

* TRIM GATES
* vcc is off and vcc - 1.2 V is on, through 1 kohm for the local rail. Both loads share the code.
vtrim0 strim0 0 {vcc - 1.2*(floor(trim_code/1) - 2*floor(trim_code/2))}
vtrim1 strim1 0 {vcc - 1.2*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 strim2 0 {vcc - 1.2*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 strim3 0 {vcc - 1.2*(floor(trim_code/8) - 2*floor(trim_code/16))}
vtrim4 strim4 0 {vcc - 1.2*(floor(trim_code/16) - 2*floor(trim_code/32))}
vtrim5 strim5 0 {vcc - 1.2*(floor(trim_code/32) - 2*floor(trim_code/64))}
rtrim0 strim0 trim0 1k
rtrim1 strim1 trim1 1k
rtrim2 strim2 trim2 1k
rtrim3 strim3 trim3 1k
rtrim4 strim4 trim4 1k
rtrim5 strim5 trim5 1k

* DEVICE UNDER TEST
xpd_pre apre_p apre_n bpre_p bpre_n pd nbias vcc vdd 0 predriver units=20
xpd_main amain_p amain_n bmain_p bmain_n 0 nbias vcc vdd 0 predriver units=50
xpd_post apost_p apost_n bpost_p bpost_n pd nbias vcc vdd 0 predriver units=20
xdac_pre pre0 pre1 pre2 pre3 pre4 pre5 tpre ndac vdd 0 tap_dac lsb=0.63492
xdac_main main0 main1 main2 main3 main4 main5 tmain ndac vdd 0 tap_dac lsb=3.1746
xdac_post post0 post1 post2 post3 post4 post5 tpost ndac vdd 0 tap_dac lsb=0.95238
xdrv bpre_p bpre_n bmain_p bmain_n bpost_p bpost_n tpre tmain tpost padp padn vcc 0 driver
xload_p padp trim0 trim1 trim2 trim3 trim4 trim5 vcc load_trim
xload_n padn trim0 trim1 trim2 trim3 trim4 trim5 vcc load_trim
xpad_p padp vcc 0 pad_esd
xpad_n padn vcc 0 pad_esd

* WIRE LOADS
* The same estimates as the lane netlist.
cw_apre_p apre_p 0 30f
cw_apre_n apre_n 0 30f
cw_amain_p amain_p 0 30f
cw_amain_n amain_n 0 30f
cw_apost_p apost_p 0 30f
cw_apost_n apost_n 0 30f
cw_bpre_p bpre_p 0 20f
cw_bpre_n bpre_n 0 20f
cw_bmain_p bmain_p 0 20f
cw_bmain_n bmain_n 0 20f
cw_bpost_p bpost_p 0 20f
cw_bpost_n bpost_n 0 20f
cw_tpre tpre 0 15f
cw_tmain tmain 0 15f
cw_tpost tpost 0 15f
cw_padp padp 0 15f
cw_padn padn 0 15f

* FAR END
* 50 ohm a side to a centre node with no DC path, and 200 fF of far pad a side.
rfar_p padp centre 50
rfar_n padn centre 50
ccentre centre 0 1n
cfar_p padp 0 200f
cfar_n padn 0 200f

* PROBE
* A differential AC current into the pads, zero for the transient.
iprobe padn padp dc 0 ac 1

.control
set num_threads=1
define max2(a, b) (a + b + abs(a - b))/2

* FFE PATTERN AT THE FIXED PRESET
tran 0.5p 3.1n
let vdiff = v(padp) - v(padn)
let vcm = (v(padp) + v(padn))/2
meas tran vone avg vdiff from=720p to=950p
meas tran vzero avg vdiff from=1220p to=1450p
let vmid = (vone + vzero)/2
meas tran tcross when vdiff=$&vmid cross=1 from=530p
let delay = tcross - 562.5e-12
let t7 = 62.5e-12*8.5 + delay
let t8 = 62.5e-12*9.5 + delay
let t15 = 62.5e-12*16.5 + delay
let t16 = 62.5e-12*17.5 + delay
meas tran v7 find vdiff at=$&t7
meas tran v8 find vdiff at=$&t8
meas tran v15 find vdiff at=$&t15
meas tran v16 find vdiff at=$&t16
let first = ((v8 - vmid)/(vone - vmid) + (v16 - vmid)/(vzero - vmid))/2
let last = ((v15 - vmid)/(vone - vmid) + (v7 - vmid)/(vzero - vmid))/2
let swing_diff_mv = abs(vone - vzero)/2*1000
let deemph_db = db(first)
let preshoot_db = db(last)
meas tran m_vcm avg vcm from=300p to=3000p
let vcm_v = m_vcm
meas tran vlow_p min v(padp) from=300p to=3000p
meas tran vlow_n min v(padn) from=300p to=3000p
let vlow_v = vlow_p - max2(vlow_p - vlow_n, 0)
meas tran ivcc avg i(vvcc) from=300p to=3000p
let vcc_ma = -ivcc*1000

* Driver pairs, predriver cascodes and followers.
let vbc = max2(v(bmain_p) - v(padp), v(bmain_n) - v(padn))
let vbc = max2(vbc, max2(v(bpre_p) - v(padn), v(bpre_n) - v(padp)))
let vbc = max2(vbc, max2(v(bpost_p) - v(padn), v(bpost_n) - v(padp)))
let vbc = max2(vbc, max2(v(xpd_main.vcasc) - v(bmain_p), v(xpd_main.vcasc) - v(bmain_n)))
let vbc = max2(vbc, max2(v(xpd_pre.vcasc) - v(bpre_p), v(xpd_pre.vcasc) - v(bpre_n)))
let vbc = max2(vbc, max2(v(xpd_post.vcasc) - v(bpost_p), v(xpd_post.vcasc) - v(bpost_n)))
let vbc = max2(vbc, max2(v(amain_p), v(amain_n)) - v(vcc))
let vbc_max_v = vecmax(vbc)
let drain = max2(v(tpre), max2(v(tmain), v(tpost)))
let dac_drain_v = vecmax(drain)

* LV STRESS, MISSION MODE
* Gate oxides of the vdd domain, DAC and sink drains, and every trim switch.
let lv = v(vdd)
foreach node tpre tmain tpost xpd_pre.dp xpd_pre.dn xpd_main.dp xpd_main.dn xpd_post.dp xpd_post.dn
  let lv = max2(lv, v($node))
end
foreach bit 0 1 2 3 4 5
  let lv = max2(lv, v(vcc) - v(trim$bit))
  let lv = max2(lv, max2(v(vcc) - v(xload_p.s$bit), v(vcc) - v(xload_n.s$bit)))
  let lv = max2(lv, max2(v(xload_p.s$bit) - v(trim$bit), v(xload_n.s$bit) - v(trim$bit)))
end
let lvnow = vecmax(lv)
set lv_0 = "$&lvnow"

* OUTPUT RESISTANCE AND RETURN LOSS
* Two data states: a long run (14 and 6 mA a side) and the bit before a transition
* (20 and 0 mA). The far end, 50 ohm and 200 fF a side to a centre that is quiet
* in odd mode, is taken out of the measured impedance.
alterparam main_state=1
foreach level 1 0
  alterparam taps_state=$level
  reset
  ac dec 40 10e6 8e9
  let zmeas = v(padp) - v(padn)
  let zfar = 100/(1 + j(2*pi*frequency*50*200e-15))
  let zdrv = 1/(1/zmeas - 1/zfar)
  let rl = -db((zdrv - 100)/(zdrv + 100))
  unlet rlmin
  meas ac rlmin min rl from=10e6 to=8e9
  let rout = real(zdrv[0])/2
  set rout_$level = "$&rout"
  set rl_$level = "$&rlmin"
end

* TRIM REACH
alterparam taps_state=1
foreach code 0 63
  alterparam trim_code=$code
  reset
  ac lin 1 10e6 10e6
  let zdrv = 1/(1/(v(padp) - v(padn)) - 1/100)
  let rout = real(zdrv)/2
  set rtrim_$code = "$&rout"
end
alterparam trim_code=32

* LV STRESS, SHORT MODE AND POWER-UP
* Short mode takes the pre and post paths down with their codes at 0 and main at 10 mA.
* Power-up then removes vdd and bias while vcc stands. The vdd source must be altered
* after reset, which would otherwise restore it.
alterparam taps_down=1
alterparam pre_code=0
alterparam post_code=0
alterparam main_code=32
foreach mode 1 2
  if $mode = 2
    alterparam bias_on=0
  end
  reset
  if $mode = 2
    alter vvdd dc=0
  end
  op
  let lv = v(vdd)
  foreach node tpre tmain tpost xpd_pre.dp xpd_pre.dn xpd_main.dp xpd_main.dn xpd_post.dp xpd_post.dn
    let lv = max2(lv, v($node))
  end
  foreach bit 0 1 2 3 4 5
    let lv = max2(lv, v(vcc) - v(trim$bit))
    let lv = max2(lv, max2(v(vcc) - v(xload_p.s$bit), v(vcc) - v(xload_n.s$bit)))
    let lv = max2(lv, max2(v(xload_p.s$bit) - v(trim$bit), v(xload_n.s$bit) - v(trim$bit)))
  end
  let lvnow = vecmax(lv)
  set lv_$mode = "$&lvnow"
end

* FIGURES
echo "swing_diff_mv = $&tran1.swing_diff_mv"
echo "vcm_v = $&tran1.vcm_v"
echo "vlow_v = $&tran1.vlow_v"
echo "vbc_max_v = $&tran1.vbc_max_v"
echo "dac_drain_v = $&tran1.dac_drain_v"
echo "deemph_db = $&tran1.deemph_db"
echo "preshoot_db = $&tran1.preshoot_db"
echo "vcc_ma = $&tran1.vcc_ma"
echo "rout_ohm = $rout_1"
echo "rout_ohm = $rout_0"
echo "return_loss_db = $rl_1"
echo "return_loss_db = $rl_0"
echo "rout_trim0_ohm = $rtrim_0"
echo "rout_trim63_ohm = $rtrim_63"
let lv_max_v = max2($lv_0, max2($lv_1, $lv_2))
echo "lv_max_v = $&lv_max_v"
echo "lv_mission_v = $lv_0"
echo "lv_short_v = $lv_1"
echo "lv_powerup_v = $lv_2"
.endc
.end
