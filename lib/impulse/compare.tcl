# impulse::compare -- the accuracy harness: our Liberty tables against the kit's shipped
# tables (point by point on the shared grid) and against direct ngspice runs at off-grid
# points (OpenSTA-style bilinear interpolation of our tables).
#
# The kit's Liberty is read here only to compare against it: `kit_cell` slices the needed
# cell groups out of its text and nothing of it is ever written anywhere.
#
# A table entry (see `tables`) is a dict:
#   cell pin related timing_type timing_sense when   where the table sits ({} when absent)
#   table    its Liberty name (cell_rise, rise_transition, rise_constraint, rise_power,
#            capacitance, rise_capacitance, leakage_power ...)
#   family   delay transition constraint power capacitance leakage
#   index_1 index_2   SI indices ({} for a scalar / 1-D table's missing axis)
#   values   rows over index_1 of values over index_2 (SI), always a list of rows
#
# Errors: relative, (ours - ref) / |ref|, except where |ref| is under the family's
# near-zero threshold (NEAR, SI units), where the error is absolute, ours - ref, in SI units.
namespace eval ::impulse::compare {
    namespace export kit_cell our_cell tables match point_errors interp offgrid_points
    # Near-zero thresholds, SI units, and why (repeated in reports/accuracy.md):
    #  time  5 ps: the fastest grid point runs with a 1.55 ps maximum step (5% of the
    #        18.6 ps/0.6 ramp), so a value under ~3 steps is set by step resolution, not by
    #        the cell; setup/hold values cross zero.
    #  cap   0.01 fF: 1% of the smallest grid load (1 fF).
    #  energy 0.1 fJ: 7% of the smallest grid load's C*VDD^2 (1 fF * 1.2 V^2 = 1.44 fJ);
    #        internal energies cross zero.
    #  leakage 10 pW: state leakages of these cells are 100s of pW; a few pW is the
    #        resolution of a 1 pA current at 1.2 V times a few.
    variable NEAR {delay 5e-12 transition 5e-12 constraint 5e-12 capacitance 1e-17 power 1e-16 leakage 1e-11}
    variable FAMILY {cell_rise delay cell_fall delay rise_transition transition fall_transition transition
        rise_constraint constraint fall_constraint constraint rise_power power fall_power power
        capacitance capacitance rise_capacitance capacitance fall_capacitance capacitance
        leakage_power leakage cell_leakage_power leakage}
    variable kittext {}
}

# ---------------------------------------------------------------- reading both libraries

