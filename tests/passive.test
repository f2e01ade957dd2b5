# Cells whose pins are not gates (lib/impulse/passive.tcl): the antenna diode sg13g2_antennanp
# and the bus keeper sg13g2_sighold. Schema (inouts, leakage_method, capacitance method), the
# diode models in decks and the cache key, the op leakage and quasi-static capacitance against
# physical bounds and against the transient method, the writer's output read by OpenSTA, and
# the keeper's Verilog model in Icarus.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require impulse
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set pas_saved_work [expr {[info exists ::env(IMPULSE_WORK)] ? $::env(IMPULSE_WORK) : ""}]
set ::env(IMPULSE_WORK) [file join $::impulse::root work test-passive-[pid]]
set pas_tmp [file join $::env(IMPULSE_WORK) out]
file mkdir $pas_tmp
impulse::kit::corner tt

proc pas_desc {cell} { dict merge [impulse::cell::get $cell] [list name $cell] }
# pas_run JOB -- the results of one job run through the engine.
proc pas_run {job} { dict get [impulse::engine::run_jobs [list $job] -j 2] [dict get $job id] }
# pas_leak CELL -- when -> leakage (W) from the op leakage job.
proc pas_leak {cell} {
    set d [pas_desc $cell]
    set job [impulse::passive::leak_job $d tt]
    set out {}
    foreach l [dict get [impulse::passive::leak_states $d $job [pas_run $job]] leakage] { dict set out [dict get $l when] [dict get $l value] }
    return $out
}
# pas_diode_is DEVICE -- sum over the diode subcircuit's three models of (is + isr) x area,
# read from the kit's diodes.lib: what a reverse-biased junction of it can carry, breakdown aside.
proc pas_diode_is {sub w l} {
    set text [impulse::util::read_file [file join [impulse::kit::models_dir] diodes.lib]]
    set area [expr {$w * $l / 1e-12}]; set per [expr {($w + $l) / 0.5e-6}]; set corners 4
    set models [dict get {dpantenna {dparea dpperim dpcorner} dantenna {darea dperim dcorner}} $sub]
    set s 0.0
    foreach m $models a [list $area $per $corners] {
        regexp -nocase -line "^\\.MODEL $m D \\((.*)\\)" $text -> p
        regsub -all {\s*=\s*} $p = p
        foreach k {is isr} {
            if {[regexp -nocase "(^|\\s)$k=(\\S+)" $p -> - v]} { set s [expr {$s + $v * $a}] }
        }
    }
    return $s
}

# ---------------------------------------------------------------- schema

test passive-1.1 {sighold: SH is an inout with driver_type bus_hold, measured by op leakage} -body {
    set d [impulse::cell::get sg13g2_sighold]
    list [dict get $d inouts] [dict get $d leakage_method] [dict keys [dict get $d inputs]] [dict keys [dict get $d outputs]]
} -result {{SH {driver_type bus_hold}} op {} {}}

test passive-1.2 {an inout pin without a capacitance state is refused} -body {
    set d [impulse::cell::get sg13g2_sighold]
    impulse::cell::define test_keeper [dict replace $d capacitance {}]
} -returnCodes error -result {IMPULSE-0303 cell test_keeper: no capacitance state for inout SH}

test passive-1.3 {a pin named both input and inout is refused} -body {
    set d [impulse::cell::get sg13g2_sighold]
    impulse::cell::define test_keeper [dict replace $d inputs {SH {}}]
} -returnCodes error -result {IMPULSE-0301 cell test_keeper: pin SH of test_keeper is named twice among inputs, outputs and inouts}

test passive-1.4 {an unknown leakage method is refused} -body {
    set d [impulse::cell::get sg13g2_sighold]
    impulse::cell::define test_keeper [dict replace $d leakage_method dc]
} -returnCodes error -result {IMPULSE-0301 cell test_keeper: leakage_method must be meter or op, got 'dc'}

test passive-1.5 {an unknown capacitance method is refused} -body {
    set d [impulse::cell::get sg13g2_antennanp]
    impulse::cell::define test_diode [dict replace $d capacitance {A {init {} method ac}}]
} -returnCodes error -result {IMPULSE-0303 cell test_diode: capacitance method of A must be transient or quasistatic, got 'ac'}

