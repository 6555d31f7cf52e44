# Curlew control constraints

current_design curlew_ctrl

# Periods
# clk_ctrl is the reference halved: 8.0 ns at 250 MHz, timed at 7.0 ns.
# fb_half is the feedback halved: 125 MHz in lock, and some 135 MHz (7.4 ns) while the search runs
# band 15 at the fast corner (8.6 GHz at 0.9 V, the VCO note); timed at 6.0 ns.
set clk_ctrl_period 7.0
set fb_half_period 6.0

# Clocks
create_clock -name clk_ctrl -period $clk_ctrl_period [get_ports clk_ctrl]
create_clock -name fb_half -period $fb_half_period [get_ports fb_half]
set_clock_uncertainty -setup 0.15 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Liberty allows a fanout of 8 on every net, clocks included.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Port groups
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set async_inputs [get_ports {en standby phase_ok vctrl_hi vctrl_lo rst_n}]
set analog_outputs [get_ports {band[*] div_band[*] icp_trim[*] en_vco en_div en_cp en_out hold lock cal_fail}]

# Time the register port on clk_ctrl
# The bus master launches and captures on clk_ctrl with 30% of the period outside.
set_input_delay -max [expr 0.3 * $clk_ctrl_period] -clock clk_ctrl $register_inputs
set_input_delay -min 0.0 -clock clk_ctrl $register_inputs
set_output_delay -max [expr 0.3 * $clk_ctrl_period] -clock clk_ctrl [get_ports {reg_rdata[*]}]
set_output_delay -min 0.0 -clock clk_ctrl [get_ports {reg_rdata[*]}]

# Time the analog controls on clk_ctrl
set_output_delay -max [expr 0.3 * $clk_ctrl_period] -clock clk_ctrl $analog_outputs
set_output_delay -min 0.0 -clock clk_ctrl $analog_outputs

# Time div_rst to the next reference edge
# The release flop clears on the rising reference edge half a clk_ctrl period after the launch,
# so div_rst must settle 0.5 ns before it.
set_output_delay -max [expr 0.5 * $clk_ctrl_period + 0.5] -clock clk_ctrl [get_ports div_rst]
set_output_delay -min 0.0 -clock clk_ctrl [get_ports div_rst]

# Bound the asynchronous inputs
# Each goes through two flops; a bound of one period makes it act two to three cycles after it
# changes. rst_n is released asynchronously: while en_s is low and fb_half is held every register's
# next state equals its reset value, so the release need not meet one edge.
set_input_delay 0.0 -clock clk_ctrl $async_inputs
set_max_delay -ignore_clock_latency $clk_ctrl_period -from $async_inputs
set_false_path -hold -from $async_inputs

# Bound the Gray counts into clk_ctrl
# Their bits may skew by under one fb_half period, so that a sample is at most one count off.
set_max_delay -ignore_clock_latency $fb_half_period -from [get_clocks fb_half] -to [get_clocks clk_ctrl]
set_false_path -hold -from [get_clocks fb_half] -to [get_clocks clk_ctrl]
