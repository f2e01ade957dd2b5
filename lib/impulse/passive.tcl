# impulse::passive -- cells whose pins are not MOS gates: the antenna diode (sg13g2_antennanp,
# pin A on two diodes) and the bus keeper (sg13g2_sighold, pin SH on drains and gates). A
# description selects these methods (lib/impulse/cell.tcl): `leakage_method op`, and per pin
# `capacitance {PIN {init {} method quasistatic}}`.
#
# Leakage (`op`): one operating point per state (every combination of the driven pins' levels),
# each pin held by its own DC source; the state's leakage is the power every source delivers
# into the cell, -sum(V x I) over VDD and the pin sources. A pin current is part of it: a diode
# or a keeper draws its leakage through the pin from whatever drives the net (A = 1 on
# antennanp: 102 pW through the n-diode to VSS, none from VDD). The decks set GMIN: ngspice
# puts gmin (1e-12 S by default) across every diode junction, which on antennanp's six junctions
# would read 4.32 pW at A = 0, all of it gmin (the kit's figure for both states).
#
# Capacitance (`quasistatic`): the small-signal capacitance of the pin, C(V) = Im(Y)/(2 pi f) of
# an `ac` run at AC_FREQ, at AC_STEPS + 1 bias points from 0 to VDD; the full swing's charge
# divided by VDD is the integral of C(V) over 0..VDD (Simpson) divided by VDD, the same figure
# the transient method (impulse::char::cap_job) reads once the pin has settled. Used where the
# transient cannot run: the kit's dantenna model (darea: tt = 700 ns with rs = 219 kOhm and a
# soft breakdown, nbv = 48.9) stops every transient with "Timestep too small" as A passes
# ~0.7 V (reports/passive.md). On dpantenna alone, where the transient runs, both methods
# agree within 0.15% (0.35% on dantenna without its transit time or soft breakdown).
namespace eval ::impulse::passive {
    namespace export leak_job leak_states cap_job pin_caps
    variable GMIN 1e-21
    variable AC_FREQ 1e6
    variable AC_STEPS 24
}

# driven DESC -- the pins a DC source holds: the inputs, then the inout pins.
proc ::impulse::passive::driven {desc} {
    concat [dict keys [dict get $desc inputs]] [dict keys [::impulse::cell::opt $desc inouts {}]]
}

# as_inputs DESC -- DESC with its inout pins among the inputs: what the transient decks drive
# (impulse::char::sources), for an inout pin's capacitance and pin power.
proc ::impulse::passive::as_inputs {desc} {
    if {[dict exists $desc inouts]} { dict set desc inputs [dict merge [dict get $desc inputs] [dict get $desc inouts]] }
    return $desc
}

# dio_lines DESC CORNER -- the diode model lines of a deck for DESC's cell: the cornerDIO.lib
# section beside the corner's MOS section and the hash of its files, where the cell's netlist
# holds a diode (impulse::kit::needs_dio); else nothing, and the deck is as it was before
# diodes were known (same text, same cache key).
proc ::impulse::passive::dio_lines {desc corner} {
    if {![::impulse::kit::needs_dio [dict get $desc name]]} { return {} }
    set sec [::impulse::kit::dio_section [dict get [::impulse::kit::corner $corner] model]]
    return ".lib cornerDIO.lib $sec\n* diode models sha256 [lindex [::impulse::kit::dio_models $sec] 1]\n"
}

# models DESC CORNER -- the deck's model lines: the MOS section, then dio_lines.
proc ::impulse::passive::models {desc corner} {
    return ".lib cornerMOSlv.lib [dict get [::impulse::kit::corner $corner] model]\n[dio_lines $desc $corner]"
}

