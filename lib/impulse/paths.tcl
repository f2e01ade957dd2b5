# impulse::paths -- the path bench (issue 22): OpenSTA's worst setup and hold paths of a
# mapped design, each simulated at transistor level with every fanout pin of every path net
# present as a real kit cell, arrival per stage and end to end (bench/paths.tcl).
#
# Per path (from `report_checks -fields {input_pins slew cap}`, scripts/paths_sta.tcl):
#  - the launching flop runs its Q<-CLK stimulus (the cell description's init and pre events,
#    TSET apart), then the clock edge at te with the ramp STA was given (set_clock_transition);
#  - each stage is its kit cell, the path pin on the previous path net, its other inputs at
#    the sensitising vector (the arc's stimuli, in the directions STA reports) that is the
#    slowest (setup) or the fastest (hold) in a pre-run of every vector of every stage alone
#    at STA's input transition and load (the table without `when` is the worst over them);
#  - every other pin on a path net (the endpoint flop's D included) is a copy of its cell,
#    its other inputs either sensitising (case `switch`: its output switches as well) or
#    holding its output (case `held`: the description's held state); a sequential cell's at
#    its capacitance state in both; each copy's outputs carry a capacitor: the charge
#    capacitance of the pins their own nets drive (netinfo);
#  - arrival of a path net: its 50% crossing after te less the clock's 50% crossing.
namespace eval ::impulse::paths {
    variable CLOCK_SLEW 18.6e-12
    variable TSET 0.5e-9
    variable PRE_SLEW 50e-12
    # Time for the path to settle after the launching flop's pre events.
    variable SETTLE 5e-9
    variable TMAX 1e-12
}

proc ::impulse::paths::num {x} { return [format %.6g $x] }

# node NAME -- a SPICE node name for a netlist net.
proc ::impulse::paths::node {n} { return "n_[regsub -all {[^A-Za-z0-9_]} $n _]" }

# parse_report TEXT -- {setup PATHS hold PATHS} from scripts/paths_sta.tcl's output; a path is
# a dict start end arrival points, points {{pin inst cell edge time slew cap} ..} (ns, pF),
# from the launching clock pin to the endpoint.
proc ::impulse::paths::parse_report {text} {
    set out {setup {} hold {}}
    set kind {}
    set cur {}
    foreach line [split $text \n] {
        if {[regexp {^impulse-paths: (setup|hold)} $line -> k]} { set kind $k; continue }
        if {[regexp {^Startpoint: (\S+)} $line -> s]} { set cur [dict create start $s points {}]; continue }
        if {$cur eq ""} continue
        if {[regexp {^Endpoint: (\S+)} $line -> e]} { dict set cur end $e; continue }
        # Cap is empty on input pins: the numbers before the edge are (cap) slew delay time.
        if {[regexp {^\s*([-0-9.\s]+?)\s+([\^v])\s+(\S+)/(\S+) \((\S+)\)\s*$} $line -> nums edge inst pin cell]} {
            set ns [regexp -all -inline {\S+} $nums]
            if {[llength $ns] == 4} { lassign $ns cap slew - time } else { set cap {}; lassign $ns slew - time }
            dict lappend cur points [dict create pin $pin inst $inst cell $cell edge [expr {$edge eq "^" ? "r" : "f"}] time $time slew $slew cap $cap]
            continue
        }
        if {[regexp {^\s*([-0-9.]+)\s+data arrival time} $line -> t] && ![dict exists $cur arrival]} {
            dict set cur arrival $t
            dict lappend out $kind $cur
        }
    }
    return $out
}

# stages PATH -- the path as stages: {inst cell in out ein eout slew_in load t_in t_out}, the
# first the launching flop (in = its clock pin). Times ns, loads pF.
proc ::impulse::paths::stages {path} {
    set pts [dict get $path points]
    set st {}
    for {set i 0} {$i + 1 < [llength $pts]} {incr i 2} {
        set a [lindex $pts $i]; set b [lindex $pts [expr {$i + 1}]]
        if {[dict get $a inst] ne [dict get $b inst]} { ::impulse::util::fail 1417 "paths: report of [dict get $path start] -> [dict get $path end] does not pair pins at [dict get $a inst]/[dict get $a pin]" }
        lappend st [dict create inst [dict get $a inst] cell [dict get $a cell] in [dict get $a pin] out [dict get $b pin] \
            ein [dict get $a edge] eout [dict get $b edge] slew_in [dict get $a slew] slew_out [dict get $b slew] load [dict get $b cap] \
            t_in [dict get $a time] t_out [dict get $b time]]
    }
    set last [lindex $pts end]
    return [list $st [dict create inst [dict get $last inst] cell [dict get $last cell] pin [dict get $last pin] edge [dict get $last edge] time [dict get $last time]]]
}

