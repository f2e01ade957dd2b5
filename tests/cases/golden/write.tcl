# Writes the Liberty writer's golden files: tclsh tests/cases/golden/write.tcl
# Each is impulse::liberty::write_cell on a fixed synthetic result set (tests/cases/liberty/
# synthetic.tcl: made-up ramps, no kit table) at the tt corner. tests/golden.test writes the
# same files afresh and diffs them against these. Re-run this only on purpose, when the
# writer's output is meant to change, and commit the new files in a commit of their own that
# says why.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. .. lib]
package require impulse
source [file join $here .. liberty synthetic.tcl]
source [file join $here cells.tcl]

foreach {name cell extra} $golden_cells {
    set path [impulse::liberty::write_cell $cell typ_1p20V_25C [synthetic_results $cell $extra] [file join $here $name.lib]]
    puts "wrote $path ([file size $path] bytes)"
}
