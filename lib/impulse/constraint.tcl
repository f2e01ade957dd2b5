# impulse::constraint -- setup, hold, recovery, removal and minimum pulse width tables.
#
# Criterion (used for every table, written into the Liberty files and reports/constraints.md):
#   a probe PASSES when the cell's output does what the relaxed probe does, and no worse than
#   PUSHOUT (10%):
#   - `switch` probes: the output crosses 50% in the expected direction, its delay (from the
#     50% point of the FROM edge) is at most (1 + PUSHOUT) x the relaxed delay, and at the end
#     of the window it sits beyond 90% (rising) / 10% (falling) of VDD;
#   - `stay` probes (nothing must happen): the output never moves more than PUSHOUT x VDD
#     away from its level during the window.
#   The constraint is the smallest passing skew s (50% to 50%): setup and recovery take the
#   constrained edge s before the related edge; hold and removal take the constrained pin's
#   OPPOSITE edge s after the related edge (the data was at its captured value before);
#   min_pulse_width takes a pulse of 50%-to-50% width s (same ramp both edges; narrower than
#   its ramp, the pulse is a triangle with a 1 ps top that no longer reaches the rail).
#   Search: in one ngspice session per table (templates/constraint_point.sp): relaxed run,
#   a bracket around a seed (seed_expr: the plane through the neighbours already searched;
#   interp_seeds: the table's interpolation for centres and refinement points) widened 4x
#   until one end fails and the other passes (inside the global bracket [-SREL, SREL], [0,
#   SREL] for pulses), then closed to RESOLUTION by interpolating the probes' margins, with
#   bisection as the fallback (search_model specifies it). A bracket that cannot be closed is
#   an error naming the deck and point.
#
# Cell description key (cells/<cell>.tcl), one entry per Liberty timing group:
#   constraints {
#     {pin PIN related REL timing_type setup_rising|hold_rising|setup_falling|hold_falling|
#                recovery_rising|removal_rising|min_pulse_width ?when EXPR?
#      rise PROBE ?fall PROBE?} ...}
#   rise/fall name the constrained pin's transition (rise_constraint/fall_constraint); for
#   min_pulse_width rise is the high pulse and fall the low pulse of PIN (REL = PIN).
#   PROBE = {init {PIN 0|1 ..} pre {{PIN level} ..} expect EXPECT}
#     init/pre as in arc stimuli (schema in lib/impulse/cell.tcl); after pre, PIN must sit at
#     the level its edge leaves, REL likewise (its edge is the opposite of its level).
#     EXPECT = {switch OUT r|f FROM ?FINAL?} (FROM: related or constrained; pulses: start or end, the edges of
#              a pulse; FINAL: the level at the window's end, default the switched-to one)
#              or {stay OUT 0|1}.
#   The related pin's edge is told by timing_type: *_rising -> r, *_falling -> f.
namespace eval ::impulse::constraint {
    namespace export jobs assemble measure update_files search_model
    variable PUSHOUT 0.10
    variable RESOLUTION 1e-12
    # Relaxed skew / global bracket half width beyond the two ramps.
    variable RELAX 0.3e-9
    # First bracket half width around the seed: W0 where the seed is a neighbour's value or
    # a default; W_NEAR where it is the plane through three searched neighbours (left, up,
    # diagonal: on the committed tables 1 ps median, 3 ps at the 80th percentile of 1,400
    # grid points); a seed given by the caller (centres, refinement: the table's
    # interpolation) brings its own.
    variable W0 32e-12
    variable W_NEAR 4e-12
    variable SEED_REL 0.02
    # Settling of the pre events (fast edges, light loads) and after the last edge.
    variable TSET 0.3e-9
    variable SETTLE 0.5e-9
    variable LOAD 1e-15
    variable OPTIONS {reltol=1e-4}
    # Maximum time step: STEP_FRACTION of the fastest ramp, within [STEP_MIN, STEP_MAX].
    # Measured (dfrbp_1 hold_rising fall at slews 0.516/1.263 ns): 2 ps/5% gives -16 ps in 15.7 s,
    # 10 ps/10% -16 ps in 4.5 s, 20 ps/20% -17 ps, 50 ps/50% -21 ps.
    variable STEP_FRACTION 0.1
    variable STEP_MIN 1e-12
    variable STEP_MAX 10e-12
    # Slews added to the kit's constraint axes (both axes of CONSTRAINT_4x4, the one of
    # mpw_CONSTRAINT_4x4): between 18.6 and 516 ps hold, removal and pulse-width values are
    # curved in slew, so bilinear interpolation across that interval missed direct searches by
    # up to 41 ps (16%) at 250 ps (reports/constraints.md); the kit's points all stay.
    variable EXTRA_SLEWS {0.1e-9 0.25e-9}
    # Refinement (refine_axes): after a table's grid, its grid cells' centres are searched
    # too; where bilinear interpolation misses a centre by more than the direct checks' bar,
    # max(the arc's bound near zero, REFINE_REL x |value|), the centre's coordinates join the table's own axes (a row and a
    # column through it) and the new points are searched; then again against the refined
    # table, in rounds, until no centre misses. Measured reason: the 6x6 tables missed 32 of
    # their 1,500 centres (17 tables) at the checks' bar, by up to 25.8 ps = 11.8% (sdfbbp_1
    # SET_B recovery at 889.7/175 ps: 243.8 vs 218.0 ps) and by 2-6 ps on near-zero removal
    # values (bound 1 ps), while the three check pairs per arc saw none of it; a denser grid
    # for every table would put sdfbbp_1 past 50 KB (reports/constraints.md). REFINE 0
    # leaves the grid as it is.
    variable REFINE 1
    variable REFINE_REL 0.05
    # Rounds of refinement: after the first, the centres are checked against the refined
    # table (no new centre searches) and those it now misses add their lines too.
    variable REFINE_ROUNDS 4
    # One cell per file under 50 KB: `fit` takes refinements back, least needed first, until
    # the file is under FILE_LIMIT bytes (reported on stderr and in reports/constraints.md).
    variable FILE_LIMIT 50000
}

