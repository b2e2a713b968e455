# MALVA monitor constraints

current_design malva_monitor

# Clock at fs/16
create_clock -name clk -period 3.2 [get_ports clk]
set clock_period [get_property [get_clocks clk] period]
set_clock_uncertainty 0.05 [get_clocks clk]

# Derate every delay by 5%, late paths slower and early ones faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Deserializer and register port in the DSP, one fifth of the period each way
set inputs [all_inputs -no_clocks]
set_input_delay [expr {0.2 * $clock_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.01 [all_outputs]
