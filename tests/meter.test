# Power meter: the notes' Example 6.6 and Example 5.6, and two planted faults.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require impulse
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
::tcltest::customMatch numbers_5e-4 {numbers_match 5e-4 0}

test meter-1.1 {beta of Example 6.6 is 0.025} -body {
    impulse::meter::beta 5 100e-12 20e-9
} -match numbers -result 0.025

test meter-1.2 {a zero period is an error, not a value} -body {
    impulse::meter::beta 5 100e-12 0
} -returnCodes error -result {IMPULSE-0610 power meter: period T must be > 0, got '0'}

test meter-1.3 {a negative period is an error} -body {
    impulse::meter::beta 5 100e-12 -1e-9
} -returnCodes error -match glob -result {*period T must be > 0*}

test meter-1.4 {leak bound of Ry*Cy = 1000 T is about 0.1%} -body {
    impulse::meter::leak_bound 20e-9 100e3 200e-12
} -match numbers -result 0.0009995

test meter-1.5 {correction adds the leaked integral back} -body {
    impulse::meter::correct 1.0e-3 2.0e-11 100e3 100e-12
} -match numbers -result 1.002e-3

testConstraint ngspice [llength [auto_execok ngspice]]

# One run of each example, shared by the checks below.
set ex66 [impulse::meter::run_example ex6.6]

test meter-2.1 {Example 6.6: meter within 2% of CV^2f = 1.25 mW} -constraints ngspice -body {
    dict get $ex66 meter
} -match numbers2pct -result 1.25e-3

test meter-2.2 {Example 6.6: meter within 1% of the integral of the supply current} -constraints ngspice -body {
    dict get $ex66 meter
} -match numbers1pct -result [dict get $ex66 integral]

test meter-2.3 {Example 6.6: corrected reading matches the integral to 0.05%} -constraints ngspice -body {
    dict get $ex66 corrected
} -match numbers_5e-4 -result [dict get $ex66 integral]

test meter-2.4 {Example 6.6 passes all meter checks} -constraints ngspice -body {
    impulse::meter::check $ex66 1
} -result {}

test meter-2.5 {Example 5.6: the meter agrees with its integral} -constraints ngspice -body {
    impulse::meter::check [impulse::meter::run_example ex5.6]
} -result {}

test meter-3.1 {fault: beta computed with 2T is caught by the integral check} -constraints ngspice -setup {
    rename ::impulse::meter::beta ::impulse::meter::beta_ok
    proc ::impulse::meter::beta {vdd cy T} { ::impulse::meter::beta_ok $vdd $cy [expr {2*$T}] }
} -body {
    set r [impulse::meter::run_example ex6.6]
    list [expr {[dict get $r beta] == 0.0125}] [lmap f [impulse::meter::check $r] {lindex $f 0}] \
        [expr {[impulse::meter::relerr [dict get $r meter] [dict get $r integral]] < -0.4}]
} -cleanup {
    rename ::impulse::meter::beta {}
    rename ::impulse::meter::beta_ok ::impulse::meter::beta
} -result {1 integral: 1}

test meter-3.2 {fault: Ry*Cy = T is caught by the leak bound} -constraints ngspice -body {
    # Cy kept at 100 pF, Ry = T/Cy = 200 Ohm
    set r [impulse::meter::run_example ex6.6 {RY 200}]
    list [lsearch -inline -glob [impulse::meter::check $r] leak:*] [expr {[dict get $r leak_bound] > 0.6}]
} -match glob -result {{leak: bound 63.21% beyond 1.0%*} 1}

cleanupTests
