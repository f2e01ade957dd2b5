# Passive cells bench: why sg13g2_antennanp is measured by operating points and small-signal
# capacitance (lib/impulse/passive.tcl), and how far those methods agree with the transient ones
# where both run. Prints the figures and writes reports/passive.md.
#   tclsh bench/passive.tcl ?-j N? ?-limit S? ?-o reports/passive.md?
#
# 1. The transient capacitance method (impulse::char::cap_job) on the kit's antennanp, and on
#    netlists (written under work/, never in the repo) where antennanp holds one of its diodes,
#    or the n-diode with one parameter of its area model (darea, read from the kit's diodes.lib)
#    changed: which runs and which stops. A run is stopped after -limit seconds (default 60).
# 2. Where a transient runs, its charge against the quasi-static method's (impulse::passive).
# 3. The op leakage of antennanp and sighold at ngspice's default gmin and below it.
# 4. sighold's SH capacitance (transient charge) at every slew of the delay grid.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

set jobs 2; set limit 60; set out [file join $root reports passive.md]
foreach {k v} $argv {
    switch -- $k {
        -j { set jobs $v } -limit { set limit $v } -o { set out $v }
        default { impulse::util::fail 0002 "passive bench: unknown option $k (usage: tclsh bench/passive.tcl ?-j N? ?-limit S? ?-o FILE?)" }
    }
}
set corner tt
impulse::kit::corner $corner
set cell sg13g2_antennanp

# variant_netlist TAG BODY ?EXTRA? -- a copy of the kit's cell netlist under work/ with
# antennanp's body replaced by BODY, and EXTRA appended (variant subcircuits and models).
proc variant_netlist {tag body {extra {}}} {
    set kit [impulse::kit::stdcell_spice]
    set text [impulse::util::read_file $kit]
    if {![regexp -indices -nocase {\.subckt sg13g2_antennanp A VDD VSS\n(.*?)\.ends} $text -> span]} {
        impulse::util::fail 1416 "$kit: .subckt sg13g2_antennanp not in the expected form"
    }
    set text [string replace $text {*}$span "$body\n"]
    set path [file join [impulse::util::workdir [list passive netlists]] $tag.spice]
    impulse::util::write_atomic $path "$text\n$extra\n"
    return $path
}

# darea_variant CHANGE -- a dantenna copy (dantenna_v) whose area diode model has CHANGE
# ({param value}) applied; the other two models are the kit's.
proc darea_variant {change} {
    set lib [file join [impulse::kit::models_dir] diodes.lib]
    set text [impulse::util::read_file $lib]
    if {![regexp -nocase -line {^\.MODEL darea D \((.*)\)\s*$} $text -> params]} { impulse::util::fail 1416 "$lib: no .MODEL darea line" }
    lassign $change p v
    regsub -all {\s*=\s*} $params = params
    if {![regsub -nocase "(^|\\s)$p=\\S+" $params "\\1$p=$v" params]} { impulse::util::fail 1416 "$lib: darea has no parameter $p" }
    return ".subckt dantenna_v 1 2\n.params l=780n w=780n DEV_A=(l*w)/1p DEV_P=(l+w)/0.5u DEV_C=4\nD1 1 2 darea_v area=DEV_A\nD2 1 2 dperim area=DEV_P\nD3 1 2 dcorner area=DEV_C\n.ends dantenna_v\n.MODEL darea_v D ($params)"
}

# run_cases CASES METHOD -- run each case {tag netlist} with the capacitance method METHOD
# (transient or quasistatic) on pin A; returns tag -> {ok C} or {stopped MESSAGE}.
proc run_cases {cases method} {
    global corner cell jobs
    set desc [dict merge [impulse::cell::get $cell] [list name $cell]]
    set out {}
    foreach {tag path} $cases {
        set impulse::kit::netlist_override $path
        set job [expr {$method eq "transient" ? [impulse::char::cap_job $desc $corner A] : [impulse::passive::cap_job $desc $corner A]}]
        dict set job id [dict get $job id].$method.$tag
        set t0 [clock milliseconds]
        if {[catch {impulse::engine::run_jobs [list $job] -j $jobs} res]} {
            dict set out $tag [list stopped [string range $res 0 300] [expr {([clock milliseconds] - $t0) / 1000.0}]]
        } else {
            set r [dict get $res [dict get $job id]]
            set c [expr {$method eq "transient" ? [impulse::char::pin_caps $job $r] : [impulse::passive::pin_caps $job $r]}]
            dict set out $tag [list ok $c [expr {([clock milliseconds] - $t0) / 1000.0}]]
        }
        set impulse::kit::netlist_override {}
    }
    return $out
}

