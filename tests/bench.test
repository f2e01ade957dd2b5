# Correlation bench: the generated ring design, its Yosys mapping, the SPICE instances of the
# mapped netlist in the kit's port order, and the deck's crossing numbers. No long ngspice run
# here (that is `make bench`).
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require impulse
source [file join $here helpers.tcl]
source [file join $here .. bench ring sta_report.tcl]
testConstraint yosys [llength [auto_execok yosys]]
testConstraint kit [file exists [file join [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]
set tmp [file join [temporaryDirectory] bench-test.[pid]]
file mkdir $tmp

# netlist_of TEXT -- parse Verilog TEXT through a temporary file.
proc netlist_of {text} {
    set p [file join $::tmp n[incr ::nfile].v]
    impulse::util::write_atomic $p $text
    return [impulse::bench::parse_netlist $p]
}
# cells NETLIST -- cell -> count, sorted.
proc cells {nl} {
    set c {}
    foreach i [dict get $nl instances] { dict incr c [dict get $i cell] }
    return [lsort -stride 2 $c]
}
# pins NETLIST NAME -- the pin dict of instance NAME.
proc pins {nl name} {
    foreach i [dict get $nl instances] { if {[dict get $i name] eq $name} { return [dict get $i pins] } }
    error "no instance $name"
}
# connectivity NETLIST -- the checks of the bench's wiring; a list of faults (empty: right).
proc connectivity {nl} {
    set f {}
    set nand [pins $nl u_ring_nand]
    if {[dict get $nand A] ne "en" || [dict get $nand B] ne "ring_out"} { lappend f "nand inputs $nand" }
    set prev [dict get $nand Y]
    for {set k 1} {$k <= 10} {incr k} {
        set p [pins $nl u_ring_inv$k]
        if {[dict get $p A] ne $prev} { lappend f "inv$k A [dict get $p A] not $prev" }
        set prev [dict get $p Y]
    }
    if {$prev ne "ring_out"} { lappend f "ring tap $prev" }
    set clk ring_out
    for {set k 1} {$k <= 4} {incr k} {
        set p [pins $nl u_div$k]
        if {[dict get $p Q_N] ne [dict get $p D]} { lappend f "div$k Q_N [dict get $p Q_N] != D [dict get $p D]" }
        if {[dict get $p CLK] ne $clk} { lappend f "div$k CLK [dict get $p CLK] not $clk" }
        if {[dict get $p Q] ne "div$k"} { lappend f "div$k Q [dict get $p Q]" }
        if {[dict get $p RESET_B] ne "rst_n"} { lappend f "div$k RESET_B [dict get $p RESET_B]" }
        set clk [dict get $p Q]
    }
    return $f
}

set gen [netlist_of [impulse::bench::ring_verilog 11 4]]

test bench-1.1 {generated Verilog: 1 nand2, 10 inv, 4 dfrbp} -body {
    cells $gen
} -result {sg13g2_dfrbp_1 4 sg13g2_inv_1 10 sg13g2_nand2_1 1}

test bench-1.2 {generated Verilog: ports} -body {
    dict get $gen ports
} -result {en rst_n ring_out div1 div2 div3 div4}

test bench-1.3 {generated Verilog: ring closes through the nand, Q_N -> D, Q_i clocks stage i+1} -body {
    connectivity $gen
} -result {}

test bench-1.4 {every kit instance is marked keep} -body {
    set v [impulse::bench::ring_verilog 11 4]
    list [regexp -all {\(\* keep \*\) sg13g2_} $v] [regexp -all -line {^\s*sg13g2_} $v]
} -result {15 0}

test bench-1.5 {an even stage count is refused} -body {
    impulse::bench::ring_verilog 10 4
} -returnCodes error -result {IMPULSE-1101 ring_verilog: STAGES must be an odd integer >= 3, got '10'}

test bench-1.6 {a fault in the wiring is seen by the connectivity check} -body {
    set v [string map {{.D(qn3)} {.D(qn2)}} [impulse::bench::ring_verilog 11 4]]
    connectivity [netlist_of $v]
} -result {{div3 Q_N qn3 != D qn2}}

test bench-2.1 {parse_netlist: Yosys-style multi-line instances, escaped names, bit-selects, assign} -body {
    set nl [netlist_of "module t(a, y);\n  input a;\n  output y;\n  wire \\u/x ;\n  wire \[1:0\] b;\n  /* c */ sg13g2_inv_1 \\u/i1  (\n    .A(a),\n    .Y(\\u/x )\n  );\n  sg13g2_inv_1 i2 (\n    .A(\\u/x ),\n    .Y(b\[1\])\n  );\n  assign y = b\[1\];\nendmodule\n"]
    list [dict get $nl module] [dict get $nl ports] [lmap i [dict get $nl instances] {list [dict get $i name] [dict get $i pins] [dict get $i line]}] [dict get $nl assigns]
} -result {t {a y} {{u/i1 {A a Y u/x} 6} {i2 {A u/x Y {b[1]}} 10}} {{y {b[1]}}}}

test bench-2.2 {parse_netlist: a positional connection is an error naming file and line} -body {
    catch {netlist_of "module t(a, y);\n  input a;\n  sg13g2_inv_1 i1 (a, y);\nendmodule\n"} m
    regsub {^.*/} $m {}
} -match glob -result {n*.v:3: field instance i1: cannot read connection 'a, y'}

test bench-3.1 {kit_ports reads .subckt lines with + continuations and drops parameters} -body {
    set p [file join $tmp cells.sp]
    impulse::util::write_atomic $p ".subckt a Y A\n+ VDD VSS w=1\nx1 Y A VDD VSS b\n.ends\n.SUBCKT b Z C VDD VSS\n.ends\n"
    impulse::bench::kit_ports $p
} -result {a {Y A VDD VSS} b {Z C VDD VSS}}

test bench-3.2 {kit port order of the bench's cells, read from the kit at run time} -constraints kit -body {
    set k [impulse::bench::kit_ports]
    list [dict get $k sg13g2_inv_1] [dict get $k sg13g2_nand2_1] [dict get $k sg13g2_dfrbp_1]
} -result {{Y A VDD VSS} {Y A B VDD VSS} {Q Q_N CLK D RESET_B VDD VSS}}

# spice_check SUBCKT NETLIST KIT -- every X line's nodes, zipped with the kit's port order,
# equal the Verilog pins (VDD/VSS to the domain supplies). Returns faults.
proc spice_check {sp nl kit} {
    set f {}
    set n 0
    foreach line [split $sp \n] {
        if {![string match x* $line]} { continue }
        incr n
        set w [regexp -all -inline {\S+} $line]
        set cell [lindex $w end]; set nodes [lrange $w 1 end-1]
        set name [string range [lindex $w 0] 1 end]
        set pins [pins $nl $name]
        foreach p [dict get $kit $cell] node $nodes {
            switch -- $p {
                VDD { set want [expr {[string match u_div* $name] ? "vdd_div" : "vdd_ring"}] }
                VSS { set want vss }
                default { set want [dict get $pins $p] }
            }
            if {$node ne $want} { lappend f "$name $p: $node not $want" }
        }
    }
    return [list $n $f]
}

test bench-3.3 {spice_from_netlist: ports, supplies, and each instance in the kit's port order} -constraints kit -body {
    set p [file join $tmp gen.v]
    impulse::util::write_atomic $p [impulse::bench::ring_verilog 11 4]
    set sp [impulse::bench::spice_from_netlist $p]
    list [lindex [split $sp \n] 0] [lindex [split $sp \n] end-1] [spice_check $sp $gen [impulse::bench::kit_ports]] \
        [lsearch -inline [split $sp \n] xu_div2*]
} -result {{.subckt ring_top en rst_n ring_out div1 div2 div3 div4 vdd_ring vdd_div vss} {.ends ring_top} {15 {}} {xu_div2 div2 qn2 div1 qn2 rst_n vdd_div vss sg13g2_dfrbp_1}}

test bench-3.4 {spice_from_netlist: a cell the kit lacks} -constraints kit -body {
    set p [file join $tmp unknown.v]
    impulse::util::write_atomic $p "module t(a, y);\n  sg13g2_frob_1 u1 (.A(a), .Y(y));\nendmodule\n"
    catch {impulse::bench::spice_from_netlist $p} m
    string map [list $tmp/ {}] $m
} -result {IMPULSE-1106 unknown.v:2: field instance u1: cell 'sg13g2_frob_1' not in the kit's SPICE}

test bench-3.5 {spice_from_netlist: a pin the cell lacks, and a pin left open} -constraints kit -body {
    set p [file join $tmp badpin.v]
    impulse::util::write_atomic $p "module t(a, y);\n  sg13g2_inv_1 u1 (.A(a), .Z(y));\nendmodule\n"
    catch {impulse::bench::spice_from_netlist $p} m1
    impulse::util::write_atomic $p "module t(a, y);\n  sg13g2_inv_1 u1 (.A(a));\nendmodule\n"
    catch {impulse::bench::spice_from_netlist $p} m2
    string map [list $tmp/ {}] [list $m1 $m2]
} -result {{IMPULSE-1106 badpin.v:2: field instance u1: pin Z not a port of sg13g2_inv_1 (Y A VDD VSS)} {IMPULSE-1106 badpin.v:2: field instance u1: pin Y of sg13g2_inv_1 left unconnected}}

test bench-3.6 {spice_from_netlist: assigns merge nets into the port; constants tie to the supplies} -constraints kit -body {
    set p [file join $tmp assign.v]
    impulse::util::write_atomic $p "module t(a, y);\n  wire w;\n  sg13g2_nand2_1 u1 (.A(a), .B(1'h1), .Y(w));\n  assign y = w;\nendmodule\n"
    lrange [split [impulse::bench::spice_from_netlist $p] \n] 0 1
} -result {{.subckt t a y vdd_ring vdd_div vss} {xu1 y a vdd_ring vdd_ring vss sg13g2_nand2_1}}

# ourlib -- our per-cell Liberty files (liberty/tt, committed) merged into the test folder.
proc ourlib {} {
    set out [file join $::tmp impulse_tt.lib]
    if {![file exists $out]} {
        set files [lsort [glob -directory [file join $::impulse::root liberty tt] *.lib]]
        impulse::liberty::merge [dict get [impulse::kit::corner tt] liberty] $files $out
    }
    return $out
}
testConstraint sta [llength [auto_execok sta]]

test bench-4.1 {Yosys against our Liberty keeps the 15 cells and the wiring} -constraints {yosys kit} -body {
    set m [impulse::bench::map_ring [ourlib]]
    set nl [impulse::bench::parse_netlist [dict get $m mapped]]
    list [cells $nl] [dict get $nl ports] [connectivity $nl]
} -result {{sg13g2_dfrbp_1 4 sg13g2_inv_1 10 sg13g2_nand2_1 1} {en rst_n ring_out div1 div2 div3 div4} {}}

test bench-5.1 {crossing numbers: window div4 rises 2..6 = ring rises 17..81, divider rises over it} -body {
    set d [impulse::bench::ring_indices 4 2 4]
    lmap k {RING_R1 RING_R2 D1_R1 D1_R2 D2_R1 D2_R2 D3_R1 D3_R2 D4_R1 D4_R2 C2Q_RISE C2Q_D1_CROSS C2Q_D4_CROSS} { dict get $d $k }
} -result {17 81 9 41 5 21 3 11 2 6 17 17 3}

test bench-5.2 {the crossing numbers cover the same span: cycles x 2^i ring periods} -body {
    set d [impulse::bench::ring_indices 4 2 4]
    set r [expr {[dict get $d RING_R2] - [dict get $d RING_R1]}]
    lmap i {1 2 3 4} { expr {([dict get $d D${i}_R2] - [dict get $d D${i}_R1]) * (1 << $i) == $r} }
} -result {1 1 1 1}

test bench-5.3 {ring_deck fills every placeholder and refuses other ports} -constraints kit -body {
    set p [file join $tmp gen.v]
    set sp [impulse::bench::spice_from_netlist $p]
    lassign [impulse::bench::ring_deck $sp [file join $tmp deck]] deck s
    set text [impulse::util::read_file $deck]
    set bad [catch {impulse::bench::ring_deck [string map {vdd_div vddd} $sp] [file join $tmp deck2]} m]
    list [regexp {\{\{} $text] [regexp -line {^\.lib cornerMOSlv\.lib mos_tt$} $text] \
        [file exists [file join $tmp deck .spiceinit]] [regexp -line {^xdut en rst_n ring_out div1 div2 div3 div4 vdd_ring vdd_div 0 ring_top$} $text] \
        [expr {[dict get $s WNOM] == 64 * [dict get $s PERIOD_EST]}] $bad
} -result {0 1 1 1 1 1}

test bench-5.4 {ring_deck at ss: the corner's section, temperature and VDD, the run sized by its slowness} -constraints kit -body {
    set p [file join $tmp gen.v]
    set sp [impulse::bench::spice_from_netlist $p]
    lassign [impulse::bench::ring_deck $sp [file join $tmp deck_ss] {CORNER ss}] deck s
    set text [impulse::util::read_file $deck]
    set c [impulse::kit::corner ss]
    list [regexp -line {^\.lib cornerMOSlv\.lib mos_ss$} $text] [regexp -line "^\\.temp [dict get $c temperature]\$" $text] \
        [regexp -line "^vring vring 0 [dict get $c voltage]\$" $text] \
        [expr {abs([dict get $s PERIOD_EST] / [dict get [impulse::bench::ring_defaults] PERIOD_EST] / [impulse::char::window_scale ss] - 1) < 1e-12}]
} -result {1 1 1 1}

test bench-6.1 {STA report reader: a saved 3-stage cut chain (falling start)} -body {
    set t [impulse::util::read_file [file join $here cases bench sta_chain3_fall.txt]]
    list [impulse::sta::path_end $t ring_out] [lmap s [impulse::sta::stages $t] {lrange $s 0 1}]
} -result {{arrival 0.122740 edge ^ slew 0.056615} {{u_ring_nand/Y ^} {u_ring_inv1/Y v} {u_ring_inv2/Y ^}}}

test bench-6.2 {STA report reader: stage delays add up to the arrival; no path and a wrong endpoint are errors} -body {
    set t [impulse::util::read_file [file join $here cases bench sta_chain3_fall.txt]]
    set sum 0.0
    foreach s [impulse::sta::stages $t] { set sum [expr {$sum + [lindex $s 4]}] }
    list [numbers_match 0 2e-6 [dict get [impulse::sta::path_end $t ring_out] arrival] $sum] \
        [catch {impulse::sta::path_end "No paths found.\n" ring_out} m1] $m1 \
        [catch {impulse::sta::path_end $t div1} m2] $m2
} -result {1 1 {sta report: no path to ring_out} 1 {sta report: no endpoint line 'div1 (out)'}}

test bench-6.3 {cut_verilog: the cut pin moves to a new input port; the net it left is returned} -body {
    set nl [netlist_of [impulse::bench::ring_verilog 3 1]]
    lassign [impulse::bench::cut_verilog $nl {{u_ring_nand B ring_fb} {u_div1 CLK clk1}}] text removed
    set cut [netlist_of $text]
    list $removed [dict get $cut ports] [dict get $cut dirs ring_fb] [pins $cut u_ring_nand] [dict get [pins $cut u_div1] CLK] \
        [catch {impulse::bench::cut_verilog $nl {{u_ring_nand Z x}}} m] $m
} -result {{{ring_fb ring_out u_ring_nand B} {clk1 ring_out u_div1 CLK}} {en rst_n ring_out div1 ring_fb clk1} input {A en B ring_fb Y n0} clk1 1 {IMPULSE-1111 cut_verilog: instance u_ring_nand has no connected pin Z}}

# sta3 -- sta_predict on a 3-stage ring with one flop (no Yosys: the generated Verilog is
# already structural), once per test file; returns {results reports-text}.
proc sta3 {} {
    if {![info exists ::sta3]} {
        set v [file join $::tmp ring3.v]
        impulse::util::write_atomic $v [impulse::bench::ring_verilog 3 1]
        set saved [array get ::env IMPULSE_WORK]
        set ::env(IMPULSE_WORK) [file join $::tmp work]
        try { set r [impulse::bench::sta_predict $v [ourlib]] } finally { unset -nocomplain ::env(IMPULSE_WORK); array set ::env $saved }
        set ::sta3 [list $r [impulse::util::read_file [file join [dict get $r dir] reports.txt]]]
    }
    return $::sta3
}

test bench-6.4 {OpenSTA on a 3-stage cut ring: period = the two chains, converged slews, cut loads kept} -constraints {sta kit} -body {
    lassign [sta3] r text
    set blocks [lrange [split [string map {Startpoint: \x01} $text] \x01] 1 end]
    set ring [lsearch -all -inline -glob $blocks { ring_fb *}]
    # The last rising- and falling-start reports: their input transition equals the tap's.
    set rise [lindex [lsearch -all -inline -regexp $ring {\^ ring_fb \(in\)}] end]
    set fall [lindex [lsearch -all -inline -regexp $ring {v ring_fb \(in\)}] end]
    regexp -line {^\s*\S+\s+(\S+)\s+\S+\s+\S+ \^ ring_fb} $rise -> in_rise
    regexp -line {^\s*\S+\s+(\S+)\s+\S+\s+\S+ v ring_fb} $fall -> in_fall
    # Tap load: 5 fF + the NAND's B pin + div1's CLK pin (rise values for the rising tap).
    set caps [impulse::bench::lib_pin_caps [ourlib]]
    set want [expr {0.005 + [lindex [dict get $caps sg13g2_nand2_1 B] 0] + [lindex [dict get $caps sg13g2_dfrbp_1 CLK] 0]}]
    set tapcap [lindex [lsearch -inline -index 0 [impulse::sta::stages $fall] u_ring_inv2/Y] 2]
    list [numbers_match 0 1e-15 [expr {[dict get $r ring_chain_rise_start] + [dict get $r ring_chain_fall_start]}] [dict get $r ring_period]] \
        [numbers_match 0 2e-15 [list [expr {$in_rise * 1e-9}] [expr {$in_fall * 1e-9}]] [list [dict get $r tap_slew_rise] [dict get $r tap_slew_fall]]] \
        [numbers_match 0 2e-6 $want $tapcap] [dict get $r c2q_div1] [dict get $r power]
} -match glob -result {1 1 1 *e-10 1}

test bench-6.5 {OpenSTA on the 3-stage ring: inner nets carry exactly one inverter input (wire load Zero), its rise or fall value by the edge} -constraints {sta kit} -body {
    lassign [sta3] r text
    set caps [impulse::bench::lib_pin_caps [ourlib]]
    lassign [dict get $caps sg13g2_inv_1 A] inv_r inv_f
    set inner [lsearch -all -inline -index 0 [impulse::sta::stages $text] u_ring_nand/Y]
    list [expr {[llength $inner] > 0}] [numbers_match 0 2e-6 [lmap s $inner { expr {[lindex $s 1] eq "^" ? $inv_r : $inv_f} }] [lmap s $inner { lindex $s 2 }]]
} -result {1 1}

test bench-6.6 {OpenSTA power path (forced, switching only without internal_power): flop 1 drives its Q and Q_N nets at the ring rate} -constraints {sta kit} -body {
    set v [file join $::tmp ring3.v]
    impulse::util::write_atomic $v [impulse::bench::ring_verilog 3 1]
    set saved [array get ::env IMPULSE_WORK]
    set ::env(IMPULSE_WORK) [file join $::tmp workp]
    try { set r [impulse::bench::sta_predict $v [ourlib] {STA_POWER 1}] } finally { unset ::env(IMPULSE_WORK); array set ::env $saved }
    # Without internal_power the divider's figure is 0.5 C V^2 / T_ring over Q (5 fF) and Q_N (D pin).
    set caps [impulse::bench::lib_pin_caps [ourlib]]
    set c [expr {(0.005 + [lindex [dict get $caps sg13g2_dfrbp_1 D] 0]) * 1e-12}]
    set want [expr {[impulse::bench::has_internal_power [ourlib] sg13g2_dfrbp_1] ? [dict get $r p_div] : 0.5 * $c * 1.44 / [dict get $r ring_period]}]
    list [dict get $r power] [dict get $r p_div_instances] [numbers_match 0.01 0 $want [dict get $r p_div]]
} -result {1 1 1}

# Fake inputs for the comparison and the report writer (SI units).
set fsta {ring_period 690e-12 ring_chain_rise_start 350e-12 ring_chain_fall_start 340e-12 tap_slew_rise 56e-12
          tap_slew_fall 42e-12 slew_iterations 2 c2q_stage1 220e-12 c2q_div1 220e-12 c2q_div4 990e-12 power 0}
set fspice {ring_period 700e-12 div1 1.4e-9 div2 2.8e-9 div3 5.6e-9 div4 11.2e-9 c2q_div1 200e-12 c2q_div4 880e-12
            p_ring 160e-6 p_div 150e-6 p_ring_int 160.1e-6 p_div_int 150e-6 div_ratio1 1.0 div_ratio4 1.0 seconds 90 bound_power 0.02}

test bench-7.1 {compare: errors, the 10% timing bound, power without a prediction, empty silicon} -body {
    lmap r [impulse::bench::compare $fsta $fspice] {
        set e [dict get $r err_sta_spice]
        list [dict get $r key] [if {$e eq ""} { list } else { format %.4f $e }] [dict get $r pass] [dict get $r silicon]
    }
} -result {{ring_period -0.0143 1 {}} {div1 -0.0143 1 {}} {div2 -0.0143 1 {}} {div3 -0.0143 1 {}} {div4 -0.0143 1 {}} {c2q_div1 0.1000 1 {}} {c2q_div4 0.1250 0 {}} {p_ring {} {} {}} {p_div {} {} {}}}

test bench-7.2 {compare: a power prediction is held to the measured bound} -body {
    set s [dict merge $fsta {power 1 p_ring 163e-6 p_div 140e-6}]
    lmap r [lrange [impulse::bench::compare $s $fspice] end-1 end] { list [dict get $r key] [dict get $r bound] [dict get $r pass] }
} -result {{p_ring 0.02 1} {p_div 0.02 0}}

test bench-7.2a {compare: a power row's own bound (bound_p_div, the tables' spread added) replaces bound_power} -body {
    set s [dict merge $fsta {power 1 p_ring 163e-6 p_div 140e-6}]
    lmap r [lrange [impulse::bench::compare $s [dict merge $fspice {bound_p_div 0.08}]] end-1 end] { list [dict get $r key] [dict get $r bound] [dict get $r pass] }
} -result {{p_ring 0.02 1} {p_div 0.08 1}}

test bench-7.3 {silicon_summary: rows at 1.2 V and 25 C averaged; power from current when only that is given} -body {
    set si [impulse::bench::silicon_summary [impulse::silicon::read [file join $here cases silicon example.csv]] 1.2 25]
    list [dict get $si sites] [dict get $si ring_period_n] [numbers_within 1e-9 {2.0415e-9 213.3e-6 32e-9 50.4e-6} \
        [lmap k {ring_period p_ring div4 p_div} {dict get $si $k}]]
} -result {{W3-D12 W3-D14} 2 1}

test bench-7.4 {report_md: three value columns, errors, an empty silicon column, power 'not yet'} -body {
    set info [dict create liberty build/tt/impulse_tt.lib mapped_cells {1 sg13g2_nand2_1} sta $fsta coarse $fspice fine $fspice \
        step_rel 0.0002 meter_rel {ring 0.001 div 0.0} bound_power 0.02 power_note {not yet} power_text x bound_text y \
        silicon_label none silicon {} tmax_coarse 2e-12 tmax_fine 1e-12]
    set md [impulse::bench::report_md [impulse::bench::compare $fsta $fspice] $info]
    list [regexp -line {^\| quantity \| STA prediction \| ngspice \| silicon \| STA vs ngspice \| STA vs silicon \| ngspice vs silicon \|} $md] \
        [regexp -line -inline {^\| ring period \(ps\).*$} $md] [regexp -line -inline {^\| tap rise -> div4.*$} $md] \
        [regexp -line -inline {^\| ring supply power.*$} $md]
} -result {1 {{| ring period (ps) | 690.00 | 700.00 |  | -1.43% |  |  | 10.0% | yes |}} {{| tap rise -> div4 (four flops) (ps) | 990.00 | 880.00 |  | +12.50% |  |  | 10.0% | **no** |}} {{| ring supply power (uW) | not yet | 160.00 |  |  |  |  | 2.0% |  |}}}

test bench-7.5 {report_md: with silicon the column and its errors are filled} -body {
    set si {sites W1 ring_period 720e-12 ring_period_n 1}
    set rows [impulse::bench::compare $fsta $fspice $si]
    set info [dict create liberty l mapped_cells c sta $fsta coarse $fspice fine $fspice step_rel 0 meter_rel {ring 0 div 0} \
        bound_power 0.02 power_note {not yet} power_text x bound_text y silicon_label ex silicon $si tmax_coarse 2e-12 tmax_fine 1e-12]
    regexp -line -inline {^\| ring period \(ps\).*$} [impulse::bench::report_md $rows $info]
} -result {{| ring period (ps) | 690.00 | 700.00 | 720.00 | -1.43% | -4.17% | -2.78% | 10.0% | yes |}}

file delete -force $tmp
cleanupTests
