# Cell descriptions: ports against the kit netlist, schema checks, lookup errors.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require impulse
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# The default cells are impulse::cell::names (every cells/*.tcl): the one list. Against it, the
# kit: every .subckt of its netlist, read here by text.
set kit_cells [lsort [lmap {- n} [regexp -all -inline -line {^\.subckt\s+(\S+)} \
    [impulse::util::read_file [impulse::kit::stdcell_spice]]] { set n }]]

test cells-1.1 {every cell of the kit netlist has a description, and no description names a cell the kit lacks} -body {
    list [lmap c $kit_cells { expr {$c in [impulse::cell::names] ? [continue] : $c} }] \
        [lmap c [impulse::cell::names] { expr {$c in $kit_cells ? [continue] : $c} }]
} -result {{} {}}

# The description's own port list against the kit's .subckt line: fails when the loader's check
# (check_netlist) raises, and when it wrongly lets a different order through.
foreach c [impulse::cell::names] {
    test cells-ports-$c "$c: the description's ports equal the kit .subckt port order" -body {
        dict get [impulse::cell::get $c] ports
    } -result [impulse::cell::subckt_ports $c]
}

test cells-3.1 {unknown cell is a one-line error} -body {
    impulse::cell::get sg13g2_nosuch_1
} -returnCodes error -result {IMPULSE-0306 unknown cell 'sg13g2_nosuch_1' (no cells/sg13g2_nosuch_1.tcl)}

test cells-3.2 {a name with a path in it is refused the same way} -body {
    impulse::cell::get ../Makefile
} -returnCodes error -result {IMPULSE-0306 unknown cell '../Makefile' (no cells/../Makefile.tcl)}

