# bench/paths.tcl -- the path bench (issue 22): gcd synthesized onto our merged library
# (impulse::bench::yosys_design, as bench/gcd.tcl), OpenSTA's N worst setup paths and M worst
# hold paths (one per endpoint, scripts/paths_sta.tcl, the clock ramp of the transistor-level
# run given to STA as set_clock_transition), each simulated in ngspice with every fanout pin
# of every path net a real kit cell (impulse::paths), in two fanout cases: `switch` (their
# other inputs sensitising) and `held` (holding their outputs). Prints the figures and writes
# reports/paths.md.
#   tclsh bench/paths.tcl ?-corner tt? ?-lib LIB? ?-n 5? ?-hold 3? ?-j 2? ?-report FILE?
# Bars: setup paths end to end within 2% (STA vs the `switch` case), every stage within 10%;
# hold: STA's arrival not above the fastest simulated case.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

set BAR_PATH 0.02
set BAR_STAGE 0.10

proc run_sta {lib net top sdc n nhold} {
    set ::env(IMPULSE_LIB) $lib; set ::env(IMPULSE_NETLIST) $net; set ::env(IMPULSE_TOP) $top; set ::env(IMPULSE_SDC) $sdc
    set ::env(IMPULSE_CLOCK_SLEW) [expr {$::impulse::paths::CLOCK_SLEW * 1e9}]
    set ::env(IMPULSE_NPATHS) $n; set ::env(IMPULSE_NHOLD) $nhold
    set rc [catch {exec sta -no_init -no_splash -exit [file join $::root scripts paths_sta.tcl] 2>@1} out]
    set warn [lsearch -all -inline -regexp [split $out \n] {Warning|Error}]
    if {$rc || ![regexp {impulse-paths: done} $out] || [llength $warn]} { impulse::util::fail 1421 "sta on $net with $lib: [string range [join [concat $warn [list $out]] \n] 0 300]" }
    return $out
}

proc pct {a b} { expr {100.0 * ($a - $b) / $b} }

