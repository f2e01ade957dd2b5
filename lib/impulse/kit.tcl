# impulse::kit -- where the IHP SG13G2 kit is, and what a deck needs from it at run time.
package require sha256
namespace eval ::impulse::kit {
    namespace export root spiceinit prepare_dir
}

# root -- $PDK_ROOT/ihp-sg13g2 (PDK_ROOT defaults to /opt/pdk), checked to hold the ngspice set-up.
proc ::impulse::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { set ::env(PDK_ROOT) /opt/pdk }
    set r [file join $::env(PDK_ROOT) ihp-sg13g2]
    set init [file join $r libs.tech ngspice .spiceinit]
    if {![file exists $init]} {
        ::impulse::util::fail 0201 "$init: IHP SG13G2 kit not found (set PDK_ROOT to the folder holding ihp-sg13g2)"
    }
    # The kit's .spiceinit reads $PDK; without it the OSDI models silently fail to load.
    set ::env(PDK) ihp-sg13g2
    return $r
}

proc ::impulse::kit::spiceinit {} { return [file join [root] libs.tech ngspice .spiceinit] }
proc ::impulse::kit::models_dir {} { return [file join [root] libs.tech ngspice models] }
# cell_netlist -- {path sha256} of the cell netlist decks include: the kit's
# sg13g2_stdcell.spice, or the file named by ::impulse::kit::netlist_override (a modified copy
# written outside the repo, e.g. by a planted-fault test). Decks carry the hash, so the cache
# key follows the netlist's content.
namespace eval ::impulse::kit { variable netlist_override {} }
proc ::impulse::kit::cell_netlist {} {
    variable netlist_override
    variable netlist_sums
    set path [expr {$netlist_override ne "" ? $netlist_override : [stdcell_spice]}]
    if {![file readable $path]} { ::impulse::util::fail 0202 "$path: cell netlist not found or not readable" }
    set key [list $path [file mtime $path] [file size $path]]
    if {![info exists netlist_sums($key)]} {
        set netlist_sums($key) [lindex [exec sha256sum $path] 0]
    }
    return [list [file normalize $path] $netlist_sums($key)]
}

proc ::impulse::kit::stdcell_spice {} { return [file join [root] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] }
proc ::impulse::kit::liberty {name} { return [file join [root] libs.ref sg13g2_stdcell lib sg13g2_stdcell_$name.lib] }
proc ::impulse::kit::lef {} { return [file join [root] libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef] }

# prepare_dir DIR -- copy the kit's .spiceinit beside the decks in DIR (never into the repo),
# adding one line of ours: `set num_threads=1`. ngspice 45 evaluates devices under OpenMP
# with two threads by default; with one session per core the spinning threads oversubscribe
# the machine (measured: 8 sessions of a dfrbp_2 arc took 528 s with two threads each and
# 40 s with one; see reports/performance.md).
proc ::impulse::kit::prepare_dir {dir} {
    file mkdir $dir
    set init [::impulse::util::read_file [spiceinit]]
    append init "\n* impulse-ledger: one OpenMP thread per session (the pool runs one session per core)\nset num_threads=1\n"
    ::impulse::util::write_atomic [file join $dir .spiceinit] $init
    return $dir
}

# dio_lib -- the kit's diode corner library (cornerDIO.lib): the antenna diodes' models.
proc ::impulse::kit::dio_lib {} { return [file join [models_dir] cornerDIO.lib] }

# dio_section MOS -- the cornerDIO.lib section beside the MOS section MOS (mos_tt -> dio_tt).
# Every section includes the same diodes.lib (the antenna diodes' models); they differ only in
# the Schottky diode's parameters. A section missing from the file is an error naming it.
proc ::impulse::kit::dio_section {mos} {
    if {![regsub {^mos_} $mos dio_ sec]} { ::impulse::util::fail 0223 "model section '$mos' is not a mos_ section: no diode section for it" }
    set names {}
    foreach line [split [::impulse::util::read_file [dio_lib]] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> n]} { lappend names $n }
    }
    if {$sec ni $names} { ::impulse::util::fail 0223 "[dio_lib]: no section $sec (beside $mos)" }
    return $sec
}

