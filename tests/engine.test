# Session engine: deck-hash cache, error paths, kit corners, worker pool, progress lines.
# Everything that runs ngspice uses sg13g2_inv_1 with one to three points per session
# (about a dozen sessions of ~0.2 s each; the whole file takes a few seconds).
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require impulse
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

testConstraint ngspice [llength [auto_execok ngspice]]

# Job folders and caches of this file go under a work folder of its own, removed at the end.
# (kit::root sets PDK_ROOT where unset; inputs_hash is computed once here, before any
# test swaps PDK_ROOT for a fake kit.)
set engine_real_kit [impulse::kit::root]
impulse::kit::inputs_hash
set engine_saved_env {}
foreach v {IMPULSE_WORK IMPULSE_CACHE PDK_ROOT PATH} {
    if {[info exists ::env($v)]} { dict set engine_saved_env $v $::env($v) }
}
set engine_work [file join $::impulse::root work test-engine-[pid]]
set ::env(IMPULSE_WORK) $engine_work

set inv [dict merge [impulse::cell::get sg13g2_inv_1] {name sg13g2_inv_1}]

# inv_job POINTS TAG -- an inv_1 A->Y rise session job at POINTS ({slew load} pairs).
proc inv_job {points tag} {
    impulse::char::arc_job $::inv tt 0 rise $points .$tag
}

# fresh_cache NAME -- point the engine at an empty cache folder.
proc fresh_cache {name} {
    set d [file join $::engine_work cache-$name]
    file delete -force $d
    set ::env(IMPULSE_CACHE) $d
    return $d
}

# without_ngspice SCRIPT -- run SCRIPT with a PATH that holds no ngspice (auto_execok's
# memory cleared so the engine looks again); PATH is restored afterwards.
proc without_ngspice {script} {
    set old $::env(PATH)
    set ::env(PATH) [file join $::engine_work empty-bin]
    file mkdir $::env(PATH)
    array unset ::auto_execs
    try {
        return [uplevel 1 $script]
    } finally {
        set ::env(PATH) $old
        array unset ::auto_execs
    }
}

# set_deck JOB OLD NEW -- the job with one exact piece of its deck replaced (must be present).
proc set_deck {job old new} {
    set deck [dict get $job deck]
    if {[string first $old $deck] < 0} { error "test setup: '$old' not in the deck" }
    dict set job deck [string map [list $old $new] $deck]
    return $job
}

# --- deck hash -------------------------------------------------------------------------

test engine-1.1 {deck hash is stable across runs (same key in a separate tclsh)} -body {
    set job [inv_job {{1e-11 1e-15}} hash]
    set here [impulse::engine::key [dict get $job deck]]
    set script [file join $engine_work key.tcl]
    impulse::util::write_atomic $script [string map [list @LIB@ [file join $::impulse::root lib]] {
        lappend auto_path @LIB@
        package require impulse
        set d [dict merge [impulse::cell::get sg13g2_inv_1] {name sg13g2_inv_1}]
        puts [impulse::engine::key [dict get [impulse::char::arc_job $d tt 0 rise {{1e-11 1e-15}} .hash] deck]]
    }]
    set there [string trim [exec [info nameofexecutable] $script]]
    list [string equal $here $there] [regexp {^[0-9a-f]{64}$} $here]
} -result {1 1}

test engine-1.2 {deck hash changes with any one-character change of the deck} -body {
    set deck [dict get [inv_job {{1e-11 1e-15}} hash] deck]
    set k0 [impulse::engine::key $deck]
    set same {}
    # first character, one in the netlist, one in the control block, the last character
    foreach i [list 0 [string first vvdd $deck] [string first "tran " $deck] [expr {[string length $deck] - 1}]] {
        set c [string index $deck $i]
        set changed [string replace $deck $i $i [expr {$c eq "x" ? "y" : "x"}]]
        if {[impulse::engine::key $changed] eq $k0} { lappend same $i }
    }
    # one character appended (a trailing space)
    if {[impulse::engine::key "$deck "] eq $k0} { lappend same end+1 }
    set same
} -result {}

test engine-1.3 {deck hash changes with the kit inputs hash} -setup {
    set saved $::impulse::kit::inputs_hash
} -body {
    set deck [dict get [inv_job {{1e-11 1e-15}} hash] deck]
    set k0 [impulse::engine::key $deck]
    set ::impulse::kit::inputs_hash [string map {a b b a} $saved]
    string equal $k0 [impulse::engine::key $deck]
} -cleanup {
    set ::impulse::kit::inputs_hash $saved
} -result 0

