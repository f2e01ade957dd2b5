# impulse::silicon -- read the shuttle team's ring-oscillator measurements (docs/silicon-format.md).
namespace eval ::impulse::silicon {
    namespace export read columns
    # Format versions this reader understands.
    variable versions {1}
    # Column -> {key scale kind}. kind: required | optional | freq (one of a pair, > 0)
    # | pos (optional, > 0) | nonneg (optional, >= 0) | text.
    # Scale turns the column's unit into SI (temperature stays in degrees Celsius).
    variable columns {
        site           {site      {}    text}
        vdd_V          {vdd       1.0   vdd}
        temp_C         {temp      1.0   temp}
        ring_period_ns {ring_period 1e-9 pos}
        ring_freq_MHz  {ring_freq 1e6   pos}
        div1_freq_MHz  {div1_freq 1e6   pos}
        div2_freq_MHz  {div2_freq 1e6   pos}
        div3_freq_MHz  {div3_freq 1e6   pos}
        div4_freq_MHz  {div4_freq 1e6   pos}
        idd_ring_uA    {idd_ring  1e-6  nonneg}
        p_ring_uW      {p_ring    1e-6  nonneg}
        idd_div_uA     {idd_div   1e-6  nonneg}
        p_div_uW       {p_div     1e-6  nonneg}
        notes          {notes     {}    text}
    }
    # Period and frequency, when both given, must agree to this relative tolerance.
    variable tol_period_freq 0.001
}

# columns -- the column names of format v1, in the documented order.
proc ::impulse::silicon::columns {} {
    variable columns
    return [dict keys $columns]
}

