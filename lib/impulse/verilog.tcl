# impulse::verilog -- Verilog cell models written from the cell descriptions (cells/*.tcl), and
# the proof, in Yosys, that each model computes its Liberty cell's function (issue 21).
#
# A model (verilog/<cell>.v, one per cell, corner-independent) holds:
#   - the outputs' Liberty functions as gate primitives (not/and/or/xor/nand/nor/xnor/buf), a
#     `three_state` output through bufif0 (high impedance while the three_state expression is 1);
#   - each state group (ff, latch, statetable) as a user-defined primitive of its own, named
#     <cell>_<variable>, with a `notifier` input when the cell has timing checks (a change of the
#     notifier makes the state x, as the kit's models do);
#   - a specify block: one path per Liberty timing arc, `if (COND)` with the arc's sdf_cond (else
#     its when, translated); $setuphold / $setup / $hold, $recrem / $recovery / $removal and
#     $width per constraint group, all with zero values (SDF supplies the numbers).
#
# The check (check_cell): Yosys reads the cell's Liberty file and the model and proves, with
# `sat`, that every output agrees: for all inputs when the cell has no state; for sequential
# cells over every sequence of DEPTH input changes (one input at a time) from the all-zero
# state, the UDPs executed by their table semantics (udp_rtl) and the Liberty ff/latch groups by
# Yosys' own reading (read_liberty, clk2fflogic). Yosys cannot read a statetable, so for such a
# cell the reference is our own direct reading of the Liberty statetable (statetable_rtl: the
# table evaluated level by level), independent of the UDP route.
namespace eval ::impulse::verilog {
    namespace export parse_expr vexpr model write_models udp_rtl check_cell
    # parser state (parse_expr)
    variable toks {}
    variable pos 0
    variable where {}
}

# dir -- the folder of the committed models.
proc ::impulse::verilog::dir {} { return [file join $::impulse::root verilog] }

# ---------------------------------------------------------------------------------------------
# Liberty Boolean expressions. Tree nodes: {id NAME} {const 0|1} {not T} {and T T ..}
# {or T T ..} {xor T T ..}. Precedence (Liberty): ! and postfix ' highest, then ^, then & * and
# juxtaposition, then | +.

