# The accuracy harness (lib/impulse/compare.tcl): interpolation, kit slicing and table
# matching, the near-zero rule, the bars on a planted bad table, and one small direct run.
# Time: about 2 s, of which under 1 s is ngspice (two inv_1 sessions of two points each).
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require impulse
source [file join $here helpers.tcl]

testConstraint ngspice [llength [auto_execok ngspice]]
set corner tt
set cmp_saved_work [expr {[info exists ::env(IMPULSE_WORK)] ? $::env(IMPULSE_WORK) : ""}]
set ::env(IMPULSE_WORK) [file join $::impulse::root work test-compare-[pid]]
set tmp [impulse::util::workdir lib]

# Our committed inv_1 table entries, and the kit's.
set inv_ours [impulse::compare::tables [impulse::compare::our_cell $corner sg13g2_inv_1] $corner]
set inv_kit [impulse::compare::tables [impulse::compare::kit_cell $corner sg13g2_inv_1] $corner]

# entry TABLE ?KEY VALUE ...? -- a synthetic table entry.
proc entry {table args} {
    dict merge [dict create cell c pin Y related A timing_type combinational timing_sense negative_unate when {} \
        table $table family [dict get $::impulse::compare::FAMILY $table] index_1 {1 2} index_2 {10 20} values {{1 2} {3 4}}] $args
}

test compare-1.1 {interpolation gives back every grid value of a real table exactly} -body {
    set e [lindex [lsearch -all -inline -index 1 [lmap x $inv_ours { list $x [dict get $x table] }] cell_rise] 0 0]
    set bad 0
    set i 0
    foreach x1 [dict get $e index_1] {
        set j 0
        foreach x2 [dict get $e index_2] {
            if {[impulse::compare::interp [dict get $e index_1] [dict get $e index_2] [dict get $e values] $x1 $x2] != [lindex [dict get $e values] $i $j]} { incr bad }
            incr j
        }
        incr i
    }
    # 8 slews: the kit's 7 plus impulse::char::EXTRA_SLEWS; 9 loads: the kit's 7 plus EXTRA_LOADS.
    list [llength [dict get $e index_1]] [llength [dict get $e index_2]] $bad
} -result {8 9 0}

test compare-1.2 {bilinear value inside a cell, and linear extrapolation outside the grid} -body {
    set rows {{1 2} {3 4}}
    list [impulse::compare::interp {0 1} {0 1} $rows 0.5 0.25] \
         [impulse::compare::interp {0 1 2} {0 10} {{0 0} {10 20} {30 40}} 1.5 5] \
         [impulse::compare::interp {0 1} {0 1} $rows 2 0]
} -match numbers -result {2.25 25 5}

test compare-1.3 {off-grid points are seeded, reproducible and strictly between grid values} -body {
    set a [impulse::compare::offgrid_points "inv arc0 rise" 7 {1 2 4} {10 20 40} 20]
    set b [impulse::compare::offgrid_points "inv arc0 rise" 7 {1 2 4} {10 20 40} 20]
    set c [impulse::compare::offgrid_points "inv arc0 rise" 8 {1 2 4} {10 20 40} 20]
    set on 0
    foreach p $a {
        lassign $p s l
        if {$s <= 1 || $s >= 4 || $s == 2 || $l <= 10 || $l >= 40 || $l == 20} { incr on }
    }
    list [expr {$a eq $b}] [expr {$a eq $c}] $on [llength $a]
} -result {1 0 0 20}

test compare-2.1 {the kit's inv_1 is sliced out by text and gives the four delay tables and a pin capacitance} -body {
    lsort [lmap e $inv_kit { if {[dict get $e family] in {delay transition capacitance}} { dict get $e table } else continue }]
} -result {capacitance cell_fall cell_rise fall_capacitance fall_transition rise_capacitance rise_transition}

test compare-2.2 {matching: exact key first, then a unique left-over by pin/related/table with a note} -body {
    set ours [list [entry cell_rise] [entry cell_fall timing_type preset] [entry cell_rise related B]]
    set kit [list [entry cell_rise] [entry cell_fall timing_type clear timing_sense positive_unate] [entry rise_transition]]
    set m [impulse::compare::match $ours $kit]
    list [llength [dict get $m pairs]] [lindex [dict get $m pairs] 1 2] \
        [lmap e [dict get $m ours_unmatched] { dict get $e related }] \
        [lmap e [dict get $m kit_unmatched] { dict get $e table }]
} -result {2 {timing_type: ours 'preset', kit 'clear'; timing_sense: ours 'negative_unate', kit 'positive_unate'} B rise_transition}

test compare-2.3 {matching: two kit candidates left (two whens) is not guessed} -body {
    set m [impulse::compare::match [list [entry cell_rise when X]] [list [entry cell_rise when A] [entry cell_rise when !A]]]
    list [llength [dict get $m pairs]] [dict get [lindex [dict get $m ours_unmatched] 0] why]
} -result {0 {2 kit candidates}}