# dio_models SECTION -- {files sha256}: cornerDIO.lib and the files its SECTION includes, and
# one SHA-256 over them. A deck that loads the diode models carries the hash, so the cache
# key (the deck's text) follows their content; decks without diodes are not touched by it.
proc ::impulse::kit::dio_models {sec} {
    variable dio_sums
    if {[info exists dio_sums($sec)]} { return $dio_sums($sec) }
    set lib [dio_lib]
    set body {}; set in 0; set found 0
    foreach line [split [::impulse::util::read_file $lib] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> n]} { set in [expr {$n eq $sec}]; incr found $in; continue }
        if {[regexp -nocase {^\s*\.endl} $line]} { set in 0; continue }
        if {$in} { append body $line \n }
    }
    if {!$found} { ::impulse::util::fail 0224 "$lib: section $sec not found" }
    set files [list $lib]
    foreach {- f} [regexp -all -inline -nocase -line {^\s*\.include\s+"?([^"\s]+)"?} $body] {
        set f [file join [models_dir] $f]
        if {![file readable $f] || [file isdirectory $f]} { ::impulse::util::fail 0212 "$f: kit file not found or not readable (included by $lib section $sec)" }
        lappend files $f
    }
    set sums [exec sha256sum {*}$files]
    set dio_sums($sec) [list $files [::sha2::sha256 -hex $sums]]
    return $dio_sums($sec)
}

# needs_dio CELL -- 1 when CELL's netlist instantiates a subcircuit of the kit's diode models
# (sg13g2_antennanp: dantenna, dpantenna in diodes.lib), else 0.
proc ::impulse::kit::needs_dio {cell} {
    variable dio_subckts
    if {![info exists dio_subckts]} {
        set dio_subckts {}
        set text [::impulse::util::read_file [file join [models_dir] diodes.lib]]
        foreach {- n} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $text] { lappend dio_subckts [string tolower $n] }
    }
    foreach dev [subckt_devices $cell] {
        if {[string tolower [lindex $dev 2]] in $dio_subckts} { return 1 }
    }
    return 0
}

# corners -- the .LIB section names of the kit's cornerMOSlv.lib (mos_tt, mos_ss, ...).
proc ::impulse::kit::corners {} {
    set path [file join [models_dir] cornerMOSlv.lib]
    set names {}
    foreach line [split [::impulse::util::read_file $path] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> n]} { lappend names $n }
    }
    if {![llength $names]} { ::impulse::util::fail 0203 "$path: no .LIB sections found" }
    return $names
}

