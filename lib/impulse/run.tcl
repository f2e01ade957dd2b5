# impulse::run -- run one ngspice deck in batch mode and read its `RESULT name value` lines.
namespace eval ::impulse::run {
    namespace export ngspice parse_results check_ranges
}

# ngspice DECK ?NAMES? -- run `ngspice -b DECK` in the deck's folder. Returns a dict of the
# RESULT lines. Errors (one line, naming the deck): ngspice not found, non-zero exit,
# "Timestep too small" or other aborts, a meas that failed, and any of NAMES missing or
# not a number. Nothing is ever defaulted.
proc ::impulse::run::ngspice {deck {names {}}} {
    set exe [auto_execok ngspice]
    if {$exe eq ""} { ::impulse::util::fail 0113 "ngspice not found on PATH (needed to run $deck)" }
    set dir [file dirname $deck]
    set log [file rootname $deck].log
    set cwd [pwd]
    cd $dir
    try {
        set rc [catch {exec {*}$exe -b [file tail $deck] > [file tail $log] 2> [file tail [errfile $deck]]} err]
    } finally { cd $cwd }
    set out [output $deck [::impulse::util::read_file $log]]
    ::impulse::util::write_atomic $log $out
    return [check $deck $out $rc $err $names]
}

# errfile DECK -- where a session of DECK sends ngspice's stderr (beside the deck).
proc ::impulse::run::errfile {deck} { return [file rootname $deck].err }

# output DECK STDOUT -- a session's whole output: what ngspice wrote to stderr (read from
# errfile), then its stdout. The two streams go to separate files because ngspice's stdout is
# block-buffered into a pipe or file while stderr is not: merged, a stderr note could land
# inside a RESULT line (seen: `RESULT v25_Y_aNote: Starting dynamic gmin stepping`). stdout
# stays last, so output cut inside its last RESULT line is still seen as cut.
proc ::impulse::run::output {deck stdout} {
    set f [errfile $deck]
    if {![file exists $f]} { return $stdout }
    set err [::impulse::util::read_file $f]
    if {$err ne "" && ![string match *\n $err]} { append err \n }
    return $err$stdout
}

# check DECK LOG RC ERR NAMES -- validate one finished ngspice run; returns its results dict.
# Errors (naming the deck): non-zero exit, an abort or failed measure in the log, a missing
# or non-numeric result.
proc ::impulse::run::check {deck out rc err names} {
    if {$rc} {
        ::impulse::util::fail 0508 "$deck: ngspice failed: [first_error $out $err]"
    }
    set benign [end_residues $deck $out]
    set aborted [regexp -all -line {simulation\(s\) aborted} $out]
    foreach pat {{Timestep too small} {simulation\(s\) aborted} {Error: measure} {no such vector} {Error on line}} {
        if {$pat in {{Timestep too small} {simulation\(s\) aborted}} && $aborted <= $benign} continue
        if {[regexp -line "^.*$pat.*\$" $out line]} {
            ::impulse::util::fail 0509 "$deck: ngspice: [string trim $line]"
        }
    }
    if {[catch {parse_results $out} res]} { ::impulse::util::fail 0505 "$deck: $res" }
    foreach n $names {
        if {![dict exists $res $n]} { ::impulse::util::fail 0511 "$deck: result '$n' missing (meas failed?): [first_error $out {}]" }
    }
    check_ranges $deck $res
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

# parse_results TEXT -- dict of `RESULT name value` lines. Errors: a value that is not a plain
# decimal number as ngspice and Tcl print them (nan, inf, hex, an exponent cut short such as
# `1.5E-1` of `1.5E-11`), a name printed twice, or text that ends inside a RESULT line (the
# output was cut: every line a simulator prints ends with a newline).
proc ::impulse::run::parse_results {text} {
    variable NUMBER
    set res {}
    set where {}
    set ln 0
    set lines [split $text \n]
    if {[string match RESULT* [lindex $lines end]]} {
        ::impulse::util::fail 0512 "output cut inside a RESULT line: '[lindex $lines end]'"
    }
    foreach line $lines {
        incr ln
        if {[regexp {^RESULT\s+(\S+)\s+(\S+)\s*$} $line -> n v]} {
            if {![regexp $NUMBER $v] || ![string is double -strict $v]} { ::impulse::util::fail 0513 "result '$n' is not a number: '$v'" }
            if {[dict exists $where $n]} {
                ::impulse::util::fail 0514 "result '$n' printed twice (lines [dict get $where $n] and $ln)"
            }
            dict set where $n $ln
            if {[catch {expr {double($v)}} x] || $x != $x || abs($x) > 1e300} {
                ::impulse::util::fail 0513 "result '$n' is not finite: '$v'"
            }
            dict set res $n $v
        }
    }
    return $res
}

# Range checks on every result before it is accepted (and so before it is cached): a value
# outside the bounds below is a measurement gone wrong (a lying or broken simulator, a wrong
# deck, a damaged file), never a table entry. The bounds are physical, not accuracy bars;
# the result names are the ones our deck writers print (lib/impulse/characterise.tcl,
# power.tcl, constraint.tcl):
#   p<k>_delay, p<k>_tran     > 0 and below the session window (the largest tstop of the
#                             deck's tran commands): a delay or transition that ends after
#                             the transient does cannot have been measured in it
#   P_qi with P_y1 P_y2 P_yi  the supply energy of a meter window, VDD * P_qi and the meter's
#                             reading TM*(y2 - y1 + yi/(RY*CY)), each |E| <= MAX_ENERGY
#                             (10 pJ: ~10x the largest event we measure, sg13g2_dfrbp_2 into
#                             its 0.6 pF top load, C*VDD^2 = 0.86 pJ at 1.2 V)
#   qrise, qfall              pin charge: MIN_CAP <= |q|/VDD <= MAX_CAP (0.01 fF .. 1 pF;
#                             standard-cell pins are 0.5-20 fF)
#   p<k>_value _lo _ref       a constraint skew (_ref: the relaxed delay): |v| below the window
#   p<k>_err, p<k>_runs       small non-negative integers (status code, number of runs)
namespace eval ::impulse::run {
    variable NUMBER {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]{2,3})?$}
    variable MAX_ENERGY 10e-12
    variable MIN_CAP 1e-17
    variable MAX_CAP 1e-12
}

