# The ring-oscillator correlation bench (`make bench`): map the generated design onto our
# library, predict it with OpenSTA, run it in ngspice at two time steps, and write
# reports/ring-bench.md (at a corner other than tt, reports/ring-bench-CORNER.md, on
# build/CORNER/impulse_CORNER.lib). Progress lines go to stderr. The body of `impulse bench`
# (bin/impulse, which checks the arguments and calls main; not run on its own).
# Exits 1 (one line) when a run fails, the time step is too coarse, or the ring period or a
# clock-to-Q prediction misses 10%; the report is written first in the last case.

proc say {msg} { puts stderr "bench: $msg" }

# table_spread PATH -- {cell worst-cycle-error ...} from the per-cycle table of reports/events.md.
proc table_spread {path} {
    if {![file exists $path]} { impulse::util::fail 0040 "$path: missing (run tclsh bench/events.tcl first)" }
    set out {}
    foreach {- c e} [regexp -all -inline -line {^\| (sg13g2_\w+) \| ([0-9.]+)% \|$} [impulse::util::read_file $path]] {
        dict set out $c [expr {$e / 100.0}]
    }
    return $out
}

# main CORNER SILICON OUT -- the bench at CORNER; SILICON is a silicon CSV or empty, OUT the
# report's path (empty: reports/ring-bench.md at tt, reports/ring-bench-CORNER.md elsewhere).
proc main {corner silicon out} {
    if {$out eq ""} { set out [file join $::root reports [expr {$corner eq "tt" ? "ring-bench.md" : "ring-bench-$corner.md"}]] }
    # The deck's model section, temperature and VDD are the corner's (impulse::bench::ring_settings).
    set rs [impulse::bench::ring_settings [list CORNER $corner]]
    # Everything that can be refused is refused before the two ~2-minute ngspice runs: the
    # silicon CSV is read and checked, the report's folder must take a file.
    set si_rows {}
    if {$silicon ne ""} { set si_rows [impulse::silicon::read $silicon] }
    impulse::util::check_writable [file dirname [file normalize $out]]
    set t0 [clock milliseconds]
    set lib [impulse::bench::our_liberty $corner]
    say "mapping the ring bench with Yosys onto [file tail $lib]"
    set m [impulse::bench::map_ring $lib 11 4]
    set nl [impulse::bench::parse_netlist [dict get $m mapped]]
    set cells {}
    foreach i [dict get $nl instances] { dict incr cells [dict get $i cell] }
    set cells [join [lmap {c n} [lsort -stride 2 $cells] {format "%d %s" $n $c}] ", "]
    say "mapped: $cells"

    say "OpenSTA: ring period and divider clock-to-Q"
    set sta [impulse::bench::sta_predict [dict get $m mapped] $lib [list CORNER $corner]]
    say [format "OpenSTA: period %.2f ps, tap->div1 %.2f ps, tap->div4 %.2f ps, power %s" \
        [expr {[dict get $sta ring_period]*1e12}] [expr {[dict get $sta c2q_div1]*1e12}] \
        [expr {[dict get $sta c2q_div4]*1e12}] [expr {[dict get $sta power] ? "predicted" : "not yet (no internal_power)"}]]

    set tmax [dict get $rs TMAX]
    say [format "ngspice: transistor-level run at max step %g ps, then %g ps (about two minutes each)" \
        [expr {$tmax*1e12}] [expr {$tmax*0.5e12}]]
    set tc [impulse::bench::timestep_check [list CORNER $corner]]
    set co [dict get $tc coarse]; set fi [dict get $tc fine]
    say [format "ngspice: period %.3f ps (%.3f ps at the coarse step, %+.4f%%), %.0f s + %.0f s" \
        [expr {[dict get $fi ring_period]*1e12}] [expr {[dict get $co ring_period]*1e12}] \
        [expr {100*[dict get $tc rel]}] [dict get $co seconds] [dict get $fi seconds]]

    # Meter vs the integral of the sensed current, and the measured spread of the ngspice power.
    set spread 0.0
    set meter_rel {}
    foreach d {ring div} {
        set e [impulse::bench::relerr [dict get $fi p_$d] [dict get $fi p_${d}_int]]
        dict set meter_rel $d $e
        if {abs($e) > $::impulse::meter::tol_integral} {
            impulse::util::fail 0041 [format "%s: %s meter %.4g W vs integral %.4g W (%+.2f%%, limit 1%%)" \
                [dict get $fi deck] $d [dict get $fi p_$d] [dict get $fi p_${d}_int] [expr {100*$e}]]
        }
        set spread [expr {max($spread, abs($e), abs([impulse::bench::relerr [dict get $co p_$d] [dict get $fi p_$d]]))}]
    }
    set period_err [impulse::bench::relerr [dict get $sta ring_period] [dict get $fi ring_period]]
    set bound_power [expr {abs($period_err) + $spread}]
    dict set fi bound_power $bound_power
    # The tables' own measured spread: the worst per-cycle error of each mapped cell's tables
    # against metered ngspice at off-grid points (bench/events.tcl, reports/events.md), the
    # ring's cells for the ring row, the divider's flop for the divider row.
    set tspread [table_spread [file join $::root reports events.md]]
    set tabs {}
    foreach {row rcells} {p_ring {sg13g2_inv_1 sg13g2_nand2_1} p_div {sg13g2_dfrbp_1}} {
        set w 0.0
        foreach c $rcells {
            if {![dict exists $tspread $c]} { impulse::util::fail 0042 "reports/events.md: no per-cycle spread for $c (run tclsh bench/events.tcl)" }
            set w [expr {max($w, [dict get $tspread $c])}]
        }
        dict set fi bound_$row [expr {$bound_power + $w}]
        dict set tabs $row $w
    }

    set si {}
    set si_label "no silicon CSV given (make bench SILICON=path); the column is empty."
    if {$silicon ne ""} {
        set rows $si_rows
        set si [impulse::bench::silicon_summary $rows [dict get $rs VDD] [dict get $rs TEMP]]
        set src [file normalize $silicon]
        if {$src eq [file normalize [file join $::root tests cases silicon example.csv]]} {
            set si_label "**the hand-written example tests/cases/silicon/example.csv, NOT silicon data**: it only shows the column filled."
        } else {
            set si_label "`$silicon`"
        }
        append si_label [format " Rows at [dict get $rs VDD] V and [dict get $rs TEMP] C: %s (averaged per quantity)." \
            [expr {[llength [dict get $si sites]] ? [join [dict get $si sites] {, }] : "none"}]]
        say "silicon: [llength $rows] rows read from $silicon"
    }

    set rows [impulse::bench::compare $sta $fi $si]
    set power_note "not yet"
    if {[dict get $sta power]} {
        set power_text "OpenSTA report_power, summed over the u_ring_* and u_div* instances, with every ring net at two transitions per predicted period and each flop's clock, Q and Q_N at the rates the predicted period gives; the switching power of a net belongs to its driver (the tap's load, including div1's CLK pin, to the ring), and so does the charge a pin's internal_power books beyond its timing capacitance (impulse::captime; div1's CLK: [format %.3f [expr {[dict get $sta p_moved] * 1e6}]] uW moved from the divider's sum to the ring's)."
    } else {
        set power_text "not yet: the library lacks internal_power groups for some bench cell, and switching power alone is not the tables' prediction. The script runs report_power as soon as every cell of the bench has them (`grep -l internal_power liberty/tt/*.lib`) (or with STA_POWER 1)."
    }
    set bound_text [format "|STA period error| (%.2f%%, carried one to one into dynamic power, since STA's activities come from its predicted frequency) + the measured spread of the ngspice power (%.3f%%: the larger of its change when the time step is halved and the meter vs integral difference) + the tables' own measured spread: the worst per-cycle error of the row's cells' tables against metered ngspice at off-grid points (reports/events.md, `tclsh bench/events.tcl`: %.2f%% for inv_1/nand2_1, the ring row, so %.2f%%; %.2f%% for dfrbp_1, the divider row, so %.2f%%)." \
        [expr {100*abs($period_err)}] [expr {100*$spread}] [expr {100*[dict get $tabs p_ring]}] [expr {100*[dict get $fi bound_p_ring]}] \
        [expr {100*[dict get $tabs p_div]}] [expr {100*[dict get $fi bound_p_div]}]]
    # The tables' per-cycle spread (reports/events.md) is measured at tt only; at another corner
    # the bound uses it as it is, and the report says so.
    if {$corner ne "tt"} { append bound_text " (The tables' spread is the one measured at tt: bench/events.tcl runs at tt only.)" }
    set ctext [expr {$corner eq "tt" ? "Typical corner, 1.2 V, 25 C" : "Corner $corner ([dict get $rs MODEL]), [dict get $rs VDD] V, [dict get $rs TEMP] C"}]
    set info [dict create corner_text $ctext liberty [file join build $corner [file tail $lib]] mapped_cells $cells sta $sta coarse $co fine $fi \
        step_rel [dict get $tc rel] meter_rel $meter_rel bound_power $bound_power power_note $power_note \
        power_text $power_text bound_text $bound_text silicon_label $si_label silicon $si \
        tmax_coarse $tmax tmax_fine [expr {$tmax / 2.0}]]
    impulse::util::write_atomic $out [impulse::bench::report_md $rows $info]
    say "wrote $out ([format %.0f [expr {([clock milliseconds]-$t0)/1000.0}]] s)"
    set miss {}
    foreach r $rows {
        dict with r {}
        say [format "%-32s STA %10s  ngspice %10s  error %s%s" $name \
            [expr {$sta eq "" ? $power_note : [format %.2f [expr {$sta*$scale}]]}] [format %.2f [expr {$spice*$scale}]] \
            [expr {$err_sta_spice eq "" ? "-" : [format %+.2f%% [expr {100*$err_sta_spice}]]}] \
            [expr {$pass eq "0" ? "  OUTSIDE [format %.1f%% [expr {100*$bound}]]" : ""}]]
        if {$pass eq "0" && ![string match p_* $key]} { lappend miss $name }
    }
    if {[llength $miss]} { impulse::util::fail 0043 "STA misses 10% on: [join $miss {, }] (see $out)" }
}
