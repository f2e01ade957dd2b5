# The command line (bin/impulse, lib/impulse/cmd.tcl): one spec per command gives help and the
# argument check; every make target goes through bin/impulse; error numbers (docs/errors.md)
# are listed for every number used and used for every number listed.
# No simulation: every CLI probe here fails or prints before any session (about 5 s in all).
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require impulse

set root $::impulse::root

# impulse ARGS -- run bin/impulse; {exit-status output} with stderr merged.
proc impulse {args} {
    set rc [catch { exec [info nameofexecutable] [file join $::root bin impulse] {*}$args 2>@1 } out opts]
    if {$rc && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} { set rc [lindex [dict get $opts -errorcode] 2] }
    return [list $rc [string trim [regsub {\n?child process exited abnormally$} $out {}]]]
}

# defined -- the commands bin/impulse defines, read from its source (not from the help tested).
proc defined {} {
    lsort [lmap {- n} [regexp -all -inline -line {^impulse::cmd::define (\S+) } [impulse::util::read_file [file join $::root bin impulse]]] { set n }]
}

# sources -- every Tcl file of lib/, bin/, scripts/ and bench/ (the places that raise errors).
proc sources {} {
    set out [list [file join $::root bin impulse]]
    foreach d {lib/impulse scripts bench} {
        lappend out {*}[glob -directory [file join $::root $d] *.tcl]
    }
    return [lsort $out]
}

# --- commands ------------------------------------------------------------------------------

test cmd-help-1.1 {impulse help lists every defined command with its synopsis, and exits 0} -body {
    set defined [defined]
    lassign [impulse help] rc out
    set listed [lsort [lmap l [split $out \n] { expr {[regexp {^  ([a-z-]+) } $l -> n] ? $n : [continue]} }]]
    list $rc [expr {[llength $defined] >= 14}] [string equal $defined $listed]
} -result {0 1 1}

test cmd-help-1.2 {impulse help CMD prints its synopsis and help line; an unknown one is a numbered error} -body {
    list [impulse help constraints] [impulse help nosuch]
} -match glob -result {{0 {usage: impulse constraints ?-corner tt? ?-j N? ?-o DIR? ?-only PATTERNS? CELL ...
  measure setup/hold*}} {1 {impulse: IMPULSE-0001 help: unknown command 'nosuch' (commands: bench, capacitance, characterise, *)}}}

test cmd-help-1.3 {no command: the help on stderr, exit 2} -body {
    lassign [impulse] rc out
    list $rc [string match "usage: impulse <command>*characterise ?-corner tt?*" $out]
} -result {2 1}

test cmd-args-2.1 {a missing option value, an unknown option, a missing or extra argument: numbered one-line errors naming the command} -body {
    lmap a {
        {characterise -o} {verilog -o} {check -report -j 2} {bench -silicon}
        {views -x} {merge -corner tt extra} {release} {release 1.0 2.0} {derive} {frobnicate}
    } { impulse {*}$a }
} -result {{1 {impulse: IMPULSE-0003 characterise: option -o needs a value}} {1 {impulse: IMPULSE-0003 verilog: option -o needs a value}} {1 {impulse: IMPULSE-0003 check: option -report needs a value (got '-j')}} {1 {impulse: IMPULSE-0003 bench: option -silicon needs a value}} {1 {impulse: IMPULSE-0002 views: unknown option -x (usage: views ?-o REPORT?)}} {1 {impulse: IMPULSE-0005 merge: unexpected argument 'extra' (usage: merge ?-corner tt?)}} {1 {impulse: IMPULSE-0004 release: no version given (usage: release VERSION)}} {1 {impulse: IMPULSE-0005 release: unexpected argument '2.0' (usage: release VERSION)}} {1 {impulse: IMPULSE-0004 derive: no cell given (usage: derive ?-j N? CELL ...)}} {1 {impulse: IMPULSE-0001 unknown command 'frobnicate' (commands: bench, capacitance, characterise, check, constraints, derive, help, lint-liberty, merge, meter-report, power-refresh, power-report, release, test, verilog, views; impulse help)}}}

test cmd-args-2.2 {parse: options before, between and after the words, flags, `--`, negative numbers as words} -setup {
    impulse::cmd::define test-parse {?-a X? ?-f? ?WORD ...?} {a test command} { list $opts $args }
} -body {
    list [impulse::cmd::run test-parse {w1 -a 1 w2 -f}] [impulse::cmd::run test-parse {-f -- -a -3}] [impulse::cmd::run test-parse {-2.5}]
} -cleanup {
    dict unset impulse::cmd::specs test-parse
} -result {{{-a 1 -f 1} {w1 w2}} {{-f 1} {-a -3}} {{} -2.5}}

