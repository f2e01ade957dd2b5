# impulse::derive -- combinational cell descriptions derived from the kit's netlist, never
# written by hand:
#  - ports: a signal port that reaches only transistor gates is an input, any other an
#    output (kit::subckt_devices);
#  - the function: one ngspice session solves every input vector (alter + op) on two
#    instances whose outputs carry weak bleeders to VSS and to VDD: an output that follows
#    neither is driven (0/1), one that follows both is high-impedance (Z), anything else an
#    error naming the deck (templates/dc_truth.sp);
#  - arcs: for each input and output, the sensitising vectors of the other inputs (the
#    Boolean difference); each vector's timing_sense from the two output values; the arc
#    without `when` runs every vector (`also`) and takes the worst point by point; a
#    `when` arc (optional, kept or dropped by impulse::char::select_when after measurement)
#    for each cube of a disjoint cover of the sensitising vectors of one sense;
#  - held states (input-pin power): the first vector, in binary order, in which the pin
#    toggles without moving an output; capacitance states: the first sensitising vector;
#  - the Liberty function string: the shorter of the minimal sum of products of the on-set
#    and the complement of that of the off-set (Quine-McCluskey with an exact cover search).
# The generated text goes to cells/<cell>.tcl with a header saying so (write).
namespace eval ::impulse::derive {
    namespace export classify truth describe write
    # Bleeders on the truth-table instances' outputs: weak against any driver (the weakest
    # kit driver holds its output within ~1 mV at 10 Mohm), strong against leakage.
    variable BLEED 1e7
    # A driven output must be within this fraction of VDD of its rail on both instances.
    variable RAIL_TOL 0.1
}

# frag NAME VALUES -- a template fragment (templates/NAME) filled with VALUES.
proc ::impulse::derive::frag {name values} {
    return [::impulse::util::fill_template $name $values]
}

# classify CELL -- {inputs {PIN ...} outputs {PIN ...}} in the kit's port order: a signal
# port connected only to MOS gates is an input; a port on a drain/source (or a diode) is an
# output. Supplies (VDD, VSS) are left out.
proc ::impulse::derive::classify {cell} {
    set ports [::impulse::cell::subckt_ports $cell]
    set gate {}; set other {}
    foreach dev [::impulse::kit::subckt_devices $cell] {
        lassign $dev name nodes model
        if {[string match -nocase *mos* $model] && [llength $nodes] == 4} {
            lassign $nodes d g s b
            dict set gate $g 1
            foreach n [list $d $s $b] { dict set other $n 1 }
        } else {
            foreach n $nodes { dict set other $n 1 }
        }
    }
    set ins {}; set outs {}
    foreach p $ports {
        if {$p in {VDD VSS}} continue
        if {[dict exists $other $p]} { lappend outs $p } elseif {[dict exists $gate $p]} { lappend ins $p } else {
            ::impulse::util::fail 1001 "[::impulse::kit::stdcell_spice]: port $p of $cell connects to no device"
        }
    }
    return [dict create ports $ports inputs $ins outputs $outs]
}

# truth_job CELL CORNER -- the DC session solving every input vector of CELL.
proc ::impulse::derive::truth_job {cell corner} {
    variable BLEED
    set cl [classify $cell]
    set ins [dict get $cl inputs]; set outs [dict get $cl outputs]
    set c [::impulse::kit::corner $corner]
    set vdd [dict get $c voltage]
    set n [llength $ins]
    set sources [join [lmap p $ins { frag dc_source.sp [dict create PIN $p] }] ""]
    set bleeders [join [lmap p $outs { frag dc_bleeder.sp [dict create PIN $p BLEED [format %g $BLEED]] }] ""]
    set pa {}; set pb {}
    foreach p [dict get $cl ports] {
        switch -- $p {
            VDD { lappend pa vdd; lappend pb vdd }
            VSS { lappend pa vss; lappend pb vss }
            default {
                if {$p in $outs} { lappend pa ${p}_a; lappend pb ${p}_b } else { lappend pa $p; lappend pb $p }
            }
        }
    }
    set vectors {}; set names {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set alters {}
        foreach p $ins b [bits $m $n] {
            append alters [frag dc_alter.sp [dict create PIN $p LEVEL [expr {$b ? $vdd : 0}]]]
        }
        set echos {}
        foreach o $outs {
            append echos [frag dc_echo.sp [dict create M $m PIN $o]]
            lappend names v${m}_${o}_a v${m}_${o}_b
        }
        append vectors [frag dc_vector.sp [dict create M $m ALTERS $alters ECHOS [string trimright $echos \n]]]
    }
    set deck [::impulse::util::fill_template dc_truth.sp [dict create CELL $cell CORNER $corner \
        MODEL [dict get $c model] TEMP [dict get $c temperature] VDD $vdd OPTIONS $::impulse::char::OPTIONS \
        SOURCES [string trimright $sources \n] PORTS_A $pa PORTS_B $pb BLEED [format %g $BLEED] \
        BLEEDERS [string trimright $bleeders \n] VECTORS [string trimright $vectors \n] \
        {*}[::impulse::char::netlist_values]]]
    return [dict create id $cell.$corner.truth deck $deck names $names label [list $cell "DC truth table"] \
        points [expr {1 << $n}] vdd $vdd inputs $ins outputs $outs ports [dict get $cl ports]]
}

