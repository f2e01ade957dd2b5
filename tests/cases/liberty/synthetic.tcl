# Made-up but plausible results for the Liberty writer tests: for each arc of a cell
# description, delay = 20 ps + 0.3*slew + 4 kohm*load and transition = 10 ps + 0.1*slew +
# 6 kohm*load on the kit header's delay grid; every input pin 1.5 fF (rise) / 1.4 fF (fall).
# None of these numbers comes from the kit.

# synthetic_results CELL ?EXTRA? -- a RESULTS dict for impulse::liberty::write_cell.
# EXTRA 1 adds the optional groups: arc and pin internal power, leakage, constraints.
proc synthetic_results {cell {extra 0}} {
    set d [impulse::cell::get $cell]
    set g [impulse::liberty::grid delay]
    set s [dict get $g index_1]
    set l [dict get $g index_2]
    set ramp {{a b c} {
        upvar 1 s s l l
        lmap x $s { lmap y $l { expr {$a + $b*$x + $c*$y} } }
    }}
    set pins {}
    foreach p [impulse::passive::driven $d] {
        dict set pins $p [dict create rise_capacitance 1.5e-15 fall_capacitance 1.4e-15]
        if {$extra} {
            set pg [dict get [impulse::liberty::grid passive] index_1]
            dict set pins $p internal_power [list [dict create rise_power [lmap x $pg {expr {1e-15 + 1e-6*$x}}] \
                                                      fall_power [lmap x $pg {expr {1.1e-15 + 1e-6*$x}}]]]
        }
    }
    set arcs {}
    foreach a [dict get $d arcs] {
        set r [dict filter $a key pin related timing_type timing_sense when sdf_cond]
        if {[dict exists $a rise]} {
            dict set r cell_rise [apply $ramp 20e-12 0.3 4e3]
            dict set r rise_transition [apply $ramp 10e-12 0.1 6e3]
            if {$extra} { dict set r rise_power [apply $ramp 2e-15 1e-6 0.01] }
        }
        if {[dict exists $a fall]} {
            dict set r cell_fall [apply $ramp 18e-12 0.25 3.5e3]
            dict set r fall_transition [apply $ramp 9e-12 0.1 5e3]
            if {$extra} { dict set r fall_power [apply $ramp 2.2e-15 1e-6 0.01] }
        }
        lappend arcs $r
    }
    set res [dict create index_1 $s index_2 $l pins $pins arcs $arcs]
    if {$extra} {
        set c [dict get [impulse::constraint::grid constraint typ_1p20V_25C] index_1]
        set m [lmap x $c { lmap y $c { expr {30e-12 + 0.1*$x - 0.05*$y} } }]
        set clk [lindex [dict keys [dict filter [dict get $d inputs] script {k v} {dict exists $v clock}]] 0]
        set data [lindex [dict keys [dict get $d inputs]] [expr {[dict keys [dict get $d inputs]] eq $clk ? 0 : 1}]]
        if {$clk ne ""} {
            dict set res constraints [list \
                [dict create pin $data related $clk timing_type setup_rising rise_constraint $m fall_constraint $m] \
                [dict create pin $data related $clk timing_type hold_rising rise_constraint $m fall_constraint $m] \
                [dict create pin $clk related $clk timing_type min_pulse_width \
                     rise_constraint [lmap x $c {expr {50e-12 + 0.1*$x}}] fall_constraint [lmap x $c {expr {60e-12 + 0.1*$x}}]]]
        }
        dict set res leakage [list [dict create when {} value 1.2e-10]]
        dict set res cell_leakage_power 1.2e-10
    }
    return $res
}
