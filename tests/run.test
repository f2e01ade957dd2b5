# run::check on ngspice logs: the end-of-window residue stop of ngspice 45 is told apart from
# a real "Timestep too small" failure (written logs, no ngspice needed).
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require impulse

set deck [file join [impulse::util::workdir [list tests run]] deck.sp]
impulse::util::write_atomic $deck "* two points\n.control\ntran 1e-12 5.006e-09 0 2e-12\ntran 1e-12 7.679n 0 2e-12\n.endc\n"
proc log {time step} {
    return "doAnalyses: TRAN:  Timestep too small; time = $time, timestep = $step: trouble with node \"vvss#branch\"\n\ntran simulation(s) aborted\nRESULT p0_delay 1.5e-10\n"
}

test run-1.1 {a residue stop exactly at a tran's tstop is benign; the results are returned} -body {
    impulse::run::check $deck [log 5.006e-09 2.5e-24] 0 {} p0_delay
} -result {p0_delay 1.5e-10}

test run-1.2 {the same at the other tran's tstop, written with a suffix} -body {
    impulse::run::end_residues $deck [log 7.679e-09 1e-23]
} -result 1

test run-1.3 {a stop inside the window is an error naming the deck} -body {
    impulse::run::check $deck [log 4.2e-09 2.5e-24] 0 {} p0_delay
} -returnCodes error -match glob -result "IMPULSE-0509 $deck: ngspice: *Timestep too small; time = 4.2e-09*"

test run-1.4 {a stop at tstop with a real (not residue) step is an error} -body {
    impulse::run::check $deck [log 5.006e-09 3e-15] 0 {} p0_delay
} -returnCodes error -match glob -result "IMPULSE-0509 $deck: ngspice: *Timestep too small*"

test run-1.5 {a benign stop does not excuse a missing result} -body {
    impulse::run::check $deck [log 5.006e-09 2.5e-24] 0 {} {p0_delay p1_delay}
} -returnCodes error -match glob -result "IMPULSE-0511 $deck: result 'p1_delay' missing*"

cleanupTests
