# Runs every tests/*.test under tcltest in this process and ends with the plain line
# `N passed, N failed` (tcltest's own totals). Exits non-zero on any failure, or when
# a test file could not be sourced. Arguments are passed to tcltest::configure
# (e.g. -file meter.test, -match meter-*).
package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
# tcltest skips l.*.test by default (its own convention); we have liberty.test and landing.test.
tcltest::configure -testdir $here -singleproc 1 -notfile {} {*}$argv

# Capture runAllTests' summary as it goes out, to reformat the totals.
set cap [file join [tcltest::temporaryDirectory] impulse-tests.[pid].out]
set capf [open $cap w+]
rename tcltest::outputChannel tcltest::_outputChannel
proc tcltest::outputChannel {args} {
    if {[llength $args]} { return [tcltest::_outputChannel {*}$args] }
    return $::capf
}
tcltest::runAllTests
flush $capf
seek $capf 0
set out [read $capf]
close $capf
file delete $cap
puts -nonewline $out
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> total passed skipped failed]} {
    puts "0 passed, 1 failed"
    puts stderr "tests/all.tcl: no tcltest totals found"
    exit 1
}
set bad [regexp {Test files exiting with errors|Error in} $out]
if {$bad} { incr failed }
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
