# impulse::liberty -- Liberty out of our own measurements.
#
# The library header (units, thresholds, templates, operating conditions, the "Zero" wire
# load) is parsed at run time from the kit's shipped Liberty, up to its first `cell (`; none
# of the kit's tables is read here. Everything else is written from the cell descriptions
# (cells/*.tcl), the LEF areas and a RESULTS dict in SI units; units are converted to the
# header's only in this file.
#
# A Liberty file is held as a tree of nodes, so every file comes out well formed:
#   {a NAME RAW}            simple attribute   NAME : RAW ;
#   {c NAME RAWARGS}        complex attribute  NAME (ARG, ...) ;
#   {g NAME RAWARGS NODES}  group              NAME (ARG, ...) { NODES }
# RAW and RAWARGS are kept exactly as written, quotes included.
namespace eval ::impulse::liberty {
    namespace export header grid write_cell merge sta_check yosys_map parse render
    variable headers [dict create]
    # Attributes whose values are Liberty strings (always quoted) rather than names or numbers.
    variable quoted {function next_state clocked_on clear preset enable data_in when sdf_cond
        related_pin related_power_pin related_ground_pin voltage_name state_function
        internal_node clock_gating_integrated_cell table antenna_diode_related_power_pins
        antenna_diode_related_ground_pins}
    # Header simple attributes we take from the kit, by name.
    variable header_attrs {delay_model time_unit voltage_unit current_unit leakage_power_unit
        pulling_resistance_unit input_threshold_pct_fall input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
        slew_derate_from_library nom_process nom_temperature nom_voltage
        default_operating_conditions}
}

# ---------------------------------------------------------------- tree of groups

# q S -- S as a Liberty string.
proc ::impulse::liberty::q {s} { return "\"$s\"" }

# unq RAW -- RAW without its surrounding quotes, if any.
proc ::impulse::liberty::unq {raw} {
    if {[regexp {^"(.*)"$} $raw -> s]} { return $s }
    return $raw
}

# attr NAME VALUE -- a simple attribute node; VALUE is quoted when NAME takes a string or
# VALUE is not a plain name or number.
proc ::impulse::liberty::attr {name value} {
    variable quoted
    if {$name in $quoted || ![regexp {^[A-Za-z0-9_.+-]+$} $value]} { set value [q $value] }
    return [list a $name $value]
}

# cattr NAME RAWARGS -- a complex attribute node.
proc ::impulse::liberty::cattr {name rawargs} { return [list c $name $rawargs] }

# group NAME RAWARGS NODES -- a group node.
proc ::impulse::liberty::group {name rawargs nodes} { return [list g $name $rawargs $nodes] }

# render NODE ?INDENT? -- the Liberty text of NODE (and its children), one statement a line.
proc ::impulse::liberty::render {node {indent 0}} {
    set pad [string repeat "  " $indent]
    switch -- [lindex $node 0] {
        a { return "$pad[lindex $node 1] : [lindex $node 2];\n" }
        c {
            set sep ", "
            if {[llength [lindex $node 2]] > 1 && [lindex $node 1] eq "values"} { set sep ", \\\n$pad  " }
            return "$pad[lindex $node 1] ([join [lindex $node 2] $sep]);\n"
        }
        g {
            set out "$pad[lindex $node 1] ([join [lindex $node 2] {, }]) {\n"
            foreach n [lindex $node 3] { append out [render $n [expr {$indent + 1}]] }
            return "$out$pad}\n"
        }
        default { ::impulse::util::fail 0801 "liberty: bad node '[lindex $node 0]' in the writer's tree" }
    }
}

