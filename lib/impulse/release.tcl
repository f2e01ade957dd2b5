# impulse::release -- the list of unmet figures (UNMET.md) and release notes (CHANGELOG.md).
#
# UNMET.md at the repository root holds one Markdown table, one row per figure the project
# does not meet yet: | figure | bar | measured | cause | command |. CI prints it at the end of
# every run (.ci/run); `make release VERSION=x.y` refuses while it holds a row.
namespace eval ::impulse::release {
    namespace export unmet_rows notes
    variable columns {figure bar measured cause command}
}

# unmet_rows PATH -- the rows of UNMET.md's table, each a dict {line figure bar measured cause
# command}. A missing file, a table whose header is not the five columns, or a row with
# another number of cells is a one-line error naming PATH (and the line).
proc ::impulse::release::unmet_rows {path} {
    variable columns
    set rows {}
    set header 0
    set ln 0
    foreach line [split [::impulse::util::read_file $path] \n] {
        incr ln
        set t [string trim $line]
        if {[string index $t 0] ne "|"} continue
        set cells [lmap c [lrange [split $t |] 1 end-1] { string trim $c }]
        if {!$header} {
            if {[string tolower $cells] ne $columns} {
                ::impulse::util::fail 1301 "$path:$ln: table header must be | [join $columns { | }] |, got '$t'"
            }
            set header 1
            continue
        }
        if {[regexp {^[-: ]+$} [join $cells ""]]} continue
        if {[llength $cells] != [llength $columns]} {
            ::impulse::util::fail 1301 "$path:$ln: row has [llength $cells] cells, the table [llength $columns]"
        }
        set row [dict create line $ln]
        foreach k $columns v $cells { dict set row $k $v }
        lappend rows $row
    }
    if {!$header} { ::impulse::util::fail 1301 "$path: no table (| [join $columns { | }] |)" }
    return $rows
}

