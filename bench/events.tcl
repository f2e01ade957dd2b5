# Event bench (issue 20): every edge kind of the sequential cells metered in ngspice against
# the energy our Liberty tables book for that edge, at off-grid slew/load points.
#   tclsh bench/events.tcl ?-j N? ?-o reports/events.md? ?CELL ...?
#
# Each cell runs one closed sequence of input edges (every pin and output, and the latches
# inside, end as they started), one edge every GAP; each edge's window runs from the start of
# its ramp to the next edge's, so the windows tile the sequence and their sum is the cycle.
# Metered: the supply energy of each window (templates/powermeter.sp through
# impulse::power::window_meas/energy, cross-checked against the supply-current integral).
# Booked, from liberty/tt/<cell>.lib, with the state before the edge read from the run:
#   the edge pin's internal_power group whose `when` holds (1-D in the pin's slew; on a rising
#   edge less the charge it books for the pin's driver, impulse::captime), plus for
#   every output that switched the internal_power of its arc from the edge pin (slew, load),
#   plus the output's load energy, plus cell_leakage_power over the window.
# Load energy per edge (supply convention): C*VDD^2 on a rising output, 0 on a falling one:
# the energy the supply gives in that window, and the convention in which the tables were
# measured (impulse::power, top of power.tcl). OpenSTA books 0.5*C*VDD^2 per transition
# instead; the two agree over any sequence in which each output rises as often as it falls,
# so the per-cycle figure is OpenSTA's (it is the same number either way on a closed cycle).
# Bars (issue 20): every edge within 5% of the metered energy, or 0.5 fJ where it is under
# 10 fJ; every cycle within 2%.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

set GAP 3e-9
set T0 2e-9
set BAR_REL 0.05
set BAR_ABS 0.5e-15
set BAR_SMALL 10e-15
set BAR_CYCLE 0.02
# Off-grid points: {slew {output load ...}}; slews and loads between the grid's (8x9) values.
# The last two are the ring bench's own (reports/ring-bench.md, OpenSTA's path reports): its
# inverters' 20-80% slews (17-21 ps) into one inv_1 input (3.75 fF), and its flops' clock
# slew (the tap's, 56.4 ps) with Q into the next CLK and the 5 fF port (8.75 fF) and Q_N into
# D (1.72 fF); the ring bench's power bound takes each cell's worst cycle over all points.
set POINTS {
    {0.137e-9 {Q 17.3e-15 Q_N 7.1e-15 GCLK 17.3e-15 Y 5.3e-15}}
    {0.41e-9  {Q 43e-15 Q_N 3.3e-15 GCLK 43e-15 Y 12.7e-15}}
    {0.02e-9  {Q 8.75e-15 Q_N 1.72e-15 GCLK 8.75e-15 Y 3.75e-15}}
    {0.0564e-9 {Q 8.75e-15 Q_N 1.72e-15 GCLK 8.75e-15 Y 3.75e-15}}
}

