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
set sample {sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_lgcp_1 sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_buf_1}
set landing_out [file join $::impulse::root build ci liberty tt]

if {[testConstraint landing]} {
    set ::env(IMPULSE_WORK) [file join $::impulse::root build ci work-[pid]]
    file delete -force $::env(IMPULSE_WORK)
    unset -nocomplain ::env(IMPULSE_CACHE)
    set t0 [clock milliseconds]
    set landing_paths [impulse::char::write_library $sample tt $landing_out]
    puts stderr [format "landing: characterised %d cells in %.1f s" [llength $sample] [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

test landing-1.1 {every sample cell is written, one cell per file under 50 KB} -constraints landing -body {
    lsort [lmap p $landing_paths { expr {[file size $p] < 51200 ? [file rootname [file tail $p]] : "$p too big"} }]
} -result [lsort $sample]

test landing-1.2 {no cache was carried in: every session ran ngspice} -constraints landing -body {
    list [dict get $::impulse::engine::stats cached] [expr {[dict get $::impulse::engine::stats ran] > 0}]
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

cleanupTests
