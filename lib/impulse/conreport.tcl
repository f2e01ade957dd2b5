# impulse::conreport -- figures for the constraint tables (setup, hold, recovery, removal,
# min_pulse_width): the criterion's sensitivity near zero, our tables against the kit's
# shipped ones (compare only) and against direct searches at off-grid slew pairs.
# Used by bench/constraints.tcl (reports/constraints.md) and, through `section`, by the
# accuracy report (reports/accuracy.md).
#
# Near zero: a constraint crosses zero, so a relative error there means nothing. Each arc
# gets an absolute bound, measured: the bisection resolution plus how far the arc's value at
# the smallest slew pair moves when the pushout criterion goes from 10% to 5% or 20% (the
# criterion's own uncertainty). A value v is near zero when REL x |v| is under its arc's
# bound; a direct check passes when its error is within REL of the direct value, or (near
# zero) within the bound. Numbers are SI (s) inside, ps only in the text.
namespace eval ::impulse::conreport {
    namespace export sensitivity kit_arcs direct section
    variable REL 0.05
    variable PUSHOUTS {0.05 0.10 0.20}
    # Off-grid pairs {constrained related} (s) per arc, in grid cells of our axes
    # (impulse::constraint::grid: 18.6, 100, 250, 516 ps, 1.263, 2.507 ns), two in the curved
    # first part of the axes, one in their last cells; near a quarter or three quarters of
    # each interval, so also off the lines a refined table adds through cell centres
    # (impulse::constraint::refine_axes).
    variable OFFGRID {{0.14e-9 0.04e-9} {0.45e-9 0.21e-9} {1.6e-9 1.08e-9}}
}

proc ::impulse::conreport::ps {x} { return [format %.1f [expr {$x * 1e12}]] }

# arcs CELLS -- one dict per constraint table of the cells' descriptions:
# {cell desc ci con dir name}; name is "cell pin<-related timing_type dir".
proc ::impulse::conreport::arcs {cells} {
    set out {}
    foreach cell $cells {
        set desc [dict merge [::impulse::cell::get $cell] [list name $cell]]
        if {![dict exists $desc constraints]} continue
        set ci 0
        foreach con [dict get $desc constraints] {
            foreach dir {rise fall} {
                if {![dict exists $con $dir]} continue
                lappend out [dict create cell $cell desc $desc ci $ci con $con dir $dir \
                    name "$cell [dict get $con pin]<-[dict get $con related] [dict get $con timing_type] $dir"]
            }
            incr ci
        }
    }
    return $out
}

# pulse ARC -- whether the arc is a min_pulse_width table (1-D over the constrained slew).
proc ::impulse::conreport::pulse {arc} { expr {[dict get $arc con timing_type] eq "min_pulse_width"} }

# arc_grid ARC LIB -- the grid (impulse::constraint::grid) of the arc's kind of table.
proc ::impulse::conreport::arc_grid {arc lib} { ::impulse::constraint::grid [expr {[pulse $arc] ? "mpw" : "constraint"}] $lib }

# sensitivity ARCS CORNER ?-j N? -- the value of each arc at the grid's smallest slew pair
# under every pushout of PUSHOUTS (one single-point session each). Returns a dict
# name -> {pushouts {P value ..} move M bound B}: move is the largest distance from the 10%
# value, bound = RESOLUTION + move.
proc ::impulse::conreport::sensitivity {arcs corner args} {
    variable PUSHOUTS
    set lib [dict get [::impulse::kit::corner $corner] liberty]
    set g [::impulse::constraint::grid constraint $lib]
    set p0 $::impulse::constraint::PUSHOUT
    set jobs {}; set per {}
    try {
        foreach arc $arcs {
            set pt [list [lindex [dict get $g index_1] 0] [expr {[pulse $arc] ? 0 : [lindex [dict get $g index_2] 0]}]]
            foreach p $PUSHOUTS {
                set ::impulse::constraint::PUSHOUT $p
                set job [::impulse::constraint::table_job [dict get $arc desc] $corner [dict get $arc ci] [dict get $arc dir] [list $pt] .p$p]
                lappend jobs $job
                lappend per [list [dict get $arc name] $p $job]
            }
        }
    } finally { set ::impulse::constraint::PUSHOUT $p0 }
    set res [::impulse::engine::run_jobs $jobs {*}$args]
    set vals {}
    foreach x $per {
        lassign $x name p job
        dict set vals $name $p [lindex [::impulse::constraint::point_values $job [dict get $res [dict get $job id]]] 0]
    }
    set out {}
    dict for {name v} $vals {
        set ref [dict get $v 0.10]
        set move 0.0
        dict for {p x} $v { set move [expr {max($move, abs($x - $ref))}] }
        dict set out $name [dict create pushouts $v move $move bound [expr {$::impulse::constraint::RESOLUTION + $move}]]
    }
    return $out
}

