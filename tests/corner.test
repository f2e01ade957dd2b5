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

test corner-1.4 {a corner without a measured section is refused, naming the file and the bench} -setup {
    dict set impulse::kit::extra probe_nomodel {liberty typ_1p20V_25C}
} -body {
    impulse::kit::corner probe_nomodel
} -cleanup {
    dict unset impulse::kit::extra probe_nomodel
} -returnCodes error -match glob -result {IMPULSE-0207 corner 'probe_nomodel': no model section measured for it in */corners/sections.tcl (run tclsh bench/corners.tcl)}

cleanupTests
