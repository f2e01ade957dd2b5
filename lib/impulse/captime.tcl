# impulse::captime -- pin capacitance that times real paths (issue 22), beside the charge
# capacitance that books power.
#
# The charge capacitance (impulse::char::cap_job) is the whole charge the pin's source
# delivers per volt of swing: right for power, but above what a driver sees during the edge
# (median 18% above the timing capacitance below, reports/captime.md). The timing capacitance
# is matched to a real driver: a kit inverter (DRIVER) drives
# a net carrying a companion capacitor (CONDITIONS: the driver's input slew and the companion,
# chosen so the net's 20-80% transition spans the ~30-170 ps of gcd's nets) and either the
# real pin or a plain capacitor from a ladder (LADDER, the same driver, input and companion);
# all in one transient (templates/captime_session.sp). Per case, the capacitor that gives the
# net the same 20-80% transition as the pin (C_tran) and the one that gives the driver the same
# 50%-50% delay (C_delay), each interpolated linearly between ladder rungs; the pin's value is
# C_tran. Why transition-matched: C_tran runs ~12% above C_delay (median; the pin draws more
# of its charge late in the edge), and STA's slews, which every next stage's delay reads, were
# the larger error: on gcd's worst path STA with C_tran is 0.5% from ngspice end to end
# (stages +2% / -15%), with the mean of the two 7% fast, with C_delay 12% fast
# (reports/paths.md, bench/paths.tcl). Both are reported (bench/captime.tcl). Per state of
# the cell's other inputs (every combination for
# a combinational cell; for a sequential one the description's capacitance state and each
# other input flipped from it), the mean over CONDITIONS; per direction of the pin's edge:
#   rise/fall_capacitance        the mean over the states,
#   rise/fall_capacitance_range  the smallest and largest state (OpenSTA takes the largest
#                                on max paths, the smallest on min paths),
#   capacitance                  the larger of rise and fall.
# The receiving cell's outputs carry RX_LOAD each (a net of two or three pins), so a state in
# which the pin switches an output includes the coupling back through it.
#
# Power stays exact (book): OpenSTA's switching power of a net is 0.5*C*VDD^2 per transition
# with C its largest load over rise and fall at the max analysis point (the range maxima); a
# pin costs its driver's supply charge_rise * VDD per rising edge (charge capacitance, per
# cycle charge_rise * VDD^2). The rest, (charge_rise - max(range max rise, range max fall)) *
# VDD^2 per cycle, is added to the rise_power of every internal_power group of the pin
# (OpenSTA adds per input transition the mean of rise_power and fall_power, each group
# weighted by its when's duty, and the whens partition the states). The charge capacitance
# is kept in the file as the pin attribute charge_capacitance (declared with define), so that
# benches can take the booked part back out where they meter the cell alone.
namespace eval ::impulse::captime {
    variable DRIVER sg13g2_inv_1
    # {driver input slew (20-80%), companion capacitor} per condition.
    variable CONDITIONS {{57.6e-12 3e-15} {57.6e-12 10e-15} {57.6e-12 25e-15}}
    # Reference capacitors (F) on top of the companion.
    variable LADDER {0 0.5e-15 1e-15 1.5e-15 2e-15 2.5e-15 3e-15 3.5e-15 4e-15 5e-15 6e-15
        7e-15 8e-15 10e-15 12e-15 14e-15 17e-15 20e-15 24e-15 28e-15 33e-15 40e-15 50e-15 65e-15 80e-15}
    variable RX_LOAD 10e-15
    # Edge times: the driver's input falls at T_FALL, rises at T_RISE; the run stops at T_STOP.
    variable T_FALL 0.1e-9
    variable T_RISE 2.1e-9
    variable T_STOP 4.1e-9
    variable TMAX 1e-12
    # A sequential cell's states: the capacitance state and each other input flipped; a
    # combinational cell's: every combination of its other inputs.
    variable ATTR charge_capacitance
}

# states DESC PIN -- the states of PIN's other inputs, each a dict pin -> level (the
# description's capacitance state first).
proc ::impulse::captime::states {desc pin} {
    set init [dict get $desc capacitance $pin init]
    set others [lsort [dict keys $init]]
    set out [list $init]
    if {([dict exists $desc state_nodes] && [llength [dict get $desc state_nodes]]) || ([dict exists $desc state] && [llength [dict get $desc state]])} {
        foreach o $others { lappend out [dict replace $init $o [expr {1 - [dict get $init $o]}]] }
        return $out
    }
    set n [llength $others]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set s {}
        set i 0
        foreach o $others { dict set s $o [expr {($v >> ($n - 1 - $i)) & 1}]; incr i }
        if {$s ne $init && [lsort -stride 2 $s] ne [lsort -stride 2 $init]} { lappend out $s }
    }
    return $out
}