# slice TEXT CELL WHERE -- the text of the `cell (CELL) { ... }` group in Liberty TEXT,
# found by text and brace counting (so a 1.7 MB library is never parsed whole).
proc ::impulse::compare::slice {text cell where} {
    set re [string map [list @C $cell] {(?:^|\n)\s*cell\s*\(\s*"?@C"?\s*\)\s*\{}]
    if {![regexp -indices $re $text at]} {
        ::impulse::util::fail 0901 "$where: no cell ($cell)"
    }
    set start [string first cell $text [lindex $at 0]]
    set i [lindex $at 1]
    set depth 1
    set n [string length $text]
    while {$depth > 0} {
        if {![regexp -start [expr {$i + 1}] -indices {[{}]} $text m]} {
            ::impulse::util::fail 0901 "$where: cell ($cell) is not closed"
        }
        set i [lindex $m 0]
        if {[string index $text $i] eq "\{"} { incr depth } else { incr depth -1 }
    }
    return [string range $text $start $i]
}

# kit_cell CORNER CELL -- the parsed `cell` group of CELL in the corner's shipped Liberty.
proc ::impulse::compare::kit_cell {corner cell} {
    lassign [kit_slice $corner $cell] path text
    return [lindex [::impulse::liberty::parse $text "$path ($cell)"] 0]
}

# kit_slice CORNER CELL -- {path text}: the text of CELL's group in the corner's shipped
# Liberty (the file is read once per process).
proc ::impulse::compare::kit_slice {corner cell} {
    variable kittext
    set path [::impulse::kit::liberty [dict get [::impulse::kit::corner $corner] liberty]]
    if {![dict exists $kittext $path]} { dict set kittext $path [::impulse::util::read_file $path] }
    return [list $path [slice [dict get $kittext $path] $cell $path]]
}

# our_cell CORNER CELL ?DIR? -- the parsed `cell` group of DIR/CELL.lib (default liberty/CORNER).
proc ::impulse::compare::our_cell {corner cell {dir {}}} {
    if {$dir eq ""} { set dir [file join $::impulse::root liberty $corner] }
    set path [file join $dir $cell.lib]
    set top [::impulse::liberty::parse [::impulse::util::read_file $path] $path]
    set lib [lindex $top 0]
    set c [::impulse::liberty::find [lindex $lib 3] g cell $cell]
    if {[llength $c] != 1} { ::impulse::util::fail 0901 "$path: no single cell ($cell)" }
    return [lindex $c 0]
}

# ---------------------------------------------------------------- tables

# tables CELLNODE CORNER -- every comparable table of a parsed cell group, as entries
# (see the top of this file), in SI units taken from the corner's kit header.
proc ::impulse::compare::tables {cellnode corner} {
    variable FAMILY
    set h [::impulse::liberty::header [dict get [::impulse::kit::corner $corner] liberty]]
    set sc [dict get $h scale]
    set cell [::impulse::liberty::unq [lindex $cellnode 2 0]]
    set base [dict create cell $cell pin {} related {} timing_type {} timing_sense {} when {}]
    set out {}
    set kids [lindex $cellnode 3]
    set v [::impulse::liberty::value $kids cell_leakage_power]
    if {$v ne ""} {
        lappend out [dict merge $base [dict create table cell_leakage_power family leakage \
            index_1 {} index_2 {} values [list [list [expr {$v * [dict get $sc leakage]}]]]]]
    }
    foreach lk [::impulse::liberty::find $kids g leakage_power] {
        set lv [::impulse::liberty::value [lindex $lk 3] value]
        lappend out [dict merge $base [dict create when [::impulse::liberty::value [lindex $lk 3] when] \
            table leakage_power family leakage index_1 {} index_2 {} \
            values [list [list [expr {$lv * [dict get $sc leakage]}]]]]]
    }
    foreach pin [::impulse::liberty::find $kids g pin] {
        set pname [::impulse::liberty::unq [lindex $pin 2 0]]
        set pk [lindex $pin 3]
        set pb [dict merge $base [dict create pin $pname]]
        foreach t {capacitance rise_capacitance fall_capacitance} {
            set cv [::impulse::liberty::value $pk $t]
            if {$cv eq ""} continue
            lappend out [dict merge $pb [dict create table $t family capacitance index_1 {} index_2 {} \
                values [list [list [expr {$cv * [dict get $sc cap]}]]]]]
        }
        foreach g [lsearch -all -inline -index 1 $pk timing] {
            lappend out {*}[group_tables $h $pb [lindex $g 3] {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}]
        }
        foreach g [lsearch -all -inline -index 1 $pk internal_power] {
            lappend out {*}[group_tables $h $pb [lindex $g 3] {rise_power fall_power}]
        }
    }
    return $out
}

# group_tables HEADER BASE KIDS NAMES -- entries for the tables named NAMES inside one timing
# or internal_power group (KIDS), with that group's related_pin, timing_type, sense and when.
proc ::impulse::compare::group_tables {h base kids names} {
    variable FAMILY
    set b $base
    foreach k {related_pin timing_type timing_sense when} {
        dict set b [expr {$k eq "related_pin" ? "related" : $k}] [::impulse::liberty::value $kids $k]
    }
    # A timing group without timing_type is combinational (Liberty's default; the kit omits it).
    if {"cell_rise" in $names && [dict get $b timing_type] eq ""} { dict set b timing_type combinational }
    set out {}
    foreach n $kids {
        lassign $n type name args body
        if {$type ne "g" || $name ni $names} continue
        set tmpl [::impulse::liberty::unq [lindex $args 0]]
        lassign [table_axes $h $tmpl $body [dict get $FAMILY $name]] i1 i2 unit
        set rows [lmap r [lindex [::impulse::liberty::find $body c values] 0 2] {
            lmap x [::impulse::liberty::numbers $r] { expr {$x * $unit} }
        }]
        # A 1-D table is one row of values over index_1: hold it as one column per index_1.
        if {[llength $rows] == 1 && [llength $i1] > 1 && ![llength $i2]} {
            set rows [lmap x [lindex $rows 0] { list $x }]
        }
        lappend out [dict merge $b [dict create table $name family [dict get $FAMILY $name] \
            index_1 $i1 index_2 $i2 values $rows]]
    }
    return $out
}

# table_axes HEADER TEMPLATE BODY FAMILY -- {index_1 index_2 unit}: SI indices (the table's
# own index_k when written, else its template's) and the SI value of one library unit of the
# table's values (energy for the power family, else time).
proc ::impulse::compare::table_axes {h tmpl body family} {
    set sc [dict get $h scale]
    set unit [expr {$family eq "power" ? [dict get $sc energy] : [dict get $sc time]}]
    if {$tmpl eq "scalar"} { return [list {} {} $unit] }
    if {![dict exists $h templates $tmpl]} {
        # Our own templates (impulse::liberty::derived): the kit's with longer indices.
        set t {}
        foreach kind {delay power constraint mpw} {
            set d [::impulse::liberty::derived $kind [dict get $h kit_name]]
            if {$d ne "" && [lindex $d 0] eq $tmpl} {
                set t [dict get $h templates [dict get $h kinds $kind]]
                dict for {k v} [lindex $d 1] { dict set t $k $v }
            }
        }
        if {$t eq ""} { ::impulse::util::fail 0902 "[dict get $h path]: table template $tmpl is not in the header" }
    } else {
        set t [dict get $h templates $tmpl]
    }
    set out {}
    foreach k {index_1 index_2} var [lrange [concat [dict get $t variables] {{} {}}] 0 1] {
        set n [lindex [::impulse::liberty::find $body c $k] 0]
        set raw [expr {$n eq "" ? [dict get $t $k] : [::impulse::liberty::numbers [lindex $n 2 0]]}]
        set s [expr {[string match *capacitance $var] ? [dict get $sc cap] : [dict get $sc time]}]
        lappend out [lmap x $raw { expr {$x * $s} }]
    }
    return [list {*}$out $unit]
}

# key E -- the exact matching key of a table entry.
proc ::impulse::compare::key {e} {
    return [list [dict get $e pin] [dict get $e related] [dict get $e timing_type] [dict get $e when] [dict get $e table]]
}

# same_key A B -- 1 when two entries have the same key, `when` compared as Boolean functions
# (the kit writes "(!A0 * A1)" where we write "!A0&A1").
proc ::impulse::compare::same_key {a b} {
    if {[lreplace [key $a] 3 3] ne [lreplace [key $b] 3 3]} { return 0 }
    return [when_equal [dict get $a when] [dict get $b when]]
}

# when_equal W1 W2 -- 1 when two Liberty conditions are the same function of their pins.
proc ::impulse::compare::when_equal {w1 w2} {
    if {$w1 eq $w2} { return 1 }
    if {$w1 eq "" || $w2 eq ""} { return 0 }
    set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} "$w1 $w2"]]
    set n [llength $names]
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set lv {}
        foreach nm $names b [::impulse::derive::bits $m $n] { dict set lv $nm $b }
        if {[::impulse::derive::eval_function $w1 $lv] != [::impulse::derive::eval_function $w2 $lv]} { return 0 }
    }
    return 1
}