# grid KIND LIB -- the index grid (SI, dict index_1 ?index_2?) of our constraint (KIND
# constraint) or pulse-width (KIND mpw) tables: the kit's template for KIND (its header, LIB
# the corner's Liberty name) with EXTRA_SLEWS added to every axis.
proc ::impulse::constraint::grid {kind lib} {
    variable EXTRA_SLEWS
    set g [::impulse::liberty::grid $kind $lib]
    dict for {k v} $g { dict set g $k [lsort -real -unique [concat $v $EXTRA_SLEWS]] }
    return $g
}

proc ::impulse::constraint::num {x} { return [format %.6g $x] }

# criterion -- the criterion as one line (Liberty comment and report).
proc ::impulse::constraint::criterion {} {
    variable PUSHOUT; variable RESOLUTION
    set p [expr {round($PUSHOUT * 100)}]
    return "constraints: smallest 50%-50% skew (pulse width) at which the output still switches with delay <= (1+$p%) x relaxed and settles beyond 90%/10% VDD, or (nothing expected) moves less than $p% VDD; hold/removal with the opposite edge after the related edge; search inside ngspice closed to [num [expr {$RESOLUTION * 1e12}]] ps"
}

# side TIMING_TYPE -- before (setup, recovery), after (hold, removal) or pulse.
proc ::impulse::constraint::side {tt} {
    switch -glob -- $tt {
        setup_* - recovery_* { return before }
        hold_* - removal_* { return after }
        min_pulse_width { return pulse }
        default { ::impulse::util::fail 0701 "constraint: timing_type $tt is not supported" }
    }
}

# step RAMPS -- maximum time step: STEP_FRACTION of the fastest ramp, within [STEP_MIN, STEP_MAX].
proc ::impulse::constraint::step {args} {
    variable STEP_FRACTION; variable STEP_MIN; variable STEP_MAX
    return [expr {max($STEP_MIN, min($STEP_MAX, $STEP_FRACTION * [tcl::mathfunc::min {*}$args]))}]
}

# probe_sources DESC CON DIR VDD ?KS? -- {text t0 pin edir rel rdir} for one probe: pwl sources with
# the pre events, and series pulse sources vcon (constrained) and vrel (related, not for
# pulses) whose parameters the deck sets per point.
proc ::impulse::constraint::probe_sources {desc con dir vdd {ks 1}} {
    variable TSET
    set pin [dict get $con pin]; set rel [dict get $con related]
    set probe [dict get $con $dir]
    set edir [expr {$dir eq "rise" ? "r" : "f"}]
    set stim [dict create init [dict get $probe init] pre [dict get $probe pre] edge [list $pin $edir]]
    lassign [::impulse::char::sources $desc $stim $vdd [expr {$ks * $TSET}]] text t0
    set text [string map [list "vedge $pin " "vcon $pin "] $text]
    set rdir {}
    if {[side [dict get $con timing_type]] ne "pulse"} {
        set rdir [expr {[string match *_rising [dict get $con timing_type]] ? "r" : "f"}]
        # The related pin's level after pre must be the one its edge leaves.
        set lv [dict get $probe init]
        foreach ev [dict get $probe pre] { dict set lv {*}$ev }
        if {[dict get $lv $rel] != ($rdir eq "r" ? 0 : 1)} {
            ::impulse::util::fail 0702 "[dict get $desc name]: constraint [dict get $con timing_type] $pin $dir: $rel is already at [dict get $lv $rel] before its edge"
        }
        set rx [regexp -all -inline -line "^vin_$rel $rel 0 .*\$" $text]
        if {![llength $rx]} { ::impulse::util::fail 0702 "[dict get $desc name]: constraint $pin/$rel: no source for $rel" }
        set line [lindex $rx 0]
        set new "[string map [list "vin_$rel $rel 0 " "vpre_$rel ${rel}_pre 0 "] $line]\nvrel $rel ${rel}_pre pulse(0 [expr {$rdir eq "r" ? $vdd : -$vdd}] 1 1e-11 1e-11 1 2)"
        set text [string map [list $line $new] $text]
    }
    return [list $text $t0 $pin $edir $rel $rdir]
}

