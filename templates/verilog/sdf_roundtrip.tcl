# OpenSTA: SDF written from our Liberty for a mapped design and read back (filled in by
# impulse::verilog::sdf_roundtrip; the caller fails on any Warning or Error line of the log).
# OpenSTA leaves preset/clear arcs out of timing by default, which would write them as 0.
set sta_preset_clear_arcs_enabled 1
read_liberty {{LIBERTY}}
read_verilog {{NETLIST}}
link_design {{TOP}}
{{CONSTRAINTS}}
set_cmd_units -time ns
write_sdf -digits 6 -no_timestamp -no_version {{SDF}}
read_sdf {{SDF}}
set path [lindex [find_timing_paths -path_delay max] 0]
if {$path ne ""} { puts "RESULT slack [expr {[get_property $path slack] * 1e-9}]" }
puts "RESULT iopaths [llength [regexp -all -inline {\(IOPATH } [read [set f [open {{SDF}}]]]]]"
close $f
