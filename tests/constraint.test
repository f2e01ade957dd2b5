# Constraint tables: the bracketed search (as specified by search_model, which the deck's
# control loop implements), its failure paths, every cell's probes, and one real search on
# sg13g2_dfrbp_1 setup_rising (rise) at the smallest slew pair, checked by two direct runs:
# the value + 2 ps passes and the value - 2 ps fails.
# ngspice work: two sessions of one point each (about 10 s and 5 s on an idle core).
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require impulse
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

testConstraint ngspice [llength [auto_execok ngspice]]

set con_saved_work [expr {[info exists ::env(IMPULSE_WORK)] ? $::env(IMPULSE_WORK) : ""}]
set ::env(IMPULSE_WORK) [file join $::impulse::root work test-constraint-[pid]]

# step_at X S -- a synthetic monotone pass/fail function: passes at and above X.
proc step_at {x s} { expr {$s >= $x} }

test constraint-1.1 {bisection converges to a known boundary within the resolution} -body {
    set x 123.4567e-12
    set v [lindex [impulse::constraint::search_model [list step_at $x] -1e-9 2e-9] 0]
    list [expr {$v >= $x}] [expr {$v - $x <= 1e-12}]
} -result {1 1}

test constraint-1.2 {bisection: boundary at a negative skew, finer resolution} -body {
    set x -0.2718281e-9
    set v [lindex [impulse::constraint::search_model [list step_at $x] -3e-9 3e-9 0.1e-12] 0]
    list [expr {$v >= $x}] [expr {$v - $x <= 0.1e-12}]
} -result {1 1}

# margin_at X S -- pass at and above X, with a margin that rises below X as a delay pushed
# out towards metastability does: m = 0.1 (exp((X - s) / 10 ps) - 1), unknown (no switch)
# more than 30 ps below X.
proc margin_at {x s} {
    if {$s < $x - 30e-12} { return {0 {}} }
    set m [expr {0.1 * (exp(($x - $s) / 10e-12) - 1)}]
    list [expr {$m <= 0}] $m
}

test constraint-1.5 {with margins: every boundary within the resolution, in fewer probes than bisection} -body {
    set ok {}; set n 0; set nb 0
    foreach x {100.37e-12 102.91e-12 97.55e-12 99.9e-12 96.5e-12 101.3e-12} {
        lassign [impulse::constraint::search_model [list margin_at $x] 96e-12 104e-12] v k
        lassign [impulse::constraint::search_model [list step_at $x] 96e-12 104e-12] - kb
        lappend ok [expr {$v >= $x && $v - $x <= 1e-12}]
        incr n $k; incr nb $kb
    }
    list $ok [expr {$n < $nb}]
} -result {{1 1 1 1 1 1} 1}

test constraint-1.3 {a bracket whose low end passes is an error, never a clipped value} -body {
    impulse::constraint::search_model [list step_at -5e-9] -1e-9 1e-9
} -returnCodes error -match glob -result {*no failing skew inside the bracket*}

test constraint-1.4 {a bracket whose high end fails is an error} -body {
    impulse::constraint::search_model [list step_at 5e-9] -1e-9 1e-9
} -returnCodes error -match glob -result {*no passing skew inside the bracket*}

test constraint-2.1 {a deck's failed search is an error naming the deck and the point} -body {
    set job [dict create id sg13g2_dfrbp_1.tt.con0.rise pointlist {{1.86e-11 1.86e-11} {5.1636e-10 1.86e-11}}]
    set res {p0_value 1e-10 p0_lo 9.9e-11 p0_err 0 p0_ref 1.8e-10 p0_runs 11
             p1_value 1.3e-9 p1_lo 1.3e-9 p1_err 3 p1_ref 1.8e-10 p1_runs 9}
    impulse::constraint::point_values $job $res
} -returnCodes error -match glob -result {*con0.rise*deck.sp: point 1 (slews 5.1636e-10/1.86e-11 s): no passing skew inside the bracket*}