# A fake kit under work/: symlinks to the real files, so one of them can be swapped.
proc fake_kit {name} {
    set real [impulse::kit::root]
    set fake [file join $::engine_work $name ihp-sg13g2]
    file delete -force [file dirname $fake]
    foreach sub {libs.tech/ngspice/models libs.tech/ngspice/osdi libs.ref/sg13g2_stdcell/spice libs.ref/sg13g2_stdcell/lib} {
        file mkdir [file join $fake $sub]
    }
    set files [list libs.tech/ngspice/.spiceinit libs.tech/ngspice/models/cornerMOSlv.lib \
        libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]
    foreach f [glob -directory [file join $real libs.tech ngspice models] -tails sg13g2_moslv_*.lib] { lappend files libs.tech/ngspice/models/$f }
    foreach f [glob -directory [file join $real libs.tech ngspice osdi] -tails *.osdi] { lappend files libs.tech/ngspice/osdi/$f }
    foreach f [glob -directory [file join $real libs.ref sg13g2_stdcell lib] -tails *.lib] { lappend files libs.ref/sg13g2_stdcell/lib/$f }
    foreach f $files { file link -symbolic [file join $fake $f] [file join $real $f] }
    return $fake
}

test engine-1.4 {the kit inputs hash follows the model files (one swapped in a fake kit)} -setup {
    set saved $::impulse::kit::inputs_hash
    set fake [fake_kit kit-hash]
} -body {
    set ::env(PDK_ROOT) [file dirname $fake]
    unset ::impulse::kit::inputs_hash
    set h1 [impulse::kit::inputs_hash]
    unset ::impulse::kit::inputs_hash
    set stable [string equal $h1 [impulse::kit::inputs_hash]]
    # swap one model library for another file of the kit
    set f [file join $fake libs.tech ngspice models sg13g2_moslv_mod.lib]
    file delete $f
    file link -symbolic $f [file join $engine_real_kit libs.tech ngspice models sg13g2_moslv_parm.lib]
    unset ::impulse::kit::inputs_hash
    set h2 [impulse::kit::inputs_hash]
    list $stable [string equal $h1 $h2]
} -cleanup {
    set ::env(PDK_ROOT) [dict get $engine_saved_env PDK_ROOT]
    set ::impulse::kit::inputs_hash $saved
    file delete -force [file dirname $fake]
} -result {1 0}

# --- cache -----------------------------------------------------------------------------

# no_sessions SCRIPT -- run SCRIPT with the engine's session launcher replaced by one that
# fails, so only the cache can answer (the cache key needs the ngspice binary on PATH).
proc no_sessions {script} {
    rename ::impulse::engine::start ::impulse::engine::start_real
    proc ::impulse::engine::start {job} { ::impulse::util::fail 0506 "test: session started for [dict get $job deckfile]" }
    try {
        return [uplevel 1 $script]
    } finally {
        rename ::impulse::engine::start {}
        rename ::impulse::engine::start_real ::impulse::engine::start
    }
}

test engine-2.1 {a cache hit runs no ngspice; a changed deck is simulated again} -constraints ngspice -setup {
    fresh_cache hit
    dict set impulse::engine::stats ran 0
    dict set impulse::engine::stats cached 0
} -body {
    set job [inv_job {{1e-11 1e-15} {5e-11 5e-15}} cache]
    set r1 [impulse::engine::run_jobs [list $job] -j 1]
    # second run with no session allowed: only the cache can answer
    set r2 [no_sessions { impulse::engine::run_jobs [list $job] -j 1 }]
    # the same job with one character changed must start a session (and so fail here)
    set changed [set_deck $job "cload_Y Y 0 1e-15" "cload_Y Y 0 2e-15"]
    set rc [no_sessions { catch { impulse::engine::run_jobs [list $changed] -j 1 } msg }]
    list [string equal $r1 $r2] [dict get $impulse::engine::stats ran] [dict get $impulse::engine::stats cached] \
        [expr {[dict size [dict get $r1 [dict get $job id]]] == [llength [dict get $job names]]}] $rc [string match "IMPULSE-0506 test: session started*" $msg]
} -match glob -errorOutput * -result {1 1 1 1 1 1}

test engine-2.2 {without ngspice on PATH a run is one line, before any session} -constraints ngspice -setup {
    fresh_cache nongspice
} -body {
    set job [inv_job {{1e-11 1e-15}} nongspice]
    without_ngspice { impulse::engine::run_jobs [list $job] -j 1 }
} -returnCodes error -result {IMPULSE-0113 ngspice not found on PATH}

# --- errors ----------------------------------------------------------------------------