# desc CELL -- the description with its name.
proc ::impulse::paths::desc {cell} { return [dict merge [::impulse::cell::get $cell] [list name $cell]] }

# vectors DESC IN OUT EIN EOUT -- the stimuli of the arc OUT<-IN (the one without `when`) whose
# output moves EOUT and input edge is EIN: a list of {init {..} pre {..}}.
proc ::impulse::paths::vectors {d in out ein eout} {
    set dir [expr {$eout eq "r" ? "rise" : "fall"}]
    set out_v {}
    foreach arc [dict get $d arcs] {
        if {[dict get $arc pin] ne $out || [dict get $arc related] ne $in} continue
        if {[dict exists $arc when] && [dict get $arc when] ne ""} continue
        if {![dict exists $arc $dir]} continue
        foreach s [::impulse::char::stimuli $arc $dir] {
            if {[lindex [dict get $s edge] 1] eq $ein} { lappend out_v $s }
        }
    }
    if {![llength $out_v]} { ::impulse::util::fail 1418 "paths: [dict get $d name] has no arc $in -> $out with input $ein and output $eout" }
    return $out_v
}

# levels DESC PIN CASE -- the other inputs' levels for a copy of DESC loading a path net at PIN:
# switch: the first stimulus of an arc from PIN; held: the pin-power held state; either way a
# sequential cell's capacitance state (and a pin without an arc or held state).
proc ::impulse::paths::levels {d pin case} {
    set seq [expr {[dict exists $d state] && [llength [dict get $d state]]}]
    set init [dict get $d capacitance $pin init]
    if {!$seq && $case eq "switch"} {
        foreach arc [dict get $d arcs] {
            if {[dict get $arc related] eq $pin && (![dict exists $arc when] || [dict get $arc when] eq "")} {
                set init [dict remove [dict get $arc [expr {[dict exists $arc rise] ? "rise" : "fall"}] init] $pin]
                break
            }
        }
    } elseif {!$seq && $case eq "held" && [dict exists $d held $pin]} {
        set h [dict get $d held $pin]
        if {![dict exists $h init]} { set h [lindex $h 0] }
        set init [dict remove [dict get $h init] $pin]
        # A held state reached through pre events ends where they leave the other pins.
        if {[dict exists $h pre]} { foreach ev [dict get $h pre] { lassign $ev p v; if {$p ne $pin} { dict set init $p $v } } }
    }
    return $init
}

# ports DESC MAP -- the instance's node list: MAP pin -> node; a pin not in MAP is an input
# tied by LEVELS (vdd/vss) or an error.
proc ::impulse::paths::ports {d map} {
    return [lmap p [::impulse::char::ports $d] {
        if {[dict exists $map $p]} { dict get $map $p } elseif {$p in {vdd vss}} { set p } else {
            ::impulse::util::fail 1419 "paths: [dict get $d name] pin $p has no node"
        }
    }]
}

# tie LEVELS -- pin -> vdd/vss.
proc ::impulse::paths::tie {levels} {
    set m {}
    dict for {p v} $levels { dict set m $p [expr {$v ? "vdd" : "vss"}] }
    return $m
}

# netinfo NETLIST CAPS -- {sinks loads}: sinks net -> {{inst pin} ..} of input pins, loads net
# -> pF (sum of the sinks' charge capacitance, impulse::bench::lib_pin_caps: the whole charge,
# so that the transistor-level run does not move with the library's timing capacitance), and
# pinnet inst -> pin -> net.
proc ::impulse::paths::netinfo {nl caps} {
    set sinks {}; set loads {}; set pinnet {}; set cells {}
    foreach i [dict get $nl instances] {
        set inst [dict get $i name]; set cell [dict get $i cell]
        dict set cells $inst $cell
        set d [desc $cell]
        dict for {p n} [dict get $i pins] {
            dict set pinnet $inst $p $n
            if {[dict exists [dict get $d inputs] $p]} {
                dict lappend sinks $n [list $inst $p]
                set was [expr {[dict exists $loads $n] ? [dict get $loads $n] : 0.0}]
                dict set loads $n [expr {$was + [lindex [dict get $caps $cell $p] 3]}]
            }
        }
    }
    return [dict create sinks $sinks loads $loads pinnet $pinnet cells $cells]
}