# Sequences: init levels, then edges {PIN LEVEL "kind"}; every sequence is closed.
set SEQ [dict create]
set flop {
    init {CLK 0 D 0 RESET_B 0}
    edges {
        {RESET_B 1 "async release, CLK low, D 0"}
        {D 1 "D rise, CLK low (master flips)"}
        {CLK 1 "CLK rise, Q rises"}
        {CLK 0 "CLK fall, master holds (D = Q)"}
        {D 0 "D fall, CLK low (master flips)"}
        {D 1 "D rise, CLK low (master flips)"}
        {CLK 1 "CLK rise, Q unchanged"}
        {D 0 "D fall, CLK high"}
        {CLK 0 "CLK fall, master flips (D != Q)"}
        {CLK 1 "CLK rise, Q falls"}
        {D 1 "D rise, CLK high"}
        {D 0 "D fall, CLK high"}
        {CLK 0 "CLK fall, master holds (D toggled twice)"}
        {D 1 "D rise, CLK low (master flips)"}
        {CLK 1 "CLK rise, Q rises"}
        {RESET_B 0 "async assert, Q falls, CLK high"}
        {RESET_B 1 "async release, CLK high, D 1"}
        {CLK 0 "CLK fall, master flips (D != Q)"}
        {RESET_B 0 "async assert, Q held, master cleared (CLK low, D 1)"}
        {RESET_B 1 "async release, CLK low, D 1 (master flips)"}
        {CLK 1 "CLK rise, Q rises"}
        {CLK 0 "CLK fall, master holds (D = Q)"}
        {RESET_B 0 "async assert, Q falls, CLK low"}
        {CLK 1 "CLK rise, in reset (D 1)"}
        {CLK 0 "CLK fall, in reset (D 1, master held cleared)"}
        {D 0 "D fall, CLK low, in reset"}
        {RESET_B 1 "async release, CLK low, D 0"}
        {RESET_B 0 "async assert, Q held (CLK low, D 0)"}
    }
}
dict set SEQ sg13g2_dfrbp_1 $flop
dict set SEQ sg13g2_dfrbpq_1 $flop
dict set SEQ sg13g2_dlhq_1 {
    init {D 0 GATE 1}
    edges {
        {GATE 0 "gate close, Q = D"}
        {D 1 "D rise, latch closed"}
        {GATE 1 "gate open, Q rises"}
        {D 0 "D fall, latch open, Q falls"}
        {D 1 "D rise, latch open, Q rises"}
        {GATE 0 "gate close, Q = D"}
        {GATE 1 "gate open, Q unchanged"}
        {GATE 0 "gate close, Q = D"}
        {D 0 "D fall, latch closed"}
        {GATE 1 "gate open, Q falls"}
    }
}
dict set SEQ sg13g2_lgcp_1 {
    init {CLK 0 GATE 0}
    edges {
        {CLK 1 "CLK rise, gated"}
        {CLK 0 "CLK fall, gated"}
        {GATE 1 "gate open, CLK low (latch flips)"}
        {CLK 1 "CLK rise, GCLK rises"}
        {CLK 0 "CLK fall, GCLK falls"}
        {CLK 1 "CLK rise, GCLK rises"}
        {GATE 0 "gate close, CLK high (latch holds)"}
        {CLK 0 "CLK fall, GCLK falls, latch flips"}
        {CLK 1 "CLK rise, gated"}
        {GATE 1 "gate open, CLK high (latch holds)"}
        {CLK 0 "CLK fall, latch flips, GCLK held"}
        {GATE 0 "gate close, CLK low (latch flips)"}
    }
}
dict set SEQ sg13g2_slgcp_1 {
    init {CLK 0 GATE 0 SCE 0}
    edges {
        {CLK 1 "CLK rise, gated"}
        {CLK 0 "CLK fall, gated"}
        {SCE 1 "scan enable rise, CLK low (latch flips)"}
        {CLK 1 "CLK rise, GCLK rises"}
        {CLK 0 "CLK fall, GCLK falls"}
        {GATE 1 "gate open, CLK low, SCE high (latch holds)"}
        {SCE 0 "scan enable fall, CLK low, GATE high (latch holds)"}
        {CLK 1 "CLK rise, GCLK rises"}
        {GATE 0 "gate close, CLK high (latch holds)"}
        {CLK 0 "CLK fall, GCLK falls, latch flips"}
        {GATE 1 "gate open, CLK low (latch flips)"}
        {GATE 0 "gate close, CLK low (latch flips)"}
        {CLK 1 "CLK rise, gated"}
        {SCE 1 "scan enable rise, CLK high (latch holds)"}
        {CLK 0 "CLK fall, latch flips, GCLK held"}
        {SCE 0 "scan enable fall, CLK low (latch flips)"}
    }
}
dict set SEQ sg13g2_sdfbbp_1 {
    init {CLK 0 D 0 RESET_B 0 SCD 0 SCE 0 SET_B 1}
    edges {
        {RESET_B 1 "async release (RESET_B), CLK low, D 0"}
        {D 1 "D rise, CLK low (master flips)"}
        {CLK 1 "CLK rise, Q rises"}
        {CLK 0 "CLK fall, master holds"}
        {SCE 1 "scan enable rise, CLK low, SCD != D (master flips)"}
        {CLK 1 "CLK rise, Q falls (scan data)"}
        {SCD 1 "scan data rise, CLK high"}
        {CLK 0 "CLK fall, master flips (SCD != Q)"}
        {CLK 1 "CLK rise, Q rises (scan data)"}
        {CLK 0 "CLK fall, master holds"}
        {SCD 0 "scan data fall, CLK low (master flips)"}
        {D 0 "D fall, CLK low, scan selected"}
        {SCE 0 "scan enable fall, CLK low, D = SCD"}
        {CLK 1 "CLK rise, Q falls"}
        {SET_B 0 "async set, Q rises, CLK high"}
        {SET_B 1 "async set release, CLK high"}
        {CLK 0 "CLK fall, master flips (D != Q)"}
        {SET_B 0 "async set, Q held, master set (CLK low, D 0)"}
        {SET_B 1 "async set release, CLK low, D 0 (master flips)"}
        {RESET_B 0 "async reset, Q falls, CLK low"}
    }
}
# The ring bench's combinational cells (their tables' per-cycle spread enters its power bound).
dict set SEQ sg13g2_inv_1 {
    init {A 0}
    edges {
        {A 1 "A rise, Y falls"}
        {A 0 "A fall, Y rises"}
    }
}
dict set SEQ sg13g2_nand2_1 {
    init {A 1 B 1}
    edges {
        {A 0 "A fall, Y rises"}
        {A 1 "A rise, Y falls"}
        {B 0 "B fall, Y rises"}
        {A 0 "A fall, Y held (B low)"}
        {B 1 "B rise, Y held (A low)"}
        {A 1 "A rise, Y falls"}
    }
}