# parse TEXT ?WHERE? -- the list of top-level nodes in Liberty TEXT. Comments and
# line continuations are dropped. Errors name WHERE and the line.
proc ::impulse::liberty::parse {text {where liberty}} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\r?\n} $text { } text
    set spans [regexp -all -inline -indices {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
    set toks [lmap s $spans { string range $text {*}$s }]
    set i 0
    set nodes {}
    while {$i < [llength $toks]} {
        lappend nodes [parse_stmt $toks $spans $text $where i]
    }
    return $nodes
}

# parse_stmt TOKS SPANS TEXT WHERE IVAR -- one statement starting at token $IVAR; advances it.
proc ::impulse::liberty::parse_stmt {toks spans text where ivar} {
    upvar 1 $ivar i
    set err {apply {{spans text where i msg} {
        set at [lindex $spans [expr {min($i, [llength $spans] - 1)} ] 0]
        set line [expr {[regexp -all \n [string range $text 0 $at]] + 1}]
        ::impulse::util::fail 0802 "$where:$line: $msg"
    }}}
    set name [lindex $toks $i]
    if {[string match {[(){}:;,]} $name]} { {*}$err $spans $text $where $i "unexpected '$name'" }
    incr i
    set t [lindex $toks $i]
    if {$t eq ":"} {
        incr i
        set vals {}
        while {$i < [llength $toks] && [lindex $toks $i] ni {; \}}} {
            lappend vals [lindex $toks $i]; incr i
        }
        if {![llength $vals]} { {*}$err $spans $text $where $i "attribute $name has no value" }
        if {[lindex $toks $i] eq ";"} { incr i }
        return [list a $name [join $vals " "]]
    }
    if {$t ne "("} { {*}$err $spans $text $where $i "expected ':' or '(' after '$name'" }
    incr i
    set args {}
    set cur {}
    while {1} {
        if {$i >= [llength $toks]} { {*}$err $spans $text $where $i "unclosed '(' after '$name'" }
        set t [lindex $toks $i]; incr i
        if {$t eq ")"} break
        if {$t eq ","} { lappend args [join $cur " "]; set cur {}; continue }
        if {$t in {( \{ \} ;}} { {*}$err $spans $text $where [expr {$i - 1}] "unexpected '$t' in the arguments of '$name'" }
        lappend cur $t
    }
    if {[llength $cur] || [llength $args]} { lappend args [join $cur " "] }
    if {[lindex $toks $i] eq "\{"} {
        incr i
        set kids {}
        while {1} {
            if {$i >= [llength $toks]} { {*}$err $spans $text $where $i "group '$name' is not closed" }
            if {[lindex $toks $i] eq "\}"} { incr i; break }
            lappend kids [parse_stmt $toks $spans $text $where i]
        }
        return [list g $name $args $kids]
    }
    if {[lindex $toks $i] eq ";"} { incr i }
    return [list c $name $args]
}

# find NODES TYPE NAME ?ARG? -- the nodes of TYPE (a, c, g) and NAME among NODES
# (and with first unquoted argument ARG, if given).
proc ::impulse::liberty::find {nodes type name {arg *}} {
    set out {}
    foreach n $nodes {
        if {[lindex $n 0] eq $type && [lindex $n 1] eq $name} {
            if {$arg ne "*" && [unq [lindex $n 2 0]] ne $arg} continue
            lappend out $n
        }
    }
    return $out
}

# value NODES NAME -- the unquoted value of simple attribute NAME among NODES, or "".
proc ::impulse::liberty::value {nodes name} {
    set n [lindex [find $nodes a $name] 0]
    return [expr {$n eq "" ? "" : [unq [lindex $n 2]]}]
}

# numbers RAW -- the numbers in a quoted, comma-separated Liberty list such as index_1's.
proc ::impulse::liberty::numbers {raw} {
    return [lmap x [split [unq $raw] ,] { string trim $x }]
}

# ---------------------------------------------------------------- the kit header

# unit_scale TEXT -- SI value of a Liberty unit such as "1ns", "1pW", "1kohm" or {1 pf}
# (capacitive_load_unit's "pf" reads as prefix p on base f, farad).
proc ::impulse::liberty::unit_scale {text} {
    set text [string map {, " "} [unq $text]]
    if {![regexp {^\s*([0-9.eE+-]+)\s*([fpnumkM]?)(s|V|A|W|ohm|f)\s*$} $text -> n pre base]} {
        ::impulse::util::fail 0803 "liberty: unit '$text' not understood"
    }
    set mult [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 M 1e6 {} 1} $pre]
    return [expr {$n * $mult}]
}