test constraint-2.2 {a successful table yields each point's smallest passing skew} -body {
    set job [dict create id x pointlist {{1 1} {2 2}}]
    impulse::constraint::point_values $job {p0_value 1e-10 p0_lo 9.9e-11 p0_err 0 p0_ref 1 p0_runs 9
        p1_value -2e-11 p1_lo -2.1e-11 p1_err 0 p1_ref 1 p1_runs 9}
} -result {1e-10 -2e-11}

test constraint-3.1 {every sequential cell's probes build one session per table on the 6x6 grid (the kit's 4x4 plus 100 and 250 ps)} -body {
    set out {}
    foreach c {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_lgcp_1 sg13g2_slgcp_1
               sg13g2_dfrbpq_2 sg13g2_sdfrbp_1 sg13g2_sdfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfrbpq_2 sg13g2_dlhr_1 sg13g2_dlhrq_1 sg13g2_dllr_1} {
        set d [dict merge [impulse::cell::get $c] [list name $c]]
        set js [impulse::constraint::jobs $d tt]
        lappend out [llength $js] [lsort -unique [lmap j $js {dict get $j points}]]
    }
    set out
} -result [list 9 {36 6} 9 {36 6} 9 {36 6} 20 {36 6} 5 {36 6} 8 {36 6} 6 {36 6} 10 {36 6} \
    9 {36 6} 17 {36 6} 17 {36 6} 17 {36 6} 17 {36 6} 8 {36 6} 8 {36 6} 8 {36 6}]

test constraint-3.2 {a probe whose related pin already sits past its edge is an error} -body {
    set d [dict merge [impulse::cell::get sg13g2_dfrbp_1] {name bad}]
    dict set d constraints {{pin D related CLK timing_type setup_rising
        rise {init {CLK 1 D 0 RESET_B 1} pre {} expect {switch Q r related}}}}
    impulse::constraint::jobs $d tt
} -returnCodes error -match glob -result {*CLK is already at 1 before its edge*}

test constraint-3.3 {-only keeps the matching timing_types, with their ids, and only their groups count as replaced} -body {
    set d [dict merge [impulse::cell::get sg13g2_dfrbp_1] {name sg13g2_dfrbp_1}]
    set ids [lmap j [impulse::constraint::jobs $d tt min_pulse_width] {dict get $j id}]
    set g {g timing {} {{a related_pin CLK} {a timing_type setup_rising}}}
    list $ids [impulse::constraint::is_constraint_group $g] [impulse::constraint::is_constraint_group $g min_pulse_width] \
        [impulse::constraint::is_constraint_group $g {min_* setup_*}]
} -result {{sg13g2_dfrbp_1.tt.con4.rise sg13g2_dfrbp_1.tt.con4.fall sg13g2_dfrbp_1.tt.con5.fall} 1 0 1}

# ---- Refinement (impulse::constraint::refine_axes): grid-cell centres where bilinear
# interpolation misses by more than max(1 ps, 5%) add a row and a column through them.
# con_map F I1 I2 -- a point map of the function F (x1 x2 -> s) on I1 x I2.
proc con_map {f i1 i2} {
    set m {}
    foreach pt [impulse::constraint::axis_points $i1 $i2] { dict set m [impulse::constraint::pkey $pt] [{*}$f {*}$pt] }
    return $m
}
# A bilinear function (exact under interpolation) and one curved along x2 (a removal-like
# 6 ps parabolic bow between 0.516 and 1.263 ns on 20 ps, flat elsewhere).
proc con_bilin {x1 x2} { expr {10e-12 + 0.02 * $x1 - 0.03 * $x2 + 5e6 * $x1 * $x2} }
proc con_bow {x1 x2} {
    set a 0.51636e-9; set b 1.263e-9
    expr {$x2 > $a && $x2 < $b ? 20e-12 + 6e-12 * 4 * ($x2 - $a) * ($b - $x2) / (($b - $a) ** 2) : 20e-12}
}
set con_i1 {1.86e-11 1e-10 2.5e-10 5.1636e-10 1.263e-09 2.5074e-09}
set con_i2 $con_i1