# arcname E -- a short readable name of an entry's arc (without the table).
proc ::impulse::compare::arcname {e} {
    set s "[dict get $e cell] [dict get $e pin]"
    if {[dict get $e related] ne ""} { append s "<-[dict get $e related]" }
    if {[dict get $e timing_type] ne ""} { append s " [dict get $e timing_type]" }
    if {[dict get $e when] ne ""} { append s " when [dict get $e when]" }
    return $s
}

# match OURS KIT -- pair our entries with the kit's. First by the exact key (pin, related pin,
# timing_type, when, table); then, for what is left, by pin, related pin and table alone when
# exactly one kit entry is left there (the kit may use another timing_type, sense or when:
# each such pair gets a note). Returns a dict: pairs {{OURS KIT NOTE} ...},
# ours_unmatched {E ...}, kit_unmatched {E ...}.
proc ::impulse::compare::match {ours kit} {
    set kitleft {}
    set i 0
    foreach e $kit { dict set kitleft $i $e; incr i }
    set pairs {}
    set rest {}
    foreach o $ours {
        set hit {}
        dict for {i e} $kitleft {
            if {[same_key $e $o]} { set hit $i; break }
        }
        if {$hit eq ""} { lappend rest $o; continue }
        set note {}
        if {[dict get $o timing_sense] ne [dict get $kitleft $hit timing_sense]} {
            set note "sense: ours [dict get $o timing_sense], kit [dict get $kitleft $hit timing_sense]"
        }
        lappend pairs [list $o [dict get $kitleft $hit] $note]
        dict unset kitleft $hit
    }
    set unmatched {}
    foreach o $rest {
        set cands {}
        dict for {i e} $kitleft {
            if {[dict get $e pin] eq [dict get $o pin] && [dict get $e related] eq [dict get $o related]
                && [dict get $e table] eq [dict get $o table]} { lappend cands $i }
        }
        if {[llength $cands] != 1} {
            lappend unmatched [dict merge $o [dict create why [expr {[llength $cands] ? "[llength $cands] kit candidates" : "no kit table"}]]]
            continue
        }
        set k [dict get $kitleft [lindex $cands 0]]
        set diffs {}
        foreach f {timing_type timing_sense when} {
            if {[dict get $o $f] ne [dict get $k $f]} {
                lappend diffs "$f: ours '[dict get $o $f]', kit '[dict get $k $f]'"
            }
        }
        lappend pairs [list $o $k [join $diffs {; }]]
        dict unset kitleft [lindex $cands 0]
    }
    return [dict create pairs $pairs ours_unmatched $unmatched kit_unmatched [dict values $kitleft]]
}

