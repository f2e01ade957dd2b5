create_clock -name clk -period 2.0 [get_ports clk]
set_input_delay 0.3 -clock clk [get_ports {d rst_n}]
set_output_delay 0.3 -clock clk [get_ports q]
set_input_transition 0.1 [all_inputs]
