# The path bench's reading and set-up (lib/impulse/paths.tcl, bench/paths.tcl): OpenSTA's report
# read into stages, the sensitising vectors and the fanout copies' levels. The report is the
# bench's own OpenSTA output on gcd (tests/cases/paths/gcd_sta.txt, scripts/paths_sta.tcl).
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require impulse

set rep [impulse::paths::parse_report [impulse::util::read_file [file join $here cases paths gcd_sta.txt]]]

test paths-1.1 {the report reads as 5 setup and 3 hold paths with their endpoints and arrivals} -body {
    list [llength [dict get $rep setup]] [llength [dict get $rep hold]] \
        [lmap p [dict get $rep setup] { dict get $p end }] [lmap p [dict get $rep hold] { dict get $p arrival }]
} -result {5 3 {_430_ _431_ _432_ _433_ _434_} {0.229342 0.277851 0.278582}}

test paths-1.2 {the worst setup path as stages: the launching flop, 18 gates, edges alternating, loads and times from the report} -body {
    lassign [impulse::paths::stages [lindex [dict get $rep setup] 0]] st end
    set s17 [lindex $st 17]
    list [llength $st] [dict get [lindex $st 0] cell] [dict get [lindex $st 0] in] [join [lmap s $st { dict get $s eout }] {}] \
        [dict get $s17 inst] [dict get $s17 load] [dict get $s17 slew_out] [dict get $end pin] [dict get $end time]
} -result {19 sg13g2_dfrbpq_1 CLK rrfrfrfrfrfrfrfrfrf _315_ 0.098080 0.806432 D 3.021941}

test paths-1.3 {a report whose pins do not pair into stages is refused, naming the path} -body {
    set p [lindex [dict get $rep hold] 0]
    dict set p points [lrange [dict get $p points] 1 end]
    impulse::paths::stages $p
} -returnCodes error -match glob -result {IMPULSE-1417 paths: report of _447_ -> _447_ does not pair pins at *}

test paths-2.1 {sensitising vectors: nor3_1 C rising to Y falling needs A and B low; mux2_1 S has one vector per sense} -body {
    list [lmap v [impulse::paths::vectors [impulse::paths::desc sg13g2_nor3_1] C Y r f] { dict get $v init }] \
        [llength [impulse::paths::vectors [impulse::paths::desc sg13g2_mux2_1] S X f r]] \
        [llength [impulse::paths::vectors [impulse::paths::desc sg13g2_mux2_1] S X f f]]
} -result {{{A 0 B 0 C 0}} 1 1}

test paths-2.2 {an arc the cell does not have is an error} -body {
    impulse::paths::vectors [impulse::paths::desc sg13g2_nand2_1] A Y r r
} -returnCodes error -result {IMPULSE-1418 paths: sg13g2_nand2_1 has no arc A -> Y with input r and output r}

test paths-3.1 {fanout copies: sensitising (switch) or holding (held) levels; a flop's D at its capacitance state in both} -body {
    set out {}
    foreach {c p} {sg13g2_nand2_1 A sg13g2_mux2_1 S sg13g2_dfrbpq_1 D} {
        lappend out [impulse::paths::levels [impulse::paths::desc $c] $p switch] [impulse::paths::levels [impulse::paths::desc $c] $p held]
    }
    set out
} -result {{B 1} {B 0} {A0 0 A1 1} {A0 0 A1 0} {CLK 0 RESET_B 1} {CLK 0 RESET_B 1}}

cleanupTests