# ---------------------------------------------------------------- errors

# err FAMILY OURS REF -- {mode err}: {rel (OURS-REF)/|REF|}, or {abs OURS-REF} (SI) when |REF|
# is under the family's near-zero threshold.
proc ::impulse::compare::err {family ours ref} {
    variable NEAR
    if {abs($ref) < [dict get $NEAR $family]} { return [list abs [expr {$ours - $ref}]] }
    return [list rel [expr {($ours - $ref) / abs($ref)}]]
}

# same A B -- A and B equal within 1e-6 relative (grid values written to 6 digits).
proc ::impulse::compare::same {a b} { expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))} }

# point_errors OURS KIT -- one dict per point of the grid the two entries share:
# {i j x1 x2 ours ref mode err}; x1/x2 are the SI index values ({} for a missing axis).
proc ::impulse::compare::point_errors {o k} {
    set fam [dict get $o family]
    set out {}
    set ox1 [dict get $o index_1]; set ox2 [dict get $o index_2]
    set kx1 [dict get $k index_1]; set kx2 [dict get $k index_2]
    set nr [llength [dict get $o values]]
    for {set i 0} {$i < $nr} {incr i} {
        set x1 [lindex $ox1 $i]
        set ki [expr {[llength $ox1] ? [lsearch_same $kx1 $x1] : 0}]
        if {$ki < 0} continue
        set row [lindex [dict get $o values] $i]
        for {set j 0} {$j < [llength $row]} {incr j} {
            set x2 [lindex $ox2 $j]
            set kj [expr {[llength $ox2] ? [lsearch_same $kx2 $x2] : 0}]
            if {$kj < 0} continue
            set kv [lindex [dict get $k values] $ki $kj]
            # A kit scalar table (e.g. a constant internal power) holds for every index.
            if {$kv eq "" && [llength [dict get $k values]] == 1 && [llength [lindex [dict get $k values] 0]] == 1} {
                set kv [lindex [dict get $k values] 0 0]
            }
            if {$kv eq ""} continue
            set ov [lindex $row $j]
            lassign [err $fam $ov $kv] mode e
            lappend out [dict create i $i j $j x1 $x1 x2 $x2 ours $ov ref $kv mode $mode err $e]
        }
    }
    return $out
}