set jobs_n 2
set out [file join $root reports events.md]
set cells {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -j { set jobs_n [lindex $argv [incr i]] }
        -o { set out [lindex $argv [incr i]] }
        default {
            if {![dict exists $SEQ $a]} { impulse::util::fail 1413 "events: no sequence for cell '$a' (have: [dict keys $SEQ])" }
            lappend cells $a
        }
    }
}
if {![llength $cells]} { set cells [dict keys $SEQ] }

proc num {x} { format %.6g $x }

# seq_job CELL K SLEW LOADS -- the deck of CELL's sequence at point K; result names w<i>_*
# (meter windows) and o<i>_<OUT>_a/_b (each output at the window's start and end).
proc seq_job {cell k slew loads} {
    global SEQ GAP T0
    set desc [impulse::cell::get $cell]
    set c [impulse::kit::corner tt]
    set vdd [dict get $c voltage]
    set seq [dict get $SEQ $cell]
    set r [impulse::char::ramp $slew]
    set ins [dict keys [dict get $desc inputs]]
    foreach p $ins {
        set lv($p) [dict get $seq init $p]
        set pwl($p) [list 0 [expr {$lv($p) * $vdd}]]
    }
    set t $T0
    set meas {}; set names {}; set i 0
    set outs [dict keys [dict get $desc outputs]]
    foreach e [dict get $seq edges] {
        lassign $e p v
        if {$v == $lv($p)} { impulse::util::fail 1413 "events: $cell edge $i: $p is already $v" }
        lappend pwl($p) [num $t] [expr {$lv($p) * $vdd}] [num [expr {$t + $r}]] [expr {$v * $vdd}]
        set lv($p) $v
        set t2 [expr {$t + $GAP}]
        lassign [impulse::power::window_meas w$i $t $t2] mt mn
        append meas $mt; lappend names {*}$mn
        foreach o $outs {
            append meas "meas tran o${i}_${o}_a find v($o) at=[num $t]\nmeas tran o${i}_${o}_b find v($o) at=[num [expr {$t2 - 1e-12}]]\n"
            foreach q {a b} { append meas "echo RESULT o${i}_${o}_$q \$&o${i}_${o}_$q\n"; lappend names o${i}_${o}_$q }
        }
        set t $t2
        incr i
    }
    foreach p $ins {
        if {$lv($p) != [dict get $seq init $p]} { impulse::util::fail 1413 "events: $cell sequence leaves $p at $lv($p) (not closed)" }
    }
    set src {}
    foreach p $ins { append src "vin_$p $p 0 pwl([join $pwl($p)])\n" }
    set loadtext {}
    foreach o $outs { append loadtext "cload_$o $o 0 [num [dict get $loads $o]]\n" }
    # 2.5 ps at most: at 5 ps the supply-current integral of dlhq_1's 1.46 fJ D edge (latch
    # closed, 56 ps slew) was 1.5% off the meter's reading, past the 1% cross-check.
    set tmax [expr {min($r / 20, 2.5e-12)}]
    set pts "tran [num [expr {$tmax / 2}]] [num [expr {$t + 1e-11}]] 0 [num $tmax]\n$meas"
    set deck [impulse::util::fill_template arc_session.sp [dict create \
        TITLE "$cell event sequence (bench/events.tcl), slew [num $slew]" \
        CELL $cell CORNER tt MODEL [dict get $c model] TEMP [dict get $c temperature] DIO [impulse::passive::dio_lines [dict merge $desc [list name $cell]] tt] \
        VDD $vdd OPTIONS $impulse::char::OPTIONS SOURCES $src PORTS [impulse::char::ports $desc] LOADS $loadtext POINTS $pts \
        {*}[impulse::char::netlist_values] {*}[impulse::power::meter_values $vdd 1]]]
    return [dict create id $cell.tt.events.p$k deck $deck names $names label [list $cell "events p$k"] \
        points 1 vdd $vdd slew $slew loads $loads cell $cell]
}

