# Power: the meter as an energy meter over a window, the arc-energy convention, leakage by
# state of a small cell, and the energy balance of a divide-by-two flop against OpenSTA.
# ngspice work: one leakage deck of nand2_1 (~2 s) and two divider runs (~5 s each).
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require impulse
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
testConstraint ngspice [llength [auto_execok ngspice]]
testConstraint sta [llength [auto_execok sta]]

# A synthetic window: 1 fJ over the window, meter node from 0.2 V to 0.2 + x V with leak term.
proc synth {e {qscale 1.0}} {
    set TM $::impulse::power::TM; set RC [expr {$::impulse::power::RY * $::impulse::power::CY}]
    set yi 3e-9
    set y2 [expr {0.2 + $e / $TM - $yi / $RC}]
    return [dict create w_y1 0.2 w_y2 $y2 w_yi $yi w_qi [expr {$qscale * $e / 1.2}]]
}

test power-1.1 {energy: the corrected meter reading over a window, leak term included} -body {
    lindex [impulse::power::energy [synth 1e-14] w 1.2 deck.sp] 0
} -match numbers -result 1e-14

test power-1.2 {energy: a 2% disagreement with the current integral is an error naming the deck} -body {
    impulse::power::energy [synth 1e-14 1.02] w 1.2 deck.sp
} -returnCodes error -match glob -result {IMPULSE-0602 deck.sp: window w: meter energy 1e-14 J and the supply-current integral 1.02e-14 J differ*}

test power-1.3 {arc energy: rise subtracts pin energy and C*V^2, a shared event is split} -body {
    # Two loads (1 fF idle, 11 fF), one slew; both outputs switch (n = 2), no idle output rose.
    set arc {related CLK edge_rise r edge_fall r
        supply_rise {{{10e-15 {} 2} {30e-15 {} 2}}} supply_fall {{{8e-15 Q_N 2} {9e-15 Q_N 2}}}}
    set pins {CLK {r {1e-15} f {2e-15}}}
    set a [impulse::power::arc_energy $arc {1e-15 11e-15} $pins 1.0]
    # rise: x = E - 1f - C; x0 = 8f, x1 = 18f; minus x0/2 -> 4f, 14f
    # fall: x = E - 1f - 1f (Q_N rose into its idle load): 6f, 7f; minus 3f -> 3f, 4f
    concat {*}[dict get $a rise_power] {*}[dict get $a fall_power]
} -match numbers -result {4e-15 14e-15 3e-15 4e-15}

test power-1.4 {pin classes: states within the bound merge (mean, whens ORed and minimised), beyond it stay apart} -body {
    # Base 10 fJ; a state 1% off (merges); one 20% off (its own class).
    set s [list [dict create when {A} rise {10e-15 10e-15} fall {10e-15 10e-15}] \
        [dict create when {!A&B} rise {10.1e-15 10e-15} fall {10e-15 10e-15}] \
        [dict create when {!A&!B} rise {10e-15 10e-15} fall {12e-15 12e-15}]]
    set c [impulse::power::pin_classes $s]
    list [llength $c] [dict get [lindex $c 0] when] [format %.4g [lindex [dict get [lindex $c 0] rise_power] 0]] \
        [dict get [lindex $c 1] when] [format %.4g [lindex [dict get [lindex $c 1] fall_power] 0]]
} -result {2 A|B 1.005e-14 !A&!B 1.2e-14}

test power-1.5 {pin classes: one class has no when and the state's own values (old descriptions unchanged)} -body {
    set c [impulse::power::pin_classes [list [dict create when {} rise {1e-15 2e-15} fall {3e-15 4e-15}]]]
    list [dict exists [lindex $c 0] when] [dict get [lindex $c 0] rise_power] [dict get [lindex $c 0] fall_power]
} -result {0 {1e-15 2e-15} {3e-15 4e-15}}

test power-1.6 {fault: two states 3% apart at one slew are not merged (2% bound)} -body {
    set s [list [dict create when {A} rise {10e-15 10e-15} fall {10e-15 10e-15}] \
        [dict create when {!A} rise {10e-15 10.3e-15} fall {10e-15 10e-15}]]
    llength [impulse::power::pin_classes $s]
} -result 2

