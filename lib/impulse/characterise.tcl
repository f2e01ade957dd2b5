# impulse::char -- turn a cell description into session jobs, run them, and assemble the
# measured tables (SI units) that impulse::liberty writes.
#
# Conventions (stated in reports/accuracy.md):
#  - input edges are linear ramps; 0-100% time = index slew / 0.6 (20-80% = index slew);
#  - delay is 50% input to 50% output, transition is the output's 20-80% time
#    (the kit's thresholds, slew_derate_from_library 1);
#  - before the measured edge the stimulus' `pre` events are applied one per
#    TSET + SETTLE_R * load seconds with fast (PRE_SLEW) edges, which puts the cell in a known
#    state without relying on initial conditions of internal nodes, and lets the loaded output
#    settle; so one session runs the slews at one load, and every point checks that the
#    output sat within 3% of its rail when the measured edge started. (Every gap counts, not
#    only the last: with the earlier events TSET apart, dfrbp_2 Q<-CLK fall at 0.6 pF, whose
#    first event raises Q, read 1.5% more energy and 0.25% less delay: Q's tail was still
#    settling. Measured for issue 18, reports/performance.md);
#  - time step (arc_job): the point's fine step (`step`) applies over its measured edge only
#    (COMB_R), enforced by breakpoints every 2 fine steps (templates/arc_comb.sp); the rest
#    (pre events, settling) runs at a coarse maximum step COARSE_STEP under ngspice's own
#    truncation-error control (reports/performance.md: the same values, 3-10x fewer steps);
#  - every point checks that the output really switched (its level before the edge on one
#    side of 50%, after the event beyond 90%/10% of VDD); otherwise the point is an error.
namespace eval ::impulse::char {
    variable TSET 0.5e-9
    variable SETTLE_R 2.5e4
    # Which input capacitance a characterisation writes: 0, the charge capacitance (the charge
    # the pin draws per volt of full swing, right for power); 1, the timing capacitance of
    # impulse::captime (transition-matched, with ranges; the rest of the charge booked as pin
    # power). 0 while the arcs are measured with linear-ramp inputs: those tables run 7-14% fast
    # for a gate-driven edge, which the charge capacitance offsets; with the timing capacitance
    # the ring bench's period reads -9.8% (+0.28% with the charge one), gcd's worst setup path
    # -0.53% (+5.03%). `impulse capacitance` writes the timing capacitance into a folder on
    # demand (UNMET.md, issue 22).
    variable TIMING_CAPS 0
    variable PRE_SLEW 50e-12
    # Maximum time step: a fraction of the fastest edge in the point (see reports/performance.md).
    variable STEP_FRACTION 0.05
    variable MIN_STEP 1e-12
    # Outside the measured edge: maximum step COARSE_STEP; the fine step holds over
    # [te, te + ramp + COMB_T + COMB_R * load], with breakpoints every COMB_H fine steps.
    variable COARSE_STEP 20e-12
    variable COMB_T 1e-9
    variable COMB_R 1e4
    variable COMB_H 2.0
    variable OPTIONS {reltol=1e-4}
    # Load on outputs that are not measured, and the method of pin capacitance.
    variable IDLE_LOAD 1e-15
    variable CAP_SLEW_INDEX 1
    # Loads added to the kit's load axis (see delay_grid).
    variable EXTRA_LOADS {4e-15 10e-15}
    # A slew added to the kit's slew axis (see delay_grid): 57.6 ps, the middle of 18.6-96.6 ps.
    variable EXTRA_SLEWS {57.6e-12}
    # A derived cell's optional when arc is kept where it differs from the arc without when
    # by more than this (select_when): the flag bound of the vs-kit comparison is 10%, the
    # vs-direct bar 5%; a when table within 5% of the default adds nothing a reader can use.
    variable WHEN_BAR 0.05
}

proc ::impulse::char::num {x} { return [format %.6g $x] }

# ramp SLEW -- 0-100% time of a linear ramp whose 20-80% time is SLEW.
proc ::impulse::char::ramp {slew} { return [expr {$slew / 0.6}] }

# sources CELL STIM VDD -- SPICE source lines for a stimulus {init pre edge}; returns
# {text te edge_pin edge_dir} with te the start of the measured edge.
proc ::impulse::char::sources {desc stim vdd {tset {}}} {
    variable TSET; variable PRE_SLEW
    if {$tset eq ""} { set tset $TSET }
    set init [dict get $stim init]
    set pre [expr {[dict exists $stim pre] ? [dict get $stim pre] : {}}]
    lassign [dict get $stim edge] epin edir
    foreach pin [dict keys [dict get $desc inputs]] {
        if {![dict exists $init $pin]} { ::impulse::util::fail 0401 "[dict get $desc name]: stimulus init has no level for input $pin" }
        set level($pin) [dict get $init $pin]
        set pwl($pin) [list 0 [expr {$level($pin) * $vdd}]]
    }
    set t 0.0
    set r [ramp $PRE_SLEW]
    foreach ev $pre {
        lassign $ev pin v
        if {![info exists level($pin)]} { ::impulse::util::fail 0401 "[dict get $desc name]: stimulus event on unknown input $pin" }
        set t [expr {$t + $tset}]
        if {$v != $level($pin)} {
            lappend pwl($pin) [num $t] [expr {$level($pin) * $vdd}] [num [expr {$t + $r}]] [expr {$v * $vdd}]
            set level($pin) $v
        }
    }
    set te [expr {$t + $tset}]
    if {![info exists level($epin)]} { ::impulse::util::fail 0401 "[dict get $desc name]: measured edge on unknown input $epin" }
    if {($edir eq "r") != ($level($epin) == 0)} {
        ::impulse::util::fail 0401 "[dict get $desc name]: measured edge $epin $edir but $epin is already at $level($epin)"
    }
    set text {}
    foreach pin [lsort [array names level]] {
        if {$pin eq $epin} {
            append text "vpre_$pin ${pin}_pre 0 pwl([join $pwl($pin)])\n"
            set amp [expr {$edir eq "r" ? $vdd : -$vdd}]
            append text "vedge $pin ${pin}_pre pulse(0 $amp [num $te] 1e-11 1e-11 1 2)\n"
        } else {
            append text "vin_$pin $pin 0 pwl([join $pwl($pin)])\n"
        }
    }
    return [list $text $te $epin $edir]
}