# drv_ports K -- the driver instance's nodes of case K.
proc ::impulse::captime::drv_ports {k} {
    variable DRIVER
    set d [dict merge [::impulse::cell::get $DRIVER] [list name $DRIVER]]
    set in [lindex [dict keys [dict get $d inputs]] 0]
    set out [lindex [dict keys [dict get $d outputs]] 0]
    return [lmap p [::impulse::char::ports $d] {
        expr {$p eq $in ? "in$k" : ($p eq $out ? "n$k" : $p)}
    }]
}

# job DESC CORNER PIN -- the session job measuring PIN's timing capacitance: result names
# p<2k>_delay/_tran (case k, the net rising) and p<2k+1>_delay/_tran (falling). The job
# carries its cases: {kind pin|ref cond C state S} per case.
proc ::impulse::captime::job {desc corner pin} {
    variable DRIVER; variable CONDITIONS; variable LADDER; variable RX_LOAD
    variable T_FALL; variable T_RISE; variable T_STOP; variable TMAX
    set c [::impulse::kit::corner $corner]
    set vdd [dict get $c voltage]
    set cell [dict get $desc name]
    set cases {}
    set text {}
    set meas {}
    set k 0
    set mid [expr {0.5 * $vdd}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set n 0
    foreach cond $CONDITIONS {
        lassign $cond slew cw
        set r [::impulse::char::ramp $slew]
        set edges [list VDD $vdd TF [num $T_FALL] TF1 [num [expr {$T_FALL + $r}]] TR [num $T_RISE] TR1 [num [expr {$T_RISE + $r}]]]
        foreach st [states $desc $pin] {
            set ports [lmap p [::impulse::char::ports $desc] {
                if {$p eq $pin} { set x n$k } elseif {[dict exists $st $p]} {
                    expr {[dict get $st $p] ? "vdd" : "vss"}
                } elseif {[dict exists [dict get $desc outputs] $p]} { set x o${k}_$p } else { set p }
            }]
            set loads [join [lmap o [dict keys [dict get $desc outputs]] { format "cl%s_%s o%s_%s 0 %s" $k $o $k $o [num $RX_LOAD] }] \n]
            append text [::impulse::util::fill_template captime_pin.sp [dict create K $k SLEW [num $slew] CW [num $cw] PIN $pin \
                CELL $cell STATE [join [lmap {p v} $st {set x $p=$v}] ,] {*}$edges DRV_PORTS [drv_ports $k] DRIVER $DRIVER \
                DUT_PORTS [join $ports] DUT_LOADS $loads]]
            lappend cases [dict create kind pin cond $n state $st]
            append meas [::impulse::util::fill_template captime_meas.sp [dict create K $k R [expr {2 * $k}] F [expr {2 * $k + 1}] MID $mid LO $lo HI $hi]]
            incr k
        }
        foreach cref $LADDER {
            append text [::impulse::util::fill_template captime_ref.sp [dict create K $k SLEW [num $slew] CW [num $cw] CREF [num $cref] \
                {*}$edges DRV_PORTS [drv_ports $k] DRIVER $DRIVER CWREF [num [expr {$cw + $cref}]]]]
            lappend cases [dict create kind ref cond $n C $cref]
            append meas [::impulse::util::fill_template captime_meas.sp [dict create K $k R [expr {2 * $k}] F [expr {2 * $k + 1}] MID $mid LO $lo HI $hi]]
            incr k
        }
        incr n
    }
    set deck [::impulse::util::fill_template captime_session.sp [dict create TITLE "$cell timing capacitance of $pin" \
        CELL $cell CORNER $corner MODEL [dict get $c model] TEMP [dict get $c temperature] VDD $vdd \
        OPTIONS $::impulse::char::OPTIONS DRIVER $DRIVER CASES $text TSTEP [num [expr {$TMAX / 2}]] TSTOP [num $T_STOP] \
        TMAX [num [expr {0.999 * $TMAX}]] MEASURES $meas {*}[::impulse::char::netlist_values]]]
    set names {}
    for {set i 0} {$i < 2 * $k} {incr i} { lappend names p${i}_delay p${i}_tran }
    return [dict create id $cell.$corner.captime.$pin deck $deck names $names \
        label [list $cell "timing capacitance $pin"] points [expr {2 * $k}] vdd $vdd cases $cases pin $pin]
}

proc ::impulse::captime::num {x} { return [format %.6g $x] }

# interp XS YS Y -- the X at which the piecewise-linear Y(X) through (XS, YS) reaches Y
# (YS increasing); "" when Y is outside.
proc ::impulse::captime::interp {xs ys y} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set y0 [lindex $ys [expr {$i - 1}]]; set y1 [lindex $ys $i]
        if {$y >= $y0 && $y <= $y1 && $y1 > $y0} {
            set x0 [lindex $xs [expr {$i - 1}]]; set x1 [lindex $xs $i]
            return [expr {$x0 + ($x1 - $x0) * ($y - $y0) / ($y1 - $y0)}]
        }
    }
    return ""
}