# interp1 AXIS VALUES X -- linear in X over AXIS, extended with the end interval (as OpenSTA).
proc interp1 {axis vals x} {
    lassign [impulse::compare::bracket $axis $x] k t
    expr {(1 - $t) * [lindex $vals $k] + $t * [lindex $vals [expr {$k + 1}]]}
}

# pick ENTRIES LEVELS WHAT -- the one entry whose when holds at LEVELS (an entry without when
# holds always); fails unless exactly one does.
proc pick {entries levels what} {
    set hit {}
    foreach e $entries {
        if {[dict get $e when] eq "" || [impulse::derive::eval_function [dict get $e when] $levels]} { lappend hit $e }
    }
    # An arc with a when that holds is taken before the arc without one beside it.
    if {[llength $hit] > 1} { set hit [lmap e $hit { expr {[dict get $e when] ne "" ? $e : [continue]} }] }
    if {[llength $hit] != 1} { impulse::util::fail 1413 "events: $what: [llength $hit] groups hold at {$levels}" }
    return [lindex $hit 0]
}

# book CELL JOB RES TABLES LEAK -- per-edge rows {kind metered booked pin arc load} (J).
proc book {cell job res tables leak caps} {
    global SEQ GAP
    set desc [impulse::cell::get $cell]
    set vdd [dict get $job vdd]
    set slew [dict get $job slew]
    set deck [impulse::power::deckfile [dict get $job id]]
    set outs [dict keys [dict get $desc outputs]]
    set seq [dict get $SEQ $cell]
    set lv [dict get $seq init]
    set rows {}; set i 0
    foreach e [dict get $seq edges] {
        lassign $e p v kind
        set em [lindex [impulse::power::energy $res w$i $vdd $deck] 0]
        set levels $lv
        set sw {}
        foreach o $outs {
            set a [dict get $res o${i}_${o}_a]; set b [dict get $res o${i}_${o}_b]
            foreach x [list $a $b] {
                if {$x > 0.1 * $vdd && $x < 0.9 * $vdd} { impulse::util::fail 1414 "$deck: edge $i ($kind): $o at [num $x] V, not settled at a window end" }
            }
            dict set levels $o [expr {$a > 0.5 * $vdd}]
            if {($a > 0.5 * $vdd) != ($b > 0.5 * $vdd)} { dict set sw $o [expr {$b > $a ? "rise" : "fall"}] }
        }
        set dir [expr {$v ? "rise" : "fall"}]
        set pg [lmap t $tables { expr {[dict get $t pin] eq $p && [dict get $t related] eq "" && [dict get $t table] eq "${dir}_power" ? $t : [continue]} }]
        set epin 0.0
        if {[llength $pg]} {
            set g [pick $pg $levels "$cell $p ${dir}_power"]
            set epin [interp1 [dict get $g index_1] [lmap r [dict get $g values] { lindex $r 0 }] $slew]
        }
        # The pin's rise_power also carries the charge it draws from its driver beyond its
        # timing capacitance (impulse::captime::book): the driver's supply pays it, not this
        # cell's, so it is taken back out here.
        if {$dir eq "rise" && [dict exists $caps $cell $p]} { set epin [expr {$epin - [lindex [dict get $caps $cell $p] 2]}] }
        set earc 0.0; set eload 0.0; set esta 0.0
        dict for {o od} $sw {
            set ag [lmap t $tables { expr {[dict get $t pin] eq $o && [dict get $t related] eq $p && [dict get $t table] eq "${od}_power" ? $t : [continue]} }]
            if {![llength $ag]} { impulse::util::fail 1413 "events: $cell: $o ${od}s on a $p edge ($kind) but the library has no $p->$o ${od}_power" }
            set g [pick $ag $levels "$cell $p->$o ${od}_power"]
            set earc [expr {$earc + [impulse::compare::interp [dict get $g index_1] [dict get $g index_2] [dict get $g values] $slew [dict get $job loads $o]]}]
            set cv2 [expr {[dict get $job loads $o] * $vdd * $vdd}]
            if {$od eq "rise"} { set eload [expr {$eload + $cv2}] }
            set esta [expr {$esta + 0.5 * $cv2}]
        }
        set el [expr {$leak * $GAP}]
        lappend rows [dict create kind $kind edge "$p $dir" metered $em booked [expr {$epin + $earc + $eload + $el}] \
            sta [expr {$epin + $earc + $esta + $el}] pin $epin arc $earc load $eload switched [dict keys $sw]]
        dict set lv $p $v
        incr i
    }
    return $rows
}

