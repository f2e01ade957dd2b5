# Liberty make targets: `tclsh scripts/liberty.tcl merge CORNER` merges liberty/CORNER/*.lib
# into build/CORNER/impulse_CORNER.lib; `... lint CORNER` reads that library with OpenSTA
# (no Warning/Error allowed) and maps scripts/yosys_check.v onto it with Yosys.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

# merged CORNER -- the path of the merged library for CORNER.
proc merged {corner} { file join $::root build $corner impulse_$corner.lib }

proc cmd_merge {corner} {
    set files [lsort [glob -nocomplain -directory [file join $::root liberty $corner] *.lib]]
    if {![llength $files]} { impulse::util::fail "liberty/$corner: no per-cell .lib files to merge" }
    set kitname [dict get [impulse::kit::corner $corner] liberty]
    puts stderr "liberty: merged [llength $files] files into [impulse::liberty::merge $kitname $files [merged $corner]]"
}

proc cmd_lint {corner} {
    set lib [merged $corner]
    if {![file exists $lib]} { impulse::util::fail "$lib: not found (run make merge first)" }
    impulse::liberty::sta_check [list $lib]
    puts stderr "liberty: OpenSTA reads $lib with no warning"
    set mapped [impulse::liberty::yosys_map $lib]
    puts stderr "liberty: Yosys mapped scripts/yosys_check.v onto: $mapped"
}

lassign $argv cmd corner
if {$cmd ni {merge lint} || $corner eq ""} { puts stderr "usage: tclsh scripts/liberty.tcl merge|lint CORNER"; exit 2 }
if {[catch {cmd_$cmd $corner} msg opts]} {
    if {[dict get $opts -errorcode] eq "IMPULSE"} { puts stderr "liberty: $msg"; exit 1 }
    puts stderr "liberty: internal error: $::errorInfo"; exit 3
}
