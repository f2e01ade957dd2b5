# impulse::detect -- detectors that compare a written Liberty file with direct ngspice runs,
# arc by arc, and the fault-planting helpers of the landing check (issue 9). Each detector
# returns values (errors) that a caller holds against a tolerance; nothing here decides
# pass or fail by itself except `over`.
namespace eval ::impulse::detect {
    namespace export fault_netlist with_netlist table_vs_direct sense_errors cap_errors over
    # The direct-run bar of the statement: a table and a direct run agree within 5%.
    variable TOL 0.05
}

# fault_netlist CELL DEVICE FACTOR -- a copy of the kit's cell netlist, written under
# work/faults/ (outside the repo), in which DEVICE of CELL has its length multiplied by
# FACTOR. Returns the copy's path. Fails if the cell or device is not found.
proc ::impulse::detect::fault_netlist {cell device factor} {
    set src [::impulse::kit::stdcell_spice]
    set lines [split [::impulse::util::read_file $src] \n]
    set in 0; set done 0
    set out {}
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} { set in 1 }
        if {$in && [regexp -nocase {^\.ends} $line]} { set in 0 }
        if {$in && [lindex $line 0] eq $device} {
            if {![regexp {\ml=([0-9.]+)n\M} $line -> l]} { ::impulse::util::fail 0906 "$src: $cell $device has no l=...n" }
            regsub {\ml=[0-9.]+n\M} $line "l=[format %.2f [expr {$l * $factor}]]n" line
            incr done
        }
        lappend out $line
    }
    if {$done != 1} { ::impulse::util::fail 0906 "$src: device $device not found once in $cell (found $done)" }
    set path [file join [::impulse::util::workdir faults] $cell.$device.l$factor.spice]
    ::impulse::util::write_atomic $path [join $out \n]
    return $path
}

# with_netlist PATH SCRIPT -- run SCRIPT (in the caller) with decks including PATH.
proc ::impulse::detect::with_netlist {path script} {
    set old $::impulse::kit::netlist_override
    set ::impulse::kit::netlist_override $path
    try {
        uplevel 1 $script
    } finally {
        set ::impulse::kit::netlist_override $old
    }
}

# desc CELL -- the cell description with its name.
proc ::impulse::detect::desc {cell} {
    return [dict merge [::impulse::cell::get $cell] [list name $cell]]
}

# table_vs_direct LIBDIR CELL ARCIDX DIR POINTS -- relative errors, per point, of the
# Liberty file LIBDIR/CELL.lib (bilinear interpolation, as OpenSTA does) against direct runs
# of arc ARCIDX of the cell description in direction DIR at POINTS ({slew load} ...).
# Returns {delay {e ...} transition {e ...}}, e = (table - direct) / direct.
proc ::impulse::detect::table_vs_direct {libdir cell arcidx dir points} {
    set d [desc $cell]
    set arc [lindex [dict get $d arcs] $arcidx]
    set entries [::impulse::compare::tables [::impulse::compare::our_cell tt $cell $libdir] tt]
    # One job per stimulus of the arc, merged as the tables are (impulse::char::worst).
    set jobs [::impulse::char::arc_jobs $d tt $arcidx $dir $points .detect[clock clicks]]
    set vals [::impulse::char::worst_values $jobs [::impulse::engine::run_jobs $jobs] $d]
    set out {}
    foreach {kind table} [list delay cell_$dir transition ${dir}_transition] {
        set e [::impulse::compare::find_table $entries $arc $table $libdir/$cell.lib]
        set errs {}
        foreach pt $points v $vals {
            lassign $pt slew load
            set direct [lindex $v [expr {$kind eq "delay" ? 0 : 1}]]
            set tab [::impulse::compare::interp [dict get $e index_1] [dict get $e index_2] [dict get $e values] $slew $load]
            lappend errs [expr {($tab - $direct) / abs($direct)}]
        }
        dict set out $kind $errs
    }
    return $out
}

# sense_errors LIBDIR CELL -- for every arc of CELL's Liberty file whose timing_sense is
# positive_unate or negative_unate: drive the related pin with a rising edge (the other
# inputs as the description's arc stimulus holds them) and compare the output's final level
# with the level the written sense implies. Returns {arcname error ...}, error =
# |implied - measured| / VDD (0 when the sense is right, ~1 when it is wrong).
proc ::impulse::detect::sense_errors {libdir cell} {
    set d [desc $cell]
    set entries [::impulse::compare::tables [::impulse::compare::our_cell tt $cell $libdir] tt]
    set vdd [dict get [::impulse::kit::corner tt] voltage]
    set out {}
    set i 0
    foreach arc [dict get $d arcs] {
        # The stimulus whose measured edge on the related pin is a rise.
        set dir {}
        foreach dd {rise fall} {
            if {[dict exists $arc $dd] && [lindex [dict get $arc $dd edge] 1] eq "r"} { set dir $dd }
        }
        set e [::impulse::compare::find_table $entries $arc cell_rise $libdir/$cell.lib]
        set sense [dict get $e timing_sense]
        if {$dir eq "" || $sense ni {positive_unate negative_unate}} { incr i; continue }
        set job [::impulse::char::arc_job $d tt $i $dir {{5e-11 1e-14}} .sense[clock clicks]]
        # Read the levels directly: point_values would (rightly) fail on a wrong direction.
        set res [dict get [::impulse::engine::run_jobs [list $job]] [dict get $job id]]
        set measured [dict get $res p0_v1]
        set implied [expr {$sense eq "positive_unate" ? $vdd : 0.0}]
        dict set out "[dict get $arc related]->[dict get $arc pin]" [expr {abs($implied - $measured) / $vdd}]
        incr i
    }
    return $out
}

# cap_errors LIBDIR CELL -- relative errors of the Liberty rise/fall_capacitance of every
# input against a direct run of the same method (impulse::char::cap_job).
# Returns {PIN.rise e PIN.fall e ...}.
proc ::impulse::detect::cap_errors {libdir cell} {
    set d [desc $cell]
    set entries [::impulse::compare::tables [::impulse::compare::our_cell tt $cell $libdir] tt]
    set jobs [lmap pin [dict keys [dict get $d inputs]] { ::impulse::char::cap_job $d tt $pin }]
    set res [::impulse::engine::run_jobs $jobs]
    set out {}
    foreach job $jobs pin [dict keys [dict get $d inputs]] {
        set caps [::impulse::char::pin_caps $job [dict get $res [dict get $job id]]]
        foreach dir {rise fall} {
            set want [dict get $caps ${dir}_capacitance]
            set e [lsearch -inline -glob [lmap x $entries {
                expr {[dict get $x pin] eq $pin && [dict get $x table] eq "${dir}_capacitance" ? $x : ""}
            }] ?*]
            if {$e eq ""} { ::impulse::util::fail 0907 "$libdir/$cell.lib: pin $pin has no ${dir}_capacitance" }
            set have [lindex [dict get $e values] 0 0]
            dict set out $pin.$dir [expr {($have - $want) / $want}]
        }
    }
    return $out
}

# over ERRORS ?TOL? -- the entries of a flat {name error ...} or list of errors whose
# magnitude exceeds TOL (default the 5% direct bar).
proc ::impulse::detect::over {errs {tol {}}} {
    variable TOL
    if {$tol eq ""} { set tol $TOL }
    return [lmap e $errs { expr {abs($e) > $tol ? $e : [continue]} }]
}
