current_design trim_search

# CLOCK
set period 100000.0
create_clock -name clk -period $period [get_ports clk]

# PORTS
# The tester, the comparator and the fuses drive the inputs through kit
# buffers, and every output drives one. Minimum delays are zero so the
# hold checks at the ports stand without credit from the source.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
