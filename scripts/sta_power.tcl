# OpenSTA side of the energy balance (impulse::power::divider_balance): the one-cell divider
# netlist with our library, the same clock, slew, load and activities as the ngspice run.
# Environment: IMPULSE_LIB, IMPULSE_V, IMPULSE_PERIOD_NS, IMPULSE_SLEW_NS, IMPULSE_LOAD_PF.
read_liberty $::env(IMPULSE_LIB)
read_verilog $::env(IMPULSE_V)
link_design divider
create_clock -name clk -period $::env(IMPULSE_PERIOD_NS) [get_ports clk]
set_input_transition $::env(IMPULSE_SLEW_NS) [get_ports clk]
set_load $::env(IMPULSE_LOAD_PF) [get_ports q]
# RESET_B held high; D (= Q_N) toggles once per clock period.
set_power_activity -input_ports rst -activity 0 -duty 1
set_power_activity -pins u1/D -activity 1 -duty 0.5
report_power -digits 6
