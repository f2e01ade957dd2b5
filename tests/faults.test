# Planted faults of the landing check (issue 9). Each fault is planted for real (a modified
# copy of the kit's netlist, or of our Liberty file, written under work/ at run time) and must
# be caught by a value outside its tolerance on that arc: the 5% bar between a Liberty table
# and a direct ngspice run of the same arc. Each has a companion test: the unfaulted case
# passes the same detector. (The meter's two faults, beta with 2T and Ry*Cy = T, are
# meter-3.1 and meter-3.2 in meter.test.)
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require impulse
source [file join $here helpers.tcl]
testConstraint ngspice [llength [auto_execok ngspice]]

set lib [file join $::impulse::root liberty tt]
# Off-grid points (strictly between grid values), mid to heavy loads where the output stage
# decides the delay.
set pts {{2.2e-10 1.2e-13} {4.5e-10 5e-14} {1.2e-10 9e-14}}

# liberty_copy CELL EDIT -- a copy of our CELL.lib with EDIT (a command prefix taking and
# returning the text) applied, in a fresh folder under work/; returns the folder.
proc liberty_copy {cell edit} {
    set dir [impulse::util::workdir [list faults lib-[clock clicks]]]
    set text [impulse::util::read_file [file join $::lib $cell.lib]]
    set new [{*}$edit $text]
    if {$new eq $text} { error "liberty_copy: the edit changed nothing in $cell.lib" }
    impulse::util::write_atomic [file join $dir $cell.lib] $new
    return $dir
}
proc scale_caps {factor text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^(\s*(?:rise_|fall_)?capacitance\s*:\s*)([-0-9.eE+]+)(\s*;.*)$} $line -> a v b]} {
            set line "$a[expr {$v * $factor}]$b"
        }
        lappend out $line
    }
    join $out \n
}
proc worst {errs} { tcl::mathfunc::max {*}[lmap e $errs {expr {abs($e)}}] }

# --- 1. dfrbp_1's Q pull-up (XP16) with its length doubled --------------------------------
test faults-1.1 {fault: dfrbp_1 Q pull-up L x2 moves CLK->Q rise beyond 5%, fall stays within} -constraints ngspice -body {
    set net [impulse::detect::fault_netlist sg13g2_dfrbp_1 XP16 2]
    impulse::detect::with_netlist $net {
        set rise [impulse::detect::table_vs_direct $lib sg13g2_dfrbp_1 0 rise $pts]
        set fall [impulse::detect::table_vs_direct $lib sg13g2_dfrbp_1 0 fall $pts]
    }
    list [llength [impulse::detect::over [dict get $rise delay]]] [llength [impulse::detect::over [dict get $fall delay]]] \
        [expr {[worst [dict get $rise delay]] > 0.2}]
} -result {3 0 1}

test faults-1.2 {companion: the kit's dfrbp_1 netlist agrees with our CLK->Q tables within 5%} -constraints ngspice -body {
    set rise [impulse::detect::table_vs_direct $lib sg13g2_dfrbp_1 0 rise $pts]
    set fall [impulse::detect::table_vs_direct $lib sg13g2_dfrbp_1 0 fall $pts]
    lmap e [list {*}[dict get $rise delay] {*}[dict get $rise transition] {*}[dict get $fall delay] {*}[dict get $fall transition]] {
        expr {abs($e) <= 0.05}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# --- 2. one transistor's length doubled in another cell (inv_1's pull-down XN0) -----------
test faults-2.1 {fault: inv_1 pull-down L x2 moves A->Y fall beyond 5%} -constraints ngspice -body {
    set net [impulse::detect::fault_netlist sg13g2_inv_1 XN0 2]
    impulse::detect::with_netlist $net {
        set fall [impulse::detect::table_vs_direct $lib sg13g2_inv_1 0 fall $pts]
    }
    # A slower pull-down shows most at heavy loads; the light-load point may stay nearer.
    expr {[llength [impulse::detect::over [dict get $fall delay]]] >= 2}
} -result 1

test faults-2.2 {companion: the kit's inv_1 agrees with our A->Y fall table within 5%} -constraints ngspice -body {
    set fall [impulse::detect::table_vs_direct $lib sg13g2_inv_1 0 fall $pts]
    llength [impulse::detect::over [concat [dict get $fall delay] [dict get $fall transition]]]
} -result 0

# --- 3. rise and fall swapped on an arc where they differ by more than the tolerance ------
test faults-3.1 {fault: cell_rise and cell_fall swapped on inv_1 A->Y is caught on that arc} -constraints ngspice -body {
    set dir [liberty_copy sg13g2_inv_1 {string map {cell_rise cell_fall cell_fall cell_rise}}]
    set rise [impulse::detect::table_vs_direct $dir sg13g2_inv_1 0 rise $pts]
    set fall [impulse::detect::table_vs_direct $dir sg13g2_inv_1 0 fall $pts]
    list [llength [impulse::detect::over [dict get $rise delay]]] [llength [impulse::detect::over [dict get $fall delay]]]
} -result {3 3}

test faults-3.2 {companion: unswapped inv_1 A->Y rise and fall agree within 5%} -constraints ngspice -body {
    set rise [impulse::detect::table_vs_direct $lib sg13g2_inv_1 0 rise $pts]
    llength [impulse::detect::over [concat [dict get $rise delay] [dict get $rise transition]]]
} -result 0

# --- 4. a unit off by 1000: capacitance written in fF under the pF header -------------------
test faults-4.1 {fault: inv_1 pin capacitance x1000 (fF under a pF header) is caught} -constraints ngspice -body {
    set dir [liberty_copy sg13g2_inv_1 {scale_caps 1000}]
    set errs [impulse::detect::cap_errors $dir sg13g2_inv_1]
    list [llength [impulse::detect::over [dict values $errs]]] [expr {[worst [dict values $errs]] > 100}]
} -result {2 1}

test faults-4.2 {companion: our inv_1 and dfrbp_1 pin capacitances (timing, its ranges, the charge) agree with a direct run within 5%} -constraints ngspice -body {
    set errs [concat [dict values [impulse::detect::cap_errors $lib sg13g2_inv_1]] [dict values [impulse::detect::cap_errors $lib sg13g2_dfrbp_1]]]
    # 7 entries a pin with the timing capacitance (timing, ranges, charge), 2 with the charge alone.
    list [expr {[llength $errs] in {8 28}}] [impulse::detect::over $errs]
} -result {1 {}}

# --- 5. a wrong timing_sense on an arc ------------------------------------------------------
test faults-5.1 {fault: inv_1 A->Y written positive_unate is caught by the measured output level} -constraints ngspice -body {
    set dir [liberty_copy sg13g2_inv_1 {string map {negative_unate positive_unate}}]
    set errs [impulse::detect::sense_errors $dir sg13g2_inv_1]
    list [dict keys $errs] [expr {[dict get $errs A->Y] > 0.9}]
} -result {A->Y 1}

test faults-5.2 {companion: the senses written for inv_1 and nand2_1 match the measured levels} -constraints ngspice -body {
    set inv [impulse::detect::sense_errors $lib sg13g2_inv_1]
    set nand [impulse::detect::sense_errors $lib sg13g2_nand2_1]
    list [dict keys $inv] [dict keys $nand] [impulse::detect::over [concat [dict values $inv] [dict values $nand]]]
} -result {A->Y {A->Y B->Y} {}}

test faults-6.1 {fault_netlist refuses a device that is not in the cell} -body {
    impulse::detect::fault_netlist sg13g2_inv_1 XP99 2
} -returnCodes error -match glob -result {*device XP99 not found once in sg13g2_inv_1*}

cleanupTests
