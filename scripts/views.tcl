# Views beside Liberty (issue 21), `make views`: the Verilog models proved equal to their Liberty
# cells, the SDF round trips (every cell, the ring bench, gcd) and the ring simulated in Icarus
# with our models and the SDF against OpenSTA and the transistor-level ngspice period of
# reports/ring-bench.md (read, not re-run). Writes reports/views.md; exits 1 (one line) when a
# model is stale or unproved, a round trip warns, or a bar is missed (after writing the report).
# The body of `impulse views` (bin/impulse, which checks the arguments and calls main).

proc say {msg} { puts stderr "views: $msg" }
proc pct {a b} { format %+.4f%% [expr {100.0 * ($a - $b) / $b}] }
proc ps {x} { format %.3f [expr {$x * 1e12}] }

# main OUT -- the views report, written to OUT.
proc main {out} {
    set t0 [clock milliseconds]
    set cells [impulse::cell::names]
    set stale [impulse::verilog::stale $cells]
    if {[llength $stale]} { impulse::util::fail 0060 "verilog/: models out of date for [join $stale {, }] (run `make verilog`)" }
    set L [list "# Views beside Liberty: Verilog models and SDF" "" \
        "Written by `make views` (scripts/views.tcl); do not edit. Models: `verilog/<cell>.v`, written by" \
        "`make verilog` (impulse::verilog) from `cells/*.tcl`; Liberty: `liberty/tt/<cell>.lib` and the" \
        "merged `build/tt/impulse_tt.lib`." "" "## Models equal to their Liberty cells (Yosys)" "" \
        "Combinational cells: every output for all inputs (sat). Sequential cells: every output at" \
        "every step of every sequence of N input changes, one input at a time, from the all-zero" \
        "state (sat -seq N); the model's UDPs executed by their table semantics (each change applied" \
        "in turn, level rows before edge rows, an uncovered change an error), the Liberty ff/latch" \
        "groups by Yosys' read_liberty (clk2fflogic). Yosys cannot read a statetable: for those cells" \
        "the reference is the Liberty statetable evaluated level by level by our own reader." "" \
        "" "Last columns, for comparison only: the same proof of our model against the kit's Verilog" \
        "model (\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog, read at run time; its UDPs run" \
        "by the same table semantics, its delayed_X nets taken as X), and the specify paths and" \
        "timing checks of ours and of the kit's model (the kit writes one path per input edge and" \
        "rise and fall data edges as separate checks)." "" \
        "| cell | kind | inputs | outputs | proof | reference | equal to Liberty | seconds | equal to kit model | paths ours / kit | checks ours / kit |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    set kitdir [impulse::util::workdir {verilog kit}]
    set checked {}; set unchar {}
    foreach c $cells {
        if {![file exists [file join $::root liberty tt $c.lib]]} { lappend unchar $c; continue }
        lappend checked $c
        set r [impulse::verilog::check_cell $c]
        set kitcol yes
        if {[dict get $r kind] eq "keeper"} {
            # A bus keeper: the kit's model holds nothing unless DISPLAY_HOLD is defined (its
            # own comment); both ways through the same keeper check.
            set km [impulse::verilog::kit_model $c [file join $kitdir $c.v]]
            set kd [file join $kitdir ${c}_display_hold.v]
            impulse::util::write_atomic $kd "`define DISPLAY_HOLD yes\n[impulse::util::read_file $km]"
            set plain [expr {[catch {impulse::verilog::check_cell $c -model $km}] ? "does not hold" : "holds"}]
            set held [expr {[catch {impulse::verilog::check_cell $c -model $kd}] ? "does not hold" : "holds"}]
            set kitcol "kit's model $plain; with DISPLAY_HOLD it $held"
        } else {
            impulse::verilog::check_cell $c -against [impulse::verilog::kit_model $c [file join $kitdir $c.v]]
        }
        lassign [impulse::verilog::timing_counts [impulse::util::read_file [file join $::root verilog $c.v]]] op oc
        lassign [impulse::verilog::timing_counts [impulse::verilog::kit_module $c]] kp kc
        say [format "%-18s equal to its Liberty and to the kit's model (%s, %.2f s)" $c [dict get $r kind] [dict get $r seconds]]
        lappend L [format "| %s | %s | %s | %s | %s | %s | %s | %.2f | %s | %d / %d | %d / %d |" $c [dict get $r kind] \
            [join [dict get $r inputs] " "] [join [concat [dict get $r outputs] [expr {[dict exists $r inouts] ? [lmap p [dict get $r inouts] { format "%s (inout)" $p }] : {}}]] " "] \
            [dict get {sequential "" combinational "all inputs" physical "no outputs" keeper "held after every release (Icarus)"} [dict get $r kind]][expr {[dict get $r kind] eq "sequential" ? "[dict get $r depth] steps" : ""}] \
            [dict get $r reference] [expr {[dict get $r kind] eq "physical" ? "-" : "yes"}] [dict get $r seconds] $kitcol $op $kp $oc $kc]
    }
    if {[llength $unchar]} {
        lappend L "" "Models written but not proved (no liberty/tt/<cell>.lib: not characterised): [join $unchar {, }]."
    }
    set lib [impulse::bench::our_liberty]
    say "SDF of one instance of every cell"
    set cs [impulse::verilog::cells_sdf $checked $lib]
    say "SDF of the ring bench, Icarus run"
    set ring [impulse::verilog::ring_sim $lib]
    say "gcd: Yosys, SDF, Icarus"
    set gcd [impulse::verilog::gcd_sdf $lib]
    set spice [impulse::verilog::spice_ring [file join $::root reports ring-bench.md]]
    set sta [dict get $ring sta]; set sim [dict get $ring sim]

    lappend L "" "## SDF round trips (OpenSTA write_sdf, read_sdf)" "" \
        "| design | cells | IOPATH entries | COND entries | OpenSTA read_sdf | Icarus annotation |" "|---|---|---|---|---|---|" \
        [format "| one instance of each cell | %d | %d | %d | no warning | every IOPATH matched a model path; every COND an \`if\` of the same text |" \
            [llength $checked] [dict get $cs iopaths] [dict get $cs conds]] \
        [format "| ring bench (cut netlist OpenSTA timed) | %d | %d | 0 | no warning | every IOPATH matched |" \
            [llength [dict get [impulse::bench::parse_netlist [file join [dict get $sta dir] ring_cut.v]] instances]] \
            [regexp -all {\(IOPATH } [impulse::util::read_file [dict get $ring sdf]]]] \
        [format "| gcd (%s) | %d | %d | 0 | no warning (worst setup slack %.1f ps at the flow's 2.8 ns) | every IOPATH matched; reset and six clocks run |" \
            [join [lmap {c n} [lsort -stride 2 [dict get $gcd cells]] { format "%d %s" $n $c }] ", "] \
            [tcl::mathop::+ {*}[dict values [dict get $gcd cells]]] [dict get $gcd iopaths] [expr {[dict get $gcd slack] * 1e12}]] \
        "" "Icarus (v13) skips TIMINGCHECK entries with a warning (it does not run timing checks); the" \
        "models' \$setuphold/\$recrem/\$width checks are there for simulators that do. OpenSTA's" \
        "preset/clear arcs are switched on (sta_preset_clear_arcs_enabled) before write_sdf, else it" \
        "writes them as 0. gcd: Yosys synth, dfflibmap and abc onto the merged library, no tie cells" \
        "(constants stay 1'b0/1'b1), the flow's constraint.sdc."

    set rows {}
    set miss {}
    foreach {key label bar_sta bar_spice} {ring_period {ring period} 0.01 0.02 c2q_div1 {tap rise -> div1 (clock-to-Q)} {} {} c2q_div4 {tap rise -> div4 (four flops)} {} {}} {
        set i [dict get $sim $key]; set s [dict get $sta $key]; set n [dict get $spice $key]
        set es [expr {($i - $s) / $s}]; set en [expr {($i - $n) / $n}]
        set ok [expr {$bar_sta eq "" ? "-" : (abs($es) <= $bar_sta && abs($en) <= $bar_spice ? "yes" : "**no**")}]
        if {$ok eq "**no**"} { lappend miss $label }
        lappend rows [format "| %s (ps) | %s | %s | %s | %s | %s | %s | %s |" $label [ps $i] [ps $s] [ps $n] \
            [pct $i $s] [pct $i $n] [expr {$bar_sta eq "" ? "-" : "[expr {100*$bar_sta}]% / [expr {100*$bar_spice}]%"}] $ok]
        say [format "%-32s Icarus %s ps  STA %s ps (%s)  ngspice %s ps (%s)" $label [ps $i] [ps $s] [pct $i $s] [ps $n] [pct $i $n]]
    }
    lappend L "" "## Ring bench: Icarus with our models and SDF vs OpenSTA vs ngspice" "" \
        "The ring bench of reports/ring-bench.md (11-stage ring, four-flop divider, mapped by Yosys" \
        "onto our library). OpenSTA: bench/ring/sta_ring.tcl (loops opened, input slews iterated," \
        "loads put back), which also writes the SDF of that state. Icarus: the same cut netlist with" \
        "its loops closed by wires, our models, \$sdf_annotate of that SDF (iverilog -Tmax: OpenSTA" \
        "writes min::max, its paths use the max), the mean period over ring rises 20 to 84 after" \
        "enable. ngspice: the transistor-level figures (1 ps maximum step) read from" \
        "reports/ring-bench.md, not re-simulated here." "" \
        "| quantity | Icarus + SDF | OpenSTA | ngspice | Icarus vs STA | Icarus vs ngspice | bars (STA / ngspice) | within |" \
        "|---|---|---|---|---|---|---|---|" {*}$rows \
        "" [format "div4 period in Icarus: %s ps = 16 x %s ps." [ps [dict get $sim div4_period]] [ps [expr {[dict get $sim div4_period] / 16.0}]]]
    lappend L "" [format "Run time: %.0f s." [expr {([clock milliseconds] - $t0) / 1000.0}]]
    impulse::util::write_atomic $out "[join $L \n]\n"
    say "wrote $out"
    if {[llength $miss]} { impulse::util::fail 0061 "outside the bars: [join $miss {, }] (see $out)" }
}