set kitbody "XD1 VSS A dantenna l=780n w=780n m=1\nXD0 A VDD dpantenna l=1.34u w=1.05u m=1"
set cases [list kit [variant_netlist kit $kitbody] \
    n_only [variant_netlist n_only "XD1 VSS A dantenna l=780n w=780n m=1"] \
    p_only [variant_netlist p_only "XD0 A VDD dpantenna l=1.34u w=1.05u m=1"]]
set changes {{tt 0} {rs 0} {nbv 1} {bv 100}}
foreach ch $changes {
    lappend cases n_[join $ch =] [variant_netlist n_[join $ch _] "XD1 VSS A dantenna_v m=1" [darea_variant $ch]]
}

# Transient runs: the engine's own time limit, shortened (a stalled run would take 120 s + 100 s
# per point).
set impulse::engine::LIMIT_BASE $limit
set impulse::engine::LIMIT_PER_POINT 0
set tr [run_cases $cases transient]
set impulse::engine::LIMIT_BASE 120
set impulse::engine::LIMIT_PER_POINT 100
set qs [run_cases $cases quasistatic]

set md "# Passive cells: antenna diode and bus keeper methods\n\n"
append md "Written by `tclsh bench/passive.tcl` (lib/impulse/passive.tcl). Corner $corner.\n\n"
append md "## Transient vs quasi-static capacitance of sg13g2_antennanp pin A\n\n"
append md "Transient: impulse::char::cap_job (charge over a 96.6 ps ramp and 1 ns after, / VDD), stopped after $limit s.\n"
append md "Quasi-static: impulse::passive::cap_job (C(V) by `ac` at 25 biases, integrated over 0..VDD, / VDD).\n"
append md "Netlists: the kit's antennanp, one diode of it, or the n-diode with one parameter of its area model (darea) changed.\n\n"
append md "| netlist | transient rise (fF) | transient fall (fF) | quasi-static (fF) | transient - quasi-static |\n|---|---|---|---|---|\n"
foreach {tag path} $cases {
    set t [dict get $tr $tag]; set q [dict get $qs $tag]
    set qv [expr {[lindex $q 0] eq "ok" ? [dict get [lindex $q 1] rise_capacitance] : ""}]
    if {[lindex $t 0] eq "ok"} {
        set r [dict get [lindex $t 1] rise_capacitance]; set f [dict get [lindex $t 1] fall_capacitance]
        set d [expr {$qv eq "" ? "-" : [format "%+.2f%% / %+.2f%%" [expr {100 * ($r - $qv) / $qv}] [expr {100 * ($f - $qv) / $qv}]]}]
        append md [format "| %s | %.4f | %.4f | %s | %s |\n" $tag [expr {$r * 1e15}] [expr {$f * 1e15}] [expr {$qv eq "" ? "failed" : [format %.4f [expr {$qv * 1e15}]]}] $d]
    } else {
        set why [lindex $t 1]
        regexp {(stopped|killed|Timestep too small|time limit|over)[^|]*} $why why
        regsub {; killed \(pid [0-9]+\)} $why {} why
        append md [format "| %s | stopped: %s (%.0f s) | | %s | - |\n" $tag [string map {| /} [string range $why 0 120]] [lindex $t 2] [expr {$qv eq "" ? "failed" : [format %.4f [expr {$qv * 1e15}]]}]]
    }
    puts [format "%-16s transient %-6s quasi-static %s" $tag [lindex $t 0] [expr {$qv eq "" ? "failed" : [format "%.4f fF" [expr {$qv * 1e15}]]}]]
}

set stopped [lmap {tag path} $cases { expr {[lindex [dict get $tr $tag] 0] eq "ok" ? [continue] : $tag} }]
set ran [lmap {tag path} $cases { expr {[lindex [dict get $tr $tag] 0] eq "ok" ? $tag : [continue]} }]
append md "\nStopped: [join $stopped {, }]. Ran: [join $ran {, }].\n"
if {$stopped eq {kit n_only}} {
    append md "The n-diode (dantenna) alone stops the transient; with its area model's transit time (tt = 700 ns), series resistance, or soft breakdown (nbv = 48.9, or bv moved to 100 V) taken out, each alone, it runs. ngspice books tt x (diode current) as stored charge, and the soft breakdown makes that current (and its charge) grow exponentially with reverse voltage behind a series resistance of rs/area; the quasi-static C(V) shows the same term (the n_only row holds it, the n_tt=0 row does not). Where a transient runs, it agrees with the quasi-static method as the last column shows; sg13g2_antennanp is measured by the quasi-static method, on the kit's models unchanged.\n"
}