# our_table ARC CORNER LIBDIR -- our table entry (impulse::compare::tables) for ARC in
# LIBDIR/<cell>.lib, matched on pin, related pin, timing_type and when; an error if missing.
proc ::impulse::conreport::our_table {arc corner libdir} {
    set con [dict get $arc con]
    set when [expr {[dict exists $con when] ? [dict get $con when] : ""}]
    foreach e [constraint_tables [::impulse::compare::our_cell $corner [dict get $arc cell] $libdir] $corner] {
        if {[dict get $e pin] eq [dict get $con pin] && [dict get $e related] eq [dict get $con related]
            && [dict get $e timing_type] eq [dict get $con timing_type] && [dict get $e when] eq $when
            && [dict get $e table] eq "[dict get $arc dir]_constraint"} { return $e }
    }
    ::impulse::util::fail 0706 "$libdir/[dict get $arc cell].lib: no [dict get $arc dir]_constraint for [dict get $arc name] (characterise the constraints first)"
}

# at ENTRY X1 X2 -- bilinear interpolation of a table entry as OpenSTA does (a 1-D
# min_pulse_width table over index_1 only; X2 unused).
proc ::impulse::conreport::at {e x1 x2} {
    if {![llength [dict get $e index_2]]} {
        set rows [lmap r [dict get $e values] { list [lindex $r 0] [lindex $r 0] }]
        return [::impulse::compare::interp [dict get $e index_1] {0 1} $rows $x1 0]
    }
    return [::impulse::compare::interp [dict get $e index_1] [dict get $e index_2] [dict get $e values] $x1 $x2]
}

# constraint_tables CELLNODE CORNER -- the constraint-family entries of impulse::compare::tables,
# read from the cell with only its pins' constraint timing groups (the delay and power tables
# are not read, so a file whose other templates have changed can still be compared).
proc ::impulse::conreport::constraint_tables {cellnode corner} {
    set kids {}
    foreach n [lindex $cellnode 3] {
        if {[lindex $n 0] eq "g" && [lindex $n 1] eq "pin"} {
            set pk {}
            foreach x [lindex $n 3] {
                if {[lindex $x 0] eq "g" && [lindex $x 1] in {timing internal_power}} {
                    if {[lindex $x 1] eq "internal_power" || ![::impulse::constraint::is_constraint_group $x]} continue
                }
                lappend pk $x
            }
            lappend kids [list g pin [lindex $n 2] $pk]
        }
    }
    return [lmap e [::impulse::compare::tables [list g cell [lindex $cellnode 2] $kids] $corner] {
        if {[dict get $e family] ne "constraint"} continue
        set e
    }]
}