# launch_sources DESC STIM TE VDD PREFIX -- {text nodes}: one pwl source per input of the
# launching flop (init, pre events TSET apart, the measured clock edge at TE), node PREFIX_PIN.
proc ::impulse::paths::launch_sources {d stim te vdd prefix} {
    variable TSET; variable PRE_SLEW; variable CLOCK_SLEW
    set init [dict get $stim init]
    lassign [dict get $stim edge] epin edir
    foreach p [dict keys [dict get $d inputs]] {
        set lv($p) [dict get $init $p]
        set pwl($p) [list 0 [expr {$lv($p) * $vdd}]]
    }
    set t 0.0
    set r [::impulse::char::ramp $PRE_SLEW]
    foreach ev [expr {[dict exists $stim pre] ? [dict get $stim pre] : {}}] {
        lassign $ev p v
        set t [expr {$t + $TSET}]
        if {$v != $lv($p)} { lappend pwl($p) [num $t] [expr {$lv($p) * $vdd}] [num [expr {$t + $r}]] [expr {$v * $vdd}]; set lv($p) $v }
    }
    set rc [::impulse::char::ramp $CLOCK_SLEW]
    set nv [expr {$edir eq "r" ? 1 : 0}]
    lappend pwl($epin) [num $te] [expr {$lv($epin) * $vdd}] [num [expr {$te + $rc}]] [expr {$nv * $vdd}]
    set text {}; set nodes {}
    foreach p [lsort [array names lv]] {
        append text [::impulse::util::fill_template path_source.sp [dict create NAME ${prefix}_$p NODE ${prefix}_$p PWL [join $pwl($p)]]]
        dict set nodes $p ${prefix}_$p
    }
    return [list $text $nodes $t]
}

# session VALUES BODY MEASURES TSTOP TITLE CORNER -- a deck from templates/path_session.sp.
proc ::impulse::paths::session {title corner body measures tstop} {
    variable TMAX
    set c [::impulse::kit::corner $corner]
    return [::impulse::util::fill_template path_session.sp [dict create TITLE $title CORNER $corner \
        MODEL [dict get $c model] TEMP [dict get $c temperature] VDD [dict get $c voltage] \
        OPTIONS $::impulse::char::OPTIONS BODY $body MEASURES $measures TSTEP [num [expr {$TMAX / 2}]] \
        TSTOP [num $tstop] TMAX [num [expr {0.999 * $TMAX}]] {*}[::impulse::char::netlist_values]]]
}

# vector_job TAG STAGES CORNER -- one deck running every sensitising vector of every
# combinational stage alone: a ramp at STA's input transition into the path pin, STA's load
# on the output. Results v<i>_<k> (stage i, vector k) delays; returns the job with `choices`
# {i {k ..}}.
proc ::impulse::paths::vector_job {tag stages corner} {
    set vdd [dict get [::impulse::kit::corner $corner] voltage]
    set mid [expr {0.5 * $vdd}]
    set te 0.2e-9
    set body {}; set meas {}; set names {}; set choices {}
    set tstop 1e-9
    for {set i 1} {$i < [llength $stages]} {incr i} {
        set s [lindex $stages $i]
        set d [desc [dict get $s cell]]
        set vs [vectors $d [dict get $s in] [dict get $s out] [dict get $s ein] [dict get $s eout]]
        set k 0
        foreach v $vs {
            set slew [expr {max([dict get $s slew_in] * 1e-9, 1e-12)}]
            set r [::impulse::char::ramp $slew]
            set a [expr {[dict get $s ein] eq "r" ? 0 : $vdd}]; set b [expr {$vdd - $a}]
            set in vi${i}_$k; set out vo${i}_$k
            append body [::impulse::util::fill_template path_source.sp [dict create NAME $in NODE $in PWL "0 $a [num $te] $a [num [expr {$te + $r}]] $b"]]
            set map [tie [dict remove [dict get $v init] [dict get $s in]]]
            dict set map [dict get $s in] $in
            dict set map [dict get $s out] $out
            foreach o [dict keys [dict get $d outputs]] { if {![dict exists $map $o]} { dict set map $o ${out}_$o } }
            append body [::impulse::util::fill_template path_inst.sp [dict create WHAT "stage $i vector $k" NAME v${i}_$k PORTS [ports $d $map] CELL [dict get $d name]]]
            append body [::impulse::util::fill_template path_load.sp [dict create NAME v${i}_$k NODE $out C [num [expr {[dict get $s load] * 1e-12}]]]]
            append meas [::impulse::util::fill_template path_delay.sp [dict create NAME v${i}_$k IN $in OUT $out MID $mid \
                EIN [expr {[dict get $s ein] eq "r" ? "rise" : "fall"}] EOUT [expr {[dict get $s eout] eq "r" ? "rise" : "fall"}]]]
            lappend names v${i}_$k
            dict lappend choices $i $v
            set tstop [expr {max($tstop, $te + $r + 5 * ([dict get $s t_out] - [dict get $s t_in]) * 1e-9 + 1e-9)}]
            incr k
        }
    }
    return [dict create id $tag.vectors deck [session "$tag: stage vectors" $corner $body $meas $tstop] names $names \
        label [list paths "$tag vectors"] points [llength $names] vdd $vdd choices $choices]
}