# table_job DESC CORNER CI DIR POINTS ?TAG? ?BRACKET? ?SEEDS? -- the session job searching
# constraint CI's DIR table at POINTS, a list of {constrained_slew related_slew} (pulses:
# related_slew unused). Result names p<k>_value/_lo/_err/_ref/_runs. BRACKET {LO HI}, when
# given, replaces every point's global bracket and seeds the search in its middle (direct
# checks: a search in [v-2ps, v+2ps] succeeds only if v-2ps fails and v+2ps passes). SEEDS,
# when given, holds per point {} or {SEED W}: a first bracket [SEED-W, SEED+W]; a point
# without one is seeded from the points searched before it in the session (seed_expr).
proc ::impulse::constraint::table_job {desc corner ci dir points {tag {}} {bracket {}} {seeds {}}} {
    variable PUSHOUT; variable RESOLUTION; variable RELAX; variable W0; variable SETTLE; variable LOAD; variable OPTIONS
    set c [::impulse::kit::corner $corner]
    set vdd [dict get $c voltage]
    # The pre-event spacing, the relaxed skew and the settling scale with the corner
    # (char::window_scale; 1 at tt).
    set ks [::impulse::char::window_scale $corner]
    set relax [expr {$ks * $RELAX}]; set settle [expr {$ks * $SETTLE}]
    set con [lindex [dict get $desc constraints] $ci]
    set tt [dict get $con timing_type]
    set sd [side $tt]
    lassign [probe_sources $desc $con $dir $vdd $ks] src t0 pin edir rel rdir
    set expect [dict get $con $dir expect]
    set kind [lindex $expect 0]
    set out [lindex $expect 1]
    if {$out ni [dict keys [dict get $desc outputs]]} { ::impulse::util::fail 0702 "[dict get $desc name]: constraint $tt $pin $dir: expect names unknown output $out" }
    set loads {}
    foreach o [dict keys [dict get $desc outputs]] { append loads "cload_$o $o 0 [num $LOAD]\n" }
    set mid [expr {$vdd / 2}]
    set camp [expr {$edir eq "r" ? $vdd : -$vdd}]
    set pts {}
    set names {}
    set k 0
    foreach pt $points {
        lassign $pt cslew rslew
        set rc [::impulse::char::ramp $cslew]
        if {$sd eq "pulse"} { set rr $rc } else { set rr [::impulse::char::ramp $rslew] }
        set srel [expr {$relax + $rc / 2 + $rr / 2}]
        if {$sd eq "pulse"} {
            set srel [expr {$relax + $rc}]
            set glo 0.0
            set tc $t0
            set from [lindex $expect 3]
            if {$from ni {start end}} { ::impulse::util::fail 0702 "[dict get $desc name]: constraint $tt $pin $dir: pulse FROM must be start or end, got '$from'" }
            set tfrom [expr {$from eq "end" ? "$tc + [num [expr {$rc / 2}]] + s" : [num [expr {$tc + $rc / 2}]]}]
            set setsrc [::impulse::util::fill_template constraint_pulse.sp [dict create RC [num $rc] CAMP $camp TC [num $tc] TFROM $tfrom]]
            set tstop [expr {$tc + $srel + 2 * $rc + $settle}]
            set prepare "* pulse ramp [num $rc] s"
            set dflt [num $rc]
        } else {
            set glo [expr {-$srel}]
            # Related edge start such that the constrained edge never starts before t0.
            set tr [expr {$t0 + $srel + $rc / 2 - $rr / 2}]
            set tbase [expr {$tr + $rr / 2 - $rc / 2}]
            set sgn [expr {$sd eq "before" ? -1 : 1}]
            set from [lindex $expect 3]
            switch -- $from {
                related { set tfrom [num [expr {$tr + $rr / 2}]] }
                constrained { set tfrom "tc + [num [expr {$rc / 2}]]" }
                "" {}
                default { ::impulse::util::fail 0702 "[dict get $desc name]: constraint $tt $pin $dir: FROM must be related or constrained, got '$from'" }
            }
            if {$kind eq "stay"} { set tfrom 0 }
            set setsrc [::impulse::util::fill_template constraint_edge.sp [dict create TBASE [num $tbase] SGN $sgn CAMP $camp RC [num $rc] TFROM $tfrom]]
            set tstop [expr {$tr + $rr + $srel + $rc + $settle}]
            set prepare "alter @vrel\[pulse\] = \[ 0 [expr {$rdir eq "r" ? $vdd : -$vdd}] [num $tr] [num $rr] [num $rr] 1 2 \]"
            set dflt 0
        }
        if {[llength [lindex $seeds $k]]} {
            lassign [lindex $seeds $k] seed w0
            set seed [num $seed]
        } else {
            lassign [seed_expr $points $k $dflt] seed w0
        }
        if {[llength $bracket]} {
            lassign $bracket glo ghi
            if {$glo < -$srel || $ghi > $srel} { ::impulse::util::fail 0702 "[dict get $desc name]: constraint $tt $pin $dir: bracket {$bracket} outside the window \[[num [expr {-$srel}]], [num $srel]\]" }
            set seed [num [expr {($glo + $ghi) / 2.0}]]
        }
        if {[llength $bracket]} { set w0 [expr {($ghi - $glo) / 2.0}] }
        set st [step $rc $rr]
        # Open problem (measured): a session sometimes stops with "Timestep too small" (step
        # ~1e-23 s, node vvss#branch) exactly at tstop: 2 of ~55 tables with this window
        # (dllrq_1 GATE_N pulse at 2.5 ns slew, tstop 14.537 ns; sdfbbp_1 D setup fall,
        # 7.009 ns), 1 of 9 with tstop rounded to whole steps, 6 of 12 with tstop moved 0.37
        # steps off them. Such a session is an error (impulse::run::check), never used.
        set tfin [expr {$tstop * 0.999}]
        switch -- $kind {
            switch {
                lassign $expect - - odir - final
                set rise [expr {$odir eq "r"}]
                # The level the output must sit at when the window ends: by default the one
                # it switched to (a clock gate's pulse returns to 0: `final 0`).
                if {$final eq ""} { set final $rise }
                set meas [::impulse::util::fill_template constraint_switch.sp [dict create TD [num $t0] OUT $out MID [num $mid] \
                    EXTREME [expr {$rise ? "vecmax(v($out) * win)" : "vecmin(v($out) * win + vdd * (1 - win))"}] \
                    CMP [expr {$rise ? ">" : "<"}] DIR [expr {$rise ? "rise" : "fall"}] TFIN [num $tfin] \
                    FTHR [num [expr {($final ? 0.9 : 0.1) * $vdd}]] FSGN [expr {$final ? 1 : -1}]]]
            }
            stay {
                set lvl [lindex $expect 2]
                set meas [::impulse::util::fill_template constraint_stay.sp [dict create OUT $out TD [num $t0] TFIN [num $tfin] \
                    MAXMIN [expr {$lvl ? "min" : "max"}] LEVEL [num [expr {$lvl * $vdd}]] VDD [num $vdd]]]
            }
            default { ::impulse::util::fail 0702 "[dict get $desc name]: constraint $tt $pin $dir: expect must be switch or stay, got '$kind'" }
        }
        append pts [::impulse::util::fill_template constraint_point.sp [dict create K $k \
            WHAT "constrained slew [num $cslew] s, related slew [num $rslew] s" PREPARE $prepare \
            SEED $seed GLO [num $glo] GHI [num [expr {[llength $bracket] ? $ghi : $srel}]] W0 [num $w0] SREL [num $srel] \
            SET_SOURCE [string trimright $setsrc] MEASURE [string trimright $meas] \
            TSTEP [num [expr {$st / 2}]] TSTOP [num $tstop] TMAX [num $st]]]
        foreach q {value lo err ref runs} { lappend names p${k}_$q }
        incr k
    }
    set deck [::impulse::util::fill_template constraint_session.sp [dict create \
        TITLE "[dict get $desc name] $pin<-$rel $tt $dir" CELL [dict get $desc name] CORNER $corner \
        MODEL [dict get $c model] TEMP [dict get $c temperature] VDD $vdd OPTIONS $OPTIONS \
        {*}[::impulse::char::netlist_values] SOURCES $src PORTS [::impulse::char::ports $desc] LOADS $loads \
        PUSHOUT [num $PUSHOUT] RESOLUTION [num $RESOLUTION] POINTS $pts]]
    return [dict create id [table_id [dict get $desc name] $corner $ci $dir]$tag deck $deck names $names \
        label [list [dict get $desc name] "$tt $pin<-$rel $dir"] points $k pointlist $points]
}

