# bench/corners.tcl -- which model section of cornerMOSlv.lib each shipped Liberty corner was
# made with, measured: sg13g2_inv_1 A->Y rise and fall at four points of the kit's grid
# (slews 96.6 ps and 0.64 ns x loads 23.4 and 108 fF), simulated at every corner's voltage and
# temperature (read from its Liberty header) with every section (mos_tt, mos_ss, mos_ff,
# mos_sf, mos_fs). For each corner other than tt the section is the one whose delay ratios to
# our tt run match the kit's ratios (its table at that corner over its typ_1p20V table) best
# (mean |ours/kit - 1| over the 8 delays); for tt, the one closest to the kit's absolute
# delays. Beside each section it stores the corner's slowness: the largest of the 8 delay ratios
# (the chosen section at that corner over mos_tt at tt; 1 at tt), by which
# impulse::char::window_scale stretches the sessions' time windows (the probes here run with
# the tt windows: the bench's corners carry no slowness). Writes corners/sections.tcl (read by
# impulse::kit::corner) and reports/corners.md.
#   tclsh bench/corners.tcl ?-j N?
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

proc main {argv} {
    set jobsopt {}
    foreach {k v} $argv { switch -- $k { -j { set jobsopt [list -j $v] } default { impulse::util::fail 0002 "corners: unknown option $k" } } }
    set cell sg13g2_inv_1
    set desc [dict merge [impulse::cell::get $cell] [list name $cell]]
    set sections {mos_tt mos_ss mos_ff mos_sf mos_fs}
    set corners [dict keys [impulse::kit::corner_map]]
    # The kit's grid points (its 7x7 template: slews 1 and 4, loads 1 and 4, 0-based).
    lassign [impulse::kit::template_index tt TIMING_DELAY_7x7ds1] slews loads
    set pts {}
    foreach si {1 4} { foreach li {1 4} { lappend pts [list [lindex $slews $si] [lindex $loads $li]] } }
    set jobs {}
    foreach c $corners {
        foreach s $sections {
            set probe probe_${c}_$s
            dict set impulse::kit::extra $probe [dict create liberty [dict get [impulse::kit::corner_map] $c liberty] model $s]
            foreach dir {rise fall} {
                set j [impulse::char::arc_job $desc $probe 0 $dir $pts]
                dict set j corner $c; dict set j section $s
                lappend jobs $j
            }
        }
    }
    set res [impulse::engine::run_jobs $jobs {*}$jobsopt]
    # Our delays: ours(corner, section) = list of 8 delays (rise points then fall points).
    foreach j $jobs {
        set vals [impulse::char::point_values $j [dict get $res [dict get $j id]] $desc]
        dict lappend ours([dict get $j corner]) [dict get $j section] {*}[lmap v $vals { lindex $v 0 }]
    }
    # The kit's delays at the same points.
    foreach c $corners {
        set e [impulse::compare::tables [impulse::compare::kit_cell probe_${c}_mos_tt $cell] probe_${c}_mos_tt]
        set kit($c) {}
        foreach t {cell_rise cell_fall} {
            set tab [lsearch -inline -exact -index 0 [lmap x $e { list [dict get $x table] $x }] $t]
            set tab [lindex $tab 1]
            foreach p $pts {
                lassign $p s l
                lappend kit($c) [impulse::compare::interp [dict get $tab index_1] [dict get $tab index_2] [dict get $tab values] $s $l]
            }
        }
    }
    set base [dict get $ours(tt) mos_tt]
    set chosen {}
    set md "# Model section per corner (measured)\n\n    tclsh bench/corners.tcl -j 4\n\n"
    append md "sg13g2_inv_1 A->Y cell_rise and cell_fall at slews 96.6 ps and 0.641 ns x loads 23.4 and 108 fF,\n"
    append md "simulated at each corner's voltage and temperature (its Liberty header) with each model\n"
    append md "section. For a corner other than tt the figure is the mean |r_ours / r_kit - 1| of the\n"
    append md "8 delay ratios to tt (ours: that section at that corner over mos_tt at tt; kit: its table\n"
    append md "at that corner over its typ_1p20V_25C table); for tt, the mean |ours / kit - 1| of the\n"
    append md "delays themselves. The smallest figure (bold) chooses the section (corners/sections.tcl).\n"
    append md "Slowness: the largest of the 8 delay ratios of the chosen section at that corner to mos_tt\n"
    append md "at tt (1 at tt); the sessions' time windows sized at tt are stretched by it where it is\n"
    append md "above 1 (impulse::char::window_scale).\n\n"
    append md "| corner | kit Liberty | V | T (C) | [join $sections { | }] | chosen | slowness |\n|---|---|---|---|[string repeat ---| [llength $sections]]---|---|\n"
    foreach c $corners {
        set cc [impulse::kit::corner_map]
        set lib [dict get $cc $c liberty]
        dict set impulse::kit::extra probe_x [dict create liberty $lib model mos_tt]
        set cd [impulse::kit::corner probe_x]
        set row {}; set best {}; set bv Inf
        foreach s $sections {
            set o [dict get $ours($c) $s]
            set sum 0.0
            foreach a $o b $base k $kit($c) kt $kit(tt) {
                if {$c eq "tt"} { set sum [expr {$sum + abs($a / $k - 1)}] } else {
                    set sum [expr {$sum + abs(($a / $b) / ($k / $kt) - 1)}]
                }
            }
            set m [expr {$sum / [llength $o]}]
            dict set row $s $m
            if {$m < $bv} { set bv $m; set best $s }
        }
        set slow [tcl::mathfunc::max {*}[lmap a [dict get $ours($c) $best] b $base { expr {$a / $b} }]]
        dict set chosen $c [list $best [format %.4f $slow]]
        append md "| $c | $lib | [dict get $cd voltage] | [dict get $cd temperature] | [join [lmap s $sections { set v [format %.1f%% [expr {100 * [dict get $row $s]}]]; expr {$s eq $best ? "**$v**" : $v} }] { | }] | $best | [format %.4f $slow] |\n"
        puts [format "%-10s %-18s %s -> %s, slowness %.4f" $c $lib [join [lmap s $sections { format "%s %.1f%%" $s [expr {100 * [dict get $row $s]}] }] {, }] $best $slow]
    }
    set text "# Model section of cornerMOSlv.lib per corner, as measured by bench/corners.tcl (the section\n"
    append text "# whose inv_1 delays match the kit's Liberty best; reports/corners.md), and the corner's\n"
    append text "# slowness (the largest inv_1 delay ratio to tt; the time windows scale by it). Written by\n"
    append text "# that script; do not edit by hand.\n# corner section slowness\n"
    dict for {c s} $chosen { append text "$c [join $s]\n" }
    impulse::util::write_atomic [file join $::root corners sections.tcl] $text
    # The hand-written notes section (between the notes markers) is kept, as make check does.
    set rpath [file join $::root reports corners.md]
    if {[file exists $rpath] && [regexp {<!-- notes:begin -->.*<!-- notes:end -->} [impulse::util::read_file $rpath] notes]} {
        append md "\n$notes\n"
    }
    impulse::util::write_atomic $rpath $md
}

if {[catch {main $argv} msg opts]} {
    if {[dict get $opts -errorcode] eq "IMPULSE"} { puts stderr "corners: $msg"; exit 1 }
    puts stderr "corners: internal error: $::errorInfo"; exit 3
}