# read PATH -- validate a silicon CSV and return one dict per measured row, in SI units:
#   line site vdd temp ring_period ring_freq [div1_freq..div4_freq] [idd_ring] [p_ring]
#   [idd_div] [p_div] notes
# (temp in degC; ring_period in s and ring_freq in Hz are both always present, one derived
# from the other when only one was given; optional columns left empty are absent from the
# dict). Any fault is one error naming PATH:LINE and the field.
proc ::impulse::silicon::read {path} {
    package require csv
    variable columns
    variable versions
    variable tol_period_freq
    set text [::impulse::util::read_file $path]
    # A byte-order mark (spreadsheets write one) is not part of the version line. read_file
    # decodes UTF-8, so the mark is U+FEFF; undecoded it is the three bytes EF BB BF.
    if {[string index $text 0] eq "\ufeff"} {
        set text [string range $text 1 end]
    } elseif {[string range $text 0 2] eq "\xef\xbb\xbf"} {
        set text [string range $text 3 end]
    }
    set lines [split $text \n]
    set n [llength $lines]
    set i 0
    # Version line: the first line, exactly `# impulse-ledger silicon vN`.
    set first [string trimright [lindex $lines 0] \r]
    if {![regexp {^#\s*impulse-ledger\s+silicon\s+v(\S+)\s*$} $first -> ver]} {
        ::impulse::util::fail 1120 "$path:1: missing version line '# impulse-ledger silicon v1' (got '[string range $first 0 60]')"
    }
    if {$ver ni $versions} {
        ::impulse::util::fail 1120 "$path:1: unknown format version 'v$ver' (this reader knows v[join $versions {, v}])"
    }
    set header {}
    set rows {}
    set seen {}
    for {set ln 2} {$ln <= $n} {incr ln} {
        set text [string trimright [lindex $lines [expr {$ln - 1}]] \r]
        if {[string trim $text] eq "" || [string index [string trimleft $text] 0] eq "#"} { continue }
        if {[catch {::csv::split $text} fields]} {
            ::impulse::util::fail 1121 "$path:$ln: not a CSV row: $fields"
        }
        set fields [lmap f $fields {string trim $f}]
        if {$header eq ""} {
            set header [check_header $path $ln $fields]
            continue
        }
        if {[llength $fields] != [llength $header]} {
            ::impulse::util::fail 1121 "$path:$ln: row has [llength $fields] fields, header has [llength $header]"
        }
        set row [dict create line $ln]
        foreach col $header val $fields {
            lassign [dict get $columns $col] key scale kind
            if {$kind eq "text"} {
                if {$col eq "site" && $val eq ""} { ::impulse::util::fail 1122 "$path:$ln: field site: empty site id" }
                dict set row $key $val
                continue
            }
            if {$val eq ""} {
                if {$kind in {vdd temp}} { ::impulse::util::fail 1122 "$path:$ln: field $col: empty (required)" }
                continue
            }
            # Plain decimal numbers only: Tcl would also read 0x10 (hex), 1_000, nan and inf.
            if {![string is double -strict $val]} {
                ::impulse::util::fail 1122 "$path:$ln: field $col: '$val' is not a number"
            }
            if {![regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $val]} {
                ::impulse::util::fail 1122 "$path:$ln: field $col: '$val' is not a decimal number"
            }
            # 1e400 reads as Inf, 1e-400 as 0: out of the range of a double
            set x [expr {double($val)}]
            if {$x != $x || abs($x) > 1e300 || ($x == 0 && [regexp {[1-9]} [lindex [split [string tolower $val] e] 0]])} {
                ::impulse::util::fail 1122 "$path:$ln: field $col: '$val' is out of range"
            }
            switch -- $kind {
                vdd - pos {
                    if {$val <= 0} { ::impulse::util::fail 1122 "$path:$ln: field $col: '$val' must be > 0" }
                }
                nonneg {
                    if {$val < 0} { ::impulse::util::fail 1122 "$path:$ln: field $col: '$val' must not be negative" }
                }
                temp {
                    if {$val < -273.15} { ::impulse::util::fail 1122 "$path:$ln: field $col: '$val' is below absolute zero" }
                }
            }
            dict set row $key [expr {double($val) * $scale}]
        }
        if {![dict exists $row notes]} { dict set row notes "" }
        set site [dict get $row site]
        if {[dict exists $seen $site]} {
            ::impulse::util::fail 1123 "$path:$ln: field site: duplicate site id '$site' (first on line [dict get $seen $site])"
        }
        dict set seen $site $ln
        set hasP [dict exists $row ring_period]
        set hasF [dict exists $row ring_freq]
        if {!$hasP && !$hasF} {
            ::impulse::util::fail 1124 "$path:$ln: field ring_period_ns: empty, and ring_freq_MHz empty too (one is required)"
        } elseif {$hasP && $hasF} {
            set pf [expr {[dict get $row ring_period] * [dict get $row ring_freq]}]
            if {abs($pf - 1.0) > $tol_period_freq} {
                ::impulse::util::fail 1124 [format "%s:%d: field ring_freq_MHz: %s MHz disagrees with ring_period_ns %s ns by %.3f%% (limit %.1f%%)" \
                    $path $ln [lindex $fields [lsearch $header ring_freq_MHz]] \
                    [lindex $fields [lsearch $header ring_period_ns]] [expr {100*abs($pf - 1.0)}] [expr {100*$tol_period_freq}]]
            }
        } elseif {$hasP} {
            dict set row ring_freq [expr {1.0 / [dict get $row ring_period]}]
        } else {
            dict set row ring_period [expr {1.0 / [dict get $row ring_freq]}]
        }
        lappend rows $row
    }
    if {$header eq ""} { ::impulse::util::fail 1125 "$path:$n: no header row after the version line" }
    if {![llength $rows]} { ::impulse::util::fail 1125 "$path:$n: no measurement rows" }
    return $rows
}

# check_header PATH LN FIELDS -- the header row's column names, checked: each known, none
# twice, site/vdd_V/temp_C present, and at least one of ring_period_ns and ring_freq_MHz.
proc ::impulse::silicon::check_header {path ln fields} {
    variable columns
    set seen {}
    foreach f $fields {
        if {![dict exists $columns $f]} {
            ::impulse::util::fail 1126 "$path:$ln: field $f: unknown column (known: [join [dict keys $columns] {, }])"
        }
        if {$f in $seen} { ::impulse::util::fail 1126 "$path:$ln: field $f: column given twice" }
        lappend seen $f
    }
    foreach req {site vdd_V temp_C} {
        if {$req ni $fields} { ::impulse::util::fail 1126 "$path:$ln: field $req: missing column" }
    }
    if {"ring_period_ns" ni $fields && "ring_freq_MHz" ni $fields} {
        ::impulse::util::fail 1126 "$path:$ln: field ring_period_ns: missing column (one of ring_period_ns, ring_freq_MHz is required)"
    }
    return $fields
}