# step SLEW LOAD -- maximum time step for a point: a fraction of the faster of the input
# ramp and a rough output transition (5 kOhm * load + 20 ps), never below MIN_STEP.
proc ::impulse::char::step {slew load} {
    variable STEP_FRACTION; variable MIN_STEP
    set fast [expr {min([ramp $slew], 5e3 * $load + 20e-12)}]
    return [expr {max($MIN_STEP, $STEP_FRACTION * $fast)}]
}

# settle SLEW LOAD ?K? -- time after the measured edge's start to the end of the transient:
# the ramp, then K x (1 ns + SETTLE_R x load), K the corner's window scale (window_scale).
proc ::impulse::char::settle {slew load {k 1}} {
    variable SETTLE_R
    return [expr {[ramp $slew] + $k * 1.0e-9 + $k * $SETTLE_R * $load}]
}

# window_scale CORNER -- the factor on every time window sized at tt (the settling after a
# measured edge, the pre-event spacing, the fine-step comb, the input-pin power, capacitance
# and leakage event spacing, the constraint search's relaxed skew and settling): the corner's
# measured slowness (impulse::kit::corner: the largest inv_1 delay ratio to tt,
# bench/corners.tcl), never below 1, so a faster corner keeps the windows proven at tt.
# Why: at ss (1.08 V, 125 C) with the tt windows nor4_1 and a221oi_1 rising into 108-300 fF
# did not reach 90% of VDD inside the window and ebufn_2/einvn_2's released outputs did not
# cross 80% (UNMET.md). At tt the factor is exactly 1 and every deck renders as before
# (bench/decks.tcl).
proc ::impulse::char::window_scale {corner} {
    set c [::impulse::kit::corner $corner]
    if {![dict exists $c slowness]} {
        ::impulse::util::fail 0225 "corner '$corner': no slowness measured for it in [file join $::impulse::root corners sections.tcl] (run tclsh bench/corners.tcl)"
    }
    return [expr {max(1.0, [dict get $c slowness])}]
}

