# OpenSTA: read one per-cell Liberty file (IMPULSE_LIBERTY), the two-flop design and its
# constraints, and print the worst setup, hold, recovery and removal checks at ff2/ff1.
set here [file dirname [file normalize [info script]]]
read_liberty $env(IMPULSE_LIBERTY)
read_verilog [file join $here design.v]
link_design constraint_top
read_sdc [file join $here design.sdc]
report_checks -path_delay max -to ff2/D -format full
report_checks -path_delay min -to ff2/D -format full
report_checks -path_delay max -to ff2/RESET_B -format full
report_checks -path_delay min -to ff2/RESET_B -format full
puts "impulse-constraint-report: done"