# seed_expr POINTS K DEFAULT -- {SEED W} for point K of a table session: SEED an expression
# of the values v<i> of points searched before it in the same session: the plane through its
# left (same constrained slew, next smaller related slew), upper (same related slew, next
# smaller constrained slew) and diagonal neighbours, W_NEAR; else the left or upper value,
# W0; else DEFAULT, W0.
proc ::impulse::constraint::seed_expr {points k dflt} {
    variable W0; variable W_NEAR
    lassign [lindex $points $k] x1 x2
    set left {}; set up {}; set lx -Inf; set ux -Inf; set at {}
    for {set i 0} {$i < $k} {incr i} {
        lassign [lindex $points $i] a b
        dict set at [pkey [list $a $b]] $i
        if {[pkey $a] eq [pkey $x1] && $b < $x2 && $b > $lx} { set left $i; set lx $b }
        if {[pkey $b] eq [pkey $x2] && $a < $x1 && $a > $ux} { set up $i; set ux $a }
    }
    if {$left ne "" && $up ne "" && [dict exists $at [pkey [list $ux $lx]]]} {
        return [list "v$left + v$up - v[dict get $at [pkey [list $ux $lx]]]" $W_NEAR]
    }
    if {$left ne ""} { return [list v$left $W0] }
    if {$up ne ""} { return [list v$up $W0] }
    return [list $dflt $W0]
}

# point_values JOB RESULTS -- the constraint of every point of a finished table job (s);
# a point whose relaxed probe failed, or whose bracket could not be closed, is an error
# naming the deck and the point.
proc ::impulse::constraint::point_values {job res} {
    set deckfile [file join [::impulse::util::workdir [list jobs [dict get $job id]]] deck.sp]
    set out {}
    set k 0
    foreach pt [dict get $job pointlist] {
        set err [expr {int([dict get $res p${k}_err])}]
        set why [dict get {0 {} 1 {the relaxed probe does not pass (wrong stimulus?)} 2 {no failing skew inside the bracket}
            3 {no passing skew inside the bracket} 4 {search did not converge in 80 runs}} $err]
        if {$err} {
            ::impulse::util::fail 0703 "$deckfile: point $k (slews [join [lmap x $pt {num $x}] /] s): $why (last bracket [num [dict get $res p${k}_lo]] .. [num [dict get $res p${k}_value]] s)"
        }
        lappend out [dict get $res p${k}_value]
        incr k
    }
    return $out
}

# selected CON ONLY -- whether constraint CON's timing_type matches one of the glob patterns ONLY.
proc ::impulse::constraint::selected {con only} {
    foreach pat $only { if {[string match $pat [dict get $con timing_type]]} { return 1 } }
    return 0
}

# jobs DESC CORNER ?ONLY? -- one table job per constraint and direction on our grid (grid);
# ONLY (glob patterns of timing_type, default all) keeps only the matching constraints.
proc ::impulse::constraint::jobs {desc corner {only *}} {
    if {![dict exists $desc constraints]} { return {} }
    set lib [dict get [::impulse::kit::corner $corner] liberty]
    set g [grid constraint $lib]
    set gm [grid mpw $lib]
    set jobs {}
    set i 0
    foreach con [dict get $desc constraints] {
        if {![selected $con $only]} { incr i; continue }
        foreach dir {rise fall} {
            if {![dict exists $con $dir]} continue
            if {[side [dict get $con timing_type]] eq "pulse"} {
                set pts [axis_points [dict get $gm index_1] {}]
            } else {
                set pts [axis_points [dict get $g index_1] [dict get $g index_2]]
            }
            lappend jobs [table_job $desc $corner $i $dir $pts]
        }
        incr i
    }
    return $jobs
}

# assemble DESC CORNER TABLES ?ONLY? -- the `constraints` list for
# impulse::liberty::write_cell (ONLY as for jobs). TABLES: table job id -> {desc ci dir I1
# I2 map} as measure builds it; a table whose axes are not the grid's gets {dir}_index.
proc ::impulse::constraint::assemble {desc corner tables {only *}} {
    set lib [dict get [::impulse::kit::corner $corner] liberty]
    set out {}
    set i 0
    foreach con [dict get $desc constraints] {
        if {![selected $con $only]} { incr i; continue }
        set c [dict create pin [dict get $con pin] related [dict get $con related] timing_type [dict get $con timing_type]]
        if {[dict exists $con when]} { dict set c when [dict get $con when] }
        set mpw [expr {[side [dict get $con timing_type]] eq "pulse"}]
        set g [grid [expr {$mpw ? "mpw" : "constraint"}] $lib]
        foreach dir {rise fall} {
            if {![dict exists $con $dir]} continue
            set id [table_id [dict get $desc name] $corner $i $dir]
            lassign [dict get $tables $id] - - - i1 i2 map gain
            # Rows over the constrained slew, columns over the related slew.
            set b1 [dict get $g index_1]; set b2 [expr {$mpw ? {} : [dict get $g index_2]}]
            dict set c ${dir}_constraint [axis_rows $i1 $i2 $map]
            if {$i1 ne $b1 || $i2 ne $b2} {
                # Refined: its own axes, and the grid table with the centres' worst miss
                # (in tolerances) for `fit`.
                dict set c ${dir}_index [list $i1 $i2]
                dict set c ${dir}_base [axis_rows $b1 $b2 $map]
                dict set c ${dir}_gain $gain
            }
        }
        lappend out $c
        incr i
    }
    return $out
}