# arc_job DESC CORNER ARC DIR POINTS ?TAG? -- the session job measuring one arc in one
# direction at POINTS, a list of {slew load}; TAG is appended to the job id. Result names
# p<k>_delay, p<k>_tran, p<k>_v0, p<k>_v1 for the k-th point. Per point (templates/
# arc_point.sp): the measured edge and load altered, the step comb set over the edge (comb),
# one transient, the measures.
proc ::impulse::char::arc_job {desc corner arcidx dir points {tag {}}} {
    variable TSET; variable SETTLE_R
    set c [::impulse::kit::corner $corner]
    set vdd [dict get $c voltage]
    set ks [window_scale $corner]
    set arc [lindex [dict get $desc arcs] $arcidx]
    set out [dict get $arc pin]
    set maxload [tcl::mathfunc::max {*}[lmap p $points {lindex $p 1}]]
    lassign [sources $desc [dict get $arc $dir] $vdd [expr {$ks * $TSET + $ks * $SETTLE_R * $maxload}]] src te epin edir
    if {$epin ne [dict get $arc related]} {
        ::impulse::util::fail 0401 "[dict get $desc name]: arc $out<-[dict get $arc related] $dir: stimulus edge is on $epin"
    }
    append src [::impulse::util::fill_template arc_comb.sp {}]
    set loadtext {}
    foreach o [dict keys [dict get $desc outputs]] {
        append loadtext "cload_$o $o 0 [num $::impulse::char::IDLE_LOAD]\n"
    }
    set ports [ports $desc]
    set tt [dict get $arc timing_type]
    if {[string match three_state_* $tt]} {
        lassign [tristate_setup $tt $dir $out $vdd $ports $ks] extra ports
        append loadtext $extra
    }
    set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]; set mid [expr {0.5 * $vdd}]
    set pts {}
    set names {}
    set k 0
    foreach pt $points {
        lassign $pt slew load
        set tstop [expr {$te + [settle $slew $load $ks]}]
        set tend [expr {$tstop * 0.999}]
        # Three-state arcs measure no energy (tristate_setup); a release's delay is the driver
        # current's (templates/tristate_release.sp), any other the 50%-50% one (arc_delay.sp).
        set mt {}; set mn {}
        if {![string match three_state_* $tt]} {
            lassign [::impulse::power::arc_point_meas p$k $te $tend [dict keys [dict get $desc outputs]]] mt mn
        }
        set ie [expr {$edir eq "r" ? "rise" : "fall"}]
        if {$tt eq "three_state_disable"} {
            set delay [::impulse::util::fill_template tristate_release.sp [dict create P p$k PIN $out TE [num $te] EPIN $epin MID $mid IE $ie]]
        } else {
            set delay [::impulse::util::fill_template arc_delay.sp [dict create K $k TE [num $te] OUT $out EPIN $epin MID $mid IE $ie OE $dir]]
        }
        append pts [::impulse::util::fill_template arc_point.sp [dict create K $k SLEW [num $slew] LOAD [num $load] \
            AMP [expr {$edir eq "r" ? $vdd : -$vdd}] TE [num $te] RAMP [num [ramp $slew]] OUT $out \
            {*}[comb $te $slew $load $tstop [expr {$tt eq "three_state_disable"}] $ks] TSTOP [num $tstop] TEND [num $tend] DELAY [string trimright $delay] \
            OE $dir T1 [expr {$dir eq "rise" ? $lo : $hi}] T2 [expr {$dir eq "rise" ? $hi : $lo}] \
            POWER [string trimright $mt]]]
        lappend names {*}[lmap q {delay tran v0 v1} { set x p${k}_$q }] {*}$mn
        incr k
    }
    set deck [::impulse::util::fill_template arc_session.sp [dict create \
        TITLE "[dict get $desc name] $out<-[dict get $arc related] [dict get $arc timing_type] $dir" \
        CELL [dict get $desc name] CORNER $corner MODEL [dict get $c model] TEMP [dict get $c temperature] DIO [::impulse::passive::dio_lines $desc $corner] \
        VDD $vdd OPTIONS $::impulse::char::OPTIONS SOURCES $src PORTS $ports LOADS $loadtext POINTS $pts \
        {*}[netlist_values] {*}[::impulse::power::meter_values $vdd]]]
    return [dict create id [dict get $desc name].$corner.arc$arcidx.$dir$tag deck $deck names $names \
        label [list [dict get $desc name] "$out<-[dict get $arc related] $dir"] points $k \
        pointlist $points vdd $vdd dir $dir out $out edir $edir release [expr {$tt eq "three_state_disable"}] timing_type $tt]
}

# Three-state arcs (derived ebufn/einvn). Enable: the output starts high-impedance, held at
# the rail opposite to the level it will drive by TRI_ENABLE_R (weak: it costs the driver
# 1.2 V / 100 kOhm = 12 uA against its mA), and is measured as any arc (50%-50% delay, 20-80%
# transition) at every load. Disable (release): the output starts driven, with TRI_DISABLE_R
# to the opposite rail; the delay runs from the related pin's 50% to the driver's own current
# (through a 0 V source in series with the pin) falling to a tenth of its value before the
# edge (at half, a weak driver fading against the pull read negative delays at slow slews:
# ebufn_2 1->Z, -95 ps at 2.5 ns):
# when the cell lets go. Measured at every load like any arc: at the idle load only, written
# for every load, it missed direct runs at 6-1000 fF by up to 5x (the load holds the output
# near its rail, so the driver's current falls later); its transition is the output's 20-80%
# under the pull. Neither carries internal power (the pull's DC current would be booked as
# the cell's).
namespace eval ::impulse::char {
    variable TRI_ENABLE_R 1e5
    variable TRI_DISABLE_R 1e4
}

# tristate_setup TIMING_TYPE DIR OUT VDD PORTS ?K? -- {extra_netlist_text ports} for a three-state
# arc. The disable pull is TRI_DISABLE_R x K (window_scale): the driver holding the output
# against it is slower, i.e. more resistive, by the corner's slowness, and the scaled pull keeps
# the divider, so the output starts where it does at tt. Measured: ebufn_2 Z held high
# against 10 kOhm sits at 83.4% of VDD at tt (1.0012 V) and at 75.1% at ss (0.8115 V of
# 1.08 V), below the 80% its released 20-80% transition starts from (the driver's resistance
# 1.99 vs 3.31 kOhm, 1.66x; the ss slowness is 1.57).
proc ::impulse::char::tristate_setup {tt dir out vdd ports {k 1}} {
    variable TRI_ENABLE_R; variable TRI_DISABLE_R
    # Enable rise: from Z held low; disable rise (0->Z): driven low, pulled up.
    set up [expr {($tt eq "three_state_enable") != ($dir eq "rise")}]
    set r [expr {$tt eq "three_state_enable" ? $TRI_ENABLE_R : $k * $TRI_DISABLE_R}]
    set text [::impulse::util::fill_template tristate_pull.sp [dict create PIN $out R [num $r] RAIL [expr {$up ? $vdd : 0}]]]
    if {$tt eq "three_state_disable"} {
        append text [::impulse::util::fill_template tristate_sense.sp [dict create PIN $out]]
        set ports [lmap p $ports { expr {$p eq $out ? "${out}_cell" : $p} }]
    }
    return [list $text $ports]
}

