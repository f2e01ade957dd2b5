# Time-step study (not a test): sg13g2_dfrbp_1 CLK->Q, rise and fall, at the four corners
# of the delay grid, for several maximum-step fractions and tolerances (the coarse step
# outside the measured edge scales with the fraction: 20 ps at 0.05). Prints, per setting,
# the session wall time and the worst change of delay and transition when the step is halved.
#   tclsh bench/timestep.tcl ?-cell CELL? ?FRACTION:RELTOL ...?
# CELL defaults to sg13g2_dfrbp_1; its first arc is measured (CLK->Q for the flop, A->Y for
# sg13g2_inv_1).
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

set cell sg13g2_dfrbp_1
if {[lindex $argv 0] eq "-cell"} { set cell [lindex $argv 1]; set argv [lrange $argv 2 end] }
set settings [expr {[llength $argv] ? $argv : {0.05:1e-4 0.1:1e-3 0.2:1e-3 0.4:1e-3}}]
set desc [dict merge [impulse::cell::get $cell] [list name $cell]]
set corners {0 6 42 48}
set ::env(IMPULSE_CACHE) [impulse::util::workdir [list bench timestep-cache-[pid]]]

proc measure {frac reltol} {
    set ::impulse::char::STEP_FRACTION $frac
    # Halving the step halves every step limit: the fine step (and its comb) and, where the
    # method has one (issue 18), the coarse maximum step outside the measured edge.
    if {[info exists ::impulse::char::COARSE_STEP]} { set ::impulse::char::COARSE_STEP [expr {20e-12 * $frac / 0.05}] }
    set ::impulse::char::OPTIONS "reltol=$reltol"
    set jobs {}
    foreach dir {rise fall} {
        lassign [impulse::kit::template_index tt TIMING_DELAY_7x7ds1] slews loads
        set pts [lmap k $::corners { list [lindex $slews [expr {$k / 7}]] [lindex $loads [expr {$k % 7}]] }]
        set j [impulse::char::arc_job $::desc tt 0 $dir $pts .f$frac.r$reltol]
        lappend jobs $j
    }
    set t0 [clock milliseconds]
    set res [impulse::engine::run_jobs $jobs -j 2]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set vals {}
    foreach j $jobs { foreach k $::corners { foreach q {delay tran} {
        lappend vals [dict get $res [dict get $j id] p[lsearch $::corners $k]_$q]
    } } }
    return [list $wall $vals]
}

puts [format "%-14s %10s %10s %14s" setting "wall (s)" "wall/2 (s)" "worst change %"]
foreach s $settings {
    lassign [split $s :] frac reltol
    lassign [measure $frac $reltol] w1 v1
    lassign [measure [expr {$frac / 2.0}] $reltol] w2 v2
    set worst 0
    set labels {}
    foreach dir {rise fall} { foreach k $::corners { foreach q {delay tran} { lappend labels "$dir p$k $q" } } }
    foreach a $v1 b $v2 l $labels {
        set e [expr {abs($a - $b) / abs($b)}]
        if {$e > $worst} { set worst $e; set where "$l: [format %.4g $a] vs [format %.4g $b] s" }
    }
    puts [format "%-14s %10.1f %10.1f %14.3f   worst at %s" $s $w1 $w2 [expr {100 * $worst}] $where]
}
