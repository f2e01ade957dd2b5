# Liberty: the header parsed from the kit, the writer on synthetic results, merge, and
# the OpenSTA / Yosys checks. No table value here comes from the kit.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require impulse
source [file join $here helpers.tcl]
source [file join $here cases liberty synthetic.tcl]

testConstraint sta [llength [auto_execok sta]]
testConstraint yosys [llength [auto_execok yosys]]

set corner typ_1p20V_25C
set tmp [file join [impulse::util::workdir tests] liberty-[pid]]
file mkdir $tmp

# The kit header, read here with plain regexps (not our parser), to compare against.
set kittext [impulse::util::read_file [impulse::kit::liberty $corner]]
set kithead [string range $kittext 0 [string first "\n  cell (" $kittext]]
proc kit_attr {name} {
    regexp -line "^\\s*$name\\s*:\\s*(\[^;\]*);" $::kithead -> v
    return [string trim $v {" }]
}
proc kit_index {template idx} {
    set start [string first "($template)" $::kithead]
    set body [string range $::kithead $start [string first "\n  \}" $::kithead $start]]
    regexp "$idx \\(\"(\[^\"\]*)\"\\)" $body -> v
    return [lmap x [split $v ,] {string trim $x}]
}

# One library per cell from synthetic results, and one with every optional group.
set files {}
foreach c [impulse::cell::names] {
    lappend files [impulse::liberty::write_cell $c $corner [synthetic_results $c] [file join $tmp $c.lib]]
}
set extra [impulse::liberty::write_cell sg13g2_dfrbp_1 $corner [synthetic_results sg13g2_dfrbp_1 1] \
               [file join $tmp extra dfrbp_1_extra.lib]]
set invtext [impulse::util::read_file [file join $tmp sg13g2_inv_1.lib]]
set inv [lindex [impulse::liberty::parse $invtext] 0]

# The written library's simple attribute NAME (unquoted).
proc lib_attr {lib name} { impulse::liberty::value [lindex $lib 3] $name }
# The cell group, a pin group, and a table's numbers in a parsed one-cell library.
proc cell_of {lib} { lindex [impulse::liberty::find [lindex $lib 3] g cell] 0 }
proc pin_of {lib pin} { lindex [impulse::liberty::find [lindex [cell_of $lib] 3] g pin $pin] 0 }
proc table_of {group name} {
    set t [lindex [impulse::liberty::find [lindex $group 3] g $name] 0]
    set v [lindex [impulse::liberty::find [lindex $t 3] c values] 0 2]
    lmap row $v { impulse::liberty::numbers $row }
}

foreach a {delay_model time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
           input_threshold_pct_fall input_threshold_pct_rise output_threshold_pct_fall
           output_threshold_pct_rise slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
           slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise slew_derate_from_library
           nom_process nom_temperature nom_voltage default_operating_conditions} {
    test liberty-header-$a "header $a equals the kit's" -body {
        expr {[lib_attr $inv $a] eq [kit_attr $a] && [kit_attr $a] ne ""}
    } -result 1
}

test liberty-1.50 {capacitive_load_unit is the kit's, and 1 pF in SI} -body {
    list [lindex [impulse::liberty::find [lindex $inv 3] c capacitive_load_unit] 0 2] \
        [dict get [impulse::liberty::header $corner] scale cap]
} -result {{1 pf} 1e-12}

test liberty-1.51 {delay grid: the kit template's index_1 in s, index_2 in F} -body {
    set g [impulse::liberty::grid delay $corner]
    concat [dict get $g index_1] [dict get $g index_2]
} -match numbers -result [concat [lmap x [kit_index TIMING_DELAY_7x7ds1 index_1] {expr {$x*1e-9}}] \
                                 [lmap x [kit_index TIMING_DELAY_7x7ds1 index_2] {expr {$x*1e-12}}]]

test liberty-1.52 {constraint, mpw and passive grids are the kit's, in s} -body {
    concat [dict get [impulse::liberty::grid constraint $corner] index_1] \
        [dict get [impulse::liberty::grid constraint $corner] index_2] \
        [dict get [impulse::liberty::grid mpw $corner] index_1] \
        [dict get [impulse::liberty::grid passive $corner] index_1]
} -match numbers -result [lmap x [concat [kit_index CONSTRAINT_4x4 index_1] [kit_index CONSTRAINT_4x4 index_2] \
                                  [kit_index mpw_CONSTRAINT_4x4 index_1] [kit_index passive_POWER_7x1ds1 index_1]] {expr {$x*1e-9}}]

test liberty-1.53 {operating conditions and the Zero wire load are copied from the header, no other wire load} -body {
    set oc [lindex [impulse::liberty::find [lindex $inv 3] g operating_conditions] 0]
    list [lindex $oc 2] [impulse::liberty::value [lindex $oc 3] voltage] \
        [llength [impulse::liberty::find [lindex $inv 3] g wire_load]] \
        [lindex [impulse::liberty::find [lindex $inv 3] g wire_load] 0 2]
} -result [list [kit_attr default_operating_conditions] [kit_attr nom_voltage] 1 {{"Zero"}}]

test liberty-1.54 {voltage_map VDD at nom_voltage and VSS at 0} -body {
    lmap n [impulse::liberty::find [lindex $inv 3] c voltage_map] { lindex $n 2 }
} -result [list [list VDD [kit_attr nom_voltage]] {VSS 0}]

test liberty-1.55 {header takes the kit library name as well as the corner} -body {
    string equal [impulse::liberty::header sg13g2_stdcell_$corner] [impulse::liberty::header $corner]
} -result 1

test liberty-1.56 {a corner the kit does not ship is a one-line error} -body {
    impulse::liberty::header nosuch_0p00V_0C
} -returnCodes error -match glob -result {*sg13g2_stdcell_nosuch_0p00V_0C.lib: file not found or not readable}

test liberty-2.1 {inv_1 area is the LEF SIZE product} -body {
    lib_attr [cell_of $inv] area
} -match numbers -result [expr {1.44 * 3.78}]

test liberty-2.2 {cell_rise is the synthetic ramp converted to ns (corner values)} -body {
    set t [table_of [lindex [impulse::liberty::find [lindex [pin_of $inv Y] 3] g timing] 0] cell_rise]
    list [lindex $t 0 0] [lindex $t end end]
} -match numbers -result [list [expr {(20e-12 + 0.3*18.6e-12 + 4e3*1e-15)/1e-9}] \
                               [expr {(20e-12 + 0.3*2.5074e-9 + 4e3*0.3e-12)/1e-9}]]

test liberty-2.3 {input capacitance in pF: max of rise and fall, plus both} -body {
    set p [lindex [pin_of $inv A] 3]
    lmap a {capacitance rise_capacitance fall_capacitance} { impulse::liberty::value $p $a }
} -match numbers -result {0.0015 0.0015 0.0014}

test liberty-2.4 {outputs: function, max_capacitance = largest grid load, related pg pins} -body {
    set p [lindex [pin_of $inv Y] 3]
    lmap a {function max_capacitance related_power_pin related_ground_pin} { impulse::liberty::value $p $a }
} -result {!A 0.3 VDD VSS}

test liberty-2.5 {every per-cell file is under 50 KB} -body {
    lmap f [concat $files $extra] { if {[file size $f] < 50000} continue; set f }
} -result {}

test liberty-2.5a {fit_text: a file under the limit is left alone, one at it is indented one space a level} -body {
    set t "library (x) {\n  cell (y) {\n    area : 1;\n  }\n}\n"
    set saved $impulse::constraint::FILE_LIMIT
    try {
        set impulse::constraint::FILE_LIMIT 1000
        set a [impulse::liberty::fit_text $t]
        set impulse::constraint::FILE_LIMIT [string length $t]
        set b [impulse::liberty::fit_text $t]
    } finally { set impulse::constraint::FILE_LIMIT $saved }
    list [expr {$a eq $t}] $b [expr {[impulse::liberty::parse $b] eq [impulse::liberty::parse $t]}]
} -result [list 1 "library (x) {\n cell (y) {\n  area : 1;\n }\n}\n" 1]

test liberty-2.6 {a clear arc has only fall tables; its sense is positive_unate} -body {
    set lib [lindex [impulse::liberty::parse [impulse::util::read_file [file join $tmp sg13g2_dfrbp_1.lib]]] 0]
    foreach t [impulse::liberty::find [lindex [pin_of $lib Q] 3] g timing] {
        if {[impulse::liberty::value [lindex $t 3] timing_type] eq "clear"} {
            return [list [impulse::liberty::value [lindex $t 3] timing_sense] [lmap n [lindex $t 3] { if {[lindex $n 0] eq "g"} { lindex $n 1 } else continue }]]
        }
    }
} -result {positive_unate {cell_fall fall_transition}}

test liberty-2.7 {optional groups are written: internal power, leakage, setup/hold/min_pulse_width} -body {
    set lib [lindex [impulse::liberty::parse [impulse::util::read_file $extra]] 0]
    set c [lindex [cell_of $lib] 3]
    list [impulse::liberty::value $c cell_leakage_power] \
        [llength [impulse::liberty::find $c g leakage_power]] \
        [llength [impulse::liberty::find [lindex [pin_of $lib Q] 3] g internal_power]] \
        [llength [impulse::liberty::find [lindex [pin_of $lib D] 3] g internal_power]] \
        [lmap t [impulse::liberty::find [lindex [pin_of $lib D] 3] g timing] { impulse::liberty::value [lindex $t 3] timing_type }] \
        [lmap t [impulse::liberty::find [lindex [pin_of $lib CLK] 3] g timing] { impulse::liberty::value [lindex $t 3] timing_type }]
} -result {120 1 2 1 {setup_rising hold_rising} min_pulse_width}

test liberty-2.8 {internal power in pJ (1 pF x 1 V^2)} -body {
    set lib [lindex [impulse::liberty::parse [impulse::util::read_file $extra]] 0]
    lindex [table_of [lindex [impulse::liberty::find [lindex [pin_of $lib Q] 3] g internal_power] 0] rise_power] 0 0
} -match numbers -result [expr {(2e-15 + 1e-6*18.6e-12 + 0.01*1e-15)/1e-12}]

test liberty-3.1 {OpenSTA reads every per-cell file with no warning} -constraints sta -body {
    impulse::liberty::sta_check $files
} -result [llength $files]

test liberty-3.2 {OpenSTA reads the file with every optional group with no warning} -constraints sta -body {
    impulse::liberty::sta_check [list $extra]
} -result 1

test liberty-3.3 {a malformed file gets a one-line error from the sta check} -constraints sta -body {
    set bad [file join $tmp bad.lib]
    impulse::util::write_atomic $bad [string map {"cell_rise (TIMING_DELAY_7x7ds1)" "cell_rise (NO_SUCH_TEMPLATE)"} $invtext]
    catch {impulse::liberty::sta_check [list $bad]} msg
    list [string match "IMPULSE-0813 sta read_liberty: *NO_SUCH_TEMPLATE*" $msg] [string first \n $msg]
} -result {1 -1}

test liberty-3.4 {a truncated file gets a one-line error from the sta check} -constraints sta -body {
    set bad [file join $tmp cut.lib]
    impulse::util::write_atomic $bad [string range $invtext 0 [expr {[string length $invtext] / 2}]]
    catch {impulse::liberty::sta_check [list $bad]} msg
    list [regexp {^IMPULSE-0813 sta read_liberty: .*(Error|Warning)} $msg] [string first \n $msg]
} -result {1 -1}

test liberty-4.1 {merge: one header, every cell, reads clean in OpenSTA} -constraints sta -body {
    set m [impulse::liberty::merge $corner $files [file join $tmp merged impulse_$corner.lib]]
    set lib [impulse::liberty::parse [impulse::util::read_file $m]]
    list [llength $lib] [llength [impulse::liberty::find [lindex $lib 0 3] a time_unit]] \
        [lsort [lmap c [impulse::liberty::find [lindex $lib 0 3] g cell] { lindex $c 2 0 }]] \
        [impulse::liberty::sta_check [list $m]]
} -result [list 1 1 [impulse::cell::names] 1]

test liberty-4.2 {merge refuses a cell found twice} -body {
    impulse::liberty::merge $corner [lrange $files 0 1] [file join $tmp twice.lib]
    impulse::liberty::merge $corner [concat [lrange $files 0 1] [lindex $files 0]] [file join $tmp twice.lib]
} -returnCodes error -match glob -result "*: cell [file rootname [file tail [lindex $files 0]]] is already in another file"

test liberty-4.3 {merge refuses a file of another corner} -body {
    impulse::liberty::merge slow_1p08V_125C [lrange $files 0 0] [file join $tmp slow.lib]
} -returnCodes error -match glob -result {*library impulse_typ_1p20V_25C is not impulse_slow_1p08V_125C}

test liberty-4.4 {a per-cell file carries only the templates its tables use; merge puts the kit's set back} -body {
    set used {}
    foreach f [lrange $files 0 0] {
        set lib [lindex [impulse::liberty::parse [impulse::util::read_file $f]] 0]
        set used [lsort [lmap n [lindex $lib 3] { if {[lindex $n 1] in {lu_table_template power_lut_template}} { lindex $n 2 0 } else continue }]]
    }
    set m [impulse::liberty::merge $corner $files [file join $tmp merged4.lib]]
    set all [lmap n [lindex [impulse::liberty::parse [impulse::util::read_file $m]] 0 3] { if {[lindex $n 1] in {lu_table_template power_lut_template}} { lindex $n 2 0 } else continue }]
    list [expr {[llength $used] < [llength $all]}] [expr {[llength [lmap u $used { if {$u in $all} { set u } else continue }]] == [llength $used]}] \
        [llength [lsearch -all $all TIMING_DELAY_7x7ds1]]
} -result {1 1 1}

test liberty-4.5 {merge still refuses a file whose header differs in anything but left-out templates} -body {
    set bad [file join $tmp hdr_bad.lib]
    impulse::util::write_atomic $bad [string map {"slew_upper_threshold_pct_rise : 80" "slew_upper_threshold_pct_rise : 90"} [impulse::util::read_file [lindex $files 0]]]
    impulse::liberty::merge $corner [list $bad] [file join $tmp hdr_bad_merged.lib]
} -returnCodes error -match glob -result {*hdr_bad.lib: header differs from the * kit header*}

test liberty-5.1 {Yosys maps the flop, latch and inverter onto dfrbp_1, dlhq_1 and inv_1} -constraints yosys -body {
    set cells {sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_buf_1}
    set m [impulse::liberty::merge $corner [lmap c $cells { file join $tmp $c.lib }] [file join $tmp ymap.lib]]
    lsort -stride 2 [impulse::liberty::yosys_map $m]
} -result {sg13g2_dfrbp_1 1 sg13g2_dlhq_1 1 sg13g2_inv_1 1}

test liberty-6.1 {a writer failing midway leaves the old file intact, with no temp file} -body {
    set path [file join $tmp keep sg13g2_inv_1.lib]
    impulse::liberty::write_cell sg13g2_inv_1 $corner [synthetic_results sg13g2_inv_1] $path
    set before [impulse::util::read_file $path]
    set r [synthetic_results sg13g2_inv_1]
    set arc [lindex [dict get $r arcs] 0]
    dict set arc cell_fall [lreplace [dict get $arc cell_fall] end end [lreplace [lindex [dict get $arc cell_fall] end] end end NaN]]
    dict set r arcs [list $arc]
    set rc [catch {impulse::liberty::write_cell sg13g2_inv_1 $corner $r $path} msg]
    list $rc $msg [string equal $before [impulse::util::read_file $path]] [glob -nocomplain $path.tmp*]
} -result {1 {IMPULSE-0806 liberty: 'NaN' is not a finite number} 1 {}}

test liberty-6.2 {write_atomic failing while writing leaves the old file intact} -body {
    set path [file join $tmp keep old.txt]
    impulse::util::write_atomic $path "old\n"
    # A puts that fails stands in for a disk failing in the middle of the write.
    rename ::puts ::puts_ok
    proc ::puts {args} { error "disk full" }
    set rc [catch {impulse::util::write_atomic $path "new\n"} msg]
    rename ::puts {}
    rename ::puts_ok ::puts
    list $rc [string equal $msg "IMPULSE-0104 $path: cannot write: disk full"] [impulse::util::read_file $path] [glob -nocomplain $path.tmp*]
} -result [list 1 1 "old\n" {}]

test liberty-6.3 {results missing an input's capacitance are refused, naming the pin} -body {
    set r [synthetic_results sg13g2_nand2_1]
    dict unset r pins B
    impulse::liberty::write_cell sg13g2_nand2_1 $corner $r [file join $tmp never.lib]
} -returnCodes error -result {IMPULSE-0808 liberty: sg13g2_nand2_1: results have no rise/fall capacitance for input B}

test liberty-6.4 {a table of the wrong shape is refused} -body {
    set r [synthetic_results sg13g2_inv_1]
    set arc [lindex [dict get $r arcs] 0]
    dict set arc cell_rise [lrange [dict get $arc cell_rise] 1 end]
    dict set r arcs [list $arc]
    impulse::liberty::write_cell sg13g2_inv_1 $corner $r [file join $tmp never.lib]
} -returnCodes error -result {IMPULSE-0807 liberty: sg13g2_inv_1: arc A->Y cell_rise: 6 rows, expected 7}

test liberty-7.1 {the parser reports a malformed file on one line with its line number} -body {
    set f [file join $here cases liberty malformed.lib]
    impulse::liberty::parse [impulse::util::read_file $f] malformed.lib
} -returnCodes error -result "IMPULSE-0802 malformed.lib:4: unexpected '\}' in the arguments of 'b'"

test liberty-7.2 {parse and render round-trip a written file} -body {
    string equal [join [lmap n [impulse::liberty::parse $invtext] {impulse::liberty::render $n}] ""] \
        [string range $invtext [expr {[string first \n $invtext] + 1}] end]
} -result 1

# ---------------------------------------------------------------- committed drive-strength pairs
# lib_timing PATH CELL -- {groups rise} of the committed file: the sorted list of its timing
# groups {pin related_pin timing_type when}, and for Q<-CLK the rise_transition row at the
# smallest slew with its load axis, {loads values} (F, s).
proc lib_timing {path cell} {
    set nodes [impulse::liberty::parse [impulse::util::read_file $path] $path]
    set c [lindex [impulse::liberty::find [lindex [impulse::liberty::find $nodes g library] 0 3] g cell $cell] 0 3]
    set groups {}; set rise {}
    foreach p [impulse::liberty::find $c g pin] {
        foreach g [impulse::liberty::find [lindex $p 3] g timing] {
            set k [lindex $g 3]
            set rel [impulse::liberty::value $k related_pin]; set tt [impulse::liberty::value $k timing_type]
            lappend groups [list [lindex $p 2 0] $rel $tt [impulse::liberty::value $k when]]
            if {[lindex $p 2 0] eq "Q" && $rel eq "CLK" && [impulse::liberty::value $k when] eq ""} {
                set tg [lindex [impulse::liberty::find $k g rise_transition] 0]
                set tab [lindex $tg 3]
                set ix [impulse::liberty::find $tab c index_2]
                # Without an index_2 of its own, the table's template holds the axis.
                if {![llength $ix]} { set ix [impulse::liberty::find [lindex [impulse::liberty::find [lindex [impulse::liberty::find $nodes g library] 0 3] g lu_table_template [lindex $tg 2 0]] 0 3] c index_2] }
                set loads [lmap x [impulse::liberty::numbers [lindex $ix 0 2 0]] { expr {$x * 1e-12} }]
                set row [lmap x [impulse::liberty::numbers [lindex [impulse::liberty::find $tab c values] 0 2 0]] { expr {$x * 1e-9} }]
                set rise [list $loads $row]
            }
        }
    }
    return [list [lsort $groups] $rise]
}
# lerp AXIS VALUES X -- VALUES linear in X between the two points of AXIS around it.
proc lerp {axis vals x} {
    for {set i 0} {$i < [llength $axis] - 2 && [lindex $axis [expr {$i + 1}]] < $x} {incr i} {}
    set x0 [lindex $axis $i]; set x1 [lindex $axis [expr {$i + 1}]]
    set y0 [lindex $vals $i]; set y1 [lindex $vals [expr {$i + 1}]]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}
set i 0
foreach {one two} {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfrbp_1 sg13g2_sdfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfrbpq_2} {
    test liberty-8.[incr i] "$two (committed): OpenSTA reads it clean, the timing groups of $one, a stronger Q (rise transition at $one's largest load under 70% of $one's)" -constraints sta -body {
        set p1 [file join $::impulse::root liberty tt $one.lib]; set p2 [file join $::impulse::root liberty tt $two.lib]
        lassign [lib_timing $p1 $one] g1 r1
        lassign [lib_timing $p2 $two] g2 r2
        set lmax [lindex $r1 0 end]
        set t1 [lindex $r1 1 end]
        set t2 [lerp {*}$r2 $lmax]
        list [impulse::liberty::sta_check [list $p2]] [expr {$g1 eq $g2}] [expr {[llength $g2] > 0}] [expr {$t2 < 0.7 * $t1}] [expr {[file size $p2] < 51200}]
    } -result {1 1 1 1 1}
}

file delete -force $tmp
cleanupTests
