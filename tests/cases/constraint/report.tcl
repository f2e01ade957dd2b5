# OpenSTA: read one per-cell Liberty file (IMPULSE_LIBERTY), the two-flop design and its
# constraints, and print the checks at ff1 (whose D and RESET_B come straight from ports):
# setup and hold for a rising and a falling D, recovery and removal of RESET_B, and the
# worst clock pulse width check. Run as `sta -no_init -no_splash -exit report.tcl`.
set here [file dirname [file normalize [info script]]]
read_liberty $env(IMPULSE_LIBERTY)
read_verilog [file join $here design.v]
link_design constraint_top
read_sdc [file join $here design.sdc]
foreach {delay edge pin} {max rise D  max fall D  min rise D  min fall D  max rise RESET_B  min rise RESET_B} {
    puts "impulse-check: $delay $edge $pin"
    report_checks -path_delay $delay -${edge}_to ff1/$pin -format full -digits 4
}
puts "impulse-check: pulse CLK"
report_check_types -min_pulse_width -verbose -digits 4
puts "impulse-constraint-report: done"
