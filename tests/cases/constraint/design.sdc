# Slews on the constraint grid, so each check reads one table entry: the data and reset
# ports at the first index (0.0186 ns), the clock at 1.263 ns (propagated, so the pins see
# the port's transition). An entry off the diagonal tells the two axes apart, and 1.263 ns
# sits behind the points a refined table adds (889.7 ps), so a reader that took the
# template's index instead of the table's own would pick another entry.
create_clock -name clk -period 2.0 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 1.263 [get_ports clk]
set_input_delay 0.3 -clock clk [get_ports {d rst_n}]
set_input_transition 0.0186 [get_ports {d rst_n}]
set_output_delay 0.3 -clock clk [get_ports q]
