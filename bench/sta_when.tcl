# How OpenSTA's report_power reads a `when` on input-pin power where the condition pin is held
# (issue 20): a one-pin cell wc whose pin A has two internal_power groups, `when B` (1 pJ per
# transition) and `when !B` (10 pJ), A toggling at 0.1 per ns, B held at 1 in five ways:
# set_case_analysis on the port, set_logic_one on the port, a tie cell (function "1"), a Verilog
# 1'b1, and set_power_activity -duty 1 on the port or pins. The power read back gives the duty
# OpenSTA took for B: P = (1 pJ * d + 10 pJ * (1 - d)) * 0.1/ns.
#   tclsh bench/sta_when.tcl ?-o reports/sta-when.md?
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

set out [file join $root reports sta-when.md]
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -o { set out [lindex $argv [incr i]] }
        default { impulse::util::fail 1415 "sta_when: unknown argument '[lindex $argv $i]' (usage: tclsh bench/sta_when.tcl ?-o FILE?)" }
    }
}
set sta [auto_execok sta]
if {$sta eq ""} { impulse::util::fail 0110 "sta (OpenSTA) not found on PATH" }
set dir [impulse::util::workdir {bench sta_when}]
file mkdir $dir

set lib {library (wexp) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  input_threshold_pct_fall : 50; input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50; output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20; slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80; slew_upper_threshold_pct_rise : 80;
  nom_voltage : 1.2; nom_temperature : 25; nom_process : 1;
  voltage_map (VDD, 1.2); voltage_map (VSS, 0);
  cell (wc) {
    area : 1;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) { direction : input; capacitance : 0.001;
      internal_power () { when : "B"; rise_power (scalar) { values ("1.0"); } fall_power (scalar) { values ("1.0"); } }
      internal_power () { when : "!B"; rise_power (scalar) { values ("10.0"); } fall_power (scalar) { values ("10.0"); } }
    }
    pin (B) { direction : input; capacitance : 0.001; }
    pin (Y) { direction : output; function : "A&B"; }
  }
  cell (tiehi) {
    area : 1;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (H) { direction : output; function : "1"; }
  }
}
}
set v {module top (a, b, y1, y2, y3);
  input a, b;
  output y1, y2, y3;
  wire h;
  wc u_port (.A(a), .B(b), .Y(y1));
  tiehi u_t (.H(h));
  wc u_tie (.A(a), .B(h), .Y(y2));
  wc u_const (.A(a), .B(1'b1), .Y(y3));
endmodule
}
impulse::util::write_atomic [file join $dir w.lib] $lib
impulse::util::write_atomic [file join $dir top.v] $v

# Each way of holding B: {name sdc-lines}.
set modes {
    {"nothing (B a free input port)" {}}
    {"set_case_analysis 1 on port b" {set_case_analysis 1 [get_ports b]}}
    {"set_case_analysis 0 on port b" {set_case_analysis 0 [get_ports b]}}
    {"set_logic_one on port b" {set_logic_one [get_ports b]}}
    {"set_case_analysis 1, default input duty set to 0.2" {set_case_analysis 1 [get_ports b]
set_power_activity -input -density 0.01 -duty 0.2
set_power_activity -input_ports a -density 0.1 -duty 0.5}}
    {"set_power_activity -input_ports b -density 0 -duty 1" {set_power_activity -input_ports b -density 0 -duty 1}}
    {"set_case_analysis 1 and set_power_activity -duty 1 on port b" {set_case_analysis 1 [get_ports b]
set_power_activity -input_ports b -density 0 -duty 1}}
    {"set_power_activity -pins on every B pin, -duty 1" {set_power_activity -pins [get_pins {u_port/B u_tie/B u_const/B}] -density 0 -duty 1}}
}
set insts {u_port u_tie u_const}
set md "# OpenSTA: a held pin in a `when`\n\n"
append md "Written by `tclsh bench/sta_when.tcl` (issue 20), OpenSTA [string trim [exec {*}$sta -version]]. A cell's pin A has two\n"
append md "internal_power groups, `when B` (1 pJ per transition) and `when !B` (10 pJ); A toggles at 0.1\n"
append md "per ns; B is held at 1 by the port (`u_port`, port b), by a tie cell (`u_tie`) or by a Verilog\n"
append md "1'b1 (`u_const`). The table gives the duty of B that report_power used, from\n"
append md "P = (1 pJ x d + 10 pJ x (1 - d)) x 0.1/ns (d = 1: 0.1 mW, d = 0: 1 mW).\n\n"
append md "| B held by | [join $insts { | }] |\n|---|[string repeat ---| [llength $insts]]\n"
set k 0
foreach m $modes {
    lassign $m name sdc
    set tcl [file join $dir run$k.tcl]
    impulse::util::write_atomic $tcl "read_liberty [file join $dir w.lib]\nread_verilog [file join $dir top.v]\nlink_design top\ncreate_clock -name c -period 10\nset_power_activity -input_ports a -density 0.1 -duty 0.5\n$sdc\nreport_power -instances \[get_cells *\] -digits 6\n"
    if {[catch {exec {*}$sta -no_init -no_splash -exit $tcl 2>@1} text]} { impulse::util::fail 0609 "sta on $tcl failed: [string map {\n { | }} $text]" }
    set row {}
    foreach inst $insts {
        if {![regexp -line "^\\s*(\\S+)\\s+\\S+\\s+\\S+\\s+\\S+\\s+$inst\\s*\$" $text -> p]} { impulse::util::fail 1415 "sta_when: sta on $tcl: no power line for $inst" }
        # P = 0.1e9/s * (1e-12 d + 10e-12 (1 - d))
        lappend row [format %.3f [expr {(10e-12 - $p / 0.1e9) / 9e-12}]]
    }
    append md "| $name | [join $row { | }] |\n"
    puts [format "%-62s %s" $name $row]
    incr k
}
append md "\nSo OpenSTA reads a pin held by set_case_analysis (0 or 1), set_logic_one, a tie cell or a\n"
append md "constant net with the default input duty (0.5, or what `set_power_activity -input` sets),\n"
append md "whatever its level; only set_power_activity on the port or pin gives the held level. A flop's\n"
append md "pin power whose `when` names RESET_B (issue 20: a D edge under reset flips nothing) is booked\n"
append md "right in OpenSTA only where the design states RESET_B's duty; the ring bench does\n"
append md "(bench/ring/sta_ring.tcl: set_power_activity -density 0 -duty 1 on en and rst_n beside\n"
append md "their set_case_analysis), as does the divider balance (scripts/sta_power.tcl).\n"
impulse::util::write_atomic $out $md
puts "sta_when: wrote $out"
