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

# cap_errors LIBDIR CELL -- relative errors of the Liberty pin capacitances of every input
# against direct runs of the same methods: rise/fall_capacitance and the ends of
# rise/fall_capacitance_range against the timing capacitance (impulse::captime::job), and
# charge_capacitance against the charge one (impulse::char::cap_job, rising). A file written
# before the timing capacitance (no charge_capacitance) has its rise/fall_capacitance
# compared with the charge. Returns {PIN.rise e PIN.fall e PIN.rise_min e .. PIN.charge e ...}.
proc ::impulse::detect::cap_errors {libdir cell} {
    set d [desc $cell]
    set path [file join $libdir $cell.lib]
    set caps [::impulse::bench::lib_pin_caps $path]
    set nodes [::impulse::liberty::parse [::impulse::util::read_file $path] $path]
    set scale [::impulse::liberty::unit_scale [lindex [::impulse::liberty::find [lindex $nodes 0 3] c capacitive_load_unit] 0 2]]
    set jobs {}
    foreach pin [dict keys [dict get $d inputs]] {
        lappend jobs [::impulse::char::cap_job $d tt $pin] [::impulse::captime::job $d tt $pin]
    }
    set res [::impulse::engine::run_jobs $jobs]
    set out {}
    foreach {qj tj} $jobs pin [dict keys [dict get $d inputs]] {
        set q [::impulse::char::pin_caps $qj [dict get $res [dict get $qj id]]]
        set t [::impulse::captime::values $tj [dict get $res [dict get $tj id]]]
        set kids {}
        foreach c [::impulse::liberty::find [lindex $nodes 0 3] g cell] {
            foreach p [::impulse::liberty::find [lindex $c 3] g pin] {
                if {[::impulse::liberty::unq [lindex $p 2 0]] eq $pin} { set kids [lindex $p 3] }
            }
        }
        set charge [::impulse::liberty::value $kids $::impulse::captime::ATTR]
        foreach dir {rise fall} {
            set have [::impulse::liberty::value $kids ${dir}_capacitance]
            if {$have eq ""} { ::impulse::util::fail 0907 "$path: pin $pin has no ${dir}_capacitance" }
            set want [expr {$charge eq "" ? [dict get $q ${dir}_capacitance] : [dict get $t $dir nominal]}]
            dict set out $pin.$dir [expr {($have * $scale - $want) / $want}]
            if {$charge eq ""} continue
            set range [lindex [::impulse::liberty::find $kids c ${dir}_capacitance_range] 0 2]
            if {[llength $range] != 2} { ::impulse::util::fail 0908 "$path: pin $pin has no ${dir}_capacitance_range" }
            foreach end {min max} x $range {
                dict set out $pin.${dir}_$end [expr {($x * $scale - [dict get $t $dir $end]) / [dict get $t $dir $end]}]
            }
        }
        if {$charge ne ""} {
            dict set out $pin.charge [expr {($charge * $scale - [dict get $q rise_capacitance]) / [dict get $q rise_capacitance]}]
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
