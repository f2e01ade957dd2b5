# Timing capacitance (issue 22, lib/impulse/captime.tcl): the delay-matched pin capacitance,
# its ranges, the charge it leaves to pin power, and a planted fault caught by value.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require impulse
source [file join $here helpers.tcl]
testConstraint ngspice [llength [auto_execok ngspice]]

set lib [file join $::impulse::root liberty tt]

# A pins dict as impulse::char::assemble leaves it: charge capacitance, timing capacitance
# (impulse::captime::values' shape) and two internal_power groups.
set pins {
    A {rise_capacitance 3.0e-15 fall_capacitance 3.1e-15
       timing {rise {nominal 2.5e-15 min 2.4e-15 max 2.6e-15 states {}} fall {nominal 2.45e-15 min 2.3e-15 max 2.7e-15 states {}}}
       internal_power {{when B rise_power {1e-15 2e-15} fall_power {5e-16 5e-16}} {when !B rise_power {3e-15 3e-15} fall_power {0 0}}}}
    B {rise_capacitance 2.0e-15 fall_capacitance 2.0e-15
       timing {rise {nominal 1.8e-15 min 1.7e-15 max 1.9e-15 states {}} fall {nominal 1.8e-15 min 1.8e-15 max 1.8e-15 states {}}}}
}

test captime-1.1 {book: timing capacitance and ranges in place, the charge beyond the larger range end in every group's rise_power} -body {
    set b [impulse::captime::book $pins 1.2 2]
    set a [dict get $b A]
    # (3.0 - 2.7) fF * 1.44 V^2 = 0.432 fJ per cycle.
    list {*}[lmap k {rise_capacitance fall_capacitance charge_capacitance booked_energy} { dict get $a $k }] \
        {*}[dict get $a rise_capacitance_range] {*}[dict get $a fall_capacitance_range] \
        {*}[concat {*}[lmap ip [dict get $a internal_power] { dict get $ip rise_power }]] \
        {*}[concat {*}[lmap ip [dict get $a internal_power] { dict get $ip fall_power }]]
} -match numbers -result {2.5e-15 2.45e-15 3.0e-15 4.32e-16 2.4e-15 2.6e-15 2.3e-15 2.7e-15 1.432e-15 2.432e-15 3.432e-15 3.432e-15 5e-16 5e-16 0 0}

test captime-1.2 {book: a pin without input-pin power gets one group holding its charge alone} -body {
    set ip [dict get [impulse::captime::book $pins 1.2 3] B internal_power]
    list [llength $ip] {*}[dict get [lindex $ip 0] rise_power] {*}[dict get [lindex $ip 0] fall_power]
} -match numbers -result {1 1.44e-16 1.44e-16 1.44e-16 0 0 0}

test captime-1.3 {values: a pin outside the reference ladder is an error naming the deck} -body {
    set job [dict create id x.tt.captime.A cases {{kind pin cond 0 state {B 1}} {kind ref cond 0 C 0} {kind ref cond 0 C 1e-15}}]
    set res {p0_delay 9e-11 p0_tran 9e-11 p1_delay 9e-11 p1_tran 9e-11 p2_delay 1e-11 p2_tran 1e-11 p3_delay 1e-11 p3_tran 1e-11 p4_delay 2e-11 p4_tran 2e-11 p5_delay 2e-11 p5_tran 2e-11}
    impulse::captime::values $job $res
} -returnCodes error -match glob -result {*x.tt.captime.A/deck.sp: case 0 (rise, state B 1): delay 9e-11 s / transition 9e-11 s outside the reference ladder}

# update_text on the charge-method nand2_1 (tests/cases/captime) with a made-up measurement:
# no ngspice, every number known.
set made {
    A {rise_capacitance 3.7e-15 fall_capacitance 3.6e-15
       timing {rise {nominal 2.6e-15 min 2.4e-15 max 2.8e-15 states {}} fall {nominal 2.5e-15 min 2.3e-15 max 2.9e-15 states {}}}}
    B {rise_capacitance 3.5e-15 fall_capacitance 3.5e-15
       timing {rise {nominal 3.0e-15 min 3.0e-15 max 3.0e-15 states {}} fall {nominal 2.8e-15 min 2.7e-15 max 2.9e-15 states {}}}}
}
set old_nand [impulse::util::read_file [file join $here cases captime sg13g2_nand2_1.lib]]