# ---------------------------------------------------------------- refinement

# pkey PT -- the key of a slew pair {x1 x2} (s) in a table's point map.
proc ::impulse::constraint::pkey {pt} { return [join [lmap x $pt { format %.6g $x }] /] }

# centres I1 I2 -- the centre {x1 x2} of every grid cell (I2 {}: the 1-D pulse-width axis,
# {x1 0}), row by row.
proc ::impulse::constraint::centres {i1 i2} {
    set out {}
    foreach a [lrange $i1 0 end-1] a2 [lrange $i1 1 end] {
        set m1 [expr {($a + $a2) / 2.0}]
        if {![llength $i2]} { lappend out [list $m1 0]; continue }
        foreach b [lrange $i2 0 end-1] b2 [lrange $i2 1 end] { lappend out [list $m1 [expr {($b + $b2) / 2.0}]] }
    }
    return $out
}

# table_at I1 I2 MAP X1 X2 -- bilinear interpolation (as OpenSTA does; linear for I2 {}) of
# the table held in MAP (pkey -> value) on axes I1 x I2.
proc ::impulse::constraint::table_at {i1 i2 map x1 x2} {
    set rows [axis_rows $i1 $i2 $map]
    if {![llength $i2]} { return [::impulse::compare::interp $i1 {0 1} [lmap v $rows { list $v $v }] $x1 0] }
    return [::impulse::compare::interp $i1 $i2 $rows $x1 $x2]
}

# refine_axes I1 I2 MAP CENTRES CVALUES ?BOUND? -- the table's refined axes {I1' I2' missed}:
# every centre (of `centres`, searched values CVALUES) that bilinear interpolation of MAP
# misses by more than tol = max(BOUND, REFINE_REL x |value|) -- the direct checks' bar; BOUND
# is the table's absolute bound near zero, default RESOLUTION -- adds its coordinates to the axes;
# missed lists those centres as {x1 x2 table direct |table - direct|/tol}.
proc ::impulse::constraint::refine_axes {i1 i2 map cpts cvals {bound {}}} {
    variable RESOLUTION; variable REFINE_REL
    if {$bound eq ""} { set bound $RESOLUTION }
    set n1 $i1; set n2 $i2; set missed {}
    foreach pt $cpts v $cvals {
        lassign $pt x1 x2
        set t [table_at $i1 $i2 $map $x1 $x2]
        set tol [expr {max($bound, $REFINE_REL * abs($v))}]
        if {abs($t - $v) > $tol + 1e-15} {
            lappend missed [list $x1 $x2 $t $v [expr {abs($t - $v) / $tol}]]
            lappend n1 $x1
            if {[llength $i2]} { lappend n2 $x2 }
        }
    }
    set n1 [lsort -real -unique $n1]
    if {[llength $i2]} { set n2 [lsort -real -unique $n2] }
    return [list $n1 $n2 $missed]
}

# axis_points I1 I2 -- every point of the grid I1 x I2 ({x1 0} for I2 {}), row by row.
proc ::impulse::constraint::axis_points {i1 i2} {
    set out {}
    foreach a $i1 {
        if {![llength $i2]} { lappend out [list $a 0]; continue }
        foreach b $i2 { lappend out [list $a $b] }
    }
    return $out
}

# axis_rows I1 I2 MAP -- the table on I1 x I2 from MAP: rows over I1 of values over I2, or
# (I2 {}) one value per I1.
proc ::impulse::constraint::axis_rows {i1 i2 map} {
    if {![llength $i2]} { return [lmap a $i1 { dict get $map [pkey [list $a 0]] }] }
    return [lmap a $i1 { lmap b $i2 { dict get $map [pkey [list $a $b]] } }]
}

# fit CONS RENDER -- {text cons dropped}: RENDER (a command prefix, called with a constraints
# list) gives a cell file's text; while it is FILE_LIMIT bytes or more, the refined table
# whose centres missed least (smallest gain) goes back to its grid table. dropped names
# those tables ("pin<-related timing_type dir").
proc ::impulse::constraint::fit {cons render} {
    variable FILE_LIMIT
    set dropped {}
    while 1 {
        set text [{*}$render $cons]
        if {[string length $text] < $FILE_LIMIT} break
        set best {}; set bg Inf
        for {set i 0} {$i < [llength $cons]} {incr i} {
            foreach dir {rise fall} {
                set c [lindex $cons $i]
                if {[dict exists $c ${dir}_base] && [dict get $c ${dir}_gain] < $bg} { set best [list $i $dir]; set bg [dict get $c ${dir}_gain] }
            }
        }
        if {![llength $best]} break
        lassign $best i dir
        set c [lindex $cons $i]
        dict set c ${dir}_constraint [dict get $c ${dir}_base]
        set c [dict remove $c ${dir}_index ${dir}_base ${dir}_gain]
        lset cons $i $c
        lappend dropped "[dict get $c pin]<-[dict get $c related] [dict get $c timing_type] $dir"
    }
    return [list $text $cons $dropped]
}

# interp_seeds I1 I2 MAP POINTS -- search seeds (table_job SEEDS) for POINTS inside a table
# already searched on I1 x I2 (MAP): its interpolation there (table_at), with a first half
# width of max(W_NEAR, SEED_REL x |value|).
proc ::impulse::constraint::interp_seeds {i1 i2 map pts} {
    variable W_NEAR; variable SEED_REL
    return [lmap pt $pts {
        set t [table_at $i1 $i2 $map {*}$pt]
        list $t [expr {max($W_NEAR, $SEED_REL * abs($t))}]
    }]
}

# add_points MAP JOB VALUES -- MAP with the job's points (pkey) set to VALUES.
proc ::impulse::constraint::add_points {map job values} {
    foreach pt [dict get $job pointlist] v $values { dict set map [pkey $pt] $v }
    return $map
}