test cmd-args-2.3 {a synopsis whose positional part has no known shape is refused when the command is defined} -body {
    impulse::cmd::define test-bad {?-a X? ONE TWO} {two words} { }
} -returnCodes error -result {impulse::cmd::define test-bad: cannot read the positional part 'ONE TWO' of its synopsis}

test cmd-make-3.1 {every make recipe that runs Tcl goes through bin/impulse, with a defined command} -body {
    set bad {}
    set cmds {}
    foreach line [split [impulse::util::read_file [file join $root Makefile]] \n] {
        if {![regexp {^\t.*\$\(TCLSH\)\s+(\S+)\s*(\S*)} $line -> script cmd]} continue
        if {$script ne "bin/impulse"} { lappend bad $line; continue }
        lappend cmds $cmd
    }
    list $bad [lsort -unique [lmap c $cmds { expr {$c in [defined] ? [continue] : $c} }]] [expr {[llength $cmds] >= 10}]
} -result {{} {} 1}

test cmd-make-3.2 {the old script parsers are gone: no script under scripts/ reads argv} -body {
    lmap f [glob -directory [file join $root scripts] *.tcl] {
        expr {[regexp {\margv\M} [impulse::util::read_file $f]] ? [file tail $f] : [continue]}
    }
} -result {}

# --- error numbers -------------------------------------------------------------------------------

# listed -- the numbers of docs/errors.md's table, in order.
proc listed {} {
    regexp -all -inline -line {^\| IMPULSE-([0-9]{4}) \|} [impulse::util::read_file [file join $::root docs errors.md]]
}

test errors-4.1 {every error number used in lib/, bin/, scripts/ and bench/ is listed in docs/errors.md, and every one listed is used} -body {
    set used {}
    foreach f [sources] {
        foreach {- n} [regexp -all -inline {(?:util::fail|[^_a-z]fail|util::numbered) ([0-9]{4}) } [impulse::util::read_file $f]] { dict set used $n 1 }
    }
    set docs [lmap {- n} [listed] { set n }]
    list [expr {[dict size $used] > 100}] \
        [lsort [lmap n [dict keys $used] { expr {$n in $docs ? [continue] : $n} }]] \
        [lsort [lmap n $docs { expr {[dict exists $used $n] ? [continue] : $n} }]] \
        [expr {[llength $docs] == [llength [lsort -unique $docs]]}] [string equal $docs [lsort $docs]]
} -result {1 {} {} 1 1}

# unnumbered NAME TEXT -- "NAME:LINE" of every line of TEXT that calls fail without a number.
proc unnumbered {name text} {
    set bad {}
    set ln 0
    foreach line [split $text \n] {
        incr ln
        if {[regexp {^\s*#} $line] || [regexp {^\s*proc } $line]} continue
        if {[regexp {(?:util::fail|(?:^|[\s\{;\[])fail) +(?![0-9]{4} )["\[]} $line]} { lappend bad "$name:$ln" }
    }
    return $bad
}

test errors-4.2 {every fail call in lib/, bin/, scripts/ and bench/ carries a four-digit number} -body {
    set bad {}
    foreach f [sources] {
        lappend bad {*}[unnumbered [file tail $f] [impulse::util::read_file $f]]
    }
    set bad
} -result {}

test errors-4.2a {fault planted: the check finds calls without a number, in each form fail is written} -body {
    unnumbered x.tcl "ok\n    ::impulse::util::fail \"\$p: gone\"\n    if {1} { impulse::util::fail \[format %s x\] }\n    fail 0101 \"numbered\"\n    fail \"\$d: bare\""
} -result {x.tcl:2 x.tcl:3 x.tcl:5}

test errors-4.3 {fail raises IMPULSE-NUM MSG on one line; a message passed on keeps its inner number, moved to the front} -body {
    list [catch { impulse::util::fail 0102 "x.lib: gone\nreally" } m opts] $m [dict get $opts -errorcode] \
        [impulse::util::numbered 0505 "deck.sp: IMPULSE-0512 output cut"] \
        [catch { impulse::util::fail 12 "no number" } m2] $m2
} -result {1 {IMPULSE-0102 x.lib: gone really} IMPULSE {IMPULSE-0512 deck.sp: output cut} 1 {impulse::util::fail: '12' is not a four-digit error number (message: no number)}}

test errors-4.4 {a session's error keeps its own number through the pool's report (unknown cell in characterise)} -body {
    impulse::char::characterise {sg13g2_nosuch_1} tt -j 1
} -returnCodes error -result {IMPULSE-0306 unknown cell 'sg13g2_nosuch_1' (no cells/sg13g2_nosuch_1.tcl)}

cleanupTests
