# Re-measure the pin capacitance of cells in an existing library folder (issue 22): the
# charge capacitance and the delay-matched timing capacitance of every input pin
# (impulse::captime), then in each liberty/CORNER/<cell>.lib the capacitance attributes
# replaced and the booked charge moved into the pin's internal_power; nothing else moves
# (check with bench/libdiff.tcl). Sessions: two per input pin.
#   tclsh scripts/captime_refresh.tcl ?-corner tt? ?-dir liberty/CORNER? ?-j N? ?CELL ...?
# Without CELL: every file in the folder that has an input pin.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

proc main {argv} {
    set corner tt; set dir {}; set jobs {}; set cells {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -corner { set corner [lindex $argv [incr i]] }
            -dir { set dir [lindex $argv [incr i]] }
            -j { set jobs [list -j [lindex $argv [incr i]]] }
            default { if {[string match -* $a]} { impulse::util::fail "captime_refresh: unknown option $a" }; lappend cells $a }
        }
    }
    if {$dir eq ""} { set dir [file join $::root liberty $corner] }
    if {![llength $cells]} {
        foreach f [lsort [glob -nocomplain -directory $dir *.lib]] {
            set cell [file rootname [file tail $f]]
            if {[dict size [dict get [impulse::cell::get $cell] inputs]]} { lappend cells $cell }
        }
    }
    foreach p [impulse::captime::update_files $cells $corner $dir {*}$jobs] {
        puts stderr "captime_refresh: wrote $p ([file size $p] bytes)"
    }
}

if {[catch {main $argv} msg opts]} {
    if {[dict get $opts -errorcode] eq "IMPULSE"} { puts stderr "captime_refresh: $msg"; exit 1 }
    puts stderr "captime_refresh: internal error: $::errorInfo"; exit 3
}