# measure CELLS CORNER ?-j N? ?-only PATTERNS? -- run every constraint table of CELLS (only
# those whose timing_type matches one of PATTERNS); with REFINE, then the centres of every
# table's grid cells, then the points its refined axes add, in rounds (one pool per step,
# one session per table in each). Returns cell -> constraints list (cells without a `constraints` key are left
# out); a refined table carries its own axes ({dir}_index {I1 I2}).
proc ::impulse::constraint::measure {cells corner args} {
    variable REFINE; variable REFINE_ROUNDS
    set only *
    if {[dict exists $args -only]} { set only [dict get $args -only]; set args [dict remove $args -only] }
    set all {}; set per {}
    foreach cell $cells {
        set desc [dict merge [::impulse::cell::get $cell] [list name $cell]]
        if {![dict exists $desc constraints]} continue
        set js [jobs $desc $corner $only]
        if {![llength $js]} continue
        dict set per $cell [list $desc $js]
        lappend all {*}$js
    }
    if {![llength $all]} { return {} }
    set results [::impulse::engine::run_jobs $all {*}$args]
    set lib [dict get [::impulse::kit::corner $corner] liberty]
    # Per table id: {desc ci dir i1 i2 map}.
    set tabs {}
    dict for {cell dj} $per {
        lassign $dj desc js
        foreach j $js {
            lassign [job_table $j] ci dir
            set mpw [expr {[side [dict get [lindex [dict get $desc constraints] $ci] timing_type]] eq "pulse"}]
            set g [grid [expr {$mpw ? "mpw" : "constraint"}] $lib]
            set i2 [expr {$mpw ? {} : [dict get $g index_2]}]
            set map [add_points {} $j [point_values $j [dict get $results [dict get $j id]]]]
            dict set tabs [dict get $j id] [list $desc $ci $dir [dict get $g index_1] $i2 $map 0.0]
        }
    }
    if {$REFINE} {
        # Each table's absolute bound near zero, as the checks use it (impulse::conreport::
        # sensitivity: RESOLUTION + the 5/10/20% pushout move at the smallest slew pair).
        set bounds {}; set byname {}
        set arcs [lmap a [::impulse::conreport::arcs [dict keys $per]] {
            set id [table_id [dict get $a cell] $corner [dict get $a ci] [dict get $a dir]]
            if {![dict exists $tabs $id]} continue
            dict set byname [dict get $a name] $id
            set a
        }]
        dict for {name sv} [::impulse::conreport::sensitivity $arcs $corner {*}$args] {
            dict set bounds [dict get $byname $name] [dict get $sv bound]
        }
        # Jobs are kept per table id (id -> job), so no id is parsed back.
        set cj {}
        dict for {id t} $tabs {
            lassign $t desc ci dir i1 i2 map
            set cp [centres $i1 $i2]
            dict set cj $id [table_job $desc $corner $ci $dir $cp .centre {} [interp_seeds $i1 $i2 $map $cp]]
        }
        set cres [::impulse::engine::run_jobs [dict values $cj] {*}$args]
        # Per table id: the centres {points values}.
        set cents {}
        dict for {id j} $cj {
            dict set cents $id [list [dict get $j pointlist] [point_values $j [dict get $cres [dict get $j id]]]]
        }
        # Rounds: a row or column added through one centre changes the interpolation at the
        # other centres on it (errors that cancelled across the two axes no longer do), so the
        # refined table is checked against every centre again until none misses.
        for {set round 1} {$round <= $REFINE_ROUNDS} {incr round} {
            set rj {}
            dict for {id t} $tabs {
                lassign $t desc ci dir i1 i2 map gain
                lassign [dict get $cents $id] cp cv
                lassign [refine_axes $i1 $i2 $map $cp $cv [dict get $bounds $id]] n1 n2 missed
                set o1 $i1; set o2 $i2
                if {$round == 1} { set map [add_points $map [dict create pointlist $cp] $cv] }
                foreach m $missed {
                    lassign $m x1 x2 tv dv r
                    if {$round == 1} { set gain [expr {max($gain, $r)}] }
                    puts stderr [format "constraints: refine %s (round %d) at %.1f/%.1f ps: table %.1f ps, centre %.1f ps" $id $round [expr {$x1 * 1e12}] [expr {$x2 * 1e12}] [expr {$tv * 1e12}] [expr {$dv * 1e12}]]
                }
                dict set tabs $id [list $desc $ci $dir $n1 $n2 $map $gain]
                set new [lmap pt [axis_points $n1 $n2] { if {[dict exists $map [pkey $pt]]} continue; set pt }]
                if {[llength $new]} { dict set rj $id [table_job $desc $corner $ci $dir $new [expr {$round == 1 ? ".refine" : ".refine$round"}] {} [interp_seeds $o1 $o2 $map $new]] }
            }
            if {![dict size $rj]} break
            set rres [::impulse::engine::run_jobs [dict values $rj] {*}$args]
            dict for {id j} $rj {
                lassign [dict get $tabs $id] desc ci dir n1 n2 map gain
                set map [add_points $map $j [point_values $j [dict get $rres [dict get $j id]]]]
                dict set tabs $id [list $desc $ci $dir $n1 $n2 $map $gain]
            }
        }
    }
    set out {}
    dict for {cell dj} $per {
        lassign $dj desc js
        dict set out $cell [assemble $desc $corner $tabs $only]
    }
    return $out
}

# table_id CELL CORNER CI DIR -- the id of a constraint table (and of its grid job).
proc ::impulse::constraint::table_id {cell corner ci dir} { return $cell.$corner.con$ci.$dir }

# job_table JOB -- {ci dir} of a table job's id (<cell>.<corner>.con<ci>.<dir>).
proc ::impulse::constraint::job_table {job} {
    if {![regexp {\.con(\d+)\.(rise|fall)$} [dict get $job id] - ci dir]} {
        ::impulse::util::fail 0704 "constraint: [dict get $job id] is not a table job id"
    }
    return [list $ci $dir]
}

# merge MEASURED CORNER ?-j N? -- MEASURED (cell -> measured dict, as impulse::char::characterise
# returns) with each cell's constraints added under `constraints` and the criterion under
# `comment`. The hook characterise uses before write_cell.
proc ::impulse::constraint::merge {measured corner args} {
    set cons [measure [dict keys $measured] $corner {*}$args]
    dict for {cell cl} $cons {
        dict set measured $cell constraints $cl
        dict set measured $cell comment [criterion]
    }
    return $measured
}

