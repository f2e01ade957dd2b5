# Arc-state study (not a test): one arc of a cell measured with its described stimulus and with
# other stimuli (another state of the pins the arc does not name), at the kit's grid slews and
# one grid load, beside the kit's shipped value at the same points (read only to compare).
# Tells whether an arc's difference from the kit follows the cell's state during the edge.
#   tclsh bench/arc_state.tcl CELL ARCIDX DIR LOADIDX LABEL=STIMULUS ...
# e.g. the clear arc of dfrbpq_1 with CLK held high instead of low:
#   tclsh bench/arc_state.tcl sg13g2_dfrbpq_1 1 fall 2 \
#       "clk1={init {CLK 0 D 1 RESET_B 1} pre {{CLK 1}} edge {RESET_B f}}"
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

lassign $argv cell arcidx dir loadidx
set alts [lrange $argv 4 end]
set desc [dict merge [impulse::cell::get $cell] [list name $cell]]
set arc [lindex [dict get $desc arcs] $arcidx]
lassign [impulse::kit::template_index tt TIMING_DELAY_7x7ds1] slews loads
set load [lindex $loads $loadidx]
set table [expr {$dir eq "rise" ? "cell_rise" : "cell_fall"}]

# The kit's table of the same arc (pin, related pin, timing_type).
set kit {}
foreach e [impulse::compare::tables [impulse::compare::kit_cell tt $cell] tt] {
    if {[dict get $e table] eq $table && [dict get $e pin] eq [dict get $arc pin]
        && [dict get $e related] eq [dict get $arc related] && [dict get $e timing_type] eq [dict get $arc timing_type]} {
        set kit $e
    }
}
proc kitval {slew} {
    global kit load
    if {$kit eq ""} { return "" }
    return [impulse::compare::interp [dict get $kit index_1] [dict get $kit index_2] [dict get $kit values] $slew $load]
}

set variants [list described [dict get $arc $dir]]
foreach a $alts {
    if {![regexp {^([^=]+)=(.*)$} $a -> label stim]} { impulse::util::fail 1406 "arc_state: '$a' is not LABEL=STIMULUS" }
    if {[llength $stim] == 1} { set stim [lindex $stim 0] }
    lappend variants $label $stim
}
set res {}
foreach {label stim} $variants {
    set d $desc
    set a $arc
    dict set a $dir $stim
    dict set d arcs [lreplace [dict get $desc arcs] $arcidx $arcidx $a]
    set job [impulse::char::arc_job $d tt $arcidx $dir [lmap s $slews {list $s $load}] .state.$label]
    set r [dict get [impulse::engine::run_jobs [list $job] -j 1] [dict get $job id]]
    set vals [impulse::char::point_values $job $r $d]
    dict set res $label [lmap v $vals {lindex $v 0}]
}
puts [format "%s %s<-%s %s %s, load %g fF" $cell [dict get $arc pin] [dict get $arc related] [dict get $arc timing_type] $table [expr {$load*1e15}]]
set head [format "%10s %10s" "slew (ps)" "kit (ps)"]
foreach {label -} $variants { append head [format " %14s %9s" "$label (ps)" "vs kit"] }
puts $head
foreach s $slews k [lmap s $slews {kitval $s}] i [lsearch -all $slews *] {
    set line [format "%10.1f %10.2f" [expr {$s*1e12}] [expr {$k*1e12}]]
    foreach {label -} $variants {
        set v [lindex [dict get $res $label] $i]
        append line [format " %14.2f %+8.2f%%" [expr {$v*1e12}] [expr {100*($v-$k)/$k}]]
    }
    puts $line
}
