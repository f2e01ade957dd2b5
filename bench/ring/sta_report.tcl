# Readers of OpenSTA's `report_checks -format full -fields {slew cap}` text, shared by
# bench/ring/sta_ring.tcl (inside sta) and the tests (plain tclsh). Plain Tcl, no sta commands.
namespace eval ::impulse::sta {}

# ::impulse::sta::path_end TEXT ENDPOINT -- dict arrival (data arrival time), edge (^ or v) and
# slew of the path's ENDPOINT line (an output port, `ENDPOINT (out)`), in the report's units.
# Errors: no path in the report, no arrival line, no endpoint line.
proc ::impulse::sta::path_end {text endpoint} {
    if {[regexp {No paths found} $text]} { error "sta report: no path to $endpoint" }
    if {![regexp -line {^\s*(-?[0-9.]+(?:e[-+]?\d+)?)\s+data arrival time\s*$} $text -> arr]} {
        error "sta report: no data arrival time for $endpoint"
    }
    set re "^\\s*(-?\[0-9.\]+)\\s+(-?\[0-9.\]+)\\s+(-?\[0-9.\]+)\\s+(\[v^\])\\s+[regsub -all {\W} $endpoint {\\&}]\\s+\\(out\\)\\s*\$"
    if {![regexp -line $re $text -> slew delay time edge]} {
        error "sta report: no endpoint line '$endpoint (out)'"
    }
    if {$time != $arr} { error "sta report: endpoint time $time differs from the data arrival time $arr" }
    return [dict create arrival $arr edge $edge slew $slew]
}

# ::impulse::sta::stages TEXT -- the instance output lines of the path, in order: a list of
# {pin edge cap slew delay time}.
proc ::impulse::sta::stages {text} {
    set out {}
    foreach {- cap slew delay time edge pin} [regexp -all -line -inline \
            {^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+([v^])\s+(\S+/\S+)\s+\(\S+\)\s*$} $text] {
        lappend out [list $pin $edge $cap $slew $delay $time]
    }
    return $out
}
