# Constraint tables: the bracketed bisection (as specified by search_model, which the deck's
# control loop implements), its failure paths, every cell's probes, and one real search on
# sg13g2_dfrbp_1 setup_rising (rise) at the smallest slew pair, checked by two direct runs:
# the value + 2 ps passes and the value - 2 ps fails.
# ngspice work: two sessions of one point each (about 10 s and 5 s on an idle core).
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require impulse
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

testConstraint ngspice [llength [auto_execok ngspice]]

set con_saved_work [expr {[info exists ::env(IMPULSE_WORK)] ? $::env(IMPULSE_WORK) : ""}]
set ::env(IMPULSE_WORK) [file join $::impulse::root work test-constraint-[pid]]

# step_at X S -- a synthetic monotone pass/fail function: passes at and above X.
proc step_at {x s} { expr {$s >= $x} }

test constraint-1.1 {bisection converges to a known boundary within the resolution} -body {
    set x 123.4567e-12
    set v [impulse::constraint::search_model [list step_at $x] -1e-9 2e-9]
    list [expr {$v >= $x}] [expr {$v - $x <= 1e-12}]
} -result {1 1}

test constraint-1.2 {bisection: boundary at a negative skew, finer resolution} -body {
    set x -0.2718281e-9
    set v [impulse::constraint::search_model [list step_at $x] -3e-9 3e-9 0.1e-12]
    list [expr {$v >= $x}] [expr {$v - $x <= 0.1e-12}]
} -result {1 1}

test constraint-1.3 {a bracket whose low end passes is an error, never a clipped value} -body {
    impulse::constraint::search_model [list step_at -5e-9] -1e-9 1e-9
} -returnCodes error -match glob -result {*no failing skew inside the bracket*}

test constraint-1.4 {a bracket whose high end fails is an error} -body {
    impulse::constraint::search_model [list step_at 5e-9] -1e-9 1e-9
} -returnCodes error -match glob -result {*no passing skew inside the bracket*}

test constraint-2.1 {a deck's failed search is an error naming the deck and the point} -body {
    set job [dict create id sg13g2_dfrbp_1.tt.con0.rise pointlist {{1.86e-11 1.86e-11} {5.1636e-10 1.86e-11}}]
    set res {p0_value 1e-10 p0_lo 9.9e-11 p0_err 0 p0_ref 1.8e-10 p0_runs 11
             p1_value 1.3e-9 p1_lo 1.3e-9 p1_err 3 p1_ref 1.8e-10 p1_runs 9}
    impulse::constraint::point_values $job $res
} -returnCodes error -match glob -result {*con0.rise*deck.sp: point 1 (slews 5.1636e-10/1.86e-11 s): no passing skew inside the bracket*}

test constraint-2.2 {a successful table yields each point's smallest passing skew} -body {
    set job [dict create id x pointlist {{1 1} {2 2}}]
    impulse::constraint::point_values $job {p0_value 1e-10 p0_lo 9.9e-11 p0_err 0 p0_ref 1 p0_runs 9
        p1_value -2e-11 p1_lo -2.1e-11 p1_err 0 p1_ref 1 p1_runs 9}
} -result {1e-10 -2e-11}

test constraint-3.1 {every sequential cell's probes build one session per table on the 4x4 grid} -body {
    set out {}
    foreach c {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_lgcp_1 sg13g2_slgcp_1} {
        set d [dict merge [impulse::cell::get $c] [list name $c]]
        set js [impulse::constraint::jobs $d tt]
        lappend out [llength $js] [lsort -unique [lmap j $js {dict get $j points}]]
    }
    set out
} -result {9 {16 4} 9 {16 4} 9 {16 4} 20 {16 4} 5 {16 4} 8 {16 4} 6 {16 4} 10 {16 4}}

test constraint-3.2 {a probe whose related pin already sits past its edge is an error} -body {
    set d [dict merge [impulse::cell::get sg13g2_dfrbp_1] {name bad}]
    dict set d constraints {{pin D related CLK timing_type setup_rising
        rise {init {CLK 1 D 0 RESET_B 1} pre {} expect {switch Q r related}}}}
    impulse::constraint::jobs $d tt
} -returnCodes error -match glob -result {*CLK is already at 1 before its edge*}

set con_desc [dict merge [impulse::cell::get sg13g2_dfrbp_1] {name sg13g2_dfrbp_1}]
set con_pt {{1.86e-11 1.86e-11}}

test constraint-4.1 {dfrbp_1 setup_rising rise: search, then v+2ps passes and v-2ps fails (direct runs)} -constraints ngspice -body {
    set j [impulse::constraint::table_job $con_desc tt 0 rise $con_pt .test]
    set r [impulse::engine::run_jobs [list $j] -j 2]
    set v [lindex [impulse::constraint::point_values $j [dict get $r [dict get $j id]]] 0]
    # The direct check: a search bracketed to [v-2ps, v+2ps] is accepted only if its low
    # end fails and its high end passes (otherwise point_values raises).
    set jc [impulse::constraint::table_job $con_desc tt 0 rise $con_pt .check [list [expr {$v - 2e-12}] [expr {$v + 2e-12}]]]
    set rc [impulse::engine::run_jobs [list $jc] -j 2]
    set vc [lindex [impulse::constraint::point_values $jc [dict get $rc [dict get $jc id]]] 0]
    # Plausible range for a setup time at the fastest slews, and the two searches agree.
    list [expr {$v > 0 && $v < 0.5e-9}] [expr {abs($vc - $v) <= 1e-12}]
} -result {1 1}

test constraint-4.2 {the same direct check shifted 10 ps above the value fails (no failing skew)} -constraints ngspice -body {
    set jb [impulse::constraint::table_job $con_desc tt 0 rise $con_pt .shifted [list [expr {$v + 8e-12}] [expr {$v + 12e-12}]]]
    set rb [impulse::engine::run_jobs [list $jb] -j 2]
    impulse::constraint::point_values $jb [dict get $rb [dict get $jb id]]
} -returnCodes error -match glob -result {*point 0*no failing skew inside the bracket*}

file delete -force $::env(IMPULSE_WORK)
if {$con_saved_work eq ""} { unset ::env(IMPULSE_WORK) } else { set ::env(IMPULSE_WORK) $con_saved_work }
cleanupTests