# comb TE SLEW LOAD TSTOP ?WHOLE? ?K? -- template values of one arc point's time step: {TSTEP TMAX COMB_T
# COMB_H COMB_PER COMB_N}. The fine step f (0.999 x `step`) holds over [TE, TE + ramp +
# K x (COMB_T + COMB_R * load)] (K: window_scale) through breakpoints every COMB_H x f (the comb's pulse corners;
# ngspice cuts the step to 0.1 of the gap after each and lets it grow back by at most 2x
# per step, so it stays at or below f); elsewhere tmax is COARSE_STEP. A point whose fine
# step is already coarser, or whose comb would cover half its transient or more (light
# loads: the comb's steps after each breakpoint cost about twice the fine step's, for
# nothing saved), runs at f throughout (comb parked beyond tstop), as does a point with WHOLE
# (a three-state release: the driver's current can fall after the comb's window, and at the
# coarse step ebufn_2's 1->Z delay moved 34%).
# The fine step is kept off round values: with exactly 2 ps (the 4 fF column) ngspice 45
# stopped with "Timestep too small" at tstop (dfrbp_1 CLK->Q, 7.679 ns and, with tstop
# rounded to whole steps, 5.006 ns), ending on a residue step of ~1e-24 s; 0.999 of it ran
# both failing decks clean, delays unchanged to 5 digits.
proc ::impulse::char::comb {te slew load tstop {whole 0} {k 1}} {
    variable COARSE_STEP; variable COMB_T; variable COMB_R; variable COMB_H
    set f [expr {0.999 * [step $slew $load]}]
    set tmax [expr {0.999 * $COARSE_STEP}]
    set len [expr {min([ramp $slew] + $k * $COMB_T + $k * $COMB_R * $load, $tstop - $te)}]
    if {$whole || $f >= $tmax || 2 * $len >= $tstop} {
        return [list TSTEP [num [expr {$f / 2}]] TMAX [num $f] COMB_T 1 COMB_H [num $f] COMB_PER [num [expr {4 * $f}]] COMB_N 1]
    }
    set h [expr {$COMB_H * $f}]
    return [list TSTEP [num [expr {$f / 2}]] TMAX [num $tmax] COMB_T [num $te] COMB_H [num $h] \
        COMB_PER [num [expr {4 * $h}]] COMB_N [expr {int(ceil($len / (4 * $h)))}]]
}

# netlist_values -- the template values naming the cell netlist and its hash.
proc ::impulse::char::netlist_values {} {
    lassign [::impulse::kit::cell_netlist] path sha
    return [list CELLS_NETLIST $path CELLS_SHA $sha]
}

# ports DESC -- the instance's node list in the kit's port order (VDD/VSS to the supplies).
proc ::impulse::char::ports {desc} {
    return [lmap p [dict get $desc ports] {
        expr {$p eq "VDD" ? "vdd" : ($p eq "VSS" ? "vss" : $p)}
    }]
}

# point_values JOB RESULTS DESC -- {delay tran energy} of every point of a finished arc job, in order;
# a point whose output was not settled before the edge, or did not switch, is an error
# naming the deck and the point.
proc ::impulse::char::point_values {job res desc} {
    set vdd [dict get $job vdd]
    set dir [dict get $job dir]
    set deckfile [file join [::impulse::util::workdir [list jobs [dict get $job id]]] deck.sp]
    set out {}
    set k 0
    foreach pt [dict get $job pointlist] {
        lassign $pt slew load
        set v0 [dict get $res p${k}_v0]; set v1 [dict get $res p${k}_v1]
        # A released three-state output is held by its driver against TRI_DISABLE_R before the
        # edge: within 20% of the rail there (the driver's own drop), not 3%.
        set near [expr {[dict exists $job release] && [dict get $job release] ? 0.2 : 0.03}]
        if {$dir eq "rise"} {
            set settled [expr {$v0 < $near * $vdd}]; set switched [expr {$v1 > 0.9 * $vdd}]
        } else {
            set settled [expr {$v0 > (1 - $near) * $vdd}]; set switched [expr {$v1 < 0.1 * $vdd}]
        }
        if {!$settled || !$switched} {
            ::impulse::util::fail 0402 "$deckfile: point $k (slew [num $slew] s, load [num $load] F): output [expr {$settled ? "did not $dir" : "not settled before the edge"}] (v before [num $v0] V, after [num $v1] V)"
        }
        # The energy element carries the measured edge's direction: a non_unate arc's points
        # come from rising and falling edges of the related pin (impulse::power::arc_energy).
        # (Three-state arcs measure no energy: tristate_setup.)
        set e [expr {[string match three_state_* [dict get $job timing_type]] ? {} : [linsert [::impulse::power::arc_point $job $res $k $desc] end [dict get $job edir]]}]
        lappend out [list [dict get $res p${k}_delay] [dict get $res p${k}_tran] $e]
        incr k
    }
    return $out
}

