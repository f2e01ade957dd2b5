# Silicon import: the v1 CSV format of docs/silicon-format.md, its SI dicts and every error path.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require impulse
source [file join $here helpers.tcl]
set cases [file join $here cases silicon]

# sil_error NAME -- the error of reading cases/silicon/NAME.csv, with the folder stripped.
proc sil_error {name} {
    set path [file join $::cases $name.csv]
    if {![catch {impulse::silicon::read $path} msg]} { return "no error" }
    return [string map [list "$::cases/" ""] $msg]
}

set ex [impulse::silicon::read [file join $cases example.csv]]

test silicon-1.1 {example: three rows, site ids and line numbers} -body {
    lmap r $ex { list [dict get $r site] [dict get $r line] }
} -result {{W3-D12 5} {W3-D14 6} {W3-D14@1.08V 7}}

test silicon-1.2 {example: ring period in s and frequency in Hz, one derived from the other} -body {
    concat {*}[lmap r $ex { list [dict get $r ring_period] [dict get $r ring_freq] }]
} -match numbers -result {2e-9 5e8 2.083e-9 4.80077e8 2.42424e-9 4.125e8}

test silicon-1.3 {example: divider frequencies in Hz on the first die only} -body {
    list [lmap k {div1_freq div2_freq div3_freq div4_freq} { dict get [lindex $ex 0] $k }] \
        [dict exists [lindex $ex 1] div1_freq] [dict exists [lindex $ex 2] div1_freq]
} -match glob -result {{250000000.0 125000000.0 62500000.0 31250000.0} 0 0}

test silicon-1.4 {example: currents in A, power in W, empty optional columns absent} -body {
    set a [lindex $ex 0]; set b [lindex $ex 1]
    list [dict get $a idd_ring] [dict get $a idd_div] [dict get $b p_ring] \
        [expr {[dict exists $a p_ring] || [dict exists $b idd_ring] || [dict exists [lindex $ex 2] p_ring]}]
} -match numbers -result {180.5e-6 42e-6 210e-6 0}

test silicon-1.5 {example: quoted notes keep their comma; vdd and temp} -body {
    set a [lindex $ex 0]
    list [dict get $a notes] [dict get [lindex $ex 2] vdd] [dict get $a temp] [dict get [lindex $ex 2] notes]
} -result {{probe card B, ring and divider} 1.08 25.0 {}}

test silicon-2.1 {missing version line} -body { sil_error bad_noversion } \
    -result {IMPULSE-1120 bad_noversion.csv:1: missing version line '# impulse-ledger silicon v1' (got 'site,vdd_V,temp_C,ring_period_ns,notes')}
test silicon-2.2 {unknown version} -body { sil_error bad_version } \
    -result {IMPULSE-1120 bad_version.csv:1: unknown format version 'v2' (this reader knows v1)}
test silicon-2.3 {unknown column} -body { sil_error bad_unknown_column } \
    -match glob -result {IMPULSE-1126 bad_unknown_column.csv:2: field vdd_mV: unknown column (known: site, vdd_V,*}
test silicon-2.4 {missing required column} -body { sil_error bad_missing_column } \
    -result {IMPULSE-1126 bad_missing_column.csv:2: field vdd_V: missing column}
test silicon-2.5 {neither ring column} -body { sil_error bad_missing_ring } \
    -result {IMPULSE-1126 bad_missing_ring.csv:2: field ring_period_ns: missing column (one of ring_period_ns, ring_freq_MHz is required)}
test silicon-2.6 {non-numeric field, on the right line} -body { sil_error bad_number } \
    -result {IMPULSE-1122 bad_number.csv:4: field vdd_V: 'abc' is not a number}
test silicon-2.7 {zero period} -body { sil_error bad_zero_period } \
    -result {IMPULSE-1122 bad_zero_period.csv:3: field ring_period_ns: '0' must be > 0}
test silicon-2.8 {negative divider frequency} -body { sil_error bad_negative_freq } \
    -result {IMPULSE-1122 bad_negative_freq.csv:3: field div2_freq_MHz: '-125' must be > 0}
test silicon-2.9 {period and frequency 0.2% apart; the consistent row above passes} -body { sil_error bad_inconsistent } \
    -result {IMPULSE-1124 bad_inconsistent.csv:4: field ring_freq_MHz: 499.0 MHz disagrees with ring_period_ns 2.000 ns by 0.200% (limit 0.1%)}
test silicon-2.10 {duplicate site id} -body { sil_error bad_duplicate } \
    -result {IMPULSE-1123 bad_duplicate.csv:4: field site: duplicate site id 'd1' (first on line 3)}
test silicon-2.11 {wrong number of fields (unquoted comma in notes)} -body { sil_error bad_fieldcount } \
    -result {IMPULSE-1121 bad_fieldcount.csv:3: row has 6 fields, header has 5}
test silicon-2.12 {both ring columns present but both empty} -body { sil_error bad_no_period_value } \
    -result {IMPULSE-1124 bad_no_period_value.csv:3: field ring_period_ns: empty, and ring_freq_MHz empty too (one is required)}

test silicon-2.13 {a file that does not exist} -body {
    impulse::silicon::read [file join $cases no_such.csv]
} -returnCodes error -match glob -result {*no_such.csv: file not found or not readable}

cleanupTests