# Leakage against gmin.
append md "\n## Leakage by operating point against ngspice's gmin\n\n"
append md "Power every source puts into the cell, -sum(V x I), per state (impulse::passive::leak_job); gmin is the conductance ngspice puts across every junction.\n\n"
append md "| cell | state | gmin 1e-12 (pW) | 1e-15 | 1e-18 | 1e-21 (used) |\n|---|---|---|---|---|---|\n"
set keep $impulse::passive::GMIN
set rows {}
foreach g {1e-12 1e-15 1e-18 1e-21} {
    set impulse::passive::GMIN $g
    foreach c {sg13g2_antennanp sg13g2_sighold} {
        set desc [dict merge [impulse::cell::get $c] [list name $c]]
        set job [impulse::passive::leak_job $desc $corner]
        set res [impulse::engine::run_jobs [list $job] -j $jobs]
        foreach l [dict get [impulse::passive::leak_states $desc $job [dict get $res [dict get $job id]]] leakage] {
            dict lappend rows [list $c [dict get $l when]] [dict get $l value]
        }
    }
}
set impulse::passive::GMIN $keep
dict for {k vals} $rows {
    append md "| [lindex $k 0] | [lindex $k 1] | [join [lmap v $vals { format %.4g [expr {$v * 1e12}] }] { | }] |\n"
    puts [format "leakage %-18s %-4s %s pW" {*}$k [join [lmap v $vals { format %.4g [expr {$v * 1e12}] }] { / }]]
}
# sighold: SH's transient capacitance against the slew of its ramp (the method's slew is the
# grid's second, impulse::char::CAP_SLEW_INDEX).
append md "\n## sg13g2_sighold: SH's capacitance against the ramp's slew\n\n"
append md "The transient charge method (impulse::char::cap_job) at each slew of the delay grid; the Liberty file holds the grid's second (96.6 ps). The charge includes the fight with the weak pair until the loop flips, which lasts as long as the ramp.\n\n"
append md "| slew (ps) | rise (fF) | fall (fF) |\n|---|---|---|\n"
set desc [dict merge [impulse::cell::get sg13g2_sighold] [list name sg13g2_sighold]]
set keep $impulse::char::CAP_SLEW_INDEX
set slews [lindex [impulse::kit::template_index $corner TIMING_DELAY_7x7ds1] 0]
for {set i 0} {$i < [llength $slews]} {incr i} {
    set impulse::char::CAP_SLEW_INDEX $i
    set job [impulse::char::pin_cap_job $desc $corner SH]
    dict set job id [dict get $job id].slew$i
    set s [format %.4g [expr {[lindex $slews $i] * 1e12}]]
    if {[catch {
        set r [dict get [impulse::engine::run_jobs [list $job] -j $jobs] [dict get $job id]]
        impulse::char::pin_caps $job $r
    } c]} {
        regsub {^.*deck.sp: } $c {} c
        append md "| $s | - | - ($c) |\n"
        puts "sighold SH at $s ps: $c"
        continue
    }
    append md [format "| %s | %.3f | %.3f |\n" $s [expr {[dict get $c rise_capacitance] * 1e15}] [expr {[dict get $c fall_capacitance] * 1e15}]]
    puts [format "sighold SH at %s ps: rise %.3f fF, fall %.3f fF" $s [expr {[dict get $c rise_capacitance] * 1e15}] [expr {[dict get $c fall_capacitance] * 1e15}]]
}
set impulse::char::CAP_SLEW_INDEX $keep
if {[regexp {wrong sign} $md]} {
    append md "\nWhere the fall reads the wrong sign, SH's source takes in more charge during the ramp than it gives: the weak p-device pushes current into the falling driver for as long as the ramp lasts, more than the node's own charge; the method refuses it rather than write a negative capacitance.\n"
}
impulse::util::write_atomic $out $md
puts "passive bench: wrote $out"