# deck DESC CORNER TITLE LEVELS CONTROL ?ACPIN? -- an op_session.sp deck, each driven pin at
# its level in LEVELS (PIN -> 0|1) through source v_PIN; ACPIN's source carries the AC stimulus.
proc ::impulse::passive::deck {desc corner title levels control {acpin {}}} {
    variable GMIN
    set c [::impulse::kit::corner $corner]
    set vdd [dict get $c voltage]
    set src {}
    foreach p [driven $desc] { append src "v_$p $p 0 dc [expr {[dict get $levels $p] * $vdd}][expr {$p eq $acpin ? " ac 1" : ""}]\n" }
    ::impulse::util::fill_template op_session.sp [dict create TITLE $title CELL [dict get $desc name] \
        CORNER $corner TEMP [dict get $c temperature] VDD $vdd MODELS [models $desc $corner] \
        OPTIONS "$::impulse::char::OPTIONS gmin=$GMIN" SOURCES [string trimright $src \n] \
        PORTS [::impulse::char::ports $desc] CONTROL [string trimright $control \n] \
        {*}[::impulse::char::netlist_values]]
}

# leak_job DESC CORNER -- one deck, one `op` per state; results s<m>_<SRC> (the current of
# source v_<SRC>, or vvdd as s<m>_VDD, in A as ngspice signs it: into the source's + node).
proc ::impulse::passive::leak_job {desc corner} {
    set vdd [dict get [::impulse::kit::corner $corner] voltage]
    set pins [driven $desc]
    set n [llength $pins]
    set ctl {}; set names {}; set combos {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set lv {}
        foreach p $pins b [split [format %0${n}b $m] {}] { dict set lv $p $b }
        lappend combos $lv
        dict for {p b} $lv { append ctl "alter v_$p dc = [expr {$b * $vdd}]\n" }
        append ctl "op\n"
        foreach s [concat VDD $pins] {
            set v [expr {$s eq "VDD" ? "vvdd" : "v_$s"}]
            append ctl "let s${m}_$s = i($v)\necho RESULT s${m}_$s \$&s${m}_$s\n"
            lappend names s${m}_$s
        }
    }
    set first [lindex $combos 0]
    set deck [deck $desc $corner "[dict get $desc name] leakage by state (op)" $first $ctl]
    return [dict create id [dict get $desc name].$corner.opleak deck $deck names $names \
        label [list [dict get $desc name] "leakage (op)"] points [llength $combos] vdd $vdd combos $combos]
}

# leak_states DESC JOB RES -- {leakage {{when W value P} ..} cell_leakage_power P}: per state
# the power all sources deliver into the cell, -sum(V x I); the cell figure is the mean over the
# states (as impulse::power::leak_states). A state drawing power out of the cell (below
# -1e-18 W) is an error naming the deck.
proc ::impulse::passive::leak_states {desc job res} {
    set vdd [dict get $job vdd]
    set deck [::impulse::power::deckfile [dict get $job id]]
    set leak {}; set sum 0.0; set m 0
    foreach combo [dict get $job combos] {
        set p [expr {-$vdd * [dict get $res s${m}_VDD]}]
        dict for {pin b} $combo { set p [expr {$p - $b * $vdd * [dict get $res s${m}_$pin]}] }
        if {$p < -1e-18} { ::impulse::util::fail 0611 "$deck: state $m: the cell delivers [format %.4g $p] W to its sources" }
        set w [join [lmap {pin b} $combo { expr {$b ? $pin : "!$pin"} }] &]
        lappend leak [dict create when $w value $p]
        set sum [expr {$sum + $p}]
        incr m
    }
    return [dict create leakage $leak cell_leakage_power [expr {$sum / [llength $leak]}]]
}

