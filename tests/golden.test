# The Liberty writer against its golden files: a fixed synthetic result set per cell
# (tests/cases/liberty/synthetic.tcl, the cells in tests/cases/golden/cells.tcl) written afresh
# and compared byte for byte with tests/cases/golden/<name>.lib, which tests/cases/golden/write.tcl
# wrote. A difference is reported as its first differing line. No simulation (about 2 s).
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require impulse
source [file join $here cases liberty synthetic.tcl]
source [file join $here cases golden cells.tcl]

set gold_dir [file join $here cases golden]
set gold_tmp [impulse::util::workdir [list tests golden-[pid]]]

# first_diff A B -- "same" when the texts are equal, else "line N: 'golden' / 'written'".
proc first_diff {a b} {
    if {$a eq $b} { return same }
    set la [split $a \n]; set lb [split $b \n]
    for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} { return "line [expr {$i + 1}]: '[lindex $la $i]' / '[lindex $lb $i]'" }
    }
}

# written NAME CELL EXTRA ?RESULTS? -- the writer's text for the golden NAME, written afresh
# (from RESULTS when given).
proc written {name cell extra {results {}}} {
    if {$results eq ""} { set results [synthetic_results $cell $extra] }
    impulse::util::read_file [impulse::liberty::write_cell $cell typ_1p20V_25C $results [file join $::gold_tmp $name.lib]]
}

foreach {name cell extra} $golden_cells {
    test golden-$name "the writer on $cell's synthetic results equals tests/cases/golden/$name.lib" -body {
        first_diff [impulse::util::read_file [file join $gold_dir $name.lib]] [written $name $cell $extra]
    } -result same
}

test golden-fault-1.1 {fault planted in the results: inv_1 cell_rise at slew 4, load 5 by +0.5 ps shows as the line of that row} -body {
    set r [synthetic_results sg13g2_inv_1]
    set arc [lindex [dict get $r arcs] 0]
    set m [dict get $arc cell_rise]
    lset m 3 4 [expr {[lindex $m 3 4] + 0.5e-12}]
    dict set arc cell_rise $m
    dict set r arcs [lreplace [dict get $r arcs] 0 0 $arc]
    first_diff [impulse::util::read_file [file join $gold_dir sg13g2_inv_1.lib]] [written fault sg13g2_inv_1 0 $r]
} -result {line 69: '            "0.12282, 0.21242, 0.27482, 0.37802, 0.55082, 0.83882, 1.3188", \' / '            "0.12282, 0.21242, 0.27482, 0.37802, 0.55132, 0.83882, 1.3188", \'}

test golden-fault-1.2 {fault planted in the writer: numbers written with 4 significant digits instead of 6 are caught} -setup {
    rename ::impulse::liberty::fmt ::impulse::liberty::fmt_kept
    proc ::impulse::liberty::fmt {x {digits 6}} { ::impulse::liberty::fmt_kept $x 4 }
} -body {
    string match "line *" [first_diff [impulse::util::read_file [file join $gold_dir sg13g2_inv_1.lib]] [written fault sg13g2_inv_1 0]]
} -cleanup {
    rename ::impulse::liberty::fmt {}
    rename ::impulse::liberty::fmt_kept ::impulse::liberty::fmt
} -result 1

file delete -force $gold_tmp
cleanupTests
