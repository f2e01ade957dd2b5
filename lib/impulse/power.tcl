# impulse::power -- internal power, input-pin power and leakage by state, all from the SPICE
# power meter (templates/powermeter.sp) in series with the supply.
#
# The meter as an energy meter. Its node obeys Cy dV/dt = beta*i - V/Ry from V(0) = 0, so
# over any window [t1, t2] of one transient
#     E = VDD * Int_t1^t2 i dt = TM * ( V(t2) - V(t1) + Int_t1^t2 V dt / (Ry*Cy) )
# with beta = VDD*Cy/TM: exact (the leak term is read, not neglected). TM only scales the
# reading (V ~ E/TM); it is chosen so that one output transition reads ~0.1 V.
# Every energy is also taken as VDD * integ i(v.xmeter.vsense) over the same window, and the
# two must agree within TOL_INTEGRAL (1%) or the point is an error naming the deck.
#
# Convention (matches OpenSTA's Power.cc, which adds per output transition the average of
# rise_power/fall_power weighted by the output's density, 0.5*C*V^2 per transition of
# switching power, and per input transition the average of the pin's rise/fall power):
#   E_event     energy drawn from VDD over the window of one output transition (from the
#               start of the related input's edge until the output has settled);
#   pin energy  input-pin internal_power: energy drawn from VDD when the pin toggles with
#               every output held (the description's `held` state, cells/*.tcl), charged on every toggle of the pin;
#               a pin may have held states by class (a latch inside flipping or not), each
#               with its `when`: one internal_power group per class, the whens a partition of
#               the states and no group without `when` beside them, since OpenSTA's
#               findInputInternalPower adds every group of the pin weighted by its when's
#               duty (1 without when): a default group would be counted on top (measured:
#               dfrbp_1's divider +16% with D's group written both ways). The arcs take the
#               first (base) state's energy out of their events; a class measured on the fall
#               alone books the base rise (its rise is an arc's event);
#   arc energy  E_event - pin energy of the related pin's edge at the same slew
#               - C*VDD^2 for every output that rises in the event (its load, or the idle load),
#               and for an event in which n outputs switch (Q and Q_N) the cell's own part at
#               the idle loads is split evenly between them (see arc_energy).
# So an output transition costs arc + pin energy + 0.5*C*V^2 in OpenSTA, and a rise plus a
# fall cost exactly the two supply energies measured.
namespace eval ::impulse::power {
    namespace export meter_values window_meas energy pin_jobs leak_jobs assemble
    variable TM 1e-13
    variable RY 1e8
    variable CY 1e-12
    variable TOL_INTEGRAL 0.01
    # Below ~1 fJ an event's energy can be near zero (an input edge coupling charge back into
    # the supply): the check is then absolute, FLOOR J (measured: 7e-18 J between meter and
    # integral on a -0.22 fJ nand2_1 point). worst: the largest relative difference seen on
    # energies above 100*FLOOR (reported).
    variable FLOOR 2e-17
    variable worst 0.0
    variable worst_where {}
    # Input-pin power: time from the rising to the falling edge, and after the falling edge.
    variable PIN_HALF 4e-9
    # Held states of one pin (cells/*.tcl `held` by class) are one class when their tables
    # agree within CLASS_REL of the larger or CLASS_ABS (J) at every slew, rise and fall: the
    # class then books their mean, so each state is booked within half the bound. The bound is
    # well inside the event bench's per-edge bar (5%, or 0.5 fJ under 10 fJ: bench/events.tcl).
    variable CLASS_REL 0.02
    variable CLASS_ABS 0.2e-15
    # Leakage states where a file would pass the 50 KB rule (merge_leakage): two states that
    # differ in one pin's level become one, without that pin, where every state measured in it
    # is within LEAK_MERGE_REL of their mean (the power bound of reports/power.md, 1%).
    variable LEAK_MERGE_REL 0.01
    # Leakage: events every LEAK_STEP, then a transient to LEAK_TSTOP; leakage is the mean
    # power over [LEAK_TSTOP/2, LEAK_TSTOP] and the settle check compares it with the mean over
    # [LEAK_TSTOP/4, LEAK_TSTOP/2] (must agree within LEAK_SETTLE_TOL). 20 us left a nand2_1 stack
    # node still settling (6% between the two windows); 400 us agrees to 0.02%.
    variable LEAK_STEP 1e-9
    variable LEAK_TSTOP 400e-6
    # Derived (combinational) cells run 2 ms: sg13g2_a221oi_1 with every input high (stacked
    # PMOS nodes isolated) still moved 4.6% between the third quarter and the second half of
    # 400 us, and 0.008% over 2 ms (the decks of the hand-written cells are left as they were).
    variable LEAK_TSTOP_DERIVED 2e-3
    variable LEAK_SETTLE_TOL 0.02
}

proc ::impulse::power::num {x} { return [format %.6g $x] }

# beta VDD -- the meter gain for the energy scale TM.
proc ::impulse::power::beta {vdd} {
    variable TM; variable CY
    return [::impulse::meter::beta $vdd $CY $TM]
}

# supply_text VDD ?SUFFIX? ?IC? -- SPICE lines: the supply source and the meter between it and
# node vdd$SUFFIX; the meter node is ymeter$SUFFIX, its sensed current i(v.xmeter$SUFFIX.vsense).
# With IC the meter node starts at 0 V whatever the operating point draws (.ic): sdfbbp_1's
# operating point in its pin-power state drew ~37 uA (internal nodes mid-rail until the first
# events), which put the meter at 45 kV before t = 0 and left 6 digits for the window.
proc ::impulse::power::supply_text {vdd {suffix {}} {ic 0}} {
    variable RY; variable CY
    set t ""
    if {$suffix eq ""} { append t "vvdd vsup 0 $vdd\n" }
    append t "xmeter$suffix vsup vdd$suffix ymeter$suffix powermeter beta=[num [beta $vdd]] ry=[num $RY] cy=[num $CY]\n"
    if {$ic} { append t ".ic v(ymeter$suffix)=0\n" }
    return $t
}

