# The landing check (issue 9): run only under `make ci` (IMPULSE_LANDING=1). Characterises a
# fixed sample of cells afresh through the normal path (a new, empty work folder: no cache
# carried in), then has OpenSTA read every file written and Yosys map a small design on it.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require impulse
source [file join $here helpers.tcl]

testConstraint landing [expr {[info exists ::env(IMPULSE_LANDING)] && $::env(IMPULSE_LANDING) eq "1"}]

# The sample of issue 9, plus the gates Yosys' abc needs to accept the library.
# sg13g2_mux2_1: a derived complex cell (non_unate S with its when arcs, issue 16).
set sample {sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_lgcp_1 sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_buf_1 sg13g2_mux2_1}
set landing_out [file join $::impulse::root build ci liberty tt]

if {[testConstraint landing]} {
    set ::env(IMPULSE_WORK) [file join $::impulse::root build ci work-[pid]]
    file delete -force $::env(IMPULSE_WORK)
    unset -nocomplain ::env(IMPULSE_CACHE)
    set landing_cache_before [llength [glob -nocomplain -directory [file join $::env(IMPULSE_WORK) cache] *]]
    set landing_stats_before $::impulse::engine::stats
    set t0 [clock milliseconds]
    # Constraint tables are left out here: their bracketed searches cost 150-240 s per 4x4
    # table on a flop, which a 2-core CI cannot afford for the sample; tests/constraint.test
    # runs one real search and checks it against direct runs.
    set landing_paths [impulse::char::write_library $sample tt $landing_out -constraints 0]
    puts stderr [format "landing: characterised %d cells in %.1f s" [llength $sample] [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

test landing-1.1 {every sample cell is written, one cell per file under 50 KB} -constraints landing -body {
    lsort [lmap p $landing_paths { expr {[file size $p] < 51200 ? [file rootname [file tail $p]] : "$p too big"} }]
} -result [lsort $sample]

test landing-1.2 {no cache was carried in: the cache was empty and the sessions ran ngspice} -constraints landing -body {
    # Hits inside the run (identical decks of two jobs, e.g. the same held-state session) are
    # allowed; what must not happen is a cache brought in from elsewhere.
    list $landing_cache_before [expr {[dict get $::impulse::engine::stats ran] - [dict get $landing_stats_before ran] > 100}]
} -result {0 1}

test landing-2.1 {OpenSTA reads every written file with no error and no warning} -constraints landing -body {
    impulse::liberty::sta_check $landing_paths
} -result [llength $sample]

test landing-2.2 {the merged sample library reads clean in OpenSTA} -constraints landing -body {
    set merged [file join $::impulse::root build ci impulse_tt_sample.lib]
    impulse::liberty::merge [dict get [impulse::kit::corner tt] liberty] $landing_paths $merged
    impulse::liberty::sta_check [list $merged]
} -result 1

test landing-3.1 {Yosys maps a flop, a latch and an inverter onto the sample library} -constraints landing -body {
    set m [impulse::liberty::yosys_map [file join $::impulse::root build ci impulse_tt_sample.lib]]
    lsort [dict keys $m]
} -result {sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_inv_1}

# Values against independent references (issue 9, item 4): the kit's shipped tables (median
# error per arc within 25%) and direct transistor-level runs at seeded off-grid points that the
# tables never saw (worst within 5%), with the bars of impulse::compare.
test landing-4.1 {vs the kit's tables: every arc's median delay/transition error within 25%} -constraints landing -body {
    set recs {}
    foreach cell $sample {
        lappend recs {*}[lindex [impulse::compare::kit_records tt $cell $landing_out] 0]
    }
    list [expr {[llength $recs] > 500}] [impulse::compare::bars $recs]
} -result {1 {}}

# At seed 11 the 7-slew grid missed here once (sg13g2_nor2_1 Y<-B fall_transition at 56.98 ps,
# 6.767 fF: +9.7%, transition curved in slew between 18.6 and 96.6 ps); the grid now carries a
# 57.6 ps slew (impulse::char::delay_grid), and this runs as an ordinary test.
test landing-4.2 {vs direct off-grid runs: worst delay/transition error within 5%} -constraints landing -body {
    set recs {}
    foreach cell $sample {
        set desc [dict merge [impulse::cell::get $cell] [list name $cell]]
        set jobs [impulse::compare::direct_jobs $desc tt 11 2 $landing_out]
        set res [impulse::engine::run_jobs $jobs]
        lappend recs {*}[impulse::compare::direct_records tt $cell $jobs $res $landing_out]
    }
    list [expr {[llength $recs] > 50}] [impulse::compare::bars $recs]
} -result {1 {}}

# Whole timed paths (issue 9, item 4: within 10%): the bench's ring (11 stages on nand2_1 and
# inv_1, divided by four dfrbp_1) mapped by Yosys onto the sample library just written, timed
# by OpenSTA (loops cut, as `make bench` does) and run at transistor level in ngspice (kit
# netlists, one run at the bench's coarse step). The ring period is an 11-stage path, div1's
# clock-to-Q a stage plus a flop, div4's four flops in series.
test landing-4.3 {whole timed paths: ring period and divider clock-to-Q, OpenSTA on the sample vs ngspice, within 10%} -constraints landing -body {
    set lib [file join $::impulse::root build ci impulse_tt_sample.lib]
    set m [impulse::bench::map_ring $lib 11 4]
    set sta [impulse::bench::sta_predict [dict get $m mapped] $lib {STA_POWER 0}]
    set spice [impulse::bench::run_ring [list LIBERTY $lib]]
    set out {}
    foreach r [impulse::bench::compare $sta $spice] {
        if {[dict get $r key] ni {ring_period c2q_div1 c2q_div4}} continue
        puts stderr [format "landing-4.3: %-32s STA %8.2f ps  ngspice %8.2f ps  %+.2f%%" [dict get $r name] \
            [expr {[dict get $r sta] * 1e12}] [expr {[dict get $r spice] * 1e12}] [expr {100 * [dict get $r err_sta_spice]}]]
        lappend out [dict get $r key] [dict get $r pass]
    }
    set out
} -result {ring_period 1 c2q_div1 1 c2q_div4 1}

cleanupTests
