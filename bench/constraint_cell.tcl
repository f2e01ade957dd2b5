# Constraint-cell study (not a test): one constraint table of ours searched directly at the
# corners and edge midpoints of one grid cell, beside our table's bilinear value there. Direct
# values equal to the table at the corners (within the 1 ps bisection) and off it at the edge
# midpoints put an off-grid miss on the table's curvature in that cell, axis by axis.
#   tclsh bench/constraint_cell.tcl CELL NAME_GLOB C1 C2 R1 R2
# e.g. tclsh bench/constraint_cell.tcl sg13g2_dllrq_1 "* RESET_B<-GATE_N removal_rising rise" 1.263e-9 2.5074e-9 0.51636e-9 1.263e-9
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

lassign $argv cell pattern c1 c2 r1 r2
set arc [lsearch -inline -glob [lmap a [impulse::conreport::arcs $cell] {
    expr {[string match $pattern [dict get $a name]] ? $a : [continue]}
}] *]
if {$arc eq ""} { impulse::util::fail 1411 "constraint_cell: no constraint of $cell matches '$pattern'" }
set e [impulse::conreport::our_table $arc tt [file join $root liberty tt]]
set cm [expr {($c1 + $c2) / 2}]; set rm [expr {($r1 + $r2) / 2}]
set pts [list [list $c1 $r1] [list $c1 $r2] [list $c2 $r1] [list $c2 $r2] \
    [list $cm $r1] [list $cm $r2] [list $c1 $rm] [list $c2 $rm] [list $cm $rm]]
set job [impulse::constraint::table_job [dict get $arc desc] tt [dict get $arc ci] [dict get $arc dir] $pts .cell]
set res [impulse::engine::run_jobs [list $job] -j 1]
puts [dict get $arc name]
puts [format "%18s %11s %11s %10s" "constrained/related" "direct (ps)" "table (ps)" "diff (ps)"]
foreach pt $pts v [impulse::constraint::point_values $job [dict get $res [dict get $job id]]] {
    set t [impulse::conreport::at $e {*}$pt]
    puts [format "%8.0f/%-9.0f %11.1f %11.1f %+10.1f" [expr {[lindex $pt 0]*1e12}] [expr {[lindex $pt 1]*1e12}] \
        [expr {$v*1e12}] [expr {$t*1e12}] [expr {($t-$v)*1e12}]]
}