# bits M N -- the N bits of M, most significant first (input k of the port order is bit k).
proc ::impulse::derive::bits {m n} {
    set out {}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} { lappend out [expr {($m >> $k) & 1}] }
    return $out
}

# truth JOB RESULTS -- dict OUTPUT -> list over vectors of 0, 1 or Z. An output that sits
# away from both rails or that only one bleeder moves is an error naming the deck.
proc ::impulse::derive::truth {job res} {
    variable RAIL_TOL
    set vdd [dict get $job vdd]
    set deck [file join [::impulse::util::workdir [list jobs [dict get $job id]]] deck.sp]
    set out {}
    foreach o [dict get $job outputs] {
        set col {}
        for {set m 0} {$m < [dict get $job points]} {incr m} {
            set a [dict get $res v${m}_${o}_a]; set b [dict get $res v${m}_${o}_b]
            set lo [expr {$RAIL_TOL * $vdd}]; set hi [expr {(1 - $RAIL_TOL) * $vdd}]
            if {$a > $hi && $b > $hi} { lappend col 1 } elseif {$a < $lo && $b < $lo} { lappend col 0 } elseif {$a < $lo && $b > $hi} { lappend col Z } else {
                ::impulse::util::fail 1002 "$deck: vector $m ([join [bits $m [llength [dict get $job inputs]]] {}]): output $o at $a V / $b V is neither driven nor high-impedance"
            }
        }
        dict set out $o $col
    }
    return $out
}

# ---------------------------------------------------------------- Boolean helpers
# A cube is a string over {0 1 -}, one character per variable (most significant first).

proc ::impulse::derive::cube_of {m n} { return [join [bits $m $n] ""] }

# covers CUBE M N -- 1 if minterm M lies in CUBE.
proc ::impulse::derive::covers {cube m} {
    set n [string length $cube]
    foreach c [split $cube ""] b [bits $m $n] {
        if {$c ne "-" && $c != $b} { return 0 }
    }
    return 1
}

# primes ON DC N -- the prime implicants of the function with on-set ON and don't-care set DC.
proc ::impulse::derive::primes {on dc n} {
    set level [lsort -unique [lmap m [concat $on $dc] { cube_of $m $n }]]
    set primes {}
    while {[llength $level]} {
        set next {}; set used {}
        foreach a $level {
            foreach b $level {
                if {$a >= $b} continue
                set diff 0; set pos -1
                for {set i 0} {$i < $n} {incr i} {
                    if {[string index $a $i] ne [string index $b $i]} {
                        incr diff; set pos $i
                        if {"-" in [list [string index $a $i] [string index $b $i]]} { set diff 99 }
                    }
                }
                if {$diff == 1} {
                    lappend next [string replace $a $pos $pos -]
                    dict set used $a 1; dict set used $b 1
                }
            }
        }
        foreach a $level { if {![dict exists $used $a]} { lappend primes $a } }
        set level [lsort -unique $next]
    }
    return [lsort -unique $primes]
}

# literals CUBE -- the number of fixed variables of CUBE.
proc ::impulse::derive::literals {cube} { return [expr {[string length $cube] - [llength [lsearch -all [split $cube ""] -]]}] }