# meter_values VDD -- template values for a session deck with the meter in the supply.
proc ::impulse::power::meter_values {vdd {ic 0}} {
    return [list METER [::impulse::util::template_path powermeter.sp] SUPPLY [supply_text $vdd {} $ic]]
}

# window_meas P T1 T2 ?SUFFIX? -- control lines measuring the meter over [T1, T2] (names
# P_y1 P_y2 P_yi P_qi), with their echo lines; returns {text names}.
proc ::impulse::power::window_meas {p t1 t2 {suffix {}}} {
    set t "meas tran ${p}_y1 find v(ymeter$suffix) at=[num $t1]\n"
    append t "meas tran ${p}_y2 find v(ymeter$suffix) at=[num $t2]\n"
    append t "meas tran ${p}_yi integ v(ymeter$suffix) from=[num $t1] to=[num $t2]\n"
    append t "meas tran ${p}_qi integ i(v.xmeter$suffix.vsense) from=[num $t1] to=[num $t2]\n"
    set names {}
    foreach q {y1 y2 yi qi} { append t "echo RESULT ${p}_$q \$&${p}_$q\n"; lappend names ${p}_$q }
    return [list $t $names]
}

# energy RES P VDD DECK ?STRICT? -- {meter integral} energies (J) of window P; with STRICT a
# disagreement beyond TOL_INTEGRAL with the integral of the sensed current is an error naming
# DECK. The arc and pin sessions call it with STRICT 0: at their time step (set for timing)
# the trapezoidal integral of the sampled current is off by up to ~1.3% where the meter's
# corrected reading moves 0.25% (dfrbp_1 Q fall, 0.64 ns, 108 fF: meter 29.386 fJ, integral
# 29.008 fJ; at a 7x finer step both read 29.31 fJ). Their tables are cross-checked instead
# at two points each in fine-step runs (xcheck_jobs) against the integral, within 1%.
proc ::impulse::power::energy {res p vdd deck {strict 1}} {
    variable TM; variable RY; variable CY; variable TOL_INTEGRAL
    variable FLOOR; variable worst; variable worst_where
    set em [expr {$TM * ([dict get $res ${p}_y2] - [dict get $res ${p}_y1] + [dict get $res ${p}_yi] / ($RY * $CY))}]
    set ei [expr {$vdd * [dict get $res ${p}_qi]}]
    # The readings come as 6 significant digits: a meter node far above its window's swing
    # (a large offset before the window) would leave the difference to rounding.
    set ulp [expr {$TM * 1e-5 * max(abs([dict get $res ${p}_y1]), abs([dict get $res ${p}_y2]))}]
    if {$ulp > max(0.01 * abs($em), $FLOOR)} {
        ::impulse::util::fail 0601 "$deck: window $p: meter node at [dict get $res ${p}_y1] V, its 6-digit reading resolves only [num $ulp] J of a [num $em] J window"
    }
    set d [expr {abs($em - $ei)}]
    if {abs($ei) > 100 * $FLOOR && $d / abs($ei) > $worst} {
        set worst [expr {$d / abs($ei)}]
        set worst_where "[file tail [file dirname $deck]] $p ([num $em] J vs [num $ei] J)"
    }
    if {$strict && $d > max($TOL_INTEGRAL * abs($ei), $FLOOR)} {
        ::impulse::util::fail 0602 "$deck: window $p: meter energy [num $em] J and the supply-current integral [num $ei] J differ by more than [expr {100*$TOL_INTEGRAL}]%"
    }
    return [list $em $ei]
}

# deckfile ID -- where the engine wrote job ID's deck.
proc ::impulse::power::deckfile {id} { file join [::impulse::util::workdir [list jobs $id]] deck.sp }

# ---------------------------------------------------------------- input-pin power

# pin_job DESC CORNER PIN ?K? -- one session for held state K (0: the base state) of PIN: the
# slews of the passive template and of the delay grid, each point a rise then a fall of PIN
# (windows r and f), or with the state's `edges f` the fall alone (window f). Results also hold
# every output's level at the start and end (must not move).
proc ::impulse::power::pin_job {desc corner pin {k 0}} {
    variable PIN_HALF
    set c [::impulse::kit::corner $corner]
    set vdd [dict get $c voltage]
    # Event spacing and the time after each edge scale with the corner (char::window_scale).
    set ks [::impulse::char::window_scale $corner]
    set half [expr {$ks * $PIN_HALF}]
    set st [lindex [::impulse::cell::held_states "[dict get $desc name] $pin" [dict get $desc held $pin]] $k]
    set init [dict get $st init]
    dict set init $pin 0
    set fonly [expr {[dict get $st edges] eq "f"}]
    # An inout pin (a bus keeper's) is driven here as an input would be.
    set desc [::impulse::passive::as_inputs $desc]
    lassign [::impulse::char::sources $desc [dict create init $init pre [dict get $st pre] edge [list $pin [expr {$fonly ? "f" : "r"}]]] $vdd \
        [expr {$ks * $::impulse::char::TSET}]] src te
    # The passive template's slews (the Liberty table) and the delay grid's (the related-pin
    # energy that arc_energy takes out of each arc point).
    set slews [lsort -real -unique [concat [dict get [::impulse::liberty::grid passive [dict get $c liberty]] index_1] \
        [lindex [::impulse::char::delay_grid $corner [dict get $desc name]] 0]]]
    set loadtext {}
    foreach o [dict keys [dict get $desc outputs]] { append loadtext "cload_$o $o 0 [num $::impulse::char::IDLE_LOAD]\n" }
    set pts {}; set names {}; set n 0
    foreach slew $slews {
        set r [::impulse::char::ramp $slew]
        set tf [expr {$te + $half + $r}]
        set tstop [expr {$tf + $r + $half}]
        if {$fonly} { set tstop [expr {$te + $r + $half}] }
        set p p$n
        append pts "* point $n: slew [num $slew]\n"
        if {$fonly} {
            append pts "alter @vedge\[pulse\] = \[ 0 -$vdd [num $te] [num $r] [num $r] 1 2 \]\n"
            set windows [list ${p}f $te [expr {$tstop * 0.9999}]]
        } else {
            append pts "alter @vedge\[pulse\] = \[ 0 $vdd [num $te] [num $r] [num $r] [num [expr {$tf - $te - $r}]] 1 \]\n"
            set windows [list ${p}r $te $tf ${p}f $tf [expr {$tstop * 0.9999}]]
        }
        append pts "tran [num [expr {[::impulse::char::step $slew 0]/2}]] [num $tstop] 0 [num [::impulse::char::step $slew 0]]\n"
        foreach {w t1 t2} $windows {
            lassign [window_meas $w $t1 $t2] t nm
            append pts $t; lappend names {*}$nm
        }
        foreach o [dict keys [dict get $desc outputs]] {
            append pts "meas tran ${p}_${o}_0 find v($o) at=[num $te]\nmeas tran ${p}_${o}_1 find v($o) at=[num [expr {$tstop * 0.9999}]]\n"
            append pts "meas tran ${p}_${o}_min min v($o) from=[num $te] to=[num [expr {$tstop * 0.9999}]]\n"
            append pts "meas tran ${p}_${o}_max max v($o) from=[num $te] to=[num [expr {$tstop * 0.9999}]]\n"
            foreach q {0 1 min max} { append pts "echo RESULT ${p}_${o}_$q \$&${p}_${o}_$q\n"; lappend names ${p}_${o}_$q }
        }
        incr n
    }
    # The base state keeps its old title and id (same deck, same cache entry).
    set title "[dict get $desc name] input-pin power of $pin (held state)"
    set id [dict get $desc name].$corner.pinpower.$pin
    if {$k > 0} {
        append title " $k: [dict get $st when]"
        append id .s$k
    }
    set deck [::impulse::util::fill_template arc_session.sp [dict create \
        TITLE $title \
        CELL [dict get $desc name] CORNER $corner MODEL [dict get $c model] TEMP [dict get $c temperature] DIO [::impulse::passive::dio_lines $desc $corner] \
        VDD $vdd OPTIONS $::impulse::char::OPTIONS SOURCES $src PORTS [::impulse::char::ports $desc] LOADS $loadtext POINTS $pts \
        {*}[::impulse::char::netlist_values] {*}[meter_values $vdd 1]]]
    return [dict create id $id deck $deck names $names \
        label [list [dict get $desc name] "pin power $pin[expr {$k ? " s$k" : ""}]"] points $n vdd $vdd slews $slews pin $pin \
        state $k when [dict get $st when] edges [dict get $st edges] arc [dict get $st arc]]
}

