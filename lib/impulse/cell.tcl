# impulse::cell -- cell descriptions as data, one file per cell under cells/<cell>.tcl.
#
# A description is a dict (see cells/sg13g2_dfrbp_1.tcl for a full one):
#   ports        the kit .subckt port order, exactly (checked by check_netlist)
#   inputs       PIN -> attribute dict. `clock 1` marks a clock pin; every other key is
#                written as a Liberty pin attribute (nextstate_type, clock_gate_enable_pin ...)
#   outputs      PIN -> attribute dict; `function` (Liberty syntax) plus other Liberty attributes
#   arcs         list of timing arcs, one per Liberty timing group (keys: pin related
#                timing_type timing_sense when sdf_cond rise fall; rise/fall are stimuli
#                {init {PIN 0|1 ...} pre {{PIN level} ...} edge {RELATED r|f}}); optional
#                `also {rise|fall {STIMULUS ...}}`: more states of the pins the arc does not
#                name (e.g. CLK high as well as low under a reset edge). The arc's table is
#                then the worst case over all its stimuli, point by point (impulse::char::worst)
#   capacitance  PIN -> {init {OTHER_PIN level ...} ?method transient|quasistatic?}: the quiet
#                state of the other driven pins (inputs and inouts); method (default transient)
#                picks the measurement: impulse::char::cap_job's charge over a ramp, or
#                impulse::passive::cap_job's small-signal C(V) integrated over 0..VDD (for a
#                pin whose models stop a transient: the antenna diode)
#   inouts       (optional) PIN -> attribute dict: bidirectional pins (Liberty direction inout),
#                every key written as a Liberty pin attribute (driver_type bus_hold ...); no arc
#                names them. Every input or inout pin has a capacitance state
#   leakage_method (optional) meter (default: impulse::power::leak_jobs, the VDD meter over a
#                long transient) or op (impulse::passive: an operating point per state, the
#                power of every source, pin sources included: a cell whose pins are not gates)
#   held         (optional) PIN -> {init {OTHER_PIN level ...} pre {{PIN level} ...}}: a state
#                in which PIN (an input or inout) toggles with every output held, for pin power
#                (impulse::power::pin_job); a pin without one has no input-pin power.
#                Or PIN -> a list of states by class, {{when W init .. pre .. ?edges rf|f?} ..}:
#                the first is the base state (the pin energy the arcs take out of their events),
#                `edges f` measures the fall alone (pre leaves PIN at 1; its rise is the base
#                state's: the rise in that state is an arc's event); `arc OUT` (with edges f)
#                lets OUT switch through PIN's arc, and the class books the state's energy less
#                that arc's table at the idle load (what the state costs beyond the arc's own
#                stimulus, e.g. a clock gate's latch flipping as GCLK falls); `arc {Q Q_N}`
#                lets both switch and takes both arcs out (a flop's Q and Q_N, one event).
#                The whens (Liberty syntax over
#                pins and outputs) must cover every state exactly once (checked): OpenSTA adds
#                every internal_power group of a pin weighted by the probability of its when
#                (a group without when at weight 1), so classes must partition (held_states).
#                States with the same when are histories of one state (a hidden node charged
#                either way): the state books their mean
# Optional, for the Liberty writer only:
#   state        list of Liberty state groups, each {KIND ARGS ATTRS}: KIND is ff, latch or
#                statetable; ARGS its group arguments; ATTRS an ordered attribute dict
#                (statetable: {table {ROW ...}})
#   test_cell    {state {...as above...} pins {PIN {attr value ...} ...}}
#   cell_attrs   ordered dict of cell-level Liberty attributes (clock_gating_integrated_cell ...)
#   state_nodes  NODE -> what it holds, read from the netlist (documentation; not used by code)
namespace eval ::impulse::cell {
    namespace export define get names check_netlist
    variable cells [dict create]
    variable loading {}
}

# dir -- the folder holding the cell description files.
proc ::impulse::cell::dir {} { return [file join $::impulse::root cells] }

