# derive.test -- combinational cells derived from the kit netlist (lib/impulse/derive.tcl):
# Boolean helpers, port classes, the DC truth table against the kit's function strings
# (a comparison, never an input), the committed cells/*.tcl against a fresh derivation, and a
# planted fault in a copy of the netlist.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
package require impulse

testConstraint ngspice [llength [auto_execok ngspice]]

# The derived cells: every cells/*.tcl that says `derived 1`.
proc derived_cells {} {
    lmap c [impulse::cell::names] {
        set d [impulse::cell::get $c]
        expr {[dict exists $d derived] && [dict get $d derived] ? $c : [continue]}
    }
}

# truth table of every vector of a function string over NAMES
proc table_of {expr names} {
    set n [llength $names]
    set out {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set lv {}
        foreach nm $names b [impulse::derive::bits $m $n] { dict set lv $nm $b }
        lappend out [impulse::derive::eval_function $expr $lv]
    }
    return $out
}

test derive-bool-1.1 {Liberty function strings evaluate with ! ' & * | + ^ and parentheses} -body {
    list [table_of {!((A1*A2)+B1)} {A1 A2 B1}] [table_of {(A^B)} {A B}] [table_of {A' + B} {A B}]
} -result {{1 0 1 0 1 0 0 0} {0 1 1 0} {1 1 0 1}}

test derive-bool-1.2 {function_string: the shorter of SOP(on) and !(SOP(off)), and it reproduces its column} -body {
    set out {}
    foreach {col names} {{1 0 1 0 1 0 0 0} {A1 A2 B1} {0 1 1 0} {A B} {0 0 0 1} {A B} {1 1 1 1} {A B}
                         {0 0 0 1 1 0 1 1} {A0 A1 S}} {
        set f [impulse::derive::function_string $col $names]
        lappend out $f [expr {[table_of $f $names] eq $col}]
    }
    set out
} -result {!((A1&A2)|B1) 1 (!A&B)|(A&!B) 1 A&B 1 1 1 (A0&!S)|(A1&S) 1}

test derive-bool-1.3 {Z vectors are don't-cares of the function (ebufn: Z = A when TE_B is low)} -body {
    impulse::derive::function_string {0 Z 1 Z} {A TE_B}
} -result A

test derive-bool-1.4 {disjoint_cover covers exactly its minterms, with pairwise disjoint cubes} -body {
    # C1 of a221oi: !(A1&A2) & !(B1&B2) over A1 A2 B1 B2: 9 minterms
    set ms {}
    for {set m 0} {$m < 16} {incr m} {
        lassign [impulse::derive::bits $m 4] a1 a2 b1 b2
        if {!($a1 && $a2) && !($b1 && $b2)} { lappend ms $m }
    }
    set cubes [impulse::derive::disjoint_cover $ms 4]
    set hits {}
    for {set m 0} {$m < 16} {incr m} {
        lappend hits [llength [lmap c $cubes { expr {[impulse::derive::covers $c $m] ? 1 : [continue]} }]]
    }
    list [llength $ms] [lsort -unique [lmap m $ms { lindex $hits $m }]] \
        [tcl::mathop::+ {*}$hits]
} -result {9 1 9}

test derive-ports-2.1 {ports: a port on gates only is an input, one on a drain an output, in the kit's order} -body {
    list [impulse::derive::classify sg13g2_a221oi_1] [dict get [impulse::derive::classify sg13g2_ebufn_2] inputs]
} -result {{ports {Y A1 A2 B1 B2 C1 VDD VSS} inputs {A1 A2 B1 B2 C1} outputs Y} {A TE_B}}

test derive-arcs-3.1 {arcs from the Boolean difference: mux2 S is non_unate with one when arc per sense} -body {
    set d [impulse::cell::get sg13g2_mux2_1]
    lmap a [dict get $d arcs] { list [dict get $a related] [dict get $a timing_sense] [dict get $a when] }
} -result {{A0 positive_unate {}} {A0 positive_unate !S} {A1 positive_unate {}} {A1 positive_unate S} {S non_unate {}} {S negative_unate A0&!A1} {S positive_unate !A0&A1}}

test derive-arcs-3.2 {every stimulus of a derived arc sensitises it: the DC truth table moves the output the stimulus' way} -constraints ngspice -body {
    set bad {}
    foreach c [derived_cells] {
        set d [impulse::cell::get $c]
        set ins [dict keys [dict get $d inputs]]
        dict for {o a} [dict get $d outputs] { set f [dict get $a function] }
        foreach arc [dict get $d arcs] {
            foreach dir {rise fall} {
                foreach st [impulse::char::stimuli $arc $dir] {
                    lassign [dict get $st edge] p e
                    set lv [dict get $st init]
                    set ts [expr {[dict exists $d outputs [dict get $arc pin] three_state] ? [dict get $d outputs [dict get $arc pin] three_state] : 0}]
                    set level {apply {{f ts lv} { expr {[impulse::derive::eval_function $ts $lv] ? "Z" : [impulse::derive::eval_function $f $lv]} }}}
                    set before [{*}$level $f $ts $lv]
                    dict set lv $p [expr {$e eq "r" ? 1 : 0}]
                    set after [{*}$level $f $ts $lv]
                    # Enable: Z -> the level; disable: 0 -> Z is rise, 1 -> Z fall.
                    set want [dict get {rise {0 1} fall {1 0}} $dir]
                    switch -- [dict get $arc timing_type] {
                        three_state_enable  { set want [list Z [lindex $want 1]] }
                        three_state_disable { set want [list [lindex $want 0] Z] }
                    }
                    if {[list $before $after] ne $want} { lappend bad "$c [dict get $arc related] $dir $st" }
                }
            }
        }
    }
    set bad
} -result {}

test derive-kit-4.1 {the DC-solved function of every derived cell equals the kit's function string on every vector} -constraints ngspice -body {
    set bad {}
    set n 0
    foreach c [derived_cells] {
        set d [impulse::cell::get $c]
        set ins [dict keys [dict get $d inputs]]
        lassign [impulse::compare::kit_slice tt $c] - text
        dict for {o a} [dict get $d outputs] {
            if {![regexp "pin \\($o\\)\\s*\\{\[^\\}\]*?function : \"(\[^\"\]*)\"" $text -> kf]} { lappend bad "$c $o: no kit function"; continue }
            incr n
            if {[table_of [dict get $a function] $ins] ne [table_of $kf $ins]} { lappend bad "$c $o: ours [dict get $a function], kit $kf" }
        }
    }
    list [expr {$n >= 40}] $bad
} -result {1 {}}

test derive-fresh-5.1 {every committed derived description is what a fresh derivation writes} -constraints ngspice -body {
    set bad {}
    set cells [derived_cells]
    set texts [impulse::derive::texts $cells -j 2]
    foreach c $cells {
        set path [file join [impulse::cell::dir] $c.tcl]
        if {[dict get $texts $c] ne [impulse::util::read_file $path]} { lappend bad $c }
    }
    set bad
} -result {}

test derive-fault-6.1 {planted fault: a nand2 netlist wired as a nor2 derives a function the kit comparison rejects} -constraints ngspice -setup {
    set dir [makeDirectory derive-fault]
    set spice [impulse::util::read_file [impulse::kit::stdcell_spice]]
    # sg13g2_nand2_1: series NMOS (Y-A-net, net-B-VSS) and parallel PMOS; rewire as parallel
    # NMOS and series PMOS (a NOR).
    regexp {\.subckt sg13g2_nand2_1 .*?\.ends} $spice body
    set nor [string map {"sg13g2_nand2_1" "sg13g2_nand2_1"} [regexp -inline {\.subckt sg13g2_nor2_1 .*?\.ends} $spice]]
    set nor [string map {sg13g2_nor2_1 sg13g2_nand2_1} [lindex $nor 0]]
    set faulty [file join $dir faulty.spice]
    impulse::util::write_atomic $faulty [string map [list $body $nor] $spice]
    set impulse::kit::netlist_override $faulty
} -body {
    set j [impulse::derive::truth_job sg13g2_nand2_1 tt]
    set res [impulse::engine::run_jobs [list $j] -j 1]
    set tt [impulse::derive::truth $j [dict get $res [dict get $j id]]]
    set f [impulse::derive::function_string [dict get $tt Y] {A B}]
    lassign [impulse::compare::kit_slice tt sg13g2_nand2_1] - text
    regexp {function : "([^"]*)"} $text -> kf
    list $f [expr {[table_of $f {A B}] eq [table_of $kf {A B}]}]
} -cleanup {
    set impulse::kit::netlist_override {}
    removeDirectory derive-fault
} -result {!(A|B) 0}

test derive-when-7.1 {select_when: a unate when within 5% goes, one beyond stays, one under a non_unate arc stays} -body {
    set t1 {{1.0 2.0} {3.0 4.0}}
    set t2 {{0.97 2.0} {3.0 4.0}}
    set t3 {{0.90 2.0} {3.0 4.0}}
    set mk {apply {{rel when sense tab opt} {
        dict create pin Y related $rel timing_type combinational timing_sense $sense when $when sdf_cond {} \
            cell_rise $tab cell_fall $tab rise_transition $tab fall_transition $tab optional $opt
    }}}
    set m [dict create cell x arcs [list \
        [{*}$mk A {} negative_unate $t1 0] [{*}$mk A B negative_unate $t2 1] [{*}$mk A !B negative_unate $t3 1] \
        [{*}$mk S {} non_unate $t1 0] [{*}$mk S A positive_unate $t2 1]]]
    set out [impulse::char::select_when $m]
    list [lmap a [dict get $out arcs] { list [dict get $a related] [dict get $a when] }] \
        [string match "when rule: *5.0%*" [dict get $out comment]]
} -result {{{A {}} {A !B} {S {}} {S A}} 1}

cleanupTests