# ---------------------------------------------------------------- diode models in decks

test passive-2.1 {antennanp's decks load the diode section and carry the hash of its files; inv_1's do not} -body {
    set files {}
    set in 0
    foreach line [split [impulse::util::read_file [file join [impulse::kit::models_dir] cornerDIO.lib]] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)} $line -> n]} { set in [expr {$n eq "dio_tt"}]; continue }
        if {[regexp -nocase {^\s*\.endl} $line]} { set in 0 }
        if {$in && [regexp -nocase {^\s*\.include\s+"?([^"\s]+)} $line -> f]} { lappend files [file join [impulse::kit::models_dir] $f] }
    }
    set want [::sha2::sha256 -hex [exec sha256sum [file join [impulse::kit::models_dir] cornerDIO.lib] {*}$files]]
    set a [dict get [impulse::passive::leak_job [pas_desc sg13g2_antennanp] tt] deck]
    set t [dict get [impulse::char::cap_job [pas_desc sg13g2_antennanp] tt A] deck]
    set i [dict get [impulse::char::cap_job [pas_desc sg13g2_inv_1] tt A] deck]
    list [regexp -line {^\.lib cornerDIO\.lib dio_tt$} $a] [regexp -line "^\\* diode models sha256 $want\$" $a] \
        [regexp -line "^\\* diode models sha256 $want\$" $t] [regexp {cornerDIO|diode models} $i]
} -result {1 1 1 0}

test passive-2.2 {a MOS section without a diode section beside it is a one-line error} -body {
    impulse::kit::dio_section mos_nosuch
} -returnCodes error -match glob -result {*cornerDIO.lib: no section dio_nosuch (beside mos_nosuch)}

# ---------------------------------------------------------------- leakage

test passive-3.1 {antennanp at A=0: leakage within 10x the p-diode's saturation currents x VDD (no gmin artefact)} -body {
    set bound [expr {10 * 1.2 * [pas_diode_is dpantenna 1.05e-6 1.34e-6]}]
    set l [pas_leak sg13g2_antennanp]
    list [expr {[dict get $l !A] < $bound}] [expr {[dict get $l !A] >= 0}] [expr {[dict get $l A] > 100 * $bound}]
} -result {1 1 1}

test passive-3.2 {fault: ngspice's default gmin (1e-12 S per junction) lifts A=0 far over that bound} -body {
    set bound [expr {10 * 1.2 * [pas_diode_is dpantenna 1.05e-6 1.34e-6]}]
    set keep $impulse::passive::GMIN
    set impulse::passive::GMIN 1e-12
    try { set l [pas_leak sg13g2_antennanp] } finally { set impulse::passive::GMIN $keep }
    expr {[dict get $l !A] > 1000 * $bound}
} -result 1

test passive-3.3 {sighold: each state leaks through other devices (SH and !SH differ by more than 10%)} -body {
    set l [pas_leak sg13g2_sighold]
    list [lsort [dict keys $l]] [expr {[dict get $l SH] > 0 && [dict get $l !SH] > 0}] \
        [expr {abs([dict get $l SH] - [dict get $l !SH]) > 0.1 * min([dict get $l SH], [dict get $l !SH])}]
} -result {{!SH SH} 1 1}

# ---------------------------------------------------------------- capacitance

# The p-diode alone (a netlist under work/ with antennanp's n-diode taken out) runs in a
# transient: there the quasi-static charge must equal the transient's.
proc pas_p_only {} {
    set text [impulse::util::read_file [impulse::kit::stdcell_spice]]
    regsub {(\.subckt sg13g2_antennanp A VDD VSS\n)XD1 [^\n]*\n} $text {\1} text
    set path [file join $::pas_tmp p_only.spice]
    impulse::util::write_atomic $path $text
    return $path
}
proc pas_caps {method {fault {}}} {
    set impulse::kit::netlist_override [pas_p_only]
    try {
        set d [pas_desc sg13g2_antennanp]
        set job [expr {$method eq "transient" ? [impulse::char::cap_job $d tt A] : [impulse::passive::cap_job $d tt A]}]
        set r [pas_run $job]
        # The fault: every bias point read as the first (the capacitance at 0 V only).
        if {$fault eq "zero_bias"} { set r [dict map {k v} $r { dict get $r c0 }] }
        return [expr {$method eq "transient" ? [impulse::char::pin_caps $job $r] : [impulse::passive::pin_caps $job $r]}]
    } finally { set impulse::kit::netlist_override {} }
}

