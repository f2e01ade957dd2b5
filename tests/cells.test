# Cell descriptions: ports against the kit netlist, schema checks, lookup errors.
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require impulse
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set wanted {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 sg13g2_dlhq_1
    sg13g2_dllrq_1 sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_inv_1 sg13g2_nand2_1}

test cells-1.1 {every cell the brief names has a description} -body {
    set missing {}
    foreach c $wanted { if {$c ni [impulse::cell::names]} { lappend missing $c } }
    set missing
} -result {}

set i 0
foreach c [impulse::cell::names] {
    test cells-2.[incr i] "$c: ports equal the kit .subckt port order" -body {
        string equal [impulse::cell::check_netlist $c] [impulse::cell::subckt_ports $c]
    } -result 1
}

test cells-3.1 {unknown cell is a one-line error} -body {
    impulse::cell::get sg13g2_nosuch_1
} -returnCodes error -result {unknown cell 'sg13g2_nosuch_1' (no cells/sg13g2_nosuch_1.tcl)}

test cells-3.2 {a name with a path in it is refused the same way} -body {
    impulse::cell::get ../Makefile
} -returnCodes error -result {unknown cell '../Makefile' (no cells/../Makefile.tcl)}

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

cleanupTests
