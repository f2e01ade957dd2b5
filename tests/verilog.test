# Verilog cell models and SDF (issue 21): the generator, the Yosys proof against Liberty, SDF
# round trips through OpenSTA, Icarus annotation, and planted faults that the checks catch.
# Seconds each (no ngspice); the full set of figures is `make views`.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require impulse
source [file join $here helpers.tcl]
testConstraint yosys [llength [auto_execok yosys]]
testConstraint sta [llength [auto_execok sta]]
testConstraint icarus [expr {[llength [auto_execok iverilog]] && [llength [auto_execok vvp]]}]
testConstraint kit [file exists [file join [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]
set tmp [file join [temporaryDirectory] verilog-test.[pid]]
file mkdir $tmp
set cases [file join $here cases verilog tcases.lib]
# The sample: a gate, a flop with reset, the scan flop with set and reset, a latch with reset,
# a clock gate (statetable).
set sample {sg13g2_nand2_1 sg13g2_dfrbp_1 sg13g2_sdfbbp_1 sg13g2_dllrq_1 sg13g2_slgcp_1}

# in_tmp SCRIPT -- run SCRIPT with IMPULSE_WORK in the test folder.
proc in_tmp {script} {
    set saved [array get ::env IMPULSE_WORK]
    set ::env(IMPULSE_WORK) [file join $::tmp work]
    try { uplevel 1 $script } finally { unset -nocomplain ::env(IMPULSE_WORK); array set ::env $saved }
}
# fresh CELL -- CELL's model generated afresh into the test folder; returns its path.
proc fresh {cell} {
    impulse::util::write_atomic [file join $::tmp models $cell.v] [impulse::verilog::model $cell]
}
# planted CELL FROM TO -- CELL's fresh model with the text FROM replaced by TO (must occur).
proc planted {cell from to} {
    set text [impulse::verilog::model $cell]
    if {[string first $from $text] < 0} { error "planted: '$from' not in the model of $cell" }
    impulse::util::write_atomic [file join $::tmp bad $cell.v] [string map [list $from $to] $text]
}
# ourlib -- our per-cell Liberty files (liberty/tt, committed) merged into the test folder.
proc ourlib {} {
    set out [file join $::tmp impulse_tt.lib]
    if {![file exists $out]} {
        set files [lsort [glob -directory [file join $::impulse::root liberty tt] *.lib]]
        impulse::liberty::merge [dict get [impulse::kit::corner tt] liberty] $files $out
    }
    return $out
}

test verilog-1.1 {Liberty expressions: precedence ! ' > ^ > & space > | +} -body {
    list [impulse::verilog::parse_expr {A B^C + !(A|C)'}] [impulse::verilog::vexpr [impulse::verilog::parse_expr {!(A&B)}]]
} -result {{or {and {id A} {xor {id B} {id C}}} {not {not {or {id A} {id C}}}}} {~(A & B)}}

test verilog-1.2 {a bad expression is a one-line error naming where it came from} -body {
    catch {impulse::verilog::parse_expr {A & (B | } "cells/x.tcl: Y function"} m
    set m
} -result {IMPULSE-1201 cells/x.tcl: Y function: 'A & (B | ': expected a pin, 0, 1, '!' or '(' at the end}

test verilog-2.1 {the committed models are what the generator writes} -body {
    impulse::verilog::stale [impulse::cell::names]
} -result {}

test verilog-2.2 {one specify path per arc, one check per constraint group, conditions from sdf_cond} -body {
    set t [impulse::verilog::model sg13g2_sdfbbp_1]
    set d [impulse::cell::get sg13g2_sdfbbp_1]
    list [expr {[regexp -all {=> \(Q} $t] + [regexp -all {\(\w+ => \w+\)} $t]}] [llength [dict get $d arcs]] \
        [regexp -all {if \(SET_B == 1'b1\) \(negedge RESET_B => } $t] \
        [regexp -all {\$setuphold \(posedge CLK, (D|SCD|SCE), 0, 0, notifier\)} $t] \
        [regexp -all {\$recrem \(posedge (RESET_B|SET_B), posedge CLK, 0, 0, notifier\)} $t] \
        [regexp -all {\$width \((posedge|negedge) \w+, 0, 0, notifier\)} $t]
} -result {6 6 2 3 2 4}

test verilog-3.1 {the sample generated afresh is proved equal to its Liberty} -constraints yosys -body {
    in_tmp {
        lmap c $::sample {
            set r [impulse::verilog::check_cell $c -model [fresh $c]]
            list $c [dict get $r kind] [dict get $r depth] [dict get $r reference]
        }
    }
} -result {{sg13g2_nand2_1 combinational 1 read_liberty} {sg13g2_dfrbp_1 sequential 10 read_liberty} {sg13g2_sdfbbp_1 sequential 16 read_liberty} {sg13g2_dllrq_1 sequential 10 read_liberty} {sg13g2_slgcp_1 sequential 10 statetable}}

test verilog-3.2 {Yosys reads a combinational model as is; iverilog -gspecify compiles every model} -constraints {yosys icarus} -body {
    set y [catch {exec yosys -q -p "read_verilog [fresh sg13g2_nand2_1]; hierarchy -top sg13g2_nand2_1; check -assert" 2>@1} m]
    set i [catch {exec iverilog -gspecify -o [file join $::tmp all.vvp] {*}[glob -directory [file join $::impulse::root verilog] *.v] 2>@1} m2]
    list $y $i
} -result {0 0}

test verilog-3.3 {generic cells: a tristate output (bufif0), Q_N not !Q while clear and preset, mixed operators} -constraints yosys -body {
    set tri {ports {Z A TE_B VDD VSS} inputs {A {} TE_B {}} outputs {Z {function A three_state TE_B}}
        arcs {{pin Z related A timing_type combinational timing_sense positive_unate}
              {pin Z related TE_B timing_type three_state_disable timing_sense positive_unate}
              {pin Z related TE_B timing_type three_state_enable timing_sense negative_unate}}}
    set ff {ports {Q Q_N CLK D R_B S_B} inputs {CLK {clock 1} D {} R_B {} S_B {}} outputs {Q {function IQ} Q_N {function IQN}}
        state {{ff {IQ IQN} {next_state D clocked_on CLK clear !R_B preset !S_B clear_preset_var1 L clear_preset_var2 L}}}
        arcs {{pin Q related CLK timing_type rising_edge timing_sense non_unate}}
        constraints {{pin D related CLK timing_type setup_rising rise {} fall {}} {pin R_B related CLK timing_type recovery_rising rise {}}}}
    set mix {ports {X Y A B C} inputs {A {} B {} C {}} outputs {X {function {A B^C + !(A|C)'}} Y {function (A^B)'}}
        arcs {{pin X related A timing_type combinational timing_sense non_unate when {B&!C} sdf_cond {}}}}
    in_tmp {
        set out {}
        foreach {n d} [list t_ebufn $tri t_ffsr $ff t_mix $mix] {
            set p [impulse::util::write_atomic [file join $::tmp generic $n.v] [impulse::verilog::model $n $d]]
            set t [impulse::util::read_file $p]
            dict get [impulse::verilog::check_cell $n -liberty $::cases -model $p] kind
            lappend out [regexp -all {bufif0|primitive t_ffsr_IQN|if \(B & ~C\)|\$setup \(D, posedge CLK|\$recovery \(posedge R_B} $t]
        }
        set out
    }
} -result {1 3 1}

test verilog-3.4 {for comparison: the sample equals the kit's own Verilog models (its UDPs run alike)} -constraints {yosys kit} -body {
    in_tmp {
        lmap c $::sample {
            set k [impulse::verilog::kit_model $c [file join $::tmp kit $c.v]]
            dict get [impulse::verilog::check_cell $c -model [fresh $c] -against $k] kind
        }
    }
} -result {combinational sequential sequential sequential sequential}

test verilog-3.5 {a tie cell (no inputs) is proved; a fill cell (no pins) has nothing to prove unless its model drives something} -constraints yosys -body {
    in_tmp {
        set tie [impulse::util::write_atomic [file join $::tmp generic t_tie.v] [impulse::verilog::model t_tie {ports {HI VDD VSS} inputs {} outputs {HI {function 1}} arcs {}}]]
        set fill [impulse::util::write_atomic [file join $::tmp generic t_fill.v] [impulse::verilog::model t_fill {ports {VDD VSS} inputs {} outputs {} arcs {}}]]
        set bad [impulse::util::write_atomic [file join $::tmp generic t_fill_bad.v] [impulse::verilog::model t_fill {ports {X VDD VSS} inputs {} outputs {X {function 0}} arcs {}}]]
        list [dict get [impulse::verilog::check_cell t_tie -liberty $::cases -model $tie] kind] \
            [dict get [impulse::verilog::check_cell t_fill -liberty $::cases -model $fill] kind] \
            [catch {impulse::verilog::check_cell t_fill -liberty $::cases -model $bad}]
    }
} -result {combinational physical 1}

test verilog-4.1 {planted faults: an inverted function, a wrong UDP row, a wrong latch hold, a wrong gate output are not proved} -constraints yosys -body {
    in_tmp {
        lmap {cell from to} {
            sg13g2_nand2_1 {nand (Y, A, B);} {and (Y, A, B);}
            sg13g2_sdfbbp_1 {?    ?    1    1    ?    : ? : 1;} {?    ?    1    1    ?    : ? : 0;}
            sg13g2_dllrq_1 {*    0    0    ?    : ? : -;} {*    0    0    ?    : ? : 0;}
            sg13g2_slgcp_1 {and (GCLK, CLK, int_GATE);} {or (GCLK, CLK, int_GATE);}
        } {
            set rc [catch {impulse::verilog::check_cell $cell -model [planted $cell $from $to]} m]
            list $rc [string match "*not proved equal to $cell*" $m]
        }
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test verilog-4.2 {a sequential fault that only shows after several steps (clock edge inverted) is caught} -constraints yosys -body {
    in_tmp {
        set p [planted sg13g2_dfrbp_1 {    0    (01) 0    ?    : ? : 0;
    1    (01) 0    ?    : ? : 1;} {    0    (10) 0    ?    : ? : 0;
    1    (10) 0    ?    : ? : 1;}]
        list [catch {impulse::verilog::check_cell sg13g2_dfrbp_1 -model $p} m] [string match "*not proved*" $m]
    }
} -result {1 1}

test verilog-5.1 {SDF of every cell: OpenSTA reads it back with no warning, Icarus matches every IOPATH and COND} -constraints {sta icarus kit} -body {
    in_tmp {
        set r [impulse::verilog::cells_sdf {} [ourlib]]
        # Every conditional arc of our files (their sdf_cond lines) comes back as a COND.
        set nc 0
        foreach c [impulse::verilog::characterised] {
            incr nc [regexp -all {\ssdf_cond\s*:} [impulse::util::read_file [file join $::impulse::root liberty tt $c.lib]]]
        }
        list [expr {[dict get $r iopaths] >= [llength [impulse::verilog::characterised]]}] [expr {[dict get $r conds] == $nc && $nc >= 2}] [dict get $r sdf_warnings]
    }
} -result {1 1 {}}

test verilog-5.2 {planted faults: a model missing a path, or with another condition, fails the SDF match} -constraints {sta icarus kit} -body {
    in_tmp {
        set dir [file join $::tmp bad5]
        foreach c [impulse::cell::names] { impulse::util::write_atomic [file join $dir $c.v] [impulse::verilog::model $c] }
        impulse::util::write_atomic [file join $dir sg13g2_nand2_1.v] [string map {"    (B => Y) = (0, 0);\n" ""} [impulse::verilog::model sg13g2_nand2_1]]
        set a [catch {impulse::verilog::cells_sdf {} [ourlib] $dir} m1]
        impulse::util::write_atomic [file join $dir sg13g2_nand2_1.v] [impulse::verilog::model sg13g2_nand2_1]
        impulse::util::write_atomic [file join $dir sg13g2_sdfbbp_1.v] [string map {"if (SET_B == 1'b1) (negedge RESET_B => (Q :" "if (SET_B == 1'b0) (negedge RESET_B => (Q :"} [impulse::verilog::model sg13g2_sdfbbp_1]]
        set b [catch {impulse::verilog::cells_sdf {} [ourlib] $dir} m2]
        list $a [string match "*Unable to match ModPath B -> Y*" $m1] $b [string match "*COND SET_B == 1'b1 IOPATH RESET_B Q of sg13g2_sdfbbp_1*" $m2]
    }
} -result {1 1 1 1}

test verilog-6.1 {ring bench: SDF read back clean, Icarus ring period within 1% of OpenSTA's} -constraints {yosys sta icarus kit} -body {
    in_tmp {
        set r [impulse::verilog::ring_sim [ourlib]]
        set i [dict get $r sim ring_period]; set s [dict get $r sta ring_period]
        list [dict get $r sta sdf_written] [numbers_match 0.01 0 $s $i] [numbers_match 1e-3 0 [expr {16 * $i}] [dict get $r sim div4_period]]
    }
} -result {1 1 1}

testConstraint gcd [file readable [file join [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}] designs src gcd gcd.v]]

test verilog-6.2 {gcd onto our library: SDF read back by OpenSTA with no warning, annotated and run in Icarus} -constraints {yosys sta icarus kit gcd} -body {
    in_tmp {
        set r [impulse::verilog::gcd_sdf [ourlib]]
        list [expr {[dict get $r iopaths] > 500}] [expr {[llength [dict keys [dict get $r cells]]] >= 2}] [dict get $r sdf_warnings]
    }
} -result {1 1 {}}

test verilog-7.1 {spice_ring reads the ngspice rows of a bench report; a missing row is an error naming it} -body {
    set p [file join $::tmp rb.md]
    impulse::util::write_atomic $p "| ring period (ps) | 685.981 | 685.847 | +0.02% |\n| tap -> div1 (ps) | 225.251 | 225.241 | +0.00% |\n| tap -> div4 (ps) | 870.952 | 870.902 | +0.01% |\n"
    set r [impulse::verilog::spice_ring $p]
    impulse::util::write_atomic $p "| ring period (ps) | 685.981 | 685.847 | +0.02% |\n"
    catch {impulse::verilog::spice_ring $p} m
    list {*}[lmap k {ring_period c2q_div1 c2q_div4} { expr {[dict get $r $k] * 1e12} }] [string match "*rb.md: no ngspice row 'tap -> div1 (ps)'*" $m]
} -match numbers -result {685.847 225.241 870.902 1}

file delete -force $tmp
cleanupTests
