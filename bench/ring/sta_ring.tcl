# OpenSTA prediction of the ring bench (issue 8), run by impulse::bench::sta_predict as
#   sta -no_init -no_splash -exit bench/ring/sta_ring.tcl
# with its inputs in IMPULSE_STA_* variables (Tcl lists; capacitances in pF, times in ns):
#   LIB       the Liberty file            NETLIST/TOP  the cut netlist (impulse::bench::cut_verilog)
#   CONST     {port value ...} held by set_case_analysis (en 1, rst_n 1)
#   LOADS     {port rise_pF fall_pF ...}: set_load -pin_load on the output ports (external load
#             plus the capacitance of the pins cut away from that net)
#   RING      {fb_port out_port}: the ring opened at fb_port (the NAND's feedback input)
#   DIV       {clk_port q_port ...}: the divider stages, each flop's CLK cut to clk_port
#   POWER     1 to predict power (report_power) after the timing, else 0
#   OUT       file for the full path reports
# Prints `RESULT name value` lines (SI units) for impulse::run::parse_results.
source [file join [file dirname [info script]] sta_report.tcl]

proc env {name} { return $::env(IMPULSE_STA_$name) }
# %.17g: the exact double with a two-digit exponent. Tcl's own form prints one digit
# (1.091342e-9, the ring period at ss), which parse_results refuses as a cut exponent.
proc result {name value} { puts "RESULT $name [format %.17g $value]" }
proc fail {msg} { puts "ERROR sta_ring: $msg"; exit 1 }

set_cmd_units -time ns -capacitance pF -power W
read_liberty [env LIB]
read_verilog [env NETLIST]
link_design [env TOP]
set_wire_load_model -name Zero
foreach {p v} [env CONST] { set_case_analysis $v [get_ports $p] }
foreach {p r f} [env LOADS] {
    set_load -pin_load -rise $r [get_ports $p]
    set_load -pin_load -fall $f [get_ports $p]
}
set reports [open [env OUT] w]

# capture CMD... -- the text a report command prints.
proc capture {args} {
    # with_output_to_variable sets the variable in the global scope.
    set ::capture_cmd $args
    with_output_to_variable ::capture_text { {*}$::capture_cmd }
    puts $::reports $::capture_text
    return $::capture_text
}

# ---- ring: the 11 stages from the cut feedback input to the tap, rising and falling start.
lassign [env RING] fb tap
create_clock -name vring -period 1000
set_input_delay 0 -clock vring [get_ports $fb]
set_output_delay 0 -clock vring [get_ports $tap]
# The input slew of each start is iterated to equal the slew at the tap of the same direction
# (the tap rises at the end of the falling start), until it moves by less than 1e-6 ns.
set s_rise 0.05; set s_fall 0.05
for {set it 1} {1} {incr it} {
    set_input_transition -rise $s_rise [get_ports $fb]
    set_input_transition -fall $s_fall [get_ports $fb]
    set r [::impulse::sta::path_end [capture report_checks -rise_from [get_ports $fb] -to [get_ports $tap] \
        -fields {slew cap} -digits 6 -format full] $tap]
    set f [::impulse::sta::path_end [capture report_checks -fall_from [get_ports $fb] -to [get_ports $tap] \
        -fields {slew cap} -digits 6 -format full] $tap]
    if {[dict get $r edge] ne "v" || [dict get $f edge] ne "^"} { fail "the ring path does not invert (odd stage count expected)" }
    set moved [expr {max(abs([dict get $f slew] - $s_rise), abs([dict get $r slew] - $s_fall))}]
    set s_rise [dict get $f slew]; set s_fall [dict get $r slew]
    if {$moved < 1e-6} break
    if {$it >= 30} { fail "input slew not converged after $it iterations (last move $moved ns)" }
}
set d_rise [dict get $r arrival]; set d_fall [dict get $f arrival]
set period [expr {$d_rise + $d_fall}]
result slew_iterations $it
result ring_chain_rise_start [expr {$d_rise * 1e-9}]
result ring_chain_fall_start [expr {$d_fall * 1e-9}]
result ring_period [expr {$period * 1e-9}]
result tap_slew_rise [expr {$s_rise * 1e-9}]
result tap_slew_fall [expr {$s_fall * 1e-9}]

# ---- divider: the tap's rising edge through the flops, each CLK->Q rising, with each CLK
# slew the rising slew of the net it was cut from (the tap's for the first stage).
set slew $s_rise
set total 0.0
set i 0
foreach {clk q} [env DIV] {
    incr i
    # clk1 is the tap (one ring period), clk2 is div1 (two), ...
    create_clock -name c$i -period [expr {$period * (1 << ($i - 1))}] [get_ports $clk]
    set_clock_transition $slew [get_clocks c$i]
    set_output_delay 0 -clock c$i [get_ports $q]
    set p [::impulse::sta::path_end [capture report_checks -rise_from [get_clocks c$i] -rise_to [get_ports $q] \
        -fields {slew cap} -digits 6 -format full] $q]
    set total [expr {$total + [dict get $p arrival]}]
    result c2q_stage$i [expr {[dict get $p arrival] * 1e-9}]
    result c2q_div$i [expr {$total * 1e-9}]
    set slew [dict get $p slew]
}

# ---- power from the tables: clocks and activities from the predicted period.
if {[env POWER]} {
    # Every ring net makes two transitions per ring period; each flop's Q and Q_N one per
    # period of its clock (the flop toggles on each rising CLK); the clk ports' activity is
    # their clock's (c1 one ring period, c2 two, ...).
    # The held ports (CONST) never switch, and their level is the duty every `when` reads:
    # OpenSTA 3.1.0's power engine ignores set_case_analysis and reads a case-held pin with
    # the default input activity (density 0.1 per clock period, duty 0.5), so en would toggle
    # and rst_n be half the time in reset (bench/sta_when.tcl, reports/sta-when.md).
    foreach {p v} [env CONST] { set_power_activity -input_ports [get_ports $p] -density 0 -duty $v }
    set_power_activity -input_ports [get_ports $fb] -density [expr {2.0 / $period}]
    foreach pin [get_pins u_ring_*/Y] { set_power_activity -pins $pin -density [expr {2.0 / $period}] }
    set i 0
    foreach {clk q} [env DIV] {
        incr i
        foreach pin [get_pins "u_div$i/Q u_div$i/Q_N"] { set_power_activity -pins $pin -density [expr {1.0 / ($period * (1 << ($i - 1)))}] }
    }
    foreach {grp pat} {ring u_ring_* div u_div*} {
        set text [capture report_power -instances [get_cells $pat] -digits 6]
        set tot 0.0; set n 0
        foreach {- int sw leak total} [regexp -all -line -inline {^\s*([-0-9.e+]+)\s+([-0-9.e+]+)\s+([-0-9.e+]+)\s+([-0-9.e+]+)\s+\S+\s*$} $text] {
            set tot [expr {$tot + $total}]; incr n
        }
        if {$n == 0} { fail "report_power for $pat: no instance lines" }
        result p_${grp}_instances $n
        result p_$grp $tot
    }
}
close $reports

# ---- optional (issue 21): the SDF of this prediction -- the iterated slews, the clocks and
# the loads above -- written from the library and read back in the same session.
if {[info exists ::env(IMPULSE_STA_SDF)]} {
    # Preset/clear arcs are out of timing by default and would be written as 0.
    set sta_preset_clear_arcs_enabled 1
    write_sdf -digits 6 -no_timestamp -no_version [env SDF]
    read_sdf [env SDF]
    result sdf_written 1
}