proc ::impulse::compare::lsearch_same {list x} {
    set i 0
    foreach y $list { if {[same $x $y]} { return $i }; incr i }
    return -1
}

# ---------------------------------------------------------------- interpolation

# interp INDEX_1 INDEX_2 ROWS X1 X2 -- OpenSTA-style bilinear interpolation of a 2-D table
# (ROWS over INDEX_1 of values over INDEX_2) at (X1, X2): the enclosing cell of the grid is
# found per axis, and outside the grid the end cell is extended linearly (as OpenSTA's
# table model does). At a grid point the weights are exactly 0 and 1, so grid values come
# back exactly.
proc ::impulse::compare::interp {i1 i2 rows x1 x2} {
    lassign [bracket $i1 $x1] a t
    lassign [bracket $i2 $x2] b u
    set y00 [lindex $rows $a $b];         set y01 [lindex $rows $a [expr {$b + 1}]]
    set y10 [lindex $rows [expr {$a + 1}] $b]; set y11 [lindex $rows [expr {$a + 1}] [expr {$b + 1}]]
    return [expr {(1 - $t) * (1 - $u) * $y00 + $t * (1 - $u) * $y10 + (1 - $t) * $u * $y01 + $t * $u * $y11}]
}

# bracket AXIS X -- {k t}: X lies in [AXIS(k), AXIS(k+1)] at fraction t (extrapolated
# with the first or last interval outside the axis).
proc ::impulse::compare::bracket {axis x} {
    set n [llength $axis]
    if {$n < 2} { ::impulse::util::fail 0903 "interp: an axis needs at least two values, got {$axis}" }
    set k 0
    while {$k < $n - 2 && $x > [lindex $axis [expr {$k + 1}]]} { incr k }
    set lo [lindex $axis $k]; set hi [lindex $axis [expr {$k + 1}]]
    return [list $k [expr {($x - $lo) / double($hi - $lo)}]]
}

# ---------------------------------------------------------------- off-grid points

# rng_seed TEXT BASE -- a Park-Miller seed from BASE and TEXT (so a point set depends on its
# arc's name and the base seed only, not on which other cells run).
proc ::impulse::compare::rng_seed {text base} {
    set h $base
    foreach c [split $text {}] { set h [expr {($h * 31 + [scan $c %c]) % 2147483646}] }
    return [expr {$h + 1}]
}

# rng_next STATEVAR -- the next Park-Miller number in (0, 1); advances the state.
proc ::impulse::compare::rng_next {var} {
    upvar 1 $var s
    set s [expr {($s * 16807) % 2147483647}]
    return [expr {$s / 2147483647.0}]
}

# offgrid_points TEXT BASE SLEWS LOADS N -- N points {slew load} strictly between grid
# values: per axis an interval picked uniformly, then a position in its middle 80%
# (fraction 0.1..0.9), so no point lies on or next to a grid line.
proc ::impulse::compare::offgrid_points {text base slews loads n} {
    set s [rng_seed $text $base]
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set pt {}
        foreach axis [list $slews $loads] {
            set m [expr {[llength $axis] - 1}]
            set i [expr {min($m - 1, int([rng_next s] * $m))}]
            set f [expr {0.1 + 0.8 * [rng_next s]}]
            set lo [lindex $axis $i]; set hi [lindex $axis [expr {$i + 1}]]
            lappend pt [format %.6g [expr {$lo + $f * ($hi - $lo)}]]
        }
        lappend out $pt
    }
    return $out
}

# ---------------------------------------------------------------- statistics

