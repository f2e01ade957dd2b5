#!/usr/bin/env tclsh
# bench/constraints.tcl -- figures for reports/constraints.md: the constraint criterion's
# sensitivity near zero (5%, 10%, 20% pushout), our constraint tables against the kit's
# shipped ones (median and worst per arc, compare only), and against direct searches at two
# off-grid slew pairs per arc (bilinear interpolation of our table, as OpenSTA does).
#
#   tclsh bench/constraints.tcl ?-j 3? ?-lib DIR? ?-o reports/constraints.md? ?CELL ...?
#
# Prints every figure on stdout and writes the report. Runs ngspice (about 80 sessions of
# 2 points plus 18 of 1 point); set IMPULSE_WORK to a folder of your own.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

set j 3; set libdir [file join $root liberty tt]; set out [file join $root reports constraints.md]; set cells {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -j { set j [lindex $argv [incr i]] }
        -lib { set libdir [lindex $argv [incr i]] }
        -o { set out [lindex $argv [incr i]] }
        default { lappend cells $a }
    }
}
if {![llength $cells]} {
    set cells {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_lgcp_1 sg13g2_slgcp_1}
}
set corner tt
set libname [dict get [impulse::kit::corner $corner] liberty]
set tu [dict get [impulse::liberty::header $libname] scale time]
set g [impulse::liberty::grid constraint $libname]
set i1 [dict get $g index_1]; set i2 [dict get $g index_2]
# Off-grid pairs {constrained related} (s): one inside the first cells, one inside the last.
set OFFGRID {{0.25e-9 0.09e-9} {1.8e-9 0.8e-9}}
set REL 0.05

# slice TEXT CELL -- the `cell (CELL) {...}` group's text (brace counting, no full parse).
proc slice {text cell} {
    if {![regexp -indices "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\{" $text at]} { impulse::util::fail "no cell $cell" }
    set i [lindex $at 1]; set depth 1; set n [string length $text]
    while {$depth > 0 && [incr i] < $n} {
        set ch [string index $text $i]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1 }
    }
    return [string range $text [lindex $at 0] $i]
}

# tables CELLNODE -- dict "pin related timing_type dir" -> values (s; rows, or a flat list).
proc tables {cellnode} {
    set out {}
    foreach pin [impulse::liberty::find [lindex $cellnode 3] g pin] {
        set p [impulse::liberty::unq [lindex $pin 2 0]]
        foreach tg [impulse::liberty::find [lindex $pin 3] g timing] {
            set k [lindex $tg 3]
            set tt [impulse::liberty::value $k timing_type]
            if {![regexp {^(setup|hold|recovery|removal)_|^min_pulse_width$} $tt]} continue
            set rel [impulse::liberty::value $k related_pin]
            foreach dir {rise fall} {
                set t [lindex [impulse::liberty::find $k g ${dir}_constraint] 0]
                if {$t eq ""} continue
                set key [list $p $rel $tt $dir]
                if {[dict exists $out $key]} continue
                set rows [lmap r [lindex [impulse::liberty::find [lindex $t 3] c values] 0 2] {
                    lmap x [impulse::liberty::numbers $r] { expr {$x * $::tu} }
                }]
                dict set out $key [expr {[llength $rows] == 1 ? [lindex $rows 0] : $rows}]
            }
        }
    }
    return $out
}

proc bracket {axis x} {
    set k 0
    while {$k < [llength $axis] - 2 && $x > [lindex $axis [expr {$k + 1}]]} { incr k }
    set lo [lindex $axis $k]; set hi [lindex $axis [expr {$k + 1}]]
    return [list $k [expr {($x - $lo) / double($hi - $lo)}]]
}
proc interp2 {rows x1 x2} {
    lassign [bracket $::i1 $x1] a t; lassign [bracket $::i2 $x2] b u
    set a1 [expr {$a + 1}]; set b1 [expr {$b + 1}]
    expr {(1-$t)*(1-$u)*[lindex $rows $a $b] + $t*(1-$u)*[lindex $rows $a1 $b] + (1-$t)*$u*[lindex $rows $a $b1] + $t*$u*[lindex $rows $a1 $b1]}
}
proc interp1 {vals x} {
    lassign [bracket $::i1 $x] a t
    expr {(1-$t)*[lindex $vals $a] + $t*[lindex $vals [expr {$a + 1}]]}
}
proc ps {x} { format %.1f [expr {$x * 1e12}] }
proc median {l} {
    set l [lsort -real $l]; set n [llength $l]
    expr {$n % 2 ? [lindex $l [expr {$n / 2}]] : ([lindex $l [expr {$n/2 - 1}]] + [lindex $l [expr {$n / 2}]]) / 2.0}
}