# values JOB RESULTS -- the timing capacitance of a finished job:
#   {rise {nominal C min C max C states {{state S C c delay {..} tran {..}} ..}} fall {..}}
# (F); per state the value, and per condition the delay- and transition-matched values.
# A pin's delay or transition outside the ladder's span is an error naming the deck.
proc ::impulse::captime::values {job res} {
    set deckfile [file join [::impulse::util::workdir [list jobs [dict get $job id]]] deck.sp]
    set cases [dict get $job cases]
    set out {}
    foreach dir {rise fall} off {0 1} {
        # Ladder per condition: C, delay, transition (both increase with C).
        set lad {}
        set i 0
        foreach cs $cases {
            if {[dict get $cs kind] eq "ref"} {
                set j [expr {2 * $i + $off}]
                dict lappend lad [dict get $cs cond] [list [dict get $cs C] [dict get $res p${j}_delay] [dict get $res p${j}_tran]]
            }
            incr i
        }
        set perstate {}
        set i 0
        foreach cs $cases {
            if {[dict get $cs kind] eq "pin"} {
                set j [expr {2 * $i + $off}]
                set rungs [dict get $lad [dict get $cs cond]]
                set xs [lmap r $rungs {lindex $r 0}]
                set cd [interp $xs [lmap r $rungs {lindex $r 1}] [dict get $res p${j}_delay]]
                set ct [interp $xs [lmap r $rungs {lindex $r 2}] [dict get $res p${j}_tran]]
                if {$cd eq "" || $ct eq ""} {
                    ::impulse::util::fail 0405 "$deckfile: case $i ($dir, state [dict get $cs state]): delay [dict get $res p${j}_delay] s / transition [dict get $res p${j}_tran] s outside the reference ladder"
                }
                set key [dict get $cs state]
                dict lappend perstate $key [list $cd $ct]
            }
            incr i
        }
        set sts {}
        dict for {st l} $perstate {
            set v [expr {[tcl::mathop::+ {*}[lmap x $l {lindex $x 1}]] / [llength $l]}]
            lappend sts [dict create state $st C $v delay [lmap x $l {lindex $x 0}] tran [lmap x $l {lindex $x 1}]]
        }
        set cs [lmap s $sts {dict get $s C}]
        dict set out $dir [dict create nominal [expr {[tcl::mathop::+ {*}$cs] / [llength $cs]}] \
            min [tcl::mathfunc::min {*}$cs] max [tcl::mathfunc::max {*}$cs] states $sts]
    }
    return $out
}

# booked CHARGE_RISE RMAX FMAX VDD -- the energy (J per cycle of the pin) booked into the
# pin's rise_power beside the timing capacitance: (charge_rise - max(RMAX, FMAX)) * VDD^2.
proc ::impulse::captime::booked {qrise rmax fmax vdd} {
    return [expr {($qrise - max($rmax, $fmax)) * $vdd * $vdd}]
}

# book PINS VDD NPASSIVE -- the assembled pins dict (impulse::char::assemble: rise/fall_capacitance
# from the charge, timing from values) with the timing capacitances in place of the charge
# ones, the charge kept as charge_capacitance, and the booked energy added to the
# rise_power of every internal_power group (one group made when the pin has none).
proc ::impulse::captime::book {pins vdd npassive} {
    dict for {p v} $pins {
        if {![dict exists $v timing]} continue
        set t [dict get $v timing]
        set qr [dict get $v rise_capacitance]
        set e [booked $qr [dict get $t rise max] [dict get $t fall max] $vdd]
        dict set v charge_capacitance $qr
        dict set v rise_capacitance [dict get $t rise nominal]
        dict set v fall_capacitance [dict get $t fall nominal]
        dict set v rise_capacitance_range [list [dict get $t rise min] [dict get $t rise max]]
        dict set v fall_capacitance_range [list [dict get $t fall min] [dict get $t fall max]]
        dict set v booked_energy $e
        if {[dict exists $v internal_power]} {
            dict set v internal_power [lmap ip [dict get $v internal_power] {
                if {![dict exists $ip rise_power]} { ::impulse::util::fail 0613 "pin $p: an internal_power group without rise_power cannot book its charge" }
                dict set ip rise_power [lmap x [dict get $ip rise_power] {expr {$x + $e}}]
                set ip
            }]
        } else {
            # A pin without input-pin power (no held state) books the charge alone.
            dict set v internal_power [list [dict create when {} rise_power [lrepeat $npassive $e] fall_power [lrepeat $npassive 0.0]]]
        }
        dict set pins $p $v
    }
    return $pins
}