# stats VALUES -- {n median p90 worst} of |VALUES| (p90 by the nearest-rank rule);
# {0 {} {} {}} when empty.
proc ::impulse::compare::stats {values} {
    set a [lsort -real [lmap v $values { expr {abs($v)} }]]
    set n [llength $a]
    if {!$n} { return {0 {} {} {}} }
    set med [expr {$n % 2 ? [lindex $a [expr {$n / 2}]] : ([lindex $a [expr {$n / 2 - 1}]] + [lindex $a [expr {$n / 2}]]) / 2.0}]
    set p90 [lindex $a [expr {max(0, int(ceil(0.9 * $n)) - 1)}]]
    return [list $n $med $p90 [lindex $a end]]
}

# median VALUES -- the signed median.
proc ::impulse::compare::median {values} {
    set a [lsort -real $values]
    set n [llength $a]
    if {!$n} { return {} }
    return [expr {$n % 2 ? [lindex $a [expr {$n / 2}]] : ([lindex $a [expr {$n / 2 - 1}]] + [lindex $a [expr {$n / 2}]]) / 2.0}]
}

# ---------------------------------------------------------------- the harness

# kit_records CORNER CELL ?DIR? -- compare every table of our CELL (DIR/CELL.lib) with the
# kit's. Returns {records matchinfo}: records, one dict per shared grid point
# {source kit corner cell arc table family x1 x2 ours ref mode err}; matchinfo the result of
# `match` (for its notes and unmatched lists).
proc ::impulse::compare::kit_records {corner cell {dir {}}} {
    set ours [tables [our_cell $corner $cell $dir] $corner]
    set kit [tables [kit_cell $corner $cell] $corner]
    set m [match $ours $kit]
    set recs {}
    foreach p [dict get $m pairs] {
        lassign $p o k
        foreach pt [point_errors $o $k] {
            lappend recs [dict create source kit corner $corner cell $cell arc [arcname $o] \
                table [dict get $o table] family [dict get $o family] \
                x1 [dict get $pt x1] x2 [dict get $pt x2] ours [dict get $pt ours] ref [dict get $pt ref] \
                mode [dict get $pt mode] err [dict get $pt err]]
        }
    }
    return [list $recs $m]
}

# direct_jobs DESC CORNER SEED N ?LIBDIR? -- one arc_job per arc and direction of DESC at N seeded
# off-grid points (tag .offgrid<SEED>); a derived cell's optional when arcs only where our file
# (LIBDIR/<cell>.lib, default liberty/CORNER) kept them. Returns the job list; each job also carries
# arcidx and the arc dict.
proc ::impulse::compare::direct_jobs {desc corner seed n {libdir {}}} {
    lassign [::impulse::char::delay_grid $corner [dict get $desc name]] slews loads
    set jobs {}
    set i 0
    set ours {}
    foreach arc [dict get $desc arcs] {
        # A derived cell's optional when arc is checked where our file kept it.
        if {[dict exists $arc optional] && [dict get $arc optional]} {
            if {$ours eq ""} { set ours [tables [our_cell $corner [dict get $desc name] $libdir] $corner] }
            set kept 0
            foreach e $ours {
                if {[dict get $e pin] eq [dict get $arc pin] && [dict get $e related] eq [dict get $arc related] && [dict get $e when] eq [dict get $arc when]} { set kept 1; break }
            }
            if {!$kept} { incr i; continue }
        }
        foreach dir {rise fall} {
            if {![dict exists $arc $dir]} continue
            set pts [offgrid_points "[dict get $desc name] arc$i $dir" $seed $slews $loads $n]
            # One job per stimulus of the arc (its `also` states); direct_records takes the worst.
            foreach job [::impulse::char::arc_jobs $desc $corner $i $dir $pts .offgrid$seed] {
                dict set job arcidx $i
                dict set job arc $arc
                lappend jobs $job
            }
        }
        incr i
    }
    return $jobs
}