# pick JOB RES MODE -- stage -> chosen stimulus: the slowest (MODE max) or fastest (min) vector.
proc ::impulse::paths::pick {job res mode} {
    set out {}
    dict for {i vs} [dict get $job choices] {
        set best 0; set bd {}
        for {set k 0} {$k < [llength $vs]} {incr k} {
            set x [dict get $res v${i}_$k]
            if {$bd eq "" || ($mode eq "max" ? $x > $bd : $x < $bd)} { set bd $x; set best $k }
        }
        dict set out $i [lindex $vs $best]
    }
    return $out
}

# path_job TAG STAGES END CHOSEN NET CASE CORNER -- the deck of one path in one fanout case
# (switch or held). NET is netinfo's dict. Results: clk (the launching edge's 50% time) and a<i>
# (path net i's 50% time).
proc ::impulse::paths::path_job {tag stages end chosen net fcase corner} {
    variable SETTLE
    set vdd [dict get [::impulse::kit::corner $corner] voltage]
    set mid [expr {0.5 * $vdd}]
    set pinnet [dict get $net pinnet]
    set cells [dict get $net cells]
    set s0 [lindex $stages 0]
    set d0 [desc [dict get $s0 cell]]
    set st [lindex [vectors $d0 [dict get $s0 in] [dict get $s0 out] [dict get $s0 ein] [dict get $s0 eout]] 0]
    # The launch: pre events first, then the path settles before the clock edge at te.
    set npre [expr {[dict exists $st pre] ? [llength [dict get $st pre]] : 0}]
    set te [expr {($npre + 1) * $::impulse::paths::TSET + $SETTLE}]
    lassign [launch_sources $d0 $st $te $vdd L] body lnodes
    # Path nets: pn0 (the flop's output) .. pn<n-1>.
    set n [llength $stages]
    set pnets {}
    for {set i 0} {$i < $n} {incr i} {
        set s [lindex $stages $i]
        lappend pnets [dict get $pinnet [dict get $s inst] [dict get $s out]]
    }
    set seen {}
    for {set i 0} {$i < $n} {incr i} {
        set s [lindex $stages $i]
        set d [desc [dict get $s cell]]
        if {$i == 0} {
            set map $lnodes
        } else {
            set map [tie [dict remove [dict get $chosen $i init] [dict get $s in]]]
            dict set map [dict get $s in] pn[expr {$i - 1}]
        }
        dict set map [dict get $s out] pn$i
        foreach o [dict keys [dict get $d outputs]] {
            if {![dict exists $map $o]} {
                set on [dict get $pinnet [dict get $s inst] $o]
                dict set map $o s${i}_$o
                append body [::impulse::util::fill_template path_load.sp [dict create NAME s${i}_$o NODE s${i}_$o C [num [expr {[load_of $net $on] * 1e-12}]]]]
            }
        }
        append body [::impulse::util::fill_template path_inst.sp [dict create WHAT "stage $i: [dict get $s inst] [dict get $s in] -> [dict get $s out]" \
            NAME s$i PORTS [ports $d $map] CELL [dict get $d name]]]
    }
    # Every other pin on a path net: a copy of its cell.
    set ncopy 0
    for {set i 0} {$i < $n} {incr i} {
        set pn [lindex $pnets $i]
        set next [expr {$i + 1 < $n ? [list [dict get [lindex $stages [expr {$i + 1}]] inst] [dict get [lindex $stages [expr {$i + 1}]] in]] : {}}]
        foreach sk [expr {[dict exists $net sinks $pn] ? [dict get $net sinks $pn] : {}}] {
            if {$sk eq $next} continue
            lassign $sk inst pin
            set d [desc [dict get $cells $inst]]
            set map [tie [levels $d $pin $fcase]]
            dict set map $pin pn$i
            foreach o [dict keys [dict get $d outputs]] {
                set on [expr {[dict exists $pinnet $inst $o] ? [dict get $pinnet $inst $o] : ""}]
                dict set map $o c${ncopy}_$o
                append body [::impulse::util::fill_template path_load.sp [dict create NAME c${ncopy}_$o NODE c${ncopy}_$o C [num [expr {max([load_of $net $on], 1e-3) * 1e-12}]]]]
            }
            append body [::impulse::util::fill_template path_inst.sp [dict create WHAT "load of path net $i ($pn): $inst/$pin" \
                NAME c$ncopy PORTS [ports $d $map] CELL [dict get $d name]]]
            incr ncopy
        }
    }
    set meas [::impulse::util::fill_template path_cross.sp [dict create NAME clk NODE L_[dict get $s0 in] MID $mid EDGE [expr {[dict get $s0 ein] eq "r" ? "rise" : "fall"}] TD [num [expr {$te - 1e-12}]]]]
    set names clk
    for {set i 0} {$i < $n} {incr i} {
        set e [expr {[dict get [lindex $stages $i] eout] eq "r" ? "rise" : "fall"}]
        append meas [::impulse::util::fill_template path_cross.sp [dict create NAME a$i NODE pn$i MID $mid EDGE $e TD [num $te]]]
        append meas [::impulse::util::fill_template path_tran.sp [dict create NAME t$i NODE pn$i EDGE $e TD [num $te] \
            V1 [expr {($e eq "rise" ? 0.2 : 0.8) * $vdd}] V2 [expr {($e eq "rise" ? 0.8 : 0.2) * $vdd}]]]
        lappend names a$i t$i
    }
    set tstop [expr {$te + 2.0 * [dict get $end time] * 1e-9 + 1e-9}]
    return [dict create id $tag.$fcase deck [session "$tag, fanout $fcase" $corner $body $meas $tstop] names $names \
        label [list paths "$tag $fcase"] points [expr {$n + 1}] vdd $vdd copies $ncopy]
}