test compare-2.4 {a kit table without timing_type is combinational; every inv_1 table of ours is matched exactly, but for A's input-pin power where we have it (the charge beyond its timing capacitance, issue 22), which the kit's inv_1 has not} -body {
    set m [impulse::compare::match $inv_ours $inv_kit]
    set un [lsort [lmap u [dict get $m ours_unmatched] { list [dict get $u pin] [dict get $u related] [dict get $u table] }]]
    list [expr {[llength [dict get $m pairs]] + [llength $un] == [llength $inv_ours]}] [expr {$un in {{} {{A {} fall_power} {A {} rise_power}}}}] \
        [lsort -unique [lmap p [dict get $m pairs] { lindex $p 2 }]]
} -result {1 1 {{}}}

test compare-3.1 {near-zero rule: absolute error under the family's threshold, relative above} -body {
    lmap {m e} [concat [impulse::compare::err delay 5e-12 4e-12] [impulse::compare::err delay 6.6e-12 6e-12] \
         [impulse::compare::err constraint 1e-12 -2e-12] [impulse::compare::err capacitance 1.1e-15 1e-15]] {
        list $m [format %.4g $e]
    }
} -result {{abs 1e-12} {rel 0.1} {abs 3e-12} {rel 0.1}}

test compare-4.1 {the vs-kit bar passes inv_1 as written and fails it with its delays scaled by 1.5} -body {
    # Scale only cell_rise/cell_fall: rewrite the copy's delay tables by 1.5.
    set text [impulse::util::read_file [file join $::impulse::root liberty tt sg13g2_inv_1.lib]]
    set out {}
    set in 0
    foreach line [split $text \n] {
        if {[regexp {^\s*(cell_rise|cell_fall) \(} $line]} { set in 1 } elseif {[regexp {^\s*(rise|fall)_transition \(} $line]} { set in 0 }
        if {$in && [regexp {^(\s*(?:values \()?")([^"]*)(".*)$} $line -> pre nums post]} {
            set line "$pre[join [lmap x [split $nums ,] { format %.6g [expr {[string trim $x] * 1.5}] }] {, }]$post"
        }
        lappend out $line
    }
    impulse::util::write_atomic [file join $tmp sg13g2_inv_1.lib] [join $out \n]
    set good [lindex [impulse::compare::kit_records tt sg13g2_inv_1] 0]
    set bad [lindex [impulse::compare::kit_records tt sg13g2_inv_1 $tmp] 0]
    set gm [lsearch -all -inline -glob [impulse::compare::bars $good] {vs kit:*}]
    set bm [lsearch -all -inline -glob [impulse::compare::bars $bad] {vs kit:*}]
    list [llength $gm] [lsort [lmap m $bm { lindex [regexp -inline {(cell_\w+) median} $m] 1 }]]
} -result {0 {cell_fall cell_rise}}

test compare-4.2 {the vs-direct bar fires on a point 6% off and passes one 4% off; near-zero points by 0.25 ps} -body {
    set r [dict create source direct arc a table cell_rise family delay x1 1e-10 x2 1e-14 ours 1 ref 1 mode rel err 0.04]
    set ok [llength [impulse::compare::bars [list $r]]]
    dict set r err -0.06
    set bad [llength [impulse::compare::bars [list $r]]]
    dict set r mode abs; dict set r err 0.2e-12
    set nz_ok [llength [impulse::compare::bars [list $r]]]
    dict set r err 0.3e-12
    list $ok $bad $nz_ok [llength [impulse::compare::bars [list $r]]]
} -result {0 1 0 1}

test compare-5.1 {a direct run on inv_1 gives back its own table within 5% (a grid point and an off-grid point)} -constraints ngspice -body {
    set d [dict merge [impulse::cell::get sg13g2_inv_1] {name sg13g2_inv_1}]
    lassign [impulse::kit::template_index tt TIMING_DELAY_7x7ds1] slews loads
    set pts [list [list [lindex $slews 3] [lindex $loads 3]] {4.5e-10 9e-14}]
    set jobs [lmap dir {rise fall} { dict merge [impulse::char::arc_job $d tt 0 $dir $pts .test] [list arc [lindex [dict get $d arcs] 0]] }]
    set res [impulse::engine::run_jobs $jobs -j 2]
    set recs [impulse::compare::direct_records tt sg13g2_inv_1 $jobs $res]
    list [llength $recs] [llength [impulse::compare::bars $recs]] \
        [expr {[tcl::mathfunc::max 0 {*}[lmap r $recs { expr {abs([dict get $r err])} }]] <= 0.05}]
} -result {8 0 1}

file delete -force $::env(IMPULSE_WORK)
if {$cmp_saved_work eq ""} { unset ::env(IMPULSE_WORK) } else { set ::env(IMPULSE_WORK) $cmp_saved_work }
cleanupTests