# pin_jobs DESC CORNER -- the pin power jobs of a cell: every held state of every pin of its
# description's `held`.
proc ::impulse::power::pin_jobs {desc corner} {
    set jobs {}
    if {![dict exists $desc held]} { return {} }
    foreach pin [dict keys [dict get $desc held]] {
        set n [llength [::impulse::cell::held_states "[dict get $desc name] $pin" [dict get $desc held $pin]]]
        for {set k 0} {$k < $n} {incr k} { lappend jobs [pin_job $desc $corner $pin $k] }
    }
    return $jobs
}

# pin_energies DESC JOB RES -- {rise {E ..} fall {E ..}} per slew (rise empty for a fall-only
# state); an output that swung by 40% of VDD or ended 3% away from where it started is an
# error (the state was not a held one).
proc ::impulse::power::pin_energies {desc job res} {
    set vdd [dict get $job vdd]
    set deck [deckfile [dict get $job id]]
    set rise {}; set fall {}
    set fonly [expr {[dict exists $job edges] && [dict get $job edges] eq "f"}]
    set through [expr {[dict exists $job arc] ? [dict get $job arc] : ""}]
    set odir {}
    for {set k 0} {$k < [dict get $job points]} {incr k} {
        foreach o [dict keys [dict get $desc outputs]] {
            # Coupling bumps a held output by ~0.1 V (nand2_1); a change of state would cross
            # mid-rail or end on the other rail.
            set lo [dict get $res p${k}_${o}_min]; set hi [dict get $res p${k}_${o}_max]
            set a [dict get $res p${k}_${o}_0]; set b [dict get $res p${k}_${o}_1]
            if {$o in $through} {
                # The state's outputs: each must switch rail to rail, the same way at every point.
                if {abs($b - $a) < 0.9 * $vdd} { ::impulse::util::fail 0603 "$deck: point $k: output $o did not switch (from [num $a] to [num $b] V) in a state that switches it" }
                set d [expr {$b > $a ? "rise" : "fall"}]
                if {[dict exists $odir $o] && $d ne [dict get $odir $o]} { ::impulse::util::fail 0603 "$deck: point $k: output $o switched both ways" }
                dict set odir $o $d
                continue
            }
            if {$hi - $lo > 0.4 * $vdd || abs($b - $a) > 0.03 * $vdd} {
                ::impulse::util::fail 0603 "$deck: point $k: output $o moved ([num $lo]..[num $hi] V) while [dict get $job pin] toggled in its held state"
            }
        }
        if {!$fonly} { lappend rise [lindex [energy $res p${k}r $vdd $deck 0] 0] }
        lappend fall [lindex [energy $res p${k}f $vdd $deck 0] 0]
    }
    return [dict create rise $rise fall $fall odir $odir]
}

# pin_classes STATES -- STATES a list of {when W rise {E ..} fall {E ..}} (base first); returns
# the internal_power entries: one per class of states within the bound, when the ORed whens
# of its members, values their mean; a single class has no when (it covers every state).
proc ::impulse::power::pin_classes {states} {
    variable CLASS_REL; variable CLASS_ABS
    set classes {}
    foreach st $states {
        set placed 0
        for {set i 0} {$i < [llength $classes]} {incr i} {
            set head [lindex $classes $i 0]
            set same 1
            foreach dir {rise fall} {
                foreach a [dict get $head $dir] b [dict get $st $dir] {
                    if {abs($a - $b) > max($CLASS_REL * max(abs($a), abs($b)), $CLASS_ABS)} { set same 0 }
                }
            }
            if {$same} { lset classes $i [concat [lindex $classes $i] [list $st]]; set placed 1; break }
        }
        if {!$placed} { lappend classes [list $st] }
    }
    set out {}
    foreach cl $classes {
        set e {}
        if {[llength $classes] > 1} {
            set ws [lmap st $cl { dict get $st when }]
            dict set e when [expr {[llength $ws] == 1 ? [lindex $ws 0] : [or_when $ws]}]
        }
        foreach dir {rise fall} {
            set cols [lmap st $cl { dict get $st $dir }]
            set m {}
            for {set j 0} {$j < [llength [lindex $cols 0]]} {incr j} {
                set s 0.0
                foreach c $cols { set s [expr {$s + [lindex $c $j]}] }
                lappend m [expr {$s / [llength $cols]}]
            }
            dict set e ${dir}_power $m
        }
        lappend out $e
    }
    return $out
}