test passive-4.1 {p-diode alone: quasi-static capacitance within 0.5% of the transient charge, both edges} -body {
    set t [pas_caps transient]
    set q [dict get [pas_caps quasistatic] rise_capacitance]
    list [expr {abs([dict get $t rise_capacitance] - $q) / $q < 0.005}] [expr {abs([dict get $t fall_capacitance] - $q) / $q < 0.005}]
} -result {1 1}

test passive-4.2 {fault: the capacitance at 0 V alone (no integration over the swing) misses the transient by more than 0.5%} -body {
    set t [pas_caps transient]
    set q [dict get [pas_caps quasistatic zero_bias] rise_capacitance]
    expr {abs([dict get $t rise_capacitance] - $q) / $q > 0.005}
} -result 1

test passive-4.3 {antennanp: the quasi-static capacitance lies between the smallest and largest C(V) of its sweep} -body {
    set d [pas_desc sg13g2_antennanp]
    set job [impulse::passive::cap_job $d tt A]
    set r [pas_run $job]
    set cs [dict values [dict filter $r key c*]]
    set c [dict get [impulse::passive::pin_caps $job $r] rise_capacitance]
    list [llength $cs] [expr {$c > [tcl::mathfunc::min {*}$cs] && $c < [tcl::mathfunc::max {*}$cs]}]
} -result {25 1}

test passive-4.4 {antennanp's pin power: VDD gives back the p-diode's charge as A rises (-VDD^2 x its capacitance alone, within 1%) and gives it on the fall} -body {
    set cp [dict get [pas_caps quasistatic] rise_capacitance]
    set d [pas_desc sg13g2_antennanp]
    set job [impulse::passive::cap_job $d tt A]
    set ip [lindex [dict get [impulse::passive::pin_caps $job [pas_run $job]] internal_power] 0]
    set want [expr {-1.2 * 1.2 * $cp}]
    list [llength [lsort -unique [dict get $ip rise_power]]] [expr {abs([lindex [dict get $ip rise_power] 0] - $want) / abs($want) < 0.01}] \
        [expr {[lindex [dict get $ip fall_power] 0] == -[lindex [dict get $ip rise_power] 0]}]
} -result {1 1 1}

# ---------------------------------------------------------------- writer and OpenSTA

proc pas_write {cell} {
    set m [dict get [impulse::char::characterise [list $cell] tt -j 2] $cell]
    set path [impulse::liberty::write_cell $cell [dict get [impulse::kit::corner tt] liberty] $m [file join $::pas_tmp $cell.lib]]
    return $path
}
proc pas_pin {path cell pin} {
    set nodes [impulse::liberty::parse [impulse::util::read_file $path] $path]
    set c [lindex [impulse::liberty::find [lindex [impulse::liberty::find $nodes g library] 0 3] g cell $cell] 0]
    return [list [lindex $c 3] [lindex [impulse::liberty::find [lindex $c 3] g pin $pin] 0 3]]
}

test passive-5.1 {sighold written: SH inout, bus_hold, capacitances, leakage by state; OpenSTA reads it with no warning} -body {
    set path [pas_write sg13g2_sighold]
    lassign [pas_pin $path sg13g2_sighold SH] cell pin
    set whens [lmap g [impulse::liberty::find $cell g leakage_power] { impulse::liberty::unq [impulse::liberty::value [lindex $g 3] when] }]
    list [impulse::liberty::value $pin direction] [impulse::liberty::value $pin driver_type] \
        [expr {[impulse::liberty::value $pin rise_capacitance] > 0 && [impulse::liberty::value $pin fall_capacitance] > 0}] \
        [lsort $whens] [impulse::liberty::sta_check [list $path]]
} -result {inout bus_hold 1 {!SH SH} 1}

