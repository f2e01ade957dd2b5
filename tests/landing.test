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
}

# landing_sample CORNER SAMPLE OUT -- characterise SAMPLE at CORNER into OUT once (the first
# test that needs it; `-match` can then run one corner's tests alone) and return the paths;
# the engine's counters before the run are kept in landing_before(CORNER).
# Constraint tables are left out here: their bracketed searches cost 150-240 s per 4x4
# table on a flop, which a 2-core CI cannot afford for the sample; tests/constraint.test
# runs one real search and checks it against direct runs.
proc landing_sample {corner sample out} {
    global landing_paths landing_before
    if {![info exists landing_paths($corner)]} {
        set landing_before($corner) $::impulse::engine::stats
        set t0 [clock milliseconds]
        set landing_paths($corner) [impulse::char::write_library $sample $corner $out -constraints 0]
        puts stderr [format "landing: characterised %d cells at %s in %.1f s" [llength $sample] $corner [expr {([clock milliseconds] - $t0) / 1000.0}]]
    }
    return $landing_paths($corner)
}

test landing-1.1 {every sample cell is written, one cell per file under 50 KB} -constraints landing -body {
    lsort [lmap p [landing_sample tt $sample $landing_out] { expr {[file size $p] < 51200 ? [file rootname [file tail $p]] : "$p too big"} }]
} -result [lsort $sample]

test landing-1.2 {no cache was carried in: the cache was empty and the sessions ran ngspice} -constraints landing -body {
    # Hits inside the run (identical decks of two jobs, e.g. the same held-state session) are
    # allowed; what must not happen is a cache brought in from elsewhere.
    landing_sample tt $sample $landing_out
    list $landing_cache_before [expr {[dict get $::impulse::engine::stats ran] - [dict get $landing_before(tt) ran] > 100}]
} -result {0 1}

test landing-2.1 {OpenSTA reads every written file with no error and no warning} -constraints landing -body {
    impulse::liberty::sta_check [landing_sample tt $sample $landing_out]
} -result [llength $sample]

test landing-2.2 {the merged sample library reads clean in OpenSTA} -constraints landing -body {
    set merged [file join $::impulse::root build ci impulse_tt_sample.lib]
    impulse::liberty::merge [dict get [impulse::kit::corner tt] liberty] [landing_sample tt $sample $landing_out] $merged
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
    landing_sample tt $sample $landing_out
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
    landing_sample tt $sample $landing_out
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

# A second corner, characterised afresh (issue 17): inv_1 and dfrbp_1 at ss (mos_ss, 1.08 V,
# 125 C; the time windows stretched by the corner's measured slowness), with the same bars:
# OpenSTA clean, medians vs the kit's slow_1p08V_125C tables within 25%, worst vs direct
# off-grid runs within 5%. Constraints left out as at tt.
set sample_ss {sg13g2_inv_1 sg13g2_dfrbp_1}
set landing_out_ss [file join $::impulse::root build ci liberty ss]

test landing-5.1 {ss: every sample cell written afresh (sessions ran ngspice), one cell per file under 50 KB} -constraints landing -body {
    list [lsort [lmap p [landing_sample ss $sample_ss $landing_out_ss] { expr {[file size $p] < 51200 ? [file rootname [file tail $p]] : "$p too big"} }]] \
        [expr {[dict get $::impulse::engine::stats ran] - [dict get $landing_before(ss) ran] > 50}]
} -result [list [lsort $sample_ss] 1]

test landing-5.2 {ss: OpenSTA reads every file and the merged sample with no error and no warning} -constraints landing -body {
    set merged [file join $::impulse::root build ci impulse_ss_sample.lib]
    set paths [landing_sample ss $sample_ss $landing_out_ss]
    impulse::liberty::merge [dict get [impulse::kit::corner ss] liberty] $paths $merged
    list [impulse::liberty::sta_check $paths] [impulse::liberty::sta_check [list $merged]] \
        [regexp {nom_voltage\s*:\s*1\.08\s*;} [impulse::util::read_file $merged]]
} -result [list [llength $sample_ss] 1 1]

test landing-5.3 {ss vs the kit's slow_1p08V_125C tables: every arc's median delay/transition error within 25%} -constraints landing -body {
    set recs {}
    landing_sample ss $sample_ss $landing_out_ss
    foreach cell $sample_ss {
        lappend recs {*}[lindex [impulse::compare::kit_records ss $cell $landing_out_ss] 0]
    }
    list [expr {[llength $recs] > 200}] [impulse::compare::bars $recs]
} -result {1 {}}

test landing-5.4 {ss vs direct off-grid runs: worst delay/transition error within 5%} -constraints landing -body {
    set recs {}
    landing_sample ss $sample_ss $landing_out_ss
    foreach cell $sample_ss {
        set desc [dict merge [impulse::cell::get $cell] [list name $cell]]
        set jobs [impulse::compare::direct_jobs $desc ss 11 2 $landing_out_ss]
        set res [impulse::engine::run_jobs $jobs]
        lappend recs {*}[impulse::compare::direct_records ss $cell $jobs $res $landing_out_ss]
    }
    list [expr {[llength $recs] > 20}] [impulse::compare::bars $recs]
} -result {1 {}}

cleanupTests