# kit_arcs ARCS CORNER LIBDIR -- per arc, our table against the kit's on the shared grid:
# {name n median worst signed ours_median kit_median note} (s), or {name n 0 note WHY} when
# the kit has no such table. Uses impulse::compare's reading and matching.
proc ::impulse::conreport::kit_arcs {arcs corner libdir} {
    set bycell {}
    set out {}
    foreach arc $arcs {
        set cell [dict get $arc cell]
        if {![dict exists $bycell $cell]} {
            dict set bycell $cell [::impulse::compare::match \
                [constraint_tables [::impulse::compare::our_cell $corner $cell $libdir] $corner] \
                [constraint_tables [::impulse::compare::kit_cell $corner $cell] $corner]]
        }
        set o [our_table $arc $corner $libdir]
        set hit {}
        foreach p [dict get $bycell $cell pairs] {
            if {[::impulse::compare::key [lindex $p 0]] eq [::impulse::compare::key $o]} { set hit $p; break }
        }
        if {$hit eq ""} {
            lappend out [dict create name [dict get $arc name] n 0 note "no kit table"]
            continue
        }
        lassign $hit - k note
        set d {}; set ov {}; set kv {}; set ratios {}
        foreach pt [::impulse::compare::point_errors $o $k] {
            lappend d [expr {[dict get $pt ours] - [dict get $pt ref]}]
            lappend ov [dict get $pt ours]; lappend kv [dict get $pt ref]
            # Pulse widths against one full 0-100% ramp of the index slew (slew / 0.6), at
            # the slews where the ramp is longer than the fastest pulse (all but the first).
            if {[pulse $arc] && [dict get $pt x1] > [lindex [dict get $o index_1] 0]} {
                lappend ratios [expr {[dict get $pt ref] / ([dict get $pt x1] / 0.6)}]
            }
        }
        if {[llength $ratios]} {
            set r [lsort -real $ratios]
            set note [string trimleft "$note; kit = [format %.3f [lindex $r 0]]..[format %.3f [lindex $r end]] x one full ramp (slew/0.6) at the slower slews" "; "]
        }
        lassign [::impulse::compare::stats $d] n med - worst
        lappend out [dict create name [dict get $arc name] n $n median $med worst $worst \
            signed [::impulse::compare::median $d] ours_median [::impulse::compare::median $ov] \
            kit_median [::impulse::compare::median $kv] note $note]
    }
    return $out
}

# direct ARCS CORNER LIBDIR BOUNDS ?-j N? -- a direct search (one session of the OFFGRID
# points per arc, the table's own probe and criterion) against bilinear interpolation of our
# table. BOUNDS: name -> absolute bound (s). Returns one dict per point:
# {name pair direct table err rel near ok}.
proc ::impulse::conreport::direct {arcs corner libdir bounds args} {
    variable OFFGRID; variable REL
    set jobs {}
    foreach arc $arcs {
        set pts [expr {[pulse $arc] ? [lmap p $OFFGRID { list [lindex $p 0] 0 }] : $OFFGRID}]
        lappend jobs [::impulse::constraint::table_job [dict get $arc desc] $corner [dict get $arc ci] [dict get $arc dir] $pts .offgrid]
    }
    set res [::impulse::engine::run_jobs $jobs {*}$args]
    set out {}
    foreach arc $arcs job $jobs {
        set e [our_table $arc $corner $libdir]
        set b [dict get $bounds [dict get $arc name]]
        foreach pt [dict get $job pointlist] v [::impulse::constraint::point_values $job [dict get $res [dict get $job id]]] {
            set tv [at $e {*}$pt]
            set err [expr {$tv - $v}]
            set near [expr {$REL * abs($v) < $b}]
            set ok [expr {$near ? abs($err) <= $b : abs($err) <= $REL * abs($v)}]
            lappend out [dict create name [dict get $arc name] pair $pt direct $v table $tv err $err \
                rel [expr {$v != 0 ? abs($err) / abs($v) : "-"}] near $near bound $b ok $ok]
        }
    }
    return $out
}

