# Robustness (issue 15): bad input, hung or lying simulators, a cache that must prove itself,
# full or read-only folders, the list of unmet figures and releases. Each probe of the issue is
# a test asserting the one-line error and that nothing written before changed (files compared
# byte for byte before and after). Fake simulators are shell scripts named ngspice under
# tests/cases/robust/<probe>/, put first on PATH; those that lie run the real ngspice
# (IMPULSE_REAL_NGSPICE) and alter its output. Sessions are sg13g2_inv_1 at one or two points.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require impulse
source [file join $here helpers.tcl]

testConstraint ngspice [llength [auto_execok ngspice]]

set rb_cases [file join $here cases robust]
set rb_saved {}
foreach v {IMPULSE_WORK IMPULSE_CACHE PATH PDK_ROOT IMPULSE_REAL_NGSPICE IMPULSE_FAKE_MARK} {
    if {[info exists ::env($v)]} { dict set rb_saved $v $::env($v) }
}
set rb_work [file join $::impulse::root work test-robust-[pid]]
file delete -force $rb_work
set ::env(IMPULSE_WORK) $rb_work
set ::env(IMPULSE_CACHE) [file join $rb_work cache]
impulse::kit::root
set ::env(IMPULSE_REAL_NGSPICE) [lindex [auto_execok ngspice] 0]
set ::env(IMPULSE_FAKE_MARK) [file join $rb_work fake-ran]

set inv [dict merge [impulse::cell::get sg13g2_inv_1] {name sg13g2_inv_1}]
# inv_job POINTS TAG -- an inv_1 A->Y rise session job at POINTS ({slew load} pairs).
proc inv_job {points tag} { impulse::char::arc_job $::inv tt 0 rise $points .$tag }

# with_fake NAME SCRIPT -- SCRIPT with tests/cases/robust/NAME first on PATH.
proc with_fake {name script} {
    set old $::env(PATH)
    set ::env(PATH) [file join $::rb_cases $name]:$old
    array unset ::auto_execs
    try {
        return [uplevel 1 $script]
    } finally {
        set ::env(PATH) $old
        array unset ::auto_execs
    }
}

# snapshot DIR -- every file under DIR with its bytes, sorted: two snapshots are equal only if
# no file was added, removed or changed.
proc snapshot {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *]] {
        if {[file isdirectory $f]} { lappend out {*}[snapshot $f]; continue }
        set h [open $f rb]; lappend out $f [read $h]; close $h
    }
    return $out
}

# run1 JOB -- run one job at -j 1; returns {rc message}.
proc run1 {job} {
    set rc [catch { impulse::engine::run_jobs [list $job] -j 1 } msg]
    return [list $rc $msg]
}

# lines TEXT -- the number of lines of TEXT (an error message must be one).
proc lines {text} { llength [split [string trim $text] \n] }

# deckfile JOB -- where the engine writes JOB's deck.
proc deckfile {job} { file join $::rb_work jobs [dict get $job id] deck.sp }

# A repository copy for the command-line probes (bin, lib, cells, corners, templates, liberty,
# scripts, reports): its liberty/ and reports/ are what "written before" means there.
set rb_repo [file join $rb_work repo]
file mkdir $rb_repo
foreach d {bin lib cells corners templates liberty scripts reports UNMET.md Makefile} {
    file copy [file join $::impulse::root $d] [file join $rb_repo $d]
}

# run_tool ARGS -- exec ARGS with stderr merged; returns {exit-status output} (without the
# line Tcl's exec adds for a non-zero exit).
proc run_tool {args} {
    set rc [catch { exec {*}$args 2>@1 } out opts]
    if {$rc && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} { set rc [lindex [dict get $opts -errorcode] 2] }
    return [list $rc [string trim [regsub {\n?child process exited abnormally$} $out {}]]]
}

# cli ARGS -- run the copy's bin/impulse; returns {rc output}.
proc cli {args} { run_tool [info nameofexecutable] [file join $::rb_repo bin impulse] {*}$args }

# --- hung simulator ------------------------------------------------------------------------

