current_design sdf_names
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay 1 -clock clk [get_ports {d rst_n}]
set_output_delay 1 -clock clk [get_ports q]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
