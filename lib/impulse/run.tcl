# impulse::run -- run one ngspice deck in batch mode and read its `RESULT name value` lines.
namespace eval ::impulse::run {
    namespace export ngspice parse_results
}

# ngspice DECK ?NAMES? -- run `ngspice -b DECK` in the deck's folder. Returns a dict of the
# RESULT lines. Errors (one line, naming the deck): ngspice not found, non-zero exit,
# "Timestep too small" or other aborts, a meas that failed, and any of NAMES missing or
# not a number. Nothing is ever defaulted.
proc ::impulse::run::ngspice {deck {names {}}} {
    set exe [auto_execok ngspice]
    if {$exe eq ""} { ::impulse::util::fail "ngspice not found on PATH (needed to run $deck)" }
    set dir [file dirname $deck]
    set log [file rootname $deck].log
    set cwd [pwd]
    cd $dir
    try {
        set rc [catch {exec {*}$exe -b [file tail $deck] >& [file tail $log]} err]
    } finally { cd $cwd }
    set out [::impulse::util::read_file $log]
    return [check $deck $out $rc $err $names]
}

# check DECK LOG RC ERR NAMES -- validate one finished ngspice run; returns its results dict.
# Errors (naming the deck): non-zero exit, an abort or failed measure in the log, a missing
# or non-numeric result.
proc ::impulse::run::check {deck out rc err names} {
    if {$rc} {
        ::impulse::util::fail "$deck: ngspice failed: [first_error $out $err]"
    }
    foreach pat {{Timestep too small} {simulation\(s\) aborted} {Error: measure} {no such vector} {Error on line}} {
        if {[regexp -line "^.*$pat.*\$" $out line]} {
            ::impulse::util::fail "$deck: ngspice: [string trim $line]"
        }
    }
    if {[catch {parse_results $out} res]} { ::impulse::util::fail "$deck: $res" }
    foreach n $names {
        if {![dict exists $res $n]} { ::impulse::util::fail "$deck: result '$n' missing (meas failed?): [first_error $out {}]" }
    }
    return $res
}

# parse_results TEXT -- dict of `RESULT name value` lines; a non-numeric value is an error.
proc ::impulse::run::parse_results {text} {
    set res {}
    foreach line [split $text \n] {
        if {[regexp {^RESULT\s+(\S+)\s+(\S+)\s*$} $line -> n v]} {
            if {![string is double -strict $v]} { ::impulse::util::fail "result '$n' is not a number: '$v'" }
            dict set res $n $v
        }
    }
    return $res
}

# first_error LOG FALLBACK -- the first line of an ngspice log that reads as an error.
proc ::impulse::run::first_error {out fallback} {
    foreach line [split $out \n] {
        if {[regexp -nocase {error|abort|too small|fail} $line]} { return [string trim $line] }
    }
    return [string trim [lindex [split $fallback \n] 0]]
}