test cells-3.3 {check_netlist catches a wrong port order} -setup {
    set d [impulse::cell::get sg13g2_inv_1]
    impulse::cell::define test_swapped [dict replace $d ports {A Y VDD VSS}]
    rename ::impulse::cell::subckt_ports ::impulse::cell::subckt_ports_ok
    proc ::impulse::cell::subckt_ports {name {spice {}}} { ::impulse::cell::subckt_ports_ok sg13g2_inv_1 $spice }
} -body {
    impulse::cell::check_netlist test_swapped
} -cleanup {
    rename ::impulse::cell::subckt_ports {}
    rename ::impulse::cell::subckt_ports_ok ::impulse::cell::subckt_ports
    dict unset ::impulse::cell::cells test_swapped
} -returnCodes error -match glob -result {*ports {A Y VDD VSS} differ from the kit netlist's {Y A VDD VSS}}

test cells-3.4 {a stimulus whose init misses an input is refused} -body {
    impulse::cell::define bad_nand {
        ports {Y A B VDD VSS} inputs {A {} B {}} outputs {Y {function !(A&B)}}
        arcs {{pin Y related A timing_type combinational timing_sense negative_unate
               rise {init {A 1} pre {} edge {A f}}}}
        capacitance {A {init {B 1}} B {init {A 1}}}
    }
} -returnCodes error -match glob -result {*arc 1 (A->Y) rise: init must set exactly {A B}*}

test cells-3.5 {an edge that does not change the pin is refused} -body {
    impulse::cell::define bad_inv {
        ports {Y A VDD VSS} inputs {A {}} outputs {Y {function !A}}
        arcs {{pin Y related A timing_type combinational timing_sense negative_unate
               rise {init {A 0} pre {} edge {A f}}}}
        capacitance {A {init {}}}
    }
} -returnCodes error -match glob -result {*A is already 0 before its 'f' edge}

test cells-3.6 {a pin that is not a port is refused} -body {
    impulse::cell::define bad_pin {
        ports {Y A VDD VSS} inputs {A {} Z {}} outputs {Y {function !A}} arcs {} capacitance {}
    }
} -returnCodes error -match glob -result {*pin Z is not a port of bad_pin}

test cells-3.6a {held states by class whose whens overlap are refused (OpenSTA would count the state twice)} -body {
    impulse::cell::define bad_held {
        ports {Y A B VDD VSS} inputs {A {} B {}} outputs {Y {function !(A&B)}}
        arcs {{pin Y related A timing_type combinational timing_sense negative_unate
               rise {init {A 1 B 1} pre {} edge {A f}}}}
        capacitance {A {init {B 1}} B {init {A 1}}}
        held {A {{when {!B} init {B 0} pre {}} {when {!B|Y} init {B 0} pre {}}}}
    }
} -returnCodes error -match glob -result {*held states of A: 2 of the whens {!B; !B|Y} hold at {B 0 Y 0}*}

test cells-3.6b {a fall-only held state whose pin is not high before its edge is refused} -body {
    impulse::cell::define bad_held2 {
        ports {Y A B VDD VSS} inputs {A {} B {}} outputs {Y {function !(A&B)}}
        arcs {{pin Y related A timing_type combinational timing_sense negative_unate
               rise {init {A 1 B 1} pre {} edge {A f}}}}
        capacitance {A {init {B 1}} B {init {A 1}}}
        held {A {{when {!B} init {B 0} pre {}} {when {B} init {B 1} pre {} edges f}}}
    }
} -returnCodes error -match glob -result {*held state of A B*A is already 0 before its 'f' edge}

test cells-3.6c {the flops' held states partition their states, the old form still reads} -body {
    list [llength [impulse::cell::held_states t [dict get [impulse::cell::get sg13g2_dfrbp_1] held CLK]]] \
        [impulse::cell::held_states t {init {A 0} pre {}}]
} -result {5 {{when {} init {A 0} pre {} edges rf arc {}}}}

test cells-3.7 {an `also` state whose edge differs from the arc's is refused} -body {
    impulse::cell::define bad_also {
        ports {Y A B VDD VSS} inputs {A {} B {}} outputs {Y {function !(A&B)}}
        arcs {{pin Y related A timing_type combinational timing_sense negative_unate
               rise {init {A 1 B 1} pre {} edge {A f}}
               also {rise {{init {A 0 B 1} pre {} edge {A r}}}}}}
        capacitance {A {init {B 1}} B {init {A 1}}}
    }
} -returnCodes error -match glob -result {*arc 1 (A->Y) also rise: edge {A r} differs from the arc's {A f}}

test cells-3.8 {comment lines inside a description are not dict words} -body {
    impulse::cell::define commented_inv {
        ports {Y A VDD VSS} inputs {A {}} outputs {Y {function !A}}
        # three words here
        arcs {{pin Y related A timing_type combinational timing_sense negative_unate
               # and inside the arcs list too
               rise {init {A 1} pre {} edge {A f}}}}
        capacitance {A {init {}}}
    }
    lsort [dict keys [impulse::cell::get commented_inv]]
} -result {arcs capacitance inputs outputs ports}

test cells-3.9 {worst: point by point, the largest delay, transition and energy, each on its own} -body {
    impulse::char::worst {{1 30 {100 {} 1}} {5 50 {500 {} 1}}} {{2 20 {200 Q 1}} {4 60 {400 {} 1}}}
} -result {{2 30 {200 Q 1}} {5 60 {500 {} 1}}}

test cells-3.10 {the reset arcs of the flops carry a CLK-high state as well} -body {
    lmap c {sg13g2_dfrbp_1 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1} {
        set n 0
        foreach arc [dict get [impulse::cell::get $c] arcs] {
            if {[dict get $arc related] in {RESET_B SET_B}} {
                foreach dir {rise fall} {
                    if {[dict exists $arc $dir]} { incr n [expr {[llength [impulse::char::stimuli $arc $dir]] - 1}] }
                }
            }
        }
        set n
    }
} -result {2 1 4}

# A logic model of a description, built only from its Liberty functions and state groups
# (ff, latch, statetable), to check that every stimulus does what its arc says: the arc's
# pin must switch in the stated direction on the edge, whatever the initial state.

# lexpr EXPR VALUES -- a Liberty boolean expression evaluated with VALUES (name -> 0/1).
proc lexpr {e vals} {
    set t [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $e {[dict get $vals &]}]
    expr [string map {& && | ||} [subst -nobackslashes -novariables $t]]
}
# settle DESC VALS STATE ?EDGE? -- STATE after the inputs took VALS; EDGE {PIN r|f} is
# the event that just happened (clock edges only trigger on it).
proc settle {d vals state {edge {}}} {
    set all [dict merge $vals $state]
    foreach s [expr {[dict exists $d state] ? [dict get $d state] : {}}] {
        lassign $s kind args attrs
        switch -- $kind {
            ff {
                set cl [expr {[dict exists $attrs clear] && [lexpr [dict get $attrs clear] $all]}]
                set pr [expr {[dict exists $attrs preset] && [lexpr [dict get $attrs preset] $all]}]
                if {$cl && $pr} { dict set state IQ [expr {[dict get $attrs clear_preset_var1] eq "H"}] } \
                elseif {$cl} { dict set state IQ 0 } elseif {$pr} { dict set state IQ 1 } \
                elseif {$edge eq [list [dict get $attrs clocked_on] r]} {
                    dict set state IQ [lexpr [dict get $attrs next_state] $all]
                }
            }
            latch {
                if {[dict exists $attrs clear] && [lexpr [dict get $attrs clear] $all]} { dict set state IQ 0 } \
                elseif {[lexpr [dict get $attrs enable] $all]} { dict set state IQ [lexpr [dict get $attrs data_in] $all] }
            }
            statetable {
                lassign $args ins node
                foreach row [dict get $attrs table] {
                    set ok 1
                    foreach p $ins v [lrange $row 0 [llength $ins]-1] {
                        if {$v ne "-" && [dict get $vals $p] != ($v eq "H")} { set ok 0 }
                    }
                    if {!$ok} continue
                    set out [lindex $row end]
                    if {$out ne "N"} { dict set state $node [expr {$out eq "H"}] }
                    break
                }
            }
        }
    }
    if {[dict exists $state IQ]} { dict set state IQN [expr {![dict get $state IQ]}] }
    return $state
}
# output DESC PIN VALS STATE -- the level of output PIN (Z where its three_state holds).
proc output {d pin vals state} {
    set a [dict get $d outputs $pin]
    if {[dict exists $a three_state] && [lexpr [dict get $a three_state] [dict merge $vals $state]]} { return Z }
    set f [expr {[dict exists $a function] ? [dict get $a function] : [dict get $a state_function]}]
    lexpr $f [dict merge $vals $state]
}
# when_id ARC -- "" for an arc without when, else "-when-" and its when with every run of
# other characters than letters and digits made one "_" (a test id part).
proc when_id {arc} {
    if {![dict exists $arc when] || [dict get $arc when] eq ""} { return "" }
    return "-when-[string trim [regsub -all {[^A-Za-z0-9]+} [dict get $arc when] _] _]"
}

# run_stim DESC PIN STIM INIT -- {before after} levels of PIN around the edge, from INIT state.
proc run_stim {d pin stim init} {
    set vals [dict get $stim init]
    set state [settle $d $vals $init]
    foreach ev [dict get $stim pre] {
        lassign $ev p l
        set e [expr {[dict get $vals $p] == $l ? {} : [list $p [expr {$l ? "r" : "f"}]]}]
        dict set vals $p $l
        set state [settle $d $vals $state $e]
    }
    set before [output $d $pin $vals $state]
    lassign [dict get $stim edge] p e
    dict set vals $p [expr {$e eq "r"}]
    set state [settle $d $vals $state [list $p $e]]
    list $before [output $d $pin $vals $state]
}

foreach c [impulse::cell::names] {
    set d [impulse::cell::get $c]
    foreach arc [dict get $d arcs] {
        foreach dir {rise fall} {
            if {![dict exists $arc $dir]} continue
            set pin [dict get $arc pin]
            # The described stimulus and every `also` state.
            set k 0
            foreach stim [impulse::char::stimuli $arc $dir] {
                set label [expr {$k ? "also state $k" : "stimulus"}]
                test cells-stim-$c-[dict get $arc related]-$pin[when_id $arc]-$dir-[expr {$k ? "also$k" : "base"}] "$c [dict get $arc related]->$pin $dir: $label makes $pin ${dir} from any initial state" -body {
                    # Three-state arcs: enable leaves Z, disable ends in Z (rise is 0->Z).
                    set want [dict get {rise {0 1} fall {1 0}} $dir]
                    switch -- [dict get $arc timing_type] {
                        three_state_enable  { set want [list Z [lindex $want 1]] }
                        three_state_disable { set want [list [lindex $want 0] Z] }
                    }
                    set res {}
                    foreach init {{IQ 0 int_GATE 0} {IQ 1 int_GATE 1}} {
                        lappend res [expr {[run_stim $d $pin $stim $init] eq $want}]
                    }
                    set res
                } -result {1 1}
                incr k
            }
        }
    }
}

test cells-stim-model-fault {the model itself catches a stimulus that relies on the initial state} -body {
    set d [impulse::cell::get sg13g2_dfrbp_1]
    set stim {init {CLK 0 D 1 RESET_B 1} pre {} edge {RESET_B f}}
    list [run_stim $d Q $stim {IQ 0}] [run_stim $d Q $stim {IQ 1}]
} -result {{0 0} {1 0}}

foreach c [impulse::cell::names] {
    foreach arc [dict get [impulse::cell::get $c] arcs] {
        set sense [dict get $arc timing_sense]
        if {$sense eq "non_unate"} continue
        test cells-sense-$c-[dict get $arc related]-[dict get $arc pin][when_id $arc] "$c [dict get $arc related]->[dict get $arc pin]: edges agree with $sense" -body {
            set bad {}
            foreach dir {rise fall} {
                if {![dict exists $arc $dir]} continue
                set e [lindex [dict get $arc $dir edge] 1]
                # A three-state arc's sense is the related edge that makes it (rising: positive).
                if {[string match three_state_* [dict get $arc timing_type]]} {
                    if {($sense eq "positive_unate") != ($e eq "r")} { lappend bad $dir }
                    continue
                }
                if {($sense eq "positive_unate") != (($e eq "r") == ($dir eq "rise"))} { lappend bad $dir }
            }
            set bad
        } -result {}
    }
}

cleanupTests
