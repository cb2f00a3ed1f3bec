# Rows of a made-up crossed-corner configuration, read by the report step of tools/crossed.sh.

[[spec]]
name = "selector_errors"
figure = "sel8.bit_errors"
max = 0
unit = "bits"
about = "selector and level shifter, bits read wrong"

[[spec]]
name = "latch_swing"
figure = "latch.swing_mv"
min = 260
max = 300
unit = "mV"
about = "single-ended swing of an 8 GHz latch"

[[spec]]
name = "latch_saturation"
figure = "latch.vbc_max_v"
max = 0.3
unit = "V"
corners = ["ss_cold", "ff_hot_low", "ss_fast_passives"]
about = "largest HBT base-collector forward voltage in the latch bench"

[[spec]]
name = "mux2_eye_4g"
figure = "mux2.eye_4g_mv"
min = 200
unit = "mV"
about = "smallest differential opening of the 4 GHz mux2 output"

[[spec]]
name = "ft_peak_found"
figure = "ft.peak_jc_ma_um2"
min = 10
unit = "mA/um2"
about = "npn13G2 collector current density at peak fT"

[[spec]]
name = "pad_capacitance"
figure = "pad.cap_ff"
max = 200
unit = "fF"
about = "pad and ESD capacitance at 8 GHz"

[[spec]]
name = "phase_retime_early"
figure = "phase_cmos.retime_early_margin_ps"
min = 100
unit = "ps"
about = "retiming clock moved early before the 2 GHz stage output falls below 200 mV"