proc main {argv} {
    set corner tt; set lib {}; set n 5; set nhold 3; set jobs {-j 2}
    set report [file join $::root reports paths.md]
    foreach {k v} $argv {
        switch -- $k {
            -corner { set corner $v } -lib { set lib $v } -n { set n $v } -hold { set nhold $v }
            -j { set jobs [list -j $v] } -report { set report $v }
            default { impulse::util::fail 0002 "paths: unknown option $k" }
        }
    }
    if {![info exists ::env(FLOW_HOME)]} { impulse::util::fail 1404 "paths: FLOW_HOME is not set (the OpenROAD flow's folder)" }
    set rtl [file join $::env(FLOW_HOME) designs src gcd gcd.v]
    set sdc [file join $::env(FLOW_HOME) designs ihp-sg13g2 gcd constraint.sdc]
    if {$lib eq ""} { set lib [file join $::root build $corner impulse_$corner.lib] }
    if {![file exists $lib]} { impulse::util::fail 0011 "$lib: not found (make merge CORNER=$corner)" }
    set dir [impulse::util::workdir [list paths $corner]]
    set y [impulse::bench::yosys_design $lib $rtl gcd $dir ours]
    set text [run_sta $lib [dict get $y netlist] gcd $sdc $n $nhold]
    set rep [impulse::paths::parse_report $text]
    set nl [impulse::bench::parse_netlist [dict get $y netlist]]
    set net [impulse::paths::netinfo $nl [impulse::bench::lib_pin_caps $lib]]
    # Every path: its vector pre-run, then both fanout cases.
    set all {}
    set i 0
    foreach kind {setup hold} {
        foreach p [dict get $rep $kind] {
            lassign [impulse::paths::stages $p] st end
            set tag "gcd.$corner.$kind$i"
            lappend all [dict create kind $kind tag $tag path $p stages $st end $end vjob [impulse::paths::vector_job $tag $st $corner]]
            incr i
        }
    }
    set vres [impulse::engine::run_jobs [lmap a $all {dict get $a vjob}] {*}$jobs]
    set pjobs {}
    set all [lmap a $all {
        set chosen [impulse::paths::pick [dict get $a vjob] [dict get $vres [dict get $a vjob id]] [expr {[dict get $a kind] eq "setup" ? "max" : "min"}]]
        foreach fc {switch held} {
            set j [impulse::paths::path_job [dict get $a tag] [dict get $a stages] [dict get $a end] $chosen $net $fc $corner]
            dict set a job_$fc $j
            lappend pjobs $j
        }
        set a
    }]
    set pres [impulse::engine::run_jobs $pjobs {*}$jobs]
    # The waveform check of every setup path: each stage alone on a ramp of its input's
    # transition in the path run (impulse::paths::ramp_job).
    set rjobs {}
    set all [lmap a $all {
        if {[dict get $a kind] eq "setup"} {
            set chosen [impulse::paths::pick [dict get $a vjob] [dict get $vres [dict get $a vjob id]] max]
            set tw [impulse::paths::slews [dict get $a job_switch] [dict get $pres [dict get $a job_switch id]]]
            dict set a job_ramp [impulse::paths::ramp_job [dict get $a tag] [dict get $a stages] $chosen $net $tw $corner]
            lappend rjobs [dict get $a job_ramp]
        }
        set a
    }]
    set rres [impulse::engine::run_jobs $rjobs {*}$jobs]
    set tables [impulse::paths::lib_tables $lib]
    # Figures.
    set md "# Path bench: gcd's worst paths, OpenSTA on our library against ngspice\n\n"
    append md "    tclsh bench/paths.tcl -corner $corner -n $n -hold $nhold    (after make merge CORNER=$corner)\n\n"
    append md "Library: `[file tail $lib]`. gcd (\$FLOW_HOME/designs/src/gcd/gcd.v, its ihp-sg13g2 constraint.sdc) synthesized onto it\n"
    append md "(scripts/gcd_yosys.tcl), timed in OpenSTA with no wire load and a [format %.1f [expr {$::impulse::paths::CLOCK_SLEW * 1e12}]] ps clock transition\n"
    append md "(the simulated clock ramp; scripts/paths_sta.tcl). Each path runs in ngspice with the kit's cell netlists: the\n"
    append md "launching flop's Q<-CLK stimulus, each stage at the sensitising vector that is slowest (setup) or\n"
    append md "fastest (hold) alone at STA's transition and load, and every other pin on every path net a copy\n"
    append md "of its cell: `switch` with its other inputs sensitising (its output switches too), `held`\n"
    append md "with them holding its output (lib/impulse/paths.tcl). Arrival: the path net's 50% point after the\n"
    append md "clock's. Times in ps.\n\n"
    set summary {}
    set fails {}
    foreach a $all {
        set st [dict get $a stages]
        set aw [impulse::paths::arrivals [dict get $a job_switch] [dict get $pres [dict get $a job_switch id]]]
        set ah [impulse::paths::arrivals [dict get $a job_held] [dict get $pres [dict get $a job_held id]]]
        set sta_end [expr {[dict get $a end time] * 1e3}]
        set sw_end [expr {[lindex $aw end] * 1e3}]; set he_end [expr {[lindex $ah end] * 1e3}]
        set p [dict get $a path]
        append md "## [dict get $a kind]: [dict get $p start] -> [dict get $p end] ([llength $st] stages, [dict get $a job_switch copies] fanout copies)\n\n"
        set tw [impulse::paths::slews [dict get $a job_switch] [dict get $pres [dict get $a job_switch id]]]
        set ramp [expr {[dict exists $a job_ramp] ? [dict get $rres [dict get $a job_ramp id]] : {}}]
        append md "| # | stage | STA delay | switch | held | STA vs switch | STA slew | switch slew | ramp | table | table vs ramp | STA arrival | switch | held |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
        set worst_stage 0.0
        set tvr {}; set wvr {}
        for {set k 0} {$k < [llength $st]} {incr k} {
            set s [lindex $st $k]
            set ds [expr {([dict get $s t_out] - [dict get $s t_in]) * 1e3}]
            set prevw [expr {$k ? [lindex $aw [expr {$k - 1}]] * 1e3 : 0.0}]
            set prevh [expr {$k ? [lindex $ah [expr {$k - 1}]] * 1e3 : 0.0}]
            set dw [expr {[lindex $aw $k] * 1e3 - $prevw}]; set dh [expr {[lindex $ah $k] * 1e3 - $prevh}]
            set e [pct $ds $dw]
            if {[dict get $a kind] eq "setup"} { set worst_stage [expr {max($worst_stage, abs($e))}] }
            set rc {| | |}
            if {$k > 0 && [dict exists $ramp r$k]} {
                set dr [expr {[dict get $ramp r$k] * 1e12}]
                set dt [expr {[impulse::paths::table_delay $tables $s [lindex $tw [expr {$k - 1}]] [dict get $s load]] * 1e3}]
                set rc [format "| %.1f | %.1f | %+.1f%% |" $dr $dt [pct $dt $dr]]
                lappend tvr [pct $dt $dr]; lappend wvr [pct $dw $dr]
            }
            append md [format "| %d | %s %s %s->%s (%s%s) | %.1f | %.1f | %.1f | %+.1f%% | %.1f | %.1f %s %.1f | %.1f | %.1f |\n" $k [dict get $s inst] \
                [string map {sg13g2_ {}} [dict get $s cell]] [dict get $s in] [dict get $s out] [dict get $s ein] [dict get $s eout] \
                $ds $dw $dh $e [expr {[dict get $s slew_out] * 1e3}] [expr {[lindex $tw $k] * 1e3}] $rc \
                [expr {[dict get $s t_out] * 1e3}] [expr {[lindex $aw $k] * 1e3}] [expr {[lindex $ah $k] * 1e3}]]
        }
        append md "\n"
        if {[dict get $a kind] eq "setup"} {
            set e [pct $sta_end $sw_end]
            set okp [expr {abs($e) <= 100 * $::BAR_PATH}]; set oks [expr {$worst_stage <= 100 * $::BAR_STAGE}]
            set ok [expr {$okp && $oks}]
            append md [format "End to end: STA %.1f ps, ngspice %.1f (switch) / %.1f (held): %+.2f%% / %+.2f%%; worst stage %.1f%%. Bars: 2%% end to end %s, 10%% per stage %s.\n\n" \
                $sta_end $sw_end $he_end $e [pct $sta_end $he_end] $worst_stage [expr {$okp ? "met" : "**not met**"}] [expr {$oks ? "met" : "**not met**"}]]
            set big {apply {{l} { tcl::mathfunc::max {*}[lmap x $l {expr {abs($x)}}] }}}
            append md [format "Waveform check: each stage alone on a ramp of its input's 20-80%% time in the path run, with its real loads (`ramp`): our table at that transition and STA's load against it is within %.1f%% (worst stage); the path run itself differs from the ramp run by up to %.1f%% (the shape of a gate's edge, which the tables' ramp inputs do not have).\n\n" \
                [{*}$big $tvr] [{*}$big $wvr]]
            lappend summary [list setup "[dict get $p start] -> [dict get $p end]" $sta_end $sw_end $he_end $e $worst_stage \
                "end to end [expr {$okp ? "met" : "**not met**"}], stages [expr {$oks ? "met" : "**not met**"}]" [{*}$big $tvr] [{*}$big $wvr]]
        } else {
            set fast [expr {min($sw_end, $he_end)}]
            set ok [expr {$sta_end <= $fast}]
            append md [format "End to end: STA %.1f ps, ngspice %.1f (switch) / %.1f (held); fastest %.1f: STA %+.2f%%. Bar (STA not above the fastest): %s.\n\n" \
                $sta_end $sw_end $he_end $fast [pct $sta_end $fast] [expr {$ok ? "met" : "**not met**"}]]
            lappend summary [list hold "[dict get $p start] -> [dict get $p end]" $sta_end $sw_end $he_end [pct $sta_end $fast] {} [expr {$ok ? "met" : "**not met**"}] {} {}]
        }
        if {!$ok} { lappend fails "[dict get $a kind] [dict get $p start] -> [dict get $p end]" }
    }
    set head "## Summary\n\n| kind | path | STA (ps) | switch | held | error | worst stage | bar | table vs ramp (worst stage) | path vs ramp (worst stage) |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $summary {
        lassign $r k pth a b c e w ok tv wv
        append head [format "| %s | %s | %.1f | %.1f | %.1f | %+.2f%% | %s | %s | %s | %s |\n" $k $pth $a $b $c $e [expr {$w eq "" ? "" : [format %.1f%% $w]}] $ok \
            [expr {$tv eq "" ? "" : [format %.1f%% $tv]}] [expr {$wv eq "" ? "" : [format %.1f%% $wv]}]]
    }
    append head "\nSetup error: STA against the `switch` case; hold error: STA against the faster case. Table vs ramp: our\n"
    append head "delay table at the stage's input transition in the path run and STA's load, against the stage run alone\n"
    append head "on a ramp of that transition with its real loads (tables and pin capacitance together); path vs ramp:\n"
    append head "the path run against that ramp run (the input edge's shape).\n\n"
    set i [string first "## " $md]
    set md "[string range $md 0 [expr {$i - 1}]]$head[string range $md $i end]"
    impulse::util::write_atomic $report $md
    puts $md
    if {[llength $fails]} { puts stderr "paths: bars not met: [join $fails {; }]"; exit 1 }
}

if {[catch {main $argv} msg opts]} {
    if {[dict get $opts -errorcode] eq "IMPULSE"} { puts stderr "paths: $msg"; exit 1 }
    puts stderr "paths: internal error: $::errorInfo"; exit 3
}