test power-1.7 {through_arc: a state that switches Q and Q_N books its energy less both arcs at the idle load (an arc's when holding in the state)} -body {
    # Idle load 1 fF at 1 V: Q_N rises (its C*V^2 1 fJ goes too), Q falls. Slews 1 and 2 ns;
    # arcs RESET_B->Q fall 3/4 fJ and RESET_B->Q_N rise 5/6 fJ at the idle load (first column).
    set out [dict create index_1 {1e-9 2e-9} index_2 {1e-15 10e-15} arcs [list \
        [dict create related RESET_B pin Q fall_power {{3e-15 9e-15} {4e-15 9e-15}}] \
        [dict create related RESET_B pin Q_N when SET_B rise_power {{5e-15 9e-15} {6e-15 9e-15}}] \
        [dict create related CLK pin Q fall_power {{100e-15 0} {100e-15 0}}]]]
    set st [dict create when {SET_B&Q} arc {Q Q_N} odir {Q fall Q_N rise} passive {1e-9 2e-9} fall {20e-15 30e-15}]
    impulse::power::through_arc $out RESET_B $st 1.0
} -match numbers -result {11e-15 19e-15}

test power-1.8 {fault: through_arc refuses a state whose switching output has no arc from the pin} -body {
    set out [dict create index_1 {1e-9} index_2 {1e-15} arcs [list [dict create related RESET_B pin Q fall_power {{3e-15}}]]]
    impulse::power::through_arc $out RESET_B [dict create when {Q} arc {Q Q_N} odir {Q fall Q_N rise} passive {1e-9} fall {20e-15}] 1.0
} -returnCodes error -match glob -result {*a state switches Q_N (rise) but there is no RESET_B->Q_N rise_power arc without when*}

test power-1.9 {fault: through_arc refuses an arc whose when does not hold wherever the state's does} -body {
    set out [dict create index_1 {1e-9} index_2 {1e-15} arcs [list [dict create related RESET_B pin Q when SET_B fall_power {{3e-15}}]]]
    impulse::power::through_arc $out RESET_B [dict create when {Q&!CLK} arc {Q} odir {Q fall} passive {1e-9} fall {20e-15}] 1.0
} -returnCodes error -match glob -result {*no RESET_B->Q fall_power arc without when or with a when that holds in the state (Q&!CLK)*}

test power-1.10 {merge_leakage: two states that differ in one pin, each within 1% of their mean, become one without it} -body {
    set l [list [dict create when {A&B&Y} value 100e-12] [dict create when {A&!B&Y} value 100.5e-12] [dict create when {!A&B&Y} value 90e-12]]
    set m [impulse::power::merge_leakage $l]
    set a [lsearch -inline -index 1 $m A&Y]
    list [llength $m] [lsort [lmap s $m { dict get $s when }]] [format %.5g [dict get $a value]] [dict get $a members] [impulse::power::merge_leakage $m]
} -result {2 {!A&B&Y A&Y} 1.0025e-10 {1e-10 1.005e-10} {}}

test power-1.11 {fault: states 3% apart, or differing in two pins, are not merged} -body {
    list [impulse::power::merge_leakage [list [dict create when {A&B} value 100e-12] [dict create when {A&!B} value 103e-12]]] \
        [impulse::power::merge_leakage [list [dict create when {A&B} value 100e-12] [dict create when {!A&!B} value 100e-12]]]
} -result {{} {}}

test power-2.1 {leakage by state of nand2_1: four states, positive, settled, meter = integral} -constraints ngspice -body {
    set desc [dict merge [impulse::cell::get sg13g2_nand2_1] {name sg13g2_nand2_1}]
    set js [list [impulse::power::leak_job $desc tt [dict get [lindex [dict get $desc arcs] 0] rise] clock rise]]
    set l [impulse::power::leak_states $desc $js [impulse::engine::run_jobs $js -j 1]]
    list [lmap s [dict get $l leakage] {dict get $s when}] \
        [expr {[tcl::mathfunc::min {*}[lmap s [dict get $l leakage] {dict get $s value}]] > 1e-12}] \
        [expr {[dict get $l settle] < $::impulse::power::LEAK_SETTLE_TOL}]
} -result {{!A&!B&Y !A&B&Y A&!B&Y A&B&!Y} 1 1}

# The committed dfrbp_1 library must carry its power tables: a file without them fails these
# tests (with the reason) instead of skipping them.
set lib [file join $::impulse::root liberty tt sg13g2_dfrbp_1.lib]
proc lib_power {lib} {
    if {![file exists $lib]} { return "$lib: missing" }
    if {![string match *rise_power* [impulse::util::read_file $lib]]} { return "$lib: no internal power (rise_power) tables" }
    return ok
}

test power-3.0 {the committed dfrbp_1 library carries internal power tables} -body {
    lib_power $lib
} -result ok

test power-3.1 {energy balance: dfrbp_1 divide-by-two, OpenSTA report_power within 5% of the meter} -constraints {ngspice sta} -body {
    if {[lib_power $lib] ne "ok"} { return [lib_power $lib] }
    set b [impulse::power::divider_balance $lib]
    set e [dict get $b relerr]
    if {abs($e) > 0.05} { return "off by [format %+.2f%% [expr {100*$e}]]: [dict get $b sta] vs [dict get $b spice]" }
    return ok
} -result ok

test power-3.2 {fault: a library without the clock pin's internal power is caught by the balance} -constraints {ngspice sta} -body {
    if {[lib_power $lib] ne "ok"} { return [lib_power $lib] }
    # Plant the fault: drop every internal_power group of pin CLK from a copy of the library.
    set top [impulse::liberty::parse [impulse::util::read_file $lib] $lib]
    set strip {apply {{self n} {
        lassign $n type name args kids
        if {$type ne "g"} { return $n }
        if {$name eq "pin" && [impulse::liberty::unq [lindex $args 0]] eq "CLK"} {
            set kids [lmap k $kids { expr {[lindex $k 1] eq "internal_power" ? [continue] : $k} }]
        }
        return [list g $name $args [lmap k $kids { {*}$self $self $k }]]
    }}}
    set bad [file join [impulse::util::workdir tests] dfrbp_1_noclkpower.lib]
    impulse::util::write_atomic $bad [impulse::liberty::render [{*}$strip $strip [lindex $top 0]]]
    set e [dict get [impulse::power::divider_balance $bad] relerr]
    expr {$e < -0.05 ? 1 : "balance off by only [format %+.2f%% [expr {100*$e}]] without CLK's internal power"}
} -result 1

cleanupTests
