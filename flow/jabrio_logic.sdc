current_design jabrio_logic

# CLOCKS
# Both clocks come from one source in the host, with every clk_word rising edge on a clk_half
# rising edge at the pins, so they are synchronous and the paths between them are timed. The
# host's skew between the two pins is their inter-clock uncertainty.
create_clock -name clk_word -period 8.0 -waveform {0 4} [get_ports clk_word]
create_clock -name clk_half -period 4.0 -waveform {0 2} [get_ports clk_half]
set_clock_uncertainty -from [get_clocks clk_word] -to [get_clocks clk_half] 0.1
set_clock_uncertainty -from [get_clocks clk_half] -to [get_clocks clk_word] 0.1

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_load 0.010 [get_ports {lane_data[*]}]

# LANE DATA
# The selectors' sampling window, counted from the clk_half pin with the register's clock tree
# included. R launches on the rising edge and bank B on the falling one, so each bank has its
# own reference edge.
set register_r {}
set bank_b {}
for {set bit 0} {$bit < 32} {incr bit} {
  lappend register_r [get_ports "lane_data\[$bit\]"]
  lappend bank_b [get_ports "lane_data\[[expr {$bit + 32}]\]"]
}
set_output_delay -clock clk_half -max 2.961 $register_r
set_output_delay -clock clk_half -min 1.267 $register_r
set_output_delay -clock clk_half -clock_fall -max 2.961 $bank_b
set_output_delay -clock clk_half -clock_fall -min 1.267 $bank_b

# REGISTER INTERFACE
# Host registers on clk_word at both ends. reg_read_data is decoded from reg_address within the
# same clock.
set host_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_input_delay -clock clk_word -max 2.4 $host_inputs
set_input_delay -clock clk_word -min 0.4 $host_inputs
set_output_delay -clock clk_word -max 2.4 [get_ports {reg_read_data[*]}]
set_output_delay -clock clk_word -min 0.0 [get_ports {reg_read_data[*]}]

# FAR-END REPORTS
# The far end launches its report and samples count_start on clk_word.
set report_inputs [get_ports {report_valid report_trial[*] report_counts[*]}]
set_input_delay -clock clk_word -max 2.4 $report_inputs
set_input_delay -clock clk_word -min 0.4 $report_inputs
set_output_delay -clock clk_word -max 2.4 [get_ports {count_start trial_number[*]}]
set_output_delay -clock clk_word -min 0.0 [get_ports {count_start trial_number[*]}]

# CODES, TRIM AND FLAGS
# Settings for the lane's blocks and flags for the host, each steady for many clocks.
set settings [get_ports {rcal_enable trim[*] pre_code[*] main_code[*] post_code[*] taps_pd \
                         pattern training_done short_mode calibration_fault training_fault}]
set_output_delay -clock clk_word -max 2.4 $settings
set_output_delay -clock clk_word -min 0.0 $settings

# RESET
# rst_n asserts asynchronously. Its release comes from a host register on clk_word, so recovery
# and removal are timed against that clock.
set_input_delay -clock clk_word -max 1.0 [get_ports rst_n]
set_input_delay -clock clk_word -min 0.4 [get_ports rst_n]

# COMPARATOR
# rcal_high is asynchronous and goes only to the first stage of its synchroniser. Its wire is
# bounded with no clock latency counted, and it has no hold check. The input delay only gives
# the bound a start, so that no path is left unconstrained.
set_input_delay -clock clk_word 0.0 [get_ports rcal_high]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rcal_high]
set_false_path -hold -from [get_ports rcal_high]