test constraint-7.1 {refinement: a bilinear table misses no centre and keeps its axes} -body {
    set m [con_map con_bilin $con_i1 $con_i2]
    set c [impulse::constraint::centres $con_i1 $con_i2]
    lassign [impulse::constraint::refine_axes $con_i1 $con_i2 $m $c [lmap p $c {con_bilin {*}$p}]] n1 n2 missed
    list [llength $c] [expr {$n1 eq $con_i1}] [expr {$n2 eq $con_i2}] [llength $missed]
} -result {25 1 1 0}

test constraint-7.2 {refinement: a bow along the related axis adds the centre column and leaves index_1 alone where it is flat} -body {
    # The bow is the same for every x1: interpolation along x1 stays exact, so only the
    # related axis gets a point (889.7 ps); 5 centres (one per row of cells) miss by 6 ps.
    set m [con_map con_bow $con_i1 $con_i2]
    set c [impulse::constraint::centres $con_i1 $con_i2]
    lassign [impulse::constraint::refine_axes $con_i1 $con_i2 $m $c [lmap p $c {con_bow {*}$p}]] n1 n2 missed
    list [llength $missed] [llength [lsort -unique [lmap x $n1 {format %.4g $x}]]] [lmap x [lrange $n2 3 5] {format %.4g $x}]
} -result {5 11 {5.164e-10 8.897e-10 1.263e-09}}

test constraint-7.2b {refinement uses the checks' bar: under an absolute bound of 7 ps the 6 ps bow is left alone} -body {
    set m [con_map con_bow $con_i1 $con_i2]
    set c [impulse::constraint::centres $con_i1 $con_i2]
    lassign [impulse::constraint::refine_axes $con_i1 $con_i2 $m $c [lmap p $c {con_bow {*}$p}] 7e-12] n1 n2 missed
    list [llength $missed] [expr {$n2 eq $con_i2}]
} -result {0 1}

test constraint-7.3 {refinement (fault planted): the bow misses a quarter point by 4.5 ps unrefined, a quarter of that after} -body {
    set m [con_map con_bow $con_i1 $con_i2]
    set c [impulse::constraint::centres $con_i1 $con_i2]
    lassign [impulse::constraint::refine_axes $con_i1 $con_i2 $m $c [lmap p $c {con_bow {*}$p}]] n1 n2
    set q {0.3e-9 0.70e-9}
    set before [expr {[impulse::constraint::table_at $con_i1 $con_i2 $m {*}$q] - [con_bow {*}$q]}]
    set after [expr {[impulse::constraint::table_at $n1 $n2 [con_map con_bow $n1 $n2] {*}$q] - [con_bow {*}$q]}]
    # A parabola's interpolation error scales with the interval squared: halving it leaves a
    # quarter (1.5 ps at most in the half interval).
    list [format %.1f [expr {$before * 1e12}]] [expr {abs($after) <= 1.5e-12 + 1e-16}] [expr {abs($after) < abs($before) / 2.5}]
} -result {-4.5 1 1}

test constraint-7.4 {refinement of a pulse-width axis (1-D): the curved interval gets its centre} -body {
    proc con_pw {x1 x2} { expr {100e-12 + ($x1 < 2.5e-10 ? 0 : 40e-12 * sin(3.14159 * ($x1 - 2.5e-10) / (5.1636e-10 - 2.5e-10)) * ($x1 < 5.1636e-10))} }
    set m [con_map con_pw $con_i1 {}]
    set c [impulse::constraint::centres $con_i1 {}]
    lassign [impulse::constraint::refine_axes $con_i1 {} $m $c [lmap p $c {con_pw {*}$p}]] n1 n2 missed
    list [llength $c] [llength $missed] [lmap x $n1 {format %.4g $x}] $n2
} -result {5 1 {1.86e-11 1e-10 2.5e-10 3.832e-10 5.164e-10 1.263e-09 2.507e-09} {}}

