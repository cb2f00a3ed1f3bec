bias cell operating point, swing tracking and start-up

.param iref_host=100u

* SUPPLIES
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vcc vcc_src 0 {vcc}
Rcc vcc_src vcc 1

* CELL AT ITS OPERATING POINT
Iref vcc iref {iref_host}
Rhost iref 0 10meg  ; host source output resistance
Xbias iref nbias ndac vcc vdd 0 bias
Cnbias nbias 0 2p
Cndac ndac 0 0.2p

* UNIT TAIL AND DAC PROBES
Vtail tail_drain 0 0.5
Xtail tail_drain nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Vdac dac_drain 0 0.5
Xdac dac_drain ndac 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* REFERENCE LOADS
Vload load_top 0 0.28
Xload load_top 0 0 rppd w=1u l=2u  ; 590 ohm, a 0.5 mA stage load
Vshort short_top 0 0.28
Xshort short_top 0 0 rppd w=1u l=1.22u  ; shortest load in the lane, 18 % contact resistance
Vlong long_top 0 0.28
Xlong long_top 0 0 rppd w=2u l=5.2u  ; longest load in the lane, 5 % contact resistance

* START-UP, VCC FIRST
Vcc_a vcc_a_src 0 pwl(0 0 1u {vcc})
Vdd_a vdd_a_src 0 pwl(0 0 1u 0 2u {vdd})
Rcc_a vcc_a_src vcc_a 1
Rdd_a vdd_a_src vdd_a 1
Iref_a vcc_a iref_a pwl(0 0 1u {iref_host})
Rhost_a iref_a 0 10meg
Xbias_a iref_a nbias_a ndac_a vcc_a vdd_a 0 bias
Cnbias_a nbias_a 0 2p
Cndac_a ndac_a 0 0.2p
Vtail_a tail_drain_a 0 0.5
Xtail_a tail_drain_a nbias_a 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Vdac_a dac_drain_a 0 0.5
Xdac_a dac_drain_a ndac_a 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* START-UP, VDD FIRST
Vcc_b vcc_b_src 0 pwl(0 0 1u 0 2u {vcc})
Vdd_b vdd_b_src 0 pwl(0 0 1u {vdd})
Rcc_b vcc_b_src vcc_b 1
Rdd_b vdd_b_src vdd_b 1
Iref_b vcc_b iref_b pwl(0 0 1u 0 2u {iref_host})
Rhost_b iref_b 0 10meg
Xbias_b iref_b nbias_b ndac_b vcc_b vdd_b 0 bias
Cnbias_b nbias_b 0 2p
Cndac_b ndac_b 0 0.2p
Vtail_b tail_drain_b 0 0.5
Xtail_b tail_drain_b nbias_b 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Vdac_b dac_drain_b 0 0.5
Xdac_b dac_drain_b ndac_b 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.control
* unit current times load resistance, measured at tt with this deck
let product_tt = 0.0584524
let product_short_tt = 0.0383899
let product_long_tt = 0.0707794

op
let i_unit = -i(Vtail)
let i_dac = -i(Vdac)
let r_load = 0.28 / (-i(Vload))
let i_unit_ua = i_unit * 1e6
let idac_ua = i_dac * 1e6
let bias_ma = (-i(Vdd) - i(Vcc) - @Iref[current]) * 1e3
let nbias_v = v(nbias)
let ratio = i_unit * r_load / product_tt
let ratio_short = i_unit * 0.28 / (-i(Vshort)) / product_short_tt
let ratio_long = i_unit * 0.28 / (-i(Vlong)) / product_long_tt

* supply ramps must end within 5 % of the operating point
tran 5n 6u 0 20n
let last = length(time) - 1
let finished = time[last] ge 5.99e-6
let err_a = abs(-i(Vtail_a)[last] / op1.i_unit - 1)
let err_b = abs(-i(Vtail_b)[last] / op1.i_unit - 1)
let dac_a = abs(-i(Vdac_a)[last] / op1.i_dac - 1)
let dac_b = abs(-i(Vdac_b)[last] / op1.i_dac - 1)
let startup = (err_a lt 0.05) * (err_b lt 0.05) * (dac_a lt 0.05) * (dac_b lt 0.05)

* an aborted transient prints no start-up figure
if finished
  echo "startup_ok = $&startup"
  echo "startup_error_a = $&err_a"
  echo "startup_error_b = $&err_b"
end

setplot op1
echo "i_unit_ua = $&i_unit_ua"
echo "i_unit_rppd_ratio = $&ratio"
echo "ratio_short_load = $&ratio_short"
echo "ratio_long_load = $&ratio_long"
echo "idac_ua = $&idac_ua"
echo "bias_ma = $&bias_ma"
echo "nbias_v = $&nbias_v"
echo "load_ohm = $&r_load"
.endc
.end