# or_when WHENS -- the OR of WHENS (Liberty conditions) as a smallest sum of products over their
# names (impulse::derive::function_string), or as (W1) | (W2) .. where that is shorter.
proc ::impulse::power::or_when {whens} {
    set joined [join [lmap w $whens { string cat ( $w ) }] { | }]
    set names {}
    foreach n [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $joined] { if {$n ni $names} { lappend names $n } }
    set n [llength $names]
    set col {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set lv {}
        foreach nm $names b [::impulse::derive::bits $m $n] { dict set lv $nm $b }
        lappend col [::impulse::derive::eval_function $joined $lv]
    }
    set f [::impulse::derive::function_string $col $names]
    return [expr {[string length $f] < [string length $joined] ? $f : $joined}]
}

# through_arc OUT PIN ST VDD -- the fall energies (per passive slew) a held state with `arc O`
# (or `arc {O1 O2}`) books on PIN: its measured energy (the outputs switching into the idle
# load) less PIN's arc to each of them at the idle load (the first load; for a rising output
# also its C*VDD^2), so that pin + arcs at any load is the state's energy at that load.
proc ::impulse::power::through_arc {out pin st vdd} {
    set i1 [dict get $out index_1]
    set e [dict get $st fall]
    foreach o [dict get $st arc] {
        set dir [dict get $st odir $o]
        # The arc without when, or one whose when holds wherever the state's does (sdfbbp_1's
        # RESET_B->Q is `when SET_B`).
        set found {}
        foreach a [dict get $out arcs] {
            if {[dict get $a related] ne $pin || [dict get $a pin] ne $o || ![dict exists $a ${dir}_power]} continue
            set aw [expr {[dict exists $a when] ? [dict get $a when] : ""}]
            if {$aw eq ""} { set found $a; break }
            if {[implies [dict get $st when] $aw]} { set found $a }
        }
        if {$found eq ""} { ::impulse::util::fail 0604 "pin power of $pin: a state switches $o (${dir}) but there is no $pin->$o ${dir}_power arc without when or with a when that holds in the state ([dict get $st when])" }
        set cl [expr {$dir eq "rise" ? [lindex [dict get $out index_2] 0] * $vdd * $vdd : 0.0}]
        set e [lmap s [dict get $st passive] v $e {
            set i [lsearch -exact [lmap x $i1 { expr {abs($x - $s) <= 1e-6 * $s} }] 1]
            if {$i < 0} { ::impulse::util::fail 0604 "pin power of $pin: no arc row at slew $s" }
            expr {$v - [lindex [dict get $found ${dir}_power] $i 0] - $cl}
        }]
    }
    return $e
}

# implies W1 W2 -- 1 when W2 holds at every assignment of the names in W1 and W2 at which W1
# holds (Liberty syntax, impulse::derive::eval_function).
proc ::impulse::power::implies {w1 w2} {
    set vars [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} "$w1 $w2"]]
    set n [llength $vars]
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set lv {}
        for {set i 0} {$i < $n} {incr i} { dict set lv [lindex $vars $i] [expr {($m >> $i) & 1}] }
        if {[::impulse::derive::eval_function $w1 $lv] && ![::impulse::derive::eval_function $w2 $lv]} { return 0 }
    }
    return 1
}

# ---------------------------------------------------------------- arcs

# arc_point_meas P TE TSTOP OUTPUTS -- control lines for one arc point: the meter window
# [TE, TSTOP] and every output's level at both ends. Returns {text names}.
proc ::impulse::power::arc_point_meas {p te tend outputs} {
    lassign [window_meas ${p}e $te $tend] t names
    foreach o $outputs {
        append t "meas tran ${p}_${o}_a find v($o) at=[num $te]\nmeas tran ${p}_${o}_b find v($o) at=[num $tend]\n"
        foreach q {a b} { append t "echo RESULT ${p}_${o}_$q \$&${p}_${o}_$q\n"; lappend names ${p}_${o}_$q }
    }
    return [list $t $names]
}

# arc_point JOB RES K DESC -- {E_event rising_idle_outputs n_switched} of arc point K:
# E_event the supply energy of the window (J); the idle outputs that rose and the number of
# outputs that switched (all read from the run).
proc ::impulse::power::arc_point {job res k desc} {
    set vdd [dict get $job vdd]
    set deck [deckfile [dict get $job id]]
    set e [lindex [energy $res p${k}e $vdd $deck 0] 0]
    set rose {}; set n 0
    foreach o [dict keys [dict get $desc outputs]] {
        set a [dict get $res p${k}_${o}_a]; set b [dict get $res p${k}_${o}_b]
        if {abs($b - $a) > 0.5 * $vdd} {
            incr n
            if {$b > $a && $o ne [dict get $job out]} { lappend rose $o }
        }
    }
    return [list $e $rose $n]
}