test constraint-7.5 {a refined table is written with its own index_1/index_2 and reads back on them} -body {
    set n2 [lsort -real [concat $con_i2 0.88968e-9]]
    set m [con_map con_bow $con_i1 $n2]
    set rows [lmap a $con_i1 { lmap b $n2 { dict get $m [impulse::constraint::pkey [list $a $b]] } }]
    set c [dict create pin RESET_B related CLK timing_type removal_rising rise_constraint $rows rise_index [list $con_i1 $n2]]
    set node [impulse::liberty::constraint_node test typ_1p20V_25C $c]
    set cellnode [list g cell sg13g2_x [list [list g pin RESET_B [list $node]]]]
    set e [lindex [impulse::conreport::constraint_tables $cellnode tt] 0]
    list [llength [dict get $e index_2]] [expr {abs([impulse::conreport::at $e 0.3e-9 0.88968e-9] - [con_bow 0.3e-9 0.88968e-9]) < 1e-16}]
} -result {7 1}

test constraint-7.6 {fit: over the size limit, refined tables go back to their grid table, smallest centre miss first} -body {
    # A render whose "file" is one byte per table value: 2 refined tables (8x8, 7x7) and one
    # grid table (6x6) make 64 + 49 + 36 = 149 bytes; under a limit of 140 the one that
    # missed its centres least (gain 1.5) goes back to its 6x6 grid table.
    proc con_render {cons} {
        set n 0
        foreach c $cons { foreach t {rise_constraint fall_constraint} { if {[dict exists $c $t]} { foreach r [dict get $c $t] { incr n [llength $r] } } } }
        string repeat x $n
    }
    set g6 [lrepeat 6 [lrepeat 6 1e-11]]
    set cons [list \
        [dict create pin D related CLK timing_type setup_rising rise_constraint [lrepeat 8 [lrepeat 8 2e-11]] rise_index {a b} rise_base $g6 rise_gain 4.0] \
        [dict create pin D related CLK timing_type hold_rising rise_constraint [lrepeat 7 [lrepeat 7 3e-11]] rise_index {a b} rise_base $g6 rise_gain 1.5 \
            fall_constraint $g6]]
    set saved $impulse::constraint::FILE_LIMIT
    set impulse::constraint::FILE_LIMIT 140
    try { lassign [impulse::constraint::fit $cons con_render] text out dropped } finally { set impulse::constraint::FILE_LIMIT $saved }
    list [string length $text] $dropped [dict exists [lindex $out 1] rise_index] [llength [dict get [lindex $out 1] rise_constraint]] [dict exists [lindex $out 0] rise_index]
} -result {136 {{D<-CLK hold_rising rise}} 0 6 1}