test engine-3.1 {a .meas that never triggers is an error naming the deck and the point, not a value} -constraints ngspice -setup {
    fresh_cache meas
} -body {
    set job [inv_job {{1e-11 1e-15} {5e-11 5e-15}} meas]
    # point 1's transition target at 1.5 V: the output (0..1.2 V) never crosses it
    set deck [dict get $job deck]
    if {![regsub -line {^(meas tran p1_tran .* targ v\(Y\) val=)0\.96 } $deck {\11.5 } deck]} { error "test setup: no p1_tran meas" }
    dict set job deck $deck
    set rc [catch { impulse::engine::run_jobs [list $job] -j 1 } msg]
    set deckfile [file join $engine_work jobs [dict get $job id] deck.sp]
    list $rc [string first $deckfile [regsub {^IMPULSE-[0-9]{4} } $msg {}]] [regexp {p1_tran} $msg] [regexp {measure} $msg] \
        [file exists [impulse::engine::cache_path [impulse::engine::key [dict get $job deck]]]]
} -match glob -errorOutput * -result {1 0 1 1 0}

test engine-3.2 {a transient that aborts (singular matrix, timestep too small) is an error} -constraints ngspice -setup {
    fresh_cache abort
} -body {
    # a second supply in parallel with vvdd at another voltage: no operating point exists
    set job [set_deck [inv_job {{1e-11 1e-15}} abort] "vvss vss 0 0" "vvss vss 0 0\nvclash vdd 0 1.0"]
    set rc [catch { impulse::engine::run_jobs [list $job] -j 1 } msg]
    list $rc [string match "IMPULSE-050? [file join $engine_work jobs [dict get $job id] deck.sp]: ngspice*" $msg] \
        [regexp -nocase {timestep too small|aborted} $msg]
} -match glob -errorOutput * -result {1 1 1}

test engine-3.3 {a non-zero ngspice exit is an error even when every result line was printed} -constraints ngspice -setup {
    fresh_cache exit
} -body {
    set job [set_deck [inv_job {{1e-11 1e-15}} exit] "\nquit\n" "\nquit 1\n"]
    set rc [catch { impulse::engine::run_jobs [list $job] -j 1 } msg]
    set log [impulse::util::read_file [file join $engine_work jobs [dict get $job id] deck.log]]
    list $rc [regexp {RESULT p0_delay \S} $log] [string match "*deck.sp: ngspice failed*" $msg]
} -match glob -errorOutput * -result {1 1 1}

test engine-3.4 {unknown cell: one-line error from the characteriser, before any run} -body {
    impulse::char::characterise {sg13g2_nosuch_1} tt -j 1
} -returnCodes error -result {IMPULSE-0306 unknown cell 'sg13g2_nosuch_1' (no cells/sg13g2_nosuch_1.tcl)}

test engine-3.5 {unknown corner: one-line error} -body {
    impulse::kit::corner xx
} -returnCodes error -result {IMPULSE-0206 unknown corner 'xx' (known: ff, ff_1p65V, ss, ss_1p35V, tt, tt_1p50V)}

test engine-3.6 {the CLI prints an unknown corner as one line and exits 1} -body {
    set rc [catch {exec [info nameofexecutable] [file join $::impulse::root bin impulse] characterise -corner zz sg13g2_inv_1} msg opts]
    list $rc [lindex [dict get $opts -errorcode] 0] [lindex [dict get $opts -errorcode] end] [llength [split [string trim $msg] \n]] $msg
} -result {1 CHILDSTATUS 1 1 {impulse: IMPULSE-0206 unknown corner 'zz' (known: ff, ff_1p65V, ss, ss_1p35V, tt, tt_1p50V)}}

# --- corners -----------------------------------------------------------------------------

test engine-4.1 {corners are read from cornerMOSlv.lib and include mos_tt, mos_ss, mos_ff} -body {
    set c [impulse::kit::corners]
    list [expr {"mos_tt" in $c}] [expr {"mos_ss" in $c}] [expr {"mos_ff" in $c}] [expr {[llength $c] >= 3}]
} -result {1 1 1 1}

test engine-4.2 {tt/ss/ff map to the model section, voltage and temperature of the shipped headers} -body {
    lmap n {tt ss ff} {
        set c [impulse::kit::corner $n]
        list [dict get $c model] [dict get $c liberty] [dict get $c voltage] [dict get $c temperature]
    }
} -result {{mos_tt typ_1p20V_25C 1.2 25} {mos_ss slow_1p08V_125C 1.08 125} {mos_ff fast_1p32V_m40C 1.32 -40}}