# arc_energy DESC CORNER ARC PINS VDD -- rise_power/fall_power tables (J) of one assembled arc
# from its supply energies (keys supply_rise/supply_fall: rows of {E rose n} per slew and load).
# Table = E - pin energy of the related edge - C*VDD^2 (rising output: its load, every other
# output that rose: the idle load) - (n-1)/n * (the same at the first load, the idle load),
# so that the cell's own energy at idle loads is shared among the n outputs that switch.
proc ::impulse::power::arc_energy {arc loads pins vdd} {
    set rel [dict get $arc related]
    set idle $::impulse::char::IDLE_LOAD
    foreach dir {rise fall} {
        if {![dict exists $arc supply_$dir]} continue
        set edir [dict get $arc edge_$dir]
        set rows {}
        set i 0
        foreach row [dict get $arc supply_$dir] {
            set x {}
            foreach pt $row load $loads {
                # The point's own edge where it carries one (a non_unate arc's worst point may
                # come from either edge of the related pin).
                lassign $pt e rose n pedge
                if {$pedge eq ""} { set pedge $edir }
                set pe [expr {[dict exists $pins $rel $pedge] ? [lindex [dict get $pins $rel $pedge] $i] : 0.0}]
                set cl [expr {$dir eq "rise" ? $load : 0.0}]
                lappend x [expr {$e - $pe - ($cl + [llength $rose] * $idle) * $vdd * $vdd}]
                set nsw $n
            }
            set x0 [lindex $x 0]
            lappend rows [lmap v $x { expr {$v - ($nsw - 1.0) / $nsw * $x0} }]
            incr i
        }
        dict set arc ${dir}_power $rows
        dict unset arc supply_$dir
        dict unset arc edge_$dir
    }
    return $arc
}

# ---------------------------------------------------------------- leakage

# leak_job DESC CORNER HIST ORDER -- one deck with one instance per combination of input
# levels, each behind its own meter: the history stimulus HIST ({init pre edge}, it sets a
# known state), then the target levels one per LEAK_STEP x char::window_scale (clock pins first when ORDER is
# clock, last when data), then a transient to LEAK_TSTOP. Windows: l (the second half) and
# s (the quarter before it), and every output's final level.
proc ::impulse::power::leak_job {desc corner hist order tag} {
    variable LEAK_STEP; variable LEAK_TSTOP; variable LEAK_TSTOP_DERIVED
    set tstop [expr {[dict exists $desc derived] && [dict get $desc derived] ? $LEAK_TSTOP_DERIVED : $LEAK_TSTOP}]
    set c [::impulse::kit::corner $corner]
    set vdd [dict get $c voltage]
    set step [expr {[::impulse::char::window_scale $corner] * $LEAK_STEP}]
    set ins [dict keys [dict get $desc inputs]]
    set outs [dict keys [dict get $desc outputs]]
    set clocks [lmap p $ins { expr {[dict exists $desc inputs $p clock] && [dict get $desc inputs $p clock] ? $p : [continue]} }]
    set data [lmap p $ins { expr {$p in $clocks ? [continue] : $p} }]
    set seq [expr {$order eq "clock" ? [concat $clocks $data] : [concat $data $clocks]}]
    set n [llength $ins]
    set r [::impulse::char::ramp $::impulse::char::PRE_SLEW]
    set body "vvdd vsup 0 $vdd\n"
    set meas {}; set names {}; set combos {}
    set tev {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set s _$m
        set target {}
        foreach p $ins b [lrange [split [format %0${n}b $m] {}] end-[expr {$n - 1}] end] { if {$p ne ""} { dict set target $p $b } }
        lappend combos $target
        append body [supply_text $vdd $s]
        set events [dict get $hist pre]
        if {[llength [dict get $hist edge]]} { lappend events [dict get $hist edge] }
        foreach p $seq { lappend events [list $p [dict get $target $p]] }
        foreach p $ins {
            set lv [dict get $hist init $p]
            set pwl($p) [list 0 [expr {$lv * $vdd}]]
            set level($p) $lv
        }
        set t 0.0
        foreach ev $events {
            lassign $ev p v
            if {$v eq "r"} { set v 1 } elseif {$v eq "f"} { set v 0 }
            set t [expr {$t + $step}]
            if {$v != $level($p)} {
                lappend pwl($p) [num $t] [expr {$level($p) * $vdd}] [num [expr {$t + $r}]] [expr {$v * $vdd}]
                set level($p) $v
            }
        }
        set tev [expr {$t + $r}]
        foreach p $ins { append body "vin_${p}$s ${p}$s 0 pwl([join $pwl($p)])\n" }
        set ports [lmap p [dict get $desc ports] {
            expr {$p eq "VDD" ? "vdd$s" : ($p eq "VSS" ? "vss" : "$p$s")}
        }]
        append body "xdut$s $ports [dict get $desc name]\n"
        foreach o $outs { append body "cload_$o$s $o$s 0 [num $::impulse::char::IDLE_LOAD]\n" }
        # e: the 20-50 ns after the last edge (reported only: what a short run would read).
        foreach {w t1 t2} [list l$m [expr {$tstop / 2}] $tstop s$m [expr {$tstop / 4}] [expr {$tstop / 2}] \
                               e$m [expr {$tev + 20e-9}] [expr {$tev + 50e-9}]] {
            lassign [window_meas $w $t1 $t2 $s] tx nx
            append meas $tx; lappend names {*}$nx
        }
        foreach o $outs {
            append meas "meas tran o${m}_$o find v($o$s) at=[num $tstop]\necho RESULT o${m}_$o \$&o${m}_$o\n"
            lappend names o${m}_$o
        }
    }
    # Small steps through the events, then ngspice's own step (nothing moves).
    set ctrl "tran 2e-12 [num $tstop] 0 [num [expr {$tstop / 200}]]\n$meas"
    set deck [::impulse::util::fill_template leakage_session.sp [dict create \
        TITLE "[dict get $desc name] leakage by state, history $tag, $order pins first" \
        CELL [dict get $desc name] CORNER $corner MODEL [dict get $c model] TEMP [dict get $c temperature] DIO [::impulse::passive::dio_lines $desc $corner] \
        OPTIONS $::impulse::char::OPTIONS METER [::impulse::util::template_path powermeter.sp] \
        BODY $body CONTROL $ctrl {*}[::impulse::char::netlist_values]]]
    return [dict create id [dict get $desc name].$corner.leak.$tag.$order deck $deck names $names \
        label [list [dict get $desc name] "leakage $tag $order"] points [llength $combos] vdd $vdd combos $combos tstop $tstop]
}