# check_ranges DECK RESULTS -- fail (naming DECK, the result and the bound) unless every
# result is within the bounds stated above. DECK's text gives the session window and VDD.
proc ::impulse::run::check_ranges {deck res} {
    variable MAX_ENERGY; variable MIN_CAP; variable MAX_CAP
    set window {}
    set vdd 1.2
    if {[file readable $deck] && ![file isdirectory $deck]} {
        set text [::impulse::util::read_file $deck]
        foreach {- t} [regexp -all -inline -line {^\s*tran\s+\S+\s+(\S+)} $text] {
            if {![catch {spice_number $t} v] && ($window eq "" || $v > $window)} { set window $v }
        }
        if {[regexp -line {^vvdd\s+\S+\s+0\s+(\S+)} $text -> v] && ![catch {spice_number $v} v]} { set vdd $v }
        foreach {- k s} [regexp -all -inline -line {^\* point (\d+): slew (\S+)} $text] {
            if {![catch {spice_number $s} v]} { set slew($k) $v }
        }
    }
    set wtext [expr {$window eq "" ? "" : " (session window [format %.6g $window] s)"}]
    dict for {n v} $res {
        if {[regexp {^p([0-9]+)_(delay|tran)$} $n -> k what]} {
            # A delay may be negative at a slow input edge (the output crosses 50% before the
            # input does: sg13g2_ebufn_2's enable at 2.5 ns, -0.4 ps; the kit's own tables
            # carry 331 negative entries), but never before the input edge starts: half its
            # 0-100% ramp (slew / 0.6) before the 50% point. Where the deck names no slew
            # for the point, a delay must be positive.
            set floor [expr {$what eq "delay" && [info exists slew($k)] ? -0.5 * $slew($k) / 0.6 : 0.0}]
            if {$v <= $floor || ($window ne "" && $v >= $window)} {
                set lo [expr {$floor < 0 ? "above [format %.6g $floor] s (half the input ramp before its 50% point)" : "positive"}]
                ::impulse::util::fail 0515 "$deck: result $n = $v s: a [expr {$what eq "tran" ? "transition" : "delay"}] must be $lo and below the session window$wtext"
            }
        } elseif {[regexp {^p[0-9]+_(value|lo|ref)$} $n]} {
            if {$window ne "" && abs($v) >= $window} {
                ::impulse::util::fail 0515 "$deck: result $n = $v s: a constraint skew must lie inside the session window$wtext"
            }
        } elseif {[regexp {^p[0-9]+_(err|runs)$} $n -> what]} {
            if {$v != round($v) || $v < ($what eq "runs" ? 1 : 0) || $v > 1e5} {
                ::impulse::util::fail 0515 "$deck: result $n = $v: must be a [expr {$what eq "runs" ? "positive" : "non-negative"}] integer"
            }
        } elseif {$n in {qrise qfall}} {
            set c [expr {abs($v) / $vdd}]
            if {$c < $MIN_CAP || $c > $MAX_CAP} {
                ::impulse::util::fail 0516 "$deck: result $n = $v C: pin capacitance [format %.4g $c] F outside \[$MIN_CAP, $MAX_CAP\] F"
            }
        } elseif {[regexp {^(.*)_qi$} $n -> p] && [dict exists $res ${p}_y1] && [dict exists $res ${p}_y2] && [dict exists $res ${p}_yi]} {
            set e [expr {$vdd * $v}]
            if {abs($e) > $MAX_ENERGY} {
                ::impulse::util::fail 0517 "$deck: result $n = $v C: window energy [format %.4g $e] J beyond +-[format %g $MAX_ENERGY] J"
            }
            set tm $::impulse::power::TM; set ry $::impulse::power::RY; set cy $::impulse::power::CY
            set em [expr {$tm * ([dict get $res ${p}_y2] - [dict get $res ${p}_y1] + [dict get $res ${p}_yi] / ($ry * $cy))}]
            if {abs($em) > $MAX_ENERGY} {
                ::impulse::util::fail 0517 "$deck: results ${p}_y1/y2/yi: meter energy [format %.4g $em] J beyond +-[format %g $MAX_ENERGY] J"
            }
        }
    }
}

# first_error LOG FALLBACK -- the first line of an ngspice log that reads as an error.
proc ::impulse::run::first_error {out fallback} {
    foreach line [split $out \n] {
        if {[regexp -nocase {error|abort|too small|fail} $line]} { return [string trim $line] }
    }
    return [string trim [lindex [split $fallback \n] 0]]
}