# centre_check ARCS CORNER LIBDIR BOUNDS ?-j N? -- every grid cell's centre (the searches
# of impulse::constraint::measure's refinement, the same decks) against our table, with
# `direct`'s bar. A refined table has the centres among its points; a table that `fit` took
# back to the grid shows its interpolation error where it is largest. Returns one dict per
# table: {name n misses worst worst_pair worst_rel refined}.
proc ::impulse::conreport::centre_check {arcs corner libdir bounds args} {
    variable REL
    set lib [dict get [::impulse::kit::corner $corner] liberty]
    set jobs {}
    foreach arc $arcs {
        set g [arc_grid $arc $lib]
        set i2 [expr {[pulse $arc] ? {} : [dict get $g index_2]}]
        lappend jobs [::impulse::constraint::table_job [dict get $arc desc] $corner [dict get $arc ci] [dict get $arc dir] \
            [::impulse::constraint::centres [dict get $g index_1] $i2] .centre]
    }
    set res [::impulse::engine::run_jobs $jobs {*}$args]
    set out {}
    foreach arc $arcs job $jobs {
        set e [our_table $arc $corner $libdir]
        set g [arc_grid $arc $lib]
        set b [dict get $bounds [dict get $arc name]]
        set n 0; set miss 0; set worst 0.0; set wp {}; set wr 0.0
        foreach pt [dict get $job pointlist] v [::impulse::constraint::point_values $job [dict get $res [dict get $job id]]] {
            set err [expr {[at $e {*}$pt] - $v}]
            set near [expr {$REL * abs($v) < $b}]
            if {!($near ? abs($err) <= $b : abs($err) <= $REL * abs($v))} { incr miss }
            if {abs($err) > abs($worst)} { set worst $err; set wp $pt; set wr [expr {$v != 0 ? abs($err) / abs($v) : 0}] }
            incr n
        }
        lappend out [dict create name [dict get $arc name] n $n misses $miss worst $worst worst_pair $wp worst_rel $wr \
            refined [expr {[llength [dict get $e index_1]] != [llength [dict get $g index_1]] || ([dict exists $g index_2] && [llength [dict get $e index_2]] != [llength [dict get $g index_2]])}]]
    }
    return $out
}

# causes MISSES ARCS CORNER LIBDIR ?-j N? -- measured causes of direct-check misses (points
# of `direct` with ok 0). Per missed point, two runs:
#  - grid line: the arc searched directly at three constrained slews (1/4, 1/2, 3/4) across
#    the grid interval holding the miss, with the related slew on the grid's first index
#    (so only the constrained axis is interpolated): the worst |table - direct| along it
#    tells whether the table's own grid spacing (curvature between two index values) is the
#    cause;
#  - fine step: the missed point searched again with a 1 ps maximum time step (STEP_MAX and
#    STEP_MIN 1 ps) instead of the step rule: |fine - direct| tells how much the time step
#    moves the value.
# Returns one dict per miss: {name pair err line_worst line fine step_move}.
proc ::impulse::conreport::causes {misses arcs corner libdir args} {
    set byname {}
    foreach arc $arcs { dict set byname [dict get $arc name] $arc }
    set jobs {}; set per {}
    set sm $::impulse::constraint::STEP_MAX; set sn $::impulse::constraint::STEP_MIN
    set k 0
    foreach m $misses {
        set arc [dict get $byname [dict get $m name]]
        lassign [dict get $m pair] x1 x2
        # The table's own axes (a refined table has more points than the grid).
        set e [our_table $arc $corner $libdir]
        lassign [::impulse::compare::bracket [dict get $e index_1] $x1] a
        set lo [lindex [dict get $e index_1] $a]; set hi [lindex [dict get $e index_1] [expr {$a + 1}]]
        set r0 [expr {[pulse $arc] ? 0 : [lindex [dict get $e index_2] 0]}]
        set line [lmap f {0.25 0.5 0.75} { list [expr {$lo + $f * ($hi - $lo)}] $r0 }]
        set lj [::impulse::constraint::table_job [dict get $arc desc] $corner [dict get $arc ci] [dict get $arc dir] $line .line$k]
        try {
            set ::impulse::constraint::STEP_MAX 1e-12; set ::impulse::constraint::STEP_MIN 1e-12
            set fj [::impulse::constraint::table_job [dict get $arc desc] $corner [dict get $arc ci] [dict get $arc dir] [list [dict get $m pair]] .fine$k]
        } finally { set ::impulse::constraint::STEP_MAX $sm; set ::impulse::constraint::STEP_MIN $sn }
        lappend jobs $lj $fj
        lappend per [list $m $arc $lj $fj]
        incr k
    }
    if {![llength $jobs]} { return {} }
    set res [::impulse::engine::run_jobs $jobs {*}$args]
    set out {}
    foreach x $per {
        lassign $x m arc lj fj
        set e [our_table $arc $corner $libdir]
        set lw 0.0; set lrows {}
        foreach pt [dict get $lj pointlist] v [::impulse::constraint::point_values $lj [dict get $res [dict get $lj id]]] {
            set d [expr {[at $e {*}$pt] - $v}]
            lappend lrows [list [lindex $pt 0] $v $d]
            if {abs($d) > abs($lw)} { set lw $d }
        }
        set fine [lindex [::impulse::constraint::point_values $fj [dict get $res [dict get $fj id]]] 0]
        lappend out [dict create name [dict get $m name] pair [dict get $m pair] err [dict get $m err] \
            line_worst $lw line $lrows fine $fine step_move [expr {$fine - [dict get $m direct]}]]
    }
    return $out
}