# leak_jobs DESC CORNER -- leakage decks of a cell: the first arc's rise and fall stimuli
# as histories (they leave the cell in each state of its first output), each with the
# clock pins moved first and last.
proc ::impulse::power::leak_jobs {desc corner} {
    set arc [lindex [dict get $desc arcs] 0]
    set jobs {}
    # A derived (combinational) cell holds no state: one history and one order reach every
    # state there is.
    set derived [expr {[dict exists $desc derived] && [dict get $desc derived]}]
    # A cell without arcs (tie, decap): one deck from its quiet state; one without devices
    # (fill) has no leakage to measure.
    if {![llength [dict get $desc arcs]]} {
        if {![llength [::impulse::kit::subckt_devices [dict get $desc name]]]} { return {} }
        set init [dict map {p a} [dict get $desc inputs] { expr 0 }]
        return [list [leak_job $desc $corner [dict create init $init pre {} edge {}] data rise]]
    }
    foreach dir [expr {$derived ? "rise" : {rise fall}}] {
        if {![dict exists $arc $dir]} continue
        foreach order [expr {$derived ? "data" : {clock data}}] {
            lappend jobs [leak_job $desc $corner [dict get $arc $dir] $order $dir]
        }
    }
    return $jobs
}

# leak_states DESC JOBS RESULTS -- {leakage {{when W value P} ..} cell_leakage_power P
# settle MAXREL}: one entry per distinct (inputs, outputs) state seen, the mean where several
# runs reach it (they can differ in hidden nodes); the cell figure is the mean over states.
proc ::impulse::power::leak_states {desc jobs results} {
    variable LEAK_SETTLE_TOL
    set outs [dict keys [dict get $desc outputs]]
    set seen {}; set settle 0.0; set spread 0.0; set early 0.0
    foreach job $jobs {
        set res [dict get $results [dict get $job id]]
        set tstop [dict get $job tstop]
        set vdd [dict get $job vdd]
        set deck [deckfile [dict get $job id]]
        set m 0
        foreach combo [dict get $job combos] {
            set terms {}
            dict for {p v} $combo { lappend terms [expr {$v ? $p : "!$p"}] }
            foreach o $outs {
                set v [dict get $res o${m}_$o]
                # A three-state output in its high-impedance state floats: no term for it.
                if {[dict exists $desc outputs $o three_state]
                    && [::impulse::derive::eval_function [dict get $desc outputs $o three_state] $combo]} continue
                if {$v > 0.97 * $vdd} { lappend terms $o } elseif {$v < 0.03 * $vdd} { lappend terms !$o } else {
                    ::impulse::util::fail 0605 "$deck: state $m: output $o at [num $v] V is not at a rail after [num $tstop] s"
                }
            }
            set w [join $terms &]
            set pl [expr {[lindex [energy $res l$m $vdd $deck] 0] / ($tstop / 2)}]
            set ps [expr {[lindex [energy $res s$m $vdd $deck] 0] / ($tstop / 4)}]
            set settle [expr {max($settle, abs($ps - $pl) / $pl)}]
            if {abs($ps - $pl) > $LEAK_SETTLE_TOL * $pl} {
                ::impulse::util::fail 0606 "$deck: state $m ([join [dict values $combo] {}]): leakage not settled ([num $ps] W over the third quarter, [num $pl] W over the second half)"
            }
            # The early window is reported only; at the long steps there its current integral
            # is too coarse to cross-check, so it is the meter's corrected reading alone.
            set ee [expr {$::impulse::power::TM * ([dict get $res e${m}_y2] - [dict get $res e${m}_y1] + [dict get $res e${m}_yi] / ($::impulse::power::RY * $::impulse::power::CY))}]
            set early [expr {max($early, $ee / 30e-9 / $pl)}]
            dict lappend seen $w $pl
            incr m
        }
    }
    set leak {}; set sum 0.0
    foreach w [lsort [dict keys $seen]] {
        set l [dict get $seen $w]
        set mean [expr {[tcl::mathop::+ {*}$l] / [llength $l]}]
        set spread [expr {max($spread, ([tcl::mathfunc::max {*}$l] - [tcl::mathfunc::min {*}$l]) / $mean)}]
        lappend leak [dict create when $w value $mean]
        set sum [expr {$sum + $mean}]
    }
    return [dict create leakage $leak cell_leakage_power [expr {$sum / [llength $leak]}] settle $settle hidden_spread $spread early_ratio $early]
}

# merge_leakage LEAK -- LEAK ({{when W value P ?members {P ..}?} ..}, whens conjunctions of
# pin levels such as leak_states writes) with one pair merged: of the states that differ in
# one literal only (X and !X, the rest alike) and whose merged members (the values measured
# in it) all lie within LEAK_MERGE_REL of their mean, the one with the fewest other such
# partners (then the closest); the merged state has the pair's when without X and the mean
# value. {} when no pair qualifies.
proc ::impulse::power::merge_leakage {leak} {
    variable LEAK_MERGE_REL
    set cubes [lmap l $leak {
        set lits {}
        foreach t [split [dict get $l when] &] { dict set lits [string trimleft $t !] [expr {[string index $t 0] ne "!"}] }
        set lits
    }]
    set mem [lmap l $leak { expr {[dict exists $l members] ? [dict get $l members] : [list [dict get $l value]]} }]
    set pairs {}; set deg {}
    for {set i 0} {$i < [llength $cubes]} {incr i} {
        set a [lindex $cubes $i]
        for {set j [expr {$i + 1}]} {$j < [llength $cubes]} {incr j} {
            set b [lindex $cubes $j]
            if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} continue
            set diff [lmap k [dict keys $a] { expr {[dict get $a $k] != [dict get $b $k] ? $k : [continue]} }]
            if {[llength $diff] != 1} continue
            set vs [concat [lindex $mem $i] [lindex $mem $j]]
            set mean [expr {[tcl::mathop::+ {*}$vs] / [llength $vs]}]
            set d [tcl::mathfunc::max {*}[lmap v $vs { expr {abs($v - $mean) / abs($mean)} }]]
            if {$d > $LEAK_MERGE_REL} continue
            lappend pairs [list $i $j [lindex $diff 0] $vs $mean $d]
            dict incr deg $i; dict incr deg $j
        }
    }
    if {![llength $pairs]} { return {} }
    # The pair whose states have the fewest other partners first (then the closest): merging
    # one that could have paired elsewhere would leave fewer merges (sdfbbp_1: 80 states to
    # 42 this way, 48 closest-first).
    set best {}; set bk {}
    foreach p $pairs {
        set k [list [expr {[dict get $deg [lindex $p 0]] + [dict get $deg [lindex $p 1]]}] [lindex $p 5]]
        if {![llength $bk] || [lindex $k 0] < [lindex $bk 0] || ([lindex $k 0] == [lindex $bk 0] && [lindex $k 1] < [lindex $bk 1])} { set best $p; set bk $k }
    }
    lassign $best i j x vs mean
    set w [join [lmap t [split [dict get [lindex $leak $i] when] &] { expr {[string trimleft $t !] eq $x ? [continue] : $t} }] &]
    set out [lreplace [lreplace $leak $j $j] $i $i [dict create when $w value $mean members $vs]]
    return $out
}