proc fj {x} { format %.3f [expr {$x * 1e15}] }

set jobs {}
foreach cell $cells {
    set k 0
    foreach pt $POINTS {
        lassign $pt slew loads
        set desc [impulse::cell::get $cell]
        set l {}
        foreach o [dict keys [dict get $desc outputs]] { dict set l $o [dict get $loads $o] }
        lappend jobs [seq_job $cell $k $slew $l]
        incr k
    }
}
set results [impulse::engine::run_jobs $jobs -j $jobs_n]

set md "# Event bench: every edge's energy where it is spent\n\n"
append md "Written by `tclsh bench/events.tcl` (issue 20). Each sequential cell runs one closed sequence of\n"
append md "input edges ([expr {$GAP * 1e9}] ns apart) at [llength $POINTS] off-grid points (the last two the ring bench's own slews\nand loads); each edge's window runs from its\n"
append md "ramp's start to the next edge, metered in ngspice (power meter, cross-checked against the\n"
append md "supply-current integral within 1%). Booked: our Liberty (`liberty/tt/<cell>.lib`): the edge\n"
append md "pin's internal_power group whose `when` holds in the state before the edge (read from the run; on a\n"
append md "rising edge less the charge it books for its driver beyond the timing capacitance, impulse::captime),\n"
append md "plus each switching output's arc internal_power at (slew, load), plus load energy, plus\n"
append md "cell_leakage_power over the window. Per edge the load energy is the supply's (C*VDD^2 on a\n"
append md "rising output, 0 on a falling one: the convention the tables were measured in); OpenSTA books\n"
append md "0.5*C*VDD^2 per transition, which is the same sum over a closed cycle (column `OpenSTA` per\n"
append md "cycle). Bars: every edge within 5% (or 0.5 fJ where the metered energy is under 10 fJ);\n"
append md "every cycle within 2%. Energies in fJ.\n\n"
set nfail 0; set worst_edge 0.0; set worst_cycle 0.0; set cycle_worst {}
foreach job $jobs {
    set cell [dict get $job cell]
    set lib [file join $root liberty tt $cell.lib]
    set tables [impulse::compare::tables [impulse::compare::our_cell tt $cell] tt]
    set leak 0.0
    foreach t $tables { if {[dict get $t table] eq "cell_leakage_power"} { set leak [lindex [dict get $t values] 0 0] } }
    set rows [book $cell $job [dict get $results [dict get $job id]] $tables $leak [impulse::bench::lib_pin_caps $lib]]
    set ld [join [lmap {o c} [dict get $job loads] { format "%s %.1f fF" $o [expr {$c * 1e15}] }] ", "]
    append md "## $cell, slew [format %.0f [expr {[dict get $job slew] * 1e12}]] ps, $ld\n\n"
    append md "| # | edge | kind | outputs | metered | booked | pin | arc | load | error | bar |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    set sm 0.0; set sb 0.0; set ss 0.0; set i 0
    foreach r $rows {
        set m [dict get $r metered]; set b [dict get $r booked]
        set d [expr {$b - $m}]
        set rel [expr {abs($m) > 0 ? $d / abs($m) : 0}]
        set ok [expr {abs($rel) <= $BAR_REL || (abs($m) < $BAR_SMALL && abs($d) <= $BAR_ABS)}]
        if {!$ok} { incr nfail }
        if {abs($m) >= $BAR_SMALL} { set worst_edge [expr {max($worst_edge, abs($rel))}] }
        set err [expr {abs($m) < $BAR_SMALL ? "[format %+.3f [expr {$d * 1e15}]] fJ" : "[format %+.1f [expr {100 * $rel}]]%"}]
        append md "| $i | [dict get $r edge] | [dict get $r kind] | [join [dict get $r switched] { }] | [fj $m] | [fj $b] | [fj [dict get $r pin]] | [fj [dict get $r arc]] | [fj [dict get $r load]] | $err | [expr {$ok ? "yes" : "**no**"}] |\n"
        set sm [expr {$sm + $m}]; set sb [expr {$sb + $b}]; set ss [expr {$ss + [dict get $r sta]}]
        incr i
    }
    set cr [expr {($ss - $sm) / $sm}]
    set cok [expr {abs($cr) <= $BAR_CYCLE}]
    if {!$cok} { incr nfail }
    set worst_cycle [expr {max($worst_cycle, abs($cr))}]
    if {![dict exists $cycle_worst $cell] || abs($cr) > [dict get $cycle_worst $cell]} { dict set cycle_worst $cell [expr {abs($cr)}] }
    append md "\nCycle: metered [fj $sm] fJ, booked per edge [fj $sb] fJ, OpenSTA convention [fj $ss] fJ: [format %+.2f [expr {100 * $cr}]]% ([expr {$cok ? "within" : "**outside**"}] 2%).\n\n"
    puts [format "%-16s slew %3.0f ps  cycle metered %8.3f fJ  booked %8.3f fJ  %+6.2f%%" $cell [expr {[dict get $job slew]*1e12}] [expr {$sm*1e15}] [expr {$ss*1e15}] [expr {100*$cr}]]
}
append md "## Per-cycle spread of the tables\n\nThe largest per-cycle error of each cell over the points above (OpenSTA convention); the ring\nbench (scripts/bench.tcl) adds it to its power bound for the cells it maps.\n\n| cell | worst cycle error |\n|---|---|\n"
dict for {c e} $cycle_worst { append md "| $c | [format %.2f%% [expr {100 * $e}]] |\n" }
append md "\nSummary: [expr {$nfail ? "$nfail rows outside their bars" : "every edge and cycle within its bar"}]; worst edge above 10 fJ [format %.1f [expr {100 * $worst_edge}]]%, worst cycle [format %.2f [expr {100 * $worst_cycle}]]%.\n"
impulse::util::write_atomic $out $md
puts "events: wrote $out ($nfail rows outside their bars; worst edge over 10 fJ [format %.1f [expr {100*$worst_edge}]]%, worst cycle [format %.2f [expr {100*$worst_cycle}]]%)"
exit [expr {$nfail ? 1 : 0}]