# alive_fakes DIR -- the fake hung session's processes (ids written in DIR) still running.
proc alive_fakes {dir} {
    set alive {}
    foreach f {ngspice.pid sleep.pid} {
        set p [string trim [impulse::util::read_file [file join $dir $f]]]
        # gone, or a zombie waiting for its parent to reap it; the id may already belong to
        # another process on a busy machine, so the command line must be the fake's
        if {![catch {
            set cmd [string map {"\0" " "} [impulse::util::read_file /proc/$p/cmdline]]
            set stat [impulse::util::read_file /proc/$p/stat]
        }] && [regexp {robust/sleep/ngspice|sleep 600} $cmd]} {
            set state [lindex [string range $stat [expr {[string last ) $stat] + 2}] end] 0]
            if {$state ni {Z X}} { lappend alive "$f $p $state $cmd" }
        }
    }
    return $alive
}

test robust-1.1 {a hung ngspice is killed at its time limit with everything it started, reported with its deck, not cached} -constraints ngspice -setup {
    set saved [list $impulse::engine::LIMIT_BASE $impulse::engine::LIMIT_PER_POINT]
    set impulse::engine::LIMIT_BASE 1
    set impulse::engine::LIMIT_PER_POINT 0.5
    set before [snapshot $::env(IMPULSE_CACHE)]
} -body {
    set job [inv_job {{1e-11 1e-15}} hang]
    lassign [with_fake sleep { run1 $job }] rc msg
    set dir [file dirname [deckfile $job]]
    # SIGKILL is delivered asynchronously: on a loaded machine a killed process can take a
    # moment to be scheduled and die, so look for up to 5 s
    for {set try 0} {$try < 50} {incr try} {
        if {![llength [alive_fakes $dir]]} break
        after 100
    }
    list $rc [lines $msg] [string match "IMPULSE-0507 [deckfile $job]: ngspice session ran past its time limit of 1.5 s (1 points); killed*" $msg] \
        [alive_fakes $dir] [string equal $before [snapshot $::env(IMPULSE_CACHE)]] \
        [regexp {killed after 1.5 s} [impulse::util::read_file [file join $dir deck.log]]]
} -cleanup {
    lassign $saved impulse::engine::LIMIT_BASE impulse::engine::LIMIT_PER_POINT
} -match glob -errorOutput * -result {1 1 1 {} 1 1}

test robust-1.2 {the time limit follows the points of the session: base + per point} -body {
    list [impulse::engine::limit [dict create deck {} points 9]] [impulse::engine::limit [dict create deck "tran 1 2\ntran 1 2\n"]]
} -result {1020 320}

# --- lying simulators: every result checked before acceptance, nothing failed cached ------

foreach {n fake num what} {
    2.1 nan      0513 {result 'p0_tran' is not a number: 'nan'}
    2.2 negative 0515 {result p0_delay = -1.0E-10 s: a delay must be above -8.33333e-12 s (half the input ramp before its 50% point) and below the session window*}
    2.3 repeat   0514 {result 'p0_delay' printed twice (lines * and *)}
    2.4 cut      0512 {output cut inside a RESULT line: 'RESULT p1_*'}
    2.5 exponent 0513 {result 'p0_delay' is not a number: '*E-?'}
} {
    test robust-$n "a $fake result is a one-line error naming the deck; nothing is cached" -constraints ngspice -setup {
        set before [snapshot $::env(IMPULSE_CACHE)]
    } -body {
        set job [inv_job {{1e-11 1e-15} {5e-11 5e-15}} $fake]
        lassign [with_fake $fake { run1 $job }] rc msg
        list $rc [lines $msg] [string match "IMPULSE-$num [deckfile $job]: $what" $msg] [string equal $before [snapshot $::env(IMPULSE_CACHE)]]
    } -match glob -errorOutput * -result {1 1 1 1}
}

test robust-2.6 {after a lying run, the real ngspice simulates the deck afresh (the key covers the binary)} -constraints ngspice -body {
    set job [inv_job {{1e-11 1e-15} {5e-11 5e-15}} nan]
    set kfake [with_fake nan { impulse::engine::key [dict get $job deck] }]
    set kreal [impulse::engine::key [dict get $job deck]]
    set ran [dict get $impulse::engine::stats ran]
    set res [dict get [impulse::engine::run_jobs [list $job] -j 1] [dict get $job id]]
    list [string equal $kfake $kreal] [expr {[dict get $impulse::engine::stats ran] - $ran}] \
        [string is double -strict [dict get $res p0_tran]] [expr {[dict get $res p0_delay] > 0}]
} -match glob -errorOutput * -result {0 1 1 1}