# fit_leakage_node CELL RENDER -- merge_leakage on a parsed cell node's leakage_power groups
# (impulse::liberty::parse), one pair at a time, while {*}RENDER CELL gives
# impulse::constraint::FILE_LIMIT bytes or more. Returns {cell before after} (state counts).
proc ::impulse::power::fit_leakage_node {cell render} {
    set kids [lindex $cell 3]
    set leak {}
    foreach k $kids {
        if {[lindex $k 0] eq "g" && [lindex $k 1] eq "leakage_power"} {
            lappend leak [dict create when [::impulse::liberty::value [lindex $k 3] when] value [::impulse::liberty::value [lindex $k 3] value]]
        }
    }
    set n0 [llength $leak]
    while {[string length [{*}$render $cell]] >= $::impulse::constraint::FILE_LIMIT} {
        set l [merge_leakage $leak]
        if {![llength $l]} break
        set leak $l
        # The leakage groups go where the first one was, in the order merge_leakage keeps.
        set first [lsearch -index 1 $kids leakage_power]
        set kids [lmap k $kids { expr {[lindex $k 0] eq "g" && [lindex $k 1] eq "leakage_power" ? [continue] : $k} }]
        set kids [linsert $kids $first {*}[lmap l $leak {
            ::impulse::liberty::group leakage_power {} [list [::impulse::liberty::attr when [dict get $l when]] \
                [::impulse::liberty::attr value [::impulse::liberty::fmt [dict get $l value]]]]
        }]]
        lset cell 3 $kids
    }
    return [list $cell $n0 [llength $leak]]
}

# ---------------------------------------------------------------- hooks for impulse::char

# jobs DESC CORNER -- the power jobs of a cell beside its arc and capacitance jobs.
proc ::impulse::power::jobs {desc corner} {
    if {[::impulse::cell::opt $desc leakage_method meter] eq "op"} {
        return [concat [pin_jobs $desc $corner] [list [::impulse::passive::leak_job $desc $corner]]]
    }
    return [concat [pin_jobs $desc $corner] [leak_jobs $desc $corner]]
}

# assemble DESC CORNER BYID RESULTS OUT -- OUT (impulse::char::assemble's dict) with pin
# internal_power, arc rise_power/fall_power, leakage and cell_leakage_power.
proc ::impulse::power::assemble {desc corner byid results out} {
    set name [dict get $desc name]
    set pins {}
    set vdd {}
    set states {}
    dict for {id job} $byid {
        if {[string match $name.$corner.pinpower.* $id]} {
            set e [pin_energies $desc $job [dict get $results $id]]
            set pin [dict get $job pin]
            # Per delay-grid slew for arc_energy, per passive-template slew for the pin's table.
            set pick {apply {{job e slews} {
                lmap s $slews {
                    set i [lsearch -exact [lmap x [dict get $job slews] { expr {abs($x - $s) <= 1e-6 * $s} }] 1]
                    if {$i < 0} { ::impulse::util::fail 0607 "[dict get $job id]: no point at slew $s" }
                    lindex $e $i
                }
            }}}
            set passive [dict get [::impulse::liberty::grid passive [dict get [::impulse::kit::corner $corner] liberty]] index_1]
            set k [expr {[dict exists $job state] ? [dict get $job state] : 0}]
            if {$k == 0} {
                # The arcs take the base state's energy out of their events.
                dict set pins $pin r [{*}$pick $job [dict get $e rise] [dict get $out index_1]]
                dict set pins $pin f [{*}$pick $job [dict get $e fall] [dict get $out index_1]]
            }
            dict set states $pin $k [dict create when [expr {[dict exists $job when] ? [dict get $job when] : {}}] \
                rise [expr {[llength [dict get $e rise]] ? [{*}$pick $job [dict get $e rise] $passive] : {}}] \
                fall [{*}$pick $job [dict get $e fall] $passive] \
                arc [expr {[dict exists $job arc] ? [dict get $job arc] : ""}] odir [dict get $e odir] passive $passive]
        }
        if {$vdd eq "" && [dict exists $job vdd]} { set vdd [dict get $job vdd] }
    }
    set loads [dict get $out index_2]
    dict set out arcs [lmap a [dict get $out arcs] { arc_energy $a $loads $pins $vdd }]
    dict for {pin sts} $states {
        set base [dict get $sts 0]
        set list {}
        # States with the same when are histories of one state (a hidden node left charged
        # one way or the other): one state, the mean of their measurements.
        set bywhen {}
        foreach k [lsort -integer [dict keys $sts]] {
            set st [dict get $sts $k]
            if {[dict get $st arc] ne ""} { dict set st fall [through_arc $out $pin $st $vdd] }
            dict lappend bywhen [dict get $st when] $st
        }
        dict for {w group} $bywhen {
            set st [dict create when $w]
            foreach dir {rise fall} {
                set cols [lmap g $group { expr {[llength [dict get $g $dir]] ? [dict get $g $dir] : [continue]} }]
                # A fall-only state's rise is the base state's (in that state the rise is an
                # arc's event, which the arc books less the base rise).
                if {![llength $cols]} { set cols [list [dict get $base rise]] }
                set m {}
                for {set j 0} {$j < [llength [lindex $cols 0]]} {incr j} {
                    set s 0.0
                    foreach c $cols { set s [expr {$s + [lindex $c $j]}] }
                    lappend m [expr {$s / [llength $cols]}]
                }
                dict set st $dir $m
            }
            lappend list $st
        }
        dict set out pins $pin internal_power [pin_classes $list]
    }
    if {[dict exists $byid $name.$corner.opleak]} {
        set l [::impulse::passive::leak_states $desc [dict get $byid $name.$corner.opleak] [dict get $results $name.$corner.opleak]]
        dict set out leakage [dict get $l leakage]
        dict set out cell_leakage_power [dict get $l cell_leakage_power]
        return $out
    }
    set ljobs [lmap j [dict values $byid] { expr {[string match $name.$corner.leak.* [dict get $j id]] ? $j : [continue]} }]
    if {![llength $ljobs]} { return $out }
    set l [leak_states $desc $ljobs $results]
    dict set out leakage [dict get $l leakage]
    dict set out cell_leakage_power [dict get $l cell_leakage_power]
    dict set out leak_settle [dict get $l settle]
    dict set out leak_hidden_spread [dict get $l hidden_spread]
    dict set out leak_early_ratio [dict get $l early_ratio]
    return $out
}