# cap_job DESC CORNER PIN -- pin capacitance by integrated input charge: the pin is driven
# by a ramp (the delay grid's slew index CAP_SLEW_INDEX) rising, then falling 3 ns later, the
# other inputs held as the description's capacitance state says; C = |charge delivered by the
# pin's source from the start of the ramp to 1 ns after its end| / VDD, per direction (the 3 ns,
# 1 ns and the 2 ns after the fall times the corner's window_scale).
proc ::impulse::char::cap_job {desc corner pin} {
    variable CAP_SLEW_INDEX
    set c [::impulse::kit::corner $corner]
    set vdd [dict get $c voltage]
    set ks [window_scale $corner]
    set init [dict get $desc capacitance $pin init]
    dict set init $pin 0
    lassign [sources $desc [dict create init $init pre {} edge [list $pin r]] $vdd] src te
    set slew [lindex [lindex [::impulse::kit::template_index $corner TIMING_DELAY_7x7ds1] 0] $CAP_SLEW_INDEX]
    set r [ramp $slew]
    set tf [expr {$te + $r + $ks * 3e-9}]
    set src [string map [list "pulse(0 $vdd [num $te] 1e-11 1e-11 1 2)" \
        "pulse(0 $vdd [num $te] [num $r] [num $r] [num [expr {$tf - $te - $r}]] 1)"] $src]
    set loadtext {}
    foreach o [dict keys [dict get $desc outputs]] { append loadtext "cload_$o $o 0 [num $::impulse::char::IDLE_LOAD]\n" }
    set tstop [expr {$tf + $r + $ks * 2e-9}]
    set pts "tran 1e-12 [num $tstop] 0 [num [step $slew 0]]\n"
    append pts "meas tran qrise integ i(vedge) from=[num $te] to=[num [expr {$te + $r + $ks * 1e-9}]]\n"
    append pts "meas tran qfall integ i(vedge) from=[num $tf] to=[num [expr {$tf + $r + $ks * 1e-9}]]\n"
    append pts "echo RESULT qrise \$&qrise\necho RESULT qfall \$&qfall\n"
    set deck [::impulse::util::fill_template arc_session.sp [dict create \
        TITLE "[dict get $desc name] pin capacitance of $pin" \
        CELL [dict get $desc name] CORNER $corner MODEL [dict get $c model] TEMP [dict get $c temperature] DIO [::impulse::passive::dio_lines $desc $corner] \
        VDD $vdd OPTIONS $::impulse::char::OPTIONS SOURCES $src PORTS [ports $desc] LOADS $loadtext POINTS $pts \
        {*}[netlist_values] {*}[::impulse::power::meter_values $vdd]]]
    return [dict create id [dict get $desc name].$corner.cap.$pin deck $deck names {qrise qfall} \
        label [list [dict get $desc name] "capacitance $pin"] points 2 vdd $vdd]
}

# pin_cap_job DESC CORNER PIN -- the capacitance job of an input or inout PIN by the method
# its description names (cells/*.tcl `capacitance`): cap_job (an inout pin driven as an input
# would be), or impulse::passive::cap_job.
proc ::impulse::char::pin_cap_job {desc corner pin} {
    if {[::impulse::cell::opt [dict get $desc capacitance $pin] method transient] eq "quasistatic"} {
        return [::impulse::passive::cap_job $desc $corner $pin]
    }
    return [cap_job [::impulse::passive::as_inputs $desc] $corner $pin]
}

# delay_grid CORNER ?CELL? -- {slews loads} of our delay, transition and power tables: the
# kit's TIMING_DELAY_7x7ds1 grid (read from its header) with EXTRA_SLEWS added to the slew
# axis and EXTRA_LOADS to the load axis. For a CELL whose shipped tables carry a load axis of
# their own (the kit scales it with drive strength: sg13g2_dfrbp_2 runs to 0.6 pF), that axis
# replaces the template's and the extra loads scale with its second point.
# Why the extra points: between the kit's first two loads (1 and 23.4 fF) delay is strongly
# concave in load at moderate input slews (inv_1 A->Y fall at a 114.5 ps slew: 41.8, 53.7,
# 67.7, 79.9 and 111.7 ps at 1, 3, 6.27, 10 and 23.4 fF), so bilinear interpolation across
# that interval missed direct runs by up to 15%; between the first two slews (18.6 and
# 96.6 ps) the fast gates' transition is curved in slew (nor2_1 Y<-B fall at 4 fF: 18.8,
# 23.4, 32.8 ps at 18.6, 57, 96.6 ps), which missed a direct run by 9.7% (reports/accuracy.md).
# Every kit grid point is still in our tables.
proc ::impulse::char::delay_grid {corner {cell {}}} {
    variable EXTRA_LOADS; variable EXTRA_SLEWS
    lassign [::impulse::kit::template_index $corner TIMING_DELAY_7x7ds1] slews loads
    set extra $EXTRA_LOADS
    if {$cell ne ""} {
        set own [::impulse::kit::cell_loads $corner $cell]
        if {[llength $own]} {
            set f [expr {[lindex $own 1] / [lindex $loads 1]}]
            set extra [lmap x $EXTRA_LOADS { expr {$x * $f} }]
            set loads $own
        }
    }
    set slews [lsort -real -unique [concat $slews $EXTRA_SLEWS]]
    set loads [lsort -real -unique [concat $loads $extra]]
    return [list $slews $loads]
}

# pin_caps JOB RESULTS -- {rise_capacitance F fall_capacitance F} from a finished cap_job.
# The pin's source delivers charge into the pin on a rising edge: ngspice reports the
# source's current as negative then; the signs are checked, not assumed.
proc ::impulse::char::pin_caps {job res} {
    set vdd [dict get $job vdd]
    set qr [dict get $res qrise]; set qf [dict get $res qfall]
    if {$qr >= 0 || $qf <= 0} {
        ::impulse::util::fail 0403 "[file join [::impulse::util::workdir [list jobs [dict get $job id]]] deck.sp]: input charge has the wrong sign (rise $qr C, fall $qf C)"
    }
    return [dict create rise_capacitance [expr {-$qr / $vdd}] fall_capacitance [expr {$qf / $vdd}]]
}