test robust-2.9 {a stderr note written while a RESULT line is half out cannot split it: the streams are read apart} -constraints ngspice -body {
    set job [inv_job {{1e-11 1e-15} {5e-11 5e-15}} interleave]
    set kreal [impulse::engine::key [dict get $job deck]]
    set res [dict get [with_fake interleave { impulse::engine::run_jobs [list $job] -j 1 }] [dict get $job id]]
    set log [impulse::util::read_file [file rootname [deckfile $job]].log]
    # the same results as the real ngspice's (run afresh under the key of the real binary)
    file delete -force [impulse::engine::cache_path $kreal]
    set real [dict get [impulse::engine::run_jobs [list $job] -j 1] [dict get $job id]]
    list [string equal $res $real] [regexp -line {^Note: Starting dynamic gmin stepping$} $log] \
        [regexp {RESULT \S+Note} $log]
} -match glob -errorOutput * -result {1 1 0}

test robust-2.8 {range checks: a delay may be negative at a slow edge, down to half the input ramp before its 50% point} -setup {
    set deck [file join $rb_work ranges2 deck.sp]
    impulse::util::write_atomic $deck "vvdd vsup 0 1.2\n.control\n* point 0: slew 2.5074e-09 load 5.4993e-15\ntran 1e-12 9e-09\n.endc\n"
} -body {
    lmap res {{p0_delay -3.8e-13 p0_tran 3.8e-10} {p0_delay -2.2e-09 p0_tran 3.8e-10} {p0_delay 1e-10 p0_tran -1e-12}} {
        if {[catch {impulse::run::check_ranges $deck $res} msg]} { string map [list $deck DECK] $msg } else { string cat ok }
    }
} -result {ok {IMPULSE-0515 DECK: result p0_delay = -2.2e-09 s: a delay must be above -2.0895e-09 s (half the input ramp before its 50% point) and below the session window (session window 9e-09 s)} {IMPULSE-0515 DECK: result p0_tran = -1e-12 s: a transition must be positive and below the session window (session window 9e-09 s)}}

test robust-2.7 {range checks: a delay beyond the session window, a pin charge of 1 uF, a window energy of 1 J} -setup {
    set deck [file join $rb_work ranges deck.sp]
    impulse::util::write_atomic $deck "vvdd vsup 0 1.2\n.control\ntran 1e-12 5e-09\n.endc\n"
} -body {
    lmap res {
        {p0_delay 6e-09}
        {p0_tran 0}
        {qrise -1.2e-06}
        {w_y1 0 w_y2 0.1 w_yi 0 w_qi 1}
        {p0_delay 1e-10 p0_tran 2e-11 qrise -1.2e-15 w_y1 0 w_y2 0.1 w_yi 0 w_qi 8e-15}
    } {
        if {[catch {impulse::run::check_ranges $deck $res} msg]} { string map [list $deck DECK] $msg } else { string cat ok }
    }
} -result {{IMPULSE-0515 DECK: result p0_delay = 6e-09 s: a delay must be positive and below the session window (session window 5e-09 s)} {IMPULSE-0515 DECK: result p0_tran = 0 s: a transition must be positive and below the session window (session window 5e-09 s)} {IMPULSE-0516 DECK: result qrise = -1.2e-06 C: pin capacitance 1e-06 F outside [1e-17, 1e-12] F} {IMPULSE-0517 DECK: result w_qi = 1 C: window energy 1.2 J beyond +-1e-11 J} ok}

# --- a cache that proves itself ---------------------------------------------------------------

test robust-3.1 {a cache entry with a flipped digit is re-run with a one-line note; the entry comes back as it was} -constraints ngspice -body {
    set job [inv_job {{1e-11 1e-15} {5e-11 5e-15}} flip]
    set r1 [impulse::engine::run_jobs [list $job] -j 1]
    set cpath [impulse::engine::cache_path [impulse::engine::key [dict get $job deck]]]
    set good [impulse::util::read_file $cpath]
    # flip one digit of the first delay value
    regexp -indices {RESULT p0_delay [0-9.]*?([1-8])} $good -> at
    set bad [string replace $good [lindex $at 0] [lindex $at 0] [expr {[string index $good [lindex $at 0]] + 1}]]
    impulse::util::write_atomic $cpath $bad
    set ran [dict get $impulse::engine::stats ran]
    set r2 [impulse::engine::run_jobs [list $job] -j 1]
    list [string equal $r1 $r2] [expr {[dict get $impulse::engine::stats ran] - $ran}] \
        [string equal $good [impulse::util::read_file $cpath]] [string equal $good $bad]
} -match glob -errorOutput "*\nengine: *.res: damaged cache entry (checksum mismatch), re-running [file join $rb_work jobs sg13g2_inv_1.tt.arc0.rise.flip deck.sp]\n*" -result {1 1 1 0}