set kittext [impulse::util::read_file [impulse::kit::liberty $libname]]

# ---- 1. sensitivity near zero: dfrbp_1's 2-D arcs at the smallest slew pair, 5/10/20%.
set sdesc [dict merge [impulse::cell::get sg13g2_dfrbp_1] {name sg13g2_dfrbp_1}]
set sjobs {}
set p0 $impulse::constraint::PUSHOUT
foreach p {0.05 0.10 0.20} {
    set impulse::constraint::PUSHOUT $p
    set ci 0
    foreach con [dict get $sdesc constraints] {
        if {[dict get $con timing_type] ne "min_pulse_width"} {
            foreach dir {rise fall} {
                if {![dict exists $con $dir]} continue
                lappend sjobs [list $p $ci $dir [impulse::constraint::table_job $sdesc $corner $ci $dir [list [list [lindex $i1 0] [lindex $i2 0]]] .p$p]]
            }
        }
        incr ci
    }
}
set impulse::constraint::PUSHOUT $p0
set sres [impulse::engine::run_jobs [lmap x $sjobs {lindex $x 3}] -j $j]
set sens {}
foreach x $sjobs {
    lassign $x p ci dir job
    dict set sens [list $ci $dir] $p [lindex [impulse::constraint::point_values $job [dict get $sres [dict get $job id]]] 0]
}
set spread 0.0
set srows {}
dict for {k v} $sens {
    lassign $k ci dir
    set con [lindex [dict get $sdesc constraints] $ci]
    set v5 [dict get $v 0.05]; set v10 [dict get $v 0.10]; set v20 [dict get $v 0.20]
    set d [expr {max(abs($v5 - $v10), abs($v20 - $v10))}]
    set spread [expr {max($spread, $d)}]
    lappend srows "| [dict get $con pin] [dict get $con timing_type] $dir | [ps $v5] | [ps $v10] | [ps $v20] | [ps $d] |"
    puts "sensitivity [dict get $con pin] [dict get $con timing_type] $dir: 5% [ps $v5] ps, 10% [ps $v10] ps, 20% [ps $v20] ps"
}
# The absolute bound near zero: the bisection resolution plus the largest move between the
# 5%/20% criteria and the 10% one.
set BOUND [expr {$impulse::constraint::RESOLUTION + $spread}]
puts "absolute bound near zero: [ps $BOUND] ps (resolution [ps $impulse::constraint::RESOLUTION] ps + criterion spread [ps $spread] ps)"

# ---- 2. direct searches at off-grid pairs, and 3. the kit's tables.
set djobs {}
set per {}
foreach cell $cells {
    set desc [dict merge [impulse::cell::get $cell] [list name $cell]]
    set ci 0
    foreach con [dict get $desc constraints] {
        foreach dir {rise fall} {
            if {![dict exists $con $dir]} continue
            if {[dict get $con timing_type] eq "min_pulse_width"} {
                set pts [lmap pr $OFFGRID {list [lindex $pr 0] 0}]
            } else { set pts $OFFGRID }
            set job [impulse::constraint::table_job $desc $corner $ci $dir $pts .offgrid]
            lappend djobs $job
            lappend per [list $cell $con $dir $job]
        }
        incr ci
    }
}
set dres [impulse::engine::run_jobs $djobs -j $j]