# stimuli ARC DIR -- the arc's stimuli in direction DIR: the described one first, then its
# `also` states (cells/*.tcl, schema in lib/impulse/cell.tcl).
proc ::impulse::char::stimuli {arc dir} {
    set out [list [dict get $arc $dir]]
    if {[dict exists $arc also $dir]} { lappend out {*}[dict get $arc also $dir] }
    return $out
}

# variant DESC ARCIDX DIR K -- DESC with arc ARCIDX's DIR stimulus replaced by its K-th
# stimulus (stimuli; K 0 is DESC itself), and the job tag of that stimulus ("" or .sK).
proc ::impulse::char::variant {desc arcidx dir k} {
    if {$k == 0} { return [list $desc {}] }
    set arcs [dict get $desc arcs]
    set arc [lindex $arcs $arcidx]
    dict set arc $dir [lindex [stimuli $arc $dir] $k]
    return [list [dict replace $desc arcs [lreplace $arcs $arcidx $arcidx $arc]] [stimulus_tag $k]]
}

# stimulus_tag K -- the job tag of an arc's K-th stimulus: "" for the described one, .sK after.
proc ::impulse::char::stimulus_tag {k} { expr {$k ? ".s$k" : ""} }

# arc_jobs DESC CORNER ARCIDX DIR POINTS TAG -- one arc_job per stimulus of the arc (stimuli),
# the `also` states tagged .sK before TAG; worst_values merges their results.
proc ::impulse::char::arc_jobs {desc corner arcidx dir points tag} {
    set arc [lindex [dict get $desc arcs] $arcidx]
    set jobs {}
    for {set k 0} {$k < [llength [stimuli $arc $dir]]} {incr k} {
        lassign [variant $desc $arcidx $dir $k] d vt
        lappend jobs [arc_job $d $corner $arcidx $dir $points $vt$tag]
    }
    return $jobs
}

# worst_values JOBS RESULTS DESC -- worst (below) of the point_values of one arc's JOBS.
proc ::impulse::char::worst_values {jobs results desc} {
    return [worst {*}[lmap j $jobs { point_values $j [dict get $results [dict get $j id]] $desc }]]
}

# worst VALUES ... -- point by point, the worst case over an arc's stimuli: the largest delay,
# the largest transition and the largest supply energy, each taken on its own (point_values
# triples {delay tran {E rose n edge}}). An arc without `when` must hold for every state of the pins
# it does not name. Each quantity takes its own maximum so that every table stays a continuous
# function of slew and load: where two states have nearly equal delays but different
# transitions (sdfbbp_1 Q<-SET_B at 1.263 ns, 1 fF: 397.1/25.9 ps with CLK low, 397.6/20.5 ps
# with CLK high), taking the slower run's transition made the table jump between states and
# missed a direct run by 5.6%. Measured on dfrbp_1 Q<-RESET_B clear at 39 fF: CLK high is 3%
# faster than CLK low at an 18.6 ps slew and 20% slower at 2.5 ns (bench/arc_state.tcl).
proc ::impulse::char::worst {args} {
    set out {}
    foreach pt [lindex $args 0] i [lsearch -all [lindex $args 0] *] {
        lassign $pt d t e
        foreach v [lrange $args 1 end] {
            lassign [lindex $v $i] d2 t2 e2
            set d [expr {max($d, $d2)}]
            set t [expr {max($t, $t2)}]
            if {[llength $e2] && [lindex $e2 0] > [lindex $e 0]} { set e $e2 }
        }
        lappend out [list $d $t $e]
    }
    return $out
}

# jobs CELL CORNER -- every session job of one cell.
proc ::impulse::char::jobs {desc corner} {
    lassign [delay_grid $corner [dict get $desc name]] slews loads
    set jobs {}
    set i 0
    foreach arc [dict get $desc arcs] {
        foreach dir {rise fall} {
            if {![dict exists $arc $dir]} continue
            set j 0
            foreach load $loads {
                lappend jobs {*}[arc_jobs $desc $corner $i $dir [lmap slew $slews {list $slew $load}] .l$j]
                incr j
            }
        }
        incr i
    }
    foreach pin [::impulse::passive::driven $desc] {
        lappend jobs [pin_cap_job $desc $corner $pin]
        if {$::impulse::char::TIMING_CAPS && [::impulse::captime::measured $desc $pin]} { lappend jobs [::impulse::captime::job $desc $corner $pin] }
    }
    lappend jobs {*}[::impulse::power::jobs $desc $corner]
    return $jobs
}