test robust-3.2 {an entry without its checksum line (older format, or cut) is re-run too} -constraints ngspice -body {
    set job [inv_job {{1e-11 1e-15}} nosum]
    impulse::engine::run_jobs [list $job] -j 1
    set cpath [impulse::engine::cache_path [impulse::engine::key [dict get $job deck]]]
    set good [impulse::util::read_file $cpath]
    impulse::util::write_atomic $cpath [regsub {SHA256 [0-9a-f]+\n$} $good {}]
    set ran [dict get $impulse::engine::stats ran]
    impulse::engine::run_jobs [list $job] -j 1
    list [expr {[dict get $impulse::engine::stats ran] - $ran}] [string equal $good [impulse::util::read_file $cpath]]
} -match glob -errorOutput {*damaged cache entry (no checksum line)*} -result {1 1}

test robust-3.3 {jobs with the same deck in one call run one session; the second gets the first's results} -constraints ngspice -body {
    set a [inv_job {{2e-11 3e-15}} twina]
    set b [inv_job {{2e-11 3e-15}} twinb]
    set ran [dict get $impulse::engine::stats ran]
    set shared [dict get $impulse::engine::stats shared]
    set res [impulse::engine::run_jobs [list $a $b] -j 2]
    list [expr {[dict get $impulse::engine::stats ran] - $ran}] [expr {[dict get $impulse::engine::stats shared] - $shared}] \
        [string equal [dict get $res [dict get $a id]] [dict get $res [dict get $b id]]] [dict size $res]
} -match glob -errorOutput * -result {1 1 1 2}

# --- full disks, read-only folders, tmp files --------------------------------------------------

test robust-4.1 {disk full writing a session's log: the pool ends with a one-line error, the other job is cached, no tmp file left} -constraints ngspice -body {
    # loads of their own: decks no other test runs, so neither is answered from the cache
    set full [inv_job {{1e-11 1.7e-15}} full]
    set other [inv_job {{1e-11 2.7e-15}} fullother]
    set dir [file join $rb_work jobs [dict get $full id]]
    file mkdir $dir
    # the log's tmp file is /dev/full: writing it fails with "no space left on device"
    file link -symbolic [file join $dir deck.log.tmp.[pid]] /dev/full
    set rc [catch { impulse::engine::run_jobs [list $full $other] -j 2 } msg]
    list $rc [lines $msg] [string match "impulse-0104 [file join $dir deck.log]: cannot write: *no space left on device*" [string tolower $msg]] \
        [glob -nocomplain -directory $dir *.tmp.*] \
        [file exists [impulse::engine::cache_path [impulse::engine::key [dict get $full deck]]]] \
        [file exists [impulse::engine::cache_path [impulse::engine::key [dict get $other deck]]]]
} -match glob -errorOutput * -result {1 1 1 {} 0 1}

test robust-4.2 {write_atomic on a full disk: one line, the old file unchanged, no tmp file} -setup {
    set d [file join $rb_work atomic]
    file mkdir $d
    set f [file join $d out.lib]
    impulse::util::write_atomic $f "old content\n"
    file link -symbolic $f.tmp.[pid] /dev/full
} -body {
    set rc [catch { impulse::util::write_atomic $f [string repeat x 100000] } msg]
    list $rc [lines $msg] [string match "IMPULSE-0104 $f: cannot write:*" $msg] [impulse::util::read_file $f] [glob -nocomplain -directory $d *.tmp.*]
} -result [list 1 1 1 "old content\n" {}]

test robust-4.3 {an output folder that is full: one line naming it, before any session} -setup {
    set d [file join $rb_work fullout]
    file mkdir $d
    file link -symbolic [file join $d .impulse-probe.[pid]] /dev/full
} -body {
    set rc [catch { impulse::util::check_writable $d } msg]
    list $rc [lines $msg] [string match "IMPULSE-0106 $d: output folder not writable: *" $msg] \
        [lsearch -all -inline -not -regexp [glob -nocomplain -directory $d -tails .* *] {^\.\.?$}]
} -result {1 1 1 {}}

