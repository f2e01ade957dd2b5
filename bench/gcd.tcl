# bench/gcd.tcl -- a real design on our library beside the kit's: the OpenROAD flow's gcd
# ($FLOW_HOME/designs/src/gcd/gcd.v, its ihp-sg13g2 constraint.sdc: 2.8 ns clock, 20% I/O
# delays) synthesized by Yosys (scripts/gcd_yosys.tcl: synth, dfflibmap, abc choosing among
# every cell, tie cells) onto our merged library and onto the kit's, each timed in OpenSTA
# (scripts/gcd_sta.tcl, no wire load); then the kit-mapped netlist timed with both libraries
# (the same cells, only the tables differ). Prints the figures and writes reports/gcd.md.
#   tclsh bench/gcd.tcl ?-corner tt? ?-report FILE?
# Fails (one line) when OpenSTA or Yosys warns about our library or a cell is unmapped.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

proc run_sta {lib net top sdc} {
    set ::env(IMPULSE_LIB) $lib; set ::env(IMPULSE_NETLIST) $net; set ::env(IMPULSE_TOP) $top; set ::env(IMPULSE_SDC) $sdc
    set rc [catch {exec sta -no_init -no_splash -exit [file join $::root scripts gcd_sta.tcl] 2>@1} out]
    set warn [lsearch -all -inline -regexp [split $out \n] {Warning|Error}]
    if {$rc || ![regexp {impulse-gcd-sta: done} $out]} { impulse::util::fail 1403 "sta on $net with $lib: [string range $out 0 300]" }
    set arr {}
    foreach {- t} [regexp -all -inline {\s([-0-9.]+)\s+data arrival time} $out] { lappend arr $t }
    regexp {wns max ([-0-9.]+)} $out -> wns
    regexp {tns max ([-0-9.]+)} $out -> tns
    regexp {Startpoint: (\S+).*?Endpoint: (\S+)} $out -> sp ep
    # Each path prints its arrival twice (in the path, then negated in the slack sum).
    return [dict create max [lindex $arr 0] min [lindex $arr 2] wns $wns tns $tns warnings $warn path "$sp -> $ep" report $out]
}

proc main {argv} {
    set corner tt
    set report [file join $::root reports gcd.md]
    foreach {k v} $argv {
        switch -- $k { -corner { set corner $v } -report { set report $v } default { impulse::util::fail 0002 "gcd: unknown option $k" } }
    }
    if {![info exists ::env(FLOW_HOME)]} { impulse::util::fail 1404 "gcd: FLOW_HOME is not set (the OpenROAD flow's folder)" }
    set rtl [file join $::env(FLOW_HOME) designs src gcd gcd.v]
    set sdc [file join $::env(FLOW_HOME) designs ihp-sg13g2 gcd constraint.sdc]
    set ours [file join $::root build $corner impulse_$corner.lib]
    if {![file exists $ours]} { impulse::util::fail 0011 "$ours: not found (make merge CORNER=$corner)" }
    set kit [impulse::kit::liberty [dict get [impulse::kit::corner $corner] liberty]]
    set dir [impulse::util::workdir [list gcd $corner]]
    set y(ours) [impulse::bench::yosys_design $ours $rtl gcd $dir ours]
    set y(kit) [impulse::bench::yosys_design $kit $rtl gcd $dir kit]
    set s(ours) [run_sta $ours [dict get $y(ours) netlist] gcd $sdc]
    set s(kit) [run_sta $kit [dict get $y(kit) netlist] gcd $sdc]
    set s(cross) [run_sta $ours [dict get $y(kit) netlist] gcd $sdc]
    if {[llength [dict get $s(ours) warnings]] || [llength [dict get $s(cross) warnings]]} {
        impulse::util::fail 1405 "gcd: OpenSTA warns on our library: [lindex [concat [dict get $s(ours) warnings] [dict get $s(cross) warnings]] 0]"
    }
    set nours [tcl::mathop::+ {*}[dict values [dict get $y(ours) cells]]]
    set nkit [tcl::mathop::+ {*}[dict values [dict get $y(kit) cells]]]
    set md "# gcd on our library and on the kit's ($corner)\n\n"
    append md "    tclsh bench/gcd.tcl -corner $corner    (after make merge CORNER=$corner)\n\n"
    append md "The OpenROAD flow's gcd (\$FLOW_HOME/designs/src/gcd/gcd.v), its ihp-sg13g2 constraint.sdc\n"
    append md "(2.8 ns clock, 20% input/output delays), synthesized by Yosys with the same script onto each\n"
    append md "library (scripts/gcd_yosys.tcl: synth -flatten, dfflibmap, abc over every cell, tie cells) and\n"
    append md "timed in OpenSTA with no wire load (scripts/gcd_sta.tcl). OpenSTA printed no warning on ours.\n\n"
    append md "| | ours | kit | ours/kit |\n|---|---|---|---|\n"
    append md [format "| cells | %d | %d | %+.1f%% |\n" $nours $nkit [expr {100.0 * ($nours - $nkit) / $nkit}]]
    append md [format "| area (um^2) | %.1f | %.1f | %+.1f%% |\n" [dict get $y(ours) area] [dict get $y(kit) area] [expr {100.0 * ([dict get $y(ours) area] / [dict get $y(kit) area] - 1)}]]
    foreach {k label} {max "worst setup arrival (ns)" min "worst hold arrival (ns)" wns "setup WNS (ns)" tns "setup TNS (ns)"} {
        set a [dict get $s(ours) $k]; set b [dict get $s(kit) $k]
        append md [format "| %s | %.4f | %.4f | %s |\n" $label $a $b [expr {$b != 0 ? [format %+.1f%% [expr {100.0 * ($a / $b - 1)}]] : "-"}]]
    }
    append md "\nThe kit-mapped netlist timed with each library (the same cells and nets; only the tables\n"
    append md "and pin capacitances differ):\n\n| | ours | kit | ours/kit |\n|---|---|---|---|\n"
    foreach {k label} {max "worst setup arrival (ns)" min "worst hold arrival (ns)"} {
        set a [dict get $s(cross) $k]; set b [dict get $s(kit) $k]
        append md [format "| %s | %.4f | %.4f | %+.1f%% |\n" $label $a $b [expr {100.0 * ($a / $b - 1)}]]
    }
    append md "\nWorst setup path, ours: [dict get $s(ours) path]; kit: [dict get $s(kit) path].\n\n"
    append md "Cell mix (count), ours beside the kit's:\n\n| cell | ours | kit |\n|---|---|---|\n"
    foreach c [lsort -unique [concat [dict keys [dict get $y(ours) cells]] [dict keys [dict get $y(kit) cells]]]] {
        set a [expr {[dict exists $y(ours) cells $c] ? [dict get $y(ours) cells $c] : 0}]
        set b [expr {[dict exists $y(kit) cells $c] ? [dict get $y(kit) cells $c] : 0}]
        append md "| $c | $a | $b |\n"
    }
    impulse::util::write_atomic $report $md
    puts $md
}

if {[catch {main $argv} msg opts]} {
    if {[dict get $opts -errorcode] eq "IMPULSE"} { puts stderr "gcd: $msg"; exit 1 }
    puts stderr "gcd: internal error: $::errorInfo"; exit 3
}