# update_files CELLS CORNER DIR ?-j N? ?-only PATTERNS? -- measure the constraints of CELLS
# and put them into the existing DIR/<cell>.lib files (written by write_cell): every
# constraint timing group (setup/hold/recovery/removal/min_pulse_width; with -only, those of
# a matching timing_type) is replaced by ours, the rest is kept as is. Returns the paths
# written. Lets the constraints be refreshed without re-running the arcs.
proc ::impulse::constraint::update_files {cells corner dir args} {
    set only *
    if {[dict exists $args -only]} { set only [dict get $args -only] }
    set lib [dict get [::impulse::kit::corner $corner] liberty]
    set cons [measure $cells $corner {*}$args]
    set paths {}
    dict for {cell cl} $cons {
        set path [file join $dir $cell.lib]
        set top [::impulse::liberty::parse [::impulse::util::read_file $path] $path]
        set cnodes [lmap n [lindex $top 0 3] { if {[lindex $n 0] ne "g" || [lindex $n 1] ne "cell"} continue; set n }]
        lassign [fit $cl [list ::impulse::constraint::file_text $cell $lib $cnodes $only]] text - dropped
        if {[llength $dropped]} { puts stderr "constraints: $cell: [llength $dropped] refined tables back on the grid for the 50 KB rule: [join $dropped {; }]" }
        ::impulse::util::write_atomic $path $text
        lappend paths $path
    }
    return $paths
}

# file_text CELL LIB CELLNODES ONLY CL -- the text of CELL's file as impulse::liberty::
# write_cell writes it: CELLNODES with their constraint timing groups (those matching ONLY)
# replaced by the constraints list CL, the criterion on top (indented as fit_text says).
proc ::impulse::constraint::file_text {cell lib cellnodes only cl} {
    set newcells {}
    foreach n $cellnodes {
        set ck {}
        foreach pn [lindex $n 3] {
            if {[lindex $pn 0] eq "g" && [lindex $pn 1] eq "pin"} {
                set p [::impulse::liberty::unq [lindex $pn 2 0]]
                set pk {}
                foreach x [lindex $pn 3] {
                    if {[lindex $x 0] eq "g" && [lindex $x 1] eq "timing" && [is_constraint_group $x $only]} continue
                    lappend pk $x
                }
                foreach c $cl {
                    if {[dict get $c pin] eq $p} { lappend pk [::impulse::liberty::constraint_node "liberty: $cell" $lib $c] }
                }
                set pn [list g pin [lindex $pn 2] $pk]
            }
            lappend ck $pn
        }
        lappend newcells [list g cell [lindex $n 2] $ck]
    }
    return [::impulse::liberty::fit_text "/* [criterion] */\n[::impulse::liberty::render_library $lib $newcells 1]"]
}

# is_constraint_group NODE ?ONLY? -- whether a timing group is a constraint (of a timing_type
# matching ONLY).
proc ::impulse::constraint::is_constraint_group {node {only *}} {
    set tt [::impulse::liberty::value [lindex $node 3] timing_type]
    return [expr {[regexp {^(setup|hold|recovery|removal)_|^min_pulse_width$} $tt] && [selected [dict create timing_type $tt] $only]}]
}

# search_model F LO HI ?RES? -- the closing of the bracket as the deck does it
# (templates/constraint_point.sp), in Tcl, for tests and as its specification: F is a command
# prefix returning, for skew s, 1 (pass) or 0 (fail), or {PASS MARGIN} with MARGIN <= 0 exactly
# when it passes ({} when unknown); pass above the answer. LO must fail and HI pass; else an
# error naming the bracket. Each next skew is the linear interpolation of the margins of the
# two ends, placed 0.4 RES past it towards the end that did not move last and kept 0.25 RES
# inside the bracket, once the bracket is within 16 RES; bisection while it is wider, while
# an end's margin is unknown, and (one step) after two steps that did not halve it. Returns {value runs}: the smallest passing s found
# (within RES of the boundary) and the number of calls of F.
proc ::impulse::constraint::search_model {f lo hi {res {}}} {
    variable RESOLUTION
    if {$res eq ""} { set res $RESOLUTION }
    lassign [probe $f $lo] pass mlo
    if {$pass} { ::impulse::util::fail 0705 "constraint search: no failing skew inside the bracket \[[num $lo], [num $hi]\]" }
    lassign [probe $f $hi] pass mhi
    if {!$pass} { ::impulse::util::fail 0705 "constraint search: no passing skew inside the bracket \[[num $lo], [num $hi]\]" }
    set n 2; set side 0; set stall 0
    while {$hi - $lo > $res} {
        set s [expr {($lo + $hi) / 2.0}]
        if {$mlo ne "" && $mhi ne "" && $mlo > $mhi && $stall < 2 && $hi - $lo <= 16 * $res} {
            set x [expr {$hi - $mhi * ($hi - $lo) / ($mhi - $mlo)}]
            set s [expr {$side < 0 ? $x + 0.4 * $res : $x - 0.4 * $res}]
            set s [expr {min(max($s, $lo + 0.25 * $res), $hi - 0.25 * $res)}]
        }
        if {$stall >= 2} { set stall 0 }
        set wold [expr {$hi - $lo}]
        lassign [probe $f $s] pass m
        incr n
        if {$pass} { set hi $s; set mhi $m; set side 1 } else { set lo $s; set mlo $m; set side -1 }
        set stall [expr {$hi - $lo > 0.5 * $wold ? $stall + 1 : 0}]
    }
    return [list $hi $n]
}

# probe F S -- {pass margin} of F at S (margin {} when F gives none).
proc ::impulse::constraint::probe {f s} {
    set r [{*}$f $s]
    return [list [lindex $r 0] [lindex $r 1]]
}