# assemble DESC CORNER JOBS RESULTS -- the measured dict for impulse::liberty::write_cell.
proc ::impulse::char::assemble {desc corner jobs results} {
    lassign [delay_grid $corner [dict get $desc name]] slews loads
    set out [dict create cell [dict get $desc name] corner $corner index_1 $slews index_2 $loads pins {} arcs {}]
    set byid {}
    foreach j $jobs { dict set byid [dict get $j id] $j }
    set arcs {}
    set i 0
    foreach arc [dict get $desc arcs] {
        set a [dict filter $arc script {k v} {expr {$k ni {rise fall}}}]
        foreach dir {rise fall} {
            if {![dict exists $arc $dir]} continue
            # One session per load (column j); its points run over the slews (rows).
            # Over the arc's stimuli, the worst point by point (worst).
            set cols {}
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set js {}
                for {set k 0} {$k < [llength [stimuli $arc $dir]]} {incr k} {
                    lappend js [dict get $byid [dict get $desc name].$corner.arc$i.$dir[stimulus_tag $k].l$j]
                }
                lappend cols [worst_values $js $results $desc]
            }
            set delay {}; set tran {}; set supply {}
            for {set r 0} {$r < [llength $slews]} {incr r} {
                lappend delay [lmap col $cols {lindex $col $r 0}]
                lappend tran  [lmap col $cols {lindex $col $r 1}]
                lappend supply [lmap col $cols {lindex $col $r 2}]
            }
            # Supply energies per point, turned into rise_power/fall_power by impulse::power
            # (none for three-state arcs: see tristate_setup).
            if {![string match three_state_* [dict get $arc timing_type]]} { dict set a supply_$dir $supply }
            dict set a edge_$dir [lindex [dict get $arc $dir edge] 1]
            dict set a cell_$dir $delay
            dict set a ${dir}_transition $tran
        }
        lappend arcs $a
        incr i
    }
    dict set out arcs $arcs
    foreach pin [::impulse::passive::driven $desc] {
        dict set out pins $pin [pin_timing_caps $desc $corner $pin $byid $results]
    }
    set out [::impulse::power::assemble $desc $corner $byid $results $out]
    # Timing capacitance in place of the charge one, the rest of the charge booked as pin power.
    return [book_caps $corner $out]
}

# pin_timing_caps DESC CORNER PIN BYID RESULTS -- the pin's charge capacitance (pin_caps, or the
# quasi-static one of impulse::passive) with its timing capacitance (impulse::captime::values)
# under `timing` where it was measured.
proc ::impulse::char::pin_timing_caps {desc corner pin byid results} {
    set id [dict get $desc name].$corner.cap.$pin
    set job [dict get $byid $id]
    set v [expr {[dict exists $job method] && [dict get $job method] eq "quasistatic"
        ? [::impulse::passive::pin_caps $job [dict get $results $id]] : [pin_caps $job [dict get $results $id]]}]
    # A pin the timing method does not measure (impulse::captime::measured) keeps its charge.
    set tid [dict get $desc name].$corner.captime.$pin
    if {[dict exists $byid $tid]} {
        dict set v timing [::impulse::captime::values [dict get $byid $tid] [dict get $results $tid]]
    }
    return $v
}

# book_caps CORNER MEASURED -- MEASURED with impulse::captime::book applied to its pins.
proc ::impulse::char::book_caps {corner m} {
    set c [::impulse::kit::corner $corner]
    set n [llength [dict get [::impulse::liberty::grid passive [dict get $c liberty]] index_1]]
    dict set m pins [::impulse::captime::book [dict get $m pins] [dict get $c voltage] $n]
    return $m
}

# select_when MEASURED -- the measured dict with its `optional` when arcs (derived cells,
# impulse::derive) kept or dropped by the rule WHEN_RULE: a when arc stays where the arc
# without `when` is non_unate (the when arcs then give the sense under each condition), or
# where its cell_rise/cell_fall/rise_transition/fall_transition differ from that arc's by
# more than WHEN_BAR at some grid point. Each kept arc carries `spread` (that largest
# relative difference), which write_library uses to drop the least different first where a
# file would pass 50 KB.
proc ::impulse::char::select_when {m} {
    variable WHEN_BAR
    set arcs [dict get $m arcs]
    if {![llength [lsearch -all -index 1 -exact [lmap a $arcs { list x [expr {[dict exists $a optional] && [dict get $a optional]}] }] 1]]} { return $m }
    set keep {}
    foreach a $arcs {
        if {![dict exists $a optional] || ![dict get $a optional]} { lappend keep $a; continue }
        set def {}
        foreach b $arcs {
            if {[dict get $b pin] eq [dict get $a pin] && [dict get $b related] eq [dict get $a related] && [dict get $b when] eq ""} { set def $b }
        }
        if {$def eq ""} { ::impulse::util::fail 0404 "[dict get $m cell]: when arc [dict get $a related]->[dict get $a pin] ([dict get $a when]) has no arc without when" }
        set spread 0.0
        foreach t {cell_rise cell_fall rise_transition fall_transition} {
            if {![dict exists $a $t]} continue
            foreach ra [dict get $a $t] rd [dict get $def $t] {
                foreach x $ra y $rd { set spread [expr {max($spread, abs($x - $y) / $y)}] }
            }
        }
        dict set a spread $spread
        # Under a non_unate arc the when arcs carry the sense: kept whatever their spread.
        set nonunate [expr {[dict get $def timing_sense] eq "non_unate"}]
        dict set a sense_needed $nonunate
        if {$nonunate || $spread > $WHEN_BAR} { lappend keep $a }
    }
    dict set m arcs $keep
    set note "when rule: [when_rule]"
    dict set m comment [expr {[dict exists $m comment] && [dict get $m comment] ne "" ? "[dict get $m comment]\n$note" : $note}]
    return $m
}