# point_values JOB RES CELL -- impulse::char::point_values, whose third argument (the cell
# description) is newer than its first version: called with it when it takes one.
proc ::impulse::compare::point_values {job res cell} {
    if {[llength [info args ::impulse::char::point_values]] > 2} {
        return [::impulse::char::point_values $job $res [dict merge [::impulse::cell::get $cell] [list name $cell]]]
    }
    return [::impulse::char::point_values $job $res]
}

# find_table ENTRIES ARC TABLE -- the entry of our table TABLE for a description's ARC
# (pin, related, timing_type, when); fails naming the arc when there is none.
proc ::impulse::compare::find_table {entries arc table where} {
    set when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
    set want [list [dict get $arc pin] [dict get $arc related] [dict get $arc timing_type] $when $table]
    foreach e $entries { if {[key $e] eq $want} { return $e } }
    ::impulse::util::fail 0904 "$where: no $table table for [dict get $arc related]->[dict get $arc pin] [dict get $arc timing_type] when '$when'"
}

# direct_records CORNER CELL JOBS RESULTS ?DIR? -- compare the direct runs of JOBS (one cell)
# with bilinear interpolation of our tables (DIR/CELL.lib): records
# {source direct corner cell arc table family x1 x2 ours ref mode err}, ours the interpolated
# value and ref the direct run.
proc ::impulse::compare::direct_records {corner cell jobs results {dir {}}} {
    set entries [tables [our_cell $corner $cell $dir] $corner]
    # The jobs of one arc and direction (its stimuli) are merged point by point, worst first.
    set groups {}
    foreach job $jobs {
        set g [expr {[dict exists $job arcidx] ? [dict get $job arcidx] : [dict get $job id]}]
        dict lappend groups [list $g [dict get $job dir]] $job
    }
    set recs {}
    dict for {key js} $groups {
        set job [lindex $js 0]
        set arc [dict get $job arc]
        set d [dict get $job dir]
        set vals [::impulse::char::worst {*}[lmap j $js { point_values $j [dict get $results [dict get $j id]] $cell }]]
        foreach table [list cell_$d ${d}_transition] col {0 1} {
            set e [find_table $entries $arc $table "$cell.lib"]
            foreach pt [dict get $job pointlist] v $vals {
                lassign $pt slew load
                set ours [interp [dict get $e index_1] [dict get $e index_2] [dict get $e values] $slew $load]
                set ref [lindex $v $col]
                lassign [err [dict get $e family] $ours $ref] mode er
                lappend recs [dict create source direct corner $corner cell $cell arc [arcname $e] \
                    table $table family [dict get $e family] x1 $slew x2 $load ours $ours ref $ref mode $mode err $er]
            }
        }
    }
    return $recs
}

# Bars of issue 7 (never widened to pass): vs kit, the median relative delay and transition
# error of each table of each arc at most KIT_BAR; vs direct, every relative delay and
# transition error at most DIRECT_BAR. Near-zero points (absolute errors) are held to the same
# bar times the family's threshold: vs kit they are left out of the medians, vs direct each
# must be within DIRECT_BAR * NEAR.
namespace eval ::impulse::compare {
    variable KIT_BAR 0.25
    variable FLAG 0.10
    variable DIRECT_BAR 0.05
}

# arc_medians RECORDS -- per {cell arc table} of the kit delay/transition records: a list of
# {arc table n median_abs median_signed} (relative points only), sorted by arc then table.
proc ::impulse::compare::arc_medians {recs} {
    set by {}
    foreach r $recs {
        if {[dict get $r source] ne "kit" || [dict get $r family] ni {delay transition} || [dict get $r mode] ne "rel"} continue
        dict lappend by [list [dict get $r arc] [dict get $r table]] [dict get $r err]
    }
    set out {}
    foreach k [lsort [dict keys $by]] {
        set v [dict get $by $k]
        lassign [stats $v] n med
        lappend out [list {*}$k $n $med [median $v]]
    }
    return $out
}