test engine-4.3 {voltage and temperature come from the header text, not from the file name} -setup {
    set saved_hash $::impulse::kit::inputs_hash
    set fake [fake_kit kit-header]
    # our own minimal header, written in place of the typical corner's Liberty
    set lib [file join $fake libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    file delete $lib
    impulse::util::write_atomic $lib "library (x) {\n  operating_conditions (x) {\n    process : 1;\n    temperature : 77;\n    voltage : 0.9;\n  }\n  cell (y) {\n  }\n}\n"
} -body {
    set ::env(PDK_ROOT) [file dirname $fake]
    set c [impulse::kit::corner tt]
    list [dict get $c voltage] [dict get $c temperature]
} -cleanup {
    set ::env(PDK_ROOT) [dict get $engine_saved_env PDK_ROOT]
    set ::impulse::kit::inputs_hash $saved_hash
    file delete -force [file dirname $fake]
} -result {0.9 77}

test engine-4.4 {the corner's temperature and voltage reach the deck} -body {
    set deck [dict get [impulse::char::arc_job $inv ss 0 rise {{1e-11 1e-15}} .ss] deck]
    list [regexp -line {^\.temp 125$} $deck] [regexp -line {^vvdd \S+ 0 1.08$} $deck] [regexp -line {^\.lib cornerMOSlv.lib mos_ss$} $deck]
} -result {1 1 1}

# --- pool and progress ----------------------------------------------------------------

test engine-5.1 {the pool runs N>1 sessions at once, reports every job, one progress line each} -constraints ngspice -setup {
    fresh_cache pool
    variable peak 0
    rename ::impulse::engine::start ::impulse::engine::start_orig
    proc ::impulse::engine::start {job} {
        ::impulse::engine::start_orig $job
        set ::peak [expr {max($::peak, $::impulse::engine::running)}]
    }
} -body {
    # three different decks (jobs with equal decks run once: engine-6.1)
    set jobs [lmap t {a b c} l {1e-15 2e-15 3e-15} { inv_job [list [list 1e-11 $l]] pool$t }]
    set res [impulse::engine::run_jobs $jobs -j 3]
    list $peak [lsort [dict keys $res]] [lmap j $jobs { string is double -strict [dict get $res [dict get $j id] p0_delay] }]
} -cleanup {
    rename ::impulse::engine::start {}
    rename ::impulse::engine::start_orig ::impulse::engine::start
} -match glob -errorOutput * \
  -result {3 {sg13g2_inv_1.tt.arc0.rise.poola sg13g2_inv_1.tt.arc0.rise.poolb sg13g2_inv_1.tt.arc0.rise.poolc} {1 1 1}}

test engine-5.2 {-j 1 never runs two sessions at once} -constraints ngspice -setup {
    fresh_cache pool1
    variable peak 0
    rename ::impulse::engine::start ::impulse::engine::start_orig
    proc ::impulse::engine::start {job} {
        ::impulse::engine::start_orig $job
        set ::peak [expr {max($::peak, $::impulse::engine::running)}]
    }
} -body {
    set jobs [lmap t {a b} l {1e-15 2e-15} { inv_job [list [list 1e-11 $l]] pool1$t }]
    set n [dict size [impulse::engine::run_jobs $jobs -j 1]]
    list $peak $n
} -cleanup {
    rename ::impulse::engine::start {}
    rename ::impulse::engine::start_orig ::impulse::engine::start
} -match glob -errorOutput * -result {1 2}

test engine-5.3 {progress: one stderr line per finished job with cell, job, points, status, elapsed} -constraints ngspice -setup {
    fresh_cache progress
} -body {
    set jobs [list [inv_job {{1e-11 1e-15} {5e-11 5e-15}} proga] [inv_job {{1e-11 2e-15}} progb]]
    impulse::engine::run_jobs $jobs -j 2
    # the same jobs again: both answered from the cache, and still reported
    impulse::engine::run_jobs $jobs -j 2
    return ok
} -match regexp -errorOutput {^sg13g2_inv_1 +Y<-A rise +[12] points +[0-9.]+s +\[[12]/2\] +[0-9.]+ s elapsed
sg13g2_inv_1 +Y<-A rise +[12] points +[0-9.]+s +\[[12]/2\] +[0-9.]+ s elapsed
sg13g2_inv_1 +Y<-A rise +2 points +cached +\[1/2\] +[0-9.]+ s elapsed
sg13g2_inv_1 +Y<-A rise +1 points +cached +\[2/2\] +[0-9.]+ s elapsed
$} -result ok

test engine-5.4 {-j must be a positive integer} -body {
    impulse::engine::run_jobs {} -j 0
} -returnCodes error -result {IMPULSE-0503 -j must be a positive integer, got '0'}

# --- clean-up ---------------------------------------------------------------------------
foreach v {IMPULSE_WORK IMPULSE_CACHE} {
    if {[dict exists $engine_saved_env $v]} { set ::env($v) [dict get $engine_saved_env $v] } else { unset -nocomplain ::env($v) }
}
file delete -force $engine_work
cleanupTests