# measured DESC PIN -- 1 when the timing capacitance is measured for PIN: an input whose charge
# is measured by a transient (not an inout pin, not a quasi-static one: impulse::passive).
proc ::impulse::captime::measured {desc pin} {
    if {![dict exists [dict get $desc inputs] $pin]} { return 0 }
    return [expr {[::impulse::cell::opt [dict get $desc capacitance $pin] method transient] ne "quasistatic"}]
}

# ---------------------------------------------------------------- re-measuring a library

# cell_jobs DESC CORNER -- the charge and timing capacitance jobs of every pin with a timing
# capacitance (measured).
proc ::impulse::captime::cell_jobs {desc corner} {
    set out {}
    foreach pin [dict keys [dict get $desc inputs]] {
        if {![measured $desc $pin]} continue
        lappend out [::impulse::char::pin_cap_job $desc $corner $pin] [job $desc $corner $pin]
    }
    return $out
}

# update_text TEXT WHERE CORNER PINS -- the Liberty TEXT of one cell (as written by
# impulse::liberty::write_cell) with every input pin's capacitance attributes replaced by
# PINS' (impulse::char::pin_timing_caps per pin) and the booked energy moved into its
# internal_power: the booking already in the file (its own charge_capacitance and ranges)
# is taken out first, so updating twice gives the same file. Nothing else changes.
proc ::impulse::captime::update_text {text where corner pins} {
    variable ATTR
    set c [::impulse::kit::corner $corner]
    set libc [dict get $c liberty]
    set vdd [dict get $c voltage]
    set sc [dict get [::impulse::liberty::header $libc] scale]
    # A criterion comment (write_cell's `comment`) sits above render_library's own first line.
    set comment ""
    set at [string first "/* impulse-ledger: written from" $text]
    if {$at > 0} { set comment [string range $text 0 [expr {$at - 1}]] }
    set top [::impulse::liberty::parse $text $where]
    set ncells {}
    foreach n [lindex $top 0 3] {
        if {[lindex $n 0] ne "g" || [lindex $n 1] ne "cell"} continue
        set kids {}
        foreach pn [lindex $n 3] {
            set pin [::impulse::liberty::unq [lindex $pn 2 0]]
            if {[lindex $pn 0] ne "g" || [lindex $pn 1] ne "pin" || ![dict exists $pins $pin]} { lappend kids $pn; continue }
            set v [dict get $pins $pin]
            set t [dict get $v timing]
            set old 0.0
            set pk [lindex $pn 3]
            set oq [::impulse::liberty::value $pk $ATTR]
            if {$oq ne ""} {
                set rr [lindex [::impulse::liberty::find $pk c rise_capacitance_range] 0 2]
                set fr [lindex [::impulse::liberty::find $pk c fall_capacitance_range] 0 2]
                set old [booked [expr {$oq * [dict get $sc cap]}] [expr {[lindex $rr 1] * [dict get $sc cap]}] [expr {[lindex $fr 1] * [dict get $sc cap]}] $vdd]
            }
            # From the values as written (6 digits), so that updating again books exactly as much.
            set w {apply {{x u} { expr {[::impulse::liberty::fmt [expr {$x / $u}]] * $u} }}}
            set new [booked [{*}$w [dict get $v rise_capacitance] [dict get $sc cap]] [{*}$w [dict get $t rise max] [dict get $sc cap]] \
                [{*}$w [dict get $t fall max] [dict get $sc cap]] $vdd]
            set nk {}
            set seen 0
            foreach k $pk {
                lassign $k type name
                if {$name in [list capacitance rise_capacitance fall_capacitance rise_capacitance_range fall_capacitance_range $ATTR]} {
                    if {$name eq "capacitance"} {
                        set r [expr {[dict get $t rise nominal] / [dict get $sc cap]}]; set f [expr {[dict get $t fall nominal] / [dict get $sc cap]}]
                        lappend nk [::impulse::liberty::attr capacitance [::impulse::liberty::fmt [expr {max($r, $f)}]]]
                        foreach d {rise fall} x [list $r $f] {
                            lappend nk [::impulse::liberty::attr ${d}_capacitance [::impulse::liberty::fmt $x]]
                            lappend nk [::impulse::liberty::cattr ${d}_capacitance_range [lmap y [list [dict get $t $d min] [dict get $t $d max]] { ::impulse::liberty::fmt [expr {$y / [dict get $sc cap]}] }]]
                        }
                        lappend nk [::impulse::liberty::attr $ATTR [::impulse::liberty::fmt [expr {[dict get $v rise_capacitance] / [dict get $sc cap]}]]]
                        if {![has_pin_power $pk]} {
                            # A pin without input-pin power (no held state) books the charge alone.
                            set n1 [llength [dict get [::impulse::liberty::grid passive $libc] index_1]]
                            set kind [dict get [::impulse::liberty::header $libc] kinds passive]
                            lappend nk [::impulse::liberty::group internal_power {} [list \
                                [::impulse::liberty::table rise_power $kind [list [lrepeat $n1 $new]] [dict get $sc energy]] \
                                [::impulse::liberty::table fall_power $kind [list [lrepeat $n1 0.0]] [dict get $sc energy]]]]
                            set old $new
                            incr seen
                        }
                    }
                    continue
                }
                if {$type eq "g" && $name eq "internal_power" && ![llength [::impulse::liberty::find [lindex $k 3] a related_pin]]} {
                    incr seen
                    set k [list g internal_power [lindex $k 2] [lmap x [lindex $k 3] {
                        if {[lindex $x 0] eq "g" && [lindex $x 1] eq "rise_power"} {
                            list g rise_power [lindex $x 2] [lmap y [lindex $x 3] {
                                if {[lindex $y 1] eq "values"} {
                                    list c values [lmap row [lindex $y 2] {
                                        ::impulse::liberty::q [join [lmap e [::impulse::liberty::numbers $row] {
                                            ::impulse::liberty::fmt [expr {$e + ($new - $old) / [dict get $sc energy]}] $::impulse::liberty::POWER_DIGITS
                                        }] {, }]
                                    }]
                                } else { set y }
                            }]
                        } else { set x }
                    }]]
                }
                lappend nk $k
            }
            if {!$seen} { ::impulse::util::fail 0614 "$where: pin $pin has no input internal_power group to book its charge in" }
            lappend kids [list g pin [lindex $pn 2] $nk]
        }
        set c [list g cell [lindex $n 2] $kids]
        lappend ncells $c
    }
    return [::impulse::liberty::fit_text "$comment[::impulse::liberty::render_library $libc $ncells 1]"]
}