# load_of NET N -- pF on net N from netinfo (0 for an unknown or unloaded net).
proc ::impulse::paths::load_of {net n} {
    if {$n ne "" && [dict exists $net loads $n]} { return [dict get $net loads $n] }
    return 0.0
}

# arrivals JOB RES -- the arrival (ns) of each path net after the clock's 50% point.
proc ::impulse::paths::arrivals {job res} {
    set c [dict get $res clk]
    set out {}
    for {set i 0} {[dict exists $res a$i]} {incr i} { lappend out [expr {([dict get $res a$i] - $c) * 1e9}] }
    return $out
}

# slews JOB RES -- the 20-80% transition (ns) of each path net.
proc ::impulse::paths::slews {job res} {
    set out {}
    for {set i 0} {[dict exists $res t$i]} {incr i} { lappend out [expr {[dict get $res t$i] * 1e9}] }
    return $out
}

# ramp_job TAG STAGES CHOSEN NET SLEWS CORNER -- the waveform check: every combinational stage
# alone, its path pin driven by a linear ramp with the 20-80% transition its input had in the
# path run (SLEWS, ns, per path net), its other inputs as in the path, and its output net
# loaded by copies of all the net's pins as in the `switch` case (the next stage at its
# vector). Results r<i>: the stage's 50%-50% delay. What the path run adds to it is the shape
# of a gate's edge, which a ramp of the same 20-80% time does not have.
proc ::impulse::paths::ramp_job {tag stages chosen net slews corner} {
    set vdd [dict get [::impulse::kit::corner $corner] voltage]
    set mid [expr {0.5 * $vdd}]
    set pinnet [dict get $net pinnet]
    set cells [dict get $net cells]
    set te 0.2e-9
    set body {}; set meas {}; set names {}
    set tstop 1e-9
    set n [llength $stages]
    for {set i 1} {$i < $n} {incr i} {
        set s [lindex $stages $i]
        set d [desc [dict get $s cell]]
        set r [::impulse::char::ramp [expr {[lindex $slews [expr {$i - 1}]] * 1e-9}]]
        set a [expr {[dict get $s ein] eq "r" ? 0 : $vdd}]; set b [expr {$vdd - $a}]
        append body [::impulse::util::fill_template path_source.sp [dict create NAME ri$i NODE ri$i PWL "0 $a [num $te] $a [num [expr {$te + $r}]] $b"]]
        set map [tie [dict remove [dict get $chosen $i init] [dict get $s in]]]
        dict set map [dict get $s in] ri$i
        dict set map [dict get $s out] ro$i
        foreach o [dict keys [dict get $d outputs]] {
            if {![dict exists $map $o]} {
                dict set map $o ro${i}_$o
                append body [::impulse::util::fill_template path_load.sp [dict create NAME ro${i}_$o NODE ro${i}_$o C [num [expr {[load_of $net [dict get $pinnet [dict get $s inst] $o]] * 1e-12}]]]]
            }
        }
        append body [::impulse::util::fill_template path_inst.sp [dict create WHAT "stage $i alone: [dict get $s inst] [dict get $s in] -> [dict get $s out]" \
            NAME r$i PORTS [ports $d $map] CELL [dict get $d name]]]
        set pn [dict get $pinnet [dict get $s inst] [dict get $s out]]
        set k 0
        foreach sk [expr {[dict exists $net sinks $pn] ? [dict get $net sinks $pn] : {}}] {
            lassign $sk inst pin
            set dk [desc [dict get $cells $inst]]
            set next [expr {$i + 1 < $n && [list [dict get [lindex $stages [expr {$i + 1}]] inst] [dict get [lindex $stages [expr {$i + 1}]] in]] eq $sk}]
            set lv [expr {$next ? [dict remove [dict get $chosen [expr {$i + 1}] init] $pin] : [levels $dk $pin switch]}]
            set m [tie $lv]
            dict set m $pin ro$i
            foreach o [dict keys [dict get $dk outputs]] {
                set on [expr {[dict exists $pinnet $inst $o] ? [dict get $pinnet $inst $o] : ""}]
                dict set m $o rc${i}_${k}_$o
                append body [::impulse::util::fill_template path_load.sp [dict create NAME rc${i}_${k}_$o NODE rc${i}_${k}_$o C [num [expr {max([load_of $net $on], 1e-3) * 1e-12}]]]]
            }
            append body [::impulse::util::fill_template path_inst.sp [dict create WHAT "stage $i load: $inst/$pin" NAME rc${i}_$k PORTS [ports $dk $m] CELL [dict get $dk name]]]
            incr k
        }
        append meas [::impulse::util::fill_template path_delay.sp [dict create NAME r$i IN ri$i OUT ro$i MID $mid \
            EIN [expr {[dict get $s ein] eq "r" ? "rise" : "fall"}] EOUT [expr {[dict get $s eout] eq "r" ? "rise" : "fall"}]]]
        lappend names r$i
        set tstop [expr {max($tstop, $te + $r + 5 * ([dict get $s t_out] - [dict get $s t_in]) * 1e-9 + 1e-9)}]
    }
    return [dict create id $tag.ramp deck [session "$tag: each stage alone on a ramp" $corner $body $meas $tstop] names $names \
        label [list paths "$tag ramp"] points [llength $names] vdd $vdd]
}