# define NAME DICT -- check DICT against the schema above and store it under NAME. Lines of
# DICT's text starting with # are comments.
# Returns NAME. Fails (naming the file being loaded) on any inconsistency.
proc ::impulse::cell::define {name desc} {
    variable cells
    variable loading
    set where [expr {$loading ne "" ? $loading : "cell $name"}]
    # Comment lines inside the description's text are comments, not dict words.
    set desc [regsub -all -line {^\s*#.*$} $desc {}]
    foreach k {ports inputs outputs arcs capacitance} {
        if {![dict exists $desc $k]} { ::impulse::util::fail 0301 "$where: cell $name has no '$k'" }
    }
    set ins [dict keys [dict get $desc inputs]]
    set outs [dict keys [dict get $desc outputs]]
    if {[catch {dict keys [opt $desc inouts {}]} ios]} { ::impulse::util::fail 0301 "$where: cell $name: 'inouts' is not a dict of PIN {attributes}" }
    foreach p [concat $ins $outs $ios] {
        if {$p ni [dict get $desc ports]} { ::impulse::util::fail 0301 "$where: pin $p is not a port of $name" }
        if {([expr {$p in $ins}] + [expr {$p in $outs}] + [expr {$p in $ios}]) > 1} { ::impulse::util::fail 0301 "$where: pin $p of $name is named twice among inputs, outputs and inouts" }
    }
    foreach p [dict get $desc ports] {
        if {$p ni $ins && $p ni $outs && $p ni $ios && $p ni {VDD VSS}} {
            ::impulse::util::fail 0301 "$where: port $p of $name is neither input, output, inout nor supply"
        }
    }
    if {[opt $desc leakage_method meter] ni {meter op}} { ::impulse::util::fail 0301 "$where: leakage_method must be meter or op, got '[dict get $desc leakage_method]'" }
    set i 0
    foreach arc [dict get $desc arcs] {
        incr i
        set tag "$where: arc $i ([opt $arc related ?]->[opt $arc pin ?])"
        foreach k {pin related timing_type timing_sense} {
            if {![dict exists $arc $k]} { ::impulse::util::fail 0302 "$tag has no '$k'" }
        }
        if {[dict get $arc pin] ni $outs} { ::impulse::util::fail 0302 "$tag: pin is not an output" }
        if {[dict get $arc related] ni $ins} { ::impulse::util::fail 0302 "$tag: related is not an input" }
        set n 0
        foreach dir {rise fall} {
            if {![dict exists $arc $dir]} continue
            incr n
            check_stimulus "$tag $dir" $ins [dict get $arc related] [dict get $arc $dir]
        }
        if {$n == 0} { ::impulse::util::fail 0302 "$tag has neither rise nor fall stimulus" }
        if {[dict exists $arc also]} {
            dict for {dir stims} [dict get $arc also] {
                if {![dict exists $arc $dir]} { ::impulse::util::fail 0302 "$tag: 'also' has $dir stimuli but the arc has no $dir" }
                foreach st $stims {
                    check_stimulus "$tag also $dir" $ins [dict get $arc related] $st
                    # A non_unate arc's output edge comes from either edge of the related pin.
                    set same [expr {[dict get $arc timing_sense] eq "non_unate" ? [lindex [dict get $st edge] 0] eq [lindex [dict get $arc $dir edge] 0] : [dict get $st edge] eq [dict get $arc $dir edge]}]
                    if {!$same} {
                        ::impulse::util::fail 0302 "$tag also $dir: edge {[dict get $st edge]} differs from the arc's {[dict get $arc $dir edge]}"
                    }
                }
            }
        }
    }
    set driven [concat $ins $ios]
    foreach p $driven {
        if {![dict exists $desc capacitance $p init]} { ::impulse::util::fail 0303 "$where: no capacitance state for [expr {$p in $ios ? "inout" : "input"}] $p" }
        set init [dict get $desc capacitance $p init]
        set others [lsearch -all -inline -not -exact $driven $p]
        if {[lsort [dict keys $init]] ne [lsort $others]} {
            ::impulse::util::fail 0303 "$where: capacitance state of $p must set exactly {$others}, got {[dict keys $init]}"
        }
        set m [opt [dict get $desc capacitance $p] method transient]
        if {$m ni {transient quasistatic}} { ::impulse::util::fail 0303 "$where: capacitance method of $p must be transient or quasistatic, got '$m'" }
    }
    if {[dict exists $desc held]} {
        dict for {p h} [dict get $desc held] {
            if {$p ni $driven} { ::impulse::util::fail 0304 "$where: held state for $p, which is not an input or inout" }
            set states [held_states "$where: held state of $p" $h]
            foreach st $states {
                foreach o [dict get $st arc] {
                    if {$o ni $outs} { ::impulse::util::fail 0304 "$where: held state of $p: arc $o is not an output" }
                }
                set init [dict get $st init]
                dict set init $p 0
                set edir [expr {[dict get $st edges] eq "f" ? "f" : "r"}]
                check_stimulus "$where: held state of $p [dict get $st when]" $driven $p [dict create init $init pre [dict get $st pre] edge [list $p $edir]]
            }
            # States with one when are histories of one state (impulse::power::assemble).
            if {[llength $states] > 1} { check_partition "$where: held states of $p" [lsort -unique [lmap st $states { dict get $st when }]] [concat $ins $outs] }
        }
    }
    dict set cells $name $desc
    return $name
}

# held_states TAG H -- a `held` entry (either form) as a list of states {when W init I pre P
# edges rf|f}; the old form {init .. pre ..} is one state with no when. Fails naming TAG on a
# malformed entry.
proc ::impulse::cell::held_states {tag h} {
    if {[lindex $h 0] in {init pre}} {
        if {[catch {dict get $h init}] || [catch {dict get $h pre}]} { ::impulse::util::fail 0304 "$tag: needs init and pre" }
        return [list [dict create when {} init [dict get $h init] pre [dict get $h pre] edges rf arc {}]]
    }
    set out {}
    foreach st $h {
        if {[catch {dict size $st}] || ![dict exists $st when] || ![dict exists $st init] || ![dict exists $st pre]} {
            ::impulse::util::fail 0304 "$tag: each state needs when, init and pre, got {$st}"
        }
        set e [opt $st edges rf]
        if {$e ni {rf f}} { ::impulse::util::fail 0304 "$tag: edges must be rf or f, got '$e'" }
        if {$e eq "f" && ![llength $out]} { ::impulse::util::fail 0304 "$tag: the first (base) state must measure both edges" }
        set a [opt $st arc {}]
        if {$a ne "" && $e ne "f"} { ::impulse::util::fail 0304 "$tag: a state with 'arc' must have 'edges f'" }
        lappend out [dict create when [dict get $st when] init [dict get $st init] pre [dict get $st pre] edges $e arc $a]
    }
    if {![llength $out]} { ::impulse::util::fail 0304 "$tag: no state" }
    return $out
}

# check_partition TAG WHENS PINS -- every assignment of the PINS named in WHENS makes exactly
# one of WHENS true (else OpenSTA, which sums the groups weighted by their whens' duty, would
# count a state twice or not at all). Fails naming TAG and the assignment.
proc ::impulse::cell::check_partition {tag whens pins} {
    set vars [lmap p $pins { expr {[lsearch -regexp $whens "(^|\\W)${p}(\\W|\$)"] >= 0 ? $p : [continue]} }]
    set n [llength $vars]
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set lv {}
        foreach v $vars b [split [format %0${n}b $m] {}] { if {$v ne ""} { dict set lv $v $b } }
        if {$n == 0} { set lv {} }
        set hits 0
        foreach w $whens {
            if {[catch {::impulse::derive::eval_function $w $lv} r]} { ::impulse::util::fail 0304 "$tag: cannot read when '$w'" }
            incr hits $r
        }
        if {$hits != 1} {
            ::impulse::util::fail 0304 "$tag: $hits of the whens {[join $whens {; }]} hold at {$lv} (they must partition the states)"
        }
    }
}

# check_stimulus TAG INPUTS RELATED STIM -- init sets every input to 0/1, pre events name
# inputs, edge is {RELATED r|f} and actually changes RELATED's level. Returns nothing.
proc ::impulse::cell::check_stimulus {tag ins related stim} {
    foreach k {init pre edge} {
        if {![dict exists $stim $k]} { ::impulse::util::fail 0305 "$tag: stimulus has no '$k'" }
    }
    set init [dict get $stim init]
    if {[lsort [dict keys $init]] ne [lsort $ins]} {
        ::impulse::util::fail 0305 "$tag: init must set exactly {$ins}, got {[dict keys $init]}"
    }
    set lv $init
    foreach ev [dict get $stim pre] {
        lassign $ev p l
        if {$p ni $ins || $l ni {0 1}} { ::impulse::util::fail 0305 "$tag: bad pre event {$ev}" }
        dict set lv $p $l
    }
    lassign [dict get $stim edge] p e
    if {$p ne $related || $e ni {r f}} { ::impulse::util::fail 0305 "$tag: edge must be {$related r|f}, got {[dict get $stim edge]}" }
    if {[dict get $lv $p] != ($e eq "r" ? 0 : 1)} {
        ::impulse::util::fail 0305 "$tag: $p is already [dict get $lv $p] before its '$e' edge"
    }
}

# opt DICT KEY DEFAULT -- DICT's KEY, or DEFAULT when absent (Tcl 8.6 has no dict getdef).
proc ::impulse::cell::opt {d k def} { expr {[dict exists $d $k] ? [dict get $d $k] : $def} }

# get NAME -- the description of NAME, loading cells/NAME.tcl on first use.
proc ::impulse::cell::get {name} {
    variable cells
    variable loading
    if {[dict exists $cells $name]} { return [dict get $cells $name] }
    set path [file join [dir] $name.tcl]
    if {![regexp {^[A-Za-z0-9_]+$} $name] || ![file exists $path]} {
        ::impulse::util::fail 0306 "unknown cell '$name' (no cells/$name.tcl)"
    }
    set loading $path
    try {
        set code [catch { namespace eval ::impulse::cell [list source $path] } msg opts]
    } finally { set loading {} }
    if {$code == 1} {
        if {[dict get $opts -errorcode] eq "IMPULSE"} { return -options $opts $msg }
        # A Tcl error in the description (unbalanced braces, an unknown command): one line
        # with the file and the line Tcl reports, not a stack trace.
        set line ?
        regexp {\(file "[^"]*" line ([0-9]+)\)} [dict get $opts -errorinfo] -> line
        ::impulse::util::fail 0307 "$path:$line: Tcl error in the cell description: $msg"
    }
    if {![dict exists $cells $name]} { ::impulse::util::fail 0308 "$path: does not define cell $name" }
    # A description whose ports differ from the kit's .subckt would wire every deck wrongly:
    # checked here, so before any simulation of the cell.
    if {[catch {check_netlist $name} msg opts]} {
        dict unset cells $name
        return -options $opts $msg
    }
    return [dict get $cells $name]
}

# names -- every cell that has a description file, sorted.
proc ::impulse::cell::names {} {
    lsort [lmap f [glob -nocomplain -directory [dir] *.tcl] { file rootname [file tail $f] }]
}

# sequential -- the described cells with constraint probes (flops, latches, clock gates).
proc ::impulse::cell::sequential {} {
    lmap c [names] { expr {[dict exists [get $c] constraints] ? $c : [continue]} }
}

# subckt_ports NAME ?SPICE? -- the port list of `.subckt NAME` in the kit's netlist
# (continuation lines joined). Fails if the subckt is missing.
proc ::impulse::cell::subckt_ports {name {spice {}}} {
    variable subckts
    if {$spice eq ""} { set spice [::impulse::kit::stdcell_spice] }
    # Every .subckt line of the file, read once per file version (the kit netlist is ~1 MB).
    if {![file readable $spice] || [file isdirectory $spice]} { ::impulse::util::read_file $spice }
    set id [list $spice [file mtime $spice] [file size $spice]]
    if {![info exists subckts($id)]} {
        set text [string map {"\n+" " "} [::impulse::util::read_file $spice]]
        set table {}
        foreach {- n rest} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $text] {
            if {![dict exists $table $n]} { dict set table $n $rest }
        }
        set subckts($id) $table
    }
    if {![dict exists $subckts($id) $name]} {
        ::impulse::util::fail 0219 "$spice: no .subckt $name"
    }
    # Parameters (name=value) are not ports.
    return [lsearch -all -inline -not -glob [regexp -all -inline {\S+} [dict get $subckts($id) $name]] *=*]
}

# check_netlist NAME -- fail unless the description's ports equal the kit's .subckt ports,
# in order. Returns the port list.
proc ::impulse::cell::check_netlist {name} {
    set ports [dict get [get $name] ports]
    set kit [subckt_ports $name]
    if {$ports ne $kit} {
        ::impulse::util::fail 0309 "[file join [dir] $name.tcl]: ports {$ports} differ from the kit netlist's {$kit}"
    }
    return $ports
}
