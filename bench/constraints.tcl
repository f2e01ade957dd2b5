#!/usr/bin/env tclsh
# bench/constraints.tcl -- reports/constraints.md: the constraint criterion, its sensitivity
# near zero (5%, 10%, 20% pushout) and the absolute bound per arc, our constraint tables
# against direct searches at three off-grid slew pairs per arc (bilinear interpolation of our
# table, as OpenSTA does) and against the kit's shipped tables (compare only).
# The figures come from impulse::conreport (lib/impulse/conreport.tcl).
#
#   tclsh bench/constraints.tcl ?-j 3? ?-lib DIR? ?-o reports/constraints.md? ?-note TEXT? ?CELL ...?
#
# -note puts TEXT (e.g. where the files in -lib came from) under the report's title.
#
# Prints every figure on stdout and writes the report; exits 1 when a direct check misses.
# Runs ngspice: one single-point session per arc and pushout (3 x 76) and one two-point
# session per arc (76); about 4 min for the direct searches at -j 3. Set IMPULSE_WORK to a
# folder of your own when another run shares the tree.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

set j 3; set libdir [file join $root liberty tt]; set out [file join $root reports constraints.md]; set cells {}; set note {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -j { set j [lindex $argv [incr i]] }
        -lib { set libdir [file normalize [lindex $argv [incr i]]] }
        -o { set out [lindex $argv [incr i]] }
        -note { set note [lindex $argv [incr i]] }
        default { lappend cells $a }
    }
}
if {![llength $cells]} { set cells [impulse::cell::sequential] }

set t0 [clock seconds]
lassign [impulse::conreport::section tt $libdir -j $j -cells $cells] md sum
set took [expr {[clock seconds] - $t0}]
set rel [expr {[string first $root/ $libdir] == 0 ? [string range $libdir [string length $root/] end] : $libdir}]
set text "# Constraint tables (setup, hold, recovery, removal, min_pulse_width)

Written by `tclsh bench/constraints.tcl -j $j[expr {$rel eq "liberty/tt" ? "" : " -lib $rel"}]` from the per-cell files in
`$rel/` (this run: $took s; ngspice results are cached per deck in IMPULSE_WORK). Every number comes from our own ngspice runs; the kit's shipped tables are read
only to compare against.
[expr {$note eq "" ? "" : "\n$note\n"}]
- setup / recovery: the constrained edge comes s before the related edge (50% to 50%); hold /
  removal: the data (or reset) was at its captured value, and its opposite edge comes s after
  the related edge. min_pulse_width: a pulse of 50%-to-50% width s with the index slew on both
  edges (narrower than its ramp, a triangle with a 1 ps top that no longer reaches the rail).
- `switch` probes measure the output's delay from the related edge (flops, clock gates) or
  from the constrained edge (latch setup/recovery: D->Q or RESET_B->Q while transparent); the
  relaxed delay is measured in the same session at s = 0.3 ns + half of both ramps. `stay`
  probes (hold of latches, removal, the clock gates' blocked cases) allow a disturbance of
  at most the pushout fraction of VDD.
- Search: one ngspice session per table; the relaxed probe, then a bracket around the previous
  grid point's value (+-32 ps, widened 4x until the low end fails and the high end passes,
  inside +-(0.3 ns + ramps)), then bisection to 1 ps; the table holds the smallest passing s.
  A bracket that cannot be closed is an error naming the deck and the point.

$md"
impulse::util::write_atomic $out $text
puts "wrote $out"
exit [expr {[dict get $sum misses] > 0}]
