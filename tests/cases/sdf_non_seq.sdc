# transitions at SET_B and RESET_B off the table's grid, inside it at u_ff1 and in its last
# interval at u_ff2
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 1 -clock clk [get_ports {d scd sce rst_n set_n rst_slow set_slow}]
set_output_delay 1 -clock clk [get_ports {q q_n}]
set_input_transition 0.3 [get_ports set_n]
set_input_transition 0.7 [get_ports rst_n]
set_input_transition 2.0 [get_ports set_slow]
set_input_transition 1.8 [get_ports rst_slow]
