# bench/captime.tcl -- the timing capacitance's method and measured spread (issue 22): for
# every input pin of CELLS (default: every cell of liberty/tt with a pin the timing method
# measures, impulse::captime::measured), the charge
# capacitance, the transition-matched timing capacitance per direction with its spread over the
# pin's states and over the conditions (driver and companion load), the delay- and
# transition-matched halves, and, for comparison only, the kit's values. The sessions are
# the characterisation's own (impulse::captime::job, impulse::char::cap_job: cached after
# `impulse capacitance`). Writes reports/captime.md.
#   tclsh bench/captime.tcl ?-j N? ?-report FILE? ?CELL ...?
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

proc ff {x} { format %.3f [expr {$x * 1e15}] }
proc mean {l} { expr {[tcl::mathop::+ {*}$l] / double([llength $l])} }

# kit_caps CELL -- pin -> {rise R rise_range {A B} fall F fall_range {A B}} in F from the kit's
# tt Liberty (comparison only).
proc kit_caps {cell} {
    set out {}
    if {[catch {impulse::compare::kit_cell tt $cell} node]} { return {} }
    foreach p [impulse::liberty::find [lindex $node 3] g pin] {
        set kids [lindex $p 3]
        set d {}
        foreach dir {rise fall} {
            set v [impulse::liberty::value $kids ${dir}_capacitance]
            if {$v ne ""} { dict set d $dir [expr {$v * 1e-12}] }
            set r [lindex [impulse::liberty::find $kids c ${dir}_capacitance_range] 0 2]
            if {[llength $r] == 2} { dict set d ${dir}_range [lmap x $r { expr {$x * 1e-12} }] }
        }
        dict set out [impulse::liberty::unq [lindex $p 2 0]] $d
    }
    return $out
}