# section TEXT HEADING -- the lines of TEXT's Markdown section HEADING (without it), up to the
# next heading of the same or a higher level; "" when absent.
proc ::impulse::release::section {text heading} {
    set level [string length [lindex [regexp -inline {^#+} $heading] 0]]
    set out {}
    set in 0
    foreach line [split $text \n] {
        if {[regexp {^(#+)\s} $line -> h]} {
            if {$in && [string length $h] <= $level} break
            if {[string trim $line] eq $heading} { set in 1; continue }
        }
        if {$in} { lappend out $line }
    }
    return [string trim [join $out \n]]
}

# tables TEXT -- every Markdown table of TEXT, in order (each its lines joined).
proc ::impulse::release::tables {text} {
    set out {}
    set cur {}
    foreach line [split $text \n] {
        if {[string index [string trim $line] 0] eq "|"} { lappend cur $line; continue }
        if {[llength $cur]} { lappend out [join $cur \n]; set cur {} }
    }
    if {[llength $cur]} { lappend out [join $cur \n] }
    return $out
}

# columns TABLE NAMES -- TABLE (Markdown) cut to the columns whose header is in NAMES.
proc ::impulse::release::columns {table names} {
    set lines [split $table \n]
    set head [lmap c [lrange [split [lindex $lines 0] |] 1 end-1] { string trim $c }]
    set keep [lmap n $names { set i [lsearch -exact $head $n]; expr {$i < 0 ? [continue] : $i} }]
    set out {}
    foreach line $lines {
        set cells [lrange [split $line |] 1 end-1]
        lappend out "|[join [lmap i $keep { lindex $cells $i }] |]|"
    }
    return [join $out \n]
}

# report ROOT NAME -- the text of reports/NAME, or a one-line error naming it.
proc ::impulse::release::report {root name} {
    return [::impulse::util::read_file [file join $root reports $name]]
}

# notes ROOT VERSION DATE -- the release notes of ROOT's committed state: cells and arcs per
# corner (read from liberty/<corner>/*.lib), the formats written, and the measured error of
# each, read from the reports (never typed in).
proc ::impulse::release::notes {root version date} {
    set md "## v$version ($date)\n\n"
    # Cells and arcs, per corner.
    set corners {}
    # in the kit's order (tt first), any other folder after them
    set dirs [lmap d [glob -nocomplain -type d -directory [file join $root liberty] *] { file tail $d }]
    set order [::impulse::kit::corner_names]
    foreach c [concat [lmap c $order { expr {$c in $dirs ? $c : [continue]} }] [lsort [lmap d $dirs { expr {$d in $order ? [continue] : $d} }]]] {
        set libs [lsort [glob -nocomplain -directory [file join $root liberty $c] *.lib]]
        if {[llength $libs]} { lappend corners $c $libs }
    }
    if {![llength $corners]} { ::impulse::util::fail 1302 "[file join $root liberty]: no liberty/<corner>/*.lib to release" }
    append md "Corners: [join [dict keys $corners] {, }] (one Liberty file per cell under liberty/<corner>/, merged by `make merge`).\n\n"
    foreach {corner libs} $corners {
        append md "### Cells and arcs at $corner\n\n| cell | timing groups | by timing_type | internal_power groups | leakage states |\n|---|---|---|---|---|\n"
        foreach lib $libs {
            set text [::impulse::util::read_file $lib]
            set types {}
            foreach {- t} [regexp -all -inline {timing_type\s*:\s*"?([a-z_]+)"?\s*;} $text] { dict incr types $t }
            set n 0
            dict for {t c} $types { incr n $c }
            set by [join [lmap {t c} [lsort -stride 2 $types] { format "%s %d" $t $c }] ", "]
            append md [format "| %s | %d | %s | %d | %d |\n" [file rootname [file tail $lib]] $n $by \
                [regexp -all {internal_power\s*\(} $text] [regexp -all {leakage_power\s*\(} $text]]
        }
        append md \n
    }
    # Formats: view files present in the tree.
    set formats {}
    foreach {pat name} {liberty/*/*.lib Liberty verilog/*.v Verilog verilog/*/*.v Verilog sdf/*.sdf SDF sdf/*/*.sdf SDF} {
        if {[llength [glob -nocomplain -directory $root $pat]] && $name ni $formats} { lappend formats $name }
    }
    append md "Formats: [join $formats {, }].\n\n"
    # Measured errors, from the reports.
    append md "### Measured error\n\n"
    foreach {corner -} $corners {
        # tt's report is reports/accuracy.md, another corner's reports/accuracy-CORNER.md (make check)
        set name [expr {$corner eq "tt" ? "accuracy.md" : "accuracy-$corner.md"}]
        # A corner whose files are written but not yet checked says so (its UNMET.md row is what
        # holds a release back, not these notes).
        if {![file exists [file join $root reports $name]]} {
            append md "Timing, capacitance, power and leakage at $corner: not checked yet (no reports/$name; `make check CORNER=$corner`).\n\n"
            continue
        }
        set sec [section [report $root $name] "## Corner $corner"]
        if {$sec eq ""} { ::impulse::util::fail 1303 "[file join $root reports $name]: no section '## Corner $corner'" }
        append md "Timing, capacitance, power and leakage at $corner (reports/$name, `make check CORNER=$corner`): [section $sec {### Bars}]\n\n"
        foreach h {{### vs kit (shared grid points)} {### vs direct off-grid runs}} {
            set t [lindex [tables [section $sec $h]] 0]
            if {$t eq ""} { ::impulse::util::fail 1303 "[file join $root reports $name]: no table under '$h' at $corner" }
            append md "[string range $h 4 end]:\n\n$t\n\n"
        }
    }
    set con [report $root constraints.md]
    set t [lindex [tables [section $con {## Constraints vs direct searches at off-grid slew pairs}]] 0]
    if {$t eq ""} { ::impulse::util::fail 1303 "[file join $root reports constraints.md]: no direct-search table" }
    set rows [lrange [split $t \n] 2 end]
    set ok [llength [lsearch -all -regexp $rows {\|\s*ok\s*\|\s*$}]]
    append md "Constraints vs direct searches (reports/constraints.md, `tclsh bench/constraints.tcl`): $ok of [llength $rows] off-grid pairs within their bar.\n\n"
    set ring [report $root ring-bench.md]
    set t [lindex [tables $ring] 0]
    if {$t eq ""} { ::impulse::util::fail 1303 "[file join $root reports ring-bench.md]: no table" }
    # Only the model's columns: the silicon ones are filled from whatever CSV the last bench
    # was given (today a hand-written example), not a measured error of the release.
    append md "Ring-oscillator bench (reports/ring-bench.md, `make bench`; STA on our Liberty against ngspice):\n\n[columns $t {quantity {STA prediction} ngspice {STA vs ngspice} bound within}]\n\n"
    set pw [report $root power.md]
    set b [section $pw {## Bound}]
    if {![regexp {\*\*Bound:[^*]*\*\*} $b bound]} { ::impulse::util::fail 1303 "[file join $root reports power.md]: no **Bound: ...** line" }
    append md "Power tables (reports/power.md): $bound\n\n"
    return $md
}
