current_design trim_logic

# 20 MHz trim clock; trim pins change well away from the edge
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_delay [expr {$period * 0.2}] -clock clk [get_ports {trim* rst_n}]
set_output_delay [expr {$period * 0.2}] -clock clk [get_ports sel*]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