test robust-4.4 {characterise into a read-only folder: one line naming it, no session, liberty/ unchanged} -body {
    set before [snapshot [file join $rb_repo liberty]]
    file delete -force $::env(IMPULSE_FAKE_MARK)
    # /sys is read-only for files everywhere (even for root, which chmod would not stop)
    lassign [with_fake record { cli characterise -j 1 -o /sys/kernel sg13g2_inv_1 }] rc out
    list $rc [lines $out] [string match "impulse: IMPULSE-0106 /sys/kernel: output folder not writable: *" $out] \
        [file exists $::env(IMPULSE_FAKE_MARK)] [string equal $before [snapshot [file join $rb_repo liberty]]]
} -result {1 1 1 0 1}

# --- bad input ------------------------------------------------------------------------------

# with_cell_file TEXT SCRIPT -- SCRIPT with the copy's cells/sg13g2_inv_1.tcl replaced by TEXT.
proc with_cell_file {text script} {
    set f [file join $::rb_repo cells sg13g2_inv_1.tcl]
    set orig [impulse::util::read_file $f]
    impulse::util::write_atomic $f $text
    try { return [uplevel 1 $script] } finally { impulse::util::write_atomic $f $orig }
}

test robust-5.1 {a description with swapped port order: one line, before any session, nothing written} -body {
    set before [snapshot [file join $rb_repo liberty]]
    set cache [snapshot $::env(IMPULSE_CACHE)]
    file delete -force $::env(IMPULSE_FAKE_MARK)
    set text [string map {"ports   {Y A VDD VSS}" "ports   {A Y VDD VSS}"} [impulse::util::read_file [file join $rb_repo cells sg13g2_inv_1.tcl]]]
    lassign [with_cell_file $text { with_fake record { cli characterise -j 1 sg13g2_inv_1 } }] rc out
    list $rc [lines $out] $out [file exists $::env(IMPULSE_FAKE_MARK)] \
        [string equal $before [snapshot [file join $rb_repo liberty]]] [string equal $cache [snapshot $::env(IMPULSE_CACHE)]]
} -result [list 1 1 "impulse: IMPULSE-0309 [file join $rb_repo cells sg13g2_inv_1.tcl]: ports {A Y VDD VSS} differ from the kit netlist's {Y A VDD VSS}" 0 1 1]

test robust-5.2 {a description with a Tcl syntax error: one line with file and line} -body {
    set before [snapshot [file join $rb_repo liberty]]
    set text "# inverter\n\nimpulse::cell::define sg13g2_inv_1 \{\n    ports \{Y A VDD VSS\n\}\n"
    lassign [with_cell_file $text { with_fake record { cli characterise -j 1 sg13g2_inv_1 } }] rc out
    list $rc [lines $out] $out [string equal $before [snapshot [file join $rb_repo liberty]]]
} -result [list 1 1 "impulse: IMPULSE-0307 [file join $rb_repo cells sg13g2_inv_1.tcl]:3: Tcl error in the cell description: missing close-brace" 1]

test robust-5.3 {cornerMOSlv.lib a folder: one line naming the path} -setup {
    set real [impulse::kit::root]
    set fake [file join $rb_work kitdir ihp-sg13g2]
    foreach sub {libs.tech/ngspice libs.ref} { file mkdir [file dirname [file join $fake $sub]] }
    file link -symbolic [file join $fake libs.ref] [file join $real libs.ref]
    file mkdir [file join $fake libs.tech ngspice models cornerMOSlv.lib]
    foreach f {.spiceinit osdi} { file link -symbolic [file join $fake libs.tech ngspice $f] [file join $real libs.tech ngspice $f] }
    foreach f [glob -directory [file join $real libs.tech ngspice models] -tails *] {
        if {$f ne "cornerMOSlv.lib"} { file link -symbolic [file join $fake libs.tech ngspice models $f] [file join $real libs.tech ngspice models $f] }
    }
    set saved_pdk $::env(PDK_ROOT)
} -body {
    set before [snapshot [file join $rb_repo liberty]]
    set ::env(PDK_ROOT) [file dirname $fake]
    lassign [with_fake record { cli characterise -j 1 sg13g2_inv_1 }] rc out
    list $rc [lines $out] $out [string equal $before [snapshot [file join $rb_repo liberty]]]
} -cleanup {
    set ::env(PDK_ROOT) $saved_pdk
} -result [list 1 1 "impulse: IMPULSE-0101 [file join $rb_work kitdir ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]: is a folder, expected a file" 1]