# min_cover ON PRIMES -- a smallest set of PRIMES (then fewest literals) covering every
# minterm of ON: exact search by increasing size (at most 6 variables here).
proc ::impulse::derive::min_cover {on primes} {
    if {![llength $on]} { return {} }
    set best {}
    set bestcost {}
    for {set k 1} {$k <= [llength $primes]} {incr k} {
        foreach combo [combinations $primes $k] {
            set ok 1
            foreach m $on {
                set hit 0
                foreach c $combo { if {[covers $c $m]} { set hit 1; break } }
                if {!$hit} { set ok 0; break }
            }
            if {!$ok} continue
            set cost [tcl::mathop::+ {*}[lmap c $combo { literals $c }]]
            if {$bestcost eq "" || $cost < $bestcost} { set best $combo; set bestcost $cost }
        }
        if {$best ne ""} { return $best }
    }
    ::impulse::util::fail 1003 "derive: no cover found"
}

# combinations LIST K -- every K-element subset of LIST, in order.
proc ::impulse::derive::combinations {list k} {
    if {$k == 0} { return [list {}] }
    set out {}
    for {set i 0} {$i <= [llength $list] - $k} {incr i} {
        foreach rest [combinations [lrange $list [expr {$i + 1}] end] [expr {$k - 1}]] {
            lappend out [linsert $rest 0 [lindex $list $i]]
        }
    }
    return $out
}

# sop CUBES NAMES -- a Liberty sum of products ("(A&!B)|C"); "1"/"0" for constants.
proc ::impulse::derive::sop {cubes names} {
    if {![llength $cubes]} { return 0 }
    # Terms in the order of their first variable ((A1&A2)|B1, not B1|(A1&A2)).
    set cubes [lsort -command {apply {{a b} { string compare [string map {- 2} $a] [string map {- 2} $b] }}} $cubes]
    set terms {}
    foreach c $cubes {
        set lits {}
        foreach ch [split $c ""] nm $names {
            if {$ch eq "1"} { lappend lits $nm } elseif {$ch eq "0"} { lappend lits !$nm }
        }
        if {![llength $lits]} { return 1 }
        lappend terms $lits
    }
    if {[llength $terms] == 1} { return [join [lindex $terms 0] &] }
    return [join [lmap t $terms { expr {[llength $t] > 1 ? "([join $t &])" : $t} }] |]
}

# function_string COL NAMES -- the Liberty function of one truth-table column (0/1/Z per
# vector; Z vectors are don't-cares): the shorter of SOP(on) and !(SOP(off)).
proc ::impulse::derive::function_string {col names} {
    set n [llength $names]
    set on {}; set off {}; set dc {}
    set m 0
    foreach v $col {
        switch -- $v { 1 { lappend on $m } 0 { lappend off $m } Z { lappend dc $m } }
        incr m
    }
    if {![llength $off]} { return 1 }
    if {![llength $on]} { return 0 }
    set pos [min_cover $on [primes $on $dc $n]]
    set neg [min_cover $off [primes $off $dc $n]]
    set lp [tcl::mathop::+ 0 {*}[lmap c $pos { literals $c }]]
    set ln [tcl::mathop::+ 0 {*}[lmap c $neg { literals $c }]]
    # On a tie, the form with fewer complemented literals (NOR reads !(A|B), AND reads A&B).
    set np [tcl::mathop::+ 0 {*}[lmap c $pos { regexp -all 0 $c }]]
    set nn [tcl::mathop::+ 0 {*}[lmap c $neg { regexp -all 0 $c }]]
    if {$ln < $lp || ($ln == $lp && $nn < $np)} {
        set s [sop $neg $names]
        return [expr {[llength $neg] == 1 && [literals [lindex $neg 0]] == 1 ? "!$s" : "!($s)"}]
    }
    return [sop $pos $names]
}

