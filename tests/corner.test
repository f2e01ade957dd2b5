# corner.test -- corners read from the kit's Liberty files, model sections from the measured
# corners/sections.tcl (bench/corners.tcl).
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require impulse

test corner-1.1 {one corner per shipped Liberty file: tt/ss/ff for the 1.2 V family, suffixed for the 1.5 V family} -body {
    lsort [dict keys [impulse::kit::corner_map]]
} -result {ff ff_1p65V ss ss_1p35V tt tt_1p50V}

test corner-1.2 {voltage and temperature come from the Liberty header, the section from the measurement} -body {
    lmap c {tt ss ff tt_1p50V ss_1p35V ff_1p65V} {
        set d [impulse::kit::corner $c]
        list [dict get $d model] [dict get $d voltage] [dict get $d temperature]
    }
} -result {{mos_tt 1.2 25} {mos_ss 1.08 125} {mos_ff 1.32 -40} {mos_tt 1.5 25} {mos_ss 1.35 125} {mos_ff 1.65 -40}}

test corner-1.3 {an unknown corner is a one-line error naming the known ones} -body {
    impulse::kit::corner xx
} -returnCodes error -result {IMPULSE-0206 unknown corner 'xx' (known: ff, ff_1p65V, ss, ss_1p35V, tt, tt_1p50V)}

test corner-1.5 {CORNER=all runs the base family (tt, ss, ff) first, then the 1.5 V family} -body {
    impulse::kit::corner_names
} -result {tt ss ff ff_1p65V ss_1p35V tt_1p50V}

test corner-1.4 {a corner without a measured section is refused, naming the file and the bench} -setup {
    dict set impulse::kit::extra probe_nomodel {liberty typ_1p20V_25C}
} -body {
    impulse::kit::corner probe_nomodel
} -cleanup {
    dict unset impulse::kit::extra probe_nomodel
} -returnCodes error -match glob -result {IMPULSE-0207 corner 'probe_nomodel': no model section measured for it in */corners/sections.tcl (run tclsh bench/corners.tcl)}

# Time windows scale with the corner's measured slowness (impulse::char::window_scale).
proc slowness_of {corner} {
    foreach line [split [impulse::util::read_file [file join $::impulse::root corners sections.tcl]] \n] {
        if {[lindex $line 0] eq $corner} { return [lindex $line 2] }
    }
    error "no line for $corner"
}

test corner-2.1 {the window scale is 1 at tt, the stored slowness at ss (above 1), and never below 1 (ff)} -body {
    list [impulse::char::window_scale tt] \
        [expr {[impulse::char::window_scale ss] == [slowness_of ss] && [slowness_of ss] > 1}] \
        [expr {[slowness_of ff] < 1}] [impulse::char::window_scale ff]
} -result {1.0 1 1 1.0}

test corner-2.2 {an ss arc session: settling, pre-event spacing and the release pull stretched by the slowness} -body {
    set desc [dict merge [impulse::cell::get sg13g2_ebufn_2] {name sg13g2_ebufn_2}]
    set k [impulse::char::window_scale ss]
    set out {}
    foreach corner {tt ss} {
        # arc 2: Z<-TE_B three_state_disable; one point, 0.2 ns slew, 100 fF
        set j [impulse::char::arc_job $desc $corner 2 fall {{2e-10 1e-13}}]
        regexp -line {^tran \S+ (\S+) } [dict get $j deck] -> tstop
        regexp -line {^meas tran p0_v0 find v\(Z\) at=(\S+)} [dict get $j deck] -> te
        regexp -line {^rpull_Z Z pull_Z (\S+)} [dict get $j deck] -> r
        dict set out $corner [list [expr {$tstop - $te - [impulse::char::ramp 2e-10]}] $te $r]
    }
    lassign [dict get $out tt] wt tet rt
    lassign [dict get $out ss] ws tes rs
    list [expr {abs($ws / $wt / $k - 1) < 1e-5}] [expr {$tes > $tet}] [expr {abs(double($rs) / $rt / $k - 1) < 1e-5}] $rt
} -result {1 1 1 10000}

cleanupTests