test captime-1.4 {update_text: ranges, charge attribute and the booked charge in the pin's power; lib_pin_caps reads them back as OpenSTA's max-path values} -body {
    set path [file join [impulse::util::workdir tests] captime-made.lib]
    impulse::util::write_atomic $path [impulse::captime::update_text $old_nand $path tt $made]
    set c [dict get [impulse::bench::lib_pin_caps $path] sg13g2_nand2_1]
    set cell [lindex [impulse::liberty::find [lindex [impulse::liberty::parse [impulse::util::read_file $path] $path] 0 3] g cell] 0]
    set pin [lindex [impulse::liberty::find [lindex $cell 3] g pin A] 0 3]
    set oldpin [lindex [impulse::liberty::find [lindex [lindex [impulse::liberty::find [lindex [impulse::liberty::parse $old_nand x] 0 3] g cell] 0] 3] g pin A] 0 3]
    set pw {apply {{kids} { impulse::liberty::numbers [lindex [impulse::liberty::find [lindex [lindex [impulse::liberty::find [lindex [lindex [impulse::liberty::find $kids g internal_power] 0] 3] g rise_power] 0] 3] c values] 0 2 0] }}}
    # A: (3.7 - 2.9) fF * 1.44 V^2 = 1.152 fJ added to every rise_power entry (pJ in the file).
    list {*}[lmap k {capacitance rise_capacitance fall_capacitance charge_capacitance} { impulse::liberty::value $pin $k }] \
        {*}[lindex [impulse::liberty::find $pin c rise_capacitance_range] 0 2] {*}[lindex [impulse::liberty::find $pin c fall_capacitance_range] 0 2] \
        [expr {[lindex [{*}$pw $pin] 0] - [lindex [{*}$pw $oldpin] 0]}] {*}[dict get $c A] {*}[dict get $c B]
} -match numbers -result {0.0026 0.0026 0.0025 0.0037 0.0024 0.0028 0.0023 0.0029 0.001152 0.0028 0.0029 1.152e-15 0.0037 0.003 0.0029 0.72e-15 0.0035}

# --- a planted fault: the charge capacitance written as the timing capacitance ----------------
# (the method this replaces: ~28% above what a driver's delay sees on inv_1), caught by the
# detector against a direct run of the timing method.
proc charge_as_timing {text} {
    # Pin by pin (each piece after a split at the pins' groups): a pin's charge_capacitance
    # written over its capacitance attributes and both ends of its ranges.
    set pieces [split [string map [list "\n    pin (" \x01] $text] \x01]
    set out [lindex $pieces 0]
    foreach p [lrange $pieces 1 end] {
        if {[regexp {charge_capacitance : ([0-9.eE+-]+);} $p -> q]} {
            regsub -all {(\s(?:rise_|fall_)?capacitance : )[0-9.eE+-]+;} $p "\\1$q;" p
            regsub -all {(_capacitance_range \()[0-9.eE+-]+, [0-9.eE+-]+\)} $p "\\1$q, $q)" p
        }
        append out "\n    pin (" $p
    }
    return $out
}

test captime-2.1 {fault: nand2_1 with the charge capacitance written as its timing capacitance is caught (every timing entry over 5%, the charge within)} -constraints ngspice -body {
    # The timing-method file first (the charge-method nand2_1 of tests/cases/captime, updated),
    # then the fault planted in it.
    set dir [impulse::util::workdir [list faults captime-[clock clicks]]]
    impulse::util::write_atomic [file join $dir sg13g2_nand2_1.lib] $old_nand
    impulse::captime::update_files sg13g2_nand2_1 tt $dir
    set text [impulse::util::read_file [file join $dir sg13g2_nand2_1.lib]]
    set bad [charge_as_timing $text]
    if {$bad eq $text} { error "the fault changed nothing" }
    impulse::util::write_atomic [file join $dir sg13g2_nand2_1.lib] $bad
    set errs [impulse::detect::cap_errors $dir sg13g2_nand2_1]
    list [lsort [dict keys [dict filter $errs script {k v} {expr {abs($v) > 0.05}}]]] \
        [lsort [dict keys [dict filter $errs script {k v} {expr {[string match *.charge $k] && abs($v) < 0.01}}]]] \
        [expr {[dict get $errs A.rise] > 0.15}]
} -result {{A.fall A.fall_max A.fall_min A.rise A.rise_max A.rise_min B.fall B.fall_max B.fall_min B.rise B.rise_max B.rise_min} {A.charge B.charge} 1}

test captime-2.2 {companion: inv_1 and nand2_1 in liberty/tt agree with direct runs within 1% (every entry the file has: 7 a pin with the timing capacitance, 2 with the charge alone)} -constraints ngspice -body {
    set errs [concat [dict values [impulse::detect::cap_errors $lib sg13g2_inv_1]] [dict values [impulse::detect::cap_errors $lib sg13g2_nand2_1]]]
    list [expr {[llength $errs] in {6 21}}] [impulse::detect::over $errs 0.01]
} -result {1 {}}

test captime-3.1 {update: on a file of the charge method (tests/cases/captime) only capacitance lines and pin power values move; updating again changes nothing} -constraints ngspice -body {
    set dir [impulse::util::workdir [list faults captime-upd-[clock clicks]]]
    set orig [impulse::util::read_file [file join $here cases captime sg13g2_nand2_1.lib]]
    impulse::util::write_atomic [file join $dir sg13g2_nand2_1.lib] $orig
    impulse::captime::update_files sg13g2_nand2_1 tt $dir
    set once [impulse::util::read_file [file join $dir sg13g2_nand2_1.lib]]
    impulse::captime::update_files sg13g2_nand2_1 tt $dir
    set twice [impulse::util::read_file [file join $dir sg13g2_nand2_1.lib]]
    set keep {apply {{t} { lmap l [split $t \n] { expr {[regexp {capacitance|define \(} $l] ? [continue] : $l} } }}}
    set moved {}
    foreach a [{*}$keep $orig] b [{*}$keep $once] { if {$a ne $b} { lappend moved [regsub {^\s*(\S+).*$} $b {\1}] } }
    list [string equal $once $twice] [lsort -unique $moved]
} -result {1 values}

cleanupTests