# eval_function EXPR LEVELS -- the value (0/1) of a Liberty function string (operators ! ' &
# * | + ^, parentheses, juxtaposition is not used) under LEVELS {PIN 0|1 ...}. For comparing
# our strings with the kit's.
proc ::impulse::derive::eval_function {expr levels} {
    set e [string map {" " ""} $expr]
    # Postfix complement on a name: X' -> !X.
    set e [regsub -all {([A-Za-z_][A-Za-z0-9_]*)'} $e {!\1}]
    if {[string first ' $e] >= 0} { ::impulse::util::fail 1004 "derive: cannot read function '$expr'" }
    set e [string map {* && & && + || | || ^ ^} $e]
    set e [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $e {[dict get $levels &]}]
    return [expr {[expr [subst -nobackslashes -novariables $e]] ? 1 : 0}]
}

# ---------------------------------------------------------------- description

# describe CELL CORNER RESULTS -- the description dict of a combinational CELL from its
# truth table (TRUTH: dict output -> column), plus the text of the cell file (write).
proc ::impulse::derive::describe {cell job tt} {
    set ins [dict get $job inputs]; set outs [dict get $job outputs]
    set n [llength $ins]
    set outputs {}
    foreach o $outs {
        set col [dict get $tt $o]
        set a [dict create function [function_string $col $ins]]
        if {"Z" in $col} {
            dict set a three_state [function_string [lmap v $col { expr {$v eq "Z" ? 1 : 0} }] $ins]
        }
        dict set outputs $o $a
    }
    set arcs {}
    set held {}
    set capst {}
    foreach p $ins {
        set k [lsearch -exact $ins $p]
        set others [lreplace $ins $k $k]
        set sens {}
        set quiet {}
        # Every vector of the other inputs (binary order over `others`).
        for {set v 0} {$v < (1 << ($n - 1))} {incr v} {
            set lv [bits $v [expr {$n - 1}]]
            set m0 [vector_index $ins $others $lv $p 0]
            set m1 [vector_index $ins $others $lv $p 1]
            # A held state needs driven outputs (a high-impedance one floats and couples).
            set moved 0
            foreach o $outs {
                set f0 [lindex [dict get $tt $o] $m0]; set f1 [lindex [dict get $tt $o] $m1]
                if {$f0 ne $f1 || $f0 eq "Z"} { set moved 1 }
                if {$f0 ne $f1 && "Z" ni [list $f0 $f1]} {
                    dict lappend sens $o [list $v [expr {$f1 == 1 ? "positive_unate" : "negative_unate"}] $lv]
                }
            }
            if {!$moved && ![llength $quiet]} { set quiet $lv }
        }
        if {[llength $quiet]} {
            dict set held $p [dict create init [zip $others $quiet] pre {}]
        }
        # Three-state arcs: the pin's edge moves an output between high impedance and a level.
        foreach o $outs {
            set en {}
            for {set v 0} {$v < (1 << ($n - 1))} {incr v} {
                set lv [bits $v [expr {$n - 1}]]
                set m0 [vector_index $ins $others $lv $p 0]
                set m1 [vector_index $ins $others $lv $p 1]
                set f0 [lindex [dict get $tt $o] $m0]; set f1 [lindex [dict get $tt $o] $m1]
                if {($f0 eq "Z") == ($f1 eq "Z")} continue
                # b: the pin's level where the output is driven; val: the level driven.
                set b [expr {$f0 eq "Z" ? 1 : 0}]
                set val [expr {$b ? $f1 : $f0}]
                lappend en [list $lv $b $val]
            }
            if {[llength $en]} { lappend arcs {*}[tristate_arcs $p $o $others $en] }
        }
        set first {}
        foreach o $outs {
            if {![dict exists $sens $o]} continue
            set vs [dict get $sens $o]
            if {$first eq ""} { set first [lindex $vs 0 2] }
            lappend arcs {*}[arcs_for $p $o $others $vs]
        }
        if {$first eq ""} { set first [lrepeat [llength $others] 0] }
        dict set capst $p [dict create init [zip $others $first]]
    }
    set d [dict create ports [dict get $job ports] inputs [zip $ins [lrepeat $n {}]] outputs $outputs arcs $arcs]
    # Cells without signal pins: a decap (devices between the rails) or a filler (none).
    set attrs {}
    if {![llength $ins] && ![llength $outs]} {
        if {[llength [::impulse::kit::subckt_devices $cell]]} { dict set attrs is_decap_cell true } else { dict set attrs is_filler_cell true }
    }
    set attrs [dict merge $attrs [::impulse::kit::cell_policy tt $cell]]
    if {[dict size $attrs]} { dict set d cell_attrs $attrs }
    if {[dict size $held]} { dict set d held $held }
    dict set d capacitance $capst
    return $d
}

# vector_index INS OTHERS LEVELS PIN B -- the vector number with OTHERS at LEVELS and PIN at B.
proc ::impulse::derive::vector_index {ins others levels pin b} {
    set m 0
    foreach q $ins {
        set bit [expr {$q eq $pin ? $b : [lindex $levels [lsearch -exact $others $q]]}]
        set m [expr {($m << 1) | $bit}]
    }
    return $m
}

proc ::impulse::derive::zip {keys vals} {
    set d {}
    foreach k $keys v $vals { dict set d $k $v }
    return $d
}

# stimulus PIN OTHERS LEVELS SENSE DIR -- {init pre edge} making output DIR (rise/fall) through
# PIN with OTHERS at LEVELS.
proc ::impulse::derive::stimulus {pin others levels sense dir} {
    set up [expr {($sense eq "positive_unate") == ($dir eq "rise")}]
    set init [zip $others $levels]
    dict set init $pin [expr {$up ? 0 : 1}]
    return [dict create init $init pre {} edge [list $pin [expr {$up ? "r" : "f"}]]]
}

# arcs_for PIN OUT OTHERS VECTORS -- the arcs PIN->OUT: one without `when` over every
# sensitising vector (the worst), and an optional `when` arc per cube of a disjoint cover of
# each sense's vectors (the worst over the cube's vectors).
proc ::impulse::derive::arcs_for {pin out others vectors} {
    set senses [lsort -unique [lmap v $vectors { lindex $v 1 }]]
    set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
    set arc [dict create pin $out related $pin timing_type combinational timing_sense $sense when {} sdf_cond {}]
    foreach dir {rise fall} {
        set st [lmap v $vectors { stimulus $pin $others [lindex $v 2] [lindex $v 1] $dir }]
        dict set arc $dir [lindex $st 0]
        if {[llength $st] > 1} { dict set arc also $dir [lrange $st 1 end] }
    }
    set arcs [list $arc]
    if {[llength $vectors] == 1} { return $arcs }
    set no [llength $others]
    foreach s $senses {
        set ms [lmap v $vectors { expr {[lindex $v 1] eq $s ? [lindex $v 0] : [continue]} }]
        foreach cube [disjoint_cover $ms $no] {
            set cv [lmap v $vectors { expr {[lindex $v 1] eq $s && [covers $cube [lindex $v 0]] ? $v : [continue]} }]
            set w [dict create pin $out related $pin timing_type combinational timing_sense $s \
                when [sop [list $cube] $others] sdf_cond [sdf_cond $cube $others] optional 1]
            foreach dir {rise fall} {
                set st [lmap v $cv { stimulus $pin $others [lindex $v 2] $s $dir }]
                dict set w $dir [lindex $st 0]
                if {[llength $st] > 1} { dict set w also $dir [lrange $st 1 end] }
            }
            lappend arcs $w
        }
    }
    return $arcs
}

# tristate_arcs PIN OUT OTHERS VECTORS -- the three_state_enable and three_state_disable arcs of
# PIN->OUT, VECTORS {{LEVELS B VAL} ...}: OTHERS at LEVELS, OUT drives VAL while PIN is at B
# and is high-impedance at !B. Enable (PIN leaves !B): cell_rise/cell_fall for VAL 1/0.
# Disable (PIN leaves B): cell_rise is 0->Z, cell_fall 1->Z (Liberty's convention). The sense
# is positive_unate where PIN's rising edge makes the transition.
proc ::impulse::derive::tristate_arcs {pin out others vectors} {
    set arcs {}
    foreach tt {three_state_enable three_state_disable} {
        set arc [dict create pin $out related $pin timing_type $tt]
        foreach v $vectors {
            lassign $v lv b val
            # The pin's level before the edge, and the table direction.
            set from [expr {$tt eq "three_state_enable" ? !$b : $b}]
            set dir [expr {$tt eq "three_state_enable" ? ($val ? "rise" : "fall") : ($val ? "fall" : "rise")}]
            set init [zip $others $lv]
            dict set init $pin $from
            set st [dict create init $init pre {} edge [list $pin [expr {$from ? "f" : "r"}]]]
            if {![dict exists $arc $dir]} { dict set arc $dir $st } else { dict lappend arc also_$dir $st }
            dict set arc timing_sense [expr {$from ? "negative_unate" : "positive_unate"}]
        }
        foreach dir {rise fall} {
            if {[dict exists $arc also_$dir]} { dict set arc also $dir [dict get $arc also_$dir]; dict unset arc also_$dir }
        }
        dict set arc when {}; dict set arc sdf_cond {}
        lappend arcs $arc
    }
    return $arcs
}

# disjoint_cover MINTERMS N -- cubes over N variables covering exactly MINTERMS, pairwise
# disjoint: repeatedly the largest prime of what is left (ties: the first in order).
proc ::impulse::derive::disjoint_cover {ms n} {
    set left $ms
    set out {}
    while {[llength $left]} {
        set ps [primes $left {} $n]
        set best [lindex [lsort -command {apply {{a b} {
            expr {[::impulse::derive::literals $a] - [::impulse::derive::literals $b]}
        }}} $ps] 0]
        lappend out $best
        set left [lmap m $left { expr {[covers $best $m] ? [continue] : $m} }]
    }
    return $out
}

# sdf_cond CUBE NAMES -- the SDF/Verilog condition of a cube: "(A == 1'b1 && B == 1'b0)".
proc ::impulse::derive::sdf_cond {cube names} {
    set t {}
    foreach ch [split $cube ""] nm $names {
        if {$ch ne "-"} { lappend t "$nm == 1'b$ch" }
    }
    return "([join $t { && }])"
}

# ---------------------------------------------------------------- cell files

# text CELL DESC TRUTH -- the cells/<cell>.tcl text of a derived description.
proc ::impulse::derive::text {cell d tt} {
    set t "# $cell: derived from the kit netlist by `impulse derive` (lib/impulse/derive.tcl); do not\n"
    append t "# edit, re-derive. Inputs/outputs from the transistor netlist, the function from a DC solve\n"
    append t "# of every input vector, arcs from the Boolean difference (the arc without `when` is the\n"
    append t "# worst over its sensitising vectors; `optional` when arcs are kept where they differ).\n"
    dict for {o col} $tt { append t "# Truth table of $o over vectors 0..[expr {[llength $col]-1}] (inputs MSB first): [join $col {}]\n" }
    append t "impulse::cell::define $cell \{\n"
    append t "    derived 1\n"
    foreach k {ports inputs outputs} { append t [format "    %-7s %s\n" $k [list [dict get $d $k]]] }
    if {[dict exists $d cell_attrs]} { append t "    # dont_touch/dont_use as the kit's typ Liberty marks the cell\n    cell_attrs [list [dict get $d cell_attrs]]\n" }
    append t "    arcs \{\n"
    foreach a [dict get $d arcs] {
        set head [dict filter $a script {k v} { expr {$k ni {rise fall also}} }]
        append t "        \{[string trim $head]\n"
        foreach dir {rise fall} { append t "         $dir [list [dict get $a $dir]]\n" }
        if {[dict exists $a also]} { append t "         also [list [dict get $a also]]\n" }
        set t [string trimright $t \n]
        append t "\}\n"
    }
    append t "    \}\n"
    foreach k {held capacitance} {
        if {![dict exists $d $k]} continue
        append t "    $k \{\n"
        dict for {p s} [dict get $d $k] { append t "        $p [list $s]\n" }
        append t "    \}\n"
    }
    append t "\}\n"
    return $t
}

# texts CELLS ?-j N? -- dict CELL -> the cells/<cell>.tcl text of a fresh derivation (one DC
# session per cell, through the engine and its cache).
proc ::impulse::derive::texts {cells args} {
    set jobs [lmap c $cells { truth_job $c tt }]
    set res [::impulse::engine::run_jobs $jobs {*}$args]
    set out {}
    foreach c $cells j $jobs {
        set tt [truth $j [dict get $res [dict get $j id]]]
        dict set out $c [text $c [describe $c $j $tt] $tt]
    }
    return $out
}

# write CELLS ?-j N? -- derive each cell's description and write cells/<cell>.tcl. Returns the
# paths written.
proc ::impulse::derive::write {cells args} {
    set paths {}
    dict for {c text} [texts $cells {*}$args] {
        lappend paths [::impulse::util::write_atomic [file join [::impulse::cell::dir] $c.tcl] $text]
    }
    return $paths
}
