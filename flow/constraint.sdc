current_design umbrid_counter

# 1.8 MHz
create_clock -name clk -period 555.556 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [get_ports {clk rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [get_ports {det ready}]
set_load 0.05 [get_ports pwm_en]

# port delays from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set period [get_property [get_clocks clk] period]

# rst_n must rise away from both clock edges, so its release is held between an eighth and three eighths of a period after the rise
set_input_delay {*}$outside -max [expr {0.375 * $period}] [get_ports rst_n]
set_input_delay {*}$outside -min [expr {0.125 * $period}] [get_ports rst_n]

# det and ready are asynchronous and each reaches only its own synchroniser, so their delay is bounded instead of timed to an edge
set_input_delay {*}$outside 0 [get_ports {det ready}]
set_max_delay -ignore_clock_latency -from [get_ports {det ready}] 5.0
set_false_path -hold -from [get_ports {det ready}]

set_output_delay {*}$outside -max [expr {0.5 * $period}] [get_ports pwm_en]
set_output_delay {*}$outside -min 0 [get_ports pwm_en]
