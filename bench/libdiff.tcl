# Liberty folder diff (not a test): every table of every cell in folder A against the same
# table in folder B, point by point on the index points both carry, and prints the worst
# differences: per family (delay, transition, power, capacitance, leakage: relative;
# constraint: absolute ps) and the N worst tables. Issue 18's bar: 0.3% and 1 ps.
#
#   tclsh bench/libdiff.tcl ?-corner tt? ?-n 15? DIR_A DIR_B ?CELL ...?
#
# Relative differences are |b - a| / |a|; for a value under FLOOR of its family's unit scale
# (an energy near zero), the difference is also printed absolutely. A table whose axes differ
# (a constraint table refined differently) is compared on the common points and listed.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

set corner tt; set nworst 15
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv k v]
    switch -- $k { -corner { set corner $v } -n { set nworst $v } default { puts stderr "unknown option $k"; exit 2 } }
}
if {[llength $argv] < 2} { puts stderr "usage: tclsh bench/libdiff.tcl ?-corner C? ?-n N? DIR_A DIR_B ?CELL ...?"; exit 2 }
set argv [lassign $argv dira dirb]
set cells [expr {[llength $argv] ? $argv : [lmap f [lsort [glob -directory $dira *.lib]] { file rootname [file tail $f] }]}]
# Near-zero floors (SI): energies under 1 fJ are compared absolutely as well.
set FLOOR {power 1e-15 delay 1e-12 transition 1e-12 capacitance 1e-17 leakage 1e-12 constraint 0}

set worst {}; set rows {}; set axisdiff {}; set missing {}
foreach cell $cells {
    set pb [file join $dirb $cell.lib]
    if {![file exists $pb]} { lappend missing "$cell (no $pb)"; continue }
    set ea [impulse::compare::tables [impulse::compare::our_cell $corner $cell $dira] $corner]
    set eb [impulse::compare::tables [impulse::compare::our_cell $corner $cell $dirb] $corner]
    set byk {}
    foreach e $eb { dict set byk [impulse::compare::key $e] $e }
    foreach e $ea {
        set k [impulse::compare::key $e]
        set name "[impulse::compare::arcname $e] [dict get $e table]"
        if {![dict exists $byk $k]} { lappend missing "$name (not in B)"; continue }
        set f [dict get $byk $k]
        set fam [dict get $e family]
        set i1a [dict get $e index_1]; set i2a [dict get $e index_2]
        set i1b [dict get $f index_1]; set i2b [dict get $f index_2]
        if {$i1a ne $i1b || $i2a ne $i2b} { lappend axisdiff $name }
        set tw 0.0; set twa 0.0; set where {}
        set r 0
        foreach x1 [expr {[llength $i1a] ? $i1a : {0}}] row [dict get $e values] {
            set ib [expr {[llength $i1a] ? [impulse::compare::lsearch_same $i1b $x1] : 0}]
            if {$ib < 0} { incr r; continue }
            set c 0
            foreach x2 [expr {[llength $i2a] ? $i2a : [lrepeat [llength $row] 0]}] a $row {
                set jb [expr {[llength $i2a] ? [impulse::compare::lsearch_same $i2b $x2] : $c}]
                incr c
                if {$jb < 0} continue
                set b [lindex [dict get $f values] $ib $jb]
                set d [expr {abs($b - $a)}]
                if {$fam eq "constraint"} { set m [expr {$d * 1e12}] } else {
                    set m [expr {abs($a) > 0 ? 100.0 * $d / abs($a) : ($d > 0 ? Inf : 0)}]
                    if {abs($a) < [dict get $FLOOR $fam]} { set m [expr {min($m, 100.0 * $d / [dict get $FLOOR $fam])}] }
                }
                if {$m > $tw} { set tw $m; set where [list $r [expr {$c - 1}] $a $b] }
            }
            incr r
        }
        lappend rows [list $fam $tw $name $where]
        if {![dict exists $worst $fam] || $tw > [lindex [dict get $worst $fam] 0]} { dict set worst $fam [list $tw $name $where] }
    }
}
puts "A: $dira"
puts "B: $dirb"
puts "[llength $rows] tables compared over [llength $cells] cells"
puts [format "%-12s %12s  %s" family worst "where (row col: A -> B)"]
foreach fam {delay transition power capacitance leakage constraint} {
    if {![dict exists $worst $fam]} continue
    lassign [dict get $worst $fam] tw name where
    set unit [expr {$fam eq "constraint" ? "ps" : "%"}]
    set n [llength [lsearch -all -index 0 $rows $fam]]
    puts [format "%-12s %9.4f %-2s  %s (%d tables) at %s" $fam $tw $unit $name $n $where]
}
puts "\n$nworst worst tables, ranked by their share of the bar (0.3 %, constraints 1 ps):"
foreach r [lrange [lsort -real -decreasing -index 4 [lmap r $rows { lappend r [expr {[lindex $r 1] / ([lindex $r 0] eq "constraint" ? 1.0 : 0.3)}] }]] 0 $nworst-1] {
    lassign $r fam tw name where share
    puts [format "  %-11s %9.4f %-2s %5.2f of bar  %s  at %s" $fam $tw [expr {$fam eq "constraint" ? "ps" : "%"}] $share $name $where]
}
if {[llength $axisdiff]} { puts "\ntables on different axes (compared on common points): [join $axisdiff {; }]" }
if {[llength $missing]} { puts "\nmissing in B: [join $missing {; }]" }
