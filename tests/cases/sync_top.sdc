# clocks
create_clock -name clk_a -period 10 [get_ports clk_a]
create_clock -name clk_b -period 100 [get_ports clk_b]
create_clock -name vclk -period 40
create_generated_clock -name clk_div2 -source [get_ports clk_a] -divide_by 2 [get_pins u_div/Q]
set_clock_transition 0.05 [get_clocks {clk_a clk_b clk_div2}]

# clk_b and the device behind vclk are asynchronous to clk_a
set_clock_groups -asynchronous -group {clk_a clk_div2} -group {clk_b} -group {vclk}

# inputs
set_input_transition 0.05 [all_inputs]
set_input_delay -clock vclk 2 [get_ports in_vclk]
set_input_delay -clock clk_a 2 [get_ports {in_clk_a rst_n}]

# outputs
set_load 0.005 [all_outputs]
set_output_delay -clock clk_a 2 [get_ports {two_out mixed_out cross_out vclk_out in_clk_a_out in_clk_a_thru reset_out fanout_out lone_out latch_out nomodel_out infer_out}]
set_output_delay -clock clk_div2 2 [get_ports {gen_out div2_out}]