# when_rule -- the rule select_when applies, in words (written into each file's comment).
proc ::impulse::char::when_rule {} {
    variable WHEN_BAR
    return "every sensitising vector of an arc is simulated; the table without `when` is the worst over them, point by point; a `when` table (one per cube of a disjoint cover of one sense's vectors, the worst over its vectors) is written where the arc is non_unate, or where it differs from the table without `when` by more than [expr {$WHEN_BAR * 100}]% at some grid point (delay or transition); where a file would pass 50 KB, when tables are left out, the least different first, unate ones before those under a non_unate arc"
}

# run_cells CELLS CORNER JOBSCMD ?-j N? -- the jobs JOBSCMD gives for each cell's description
# (JOBSCMD DESC CORNER), all run in one pool. Returns {PER RESULTS}: PER cell -> {desc jobs},
# RESULTS the engine's id -> results.
proc ::impulse::char::run_cells {cells corner jobscmd args} {
    set all {}
    set per {}
    foreach cell $cells {
        set desc [dict merge [::impulse::cell::get $cell] [list name $cell]]
        set js [{*}$jobscmd $desc $corner]
        dict set per $cell [list $desc $js]
        lappend all {*}$js
    }
    return [list $per [::impulse::engine::run_jobs $all {*}$args]]
}

# characterise CELLS CORNER ?-j N? -- run every job of the cells (one pool) and return a dict
# cell -> measured dict.
proc ::impulse::char::characterise {cells corner args} {
    # A derived cell's `when` arc repeats sessions of its arc without `when` (the same deck
    # text): the engine runs equal decks once.
    lassign [run_cells $cells $corner ::impulse::char::jobs {*}$args] per results
    set out {}
    dict for {cell dj} $per {
        lassign $dj desc js
        dict set out $cell [select_when [assemble $desc $corner $js $results]]
    }
    return $out
}

# fit_when CELL LIBCORNER MEASURED -- MEASURED without its least different when arcs (select_when's
# spread; unate ones first, then those under a non_unate arc) while the cell's Liberty text is
# 50 KB or more.
proc ::impulse::char::fit_when {cell libcorner m} {
    while {[string length [::impulse::liberty::cell_text $cell $libcorner $m]] >= 51200} {
        # Unate when arcs first, then those under a non_unate arc; the least different first.
        set best -1; set bs Inf; set bn 2; set i 0
        foreach a [dict get $m arcs] {
            if {[dict exists $a spread]} {
                set n [dict get $a sense_needed]
                if {$n < $bn || ($n == $bn && [dict get $a spread] < $bs)} { set best $i; set bs [dict get $a spread]; set bn $n }
            }
            incr i
        }
        if {$best < 0} break
        set a [lindex [dict get $m arcs] $best]
        puts stderr "characterise: $cell: when arc [dict get $a related]->[dict get $a pin] ([dict get $a when], [format %.1f%% [expr {100 * $bs}]] from the default) left out for the 50 KB rule"
        dict set m arcs [lreplace [dict get $m arcs] $best $best]
    }
    return $m
}

# fit_leakage CELL LIBCORNER MEASURED -- MEASURED with leakage states merged within the power
# bound (impulse::power::merge_leakage), one pair at a time, while the cell's Liberty text is
# impulse::constraint::FILE_LIMIT bytes or more: before `fit` takes constraint refinements
# back (those cost more: up to several times the direct checks' tolerance).
proc ::impulse::char::fit_leakage {cell libcorner m} {
    if {![dict exists $m leakage]} { return $m }
    set n0 [llength [dict get $m leakage]]
    while {[string length [::impulse::liberty::cell_text $cell $libcorner $m]] >= $::impulse::constraint::FILE_LIMIT} {
        set l [::impulse::power::merge_leakage [dict get $m leakage]]
        if {![llength $l]} break
        dict set m leakage $l
    }
    if {[llength [dict get $m leakage]] < $n0} {
        puts stderr "characterise: $cell: $n0 leakage states written as [llength [dict get $m leakage]] for the 50 KB rule (states that differ in one pin merged where each is within [expr {100 * $::impulse::power::LEAK_MERGE_REL}]% of the value written)"
    }
    return $m
}

# write_library CELLS CORNER OUTDIR ?-j N? ?-constraints 0|1? -- characterise CELLS and write
# OUTDIR/<cell>.lib, one cell per file (atomic writes); -constraints 0 leaves out the
# constraint tables (the landing check, for CI time). Returns the paths written.
proc ::impulse::char::write_library {cells corner outdir args} {
    set c [::impulse::kit::corner $corner]
    set withcons 1
    if {[dict exists $args -constraints]} {
        set withcons [dict get $args -constraints]
        set args [dict remove $args -constraints]
    }
    foreach cell $cells { ::impulse::cell::get $cell }
    set measured [characterise $cells $corner {*}$args]
    # Setup/hold/recovery/removal/min_pulse_width tables (lib/impulse/constraint.tcl).
    if {$withcons} { set measured [::impulse::constraint::merge $measured $corner {*}$args] }
    set paths {}
    dict for {cell m} $measured {
        set m [fit_when $cell [dict get $c liberty] $m]
        set m [fit_leakage $cell [dict get $c liberty] $m]
        set path [::impulse::liberty::write_cell $cell [dict get $c liberty] $m [file join $outdir $cell.lib]]
        puts stderr "characterise: wrote $path ([file size $path] bytes)"
        lappend paths $path
    }
    return $paths
}