# cap_job DESC CORNER PIN -- the quasi-static capacitance deck of PIN: the other driven pins
# at the description's capacitance state, PIN's source swept from 0 to VDD in AC_STEPS steps,
# an `ac` point at AC_FREQ at each; results c<k> (F, PIN's own capacitance) and v<k> (F, the
# transcapacitance into VDD: the charge VDD's source delivers per volt on PIN).
proc ::impulse::passive::cap_job {desc corner pin} {
    variable AC_FREQ; variable AC_STEPS
    set c [::impulse::kit::corner $corner]
    set vdd [dict get $c voltage]
    set levels [dict get $desc capacitance $pin init]
    dict set levels $pin 0
    set ctl {}
    set names {}
    set w "(2 * pi * [::impulse::char::num $AC_FREQ])"
    for {set k 0} {$k <= $AC_STEPS} {incr k} {
        set v [expr {$vdd * $k / double($AC_STEPS)}]
        append ctl "alter v_$pin dc = [::impulse::char::num $v]\nac lin 1 [::impulse::char::num $AC_FREQ] [::impulse::char::num $AC_FREQ]\n"
        append ctl "let c$k = -imag(i(v_$pin)) / $w\necho RESULT c$k \$&c$k\n"
        append ctl "let v$k = -imag(i(vvdd)) / $w\necho RESULT v$k \$&v$k\n"
        lappend names c$k v$k
    }
    set deck [deck $desc $corner "[dict get $desc name] quasi-static capacitance of $pin (ac)" $levels $ctl $pin]
    return [dict create id [dict get $desc name].$corner.cap.$pin deck $deck names $names \
        label [list [dict get $desc name] "capacitance $pin (ac)"] points [expr {$AC_STEPS + 1}] vdd $vdd method quasistatic \
        npassive [llength [dict get [::impulse::liberty::grid passive [dict get $c liberty]] index_1]]]
}

# simpson JOB RES PREFIX -- the integral over 0..VDD of the job's bias points PREFIX<k>
# (Simpson's rule), divided by VDD.
proc ::impulse::passive::simpson {job res prefix} {
    set n [expr {[dict get $job points] - 1}]
    if {$n < 2 || $n % 2} { ::impulse::util::fail 0612 "[dict get $job id]: Simpson's rule needs an even number of steps, got $n" }
    set s 0.0
    for {set k 0} {$k <= $n} {incr k} {
        set w [expr {$k == 0 || $k == $n ? 1 : ($k % 2 ? 4 : 2)}]
        set s [expr {$s + $w * [dict get $res $prefix$k]}]
    }
    return [expr {$s / (3.0 * $n)}]
}

# pin_caps JOB RES -- {rise_capacitance F fall_capacitance F internal_power {{rise_power {E ..}
# fall_power {E ..}}}}: the capacitance is the integral of C(V) over 0..VDD divided by VDD, the
# same both ways (quasi-static: the charge a full swing moves, either direction); the pin's
# internal power is the energy VDD's source delivers per edge (supply convention), VDD x the
# transcapacitance integrated over the swing: -E on the rise, +E on the fall (for antennanp the
# p-diode's charge, given back to VDD as A rises), the same at every slew of the passive
# template (quasi-static). A capacitance outside the range impulse::run::check_ranges allows a
# pin, at any bias, is an error naming the deck.
proc ::impulse::passive::pin_caps {job res} {
    set deck [::impulse::power::deckfile [dict get $job id]]
    for {set k 0} {$k < [dict get $job points]} {incr k} {
        set c [dict get $res c$k]
        if {$c < $::impulse::run::MIN_CAP || $c > $::impulse::run::MAX_CAP} {
            ::impulse::util::fail 0516 "$deck: result c$k = $c F: pin capacitance outside \[$::impulse::run::MIN_CAP, $::impulse::run::MAX_CAP\] F"
        }
    }
    set cav [simpson $job $res c]
    set vdd [dict get $job vdd]
    set e [expr {$vdd * $vdd * [simpson $job $res v]}]
    set n [dict get $job npassive]
    set ip [dict create rise_power [lrepeat $n $e] fall_power [lrepeat $n [expr {-$e}]]]
    return [dict create rise_capacitance $cav fall_capacitance $cav internal_power [list $ip]]
}