# lib_tables LIB -- cell -> its tables (impulse::compare::tables) from a merged library file.
proc ::impulse::paths::lib_tables {lib} {
    set out {}
    foreach l [::impulse::liberty::find [::impulse::liberty::parse [::impulse::util::read_file $lib] $lib] g library] {
        foreach c [::impulse::liberty::find [lindex $l 3] g cell] {
            dict set out [::impulse::liberty::unq [lindex $c 2 0]] [::impulse::compare::tables $c tt]
        }
    }
    return $out
}

# table_delay TABLES STAGE SLEW LOAD -- the library's delay of STAGE's arc (the table without
# `when`, in the stage's output direction; TABLES from lib_tables) at SLEW (ns) and LOAD (pF), ns.
proc ::impulse::paths::table_delay {tables stage slew load} {
    set want [expr {[dict get $stage eout] eq "r" ? "cell_rise" : "cell_fall"}]
    foreach e [dict get $tables [dict get $stage cell]] {
        if {[dict get $e pin] eq [dict get $stage out] && [dict get $e related] eq [dict get $stage in] && [dict get $e when] eq "" && [dict get $e table] eq $want} {
            return [expr {1e9 * [::impulse::compare::interp [dict get $e index_1] [dict get $e index_2] [dict get $e values] [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]}]
        }
    }
    ::impulse::util::fail 1420 "paths: [dict get $stage cell] has no $want table [dict get $stage in] -> [dict get $stage out]"
}