# section CORNER LIBDIR ?-j N? ?-cells CELLS? ?-direct 0|1? ?-level L? -- the constraint
# report as Markdown (headings at level L, default 2): criterion, the sensitivity and bounds,
# direct checks (unless -direct 0) and the kit comparison. Returns {markdown summary};
# summary is a dict {points misses worst_err worst_bound kit_arcs direct_ok}.
# Every figure is also printed on stdout.
proc ::impulse::conreport::section {corner libdir args} {
    variable REL
    set opts [dict merge [dict create -cells [::impulse::cell::sequential] -direct 1 -level 2] $args]
    set run {}
    if {[dict exists $opts -j]} { set run [list -j [dict get $opts -j]] }
    set h [string repeat # [dict get $opts -level]]
    set arcs [arcs [dict get $opts -cells]]

    set sens [sensitivity $arcs $corner {*}$run]
    set srows {}; set wb 0.0; set wbn {}
    foreach arc $arcs {
        set s [dict get $sens [dict get $arc name]]
        set p [dict get $s pushouts]
        set tab [lindex [dict get [our_table $arc $corner $libdir] values] 0 0]
        lappend srows "| [dict get $arc name] | [ps [dict get $p 0.05]] | [ps [dict get $p 0.10]] | [ps [dict get $p 0.20]] | [ps $tab] | [ps [dict get $s bound]] |"
        puts "sensitivity [dict get $arc name]: 5% [ps [dict get $p 0.05]] ps, 10% [ps [dict get $p 0.10]] ps, 20% [ps [dict get $p 0.20]] ps, table [ps $tab] ps, bound [ps [dict get $s bound]] ps"
        if {[dict get $s bound] > $wb} { set wb [dict get $s bound]; set wbn [dict get $arc name] }
    }
    set bounds [dict map {k v} $sens { dict get $v bound }]
    puts "largest absolute bound: [ps $wb] ps ($wbn)"

    set drows {}; set nmiss 0; set nnear 0; set werr 0.0; set wrel 0.0; set pts {}
    if {[dict get $opts -direct]} {
        set pts [direct $arcs $corner $libdir $bounds {*}$run]
        foreach d $pts {
            lassign [dict get $d pair] x1 x2
            set rel [dict get $d rel]
            set rs [expr {$rel eq "-" ? "-" : [format %.1f%% [expr {100 * $rel}]]}]
            if {![dict get $d ok]} { incr nmiss }
            if {[dict get $d near]} { incr nnear } elseif {$rel ne "-"} { set wrel [expr {max($wrel, $rel)}] }
            set werr [expr {max($werr, abs([dict get $d err]))}]
            set slews [expr {$x2 == 0 ? [ps $x1] : "[ps $x1]/[ps $x2]"}]
            lappend drows "| [dict get $d name] | $slews | [ps [dict get $d direct]] | [ps [dict get $d table]] | [ps [dict get $d err]] | $rs | [expr {[dict get $d near] ? "near zero, [ps [dict get $d bound]]" : "5%"}] | [expr {[dict get $d ok] ? "ok" : "**MISS**"}] |"
            puts "direct [dict get $d name] at $slews ps: direct [ps [dict get $d direct]] ps, table [ps [dict get $d table]] ps, error [ps [dict get $d err]] ps ($rs) [expr {[dict get $d ok] ? "ok" : "MISS"}]"
        }
        puts "direct checks: [llength $pts] points ($nnear near zero), $nmiss misses; worst |error| [ps $werr] ps; worst relative error away from zero [format %.1f%% [expr {100 * $wrel}]]"
        set crows {}; set ncause {}
        foreach c [causes [lmap d $pts { if {[dict get $d ok]} continue; set d }] $arcs $corner $libdir {*}$run] {
            lassign [dict get $c pair] x1 x2
            set slews [expr {$x2 == 0 ? [ps $x1] : "[ps $x1]/[ps $x2]"}]
            set line [join [lmap l [dict get $c line] { format "%s: %+.1f" [ps [lindex $l 0]] [expr {[lindex $l 2] * 1e12}] }] ", "]
            set e [expr {abs([dict get $c err])}]; set sm [expr {abs([dict get $c step_move])}]
            set cause [expr {abs([dict get $c line_worst]) >= 0.5 * $e && $sm < 0.5 * $e ? "grid spacing"
                : ($sm >= 0.5 * $e ? "time step" : "not explained")}]
            dict incr ncause $cause
            lappend crows "| [dict get $c name] | $slews | [ps [dict get $c err]] | $line | [ps [dict get $c step_move]] | $cause |"
            puts "cause [dict get $c name] at $slews ps: error [ps [dict get $c err]] ps; along the grid line (table - direct) $line ps; 1 ps step moves the direct value by [ps [dict get $c step_move]] ps"
        }
    }

    # Grid-cell centres of every table (no bar of the issue's; the hardest points).
    set zrows {}; set zn 0; set zmiss 0; set ztab 0
    foreach z [centre_check $arcs $corner $libdir $bounds {*}$run] {
        incr zn [dict get $z n]; incr zmiss [dict get $z misses]
        if {![dict get $z misses]} continue
        incr ztab
        lassign [dict get $z worst_pair] x1 x2
        lappend zrows "| [dict get $z name] | [expr {[dict get $z refined] ? "refined" : "grid"}] | [dict get $z misses] of [dict get $z n] | [expr {$x2 == 0 ? [ps $x1] : "[ps $x1]/[ps $x2]"}] | [ps [dict get $z worst]] | [format %.1f%% [expr {100 * [dict get $z worst_rel]}]] |"
        puts "centres [dict get $z name]: [dict get $z misses] of [dict get $z n] miss, worst [ps [dict get $z worst]] ps at [join [lmap x [dict get $z worst_pair] {ps $x}] /] ps"
    }
    puts "centres: $zn points, $zmiss misses in $ztab tables"

    set krows {}
    set kit [kit_arcs $arcs $corner $libdir]
    foreach k $kit {
        if {![dict get $k n]} {
            lappend krows "| [dict get $k name] | 0 | - | - | - | - | - | [dict get $k note] |"
            puts "kit [dict get $k name]: [dict get $k note]"
            continue
        }
        lappend krows "| [dict get $k name] | [dict get $k n] | [ps [dict get $k median]] | [ps [dict get $k worst]] | [ps [dict get $k signed]] | [ps [dict get $k ours_median]] | [ps [dict get $k kit_median]] | [dict get $k note] |"
        puts "kit [dict get $k name]: |ours-kit| median [ps [dict get $k median]] ps, worst [ps [dict get $k worst]] ps, signed median [ps [dict get $k signed]] ps"
    }

    # Tables whose axes the refinement grew (impulse::constraint::refine_axes).
    set lib [dict get [::impulse::kit::corner $corner] liberty]
    set frows {}; set nref 0
    foreach arc $arcs {
        set e [our_table $arc $corner $libdir]
        set g [arc_grid $arc $lib]
        set add {}
        foreach k {index_1 index_2} {
            if {![dict exists $g $k]} continue
            set base [dict get $g $k]
            lappend add [join [lmap x [dict get $e $k] { if {[lsearch -exact [lmap b $base { expr {abs($b - $x) < 1e-15} }] 1] >= 0} continue; ps $x }] ", "]
        }
        if {[join $add ""] eq ""} continue
        incr nref
        set size [expr {[pulse $arc] ? [llength [dict get $e index_1]] : "[llength [dict get $e index_1]]x[llength [dict get $e index_2]]"}]
        lappend frows "| [dict get $arc name] | $size | [lindex $add 0] | [lindex $add 1] |"
        puts "refined [dict get $arc name]: $size, index_1 + {[lindex $add 0]}, index_2 + {[lindex $add 1]} ps"
    }
    puts "refined tables: $nref of [llength $arcs]"

    set res [ps $::impulse::constraint::RESOLUTION]
    set md "$h Constraints: criterion and bounds

Criterion (also in each Liberty file's comment): [::impulse::constraint::criterion].

Near zero, a relative error means nothing: each arc has an absolute bound, measured at the
grid's smallest slew pair (18.6 ps on both axes): the bisection resolution ($res ps) plus the
largest move of the value when the pushout criterion goes from 10% to 5% or to 20%. A value v
is near zero when [expr {round(100 * $REL)}]% of |v| is under its arc's bound.

| arc | 5% (ps) | 10% (ps) | 20% (ps) | our table (ps) | bound (ps) |
|---|---|---|---|---|---|
[join $srows \n]

Largest bound: [ps $wb] ps ($wbn).

$h Constraints: grid and refinement

Every table is first searched on our grid (the kit's 4x4 slews plus 100 and 250 ps on each
axis), then at the centre of each of its grid cells. Where bilinear interpolation misses a
centre by more than the direct checks' bar (max(the arc's bound above, [expr {round(100 * $::impulse::constraint::REFINE_REL)}]% of the
centre's value)), the centre's slews join
that table's own axes (a row and a column through it; index_1/index_2 inside the table) and
the new points are searched; then the refined table is checked against all its centres
again, in rounds, until none misses. [llength $frows] of [llength $arcs] tables were refined:

| arc | size | index_1 added (ps) | index_2 added (ps) |
|---|---|---|---|
[join $frows \n]
"
    if {[dict get $opts -direct]} {
        append md "
$h Constraints vs direct searches at off-grid slew pairs

Three pairs per arc (the issue asks for two; constrained/related slew; min_pulse_width: the
pulse's slew), near a quarter or three quarters of a grid interval so off the lines a
refinement adds through cell centres, searched directly with the table's own probe and criterion, against OpenSTA-style bilinear
interpolation of our table. Bar: error within [expr {round(100 * $REL)}]% of the direct value, or within the arc's
bound where the value is near zero.

| arc | slews (ps) | direct (ps) | table (ps) | error (ps) | rel | bar | |
|---|---|---|---|---|---|---|---|
[join $drows \n]

[llength $pts] points ($nnear near zero): $nmiss misses; worst |error| [ps $werr] ps; worst relative error away from zero [format %.1f%% [expr {100 * $wrel}]].
"
        if {[llength $crows]} {
            append md "
Measured causes of the misses. Grid line: the same arc searched directly at 1/4, 1/2 and 3/4
of the table's interval of the constrained slew that holds the miss, with the related slew on the
table's first index (only the constrained axis interpolated), table - direct in ps at each
constrained slew: errors of the miss's size there put the cause on the grid's spacing (the
value is curved between two index values), not on the tables' entries. Step: how far the
missed point's direct value moves when searched again with a 1 ps maximum time step.

Cause: \"grid spacing\" when the grid line shows at least half the miss's error and the
step moves it less than half; \"time step\" when the step moves it at least half.

| arc | slews (ps) | error (ps) | grid line: slew (ps): table - direct (ps) | step move (ps) | cause |
|---|---|---|---|---|---|
[join $crows \n]

[join [lmap {k v} $ncause { format "%s: %d" $k $v }] {; }].
"
        }
    }
    append md "
$h Constraints vs direct searches at every grid-cell centre

The refinement's centre searches (one per grid cell and table, $zn points) against our tables
with the same bar: the hardest points for bilinear interpolation. A refined table holds its
centres as grid points; a table the 50 KB rule took back to the grid keeps its misses here.
$zmiss misses in $ztab tables:

| arc | table | misses | worst at (ps) | error (ps) | rel |
|---|---|---|---|---|---|
[join $zrows \n]
"
    append md "
$h Constraints vs the kit's shipped tables (compare only)

Per arc, over the grid points both tables share: median and worst |ours - kit|, the signed
median of ours - kit, and each table's median value. The kit's criterion is not published.

| arc | n | median \\|diff\\| (ps) | worst \\|diff\\| (ps) | signed median (ps) | our median (ps) | kit median (ps) | note |
|---|---|---|---|---|---|---|---|
[join $krows \n]
"
    return [list $md [dict create points [llength $pts] misses $nmiss near $nnear worst_err $werr worst_rel $wrel worst_bound $wb kit_arcs [llength $kit] refined $nref centres $zn centre_misses $zmiss]]
}