# A refined setup table as the parser reads it: the grid's axes plus 0.0593 ns on index_1,
# values x1 + x2 (ns; bilinear interpolation is exact) except the added row, 10 ps high.
proc con_refined {bump} {
    set lib [dict get [impulse::kit::corner tt] liberty]
    set g [impulse::constraint::grid constraint $lib]
    set b1 [lmap x [dict get $g index_1] { expr {$x * 1e9} }]
    set b2 [lmap x [dict get $g index_2] { expr {$x * 1e9} }]
    set i1 [lsort -real [concat $b1 0.0593]]
    set rows [lmap a $i1 { lmap b $b2 { format %.6g [expr {$a + $b + ($a == 0.0593 ? $bump : 0)}] } }]
    set kids [list [list c index_1 [list "\"[join $i1 {, }]\""]] [list c index_2 [list "\"[join $b2 {, }]\""]] \
        [list c values [lmap r $rows { string cat \" [join $r {, }] \" }]]]
    list g rise_constraint CONSTRAINT_4x4_impulse_6x6 $kids
}

test constraint-7.7 {unrefine_table: a refined table back on its grid, with the cost measured on the added values} -body {
    set lib [dict get [impulse::kit::corner tt] liberty]
    lassign [impulse::constraint::unrefine_table [con_refined 0.01] constraint $lib] node gain err
    # The smallest added value, 0.0593 + 0.0186 + 0.01 ns, has the tightest tolerance (5%).
    list [llength [lindex $node 3 0 2]] [lindex [split [string trim [lindex $node 3 0 2 0] \"] ,] 0] \
        [format %.3g $err] [format %.3f $gain] [llength [impulse::constraint::unrefine_table [con_refined 0] constraint $lib]] \
        [impulse::constraint::unrefine_table [list g rise_constraint T [list [list c values {{"1, 2"}}]]] constraint $lib]
} -result {6 0.0372 1e-11 2.275 3 {}}

test constraint-7.8 {fit_node: over the size limit, the refined table that costs least goes back first} -body {
    set lib [dict get [impulse::kit::corner tt] liberty]
    set timing {{bump} { list g timing {} [list [list a related_pin {"CLK"}] [list a timing_type setup_rising] [con_refined $bump]] }}
    set cell [list g cell {"x"} [list [list g pin {"D"} [list [apply $timing 0.02] [apply $timing 0.01]]]]]
    set saved $impulse::constraint::FILE_LIMIT
    # Two refined tables (20 and 10 ps bumps on the added row); under a limit just below the
    # whole, the cheaper one (the 10 ps bump) alone goes back.
    set full [string length [impulse::liberty::render $cell]]
    set impulse::constraint::FILE_LIMIT [expr {$full - 10}]
    try { lassign [impulse::constraint::fit_node $cell $lib {impulse::liberty::render}] out taken } finally { set impulse::constraint::FILE_LIMIT $saved }
    # Kids of each table: index_1, index_2 and values while refined, values alone on the grid.
    list [llength $taken] [format %.3g [lindex $taken 0 2]] [llength [lindex $out 3 0 3 0 3 2 3]] [llength [lindex $out 3 0 3 1 3 2 3]]
} -result {1 1e-11 3 1}

set con_desc [dict merge [impulse::cell::get sg13g2_dfrbp_1] {name sg13g2_dfrbp_1}]
set con_pt {{1.86e-11 1.86e-11}}

test constraint-4.1 {dfrbp_1 setup_rising rise: search, then v+2ps passes and v-2ps fails (direct runs)} -constraints ngspice -body {
    set j [impulse::constraint::table_job $con_desc tt 0 rise $con_pt .test]
    set r [impulse::engine::run_jobs [list $j] -j 2]
    set v [lindex [impulse::constraint::point_values $j [dict get $r [dict get $j id]]] 0]
    # The direct check: a search bracketed to [v-2ps, v+2ps] is accepted only if its low
    # end fails and its high end passes (otherwise point_values raises).
    set jc [impulse::constraint::table_job $con_desc tt 0 rise $con_pt .check [list [expr {$v - 2e-12}] [expr {$v + 2e-12}]]]
    set rc [impulse::engine::run_jobs [list $jc] -j 2]
    set vc [lindex [impulse::constraint::point_values $jc [dict get $rc [dict get $jc id]]] 0]
    # Plausible range for a setup time at the fastest slews, and the two searches agree.
    list [expr {$v > 0 && $v < 0.5e-9}] [numbers_match 0 1e-12 $v $vc]
} -result {1 1}

test constraint-4.2 {the same direct check shifted 10 ps above the value fails (no failing skew)} -constraints ngspice -body {
    set jb [impulse::constraint::table_job $con_desc tt 0 rise $con_pt .shifted [list [expr {$v + 8e-12}] [expr {$v + 12e-12}]]]
    set rb [impulse::engine::run_jobs [list $jb] -j 2]
    impulse::constraint::point_values $jb [dict get $rb [dict get $jb id]]
} -returnCodes error -match glob -result {*point 0*no failing skew inside the bracket*}

# ---- The pulse of min_pulse_width probes (templates/constraint_pulse.sp) in ngspice itself:
# its 50%-50% width is s and it returns to its base level, for a triangle (s under one ramp),
# at the switch-over and for a flat top. ngspice reads a pulse width of 0 as tstop (the
# pulse never returns): a triangle made that way stayed at its peak, so every probe that
# needs the pulse's end failed and the table came out as one ramp.
proc con_pulse_run {rc s} {
    set body [impulse::util::fill_template constraint_pulse.sp [dict create RC $rc CAMP 1.2 TC 1e-10 TFROM 0]]
    set deck "* pulse template check\nvcon a 0 pulse(0 0 0 1e-11 1e-11 1 2)\nr1 a 0 1k\n.control\nlet s = $s\nlet a = 0\nlet h = 0\nlet pw = 0\nlet amp = 0\nlet tfrom = 0\n$body\ntran 1e-12 [expr {0.1e-9 + 2 * $rc + $s + 0.5e-9}] 0 1e-12\nmeas tran t1 when v(a)=0.6 rise=1\nmeas tran t2 when v(a)=0.6 fall=1\nmeas tran vend find v(a) at=[expr {0.1e-9 + 2 * $rc + $s + 0.4e-9}]\necho RESULT w \$&t2 \$&t1\necho RESULT vend \$&vend\nquit\n.endc\n.end\n"
    set dir [impulse::util::workdir pulse-check]
    impulse::util::write_atomic [file join $dir p.sp] $deck
    set out [exec {*}[auto_execok ngspice] -b [file join $dir p.sp] 2>@1]
    if {![regexp -line {^RESULT w (\S+) (\S+)} $out -> t2 t1] || ![regexp -line {^RESULT vend (\S+)} $out -> vend]} { error "pulse check: no result in\n$out" }
    # The width relative to s, and whether the end sits within 1 mV of the base.
    return [list [expr {($t2 - $t1) / $s}] [expr {abs($vend) < 1e-3}]]
}

test constraint-6.1 {a triangle pulse (s = 0.3 ramp) is s wide at 50% and returns to its base} -constraints ngspice -body {
    con_pulse_run 860e-12 258e-12
} -match numbers2pct -result {1.0 1}

test constraint-6.2 {at one ramp and above (flat top) the pulse is s wide and returns} -constraints ngspice -body {
    concat [con_pulse_run 860e-12 860e-12] [con_pulse_run 860e-12 1500e-12]
} -match numbers2pct -result {1.0 1 1.0 1}

# ---- OpenSTA on the case design (tests/cases/constraint): our dfrbp_1 file reads with no
# warning, and report_checks / report_check_types name our setup, hold, recovery, removal and
# pulse width checks with our table entries. The design's slews sit on the grid: constrained
# pin 0.0186 ns, clock 1.263 ns (points of every table's axes, behind the points a refined
# table adds), so each check is one
# entry, and an entry off the diagonal tells the axes apart.
testConstraint sta [llength [auto_execok sta]]
set con_case [file join $::impulse::root tests cases constraint]
set con_lib [file join $::impulse::root liberty tt sg13g2_dfrbp_1.lib]

# OpenSTA prints -digits 4: equal to half a unit of the fourth decimal (ns), an absolute bound.
::tcltest::customMatch digits4 [list numbers_match 0 [expr {0.5e-4 + 1e-12}]]

# con_entry PIN TIMING_TYPE DIR X1 X2 -- our table in $con_lib at the slews X1 (constrained)
# and X2 (related; s), in ns, read on the table's own axes (a refined table has its own
# index_1/index_2, impulse::constraint::refine_axes). On grid points this is the entry itself.
set con_c1 0.0186e-9; set con_c2 1.263e-9
proc con_entry {pin tt dir x1 x2} {
    set cellnode [impulse::compare::our_cell tt sg13g2_dfrbp_1 [file dirname $::con_lib]]
    foreach e [impulse::conreport::constraint_tables $cellnode tt] {
        if {[dict get $e pin] ne $pin || [dict get $e timing_type] ne $tt || [dict get $e table] ne "${dir}_constraint"} continue
        set i1 [dict get $e index_1]; set i2 [dict get $e index_2]
        if {[lsearch -exact [lmap x $i1 {expr {abs($x - $x1) < 1e-15}}] 1] < 0} { error "$::con_lib: $tt $dir on $pin has no index_1 point at $x1 s" }
        if {[llength $i2] && [lsearch -exact [lmap x $i2 {expr {abs($x - $x2) < 1e-15}}] 1] < 0} { error "$::con_lib: $tt $dir on $pin has no index_2 point at $x2 s" }
        return [expr {[impulse::conreport::at $e $x1 $x2] * 1e9}]
    }
    error "$::con_lib: no $tt $dir table on $pin"
}

# con_report -- OpenSTA's output on the case design, split at the `impulse-check:` marks
# into a dict "max rise D" -> text.
proc con_report {} {
    set ::env(IMPULSE_LIBERTY) $::con_lib
    set out [exec {*}[auto_execok sta] -no_init -no_splash -exit [file join $::con_case report.tcl] 2>@1]
    unset ::env(IMPULSE_LIBERTY)
    set d [dict create all $out]
    foreach part [lrange [split [string map [list "impulse-check: " \x01] $out] \x01] 1 end] {
        set nl [string first \n $part]
        dict set d [string range $part 0 [expr {$nl - 1}]] [string range $part $nl end]
    }
    return $d
}

# con_lib_line TEXT WHAT -- the Delay column of the `library WHAT time` line of a report.
proc con_lib_line {text what} {
    if {![regexp -line "^\\s*(\\S+)\\s+\\S+\\s+library $what time\\s*\$" $text -> v]} { return "no library $what time line" }
    return $v
}

test constraint-5.1 {OpenSTA reads our dfrbp_1 file and the case design with no warning} -constraints sta -body {
    set r [con_report]
    list [regexp -all -line {Warning|Error} [dict get $r all]] [string match "*impulse-constraint-report: done*" [dict get $r all]]
} -result {0 1}

test constraint-5.2 {report_checks: setup and hold at ff1/D are our rise and fall entries (at 0.0186 ns / 1.263 ns)} -constraints sta -body {
    # The setup time is subtracted from the required time, the hold time added.
    list [expr {-[con_lib_line [dict get $r "max rise D"] setup]}] [expr {-[con_lib_line [dict get $r "max fall D"] setup]}] \
         [con_lib_line [dict get $r "min rise D"] hold] [con_lib_line [dict get $r "min fall D"] hold]
} -match digits4 -result [list [con_entry D setup_rising rise $con_c1 $con_c2] [con_entry D setup_rising fall $con_c1 $con_c2] \
    [con_entry D hold_rising rise $con_c1 $con_c2] [con_entry D hold_rising fall $con_c1 $con_c2]]

test constraint-5.3 {report_checks names the recovery and removal checks of RESET_B with our entries} -constraints sta -body {
    set rec [dict get $r "max rise RESET_B"]; set rem [dict get $r "min rise RESET_B"]
    list [regexp {recovery check against rising-edge clock clk} $rec] [regexp {removal check against rising-edge clock clk} $rem] \
         [expr {-[con_lib_line $rec recovery]}] [con_lib_line $rem removal]
} -match digits4 -result [list 1 1 [con_entry RESET_B recovery_rising rise $con_c1 $con_c2] [con_entry RESET_B removal_rising rise $con_c1 $con_c2]]

# OpenSTA reports the clock's worst pulse width check: the high or the low pulse, whichever
# our table makes the larger at the clock's slew (rise_constraint high, fall_constraint low).
set con_mpw_high [con_entry CLK min_pulse_width rise $con_c2 0]
set con_mpw_low [con_entry CLK min_pulse_width fall $con_c2 0]
test constraint-5.4 {report_check_types: the clock's worst pulse width check is our min_pulse_width entry at 1.263 ns} -constraints sta -body {
    set v {}
    foreach {sense dir} {high 1 low 0} {
        if {[regexp -line "^\\s*(\\S+)\\s+required pulse width \\($sense\\)" [dict get $r "pulse CLK"] -> x]} { lappend v $dir $x }
    }
    set v
} -match digits4 -result [expr {$con_mpw_high >= $con_mpw_low ? [list 1 $con_mpw_high] : [list 0 $con_mpw_low]}]

file delete -force $::env(IMPULSE_WORK)
if {$con_saved_work eq ""} { unset ::env(IMPULSE_WORK) } else { set ::env(IMPULSE_WORK) $con_saved_work }
cleanupTests