proc main {argv} {
    set jobs_n {}; set report [file join $::root reports captime.md]; set cells {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -j { set jobs_n [list -j [lindex $argv [incr i]]] }
            -report { set report [lindex $argv [incr i]] }
            default { lappend cells $a }
        }
    }
    if {![llength $cells]} {
        foreach f [lsort [glob -directory [file join $::root liberty tt] *.lib]] {
            set c [file rootname [file tail $f]]
            set d [impulse::cell::get $c]
            if {[llength [lmap p [dict keys [dict get $d inputs]] { expr {[impulse::captime::measured $d $p] ? $p : [continue]} }]]} { lappend cells $c }
        }
    }
    set all {}
    foreach c $cells {
        set d [dict merge [impulse::cell::get $c] [list name $c]]
        lappend all {*}[impulse::captime::cell_jobs $d tt]
    }
    set res [impulse::engine::run_jobs $all {*}$jobs_n]
    set rows {}
    set spread_state {}; set spread_cond {}; set dt {}; set below {}; set vskit {}; set vskitmax {}
    foreach {qj tj} $all {
        set q [impulse::char::pin_caps $qj [dict get $res [dict get $qj id]]]
        set t [impulse::captime::values $tj [dict get $res [dict get $tj id]]]
        lassign [split [dict get $tj id] .] cell
        set pin [dict get $tj pin]
        set kit [kit_caps $cell]
        foreach dir {rise fall} {
            set v [dict get $t $dir]
            set nom [dict get $v nominal]
            set ss [expr {([dict get $v max] - [dict get $v min]) / $nom}]
            # Over conditions: per state, the spread of the per-condition values.
            set sc 0.0; set cd {}; set ct {}
            foreach s [dict get $v states] {
                set per [dict get $s tran]
                set sc [expr {max($sc, ([tcl::mathfunc::max {*}$per] - [tcl::mathfunc::min {*}$per]) / [dict get $s C])}]
                lappend cd {*}[dict get $s delay]; lappend ct {*}[dict get $s tran]
            }
            set ch [dict get $q ${dir}_capacitance]
            lappend spread_state $ss; lappend spread_cond $sc
            lappend dt [expr {([mean $ct] - [mean $cd]) / $nom}]
            lappend below [expr {($nom - $ch) / $ch}]
            set kr ""; set kn ""
            if {[dict exists $kit $pin $dir]} {
                set kn [dict get $kit $pin $dir]
                lappend vskit [expr {($nom - $kn) / $kn}]
                if {[dict exists $kit $pin ${dir}_range]} {
                    set kr [dict get $kit $pin ${dir}_range]
                    lappend vskitmax [expr {([dict get $v max] - [lindex $kr 1]) / [lindex $kr 1]}]
                }
            }
            lappend rows [format "| %s | %s | %s | %s | %s | %s..%s | %.1f%% | %.1f%% | %s | %s | %s |" [string map {sg13g2_ {}} $cell] $pin $dir \
                [ff $ch] [ff $nom] [ff [dict get $v min]] [ff [dict get $v max]] [expr {100 * $ss}] [expr {100 * $sc}] \
                "[ff [mean $cd]] / [ff [mean $ct]]" [expr {$kn eq "" ? "" : [ff $kn]}] [expr {$kr eq "" ? "" : "[ff [lindex $kr 0]]..[ff [lindex $kr 1]]"}]]
        }
    }
    set n [llength $spread_state]
    set md "# Timing capacitance: method and measured spread\n\n"
    append md "    tclsh bench/captime.tcl    (the characterisation's own sessions; cached after `impulse capacitance`)\n\n"
    append md "Method (lib/impulse/captime.tcl, templates/captime_*.sp): a kit [string map {sg13g2_ {}} $::impulse::captime::DRIVER] drives a net carrying a companion capacitor\n"
    append md "and either the real pin (one instance per state of the cell's other inputs: every combination\n"
    append md "for a combinational cell; the capacitance state and each other input flipped for a sequential one;\n"
    append md "the receiving cell's outputs loaded with [ff $::impulse::captime::RX_LOAD] fF) or a plain capacitor from a ladder of\n"
    append md "[llength $::impulse::captime::LADDER] values, all in one transient. Conditions (driver input slew / companion): "
    append md "[join [lmap c $::impulse::captime::CONDITIONS { format "%.1f ps / %.0f fF" [expr {[lindex $c 0] * 1e12}] [expr {[lindex $c 1] * 1e15}] }] {, }]"
    append md " (the net's 20-80% transition spans about 30-170 ps, as on gcd's nets). Per case, the capacitor\n"
    append md "that gives the driver the same 50%-50% delay and the one that gives the net the same 20-80%\n"
    append md "transition (linear between rungs); their mean is the case's value. Per state: the mean over the\n"
    append md "conditions. Written: rise/fall_capacitance the mean over the states, rise/fall_capacitance_range\n"
    append md "the smallest and largest state (OpenSTA: largest on max paths, smallest on min paths), capacitance\n"
    append md "the larger direction. The charge capacitance (the whole charge per volt, ramp start to 1 ns after,\n"
    append md "the previous method) stays in the file as `charge_capacitance`, and\n"
    append md "(charge_rise - max(range maxima)) * VDD^2 per cycle is added to the pin's rise_power (every\n"
    append md "internal_power group of the pin; one made where the pin had none), so OpenSTA's switching plus\n"
    append md "internal power still books the whole charge.\n\n"
    set without [lmap c $cells { expr {[string first charge_capacitance [impulse::util::read_file [file join $::root liberty tt $c.lib]]] < 0 ? $c : [continue]} }]
    if {[llength $without]} {
        append md "Measured here but not in its file (which keeps the charge capacitance): [join $without {, }] (the ranges and\n"
        append md "charge attribute would take it over the 50 KB rule; UNMET.md).\n\n"
    }
    append md "## Spread over $n pin directions ([llength $cells] cells)\n\n| figure | median | largest |\n|---|---|---|\n"
    foreach {label l} [list "range over states (max - min) / nominal" $spread_state "over conditions, worst state" $spread_cond \
        "transition-matched - delay-matched, / nominal" $dt "timing nominal vs charge" $below "timing nominal vs kit nominal (comparison only)" $vskit \
        "timing range max vs kit range max (comparison only)" $vskitmax] {
        if {![llength $l]} continue
        set s [lsort -real $l]
        set big [lindex [lsort -real -decreasing [lmap x $l {expr {abs($x)}}]] 0]
        append md [format "| %s | %+.1f%% | %.1f%% |\n" $label [expr {100 * [lindex $s [expr {[llength $s] / 2}]]}] [expr {100 * $big}]]
    }
    append md "\n## Per pin (fF)\n\n| cell | pin | edge | charge | timing | range | states | conditions | delay / transition matched | kit | kit range |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    append md [join $rows \n]\n
    impulse::util::write_atomic $report $md
    puts [string range $md 0 [string first "## Per pin" $md]]
}

if {[catch {main $argv} msg opts]} {
    if {[dict get $opts -errorcode] eq "IMPULSE"} { puts stderr "captime: $msg"; exit 1 }
    puts stderr "captime: internal error: $::errorInfo"; exit 3
}