test robust-5.4 {a missing option value or a missing cell: one line, nothing run or written} -body {
    set before [snapshot [file join $rb_repo liberty]]
    file delete -force $::env(IMPULSE_FAKE_MARK)
    set out {}
    foreach args {{characterise -o} {characterise -o -j 1 sg13g2_inv_1} {characterise -j} {constraints} {constraints -j 1} {meter-report -o}} {
        lassign [with_fake record { cli {*}$args }] rc text
        lappend out [list $rc [lines $text] $text]
    }
    lappend out [file exists $::env(IMPULSE_FAKE_MARK)] [string equal $before [snapshot [file join $rb_repo liberty]]]
} -result {{1 1 {impulse: IMPULSE-0003 characterise: option -o needs a value}} {1 1 {impulse: IMPULSE-0003 characterise: option -o needs a value (got '-j')}} {1 1 {impulse: IMPULSE-0003 characterise: option -j needs a value}} {1 1 {impulse: IMPULSE-0004 constraints: no cell given (usage: constraints ?-corner tt? ?-j N? ?-o DIR? ?-only PATTERNS? CELL ...)}} {1 1 {impulse: IMPULSE-0004 constraints: no cell given (usage: constraints ?-corner tt? ?-j N? ?-o DIR? ?-only PATTERNS? CELL ...)}} {1 1 {impulse: IMPULSE-0003 meter-report: option -o needs a value}} 0 1}

# --- silicon CSV ------------------------------------------------------------------------------

set sil_ok "# impulse-ledger silicon v1\nsite,vdd_V,temp_C,ring_period_ns,notes\nd1,1.2,25,2.0,\n"

test robust-6.1 {a silicon CSV with a byte-order mark reads as the same rows without it} -setup {
    set a [file join $rb_work sil plain.csv]; set b [file join $rb_work sil bom.csv]
    impulse::util::write_atomic $a $sil_ok
    file mkdir [file dirname $b]
    set h [open $b wb]; puts -nonewline $h "\xef\xbb\xbf$sil_ok"; close $h
} -body {
    set ra [impulse::silicon::read $a]; set rb [impulse::silicon::read $b]
    list [string equal $ra $rb] [llength $rb]
} -result {1 1}

foreach {n val what} {
    6.2 0x10  {'0x10' is not a decimal number}
    6.3 1e400 {'1e400' is out of range}
    6.4 nan   {'nan' is not a decimal number}
} {
    test robust-$n "silicon period $val is refused with line and field" -setup {
        set f [file join $rb_work sil bad$n.csv]
        impulse::util::write_atomic $f [string map [list ",2.0," ",$val,"] $sil_ok]
    } -body {
        impulse::silicon::read $f
    } -returnCodes error -result "IMPULSE-1122 [file join $rb_work sil bad$n.csv]:3: field ring_period_ns: $what"
}

test robust-6.5 {the bench refuses a bad silicon CSV before any simulation, its report unchanged} -body {
    set f [file join $rb_work sil bad6.2.csv]
    set before [snapshot [file join $rb_repo reports]]
    file delete -force $::env(IMPULSE_FAKE_MARK)
    lassign [with_fake record { cli bench -silicon $f }] rc out
    list $rc [lines $out] $out [file exists $::env(IMPULSE_FAKE_MARK)] [string equal $before [snapshot [file join $rb_repo reports]]]
} -result [list 1 1 "impulse: IMPULSE-1122 [file join $rb_work sil bad6.2.csv]:3: field ring_period_ns: '0x10' is not a decimal number" 0 1]

# --- unmet figures and releases ----------------------------------------------------------------

test robust-7.1 {UNMET.md at the root parses: today's rows carry figure, bar, measured, cause, command} -body {
    set rows [impulse::release::unmet_rows [file join $::impulse::root UNMET.md]]
    list [expr {[llength $rows] >= 1}] [lsort -unique [lmap r $rows { expr {[dict get $r figure] ne "" && [dict get $r bar] ne "" && [dict get $r measured] ne "" && [dict get $r cause] ne "" && [dict get $r command] ne ""} }]]
} -result {1 1}