test passive-5.4 {sighold's pin power: VDD gives more on SH's fall (the weak p-device fights the driver, net1 charges) than on its rise (the weak n-device's fight current is the driver's), at every slew} -body {
    lassign [pas_pin [pas_write sg13g2_sighold] sg13g2_sighold SH] cell pin
    set ip [lindex [impulse::liberty::find $pin g internal_power] 0 3]
    set r [impulse::liberty::numbers [lindex [impulse::liberty::find [lindex [impulse::liberty::find $ip g rise_power] 0 3] c values] 0 2 0]]
    set f [impulse::liberty::numbers [lindex [impulse::liberty::find [lindex [impulse::liberty::find $ip g fall_power] 0 3] c values] 0 2 0]]
    set more 1
    foreach a $r b $f { if {!($b > $a && $a > 0)} { set more 0 } }
    list [llength $r] [llength $f] $more
} -result {7 7 1}

test passive-5.2 {antennanp written: antenna_diode_type power_and_ground, A's diode rails; OpenSTA reads it with no warning} -body {
    set path [pas_write sg13g2_antennanp]
    lassign [pas_pin $path sg13g2_antennanp A] cell pin
    list [impulse::liberty::value $cell antenna_diode_type] [impulse::liberty::value $pin direction] \
        [impulse::liberty::value $pin antenna_diode_related_power_pins] [impulse::liberty::value $pin antenna_diode_related_ground_pins] \
        [impulse::liberty::sta_check [list $path]]
} -result {power_and_ground input VDD VSS 1}

test passive-5.3 {the committed files read clean in OpenSTA, alone and merged with a gate} -body {
    set files [lmap c {sg13g2_antennanp sg13g2_sighold} { file join $::impulse::root liberty tt $c.lib }]
    set merged [impulse::liberty::merge [dict get [impulse::kit::corner tt] liberty] [concat $files [list [file join $::impulse::root liberty tt sg13g2_inv_1.lib]]] [file join $::pas_tmp merged.lib]]
    list [impulse::liberty::sta_check $files] [impulse::liberty::sta_check [list $merged]]
} -result {2 1}

test passive-5.5 {Yosys reads the committed files with no warning, and with them in a merged library maps the check design onto the logic cells} -body {
    set files [lmap c {sg13g2_antennanp sg13g2_sighold} { file join $::impulse::root liberty tt $c.lib }]
    set log [exec yosys -p "read_liberty -lib [join $files { }]" 2>@1]
    set warn [regexp -all -nocase -line {^.*(warning|error).*$} $log]
    set merged [impulse::liberty::merge [dict get [impulse::kit::corner tt] liberty] [concat $files \
        [lmap c {sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_buf_1} { file join $::impulse::root liberty tt $c.lib }]] [file join $::pas_tmp merged_map.lib]]
    list $warn [lsort -stride 2 [impulse::liberty::yosys_map $merged]]
} -result {0 {sg13g2_dfrbp_1 1 sg13g2_dlhq_1 1 sg13g2_inv_1 1}}

# ---------------------------------------------------------------- Verilog

test passive-6.1 {sighold's model holds SH after every release (Icarus), as bus_hold says} -body {
    set v [file join $::pas_tmp sg13g2_sighold.v]
    impulse::util::write_atomic $v [impulse::verilog::model sg13g2_sighold]
    dict get [impulse::verilog::check_cell sg13g2_sighold -model $v] kind
} -result keeper

test passive-6.2 {fault: a keeper that never drives (the kit's default model body) fails the check} -body {
    set v [file join $::pas_tmp sg13g2_sighold_inactive.v]
    impulse::util::write_atomic $v [string map {"buf (pull1, pull0) (SH, SH);" "buf (n1, SH);\n  bufif1 (SH, n1, 1'b0);"} [impulse::verilog::model sg13g2_sighold]]
    impulse::verilog::check_cell sg13g2_sighold -model $v
} -returnCodes error -match glob -result {*sg13g2_sighold_inactive.v: the bus keeper model does not hold its pin (KEEPER FAIL SH held 0: got z, want 0*}

file delete -force $::env(IMPULSE_WORK)
if {$pas_saved_work eq ""} { unset ::env(IMPULSE_WORK) } else { set ::env(IMPULSE_WORK) $pas_saved_work }
cleanupTests