set krows {}; set drows {}; set worst_direct 0; set nmiss 0
set ourtabs {}; set kittabs {}
foreach x $per {
    lassign $x cell con dir job
    if {![dict exists $ourtabs $cell]} {
        set path [file join $libdir $cell.lib]
        set lib [lindex [impulse::liberty::parse [impulse::util::read_file $path] $path] 0]
        dict set ourtabs $cell [tables [lindex [impulse::liberty::find [lindex $lib 3] g cell $cell] 0]]
        dict set kittabs $cell [tables [lindex [impulse::liberty::parse [slice $kittext $cell] kit] 0]]
    }
    set key [list [dict get $con pin] [dict get $con related] [dict get $con timing_type] $dir]
    set name "$cell [dict get $con pin]<-[dict get $con related] [dict get $con timing_type] $dir"
    if {![dict exists $ourtabs $cell $key]} { impulse::util::fail "$libdir/$cell.lib: no table for $key (characterise the constraints first)" }
    set ours [dict get $ourtabs $cell $key]
    set flat [join $ours]
    if {[dict exists $kittabs $cell $key]} {
        set kit [join [dict get $kittabs $cell $key]]
        set d [lmap a $flat b $kit { expr {abs($a - $b)} }]
        set med [median $d]; set worst [tcl::mathfunc::max {*}$d]
        lappend krows "| $name | [ps $med] | [ps $worst] | [ps [median $flat]] | [ps [median $kit]] |"
        puts "kit $name: |ours-kit| median [ps $med] ps, worst [ps $worst] ps"
    } else {
        lappend krows "| $name | - | - | [ps [median $flat]] | (no kit table) |"
        puts "kit $name: the kit has no such table"
    }
    set direct [impulse::constraint::point_values $job [dict get $dres [dict get $job id]]]
    set k 0
    foreach pt [dict get $job pointlist] v $direct {
        set tv [expr {[dict get $con timing_type] eq "min_pulse_width" ? [interp1 $ours [lindex $pt 0]] : [interp2 $ours {*}$pt]}]
        set e [expr {$tv - $v}]
        set rel [expr {abs($v) > 0 ? abs($e) / abs($v) : Inf}]
        set ok [expr {$rel <= $REL || abs($e) <= $BOUND}]
        if {!$ok} { incr nmiss }
        set worst_direct [expr {max($worst_direct, abs($e))}]
        lappend drows "| $name | [ps [lindex $pt 0]]/[ps [lindex $pt 1]] | [ps $v] | [ps $tv] | [ps $e] | [expr {$rel == Inf ? "-" : [format %.1f%% [expr {100 * $rel}]]}] | [expr {$ok ? "ok" : "MISS"}] |"
        puts "direct $name at [ps [lindex $pt 0]]/[ps [lindex $pt 1]] ps: direct [ps $v] ps, table [ps $tv] ps, error [ps $e] ps [expr {$ok ? "ok" : "MISS"}]"
        incr k
    }
}
puts "direct checks: [llength $drows] points, $nmiss outside 5% and outside [ps $BOUND] ps; worst |error| [ps $worst_direct] ps"

set crit [impulse::constraint::criterion]
set text "# Constraint tables (setup, hold, recovery, removal, min_pulse_width)

Written by `tclsh bench/constraints.tcl -j $j` (figures printed on stdout as well) from our
per-cell files in `[file tail $libdir]/`. Every number comes from our ngspice runs; the kit's
shipped tables are read only to compare against.

## Criterion

$crit.

- setup / recovery: the constrained edge comes s before the related edge (50% to 50%); hold /
  removal: the data (or reset) was at its captured value, and its opposite edge comes s after
  the related edge. min_pulse_width: a pulse of 50%-to-50% width s with the index slew on both
  edges (narrower than its ramp it is a triangle that no longer reaches the rail).
- `switch` probes measure the output's delay from the related edge (flops, clock gates) or
  from the constrained edge (latch setup/recovery: D->Q or RESET_B->Q while transparent); the
  relaxed delay is measured in the same session at s = 0.3 ns + half of both ramps. `stay`
  probes (hold of latches, removal, the clock gates' blocked cases) allow a disturbance of
  at most 10% of VDD.
- Search: one ngspice session per table; the relaxed probe, then a bracket around the previous
  grid point's value (+-32 ps, widened 4x until the low end fails and the high end passes,
  inside +-(0.3 ns + ramps)), then bisection to 1 ps; the table holds the smallest passing s.
  A bracket that cannot be closed is an error naming the deck and the point.
- Time step: at most 10% of the fastest ramp, within 1..10 ps (measured on dfrbp_1 hold
  rise at 0.516/1.263 ns: 2 ps/5% gives -16 ps, 10 ps/10% -16 ps, 20 ps/20% -17 ps, 50 ps/50% -21 ps).

## Near zero: how much the criterion moves the value (dfrbp_1, smallest slews)

| arc | 5% (ps) | 10% (ps) | 20% (ps) | max move from 10% (ps) |
|---|---|---|---|---|
[join $srows \n]

Absolute bound near zero: **[ps $BOUND] ps** = bisection resolution ([ps $impulse::constraint::RESOLUTION] ps) + the
largest move above. A direct check passes if its error is within 5% of the direct value or
within this bound.

## Against direct searches at off-grid slew pairs (constrained/related, ps)

| arc | slews | direct | table (bilinear) | error | rel | |
|---|---|---|---|---|---|---|
[join $drows \n]

[llength $drows] points; $nmiss outside both 5% and [ps $BOUND] ps; worst |error| [ps $worst_direct] ps.

## Against the kit's shipped tables (compare only)

Median and worst |ours - kit| over the 16 (4 for min_pulse_width) grid points, and the
median value of each table. The kit's criterion is not published; differences of a few tens
of ps are expected from the criterion alone (see the pushout sweep above).

| arc | median \\|diff\\| (ps) | worst \\|diff\\| (ps) | our median (ps) | kit median (ps) |
|---|---|---|---|---|
[join $krows \n]
"
impulse::util::write_atomic $out $text
puts "wrote $out"
