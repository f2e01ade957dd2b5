# bench/decks.tcl -- render (not run) every first-pass session deck of the cells at a corner
# into one file, so that two versions of the code can be compared deck by deck without a
# simulation: the arc, capacitance, pin-power and leakage sessions (impulse::char::jobs) and the
# constraint table sessions on the grid (impulse::constraint::jobs; their refinement sessions
# depend on results and are rendered by the same table_job). Prints the file's SHA-256 and
# the number of decks.
#
#   tclsh bench/decks.tcl ?-corner tt? -o FILE ?CELL ...?    (default: every liberty/tt/*.lib)
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

proc main {argv} {
    set corner tt; set out {}
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv k v]
        switch -- $k { -corner { set corner $v } -o { set out $v } default { impulse::util::fail 0002 "decks: unknown option $k" } }
    }
    if {$out eq ""} { impulse::util::fail 0004 "decks: -o FILE is required" }
    set cells [expr {[llength $argv] ? $argv : [lmap f [lsort [glob -directory [file join $::root liberty tt] *.lib]] { file rootname [file tail $f] }]}]
    set f [open $out w]
    set n 0
    foreach cell $cells {
        set desc [dict merge [impulse::cell::get $cell] [list name $cell]]
        foreach j [concat [impulse::char::jobs $desc $corner] [impulse::constraint::jobs $desc $corner]] {
            puts $f "==== [dict get $j id]"
            puts -nonewline $f [dict get $j deck]
            incr n
        }
    }
    close $f
    puts "[lindex [exec sha256sum $out] 0] $n decks ($corner, [llength $cells] cells) in $out"
}

if {[catch {main $argv} msg opts]} {
    if {[dict get $opts -errorcode] eq "IMPULSE"} { puts stderr "decks: $msg"; exit 1 }
    puts stderr "decks: internal error: $::errorInfo"; exit 3
}