# corner_map -- the characterised corners, read from the kit: one per shipped Liberty file
# sg13g2_stdcell_<KIND>_<V>V_<T>C.lib (typ, slow, fast). Short names: tt, ss, ff for the family
# of the lowest typical voltage (1.2 V), tt_<V>, ss_<V>, ff_<V> (e.g. ss_1p35V) for the others.
# Each corner's model section of cornerMOSlv.lib is a measured fact, not a name match: the
# section whose inv_1 delays relative to tt match the kit's own ratios best
# (bench/corners.tcl, which writes corners/sections.tcl; reports/corners.md holds the
# evidence). Beside the section the bench stores the corner's slowness: the largest of the
# inv_1 delay ratios (that section at that corner over mos_tt at tt) at its eight points,
# 1 at tt itself; impulse::char::slowness scales the sessions' time windows by it.
# Extra entries (e.g. the bench's candidates) may be added to `extra`, each
# {liberty NAME model SECTION ?slowness S?} (no slowness: 1, the windows sized at tt).
namespace eval ::impulse::kit { variable extra {} }
proc ::impulse::kit::corner_map {} {
    variable corner_map_cache
    variable extra
    if {![info exists corner_map_cache]} {
        set dir [file join [root] libs.ref sg13g2_stdcell lib]
        set found {}
        foreach f [lsort [glob -nocomplain -directory $dir sg13g2_stdcell_*.lib]] {
            if {![regexp {^sg13g2_stdcell_((typ|slow|fast)_(\d+p\d+)V_(m?\d+)C)\.lib$} [file tail $f] -> lib kind v t]} continue
            lappend found [list $lib [dict get {typ tt slow ss fast ff} $kind] $kind $v]
        }
        if {![llength $found]} { ::impulse::util::fail 0204 "$dir: no sg13g2_stdcell_<typ|slow|fast>_<V>V_<T>C.lib files" }
        # The base family: the typical file of lowest voltage, and its slow and fast files of the
        # same ratio (0.9 and 1.1 of nominal).
        set typs [lsort -command {apply {{a b} { expr {[string map {p .} [lindex $a 3]] < [string map {p .} [lindex $b 3]] ? -1 : 1} }}} \
            [lsearch -all -inline -index 2 $found typ]]
        set vnom [string map {p .} [lindex $typs 0 3]]
        set map {}
        foreach e $found {
            lassign $e lib short kind v
            set ratio [expr {[string map {p .} $v] / $vnom}]
            set base [expr {abs($ratio - [dict get {typ 1.0 slow 0.9 fast 1.1} $kind]) < 0.01}]
            dict set map [expr {$base ? $short : "${short}_${v}V"}] [dict create liberty $lib]
        }
        set sections [file join $::impulse::root corners sections.tcl]
        if {[file exists $sections]} {
            foreach line [split [::impulse::util::read_file $sections] \n] {
                if {[regexp {^\s*(#|$)} $line]} continue
                # SLOWNESS is missing only before bench/corners.tcl has measured it.
                if {[catch {llength $line} n] || $n ni {2 3} || ($n == 3 && (![string is double -strict [lindex $line 2]] || [lindex $line 2] <= 0))} {
                    ::impulse::util::fail 0205 "$sections: '$line' is not a line CORNER SECTION ?SLOWNESS?"
                }
                lassign $line name model slow
                if {[dict exists $map $name]} {
                    dict set map $name model $model
                    if {$slow ne ""} { dict set map $name slowness $slow }
                }
            }
        }
        set corner_map_cache $map
    }
    return [dict merge $corner_map_cache $extra]
}

# corner_names -- the kit's corners in the order `CORNER=all` runs them: the base family
# (tt, ss, ff) first, then the others (by name), as corner_map reads them from the kit.
proc ::impulse::kit::corner_names {} {
    set base {}; set rest {}
    foreach n [lsort [dict keys [corner_map]]] {
        if {$n in {tt ss ff}} { lappend base $n } else { lappend rest $n }
    }
    return [concat [lmap n {tt ss ff} { expr {$n in $base ? $n : [continue]} }] $rest]
}

# corner NAME -- dict {name model slowness liberty process voltage temperature} for a characterised
# corner; process, voltage and temperature are read from the shipped Liberty's
# operating_conditions group (its header only). Unknown corners are an error, as is a corner
# whose model section has not been measured (bench/corners.tcl).
proc ::impulse::kit::corner {name} {
    variable extra
    set cm [corner_map]
    if {![dict exists $cm $name]} {
        ::impulse::util::fail 0206 "unknown corner '$name' (known: [join [dict keys $cm] {, }])"
    }
    set c [dict get $cm $name]
    if {![dict exists $c model]} {
        ::impulse::util::fail 0207 "corner '$name': no model section measured for it in [file join $::impulse::root corners sections.tcl] (run tclsh bench/corners.tcl)"
    }
    if {[dict get $c model] ni [corners]} {
        ::impulse::util::fail 0208 "corner '$name': section [dict get $c model] not in cornerMOSlv.lib"
    }
    set lib [liberty [dict get $c liberty]]
    set head [header_text $lib]
    if {![regexp {operating_conditions\s*\([^)]*\)\s*\{([^\}]*)\}} $head -> body]} {
        ::impulse::util::fail 0209 "$lib: no operating_conditions group in the header"
    }
    foreach key {process voltage temperature} {
        if {![regexp "(?:^|\\s)$key\\s*:\\s*(\[-0-9.eE+\]+)\\s*;" $body -> v]} {
            ::impulse::util::fail 0209 "$lib: operating_conditions has no $key"
        }
        dict set c $key $v
    }
    # An extra corner without slowness runs with the windows sized at tt; a kit corner
    # whose slowness is not measured yet has none (impulse::char::window_scale refuses it).
    if {![dict exists $c slowness] && [dict exists $extra $name]} { dict set c slowness 1 }
    dict set c name $name
    return $c
}

# header_text LIB -- a shipped Liberty's text before its first cell group.
proc ::impulse::kit::header_text {lib} {
    if {![file readable $lib]} { ::impulse::util::fail 0210 "$lib: shipped Liberty not found or not readable" }
    set f [open $lib r]
    set head {}
    while {[gets $f line] >= 0} {
        if {[regexp {^\s*cell\s*\(} $line]} break
        append head $line \n
    }
    close $f
    return $head
}

# inputs_hash -- SHA-256 over what a deck pulls in that can change results: the ngspice
# binary itself (its SHA-256, not only its version line: a rebuilt or wrapped ngspice of the
# same version is another simulator), its version line, .spiceinit, the OSDI models, the MOS
# model libraries and the cell netlists. Computed once per process and ngspice binary
# (sha256sum over a few MB); a file that is missing or a folder is a one-line error naming it.
proc ::impulse::kit::inputs_hash {} {
    variable inputs_hash
    variable inputs_exe
    set exe [ngspice_binary]
    if {[info exists inputs_hash] && [info exists inputs_exe] && $inputs_exe eq $exe} { return $inputs_hash }
    set files [list [spiceinit] [stdcell_spice] [file join [models_dir] cornerMOSlv.lib]]
    lappend files {*}[lsort [glob -nocomplain -directory [models_dir] sg13g2_moslv_*.lib]]
    lappend files {*}[lsort [glob -nocomplain -directory [file join [root] libs.tech ngspice osdi] *.osdi]]
    foreach f $files {
        if {[file isdirectory $f]} { ::impulse::util::fail 0211 "$f: is a folder, expected a kit file" }
        if {![file readable $f]} { ::impulse::util::fail 0212 "$f: kit file not found or not readable" }
    }
    set sums [exec sha256sum {*}$files]
    set ver [ngspice_version]
    set inputs_hash [::sha2::sha256 -hex "$ver\n[lindex $exe 3]\n$sums"]
    set inputs_exe $exe
    return $inputs_hash
}

# ngspice_binary -- {path mtime size sha256} of the ngspice that PATH finds (symlinks
# followed); the hash is computed once per path, mtime and size.
proc ::impulse::kit::ngspice_binary {} {
    variable binary_sums
    set exe [auto_execok ngspice]
    if {$exe eq ""} { ::impulse::util::fail 0113 "ngspice not found on PATH" }
    set path [file normalize [lindex $exe 0]]
    # file normalize resolves links in the folders only; follow the file's own link chain
    for {set i 0} {$i < 16 && [file type $path] eq "link"} {incr i} {
        set path [file normalize [file join [file dirname $path] [file readlink $path]]]
    }
    set id [list $path [file mtime $path] [file size $path]]
    if {![info exists binary_sums($id)]} {
        if {[catch {lindex [exec sha256sum $path] 0} sum]} { ::impulse::util::fail 0214 "$path: cannot hash the ngspice binary: $sum" }
        set binary_sums($id) $sum
    }
    return [list {*}$id $binary_sums($id)]
}

# ngspice_version -- ngspice's own version line (part of every cache key).
proc ::impulse::kit::ngspice_version {} {
    set exe [auto_execok ngspice]
    if {$exe eq ""} { ::impulse::util::fail 0113 "ngspice not found on PATH" }
    catch {exec {*}$exe -v} out
    if {![regexp {ngspice-\S+[^\n]*} $out line]} { ::impulse::util::fail 0215 "ngspice -v printed no version line: [string range $out 0 80]" }
    return [string trim $line]
}

# units LIB -- {time SECONDS cap FARADS}: the shipped Liberty's time_unit and
# capacitive_load_unit as SI scale factors.
proc ::impulse::kit::units {lib} {
    set head [header_text $lib]
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    if {![regexp {time_unit\s*:\s*"?([0-9.]+)\s*([fpnum]?)s"?\s*;} $head -> n p]} { ::impulse::util::fail 0216 "$lib: no time_unit in the header" }
    set t [expr {$n * [dict get $scale $p]}]
    if {![regexp -nocase {capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*([fpnum]?)f\s*\)} $head -> n p]} { ::impulse::util::fail 0216 "$lib: no capacitive_load_unit in the header" }
    set c [expr {$n * [dict get $scale [string tolower $p]]}]
    return [list time $t cap $c]
}

# template_index CORNER TEMPLATE -- {index_1 index_2} of a lu_table_template or
# power_lut_template in the corner's shipped Liberty header, in SI units (s, F) where the
# template's variable is a transition or a capacitance.
proc ::impulse::kit::template_index {corner template} {
    set lib [liberty [dict get [corner $corner] liberty]]
    set head [header_text $lib]
    set re [string map [list @T $template] {(?:lu_table_template|power_lut_template)\s*\(\s*@T\s*\)\s*\{([^\}]*)\}}]
    if {![regexp $re $head -> body]} {
        ::impulse::util::fail 0217 "$lib: no template $template in the header"
    }
    set u [units $lib]
    set out {}
    foreach k {1 2 3} {
        if {![regexp "variable_$k\\s*:\\s*(\\w+)" $body -> var]} continue
        if {![regexp "index_$k\\s*\\(\\s*\"(\[^\"\]*)\"" $body -> vals]} { ::impulse::util::fail 0217 "$lib: $template has no index_$k" }
        set s [expr {[string match *capacitance* $var] ? [dict get $u cap] : [dict get $u time]}]
        lappend out [lmap v [split $vals ,] {expr {[string trim $v] * $s}}]
    }
    return $out
}

# cell_loads CORNER CELL -- the load axis (F) of CELL's own delay tables in the corner's shipped
# Liberty when it differs from the TIMING_DELAY_7x7ds1 template's (the kit scales the axis with
# drive strength), else {}. Only the index is read (an index grid, like the header's); the kit's
# values are never read here. Cached per corner and cell.
proc ::impulse::kit::cell_loads {corner cell} {
    variable cell_loads_cache
    if {[info exists cell_loads_cache] && [dict exists $cell_loads_cache $corner $cell]} {
        return [dict get $cell_loads_cache $corner $cell]
    }
    lassign [::impulse::compare::kit_slice $corner $cell] lib text
    set out {}
    # The first cell_rise/cell_fall table's index_2, when it writes one inline.
    if {[regexp {cell_(?:rise|fall)\s*\(\s*"?TIMING_DELAY_7x7ds1"?\s*\)\s*\{([^\}]*)\}} $text -> body]
        && [regexp {index_2\s*\(\s*"([^"]*)"} $body -> vals]} {
        set s [dict get [units $lib] cap]
        set out [lmap v [split $vals ,] { expr {[string trim $v] * $s} }]
        lassign [template_index $corner TIMING_DELAY_7x7ds1] - tl
        if {[llength $out] != [llength $tl]} { ::impulse::util::fail 0218 "$lib: $cell's load axis has [llength $out] points, the template [llength $tl]" }
        set same 1
        foreach a $out b $tl { if {abs($a - $b) > 1e-6 * abs($b)} { set same 0 } }
        if {$same} { set out {} }
    }
    dict set cell_loads_cache $corner $cell $out
    return $out
}

# subckt_devices CELL -- the devices of `.subckt CELL` in the kit's cell netlist, each
# {NAME {NODE ...} MODEL}: subcircuit instances (X...) with their nodes and model name
# (parameters dropped, continuation lines joined). Fails if the subckt is missing.
proc ::impulse::kit::subckt_devices {cell} {
    variable subckt_text
    if {![info exists subckt_text]} {
        set subckt_text [string map {"\n+" " "} [::impulse::util::read_file [stdcell_spice]]]
    }
    set start [regexp -inline -indices -line -nocase "^\\s*\\.subckt\\s+[list $cell]\\s.*\$" $subckt_text]
    if {![llength $start]} { ::impulse::util::fail 0219 "[stdcell_spice]: no .subckt $cell" }
    set from [expr {[lindex $start 0 1] + 1}]
    set end [regexp -inline -indices -start $from -line -nocase {^\s*\.ends} $subckt_text]
    set body [string range $subckt_text $from [expr {[lindex $end 0 0] - 1}]]
    set out {}
    foreach line [split $body \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w] || [string match {[*$]*} [lindex $w 0]]} continue
        set w [lsearch -all -inline -not -glob $w *=*]
        lappend out [list [lindex $w 0] [lrange $w 1 end-1] [lindex $w end]]
    }
    return $out
}

# cell_policy CORNER CELL -- the kit's policy attributes of CELL (dont_touch, dont_use: those
# set true in the corner's shipped Liberty), an ordered dict {ATTR true ...}. Policy, not a
# measurement: the issue asks for them as the kit marks them.
proc ::impulse::kit::cell_policy {corner cell} {
    set lib [liberty [dict get [corner $corner] liberty]]
    variable policy_text
    if {![info exists policy_text($lib)]} { set policy_text($lib) [::impulse::util::read_file $lib] }
    set i [string first "cell ($cell)" $policy_text($lib)]
    if {$i < 0} { ::impulse::util::fail 0220 "$lib: no cell ($cell)" }
    # The cell's own attributes come before its first group (pin, leakage_power, ...).
    set head [string range $policy_text($lib) $i [expr {$i + 600}]]
    regexp {^[^\{]*\{([^\{]*)} $head -> attrs
    set out {}
    foreach k {dont_touch dont_use} {
        if {[regexp "(?:^|\\s)$k\\s*:\\s*true\\s*;" $attrs]} { dict set out $k true }
    }
    return $out
}