# bars RECORDS -- the list of missed bars, one line each (empty: every bar met).
proc ::impulse::compare::bars {recs} {
    variable KIT_BAR; variable DIRECT_BAR; variable NEAR
    set miss {}
    foreach m [arc_medians $recs] {
        lassign $m arc table n med
        if {$med > $KIT_BAR} { lappend miss [format "vs kit: %s %s median |error| %.1f%% > %.0f%%" $arc $table [expr {100 * $med}] [expr {100 * $KIT_BAR}]] }
    }
    foreach r $recs {
        if {[dict get $r source] ne "direct" || [dict get $r family] ni {delay transition}} continue
        set e [expr {abs([dict get $r err])}]
        if {[dict get $r mode] eq "rel" && $e > $DIRECT_BAR} {
            lappend miss [format "vs direct: %s %s at slew %.4g ps load %.4g fF: |error| %.2f%% > %.0f%%" [dict get $r arc] [dict get $r table] \
                [expr {[dict get $r x1] * 1e12}] [expr {[dict get $r x2] * 1e15}] [expr {100 * $e}] [expr {100 * $DIRECT_BAR}]]
        } elseif {[dict get $r mode] eq "abs" && $e > $DIRECT_BAR * [dict get $NEAR [dict get $r family]]} {
            lappend miss [format "vs direct: %s %s at slew %.4g ps load %.4g fF: |error| %.3g ps (near zero) > %.3g ps" [dict get $r arc] [dict get $r table] \
                [expr {[dict get $r x1] * 1e12}] [expr {[dict get $r x2] * 1e15}] [expr {1e12 * $e}] [expr {1e12 * $DIRECT_BAR * [dict get $NEAR [dict get $r family]]}]]
        }
    }
    return $miss
}

# ---------------------------------------------------------------- pin capacitance, alternative

# cap_window_job DESC CORNER PIN -- the alternative pin-capacitance method measured beside
# ours: impulse::char::cap_job's own deck (the pin ramps up at the grid's second slew, down
# 3 ns later, other inputs quiet), with each charge integral's window narrowed to the time
# the input ramp spends between 20% and 80% of VDD: C = |Q(20-80%)| / (0.6 VDD), per
# direction. The deck is cap_job's with only the from=/to= values of its two `integ`
# measurements changed, so both methods see the same circuit and stimulus.
proc ::impulse::compare::cap_window_job {desc corner pin} {
    set job [::impulse::char::cap_job $desc $corner $pin]
    set slew [lindex [lindex [::impulse::kit::template_index $corner TIMING_DELAY_7x7ds1] 0] $::impulse::char::CAP_SLEW_INDEX]
    set r [::impulse::char::ramp $slew]
    set deck [dict get $job deck]
    foreach q {qrise qfall} {
        set re "(meas tran $q integ i\\(vedge\\) from=)(\\S+)( to=)(\\S+)"
        if {![regexp $re $deck -> - from]} {
            ::impulse::util::fail 0905 "[::impulse::util::template_path arc_session.sp]: cap_job deck has no '$q integ' measurement to narrow"
        }
        set t0 [expr {$from + 0.2 * $r}]; set t1 [expr {$from + 0.8 * $r}]
        regsub $re $deck "\\1[::impulse::char::num $t0]\\3[::impulse::char::num $t1]" deck
    }
    dict set job deck $deck
    dict set job id [dict get $job id]win
    dict set job label [list [dict get $desc name] "capacitance $pin 20-80%"]
    dict set job pin $pin
    return $job
}

# cap_window_values JOB RESULTS -- {rise_capacitance fall_capacitance} in F of a finished
# cap_window_job; a charge of the wrong sign is an error naming the deck.
proc ::impulse::compare::cap_window_values {job res} {
    set vdd [dict get $job vdd]
    set qr [dict get $res qrise]; set qf [dict get $res qfall]
    if {$qr >= 0 || $qf <= 0} {
        ::impulse::util::fail 0403 "[file join [::impulse::util::workdir [list jobs [dict get $job id]]] deck.sp]: 20-80% input charge has the wrong sign (rise $qr C, fall $qf C)"
    }
    return [list [expr {-$qr / (0.6 * $vdd)}] [expr {$qf / (0.6 * $vdd)}]]
}
