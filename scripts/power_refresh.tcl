# Re-characterise cells without re-measuring their constraints (issue 20: the power states
# change nothing a constraint deck runs): characterise CELLS with -constraints 0 into a work
# folder, then put into each file the constraint timing groups of the existing
# liberty/CORNER/<cell>.lib (each input pin's, after its internal_power groups, where
# impulse::liberty::write_cell puts them) and its criterion comment. Where the file would reach
# impulse::constraint::FILE_LIMIT, it is indented one space a level (impulse::liberty::fit_text),
# then leakage states merge within the power bound, then refined constraint tables go back on
# their grid, least needed first, each reported with its cost.
# `impulse power-refresh ?-j N? CELL ...` (bin/impulse, which sets `jobs` and `cells` and sources
# this file at the global level).
set corner tt
set lib [dict get [impulse::kit::corner $corner] liberty]
set tmp [impulse::util::workdir [list power_refresh $corner]]
impulse::char::write_library $cells $corner $tmp -constraints 0 {*}$jobs
foreach cell $cells {
    set old [file join $root liberty $corner $cell.lib]
    set new [file join $tmp $cell.lib]
    set otext [impulse::util::read_file $old]
    if {![regexp {^/\* (.*?) \*/\n} $otext -> comment]} { impulse::util::fail 0050 "$old: no criterion comment on top" }
    set ocell [lindex [impulse::liberty::parse $otext $old] 0 3]
    set ocell [lindex [lmap n $ocell { expr {[lindex $n 0] eq "g" && [lindex $n 1] eq "cell" ? $n : [continue]} }] 0]
    set cons {}
    foreach pn [lindex $ocell 3] {
        if {[lindex $pn 0] ne "g" || [lindex $pn 1] ne "pin"} continue
        dict set cons [impulse::liberty::unq [lindex $pn 2 0]] [lmap x [lindex $pn 3] {
            expr {[lindex $x 0] eq "g" && [lindex $x 1] eq "timing" && [impulse::constraint::is_constraint_group $x] ? $x : [continue]}
        }]
    }
    set ncells {}
    foreach n [lindex [impulse::liberty::parse [impulse::util::read_file $new] $new] 0 3] {
        if {[lindex $n 0] ne "g" || [lindex $n 1] ne "cell"} continue
        set ck [lmap pn [lindex $n 3] {
            if {[lindex $pn 0] eq "g" && [lindex $pn 1] eq "pin" && [dict exists $cons [impulse::liberty::unq [lindex $pn 2 0]]]} {
                list g pin [lindex $pn 2] [concat [lindex $pn 3] [dict get $cons [impulse::liberty::unq [lindex $pn 2 0]]]]
            } else { set pn }
        }]
        # The 50 KB rule: leakage states merged within the power bound first
        # (impulse::power::fit_leakage_node, as impulse::char::fit_leakage), then refined
        # constraint tables back on their grid, the one that costs least first
        # (impulse::constraint::fit_node; the cost, measured on the values the refinement
        # added, is reported here).
        set render [list apply {{lib comment c} { impulse::liberty::fit_text [string cat "/* $comment */\n" [impulse::liberty::render_library $lib [list $c] 1]] }} $lib $comment]
        lassign [impulse::power::fit_leakage_node [list g cell [lindex $n 2] $ck] $render] c n0 n1
        if {$n1 < $n0} { puts stderr "power_refresh: $cell: $n0 leakage states written as $n1 for the 50 KB rule (states that differ in one pin merged where each is within [expr {100 * $impulse::power::LEAK_MERGE_REL}]% of the value written)" }
        lassign [impulse::constraint::fit_node $c $lib $render] c taken
        foreach t $taken {
            lassign $t what gain err
            puts stderr [format "power_refresh: %s: %s back on the grid for the 50 KB rule (the grid table misses the refinement's values by up to %.2f ps, %.2f x the direct checks' tolerance)" $cell $what [expr {$err * 1e12}] $gain]
        }
        lappend ncells $c
    }
    impulse::util::write_atomic $old [impulse::liberty::fit_text "/* $comment */\n[impulse::liberty::render_library $lib $ncells 1]"]
    puts stderr "power_refresh: wrote $old ([file size $old] bytes)"
}