# has_pin_power NODES -- 1 when a pin's NODES hold an input internal_power group (no related_pin).
proc ::impulse::captime::has_pin_power {nodes} {
    foreach k [::impulse::liberty::find $nodes g internal_power] {
        if {![llength [::impulse::liberty::find [lindex $k 3] a related_pin]]} { return 1 }
    }
    return 0
}

# update_files CELLS CORNER DIR ?-j N? -- re-measure the input pins of CELLS (charge and
# timing capacitance, nothing else) and update DIR/<cell>.lib in place (update_text). A file
# that would reach the 50 KB rule is left unchanged and named in an error raised after the
# others are written. Returns the paths written.
proc ::impulse::captime::update_files {cells corner dir args} {
    foreach cell $cells {
        set path [file join $dir $cell.lib]
        if {![file readable $path]} { ::impulse::util::fail 0815 "$path: no Liberty file to update" }
    }
    lassign [::impulse::char::run_cells $cells $corner ::impulse::captime::cell_jobs {*}$args] per results
    set out {}
    dict for {cell dj} $per {
        lassign $dj desc js
        set byid {}
        foreach j $js { dict set byid [dict get $j id] $j }
        set pins {}
        foreach pin [dict keys [dict get $desc inputs]] {
            if {![measured $desc $pin]} continue
            dict set pins $pin [::impulse::char::pin_timing_caps $desc $corner $pin $byid $results]
        }
        set path [file join $dir $cell.lib]
        set text [update_text [::impulse::util::read_file $path] $path $corner $pins]
        # Over the 50 KB rule even indented one space a level (fit_text): left as it was, since
        # fitting it otherwise would move its leakage or constraint tables; an error naming it
        # once the others are written.
        if {[string length $text] >= $::impulse::constraint::FILE_LIMIT} { lappend over "$path: would be [string length $text] bytes"; continue }
        ::impulse::util::write_atomic $path $text
        lappend out $path
    }
    if {[info exists over]} { ::impulse::util::fail 0816 "[join $over {; }] with the timing capacitance (50 KB rule; left unchanged, the others written)" }
    return $out
}
