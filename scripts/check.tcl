# make check: the accuracy harness (issue 7), the body of `impulse check` (bin/impulse, which
# checks the arguments and calls main; not run on its own).
# For the cells (default: every liberty/CORNER/*.lib), compares our tables with the kit's
# shipped ones on the shared grid, runs N seeded off-grid points per arc and direction
# directly in ngspice and compares them with bilinear interpolation of our tables, measures
# the 20-80% pin-capacitance alternative on inv_1 and dfrbp_1 (when in the set), writes
# build/check/CORNER/errors.csv, the histograms (scripts/histograms.py) and the report
# (default reports/accuracy.md at tt, reports/accuracy-CORNER.md at another corner; its
# hand-written notes section is kept), and exits 1 when a
# bar is missed.

proc pct {x} { expr {$x eq "" ? "-" : [format %.2f%% [expr {100.0 * $x}]]} }
proc si {x family} {
    switch -- $family {
        delay - transition - constraint { return [format "%.4g ps" [expr {$x * 1e12}]] }
        capacitance { return [format "%.4g fF" [expr {$x * 1e15}]] }
        power { return [format "%.4g fJ" [expr {$x * 1e15}]] }
        leakage { return [format "%.4g pW" [expr {$x * 1e12}]] }
    }
    return $x
}
proc point {r} {
    if {[dict get $r x1] eq ""} { return "-" }
    set s [format "%.4g ps" [expr {[dict get $r x1] * 1e12}]]
    if {[dict get $r x2] ne ""} { append s [format ", %.4g fF" [expr {[dict get $r x2] * 1e15}]] }
    return $s
}
proc errtext {r} {
    if {[dict get $r mode] eq "rel"} { return [format %+.2f%% [expr {100 * [dict get $r err]}]] }
    return "[si [dict get $r err] [dict get $r family]] (abs)"
}

# main CORNER J SEED N REPORT CELLS -- the harness; J is {} or {-j N}; REPORT empty: tt's report
# keeps its name (reports/accuracy.md), another corner's goes beside it
# (reports/accuracy-CORNER.md). Returns the exit status: 1 when a bar is missed, else 0.
proc main {corner j seed n report cells} {
    if {$report eq ""} { set report [file join $::root reports [expr {$corner eq "tt" ? "accuracy.md" : "accuracy-$corner.md"}]] }
    set libdir [file join $::root liberty $corner]
    if {![llength $cells]} {
        set cells [lsort [lmap f [glob -nocomplain -directory $libdir *.lib] { file rootname [file tail $f] }]]
    }
    if {![llength $cells]} { impulse::util::fail 0030 "check: no liberty/$corner/*.lib to check" }
    # Before any session: the report's folder takes a file.
    impulse::util::check_writable [file dirname [file normalize $report]]
    set t0 [clock milliseconds]

    # 1. Against the kit.
    set recs {}
    set matches {}
    foreach cell $cells {
        lassign [impulse::compare::kit_records $corner $cell] r m
        lappend recs {*}$r
        dict set matches $cell $m
    }
    # 2. Direct off-grid runs (and the pin-capacitance alternative), one pool.
    set jobs {}
    set per {}
    foreach cell $cells {
        set desc [dict merge [impulse::cell::get $cell] [list name $cell]]
        set js [impulse::compare::direct_jobs $desc $corner $seed $n]
        dict set per $cell $js
        lappend jobs {*}$js
    }
    set capjobs {}
    foreach cell {sg13g2_inv_1 sg13g2_dfrbp_1} {
        if {$cell ni $cells} continue
        set desc [dict merge [impulse::cell::get $cell] [list name $cell]]
        foreach pin [dict keys [dict get $desc inputs]] {
            set cj [impulse::compare::cap_window_job $desc $corner $pin]
            dict set cj cell $cell
            lappend capjobs $cj
        }
    }
    set results [impulse::engine::run_jobs [concat $jobs $capjobs] {*}$j]
    foreach cell $cells {
        lappend recs {*}[impulse::compare::direct_records $corner $cell [dict get $per $cell] $results]
    }
    set capalt {}
    foreach cj $capjobs {
        dict set capalt [dict get $cj cell] [dict get $cj pin] [impulse::compare::cap_window_values $cj [dict get $results [dict get $cj id]]]
    }

    # 3. CSV, histograms, report.
    set bdir [file join $::root build check $corner]
    file mkdir $bdir
    set csv "source,corner,cell,arc,table,family,x1,x2,ours,ref,mode,err\n"
    foreach r $recs {
        set row {}
        foreach k {source corner cell arc table family x1 x2 ours ref mode err} { lappend row [dict get $r $k] }
        append csv [join $row ,]\n
    }
    set csvpath [impulse::util::write_atomic [file join $bdir errors.csv] $csv]
    set rdir [file dirname [file normalize $report]]
    file mkdir $rdir
    set py [expr {[file executable /usr/bin/python3] ? "/usr/bin/python3" : "python3"}]
    if {[catch {exec $py [file join $::root scripts histograms.py] $csvpath $rdir $corner \
            $impulse::compare::KIT_BAR $impulse::compare::DIRECT_BAR 2>@1} out]} {
        impulse::util::fail 0031 "scripts/histograms.py failed: [string map {\n { | }} $out]"
    }
    set pngs [split [string trim $out] \n]
    set misses [impulse::compare::bars $recs]
    # Constraint tables (issue 5, lib/impulse/conreport.tcl): criterion, per-arc near-zero
    # bounds, direct searches at two off-grid slew pairs per arc with the measured cause of
    # each miss, and the per-arc comparison with the kit's tables.
    set concells [lmap c $cells { if {$c ni [impulse::cell::sequential]} continue; set c }]
    set conmd {}
    if {[llength $concells]} {
        lassign [impulse::conreport::section $corner $libdir {*}$j -cells $concells -level 3] conmd consum
        if {[dict get $consum misses]} {
            lappend misses "constraints: [dict get $consum misses] of [dict get $consum points] direct points outside 5% and outside their arc's near-zero bound (measured causes in the constraint section)"
        }
    }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set text [render $corner $cells $seed $n $recs $matches $capalt $misses $pngs $report $conmd]
    impulse::util::write_atomic $report $text
    puts stderr [format "check: %d cells at %s, %d kit points, %d direct points, %d jobs in %.1f s; wrote %s" \
        [llength $cells] $corner [llength [lsearch -all -index 1 $recs kit]] \
        [llength [lsearch -all -index 1 $recs direct]] [llength [concat $jobs $capjobs]] $secs $report]
    if {[llength $misses]} {
        puts stderr "check: [llength $misses] bar(s) missed:"
        foreach m $misses { puts stderr "  $m" }
        return 1
    }
    puts stderr "check: every bar met"
    return 0
}