# header ?CORNER? -- the kit header for CORNER (default typ_1p20V_25C), parsed once:
# dict with kit_name, path, nodes (the kept header statements, in the kit's order),
# templates (NAME -> {type variables index_1 index_2} in library units), kinds
# (delay constraint mpw power passive -> template name), scale (time cap voltage current
# leakage energy: SI value of one library unit) and nom_voltage.
proc ::impulse::liberty::header {{corner typ_1p20V_25C}} {
    variable headers
    variable header_attrs
    # The kit's library name (sg13g2_stdcell_typ_1p20V_25C) names the same corner.
    regsub {^sg13g2_stdcell_} $corner {} corner
    if {[dict exists $headers $corner]} { return [dict get $headers $corner] }
    set path [::impulse::kit::liberty $corner]
    set text [::impulse::util::read_file $path]
    if {![regexp -indices {\n\s*cell\s*\(} $text at]} { ::impulse::util::fail 0804 "$path: no cell group after the header" }
    set lib [lindex [parse "[string range $text 0 [lindex $at 0]]\}" $path] 0]
    if {[lindex $lib 0] ne "g" || [lindex $lib 1] ne "library"} { ::impulse::util::fail 0804 "$path: does not start with a library group" }
    set kids [lindex $lib 3]
    set keep {}
    set templates {}
    set kinds {}
    foreach n $kids {
        lassign $n type name args
        if {($type eq "a" && $name in $header_attrs)
            || ($type eq "c" && $name eq "capacitive_load_unit")
            || ($type eq "g" && $name eq "operating_conditions")
            || ($type eq "g" && $name eq "wire_load" && [unq [lindex $args 0]] eq "Zero")} {
            lappend keep $n
        } elseif {$type eq "g" && $name in {lu_table_template power_lut_template}} {
            lappend keep $n
            set t [template_info $path $n]
            set tname [unq [lindex $args 0]]
            dict set templates $tname $t
            set kind [dict get $t kind]
            if {[dict exists $kinds $kind]} { ::impulse::util::fail 0805 "$path: two $kind templates ([dict get $kinds $kind], $tname)" }
            dict set kinds $kind $tname
        }
    }
    foreach a $header_attrs {
        if {![llength [find $keep a $a]]} { ::impulse::util::fail 0805 "$path: header has no $a" }
    }
    foreach {what node} {capacitive_load_unit {c capacitive_load_unit} operating_conditions {g operating_conditions}
                         {wire_load "Zero"} {g wire_load Zero}} {
        if {![llength [find $keep {*}$node]]} { ::impulse::util::fail 0805 "$path: header has no $what" }
    }
    set time [unit_scale [value $keep time_unit]]
    set cap [unit_scale [lindex [find $keep c capacitive_load_unit] 0 2]]
    set volt [unit_scale [value $keep voltage_unit]]
    set h [dict create kit_name [unq [lindex $lib 2 0]] path $path nodes $keep templates $templates kinds $kinds \
        scale [dict create time $time cap $cap voltage $volt current [unit_scale [value $keep current_unit]] \
                   leakage [unit_scale [value $keep leakage_power_unit]] energy [expr {$cap * $volt * $volt}]] \
        nom_voltage [value $keep nom_voltage]]
    dict set headers $corner $h
    return $h
}

# template_info PATH NODE -- {kind variables index_1 index_2} of a lu_table_template or
# power_lut_template group; kind is told by its variables, not by its name.
proc ::impulse::liberty::template_info {path node} {
    lassign $node - type args kids
    set vars {}
    foreach v {variable_1 variable_2 variable_3} {
        if {[set x [value $kids $v]] ne ""} { lappend vars $x }
    }
    set idx {}
    foreach k {index_1 index_2} {
        set n [lindex [find $kids c $k] 0]
        dict set idx $k [expr {$n eq "" ? {} : [numbers [lindex $n 2 0]]}]
    }
    set kind {}
    if {$type eq "lu_table_template"} {
        switch -- $vars {
            {input_net_transition total_output_net_capacitance} { set kind delay }
            {constrained_pin_transition related_pin_transition} { set kind constraint }
            {constrained_pin_transition} { set kind mpw }
        }
    } else {
        switch -- $vars {
            {input_transition_time total_output_net_capacitance} { set kind power }
            {input_transition_time} { set kind passive }
        }
    }
    if {$kind eq ""} { ::impulse::util::fail 0805 "$path: template [unq [lindex $args 0]] has variables {$vars} we do not know" }
    return [dict create kind $kind variables $vars index_1 [dict get $idx index_1] index_2 [dict get $idx index_2]]
}

# grid KIND ?CORNER? -- the index grid of the KIND template (delay, constraint, mpw, power,
# passive) in SI units: dict index_1 {...} and, for 2-D templates, index_2 {...}.
# Transitions are in s, loads in F.
proc ::impulse::liberty::grid {kind {corner typ_1p20V_25C}} {
    set h [header $corner]
    if {![dict exists $h kinds $kind]} { ::impulse::util::fail 0805 "[dict get $h path]: no $kind template in the header" }
    set t [dict get $h templates [dict get $h kinds $kind]]
    set out {}
    foreach k {index_1 index_2} v [dict get $t variables] {
        if {$v eq ""} break
        set s [expr {[string match *capacitance $v] ? [dict get $h scale cap] : [dict get $h scale time]}]
        dict set out $k [lmap x [dict get $t $k] { expr {$x * $s} }]
    }
    return $out
}

# ---------------------------------------------------------------- writer

# fmt X ?DIGITS? -- a number as written into attributes and indices (6 significant digits,
# as the kit writes) or table values (TABLE_DIGITS).
proc ::impulse::liberty::fmt {x {digits 6}} {
    if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {
        ::impulse::util::fail 0806 "liberty: '$x' is not a finite number"
    }
    set s [format %.${digits}g $x]
    return [expr {$s eq "-0" ? 0 : $s}]
}

# library_nodes CORNER -- the header statements of our library for CORNER: the kit's kept
# attributes, then voltage_map (VDD at nom_voltage, VSS at 0), then the kept groups.
proc ::impulse::liberty::library_nodes {corner} {
    set h [header $corner]
    set attrs {}
    set groups {}
    foreach n [dict get $h nodes] {
        if {[lindex $n 0] eq "g"} { lappend groups $n } else { lappend attrs $n }
    }
    lappend attrs [cattr voltage_map [list VDD [dict get $h nom_voltage]]] [cattr voltage_map {VSS 0}]
    # The charge capacitance of an input pin (impulse::captime), a user attribute.
    lappend attrs [cattr define [list $::impulse::captime::ATTR pin float]]
    # Our delay and power tables carry more slews and loads than the kit's grid (impulse::char::
    # delay_grid): they get templates of their own size, copies of the kit's with the longer
    # indices, since ABC (Yosys) rejects a table whose index differs in length from its template.
    foreach kind {delay power constraint mpw} {
        set d [derived $kind $corner]
        if {$d eq ""} continue
        lassign $d name idx
        set kit [dict get $h kinds $kind]
        foreach n $groups {
            if {[lindex $n 0] eq "g" && [unq [lindex $n 2 0]] eq $kit} {
                set kids [lmap k [lindex $n 3] {
                    if {[lindex $k 0] eq "c" && [lindex $k 1] in {index_1 index_2} && [dict exists $idx [lindex $k 1]]} {
                        cattr [lindex $k 1] [list [q [join [lmap x [dict get $idx [lindex $k 1]] {fmt $x}] {, }]]]
                    } else { set k }
                }]
                lappend groups [group [lindex $n 1] [list $name] $kids]
            }
        }
    }
    return [concat $attrs $groups]
}

# template_for KIND CORNER KITNAME IDX -- {template idx} for a table: the kit's template when
# IDX is empty, our derived template (and no inline index) when IDX is its grid, our derived
# template with IDX inside the table when IDX has its size, else the kit's template with IDX.
proc ::impulse::liberty::template_for {kind corner kitname idx} {
    if {![llength $idx]} { return [list $kitname {}] }
    set d [derived $kind $corner]
    if {$d ne ""} {
        if {[lindex $d 1] eq $idx} { return [list [lindex $d 0] {}] }
        # A cell's own load axis (impulse::kit::cell_loads) of our template's size: our template
        # with the index inside the table (ABC wants the sizes to agree); only the axes that
        # differ from the template's (the slews are the template's: an index_1 in each table
        # repeated it, 2.1 KB of sg13g2_sdfrbp_2, which took the file over 50 KB).
        set same 1
        dict for {k l} [lindex $d 1] { if {![dict exists $idx $k] || [llength [dict get $idx $k]] != [llength $l]} { set same 0 } }
        if {$same} {
            set own [dict filter $idx script {k l} {
                set tl [dict get [lindex $d 1] $k]
                set eq 1
                foreach a $l b $tl { if {abs($a - $b) > 1e-6 * abs($b)} { set eq 0 } }
                expr {!$eq}
            }]
            return [list [lindex $d 0] $own]
        }
    }
    return [list $kitname $idx]
}

# derived KIND CORNER -- {name idx} of our own template for KIND (delay or power: the grid of
# impulse::char::delay_grid; constraint or mpw: impulse::constraint::grid) when it differs
# from the kit's; {} otherwise.
proc ::impulse::liberty::derived {kind corner} {
    if {[info commands ::impulse::char::delay_grid] eq ""} { return {} }
    set h [header $corner]
    if {![dict exists $h kinds $kind]} { return {} }
    if {$kind in {constraint mpw}} {
        set g [::impulse::constraint::grid $kind $corner]
        set i1 [dict get $g index_1]
        set i2 [expr {[dict exists $g index_2] ? [dict get $g index_2] : {}}]
    } else {
        set short [expr {[string match *_* $corner] ? [dict get {typ_1p20V_25C tt slow_1p08V_125C ss fast_1p32V_m40C ff} [regsub {^sg13g2_stdcell_} $corner {}]] : $corner}]
        lassign [::impulse::char::delay_grid $short] i1 i2
    }
    set idx [grid_index $kind $corner $i1 $i2]
    if {![llength $idx]} { return {} }
    set size [expr {[llength $i2] ? "[llength $i1]x[llength $i2]" : [llength $i1]}]
    return [list "[dict get $h kinds $kind]_impulse_$size" $idx]
}

# library_name CORNER -- the name of our library for CORNER.
proc ::impulse::liberty::library_name {corner} { return impulse_$corner }

# used_nodes HEADERNODES CELLNODES -- HEADERNODES without the table templates that no table
# of CELLNODES names (a per-cell file carries the templates it uses; merge puts them all back).
proc ::impulse::liberty::used_nodes {nodes cellnodes} {
    set text [join [lmap c $cellnodes { render $c }] \n]
    return [lmap n $nodes {
        if {[lindex $n 0] eq "g" && [lindex $n 1] in {lu_table_template power_lut_template}
            && [string first "([unq [lindex $n 2 0]])" $text] < 0} continue
        if {[lindex $n 0] eq "c" && [lindex $n 1] eq "define" && ![regexp "\\m[lindex $n 2 0] :" $text]} continue
        set n
    }]
}

# render_library CORNER CELLNODES ?PRUNE? -- the text of a whole library holding CELLNODES
# (PRUNE 1: only the templates they use, as in the per-cell files).
proc ::impulse::liberty::render_library {corner cellnodes {prune 0}} {
    set nodes [library_nodes $corner]
    if {$prune} { set nodes [used_nodes $nodes $cellnodes] }
    set lib [group library [list [library_name $corner]] [concat $nodes $cellnodes]]
    return "/* impulse-ledger: written from our own measurements; header from [file tail [dict get [header $corner] path]] */\n[render $lib]"
}

# Significant digits of table values: 5 (10 fs on a 1 ns delay, 0.001% of a value, against a
# measured time-step spread of 0.3%) keeps sg13g2_sdfbbp_1, the largest cell (8x9 delay and
# power tables, 6x6 constraints, 81 leakage states), under 50 KB in one file; at 6 digits it
# was 51,177 bytes. Refined constraint tables (impulse::constraint::fit) fill what is left.
# Power tables (rise_power/fall_power) at 4: 0.05% of an entry at most, against the 1% bound
# of reports/power.md and its measured 0.77% time-step spread; the 660 bytes go to refined
# constraint tables of sg13g2_sdfbbp_1 (impulse::constraint::fit).
namespace eval ::impulse::liberty { variable TABLE_DIGITS 5; variable POWER_DIGITS 4 }

# table NAME TEMPLATE ROWS SCALE ?IDX? -- a NAME (TEMPLATE) group with values ROWS/SCALE.
# ROWS is a list of rows (2-D) or a flat list when the template is 1-D. IDX, when not empty,
# is an {index_1 L index_2 L} dict in library units written inside the table.
proc ::impulse::liberty::table {name template rows scale {idx {}}} {
    set kids {}
    dict for {k l} $idx { lappend kids [cattr $k [list [q [join [lmap x $l {fmt $x}] {, }]]]] }
    set dg [expr {$name in {rise_power fall_power} ? $::impulse::liberty::POWER_DIGITS : $::impulse::liberty::TABLE_DIGITS}]
    lappend kids [cattr values [lmap r $rows { q [join [lmap x $r { fmt [expr {$x / $scale}] $dg }] {, }] }]]
    return [group $name [list $template] $kids]
}

# check_table WHAT M NROWS NCOLS -- fail unless M has NROWS rows of NCOLS numbers
# (NCOLS 0: M is a flat list of NROWS numbers).
proc ::impulse::liberty::check_table {what m nrows ncols} {
    if {$ncols == 0} {
        if {[llength $m] != $nrows} { ::impulse::util::fail 0807 "$what: [llength $m] values, expected $nrows" }
        foreach x $m { fmt $x }
        return
    }
    if {[llength $m] != $nrows} { ::impulse::util::fail 0807 "$what: [llength $m] rows, expected $nrows" }
    foreach r $m {
        if {[llength $r] != $ncols} { ::impulse::util::fail 0807 "$what: a row of [llength $r] values, expected $ncols" }
        foreach x $r { fmt $x }
    }
}

# grid_index KIND CORNER I1 I2 -- {} when the SI indices I1/I2 equal the KIND template's,
# else an {index_1 .. index_2 ..} dict in library units to write inside each table.
proc ::impulse::liberty::grid_index {kind corner i1 i2} {
    set g [grid $kind $corner]
    set same [expr {[llength $i1] == [llength [dict get $g index_1]]}]
    if {$same} {
        foreach a $i1 b [dict get $g index_1] { if {abs($a - $b) > 1e-6 * abs($b)} { set same 0 } }
    }
    if {[dict exists $g index_2]} {
        if {[llength $i2] != [llength [dict get $g index_2]]} { set same 0 } else {
            foreach a $i2 b [dict get $g index_2] { if {abs($a - $b) > 1e-6 * abs($b)} { set same 0 } }
        }
    }
    if {$same} { return {} }
    set h [header $corner]
    set t [dict get $h templates [dict get $h kinds $kind]]
    set out [dict create index_1 [lmap x $i1 { expr {$x / [dict get $h scale time]} }]]
    if {[dict exists $g index_2]} {
        set s [expr {[string match *capacitance [lindex [dict get $t variables] 1]] ? [dict get $h scale cap] : [dict get $h scale time]}]
        dict set out index_2 [lmap x $i2 { expr {$x / $s} }]
    }
    return $out
}

# state_nodes STATE -- Liberty nodes for a cell description's `state` list.
proc ::impulse::liberty::state_nodes {state} {
    set out {}
    foreach s $state {
        lassign $s kind args attrs
        set kids {}
        if {$kind eq "statetable"} {
            set args [lmap a $args { q [join $a " "] }]
            lappend kids [attr table [join [lmap r [dict get $attrs table] { join $r " " }] ", "]]
        } else {
            dict for {k v} $attrs {
                lappend kids [expr {$k in {clear_preset_var1 clear_preset_var2} ? [list a $k $v] : [attr $k $v]}]
            }
        }
        lappend out [group $kind $args $kids]
    }
    return $out
}

# pin_attr_nodes ATTRS -- Liberty nodes for a description's pin attribute dict
# (`clock 1` becomes `clock : true`).
proc ::impulse::liberty::pin_attr_nodes {attrs} {
    set out {}
    if {[dict exists $attrs function]} { lappend out [attr function [dict get $attrs function]] }
    dict for {k v} $attrs {
        if {$k eq "function"} continue
        if {$k eq "clock"} { if {$v} { lappend out [attr clock true] }; continue }
        lappend out [attr $k $v]
    }
    return $out
}

# cell_node CELL CORNER RESULTS -- the `cell (CELL)` group from its description, its LEF
# area and RESULTS (SI units; see write_cell).
proc ::impulse::liberty::cell_node {cell corner results} {
    set d [::impulse::cell::get $cell]
    set h [header $corner]
    set sc [dict get $h scale]
    set tk [dict get $h kinds]
    set what "liberty: $cell"
    foreach k {index_1 index_2 pins arcs} {
        if {![dict exists $results $k]} { ::impulse::util::fail 0808 "$what: results have no '$k'" }
    }
    set i1 [dict get $results index_1]
    set i2 [dict get $results index_2]
    set didx [grid_index delay $corner $i1 $i2]
    set pidx [expr {[dict exists $tk power] ? [grid_index power $corner $i1 $i2] : {}}]
    set ins [dict get $d inputs]
    set outs [dict get $d outputs]
    set ios [expr {[dict exists $d inouts] ? [dict get $d inouts] : {}}]

    set kids [list [attr area [fmt [::impulse::lef::area $cell]]]]
    if {[dict exists $d cell_attrs]} {
        dict for {k v} [dict get $d cell_attrs] { lappend kids [attr $k $v] }
    }
    if {[dict exists $results cell_leakage_power]} {
        lappend kids [attr cell_leakage_power [fmt [expr {[dict get $results cell_leakage_power] / [dict get $sc leakage]}]]]
    }
    if {[dict exists $results leakage]} {
        foreach l [dict get $results leakage] {
            set lk [list [attr value [fmt [expr {[dict get $l value] / [dict get $sc leakage]}]]]]
            if {[dict exists $l when] && [dict get $l when] ne ""} { set lk [linsert $lk 0 [attr when [dict get $l when]]] }
            lappend kids [group leakage_power {} $lk]
        }
    }
    lappend kids [group pg_pin VDD [list [attr voltage_name VDD] [attr pg_type primary_power]]] \
                 [group pg_pin VSS [list [attr voltage_name VSS] [attr pg_type primary_ground]]]
    if {[dict exists $d state]} { lappend kids {*}[state_nodes [dict get $d state]] }
    if {[dict exists $d test_cell]} {
        set tc {}
        dict for {p a} [dict get $d test_cell pins] {
            set dir [expr {[dict exists $outs $p] ? "output" : "input"}]
            lappend tc [group pin [list $p] [concat [list [attr direction $dir]] [pin_attr_nodes $a]]]
        }
        lappend tc {*}[state_nodes [dict get $d test_cell state]]
        lappend kids [group test_cell {} $tc]
    }

    # Result arcs must be arcs the cell can have.
    foreach arc [dict get $results arcs] {
        if {![dict exists $outs [dict get $arc pin]] || ![dict exists $ins [dict get $arc related]]} {
            ::impulse::util::fail 0808 "$what: result arc [dict get $arc related]->[dict get $arc pin] is not input->output"
        }
    }
    set constraints [expr {[dict exists $results constraints] ? [dict get $results constraints] : {}}]
    foreach p [dict get $d ports] {
        if {$p in {VDD VSS}} continue
        set pk {}
        if {[dict exists $ins $p] || [dict exists $ios $p]} {
            # An input, or an inout pin (a bus keeper's: driver_type ... among its attributes).
            set kind [expr {[dict exists $ios $p] ? "inout" : "input"}]
            if {![dict exists $results pins $p rise_capacitance] || ![dict exists $results pins $p fall_capacitance]} {
                ::impulse::util::fail 0808 "$what: results have no rise/fall capacitance for $kind $p"
            }
            set rc [expr {[dict get $results pins $p rise_capacitance] / [dict get $sc cap]}]
            set fc [expr {[dict get $results pins $p fall_capacitance] / [dict get $sc cap]}]
            lappend pk [attr direction $kind] [attr related_power_pin VDD] [attr related_ground_pin VSS] \
                {*}[pin_attr_nodes [dict get [expr {$kind eq "inout" ? $ios : $ins}] $p]] \
                [attr capacitance [fmt [expr {max($rc, $fc)}]]]
            # Timing capacitance (impulse::captime): its spread over the pin's states as ranges,
            # and the charge capacitance that power books beside it.
            foreach d {rise fall} v [list $rc $fc] {
                lappend pk [attr ${d}_capacitance [fmt $v]]
                if {[dict exists $results pins $p ${d}_capacitance_range]} {
                    lappend pk [cattr ${d}_capacitance_range [lmap x [dict get $results pins $p ${d}_capacitance_range] { fmt [expr {$x / [dict get $sc cap]}] }]]
                }
            }
            if {[dict exists $results pins $p charge_capacitance]} {
                lappend pk [attr $::impulse::captime::ATTR [fmt [expr {[dict get $results pins $p charge_capacitance] / [dict get $sc cap]}]]]
            }
            if {[dict exists $results pins $p internal_power]} {
                set g [grid passive $corner]
                foreach ip [dict get $results pins $p internal_power] {
                    set ik {}
                    if {[dict exists $ip when] && [dict get $ip when] ne ""} { lappend ik [attr when [dict get $ip when]] }
                    foreach dir {rise_power fall_power} {
                        if {![dict exists $ip $dir]} continue
                        check_table "$what: $p internal_power $dir" [dict get $ip $dir] [llength [dict get $g index_1]] 0
                        lappend ik [table $dir [dict get $tk passive] [list [dict get $ip $dir]] [dict get $sc energy]]
                    }
                    lappend pk [group internal_power {} $ik]
                }
            }
            foreach c $constraints {
                if {[dict get $c pin] eq $p} { lappend pk [constraint_node $what $corner $c] }
            }
        } else {
            lappend pk [attr direction output] [attr related_power_pin VDD] [attr related_ground_pin VSS] \
                {*}[pin_attr_nodes [dict get $outs $p]] \
                [attr max_capacitance [fmt [expr {[lindex $i2 end] / [dict get $sc cap]}]]]
            foreach arc [dict get $results arcs] {
                if {[dict get $arc pin] ne $p} continue
                set tag "$what: arc [dict get $arc related]->$p"
                set tk2 [list [attr related_pin [dict get $arc related]]]
                foreach k {timing_sense timing_type when sdf_cond} {
                    if {[dict exists $arc $k] && [dict get $arc $k] ne ""} { lappend tk2 [attr $k [dict get $arc $k]] }
                }
                set n 0
                foreach {delay slew} {cell_rise rise_transition cell_fall fall_transition} {
                    if {![dict exists $arc $delay] && ![dict exists $arc $slew]} continue
                    foreach t [list $delay $slew] {
                        if {![dict exists $arc $t]} { ::impulse::util::fail 0809 "$tag: has $delay or $slew but not both" }
                        check_table "$tag $t" [dict get $arc $t] [llength $i1] [llength $i2]
                        lassign [template_for delay $corner [dict get $tk delay] $didx] tn ti
                        lappend tk2 [table $t $tn [dict get $arc $t] [dict get $sc time] $ti]
                        incr n
                    }
                }
                if {!$n} { ::impulse::util::fail 0809 "$tag: no delay tables" }
                lappend pk [group timing {} $tk2]
                if {[dict exists $arc rise_power] || [dict exists $arc fall_power]} {
                    set ik [list [attr related_pin [dict get $arc related]]]
                    if {[dict exists $arc when] && [dict get $arc when] ne ""} { lappend ik [attr when [dict get $arc when]] }
                    foreach t {rise_power fall_power} {
                        if {![dict exists $arc $t]} continue
                        check_table "$tag $t" [dict get $arc $t] [llength $i1] [llength $i2]
                        lassign [template_for power $corner [dict get $tk power] $pidx] tn ti
                        lappend ik [table $t $tn [dict get $arc $t] [dict get $sc energy] $ti]
                    }
                    lappend pk [group internal_power {} $ik]
                }
            }
        }
        lappend kids [group pin [list $p] $pk]
    }
    return [group cell [list $cell] $kids]
}

# constraint_node WHAT CORNER C -- a timing group for constraint C: {pin related timing_type
# ?when? ?sdf_cond? rise_constraint M ?fall_constraint M?}, M in s on the constraint template
# (4x4) or, for min_pulse_width, a flat list on the mpw template.
proc ::impulse::liberty::constraint_node {what corner c} {
    set h [header $corner]
    set tag "$what: [dict get $c timing_type] [dict get $c related]->[dict get $c pin]"
    set kind [expr {[dict get $c timing_type] eq "min_pulse_width" ? "mpw" : "constraint"}]
    set g [::impulse::constraint::grid $kind $corner]
    lassign [template_for $kind $corner [dict get $h kinds $kind] \
        [grid_index $kind $corner [dict get $g index_1] [expr {[dict exists $g index_2] ? [dict get $g index_2] : {}}]]] tn ti
    set kids [list [attr related_pin [dict get $c related]] [attr timing_type [dict get $c timing_type]]]
    foreach k {when sdf_cond} {
        if {[dict exists $c $k] && [dict get $c $k] ne ""} { lappend kids [attr $k [dict get $c $k]] }
    }
    set n 0
    foreach t {rise_constraint fall_constraint} {
        if {![dict exists $c $t]} continue
        incr n
        set m [dict get $c $t]
        # A refined table (impulse::constraint::refine_axes) carries its own axes {I1 I2}.
        set ik [string map {_constraint _index} $t]
        set i1 [dict get $g index_1]; set i2 [expr {[dict exists $g index_2] ? [dict get $g index_2] : {}}]
        set tti $ti
        if {[dict exists $c $ik]} {
            lassign [dict get $c $ik] i1 i2
            set tti [grid_index $kind $corner $i1 $i2]
            if {![llength $tti]} { set tti $ti }
        }
        if {$kind eq "mpw"} {
            check_table "$tag $t" $m [llength $i1] 0
            set m [list $m]
        } else {
            check_table "$tag $t" $m [llength $i1] [llength $i2]
        }
        lappend kids [table $t $tn $m [dict get $h scale time] $tti]
    }
    if {!$n} { ::impulse::util::fail 0809 "$tag: no rise_constraint or fall_constraint" }
    return [group timing {} $kids]
}

# write_cell CELL CORNER RESULTS PATH -- write one library holding CELL to PATH (atomic).
# RESULTS (SI units): index_1 {slews s} index_2 {loads F}
#   pins {PIN {rise_capacitance F fall_capacitance F ?internal_power {{?when? rise_power V fall_power V} ..}?}}
#   arcs {{pin related timing_type timing_sense ?when? ?sdf_cond? cell_rise M rise_transition M
#          cell_fall M fall_transition M ?rise_power M? ?fall_power M?} ..}   (M: rows per slew; J for power)
#   ?constraints {{pin related timing_type ?when? rise_constraint M fall_constraint M} ..}?
#   ?leakage {{when EXPR value W} ..}? ?cell_leakage_power W?
# Returns PATH.
proc ::impulse::liberty::write_cell {cell corner results path} {
    if {[dict exists $results constraints] && [info commands ::impulse::constraint::fit] ne ""} {
        # Refined constraint tables go back to the grid, least needed first, while the file
        # is over the 50 KB rule (impulse::constraint::fit).
        lassign [::impulse::constraint::fit [dict get $results constraints] [list ::impulse::liberty::cell_text $cell $corner $results]] text - dropped
        if {[llength $dropped]} { puts stderr "liberty: $cell: [llength $dropped] refined constraint tables back on the grid for the 50 KB rule: [join $dropped {; }]" }
    } else {
        set text [cell_text $cell $corner $results]
    }
    return [::impulse::util::write_atomic $path $text]
}

# cell_text CELL CORNER RESULTS ?CONS? -- the text of write_cell's file (CONS, when given,
# replaces RESULTS' constraints).
proc ::impulse::liberty::cell_text {cell corner results args} {
    if {[llength $args]} { dict set results constraints [lindex $args 0] }
    set text [render_library $corner [list [cell_node $cell $corner $results]] 1]
    # A `comment` in RESULTS (e.g. the constraint criterion) goes in a comment on top.
    if {[dict exists $results comment] && [dict get $results comment] ne ""} {
        set text "/* [string map {*/ {* /}} [dict get $results comment]] */\n$text"
    }
    return [fit_text $text]
}

# fit_text TEXT -- TEXT, or where it is impulse::constraint::FILE_LIMIT bytes or more (the 50 KB
# rule), TEXT with one space of indentation a level instead of two: the first thing a large
# file gives up, since it costs nothing (sdfbbp_1: 8.5 KB of its 51 KB were indentation),
# before merged leakage states (impulse::char::fit_leakage) and constraint refinements
# (impulse::constraint::fit).
proc ::impulse::liberty::fit_text {text} {
    if {[string length $text] < $::impulse::constraint::FILE_LIMIT} { return $text }
    return [join [lmap l [split $text \n] {
        set n [expr {[string length $l] - [string length [string trimleft $l " "]]}]
        string cat [string repeat " " [expr {$n / 2}]] [string range $l $n end]
    }] \n]
}

# merge CORNER FILES OUT -- one library from per-cell files written by write_cell for CORNER:
# the header once, then every cell group in file order. Fails on a file of another corner
# or header, or a cell found twice. Returns OUT.
proc ::impulse::liberty::merge {corner files out} {
    if {![llength $files]} { ::impulse::util::fail 0810 "liberty merge: no files for $corner" }
    set want [lmap n [library_nodes $corner] { render $n }]
    set cells {}
    set seen {}
    foreach f $files {
        set top [parse [::impulse::util::read_file $f] $f]
        if {[llength $top] != 1 || [lindex $top 0 1] ne "library"} { ::impulse::util::fail 0811 "$f: not one library group" }
        set lib [lindex $top 0]
        if {[unq [lindex $lib 2 0]] ne [library_name $corner]} {
            ::impulse::util::fail 0811 "$f: library [unq [lindex $lib 2 0]] is not [library_name $corner]"
        }
        set have {}
        foreach n [lindex $lib 3] {
            if {[lindex $n 0] eq "g" && [lindex $n 1] eq "cell"} {
                set c [unq [lindex $n 2 0]]
                if {$c in $seen} { ::impulse::util::fail 0811 "$f: cell $c is already in another file" }
                lappend seen $c
                lappend cells $n
            } else { lappend have [render $n] }
        }
        # A per-cell file leaves out the templates its tables do not use (used_nodes).
        set wi 0
        foreach x $have {
            while {$wi < [llength $want] && [lindex $want $wi] ne $x && [regexp {^\s*(lu_table_template|power_lut_template|define) } [lindex $want $wi]]} { incr wi }
            if {$wi >= [llength $want] || [lindex $want $wi] ne $x} { ::impulse::util::fail 0812 "$f: header differs from the $corner kit header (written from another kit?)" }
            incr wi
        }
        while {$wi < [llength $want] && [regexp {^\s*(lu_table_template|power_lut_template|define) } [lindex $want $wi]]} { incr wi }
        if {$wi != [llength $want]} { ::impulse::util::fail 0812 "$f: header differs from the $corner kit header (written from another kit?)" }
    }
    return [::impulse::util::write_atomic $out [render_library $corner $cells]]
}

# ---------------------------------------------------------------- tool checks

# sta_check FILES -- read each of FILES with OpenSTA's read_liberty (scripts/sta_read.tcl),
# one sta process per file (our per-cell files share one library name, which a single
# session would report as a duplicate). Returns the number of files read; fails with every
# Warning/Error line, on one line, if there are any.
proc ::impulse::liberty::sta_check {files} {
    set sta [auto_execok sta]
    if {$sta eq ""} { ::impulse::util::fail 0110 "sta (OpenSTA) not found on PATH" }
    set script [file join $::impulse::root scripts sta_read.tcl]
    set bad {}
    foreach f $files {
        set ::env(IMPULSE_LIBERTY_FILES) [list [file normalize $f]]
        set rc [catch {exec {*}$sta -no_init -no_splash -exit $script 2>@1} out]
        foreach l [split $out \n] {
            if {[regexp {Warning|Error} $l]} { lappend bad [string trim $l] }
        }
        if {![llength $bad] && ($rc || ![regexp {impulse-sta-read: 1 files} $out])} {
            lappend bad "$f: [string map {\n { | }} [string trim $out]]"
        }
    }
    if {[llength $bad]} { ::impulse::util::fail 0813 "sta read_liberty: [join $bad { | }]" }
    return [llength $files]
}

# yosys_map LIB ?RTL? -- map RTL (default scripts/yosys_check.v: an async-reset flop, a latch
# and an inverter) onto LIB's cells with dfflibmap and abc (scripts/yosys_map.tcl).
# Returns a dict CELLTYPE -> count of the mapped netlist.
proc ::impulse::liberty::yosys_map {lib {rtl {}}} {
    package require json
    set yosys [auto_execok yosys]
    if {$yosys eq ""} { ::impulse::util::fail 0111 "yosys not found on PATH" }
    if {$rtl eq ""} { set rtl [file join $::impulse::root scripts yosys_check.v] }
    package require sha256
    set dir [::impulse::util::workdir yosys]
    set json [file join $dir map.[pid].json]
    # Yosys caches its ABC view of a Liberty file by path and time, not content: a library
    # rewritten in the same second would be mapped from the stale cache. A copy named by
    # its content's hash cannot be stale.
    set text [::impulse::util::read_file $lib]
    set copy [file join $dir lib-[string range [::sha2::sha256 -hex $text] 0 15].lib]
    if {![file exists $copy]} { ::impulse::util::write_atomic $copy $text }
    set ::env(IMPULSE_LIB) $copy
    set ::env(IMPULSE_RTL) [file normalize $rtl]
    set ::env(IMPULSE_JSON) $json
    if {[catch {exec {*}$yosys -q -c [file join $::impulse::root scripts yosys_map.tcl] 2>@1} out]} {
        ::impulse::util::fail 0814 "yosys map on $lib failed: [lindex [lsearch -all -inline -regexp [split $out \n] {ERROR|rror}] 0]"
    }
    set net [::json::json2dict [::impulse::util::read_file $json]]
    file delete $json
    set count {}
    dict for {m body} [dict get $net modules] {
        if {![dict exists $body cells]} continue
        dict for {c info} [dict get $body cells] { dict incr count [dict get $info type] }
    }
    return $count
}
