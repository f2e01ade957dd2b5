# The path bench's OpenSTA run (bench/paths.tcl): `sta -no_init -no_splash -exit
# scripts/paths_sta.tcl` with $IMPULSE_LIB, $IMPULSE_NETLIST, $IMPULSE_TOP, $IMPULSE_SDC,
# $IMPULSE_CLOCK_SLEW (ns: the transistor-level run's clock ramp, 20-80%) and $IMPULSE_NPATHS
# (setup) / $IMPULSE_NHOLD (hold): the worst paths, one per endpoint, with every pin's
# transition, load and direction. Wire load: none (Zero).
read_liberty $::env(IMPULSE_LIB)
read_verilog $::env(IMPULSE_NETLIST)
link_design $::env(IMPULSE_TOP)
read_sdc $::env(IMPULSE_SDC)
set_clock_transition $::env(IMPULSE_CLOCK_SLEW) [all_clocks]
puts "impulse-paths: setup"
report_checks -path_delay max -group_path_count $::env(IMPULSE_NPATHS) -endpoint_path_count 1 -fields {input_pins slew cap} -digits 6
puts "impulse-paths: hold"
if {$::env(IMPULSE_NHOLD) > 0} {
report_checks -path_delay min -group_path_count $::env(IMPULSE_NHOLD) -endpoint_path_count 1 -fields {input_pins slew cap} -digits 6
}
puts "impulse-paths: done"
