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
    set benign [end_residues $deck $out]
    set aborted [regexp -all -line {simulation\(s\) aborted} $out]
    foreach pat {{Timestep too small} {simulation\(s\) aborted} {Error: measure} {no such vector} {Error on line}} {
        if {$pat in {{Timestep too small} {simulation\(s\) aborted}} && $aborted <= $benign} continue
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

# end_residues DECK LOG -- how many "Timestep too small" stops in LOG are end-of-window
# residues: ngspice 45 sometimes ends a transient with a last step of ~1e-24 s because its
# time lands within round-off of tstop (seen on 1 in ~50 sessions, at tstop exactly, after
# every point of the window was computed). Such a stop is benign when the time it names
# equals the tstop of one of the deck's `tran` commands (to the 6 digits ngspice prints) and
# its step is below 1e-18 s; the run's results are then still checked one by one (a
# measurement that needed the lost last point fails as missing). Any other stop is an error.
proc ::impulse::run::end_residues {deck out} {
    set stops {}
    if {[file readable $deck]} {
        foreach {- t} [regexp -all -inline -line {^\s*tran\s+\S+\s+(\S+)} [::impulse::util::read_file $deck]] {
            if {![catch {spice_number $t} v]} { lappend stops $v }
        }
    }
    set n 0
    foreach {- t dt} [regexp -all -inline -line {Timestep too small; time = ([-0-9.eE+]+), timestep = ([-0-9.eE+]+)} $out] {
        if {$dt >= 1e-18} { return 0 }
        set hit 0
        foreach s $stops { if {abs($t - $s) <= 2e-6 * abs($s)} { set hit 1; break } }
        if {!$hit} { return 0 }
        incr n
    }
    return $n
}

# spice_number TEXT -- a SPICE number with an optional scale suffix (f p n u m k meg g t).
proc ::impulse::run::spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?} $text -> n suf]} {
        error "not a number: $text"
    }
    set scale [dict get {{} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $suf]]
    return [expr {$n * $scale}]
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