# unrefine_table NODE KIND LIB -- a constraint table node (rise_constraint/fall_constraint,
# as impulse::liberty::parse reads it) back on the KIND grid (constraint or mpw): {} when the
# table carries no axes of its own (or its axes do not hold the grid's), else {node gain err}:
# NODE the table on the grid's axes (the refined table's own values there, digits unchanged,
# the template's axes), GAIN what taking the refinement back costs in the direct checks'
# tolerances (the largest |bilinear interpolation of the grid table - the value measured| over
# the points the refinement added, divided by max(RESOLUTION, REFINE_REL x |value|), as `fit`
# ranks), ERR that largest difference (s). Used where a file passes FILE_LIMIT without the
# searches' results at hand (scripts/power_refresh.tcl).
proc ::impulse::constraint::unrefine_table {node kind lib} {
    variable RESOLUTION; variable REFINE_REL
    set kids [lindex $node 3]
    set idx {}; set vals {}
    foreach k $kids {
        if {[lindex $k 1] in {index_1 index_2}} { dict set idx [lindex $k 1] [::impulse::liberty::numbers [lindex $k 2 0]] }
        if {[lindex $k 1] eq "values"} { set vals [lmap r [lindex $k 2] { split [string map {\" "" " " ""} $r] , }] }
    }
    if {![dict exists $idx index_1]} { return {} }
    set ts [dict get [::impulse::liberty::header $lib] scale time]
    set g [grid $kind $lib]
    set i1 [dict get $idx index_1]
    set i2 [expr {[dict exists $idx index_2] ? [dict get $idx index_2] : {}}]
    set b1 [lmap x [dict get $g index_1] { expr {$x / $ts} }]
    set b2 [expr {[dict exists $g index_2] ? [lmap x [dict get $g index_2] { expr {$x / $ts} }] : {}}]
    set pick {apply {{axis grid} {
        lmap b $grid {
            set k -1
            for {set j 0} {$j < [llength $axis]} {incr j} { if {abs([lindex $axis $j] - $b) <= 1e-4 * abs($b)} { set k $j } }
            if {$k < 0} { return -level 2 {} }
            set k
        }
    }}}
    set k1 [{*}$pick $i1 $b1]
    set k2 [expr {[llength $b2] ? [{*}$pick $i2 $b2] : {}}]
    if {![llength $k1] || ([llength $b2] && ![llength $k2])} { return {} }
    if {[llength $b2]} {
        set brows [lmap a $k1 { set r [lindex $vals $a]; lmap b $k2 { lindex $r $b } }]
    } else {
        set flat [lindex $vals 0]
        set brows [list [lmap a $k1 { lindex $flat $a }]]
    }
    # The cost: the grid table against every value the refinement added.
    set gain 0.0; set err 0.0
    set res [expr {$RESOLUTION / $ts}]
    for {set a 0} {$a < [llength $i1]} {incr a} {
        set cols {0}
        if {[llength $b2]} { set cols {}; for {set b 0} {$b < [llength $i2]} {incr b} { lappend cols $b } }
        foreach b $cols {
            if {$a in $k1 && (![llength $b2] || $b in $k2)} continue
            if {[llength $b2]} {
                set v [lindex $vals $a $b]
                set t [::impulse::compare::interp $b1 $b2 $brows [lindex $i1 $a] [lindex $i2 $b]]
            } else {
                set v [lindex $vals 0 $a]
                set t [::impulse::compare::interp $b1 {0 1} [lmap x [lindex $brows 0] { list $x $x }] [lindex $i1 $a] 0]
            }
            set d [expr {abs($t - $v)}]
            set err [expr {max($err, $d * $ts)}]
            set gain [expr {max($gain, $d / max($res, $REFINE_REL * abs($v)))}]
        }
    }
    set nv [::impulse::liberty::cattr values [lmap r $brows { ::impulse::liberty::q [join $r {, }] }]]
    return [list [list g [lindex $node 1] [lindex $node 2] [list $nv]] $gain $err]
}

# fit_node CELL LIB RENDER -- `fit` on a parsed cell node (impulse::liberty::parse; LIB the
# corner's Liberty name): while {*}RENDER CELL gives FILE_LIMIT bytes or more, the refined
# constraint table that costs least to take back (unrefine_table's gain) goes back on its grid.
# Returns {cell taken}: taken lists {what gain err} for each table taken back, in order.
proc ::impulse::constraint::fit_node {cell lib render} {
    variable FILE_LIMIT
    # Candidates: {gain err pin-index timing-index table-index node what}.
    set cands {}
    set pins [lindex $cell 3]
    for {set p 0} {$p < [llength $pins]} {incr p} {
        set pn [lindex $pins $p]
        if {[lindex $pn 0] ne "g" || [lindex $pn 1] ne "pin"} continue
        set ts [lindex $pn 3]
        for {set t 0} {$t < [llength $ts]} {incr t} {
            set tn [lindex $ts $t]
            if {[lindex $tn 0] ne "g" || [lindex $tn 1] ne "timing" || ![is_constraint_group $tn]} continue
            set tt [::impulse::liberty::value [lindex $tn 3] timing_type]
            set kind [expr {$tt eq "min_pulse_width" ? "mpw" : "constraint"}]
            set kids [lindex $tn 3]
            for {set k 0} {$k < [llength $kids]} {incr k} {
                set tb [lindex $kids $k]
                if {[lindex $tb 0] ne "g" || [lindex $tb 1] ni {rise_constraint fall_constraint}} continue
                set u [unrefine_table $tb $kind $lib]
                if {![llength $u]} continue
                lassign $u node gain err
                set what "[::impulse::liberty::unq [lindex $pn 2 0]]<-[::impulse::liberty::value $kids related_pin] $tt [lindex $tb 1]"
                lappend cands [list $gain $err $p $t $k $node $what]
            }
        }
    }
    set taken {}
    foreach c [lsort -real -index 0 $cands] {
        if {[string length [{*}$render $cell]] < $FILE_LIMIT} break
        lassign $c gain err p t k node what
        lset cell 3 $p 3 $t 3 $k $node
        lappend taken [list $what $gain $err]
    }
    return [list $cell $taken]
}