# parse_expr TEXT ?WHERE? -- the tree of a Liberty function string. Errors name WHERE.
proc ::impulse::verilog::parse_expr {text {w expression}} {
    variable toks
    variable pos
    variable where
    set where "$w: '$text'"
    set toks {}
    set s [string trim $text]
    while {$s ne ""} {
        if {[regexp {^\s+(.*)$} $s -> s]} continue
        if {[regexp {^([A-Za-z_][A-Za-z0-9_\[\]]*)(.*)$} $s -> t s]} { lappend toks [list id $t]; continue }
        if {[regexp {^([01])(.*)$} $s -> t s]} { lappend toks [list const $t]; continue }
        if {[regexp {^([!'&*|+^()])(.*)$} $s -> t s]} { lappend toks [list op $t]; continue }
        ::impulse::util::fail 1201 "$where: unexpected character '[string index $s 0]'"
    }
    set pos 0
    if {![llength $toks]} { ::impulse::util::fail 1201 "$where: empty expression" }
    set t [p_or]
    if {$pos < [llength $toks]} { ::impulse::util::fail 1201 "$where: unexpected '[lindex $toks $pos 1]'" }
    return $t
}

proc ::impulse::verilog::peek {} {
    variable toks
    variable pos
    return [lindex $toks $pos]
}
proc ::impulse::verilog::p_or {} {
    variable pos
    set kids [list [p_and]]
    while {[peek] in {{op |} {op +}}} { incr pos; lappend kids [p_and] }
    return [expr {[llength $kids] == 1 ? [lindex $kids 0] : [list or {*}$kids]}]
}
proc ::impulse::verilog::p_and {} {
    variable pos
    set kids [list [p_xor]]
    while 1 {
        set t [peek]
        if {$t in {{op &} {op *}}} { incr pos; lappend kids [p_xor]; continue }
        # Juxtaposition is AND.
        if {[lindex $t 0] in {id const} || $t in {{op (} {op !}}} { lappend kids [p_xor]; continue }
        break
    }
    return [expr {[llength $kids] == 1 ? [lindex $kids 0] : [list and {*}$kids]}]
}
proc ::impulse::verilog::p_xor {} {
    variable pos
    set kids [list [p_unary]]
    while {[peek] eq {op ^}} { incr pos; lappend kids [p_unary] }
    return [expr {[llength $kids] == 1 ? [lindex $kids 0] : [list xor {*}$kids]}]
}
proc ::impulse::verilog::p_unary {} {
    variable pos
    variable where
    set t [peek]
    if {$t eq {op !}} { incr pos; return [list not [p_unary]] }
    if {[lindex $t 0] in {id const}} {
        incr pos
        set node $t
    } elseif {$t eq {op (}} {
        incr pos
        set node [p_or]
        if {[peek] ne {op )}} { ::impulse::util::fail 1201 "$where: missing ')'" }
        incr pos
    } else {
        ::impulse::util::fail 1201 "$where: expected a pin, 0, 1, '!' or '(' [expr {$t eq "" ? "at the end" : "at '[lindex $t 1]'"}]"
    }
    while {[peek] eq {op '}} { incr pos; set node [list not $node] }
    return $node
}

# ids TREE -- the names a tree reads, sorted, unique.
proc ::impulse::verilog::ids {t} {
    switch -- [lindex $t 0] {
        id { return [list [lindex $t 1]] }
        const { return {} }
        default { return [lsort -unique [concat {*}[lmap k [lrange $t 1 end] { ids $k }]]] }
    }
}

# vexpr TREE -- a Verilog expression (~ & | ^, every compound operand in parentheses).
proc ::impulse::verilog::vexpr {t} {
    switch -- [lindex $t 0] {
        id { return [lindex $t 1] }
        const { return "1'b[lindex $t 1]" }
        not {
            set k [lindex $t 1]
            return [expr {[lindex $k 0] in {id const} ? "~[vexpr $k]" : "~([vexpr $k])"}]
        }
        and - or - xor {
            set op [dict get {and & or | xor ^} [lindex $t 0]]
            return [join [lmap k [lrange $t 1 end] {
                expr {[lindex $k 0] in {id const not} ? [vexpr $k] : "([vexpr $k])"}
            }] " $op "]
        }
    }
}

# ---------------------------------------------------------------------------------------------
# Gate netlists. A context is a dict: n (wire counter), wires (declared), lines (primitives).

# net CTXVAR TREE -- the net carrying TREE: a pin or constant as is, otherwise a new wire _wN
# driven by gates appended to the context.
proc ::impulse::verilog::net {cv t} {
    upvar 1 $cv ctx
    switch -- [lindex $t 0] {
        id { return [lindex $t 1] }
        const { return "1'b[lindex $t 1]" }
    }
    dict incr ctx n
    set w _w[dict get $ctx n]
    dict lappend ctx wires $w
    drive ctx $t $w
    return $w
}

# drive CTXVAR TREE OUT -- append the gate(s) that drive net OUT with TREE.
proc ::impulse::verilog::drive {cv t out} {
    upvar 1 $cv ctx
    switch -- [lindex $t 0] {
        id - const { dict lappend ctx lines "  buf ($out, [net ctx $t]);"; return }
        not {
            set k [lindex $t 1]
            if {[lindex $k 0] in {and or xor}} {
                set g [dict get {and nand or nor xor xnor} [lindex $k 0]]
                set ins [lmap x [lrange $k 1 end] { net ctx $x }]
            } else {
                set g not
                set ins [list [net ctx $k]]
            }
        }
        default {
            set g [lindex $t 0]
            set ins [lmap x [lrange $t 1 end] { net ctx $x }]
        }
    }
    dict lappend ctx lines "  $g ($out, [join $ins {, }]);"
}

# ---------------------------------------------------------------------------------------------
# User-defined primitives for the state groups. A row is a list of input symbols, then the
# current-state symbol and the next-state symbol.

# value_symbol V -- a Liberty clear_preset_var (L H N X) as a UDP next-state symbol.
proc ::impulse::verilog::value_symbol {v where} {
    if {![dict exists {L 0 H 1 N - X x} $v]} { ::impulse::util::fail 1202 "$where: clear_preset_var '$v' is not L, H, N or X" }
    return [dict get {L 0 H 1 N - X x} $v]
}

# seq_rows KIND HASR HASS HASN BOTH -- the table of an ff (columns d clk ?r? ?s? ?notifier?) or a
# latch (columns d en ?r? ?s? ?notifier?), r forcing 0 and s forcing 1 while high, BOTH the
# next-state symbol when both are high. Holding rows are edge rows, so a notifier change
# (edge row, lower precedence than level rows) makes a holding state x.
proc ::impulse::verilog::seq_rows {kind hasr hass hasn both} {
    set rows {}
    # row D C R S N CUR NEXT -- drop the absent columns.
    set mk {{d c r s n cur next} {
        upvar 1 hasr hasr hass hass hasn hasn
        set l [list $d $c]
        if {$hasr} { lappend l $r }
        if {$hass} { lappend l $s }
        if {$hasn} { lappend l $n }
        return [concat $l [list $cur $next]]
    }}
    if {$hasr} { lappend rows [apply $mk ? ? 1 0 ? ? 0] }
    if {$hass} { lappend rows [apply $mk ? ? 0 1 ? ? 1] }
    if {$hasr && $hass} { lappend rows [apply $mk ? ? 1 1 ? ? $both] }
    if {$kind eq "ff"} {
        lappend rows [apply $mk 0 (01) 0 0 ? ? 0] [apply $mk 1 (01) 0 0 ? ? 1] \
            [apply $mk 0 (x1) 0 0 ? 0 0] [apply $mk 1 (x1) 0 0 ? 1 1] \
            [apply $mk 0 (0x) 0 0 ? 0 0] [apply $mk 1 (0x) 0 0 ? 1 1] \
            [apply $mk ? (?0) 0 0 ? ? -] [apply $mk ? (1x) 0 0 ? ? -] \
            [apply $mk * ? 0 0 ? ? -]
        set closed ?
    } else {
        lappend rows [apply $mk 0 1 0 0 ? ? 0] [apply $mk 1 1 0 0 ? ? 1] \
            [apply $mk 0 x 0 0 ? 0 0] [apply $mk 1 x 0 0 ? 1 1] \
            [apply $mk * 0 0 0 ? ? -] [apply $mk ? (?0) 0 0 ? ? -]
        set closed 0
    }
    if {$hasr} { lappend rows [apply $mk ? $closed (?0) 0 ? ? -] }
    if {$hass} { lappend rows [apply $mk ? $closed 0 (?0) ? ? -] }
    if {$hasn} { lappend rows [apply $mk ? ? ? ? * ? x] }
    return $rows
}

# statetable_rows COLUMNS TABLE HASN WHERE -- UDP rows of a one-node Liberty statetable (rows
# "in.. : cur : next", L H - for inputs, R F for edges; next L H N X). A holding (N) row
# becomes one edge row per input (that input's change into the row's level), so the notifier
# column (when HASN) can make a holding state x; the others stay level rows.
proc ::impulse::verilog::statetable_rows {cols table hasn where} {
    set rows {}
    foreach r $table {
        set parts [split [join $r " "] :]
        if {[llength $parts] != 3} { ::impulse::util::fail 1203 "$where: statetable row '$r' is not 'inputs : state : next'" }
        lassign [lmap p $parts { regexp -all -inline {\S+} $p }] ins cur next
        if {[llength $ins] != [llength $cols] || [llength $cur] != 1 || [llength $next] != 1} {
            ::impulse::util::fail 1203 "$where: statetable row '$r' does not fit columns {$cols} and one node"
        }
        set in [lmap v $ins {
            if {![dict exists {L 0 H 1 - ? R r F f} $v]} { ::impulse::util::fail 1203 "$where: statetable input value '$v' in '$r'" }
            dict get {L 0 H 1 - ? R r F f} $v
        }]
        if {![dict exists {L 0 H 1 - ?} $cur]} { ::impulse::util::fail 1203 "$where: statetable state value '$cur' in '$r'" }
        if {![dict exists {L 0 H 1 N - X x - x} $next]} { ::impulse::util::fail 1203 "$where: statetable next value '$next' in '$r'" }
        set cur [dict get {L 0 H 1 - ?} $cur]
        set nx [dict get {L 0 H 1 N - X x} $next]
        set edge [expr {[lsearch -regexp $in {^[rf]$}] >= 0}]
        if {$nx eq "-" && !$edge && $hasn} {
            for {set j 0} {$j < [llength $in]} {incr j} {
                set e [dict get {0 (?0) 1 (?1) ? *} [lindex $in $j]]
                lappend rows [concat [lreplace $in $j $j $e] ? $cur -]
            }
        } else {
            lappend rows [concat $in [expr {$hasn ? "?" : {}}] $cur $nx]
        }
    }
    if {$hasn} { lappend rows [concat [lrepeat [llength $cols] ?] * ? x] }
    return $rows
}

# udp_text NAME OUT INPUTS ROWS NOTE -- the primitive's Verilog text (templates/verilog/udp.v).
proc ::impulse::verilog::udp_text {name out inputs rows note} {
    set w [expr {max(4, [tcl::mathfunc::max {*}[lmap r $rows { tcl::mathfunc::max {*}[lmap s $r { string length $s }] }]])}]
    set fmt [lmap r $rows {
        set n [llength $inputs]
        set cells [lmap s [lrange $r 0 $n-1] { format %-*s $w $s }]
        format "    %s : %s : %s;" [join $cells " "] [lindex $r $n] [lindex $r $n+1]
    }]
    return [::impulse::util::fill_template verilog/udp.v [dict create NAME $name NOTE $note OUT $out \
        INPUTS [join $inputs {, }] HEAD "[join [lmap i $inputs { format %-*s $w $i }] " "] : $out : $out+" \
        ROWS [join $fmt \n]]]
}

# ---------------------------------------------------------------------------------------------
# The model.

# opt DICT KEY DEFAULT
proc ::impulse::verilog::opt {d k def} { expr {[dict exists $d $k] ? [dict get $d $k] : $def} }

# edge_of TYPE SENSE -- the specify edge of an arc's related pin ({} for a plain path) and the
# data source of an edge path, from its timing_type and timing_sense.
proc ::impulse::verilog::path_edge {type sense} {
    switch -glob -- $type {
        rising_edge { return posedge }
        falling_edge { return negedge }
        clear { return [dict get {positive_unate negedge negative_unate posedge non_unate {}} $sense] }
        preset { return [dict get {positive_unate posedge negative_unate negedge non_unate {}} $sense] }
        combinational* - three_state_* { return {} }
    }
    ::impulse::util::fail 1204 "timing_type '$type' has no Verilog path in impulse::verilog"
}

# unwrap COND -- COND without parentheses enclosing all of it (`((B == 1'b1))` -> `B == 1'b1`):
# Yosys' reader, skipping a specify block, takes `if ((...))` for a syntax error.
proc ::impulse::verilog::unwrap {c} {
    set c [string trim $c]
    while {[string index $c 0] eq "(" && [string index $c end] eq ")"} {
        set depth 0
        set whole 1
        for {set i 0} {$i < [string length $c] - 1} {incr i} {
            switch -- [string index $c $i] { ( { incr depth } ) { incr depth -1 } }
            if {$depth == 0} { set whole 0; break }
        }
        if {!$whole} break
        set c [string trim [string range $c 1 end-1]]
    }
    return $c
}

# model CELL ?DESC? -- the Verilog text of CELL's model (DESC: its description, default read
# from cells/CELL.tcl). Fails naming the cell on anything it cannot express.
proc ::impulse::verilog::model {cell {d {}}} {
    if {$d eq ""} { set d [::impulse::cell::get $cell] }
    set where "cells/$cell.tcl"
    set ins [dict keys [dict get $d inputs]]
    set outs [dict get $d outputs]
    set ports [lsearch -all -inline -not -regexp [dict get $d ports] {^(VDD|VSS)$}]
    set cons [opt $d constraints {}]
    set hasn [expr {[llength $cons] > 0}]
    set ctx [dict create n 0 wires {} lines {}]
    set udps {}
    set regs {}
    set summary {}
    # Variables the outputs read (IQN only needs its own primitive when read and not !IQ).
    set used {}
    dict for {p a} $outs {
        foreach k {function state_function three_state} {
            if {[dict exists $a $k]} { lappend used {*}[ids [parse_expr [dict get $a $k] "$where: $p $k"]] }
        }
    }
    # Data source of the edge paths: the state group clocked by the related pin.
    set data {}
    foreach s [opt $d state {}] {
        lassign $s kind vars attrs
        set tag "$where: $kind ($vars)"
        switch -- $kind {
            ff - latch {
                if {[llength $vars] != 2} { ::impulse::util::fail 1205 "$tag: expected two variables" }
                lassign $vars v1 v2
                set known [expr {$kind eq "ff" ? {next_state clocked_on clear preset clear_preset_var1 clear_preset_var2}
                                               : {data_in enable clear preset clear_preset_var1 clear_preset_var2}}]
                dict for {k v} $attrs {
                    if {$k ni $known} { ::impulse::util::fail 1205 "$tag: attribute '$k' is not supported by the Verilog writer" }
                }
                lassign [expr {$kind eq "ff" ? {next_state clocked_on} : {data_in enable}}] dk ck
                foreach k [list $dk $ck] { if {![dict exists $attrs $k]} { ::impulse::util::fail 1205 "$tag: no $k" } }
                set dt [parse_expr [dict get $attrs $dk] "$tag $dk"]
                set ct [parse_expr [dict get $attrs $ck] "$tag $ck"]
                set hasr [dict exists $attrs clear]
                set hass [dict exists $attrs preset]
                set b1 [value_symbol [opt $attrs clear_preset_var1 X] $tag]
                set b2 [value_symbol [opt $attrs clear_preset_var2 X] $tag]
                set dn [net ctx $dt]
                set cn [net ctx $ct]
                foreach id [ids $ct] { dict set data $id [vexpr $dt] }
                set rn [expr {$hasr ? [net ctx [parse_expr [dict get $attrs clear] "$tag clear"]] : {}}]
                set sn [expr {$hass ? [net ctx [parse_expr [dict get $attrs preset] "$tag preset"]] : {}}]
                set cols [list d [expr {$kind eq "ff" ? "clk" : "en"}]]
                if {$hasr} { lappend cols r }
                if {$hass} { lappend cols s }
                if {$hasn} { lappend cols notifier }
                set conn [concat [list $dn $cn] $rn $sn [expr {$hasn ? "notifier" : {}}]]
                lappend regs $v1
                set note [format "%s %s of %s: next %s on %s %s%s%s" $kind $v1 $cell [dict get $attrs $dk] \
                    [expr {$kind eq "ff" ? "rising" : "high"}] [dict get $attrs $ck] \
                    [expr {$hasr ? ", clear [dict get $attrs clear]" : ""}] [expr {$hass ? ", preset [dict get $attrs preset]" : ""}]]
                lappend udps [udp_text ${cell}_$v1 q $cols [seq_rows $kind $hasr $hass $hasn $b1] $note]
                dict lappend ctx lines "  ${cell}_$v1 u_$v1 ($v1, [join $conn {, }]);"
                if {$v2 in $used} {
                    lappend regs $v2
                    set comp [dict get {0 1 1 0 - - x x} $b1]
                    if {$hasr && $hass && $b2 ne $comp} {
                        # Both forced: v2 is not !v1, so it gets its own primitive: data
                        # inverted, preset in the forcing-0 column and clear in the forcing-1.
                        set ni [net ctx [list not $dt]]
                        set conn2 [concat [list $ni $cn] $sn $rn [expr {$hasn ? "notifier" : {}}]]
                        lappend udps [udp_text ${cell}_$v2 q $cols [seq_rows $kind $hasr $hass $hasn $b2] \
                            "$kind $v2 of $cell: the complement of $v1 except while clear and preset are both active"]
                        dict lappend ctx lines "  ${cell}_$v2 u_$v2 ($v2, [join $conn2 {, }]);"
                    } else {
                        dict lappend ctx lines "  not ($v2, $v1);"
                    }
                }
                lappend summary "$kind $v1"
            }
            statetable {
                if {[llength $vars] != 2 || [llength [lindex $vars 1]] != 1} {
                    ::impulse::util::fail 1205 "$tag: only a statetable of one internal node is supported"
                }
                lassign $vars cols node
                foreach c $cols { if {$c ni $ins} { ::impulse::util::fail 1205 "$tag: column $c is not an input" } }
                if {![dict exists $attrs table]} { ::impulse::util::fail 1205 "$tag: no table" }
                set ucols $cols
                if {$hasn} { lappend ucols notifier }
                lappend udps [udp_text ${cell}_$node q $ucols [statetable_rows $cols [dict get $attrs table] $hasn $tag] \
                    "statetable $node of $cell, columns $cols"]
                lappend regs $node
                dict lappend ctx lines "  ${cell}_$node u_$node ($node, [join $ucols {, }]);"
                lappend summary "statetable $node"
            }
            default { ::impulse::util::fail 1205 "$tag: unknown state group kind '$kind'" }
        }
    }
    dict for {p a} $outs {
        set fk [expr {[dict exists $a function] ? "function" : "state_function"}]
        if {![dict exists $a $fk]} { ::impulse::util::fail 1205 "$where: output $p has no function or state_function" }
        set ft [parse_expr [dict get $a $fk] "$where: $p $fk"]
        foreach id [ids $ft] {
            if {$id ni $ins && $id ni $regs} { ::impulse::util::fail 1205 "$where: output $p reads '$id', neither an input nor a state variable" }
        }
        if {[dict exists $a three_state]} {
            set zt [parse_expr [dict get $a three_state] "$where: $p three_state"]
            set dn [net ctx $ft]
            set zn [net ctx $zt]
            dict lappend ctx lines "  bufif0 ($p, $dn, $zn);"
        } else {
            drive ctx $ft $p
        }
    }
    # Specify paths, one per arc.
    set spec {}
    foreach arc [dict get $d arcs] {
        set p [dict get $arc pin]; set r [dict get $arc related]
        set e [path_edge [dict get $arc timing_type] [dict get $arc timing_sense]]
        set cond [string trim [opt $arc sdf_cond {}]]
        if {$cond eq "" && [string trim [opt $arc when {}]] ne ""} {
            set cond [vexpr [parse_expr [dict get $arc when] "$where: arc $r->$p when"]]
        }
        if {$e eq ""} {
            set path "($r => $p)"
        } else {
            set src [switch -- [dict get $arc timing_type] {
                clear { expr {"1'b0"} } preset { expr {"1'b1"} }
                default { expr {[dict exists $data $r] ? [dict get $data $r] : "1'b1"} }
            }]
            set path "($e $r => ($p : $src))"
        }
        lappend spec "    [expr {$cond ne "" ? "if ([unwrap $cond]) " : ""}]$path = (0, 0);"
    }
    # Timing checks, one per constraint group (setup with hold, recovery with removal).
    set groups {}
    foreach c $cons {
        set tt [dict get $c timing_type]
        set when [string trim [opt $c when {}]]
        set key [list [dict get $c pin] [dict get $c related] $when]
        if {[regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $tt -> kind edge]} {
            set fam [expr {$kind in {setup hold} ? "sh" : "rr"}]
            dict set groups [list $fam $edge {*}$key] $kind [expr {[dict exists $c rise] ? ([dict exists $c fall] ? "" : "posedge ") : "negedge "}]
        } elseif {$tt eq "min_pulse_width"} {
            foreach dir {rise fall} { if {[dict exists $c $dir]} { dict set groups [list mpw $dir {*}$key] $dir {} } }
        } else {
            ::impulse::util::fail 1206 "$where: constraint timing_type '$tt' has no Verilog timing check"
        }
    }
    set checks {}
    dict for {k kinds} $groups {
        lassign $k fam edge pin rel when
        set guard ""
        if {$when ne ""} { set guard " &&& [net ctx [parse_expr $when "$where: constraint $rel->$pin when"]]" }
        set ref "[dict get {rising posedge falling negedge rise posedge fall negedge} $edge] $rel$guard"
        if {$fam eq "mpw"} {
            lappend checks "    \$width ($ref, 0, 0, notifier);"
            continue
        }
        set sig "[lindex [dict values $kinds] 0]$pin"
        if {$fam eq "sh"} {
            if {[dict exists $kinds setup] && [dict exists $kinds hold]} {
                lappend checks "    \$setuphold ($ref, $sig, 0, 0, notifier);"
            } elseif {[dict exists $kinds setup]} {
                lappend checks "    \$setup ($sig, $ref, 0, notifier);"
            } else {
                lappend checks "    \$hold ($ref, $sig, 0, notifier);"
            }
        } else {
            # The asynchronous pin's release is the reference event, the clock edge the data.
            if {[dict exists $kinds recovery] && [dict exists $kinds removal]} {
                lappend checks "    \$recrem ($sig, $ref, 0, 0, notifier);"
            } elseif {[dict exists $kinds recovery]} {
                lappend checks "    \$recovery ($sig, $ref, 0, notifier);"
            } else {
                lappend checks "    \$removal ($sig, $ref, 0, notifier);"
            }
        }
    }
    # Inout pins: a bus keeper (driver_type bus_hold) as a buffer of its own pin at pull
    # strength: a driver (strong) overrides it, and once every driver lets go the net keeps
    # the level it had (the buffer drives it back at pull strength).
    set ios [opt $d inouts {}]
    dict for {p a} $ios {
        set dt [opt $a driver_type {}]
        if {$dt ne "bus_hold"} { ::impulse::util::fail 1205 "$where: inout $p with driver_type '$dt': only bus_hold is supported by the Verilog writer" }
        dict lappend ctx lines "  buf (pull1, pull0) ($p, $p);"
        lappend summary "bus keeper on $p"
    }
    set decls {}
    foreach p $ports {
        lappend decls "  [expr {[dict exists $outs $p] ? "output" : ([dict exists $ios $p] ? "inout" : "input")}] $p;"
    }
    if {$hasn} { lappend decls "  reg notifier;" }
    if {[llength $regs]} { lappend decls "  wire [join $regs {, }];" }
    if {[llength [dict get $ctx wires]]} { lappend decls "  wire [join [dict get $ctx wires] {, }];" }
    set fn [join [lmap {p a} $outs { format "%s = %s%s" $p [expr {[dict exists $a function] ? [dict get $a function] : [dict get $a state_function]}] \
        [expr {[dict exists $a three_state] ? " (Z while [dict get $a three_state])" : ""}] }] ", "]
    if {[llength $summary]} { append fn "[expr {$fn ne "" ? "; " : ""}][join $summary {, }]" }
    return [::impulse::util::fill_template verilog/cell.v [dict create CELL $cell SUMMARY $fn \
        UDPS [expr {[llength $udps] ? "\n[join $udps \n]" : ""}] PORTS [join $ports {, }] \
        DECLS [join $decls \n] BODY [join [dict get $ctx lines] \n] SPECIFY [join [concat $spec $checks] \n]]]
}

# write_models CELLS ?DIR? -- write DIR/<cell>.v (default verilog/) for each of CELLS (default:
# every cell with a description). Returns the paths written.
proc ::impulse::verilog::write_models {{cells {}} {out {}}} {
    if {![llength $cells]} { set cells [::impulse::cell::names] }
    if {$out eq ""} { set out [dir] }
    set paths {}
    foreach c $cells { lappend paths [::impulse::util::write_atomic [file join $out $c.v] [model $c]] }
    return $paths
}

# ---------------------------------------------------------------------------------------------
# The check in Yosys.

# udp_parse TEXT -- the primitives of a Verilog text: a list of dicts name, out, inputs, rows
# (each row a list: input symbols, current state, next state). Edges are normalised to (vw).
proc ::impulse::verilog::udp_parse {text {where model}} {
    set out {}
    foreach blk [udp_blocks $text] {
        if {![regexp {^primitive\s+(\w+)\s*\(([^)]*)\)\s*;(.*)endprimitive$} $blk -> name ports body]} {
            ::impulse::util::fail 1207 "$where: cannot read primitive '[string range $blk 0 40]...'"
        }
        set ports [lmap p [split $ports ,] { string trim $p }]
        if {![regexp {table(.*?)endtable} $body -> tab]} { ::impulse::util::fail 1207 "$where: primitive $name has no table" }
        set seq [regexp {\mreg\s+(\w+)} $body]
        set n [expr {[llength $ports] - 1}]
        set rows {}
        foreach line [split [regsub -all -line {//.*$} $tab {}] \;] {
            set line [string trim $line]
            if {$line eq ""} continue
            set f [split $line :]
            if {!$seq} { set f [linsert $f 1 ?] }
            if {[llength $f] != 3} { ::impulse::util::fail 1207 "$where: primitive $name: row '$line' is not '[expr {$seq ? "inputs : state : next" : "inputs : output"}]'" }
            set raw [regexp -all -inline {\([^)]*\)|[^\s()]} [lindex $f 0]]
            if {[llength $raw] != $n} { ::impulse::util::fail 1207 "$where: primitive $name: row '$line' has [llength $raw] inputs, not $n" }
            set ins [lmap s $raw {
                if {[string index $s 0] eq "("} { string map {( "" ) "" " " ""} $s } else {
                    expr {[dict exists {r 01 f 10 p 01 n 10 * ??} $s] ? [dict get {r 01 f 10 p 01 n 10 * ??} $s] : $s}
                }
            }]
            lappend rows [concat $ins [string trim [lindex $f 1]] [string trim [lindex $f 2]]]
        }
        lappend out [dict create name $name out [lindex $ports 0] inputs [lrange $ports 1 end] rows $rows seq $seq]
    }
    return $out
}

# udp_blocks TEXT -- each `primitive ... endprimitive` block of TEXT, in order.
proc ::impulse::verilog::udp_blocks {text} {
    set out {}
    set i 0
    while {[regexp -start $i -indices {\mprimitive\M} $text m]} {
        set a [lindex $m 0]
        set b [string first endprimitive $text $a]
        if {$b < 0} { ::impulse::util::fail 1207 "primitive without endprimitive" }
        set e [expr {$b + [string length endprimitive] - 1}]
        lappend out [string range $text $a $e]
        set i [expr {$e + 1}]
    }
    return $out
}

# sym_match SYM SIG -- Verilog condition that the 0/1 signal SIG matches level symbol SYM.
proc ::impulse::verilog::sym_match {sym sig} {
    switch -- $sym {
        0 { return "~$sig" }
        1 { return $sig }
        ? - b { return "1'b1" }
        x { return "1'b0" }
    }
    ::impulse::util::fail 1207 "unknown UDP symbol '$sym'"
}

# udp_rtl UDP -- a Verilog module (for `read_verilog -formal -sv`) executing the primitive UDP (a
# udp_parse dict) by its table semantics on the global clock: at each step the inputs that
# changed since the last step are applied one at a time in port order, as an event-driven
# simulator would; for each change the first matching level row wins, else the first edge
# row whose edge is on that input; `-` keeps the state. A change that no row covers, or one
# that selects an x output, violates an assertion (the table would make the state x).
proc ::impulse::verilog::udp_rtl {u} {
    set name [dict get $u name]
    set ins [dict get $u inputs]
    set n [llength $ins]
    set rows [dict get $u rows]
    set L {}
    if {![dict get $u seq]} {
        # Combinational primitive: the first row matching the inputs; none is an assertion.
        lappend L "module $name ([dict get $u out], [join $ins {, }]);" "  output [dict get $u out];" "  input [join $ins {, }];"
        set chain {}
        foreach r $rows {
            set m [lsearch -all -inline -not -exact [lmap s [lrange $r 0 $n-1] i $ins { sym_match $s $i }] "1'b1"]
            set v [dict get {0 "2'b00" 1 "2'b01" x "2'b10"} [lindex $r $n+1]]
            lappend chain "([expr {[llength $m] ? [join $m { & }] : "1'b1"}]) ? $v"
        }
        lappend L "  wire \[1:0\] t = [join [concat $chain [list "2'b10"]] " :\n      "];" \
            "  assign [dict get $u out] = t\[0\];" "  always @* assert (!t\[1\]);" endmodule
        return [join $L \n]
    }
    lappend L "module $name ([dict get $u out], [join $ins {, }]);" "  output [dict get $u out];" "  input [join $ins {, }];"
    lappend L "  reg st;" "  reg \[$n-1:0\] p;" "  wire \[$n-1:0\] c = {[join [lreverse $ins] {, }]};"
    lappend L "  wire s0 = st;" "  wire \[$n-1:0\] a0 = p;"
    for {set k 1} {$k <= $n} {incr k} {
        set j [expr {$k - 1}]
        lappend L "  wire \[$n-1:0\] a$k = {[join [lmap i [lreverse [lseq $n]] { expr {$i <= $j ? "c\[$i\]" : "p\[$i\]"} }] {, }]};"
        set chain {}
        set lvl {}; set edg {}
        foreach r $rows {
            set syms [lrange $r 0 $n-1]
            set edges [lsearch -all -regexp $syms {^..$}]
            if {![llength $edges]} { lappend lvl $r } elseif {$edges eq $j} { lappend edg $r }
        }
        foreach r [concat $lvl $edg] {
            set m {}
            for {set i 0} {$i < $n} {incr i} {
                set s [lindex $r $i]
                if {[string length $s] == 2} {
                    lappend m [sym_match [string index $s 0] "a$j\[$i\]"] [sym_match [string index $s 1] "a$k\[$i\]"]
                } else {
                    lappend m [sym_match $s "a$k\[$i\]"]
                }
            }
            lappend m [sym_match [lindex $r $n] "s$j"]
            set m [lsearch -all -inline -not -exact $m "1'b1"]
            if {![llength $m]} { set m [list "1'b1"] }
            set nx [lindex $r $n+1]
            set v [dict get [dict create 0 "2'b00" 1 "2'b01" - "{1'b0, s$j}" x "2'b10"] $nx]
            lappend chain "([join $m { & }]) ? $v"
        }
        lappend chain "2'b10"
        lappend L "  wire \[1:0\] t$k = [join $chain " :\n      "];"
        lappend L "  wire ch$k = a$j\[$j\] != a$k\[$j\];"
        lappend L "  wire s$k = ch$k ? t$k\[0\] : s$j;"
        lappend L "  always @* if (ch$k) assert (!t$k\[1\]);"
    }
    lappend L "  assign [dict get $u out] = s$n;"
    lappend L "  always @(\$global_clock) begin p <= c; st <= s$n; end"
    lappend L "endmodule"
    return [join $L \n]
}

# lseq N -- 0 .. N-1
proc ::impulse::verilog::lseq {n} {
    set l {}
    for {set i 0} {$i < $n} {incr i} { lappend l $i }
    return $l
}

# formal_model TEXT -- the model's text with each primitive replaced by its udp_rtl module.
proc ::impulse::verilog::formal_model {text {where model}} {
    set mods [lmap u [udp_parse $text $where] { udp_rtl $u }]
    foreach blk [udp_blocks $text] { set text [string map [list $blk ""] $text] }
    return "[join $mods \n\n]\n$text"
}

# liberty_cell PATH CELL -- dict of CELL in the Liberty file PATH: pins (PIN -> {direction
# function state_function three_state}, only those present), statetables (list of {columns
# node table-rows}), has_state (1 when any ff/latch/statetable group).
proc ::impulse::verilog::liberty_cell {path cell} {
    set nodes [::impulse::liberty::parse [::impulse::util::read_file $path] $path]
    foreach l [::impulse::liberty::find $nodes g library] {
        foreach c [::impulse::liberty::find [lindex $l 3] g cell] {
            if {[::impulse::liberty::unq [lindex $c 2 0]] ne $cell} continue
            set kids [lindex $c 3]
            set pins {}
            foreach p [::impulse::liberty::find $kids g pin] {
                set a {}
                foreach k {direction function state_function three_state driver_type} {
                    set v [::impulse::liberty::value [lindex $p 3] $k]
                    if {$v ne ""} { dict set a $k [::impulse::liberty::unq $v] }
                }
                dict set pins [::impulse::liberty::unq [lindex $p 2 0]] $a
            }
            set st {}
            foreach g [::impulse::liberty::find $kids g statetable] {
                set args [lmap a [lindex $g 2] { ::impulse::liberty::unq $a }]
                set tab [::impulse::liberty::unq [::impulse::liberty::value [lindex $g 3] table]]
                lappend st [list [split [lindex $args 0]] [lindex $args 1] [lmap r [split $tab ,] { string trim [string map {\\ ""} $r] }]]
            }
            set seq [expr {[llength $st] || [llength [::impulse::liberty::find $kids g ff]] || [llength [::impulse::liberty::find $kids g latch]]}]
            return [dict create pins $pins statetables $st has_state $seq]
        }
    }
    ::impulse::util::fail 1208 "$path: no cell $cell"
}

# statetable_rtl NAME CELLDICT -- the reference module NAME for a Liberty cell with statetable
# groups (which Yosys' read_liberty cannot read): each internal node is the table evaluated
# on the current inputs and the node's value at the previous step (first matching row; N
# keeps it); the outputs are their function / state_function, translated with vexpr.
proc ::impulse::verilog::statetable_rtl {name c where} {
    set ins {}; set outs {}
    dict for {p a} [dict get $c pins] {
        if {[dict get $a direction] eq "input"} { lappend ins $p } else { lappend outs $p }
    }
    set L [list "module $name ([join [concat $ins $outs] {, }]);"]
    foreach p $ins { lappend L "  input $p;" }
    foreach p $outs { lappend L "  output $p;" }
    foreach s [dict get $c statetables] {
        lassign $s cols node table
        lappend L "  reg ${node}_q;" "  wire $node;"
        set chain {}
        foreach r $table {
            lassign [lmap p [split $r :] { regexp -all -inline {\S+} $p }] in cur nx
            if {[llength $in] != [llength $cols]} { ::impulse::util::fail 1203 "$where: statetable row '$r' does not fit {$cols}" }
            set m {}
            foreach v $in col $cols {
                switch -- $v { L { lappend m "~$col" } H { lappend m $col } - {} default { ::impulse::util::fail 1203 "$where: statetable value '$v' (level tables only)" } }
            }
            switch -- $cur { L { lappend m "~${node}_q" } H { lappend m "${node}_q" } - {} default { ::impulse::util::fail 1203 "$where: statetable state '$cur'" } }
            set v [dict get {L "1'b0" H "1'b1" N "@"} $nx]
            if {$v eq "@"} { set v ${node}_q }
            lappend chain "([expr {[llength $m] ? [join $m { & }] : "1'b1"}]) ? $v"
        }
        lappend L "  assign $node = [join $chain { : }] : 1'bx;"
        lappend L "  always @(\$global_clock) ${node}_q <= $node;"
    }
    foreach p $outs {
        set a [dict get $c pins $p]
        set fk [expr {[dict exists $a function] ? "function" : "state_function"}]
        set f [vexpr [parse_expr [dict get $a $fk] "$where: $p"]]
        if {[dict exists $a three_state]} {
            lappend L "  assign $p = ([vexpr [parse_expr [dict get $a three_state] "$where: $p three_state"]]) ? 1'bz : $f;"
        } else {
            lappend L "  assign $p = $f;"
        }
    }
    lappend L endmodule
    return [join $L \n]
}

# check_cell CELL ?-liberty PATH? ?-model PATH? ?-depth N? ?-against VERILOG? -- prove in Yosys that
# the Verilog model (default verilog/CELL.v) equals CELL in the Liberty file (default
# liberty/tt/CELL.lib; its pins are read from there in any case), or with -against, equals the
# module CELL of another Verilog text (UDPs translated alike: ours against the kit's).
# Combinational: every output for all inputs. Sequential: every output at every step of every
# sequence of DEPTH steps (default 2 x inputs + 4) from the all-zero state, one input changing
# at a time. Returns a dict: cell kind (combinational|sequential) inputs outputs depth
# reference (read_liberty|statetable) seconds dir. Fails naming the log when the proof fails.
proc ::impulse::verilog::check_cell {cell args} {
    set lib [file join $::impulse::root liberty tt $cell.lib]
    set mod [file join [dir] $cell.v]
    set depth {}
    set against {}
    foreach {k v} $args {
        switch -- $k {
            -liberty { set lib $v } -model { set mod $v } -depth { set depth $v } -against { set against $v }
            default { ::impulse::util::fail 1209 "check_cell: unknown option $k" }
        }
    }
    set exe [auto_execok yosys]
    if {$exe eq ""} { ::impulse::util::fail 0111 "yosys not found on PATH (needed to check the Verilog models)" }
    set t0 [clock milliseconds]
    set c [liberty_cell $lib $cell]
    set ins {}; set outs {}; set keepers {}
    dict for {p a} [dict get $c pins] {
        if {[dict get $a direction] eq "input"} { lappend ins $p } elseif {[dict get $a direction] eq "inout" && ![dict exists $a function]
            && [expr {[dict exists $a driver_type] ? [dict get $a driver_type] : ""}] eq "bus_hold"} { lappend keepers $p } else { lappend outs $p }
    }
    set text [::impulse::util::read_file $mod]
    if {![regexp "\\mmodule\\s+$cell\\M" $text]} { ::impulse::util::fail 1208 "$mod: no module $cell" }
    if {[llength $keepers]} {
        if {[llength $outs] || [llength $ins]} { ::impulse::util::fail 1220 "$lib: $cell mixes bus keeper pins with inputs or outputs (not supported by the check)" }
        return [dict merge [keeper_check $cell $mod $text $keepers] [dict create seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]]
    }
    set dir [::impulse::util::workdir [list verilog check $cell]]
    set gate [file join $dir gate.sv]
    ::impulse::util::write_atomic $gate [formal_model $text $mod]
    set seq [expr {[dict get $c has_state] || [regexp {\mprimitive\M} $text]}]
    if {$depth eq ""} { set depth [expr {$seq ? 2 * [llength $ins] + 4 : 1}] }
    set reads [list "read_verilog -formal -sv [file normalize $gate]" "rename $cell impulse_gate"]
    if {$against ne ""} {
        # Model against model (e.g. ours against the kit's): the other text, UDPs run alike.
        set ref [file tail $against]
        set gold [file join $dir gold.sv]
        ::impulse::util::write_atomic $gold [formal_model [::impulse::util::read_file $against] $against]
        lappend reads "read_verilog -formal -sv [file normalize $gold]" "rename $cell impulse_gold"
    } elseif {[llength [dict get $c statetables]]} {
        set ref statetable
        set gold [file join $dir gold.sv]
        ::impulse::util::write_atomic $gold [statetable_rtl impulse_gold $c $lib]
        lappend reads "read_verilog -formal -sv [file normalize $gold]"
    } else {
        set ref read_liberty
        # Only this cell: a library of several is read whole.
        lappend reads "read_liberty [file normalize $lib]" "rename $cell impulse_gold"
    }
    if {![llength $outs]} {
        # A physical cell (fill, decap): no function to prove; its model must drive nothing.
        if {[regexp {\moutput\M} [regsub -all -line {//.*$} $text {}]]} { ::impulse::util::fail 1210 "$mod: has outputs, but $cell in $lib has none" }
        return [dict create cell $cell kind physical inputs $ins outputs {} depth 0 reference none \
            seconds [expr {([clock milliseconds] - $t0) / 1000.0}] dir $dir]
    }
    set W [list "module impulse_check ([join $ins {, }]);"]
    foreach p $ins { lappend W "  input $p;" }
    foreach p $outs { lappend W "  wire g_$p, t_$p;" }
    foreach {inst side} {g gold t gate} {
        set conn [concat [lmap p $ins { format ".%s(%s)" $p $p }] [lmap p $outs { format ".%s(%s_%s)" $p $inst $p }]]
        lappend W "  impulse_$side $inst ([join $conn {, }]);"
    }
    set asserts [join [lmap p $outs { format "assert (g_%s === t_%s);" $p $p }] " "]
    if {$seq} {
        set vec "{[join $ins {, }]}"
        lappend W "  reg \[[llength $ins]-1:0\] past;" "  always @(\$global_clock) past <= $vec;"
        lappend W "  always @* begin assume ((($vec ^ past) & (($vec ^ past) - 1)) == 0); $asserts end"
    } else {
        lappend W "  always @* begin $asserts end"
    }
    lappend W endmodule
    set wrap [file join $dir check.sv]
    ::impulse::util::write_atomic $wrap [join $W \n]
    set ys [file join $dir check.ys]
    set log [file join $dir yosys.log]
    set sat "sat -prove-asserts -set-assumes -set-init-zero -enable_undef -set-def-inputs -seq $depth -verify -show-inputs -show-outputs"
    ::impulse::util::write_atomic $ys [join [concat $reads [list \
        "read_verilog -formal -sv [file normalize $wrap]" "hierarchy -check -top impulse_check" \
        "proc" "flatten" "techmap -map [file normalize [::impulse::util::template_path verilog/tribuf_map.v]]" \
        "setundef -undriven -zero" "clk2fflogic" "opt_clean" $sat]] \n]
    if {[catch {exec {*}$exe -q -l $log -s $ys >& /dev/null} err]} {
        set first [lsearch -inline -regexp [split [::impulse::util::read_file $log] \n] {ERROR}]
        ::impulse::util::fail 1211 "$mod: not proved equal to $cell in [expr {$against ne "" ? $against : $lib}] ([string trim $first]; $log)"
    }
    return [dict create cell $cell kind [expr {$seq ? "sequential" : "combinational"}] inputs $ins outputs $outs \
        depth $depth reference $ref seconds [expr {([clock milliseconds] - $t0) / 1000.0}] dir $dir]
}

# keeper_check CELL MOD TEXT PINS -- a bus keeper's model (Liberty: inout, driver_type
# bus_hold, no function) against what bus_hold says, in Icarus: each of PINS is declared inout
# and nothing is an output; on a net with a three-state driver, the net follows the driver
# (0, 1, 0) and keeps each level when the driver lets go (z), for every level and either
# order. Returns a dict like check_cell's (kind keeper). Fails naming the log.
proc ::impulse::verilog::keeper_check {cell mod text pins} {
    set body [regsub -all -line {//.*$} $text {}]
    if {[regexp {\moutput\M} $body]} { ::impulse::util::fail 1210 "$mod: has outputs, but $cell's Liberty has only bus keeper pins" }
    foreach p $pins {
        if {![regexp "\\minout\\s+$p\\s*;" $body]} { ::impulse::util::fail 1210 "$mod: $p is not declared inout" }
    }
    set dir [::impulse::util::workdir [list verilog check $cell]]
    set tb [file join $dir keeper_tb.v]
    set L [list "`timescale 1ns/1ps" "module impulse_keeper_tb;"]
    foreach p $pins { lappend L "  reg d_$p, e_$p;" "  wire $p;" "  assign $p = e_$p ? d_$p : 1'bz;" }
    lappend L "  $cell dut ([join [lmap p $pins { format ".%s(%s)" $p $p }] {, }]);" "  integer bad = 0;"
    lappend L "  task check_level(input v, input \[8*40:1\] what, input got); if (got !== v) begin bad = bad + 1; \$display(\"KEEPER FAIL %0s: got %b, want %b\", what, got, v); end endtask"
    lappend L "  initial begin"
    foreach p $pins {
        foreach v {0 1 0 1} {
            lappend L "    d_$p = 1'b$v; e_$p = 1'b1; #5 check_level(1'b$v, \"$p driven $v\", $p);" \
                      "    e_$p = 1'b0; #5 check_level(1'b$v, \"$p held $v\", $p);"
        }
    }
    lappend L "    if (bad == 0) \$display(\"KEEPER OK\");" "    \$finish;" "  end" "endmodule"
    ::impulse::util::write_atomic $tb [join $L \n]
    set out [run_icarus $dir [list [file normalize $mod] $tb]]
    if {![regexp {KEEPER OK} $out]} {
        ::impulse::util::fail 1211 "$mod: the bus keeper model does not hold its pin ([lindex [lsearch -all -inline -regexp [split $out \n] {KEEPER FAIL}] 0]; $dir)"
    }
    return [dict create cell $cell kind keeper inputs {} outputs {} inouts $pins depth 0 reference bus_hold dir $dir]
}

# ---------------------------------------------------------------------------------------------
# SDF: written by OpenSTA from our Liberty, read back, and simulated with our models in Icarus.

# run_icarus DIR SOURCES ?TOP? -- compile SOURCES with iverilog (-Tmax: OpenSTA's SDF triples
# carry min::max, the max being what its path reports time) and run vvp in DIR. Returns the
# run's output. Errors: a tool missing or failing, an SDF ERROR line, a run past 300 s.
proc ::impulse::verilog::run_icarus {dir sources} {
    foreach t {iverilog vvp} {
        if {[auto_execok $t] eq ""} { ::impulse::util::fail 0112 "$t (Icarus Verilog) not found on PATH" }
    }
    set vvp [file join $dir sim.vvp]
    set clog [file join $dir iverilog.log]
    if {[catch {exec iverilog -Tmax -gspecify -ginterconnect -o $vvp {*}$sources >& $clog}]} {
        set lines [lsearch -all -inline -not -regexp [split [::impulse::util::read_file $clog] \n] {Timing checks are not supported|^\s*$}]
        ::impulse::util::fail 1212 "iverilog failed ([lindex $lines 0]; $clog)"
    }
    set rlog [file join $dir vvp.log]
    if {[catch {exec timeout 300 vvp -n $vvp >& $rlog}]} {
        ::impulse::util::fail 1212 "vvp $vvp failed or ran past 300 s ($rlog)"
    }
    set out [::impulse::util::read_file $rlog]
    if {[regexp -line {^(SDF ERROR.*|ERROR.*)$} $out line]} { ::impulse::util::fail 1212 "$rlog: $line" }
    return $out
}

# ring_sim ?LIBERTY? -- the ring bench (impulse::bench: Yosys mapping, OpenSTA prediction with its
# SDF written and read back by bench/ring/sta_ring.tcl) simulated in Icarus with our models
# and that SDF (templates/verilog/ring_tb.v). Returns a dict (SI): sta (sta_predict's dict),
# sim (ring_period c2q_div1 c2q_div4 div4_period), sdf, dir, sdf_warnings (SDF WARNING lines
# of vvp: Icarus ignores TIMINGCHECK entries).
proc ::impulse::verilog::ring_sim {{lib {}}} {
    if {$lib eq ""} { set lib [::impulse::bench::our_liberty] }
    set dir [::impulse::util::workdir {verilog ring}]
    set m [::impulse::bench::map_ring $lib 11 4]
    set sdf [file join $dir ring.sdf]
    file delete -force $sdf
    set ::env(IMPULSE_STA_SDF) $sdf
    try {
        set sta [::impulse::bench::sta_predict [dict get $m mapped] $lib]
    } finally { unset ::env(IMPULSE_STA_SDF) }
    if {![file exists $sdf]} { ::impulse::util::fail 1213 "bench/ring/sta_ring.tcl wrote no SDF ($sdf)" }
    # The netlist OpenSTA timed (loops opened at the ports it names) and the wires that close it.
    set cut [file join [dict get $sta dir] ring_cut.v]
    set nl [::impulse::bench::parse_netlist $cut]
    set ports [dict get $nl ports]
    set ndiv [llength [lsearch -all -regexp $ports {^div\d+$}]]
    set close [list "  assign ring_fb = ring_out;"]
    for {set i 1} {$i <= $ndiv} {incr i} {
        lappend close "  assign clk$i = [expr {$i == 1 ? "ring_out" : "div[expr {$i - 1}]"}];"
    }
    set wires [lmap p $ports { expr {$p in {en rst_n} ? [continue] : "  wire $p;"} }]
    set cells [lsort -unique [lmap i [dict get $nl instances] { dict get $i cell }]]
    set models [lmap c $cells { file join [dir] $c.v }]
    set tb [file join $dir ring_tb.v]
    ::impulse::util::write_atomic $tb [::impulse::util::fill_template verilog/ring_tb.v [dict create \
        CUTS "ring_fb [join [lmap i [lseq $ndiv] { format clk%d [expr {$i + 1}] }] { }]" \
        WIRES [join $wires \n] TOP [dict get $nl module] CONNS [join [lmap p $ports { format ".%s(%s)" $p $p }] ", "] \
        CLOSE [join $close \n] SDF $sdf FIRST 20 LAST 84 N $ndiv J 3 \
        TRST 1.0 TEN 0.3 TIMEOUT 1000]]
    set out [run_icarus $dir [concat [list $tb $cut] $models]]
    if {[catch {::impulse::run::parse_results $out} sim]} { ::impulse::util::fail 1214 "[file join $dir vvp.log]: $sim" }
    foreach k [list ring_period c2q_div1 c2q_div$ndiv div${ndiv}_period] {
        if {![dict exists $sim $k]} { ::impulse::util::fail 1214 "[file join $dir vvp.log]: result '$k' missing" }
    }
    return [dict create sta $sta sim $sim sdf $sdf dir $dir \
        sdf_warnings [regexp -all -inline -line {^SDF WARNING.*$} $out]]
}

# sdf_roundtrip DIR LIBERTY NETLIST TOP ?SDC? -- OpenSTA writes DIR/TOP.sdf for the mapped NETLIST
# from LIBERTY and reads it back (templates/verilog/sdf_roundtrip.tcl). Returns a dict: sdf,
# iopaths (IOPATH entries), slack (worst setup slack, s; only with SDC). Errors: sta failing,
# or any Warning or Error line in its log.
proc ::impulse::verilog::sdf_roundtrip {dir lib netlist top {sdc {}}} {
    if {[auto_execok sta] eq ""} { ::impulse::util::fail 0110 "sta (OpenSTA) not found on PATH" }
    set sdf [file join $dir $top.sdf]
    set tcl [file join $dir sdf_roundtrip.tcl]
    ::impulse::util::write_atomic $tcl [::impulse::util::fill_template verilog/sdf_roundtrip.tcl [dict create \
        LIBERTY [file normalize $lib] NETLIST $netlist TOP $top SDF $sdf \
        CONSTRAINTS [expr {$sdc eq "" ? "# (no constraints: delays only)" : "read_sdc $sdc"}]]]
    set slog [file join $dir sta.log]
    file delete -force $sdf
    set rc [catch {exec sta -no_init -no_splash -exit $tcl >& $slog}]
    set out [::impulse::util::read_file $slog]
    if {$rc || [regexp -line {^(ERROR|Error|Warning).*$} $out line]} {
        if {![info exists line]} { set line [lindex [split [string trim $out] \n] end] }
        ::impulse::util::fail 1215 "$tcl: sta failed ($slog): [string trim $line]"
    }
    if {[catch {::impulse::run::parse_results $out} res] || ![dict exists $res iopaths]} {
        ::impulse::util::fail 1215 "$slog: no results"
    }
    if {$sdc ne "" && ![dict exists $res slack]} { ::impulse::util::fail 1215 "$slog: no slack result" }
    return [dict merge $res [dict create sdf $sdf]]
}

# mismatch_lines OUT -- vvp's SDF warnings other than the TIMINGCHECK ones (Icarus ignores timing
# checks): an IOPATH or COND that matched no specify path of our models shows here.
proc ::impulse::verilog::mismatch_lines {out} {
    lsearch -all -inline -not -regexp [regexp -all -inline -line {^SDF WARNING.*$} $out] {TIMINGCHECK not supported}
}

# gcd_sdf ?LIBERTY? -- the OpenROAD flow's gcd ($FLOW_HOME/designs/src/gcd) synthesized by Yosys
# onto LIBERTY (templates/verilog/gcd_map.ys), timed by OpenSTA with the flow's constraints,
# its SDF written and read back (sdf_roundtrip), and the netlist with our models annotated
# and clocked in Icarus. Returns a dict: cells (cell -> count), sdf, sdf_bytes, iopaths,
# slack (s), sdf_warnings (vvp SDF warnings other than TIMINGCHECK), dir.
proc ::impulse::verilog::gcd_sdf {{lib {}}} {
    if {$lib eq ""} { set lib [::impulse::bench::our_liberty] }
    set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    set src [file join $flow designs src gcd gcd.v]
    set sdc [file join $flow designs ihp-sg13g2 gcd constraint.sdc]
    foreach f [list $src $sdc] { if {![file readable $f]} { ::impulse::util::fail 1216 "$f: not found (FLOW_HOME=$flow)" } }
    if {[auto_execok yosys] eq ""} { ::impulse::util::fail 0111 "yosys not found on PATH" }
    set dir [::impulse::util::workdir {verilog gcd}]
    set mapped [file join $dir gcd_mapped.v]
    set ys [file join $dir gcd_map.ys]
    set log [file join $dir yosys.log]
    ::impulse::util::write_atomic $ys [::impulse::util::fill_template verilog/gcd_map.ys [dict create \
        LIBERTY [file normalize $lib] VERILOG $src TOP gcd OUT $mapped]]
    file delete -force $mapped
    if {[catch {exec yosys -q -l $log -s $ys >& /dev/null}]} {
        set first [lsearch -inline -regexp [split [::impulse::util::read_file $log] \n] {ERROR}]
        ::impulse::util::fail 1217 "$ys: yosys failed: [string trim $first]"
    }
    set rt [sdf_roundtrip $dir $lib $mapped gcd $sdc]
    set nl [::impulse::bench::parse_netlist $mapped]
    set cells {}
    foreach i [dict get $nl instances] { dict incr cells [dict get $i cell] }
    set tb [file join $dir gcd_tb.v]
    ::impulse::util::write_atomic $tb [::impulse::util::fill_template verilog/gcd_tb.v [dict create SDF [dict get $rt sdf]]]
    set vout [run_icarus $dir [concat [list $tb $mapped] [lmap c [lsort [dict keys $cells]] { file join [dir] $c.v }]]]
    if {![regexp -line {^RESULT gcd_ran 1} $vout]} { ::impulse::util::fail 1214 "[file join $dir vvp.log]: the gcd run did not finish" }
    return [dict merge $rt [dict create cells $cells sdf_bytes [file size [dict get $rt sdf]] \
        sdf_warnings [mismatch_lines $vout] dir $dir]]
}

# characterised -- the described cells that have a Liberty file (liberty/tt/<cell>.lib).
proc ::impulse::verilog::characterised {} {
    lmap c [::impulse::cell::names] {
        expr {[file exists [file join $::impulse::root liberty tt $c.lib]] ? $c : [continue]}
    }
}

# cells_sdf ?CELLS? ?LIBERTY? ?MODELS? -- one instance of each of CELLS (default: every cell
# with a description and a Liberty file) in one netlist (each pin on a port of its own), its SDF written and
# read back by OpenSTA (sdf_roundtrip), then annotated onto our models (MODELS folder, default
# verilog/) in Icarus: every IOPATH (with its COND and edge) must find its specify path.
# Returns a dict: sdf, iopaths, sdf_warnings, dir. Fails on an unmatched IOPATH.
proc ::impulse::verilog::cells_sdf {{cells {}} {lib {}} {models {}}} {
    if {![llength $cells]} { set cells [characterised] }
    if {$lib eq ""} { set lib [::impulse::bench::our_liberty] }
    if {$models eq ""} { set models [dir] }
    set dir [::impulse::util::workdir {verilog cells}]
    set ports {}; set decls {}; set body {}
    foreach c $cells {
        set d [::impulse::cell::get $c]
        set conns {}
        foreach p [dict get $d ports] {
            if {$p in {VDD VSS}} continue
            set n ${c}_$p
            lappend conns ".$p\($n\)"
            # A keeper's inout pin on a net of its own: no timing to annotate, and Icarus
            # cannot annotate an INTERCONNECT into an inout port.
            if {[dict exists $d inouts $p]} { lappend decls "  wire $n;"; continue }
            lappend ports $n
            lappend decls "  [expr {[dict exists $d outputs $p] ? "output" : "input"}] $n;"
        }
        lappend body "  $c u_$c ([join $conns {, }]);"
    }
    set net [file join $dir impulse_cells.v]
    ::impulse::util::write_atomic $net [::impulse::util::fill_template verilog/cells_top.v [dict create \
        PORTS [join $ports {, }] DECLS [join $decls \n] BODY [join $body \n]]]
    set rt [sdf_roundtrip $dir $lib $net impulse_cells]
    set tb [file join $dir cells_tb.v]
    ::impulse::util::write_atomic $tb [::impulse::util::fill_template verilog/annotate_tb.v [dict create \
        TOP impulse_cells SDF [dict get $rt sdf] WIRES [join [lmap p $ports { format "  wire %s;" $p }] \n] \
        CONNS [join [lmap p $ports { format ".%s(%s)" $p $p }] {, }]]]
    set vout [run_icarus $dir [concat [list $tb $net] [lmap c $cells { file join $models $c.v }]]]
    set bad [mismatch_lines $vout]
    if {[llength $bad]} { ::impulse::util::fail 1218 "[file join $dir vvp.log]: [llength $bad] SDF entries matched no model path: [lindex $bad 0]" }
    # Icarus does not compare COND text, so the conditional paths are matched here.
    set conds [cond_mismatches [::impulse::util::read_file [dict get $rt sdf]] $models]
    if {[llength $conds]} { ::impulse::util::fail 1218 "[dict get $rt sdf]: [lindex $conds 0]" }
    return [dict merge $rt [dict create sdf_warnings $bad conds [regexp -all {\(COND } [::impulse::util::read_file [dict get $rt sdf]]] dir $dir]]
}

# cond_paths TEXT -- the conditional specify paths of a model: {COND FROM TO} each, the
# condition without spaces (balanced parentheses read as part of it).
proc ::impulse::verilog::cond_paths {text} {
    set out {}
    set i 0
    while {[regexp -start $i -indices {\mif\s*\(} $text m]} {
        set k [lindex $m 1]
        set depth 1
        for {set e [expr {$k + 1}]} {$e < [string length $text] && $depth > 0} {incr e} {
            switch -- [string index $text $e] { ( { incr depth } ) { incr depth -1 } }
        }
        set cond [string range $text $k+1 $e-2]
        if {[regexp {^\s*\((?:posedge\s+|negedge\s+)?(\w+)\s*=>\s*\(?\s*(\w+)} [string range $text $e end] -> f t]} {
            lappend out [list [string map {" " ""} [unwrap $cond]] $f $t]
        }
        set i $e
    }
    return $out
}

# cond_mismatches SDF MODELS -- for each conditional IOPATH of the SDF text, a message unless the
# model MODELS/<celltype>.v has a specify path from the same pin to the same pin under
# `if (COND)` with the same condition text (spaces ignored). Returns the messages.
proc ::impulse::verilog::cond_mismatches {text models} {
    set out {}
    foreach cell [lrange [split [regsub -all {\(CELL\s*\(CELLTYPE} $text \x01] \x01] 1 end] {
        if {![regexp {^\s*"([^"]+)"} $cell -> type] || ![string match *(COND* $cell]} continue
        set i 0
        while {[set i [string first "(COND " $cell $i]] >= 0} {
            set j [string first "(IOPATH " $cell $i]
            if {$j < 0} break
            set cond [string trim [string range $cell $i+6 $j-1]]
            regexp -start $j {\(IOPATH\s+(\S+)\s+(\S+)} $cell -> from to
            set i $j
            set m [file join $models $type.v]
            if {[list [string map {" " ""} [unwrap $cond]] $from $to] ni [cond_paths [::impulse::util::read_file $m]]} {
                lappend out "COND $cond IOPATH $from $to of $type has no `if ($cond)` path $from -> $to in $m"
            }
        }
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# Report helpers.

# stale CELLS ?DIR? -- the cells whose committed model (DIR/<cell>.v, default verilog/) differs
# from what the generator writes now (or is missing).
proc ::impulse::verilog::stale {cells {out {}}} {
    if {$out eq ""} { set out [dir] }
    set bad {}
    foreach c $cells {
        set p [file join $out $c.v]
        if {![file exists $p] || [::impulse::util::read_file $p] ne [model $c]} { lappend bad $c }
    }
    return $bad
}

# spice_ring REPORT -- the transistor-level figures of the ring bench report (reports/ring-bench.md,
# written by `make bench`): the ngspice table's finer time step column, in seconds: dict
# ring_period c2q_div1 c2q_div4. Fails naming the file when a row is missing.
proc ::impulse::verilog::spice_ring {path} {
    set text [::impulse::util::read_file $path]
    set out {}
    foreach {key label} {ring_period {ring period} c2q_div1 {tap -> div1} c2q_div4 {tap -> div4}} {
        if {![regexp -line "^\\| [string map {> \\>} $label] \\(ps\\) \\| (\[0-9.\]+) \\| (\[0-9.\]+) \\| \[-+0-9.\]+% \\|\$" $text -> coarse fine]} {
            ::impulse::util::fail 1219 "$path: no ngspice row '$label (ps)' (two time steps) in the report"
        }
        dict set out $key [expr {$fine * 1e-12}]
    }
    return $out
}

# kit_module CELL -- the text of module CELL in the kit's Verilog (read at run time).
proc ::impulse::verilog::kit_module {cell} {
    set path [file join [::impulse::kit::root] libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v]
    set lib [::impulse::util::read_file $path]
    set a [string first "module $cell (" $lib]
    if {$a < 0} { ::impulse::util::fail 1208 "$path: no module $cell" }
    set b [string first endmodule $lib $a]
    return [string range $lib $a [expr {$b + [string length endmodule] - 1}]]
}

# kit_model CELL PATH -- write to PATH the kit's Verilog model of CELL ($PDK_ROOT/ihp-sg13g2
# libs.ref/sg13g2_stdcell/verilog, read at run time, for comparison only) in a form Yosys reads
# through formal_model: the module with the UDPs it uses, its delayed_X nets (driven only by
# its timing checks) replaced by X, its unnamed UDP instances named. Returns PATH.
proc ::impulse::verilog::kit_model {cell path} {
    set vdir [file join [::impulse::kit::root] libs.ref sg13g2_stdcell verilog]
    set udp [::impulse::util::read_file [file join $vdir sg13g2_udp.v]]
    set mod [kit_module $cell]
    set mod [regsub -all {\mdelayed_(\w+)} $mod {\1}]
    # Its timing (empty timing-check arguments Yosys cannot parse) is not compared.
    set mod [regsub {\mspecify\M.*\mendspecify\M} $mod {}]
    # Yosys 0.69 reads notif0 with notif1's enable (Icarus does not): the kit's inverting
    # tristates are rewritten as bufif of the inverted input, which Yosys reads right.
    set mod [regsub -all {\mnotif([01])\s*\(\s*(\w+)\s*,\s*(\w+)\s*,} $mod {bufif\1 (\2, ~\3,}]
    set k 0
    set lines {}
    foreach line [split $mod \n] {
        if {[regexp {^(\s*)(ihp_\w+)\s*\((.*)$} $line -> ind name rest]} { set line "$ind$name u_kit[incr k] ($rest" }
        lappend lines $line
    }
    set used [lsort -unique [regexp -all -inline {\mihp_\w+} $mod]]
    set prims [lsearch -all -inline -regexp [udp_blocks $udp] "^primitive\\s+([join $used |])\\s*\\("]
    return [::impulse::util::write_atomic $path "[join $prims \n\n]\n[join $lines \n]\n"]
}

# timing_counts TEXT -- {paths checks} of a model's specify block: module paths (`=>` or `*>`)
# and timing checks ($setuphold $setup $hold $recrem $recovery $removal $width ...).
proc ::impulse::verilog::timing_counts {text} {
    if {![regexp {\mspecify\M(.*)\mendspecify\M} $text -> spec]} { return {0 0} }
    list [regexp -all {[=*]>} $spec] [regexp -all {\$(setuphold|setup|hold|recrem|recovery|removal|width|period|skew|nochange)\s*\(} $spec]
}