# summary RECS SOURCE -- markdown rows per family: n, median, p90, worst of |relative error|,
# and the near-zero (absolute) points.
proc summary {recs source} {
    set fams {delay transition constraint capacitance power leakage}
    set out "| kind | n | median | 90th pct | worst | near-zero n | near-zero worst |\n|---|---|---|---|---|---|---|\n"
    foreach f $fams {
        set rel {}; set abs {}
        foreach r $recs {
            if {[dict get $r source] ne $source || [dict get $r family] ne $f} continue
            if {[dict get $r mode] eq "rel"} { lappend rel [dict get $r err] } else { lappend abs [dict get $r err] }
        }
        if {![llength $rel] && ![llength $abs]} continue
        lassign [impulse::compare::stats $rel] nr med p90 worst
        lassign [impulse::compare::stats $abs] na - - aw
        append out "| $f | $nr | [pct $med] | [pct $p90] | [pct $worst] | $na | [expr {$na ? [si $aw $f] : "-"}] |\n"
    }
    return $out
}

proc render {corner cells seed n recs matches capalt misses pngs report {conmd {}}} {
    set near $impulse::compare::NEAR
    set kb [expr {100 * $impulse::compare::KIT_BAR}]; set db [expr {100 * $impulse::compare::DIRECT_BAR}]
    set fl [expr {100 * $impulse::compare::FLAG}]
    set notes "<!-- notes:begin -->\n<!-- notes:end -->"
    if {[file exists $report] && [regexp {<!-- notes:begin -->.*<!-- notes:end -->} [impulse::util::read_file $report] m]} { set notes $m }
    set t "# Accuracy: our Liberty against the kit and against direct runs\n\n"
    append t "Written by `make check` (scripts/check.tcl, lib/impulse/compare.tcl); every number below comes from that run.\n"
    append t "Only the notes section (between the `notes` markers) is written by hand; `make check` keeps it.\n\n"
    append t "Cells ([llength $cells]): [join $cells {, }].\n\n"
    append t "## Method\n\n"
    append t "- **vs kit**: every table of liberty/$corner/<cell>.lib is paired with the kit's shipped table of the same cell, pin, related pin,\n"
    append t "  timing_type, when and kind (the kit's cell groups are sliced out of its Liberty by text, then parsed); a table left over is paired\n"
    append t "  by pin, related pin and kind alone when exactly one kit table is left there (noted below). Points are compared where both\n"
    append t "  grids hold the same index values (a cell whose kit grid differs shares fewer points: see the notes).\n"
    append t "- **vs direct**: per arc and direction, $n points {slew, load} drawn with Park-Miller from seed $seed and the arc's name\n"
    append t "  (an interval picked uniformly per axis, then a position in its middle 80%), run directly in ngspice with the same method\n"
    append t "  (impulse::char::arc_job, one session per arc and direction), against OpenSTA-style bilinear interpolation of our tables.\n"
    append t "- **error**: relative, (ours - reference) / |reference|, signed in the histograms, |error| in the tables. Near zero the error is\n"
    append t "  absolute instead: |reference| under [si [dict get $near delay] delay] for times (the fastest grid point runs with a 1.55 ps\n"
    append t "  maximum step, so a value under about 3 steps is set by step resolution; setup/hold cross zero), [si [dict get $near capacitance] capacitance]\n"
    append t "  for capacitance (1% of the smallest load), [si [dict get $near power] power] for internal energy (7% of the smallest load's CV^2),\n"
    append t "  [si [dict get $near leakage] leakage] for leakage.\n"
    append t "- **bars** (issue 7, never widened): vs kit, the median |error| of each delay and transition table of each arc <= ${kb}%,\n"
    append t "  a median over ${fl}% flagged with its measured cause in the notes; vs direct, every delay and transition point <= ${db}%\n"
    append t "  (a near-zero point within ${db}% of the threshold, [si [expr {$impulse::compare::DIRECT_BAR * [dict get $near delay]}] delay]).\n"
    append t "- **pin capacitance** (ours): integrated input charge of the pin's source from the start of its ramp to 1 ns after its end,\n"
    append t "  / VDD, per direction, the ramp at the grid's second slew ([si [lindex [lindex [impulse::kit::template_index $corner TIMING_DELAY_7x7ds1] 0] 1] delay]), the other inputs quiet as each\n"
    append t "  cell description says; `capacitance` is the larger of rise and fall.\n\n"
    append t "## Corner $corner\n\n"
    append t "### Bars\n\n"
    if {[llength $misses]} {
        append t "**[llength $misses] bar(s) missed** (`make check` exits 1):\n\n"
        foreach m $misses { append t "- $m\n" }
        append t "\n"
    } else { append t "Every bar met.\n\n" }
    append t "### vs kit (shared grid points)\n\n[summary $recs kit]\n"
    append t "### vs direct off-grid runs\n\n[summary $recs direct]\n"
    append t "Histograms (signed error, the bars as vertical lines):\n\n"
    foreach p $pngs { append t "- !\[[file rootname [file tail $p]]\]([file tail $p])\n" }
    append t "\n### Per-arc medians vs kit (delay and transition)\n\n"
    append t "| arc | table | n | median \\|error\\| | signed median | |\n|---|---|---|---|---|---|\n"
    foreach m [impulse::compare::arc_medians $recs] {
        lassign $m arc table cnt med sgn
        set flag [expr {$med > $impulse::compare::KIT_BAR ? "**over the bar**" : ($med > $impulse::compare::FLAG ? "over ${fl}%: see notes" : "")}]
        append t "| $arc | $table | $cnt | [pct $med] | [format %+.2f%% [expr {100 * $sgn}]] | $flag |\n"
    }
    append t "\n### Pin capacitance vs kit\n\n| cell pin | kit capacitance | ours rise / fall | error of capacitance | rise | fall |\n|---|---|---|---|---|---|\n"
    set cap {}
    foreach r $recs {
        if {[dict get $r source] eq "kit" && [dict get $r family] eq "capacitance"} { dict set cap [dict get $r arc] [dict get $r table] $r }
    }
    dict for {pin d} $cap {
        set row "| $pin | [si [dict get $d capacitance ref] capacitance] | "
        append row "[si [dict get $d rise_capacitance ours] capacitance] / [si [dict get $d fall_capacitance ours] capacitance] | "
        append row "[errtext [dict get $d capacitance]] | [errtext [dict get $d rise_capacitance]] | [errtext [dict get $d fall_capacitance]] |\n"
        append t $row
    }
    if {[dict size $capalt]} {
        append t "\nAlternative measured beside ours: charge integrated only while the input crosses 20% to 80% of VDD, / (0.6 VDD)\n"
        append t "(same stimulus and quiet state):\n\n| cell pin | kit | ours (ramp + 1 ns) rise / fall | 20-80% rise / fall | error of max, ours | error of max, 20-80% |\n|---|---|---|---|---|---|\n"
        dict for {cell pins} $capalt {
            dict for {pin v} $pins {
                lassign $v ar af
                set d [dict get $cap "$cell $pin"]
                set kv [dict get $d capacitance ref]
                set alt [expr {max($ar, $af)}]
                append t "| $cell $pin | [si $kv capacitance] | [si [dict get $d rise_capacitance ours] capacitance] / [si [dict get $d fall_capacitance ours] capacitance] | "
                append t "[si $ar capacitance] / [si $af capacitance] | [errtext [dict get $d capacitance]] | [format %+.2f%% [expr {100 * ($alt - $kv) / $kv}]] |\n"
            }
        }
    }
    # Direct: worst per arc and table, then the worst ten points.
    append t "\n### vs direct: worst per arc\n\n| arc | table | worst error | at (slew, load) | interpolated | direct |\n|---|---|---|---|---|---|\n"
    set worst {}
    set drecs {}
    foreach r $recs {
        if {[dict get $r source] ne "direct"} continue
        lappend drecs $r
        set k [list [dict get $r arc] [dict get $r table]]
        if {![dict exists $worst $k] || abs([dict get $r err]) > abs([dict get $worst $k err])} { dict set worst $k $r }
    }
    foreach k [lsort [dict keys $worst]] {
        set r [dict get $worst $k]
        append t "| [lindex $k 0] | [lindex $k 1] | [errtext $r] | [point $r] | [si [dict get $r ours] [dict get $r family]] | [si [dict get $r ref] [dict get $r family]] |\n"
    }
    # Where the direct errors sit on the load axis: the measured cause of the misses.
    lassign [impulse::char::delay_grid $corner] - loads
    append t "\nvs direct by load interval of the grid (delay and transition points):\n\n| load interval | points | worst \\|error\\| | points over ${db}% |\n|---|---|---|---|\n"
    for {set k 0} {$k < [llength $loads] - 1} {incr k} {
        set lo [lindex $loads $k]; set hi [lindex $loads [expr {$k + 1}]]
        set cnt 0; set w 0.0; set over 0
        foreach r $drecs {
            if {[dict get $r mode] ne "rel" || [dict get $r x2] < $lo || [dict get $r x2] > $hi} continue
            incr cnt
            set e [expr {abs([dict get $r err])}]
            set w [expr {max($w, $e)}]
            if {$e > $impulse::compare::DIRECT_BAR} { incr over }
        }
        append t [format "| %.4g - %.4g fF | %d | %s | %d |\n" [expr {$lo * 1e15}] [expr {$hi * 1e15}] $cnt [pct $w] $over]
    }
    append t "\nThe worst ten points:\n\n| arc | table | error | at (slew, load) | interpolated | direct |\n|---|---|---|---|---|---|\n"
    foreach r [lrange [lsort -decreasing -command {apply {{a b} {
            set x [expr {abs([dict get $a err])}]; set y [expr {abs([dict get $b err])}]
            expr {$x < $y ? -1 : ($x > $y ? 1 : 0)} }}} [lmap r $drecs { if {[dict get $r mode] eq "rel"} { set r } else continue }]] 0 9] {
        append t "| [dict get $r arc] | [dict get $r table] | [errtext $r] | [point $r] | [si [dict get $r ours] [dict get $r family]] | [si [dict get $r ref] [dict get $r family]] |\n"
    }
    if {$conmd ne ""} { append t "\n$conmd" }
    # Matching.
    append t "\n### Matching\n\n"
    set any 0
    dict for {cell m} $matches {
        foreach p [dict get $m pairs] {
            lassign $p o k note
            if {$note eq ""} continue
            append t "- paired with a difference: [impulse::compare::arcname $o] [dict get $o table]: $note\n"; set any 1
        }
        foreach e [dict get $m ours_unmatched] {
            append t "- **ours not matched**: [impulse::compare::arcname $e] [dict get $e table] ([dict get $e why])\n"; set any 1
        }
        set other {}
        foreach e [dict get $m kit_unmatched] {
            if {[dict get $e family] in {delay transition capacitance}} {
                append t "- kit table with no table of ours: [impulse::compare::arcname $e] [dict get $e table] ([dict get $e timing_sense])\n"; set any 1
            } else { dict incr other [dict get $e family] }
        }
        if {[dict size $other]} {
            append t "- $cell: kit tables we do not write yet: [join [lmap {f c} $other { string cat "$c $f" }] {, }]\n"; set any 1
        }
    }
    if {!$any} { append t "Every table matched exactly.\n" }
    append t "\n### Whole timed paths\n\nRing period and divider clock-to-Q against OpenSTA on our library (bar 10%) are the ring bench's (issue 8); not measured here.\n"
    append t "\n## Notes\n\n$notes\n"
    return $t
}
