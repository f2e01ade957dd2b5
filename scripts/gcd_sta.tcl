# Time a mapped netlist in OpenSTA: `sta -no_init -no_splash -exit scripts/gcd_sta.tcl` with
# $IMPULSE_LIB, $IMPULSE_NETLIST, $IMPULSE_TOP and $IMPULSE_SDC. Wire load: none (Zero).
read_liberty $::env(IMPULSE_LIB)
read_verilog $::env(IMPULSE_NETLIST)
link_design $::env(IMPULSE_TOP)
read_sdc $::env(IMPULSE_SDC)
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
report_wns -digits 4
report_tns -digits 4
puts "impulse-gcd-sta: done"