# ---------------------------------------------------------------- energy balance

# divider_balance LIB ?OPTS? -- sg13g2_dfrbp_1 (or OPTS cell) as a divide-by-two: the average
# power over NCYC whole clock periods after SKIP periods, from the meter in ngspice, and
# OpenSTA's report_power of the same one-cell netlist with library LIB (a file holding the
# cell), the same clock period, slew and load, RESET_B high and D toggling once per period.
# Returns a dict: spice (W, corrected meter) integral (W) sta {internal switching leakage
# total} (W) relerr ((sta - spice)/spice).
proc ::impulse::power::divider_balance {lib {opts {}}} {
    set o [dict merge {cell sg13g2_dfrbp_1 corner tt period 4e-9 slew 0.0966e-9 load 10e-15 skip 3 ncyc 8} $opts]
    dict with o {}
    set c [::impulse::kit::corner $corner]
    set vdd [dict get $c voltage]
    set desc [::impulse::cell::get $cell]
    set ramp [::impulse::char::ramp $slew]
    set tclk [expr {$period / 2}]
    set t1 [expr {$tclk + $skip * $period - $period / 4}]
    set t2 [expr {$t1 + $ncyc * $period}]
    lassign [window_meas w $t1 $t2] meas names
    set deck [::impulse::util::fill_template divider_power.sp [dict create \
        CELL $cell PERIOD [num $period] SLEW [num $slew] LOAD [num $load] CORNER $corner \
        MODEL [dict get $c model] TEMP [dict get $c temperature] OPTIONS $::impulse::char::OPTIONS \
        METER [::impulse::util::template_path powermeter.sp] SUPPLY [supply_text $vdd] VDD $vdd \
        TCLK [num $tclk] RAMP [num $ramp] PW [num [expr {$period / 2 - $ramp}]] TRST [num [expr {$period / 4}]] \
        TRST2 [num [expr {$period / 4 + 50e-12}]] PORTS [lmap p [::impulse::char::ports $desc] { expr {$p eq "D" ? "Q_N" : $p} }] \
        TSTEP 1e-12 TSTOP [num [expr {$t2 + 1e-10}]] TMAX [num [expr {$ramp / 20}]] MEAS $meas \
        {*}[::impulse::char::netlist_values]]]
    set dir [::impulse::util::workdir [list divider $cell]]
    ::impulse::kit::prepare_dir $dir
    set path [file join $dir divider.sp]
    ::impulse::util::write_atomic $path $deck
    set res [::impulse::run::ngspice $path $names]
    lassign [energy $res w $vdd $path] em ei
    set T [expr {$t2 - $t1}]
    # OpenSTA on the one-cell netlist.
    set v [file join $dir divider.v]
    ::impulse::util::write_atomic $v [::impulse::util::fill_template divider.v [dict create CELL $cell]]
    set sta [auto_execok sta]
    if {$sta eq ""} { ::impulse::util::fail 0110 "sta (OpenSTA) not found on PATH" }
    set h [::impulse::liberty::header [dict get $c liberty]]
    set ::env(IMPULSE_LIB) [file normalize $lib]
    set ::env(IMPULSE_V) $v
    set ::env(IMPULSE_PERIOD_NS) [num [expr {$period / [dict get $h scale time]}]]
    set ::env(IMPULSE_SLEW_NS) [num [expr {$slew / [dict get $h scale time]}]]
    set ::env(IMPULSE_LOAD_PF) [num [expr {$load / [dict get $h scale cap]}]]
    set rc [catch {exec {*}$sta -no_init -no_splash -exit [file join $::impulse::root scripts sta_power.tcl] 2>@1} out]
    foreach k {IMPULSE_LIB IMPULSE_V IMPULSE_PERIOD_NS IMPULSE_SLEW_NS IMPULSE_LOAD_PF} { unset ::env($k) }
    if {$rc} {
        ::impulse::util::fail 0609 "sta report_power on $v failed: [string map {\n { | }} $out]"
    }
    foreach l [split $out \n] {
        if {[regexp {Warning|Error} $l]} { ::impulse::util::fail 0609 "sta report_power on $v: [string trim $l]" }
    }
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $out -> pi ps pl pt]} {
        ::impulse::util::fail 0609 "sta report_power on $v: no instance power in its output"
    }
    set spice [expr {$em / $T}]
    # CLK's rise_power carries the charge the pin draws from its driver beyond its timing
    # capacitance (impulse::captime::book); here the ideal clock source pays it, not the
    # metered supply: taken out of OpenSTA's total (W; report_power prints W).
    set booked 0.0
    set caps [::impulse::bench::lib_pin_caps $lib]
    if {[dict exists $caps $cell CLK]} { set booked [expr {[lindex [dict get $caps $cell CLK] 2] / $period}] }
    set pt [expr {$pt - $booked}]
    return [dict create spice $spice integral [expr {$ei / $T}] window $T deck $path \
        sta [dict create internal $pi switching $ps leakage $pl total $pt clk_charge $booked] relerr [expr {($pt - $spice) / $spice}] \
        report $out]
}