test robust-7.2 {.ci/run prints UNMET.md after make ci, also when the tests fail, keeping make's exit code} -setup {
    set r [file join $rb_work ci]
    file delete -force $r
    file mkdir [file join $r .ci]
    file copy [file join $::impulse::root .ci run] [file join $r .ci run]
    file copy [file join $::impulse::root UNMET.md] [file join $r UNMET.md]
} -body {
    set out {}
    # a make ci that fails (as failing tests do), then one that passes
    foreach recipe {{@echo "0 passed, 1 failed"; exit 1} {@echo "1 passed, 0 failed"}} {
        impulse::util::write_atomic [file join $r Makefile] "ci:\n\t$recipe\n"
        lassign [run_tool bash [file join $r .ci run]] rc text
        set unmet [string trim [impulse::util::read_file [file join $r UNMET.md]]]
        # the make output first, the list last
        lappend out $rc [expr {[string first "failed\n" $text] < [string first "==== UNMET.md" $text]
            && [string range $text end-[expr {[string length $unmet] - 1}] end] eq $unmet}]
    }
    set out
} -result {2 1 0 1}

# release_repo NAME -- a fresh git repository holding a copy of the files a release reads.
proc release_repo {name} {
    set r [file join $::rb_work $name]
    file delete -force $r
    file mkdir $r
    foreach d {bin lib scripts liberty reports UNMET.md Makefile} { file copy [file join $::rb_repo $d] [file join $r $d] }
    exec git -C $r init -q
    exec git -C $r add -A
    exec git -C $r -c user.name=test -c user.email=test@invalid commit -q -m copy
    return $r
}

test robust-7.3 {make release refuses while UNMET.md holds a row; with the list empty it tags and writes the notes} -setup {
    set r [release_repo release]
    foreach v {GIT_AUTHOR_NAME GIT_AUTHOR_EMAIL GIT_COMMITTER_NAME GIT_COMMITTER_EMAIL} { set ::env($v) [expr {[string match *EMAIL $v] ? "test@invalid" : "test"}] }
} -body {
    set before [snapshot $r]
    lassign [run_tool make -s -C $r release VERSION=9.9] rc1 out1
    set refused [list $rc1 [lindex [split $out1 \n] 0] [exec git -C $r tag --list] [string equal $before [snapshot $r]]]
    # the list emptied (the rows met), committed: the release goes through
    set u [file join $r UNMET.md]
    set keep [lsearch -all -inline -not -regexp [split [impulse::util::read_file $u] \n] {^\| [^f]}]
    impulse::util::write_atomic $u [join $keep \n]
    exec git -C $r commit -q -am "all met"
    lassign [run_tool make -s -C $r release VERSION=9.9] rc2 out2
    set log [impulse::util::read_file [file join $r CHANGELOG.md]]
    list $refused $rc2 [exec git -C $r tag --list] [regexp {## v9\.9 } $log] [regexp {\| sg13g2_dfrbp_1 \| 10 \|} $log] \
        [regexp {Corners: tt} $log] [regexp {Formats: Liberty} $log] [regexp {vs direct off-grid runs} $log] \
        [string trim [exec git -C $r status --porcelain]] {*}[lassign [run_tool make -s -C $r release VERSION=9.9] rc3 out3] $rc3 [lindex [split $out3 \n] 0]
} -cleanup {
    foreach v {GIT_AUTHOR_NAME GIT_AUTHOR_EMAIL GIT_COMMITTER_NAME GIT_COMMITTER_EMAIL} { unset -nocomplain ::env($v) }
} -match glob -result [list [list 2 "impulse: IMPULSE-0022 refused: */UNMET.md holds [llength [impulse::release::unmet_rows [file join $::impulse::root UNMET.md]]] unmet figure(s): ring bench: ring *" {} 1] 0 v9.9 1 1 1 1 1 {} 2 {impulse: IMPULSE-0024 refused: tag v9.9 exists}]

# --- clean-up -----------------------------------------------------------------------------------
foreach v {IMPULSE_WORK IMPULSE_CACHE PATH PDK_ROOT IMPULSE_REAL_NGSPICE IMPULSE_FAKE_MARK} {
    if {[dict exists $rb_saved $v]} { set ::env($v) [dict get $rb_saved $v] } else { unset -nocomplain ::env($v) }
}
array unset ::auto_execs
file delete -force $rb_work
cleanupTests
