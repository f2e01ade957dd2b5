# The slurm executor (issue 19) against a real Slurm: scripts/slurm-local.sh starts munged,
# slurmctld and slurmd on this machine (one node, its cores, all state in a temp folder), the
# sessions of sg13g2_inv_1 and of one flop arc run through it, and the results must be the
# local pool's to the byte. One task is cancelled mid-run (scancel): the run fails with one line
# naming that deck, caches nothing for it, and the re-run resubmits only it. The daemons are
# stopped at the end. Slurm comes from Debian (`make test` installs it: scripts/slurm-install.sh).
# Cost: ~40 sessions of inv_1 and four short flop sessions, two at a time (about a minute).
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require impulse
source [file join $here helpers.tcl]

set slurm_saved_env {}
foreach v {IMPULSE_WORK IMPULSE_CACHE SLURM_CONF IMPULSE_SLURM_OPTS IMPULSE_SLURM_POLL} {
    if {[info exists ::env($v)]} { dict set slurm_saved_env $v $::env($v) }
}
set slurm_work [file join $::impulse::root work test-slurm-[pid]]
# The cluster's folder holds munge's socket: a short path (unix sockets take ~100 bytes).
set slurm_dir /tmp/impulse-slurm-[pid]
set slurm_script [file join $::impulse::root scripts slurm-local.sh]
set slurm_missing [lmap t {sbatch squeue scancel scontrol sinfo} { expr {[auto_execok $t] eq "" ? $t : [continue]} }]
foreach t {munged slurmctld slurmd} { if {![file executable /usr/sbin/$t]} { lappend slurm_missing $t } }
set slurm_up 0
if {![llength $slurm_missing]} {
    if {[catch {exec sh $slurm_script start $slurm_dir 2>@1} slurm_start]} {
        puts stderr "slurm.test: cluster did not start: $slurm_start"
    } else {
        set slurm_up 1
        set ::env(SLURM_CONF) [file join $slurm_dir slurm.conf]
        set ::env(IMPULSE_SLURM_POLL) 100
    }
}
impulse::kit::inputs_hash

test slurm-0.1 {Slurm is installed and the one-node cluster started (make test installs it)} -body {
    list $slurm_missing $slurm_up [expr {$slurm_up ? [string trim [exec sinfo -h -o %t]] : "-"}]
} -result {{} 1 idle}

testConstraint cluster $slurm_up

# in_work NAME SCRIPT -- SCRIPT with the work folder (jobs and cache) set to NAME under the
# test's own folder; the executor is set back to local afterwards.
proc in_work {name script} {
    set ::env(IMPULSE_WORK) [file join $::slurm_work $name]
    unset -nocomplain ::env(IMPULSE_CACHE)
    try {
        return [uplevel 1 $script]
    } finally {
        impulse::engine::use_executor local
    }
}

set inv [dict merge [impulse::cell::get sg13g2_inv_1] {name sg13g2_inv_1}]
set inv_jobs [impulse::char::jobs $inv tt]

if {$slurm_up} {
    # The reference: the local pool, two sessions at a time.
    in_work local {
        set local_lib [lindex [impulse::char::write_library sg13g2_inv_1 tt [file join $slurm_work local lib] -j 2] 0]
        set local_res [impulse::engine::run_jobs $inv_jobs -j 2]
    }
}

# bykey JOBS RESULTS -- RESULTS re-keyed by deck text (job ids of two runs may differ).
proc bykey {jobs res} {
    set out {}
    foreach j $jobs { dict set out [dict get $j deck] [dict get $res [dict get $j id]] }
    return $out
}

test slurm-1.1 {inv_1 through Slurm (bin/impulse -executor slurm): Liberty byte-identical to the local pool's} -constraints cluster -body {
    set w [file join $slurm_work slurm]
    set envs [list IMPULSE_WORK=$w]
    set rc [catch {exec env {*}$envs [info nameofexecutable] [file join $::impulse::root bin impulse] characterise \
        -executor slurm -j 2 -o [file join $w lib] sg13g2_inv_1 2>@1} log]
    set lines [split $log \n]
    set status {}
    foreach s {queued running} { dict set status $s [llength [lsearch -all -regexp $lines "points  $s "]] }
    dict set status done [llength [lsearch -all -regexp $lines {points  [0-9.]+s }]]
    set ran [llength [glob -nocomplain -directory [file join $w jobs] */slurm.rc]]
    list $rc [dict get $status queued] [expr {[dict get $status running] > 0}] [dict get $status done] $ran \
        [expr {[impulse::util::read_file [file join $w lib sg13g2_inv_1.lib]] eq [impulse::util::read_file $local_lib]}]
} -result [list 0 [llength $inv_jobs] 1 [llength $inv_jobs] [llength $inv_jobs] 1]

test slurm-1.2 {make characterise EXECUTOR=slurm hands -executor slurm to bin/impulse; local is the default} -body {
    set m [file join $::impulse::root Makefile]
    list [regexp -- {-executor slurm} [exec make -n -f $m -C $::impulse::root characterise EXECUTOR=slurm J=2 2>@1]] \
        [regexp -- {-executor local} [exec make -n -f $m -C $::impulse::root characterise 2>@1]]
} -result {1 1}

test slurm-1.3 {one flop arc (dfrbp_1 CLK->Q, rise and fall) through Slurm: results equal the local pool's} -constraints cluster -body {
    set dff [dict merge [impulse::cell::get sg13g2_dfrbp_1] {name sg13g2_dfrbp_1}]
    set pts {{1.86e-11 1e-15} {4.1e-10 4e-15}}
    set jobs [list [impulse::char::arc_job $dff tt 0 rise $pts .st] [impulse::char::arc_job $dff tt 0 fall $pts .st]]
    set a [in_work local { impulse::engine::run_jobs $jobs -j 2 }]
    set b [in_work flop { impulse::engine::use_executor slurm; impulse::engine::run_jobs $jobs -j 2 }]
    # (the results dict is in finishing order: compare job by job)
    list [dict size $a] [expr {[bykey $jobs $a] eq [bykey $jobs $b]}] [llength [glob -nocomplain -directory [file join $slurm_work flop jobs] */slurm.rc]]
} -result {2 1 2}

# cancel_running -- scancel the first task of ours that squeue shows running; checked with
# scontrol, since a task may end on its own just before the signal (then the next one is taken).
proc cancel_running {} {
    if {$::cancelled ne ""} return
    if {[catch {exec squeue -h -r -n impulse -t RUNNING -o %i} out]} { set out {} }
    foreach t [split $out \n] {
        set t [string trim $t]
        if {$t eq "" || $t in $::tried} continue
        lappend ::tried $t
        catch { exec scancel $t }
        # wait for the task's final state (it passes through COMPLETING)
        for {set i 0} {$i < 100} {incr i} {
            after 100
            if {[catch {exec scontrol -o show job $t} st] || ![regexp {JobState=(\S+)} $st -> state]} break
            if {$state ni {RUNNING COMPLETING}} break
        }
        # Cancelled while ngspice ran: no slurm.rc in its folder (a task cancelled after writing
        # it has a complete result, which is accepted as any other).
        set rcs [lmap d [glob -nocomplain -directory [file join $::env(IMPULSE_WORK) jobs] *] {
            expr {[file exists $d/slurm.job] && [string trim [impulse::util::read_file $d/slurm.job]] eq $t && [file exists $d/slurm.rc] ? $d : [continue]}
        }]
        if {$state eq "CANCELLED" && ![llength $rcs]} { set ::cancelled $t; return }
        puts stderr "slurm.test: task $t ended ($state[expr {[llength $rcs] ? ", with its result" : ""}]) before scancel took it; trying the next one" 
    }
    after 50 cancel_running
}

test slurm-2.1 {a task cancelled mid-run: one-line error naming its deck, nothing cached for it; the re-run resubmits only it} -constraints cluster -body {
    set ::cancelled {}; set ::tried {}
    in_work cancel {
        impulse::engine::use_executor slurm
        after 50 cancel_running
        set rc [catch { impulse::engine::run_jobs $inv_jobs -j 1 } msg]
        after cancel cancel_running
        set cdir {}
        foreach d [glob -directory [file join $::env(IMPULSE_WORK) jobs] *] {
            if {[file exists $d/slurm.job] && [string trim [impulse::util::read_file $d/slurm.job]] eq $::cancelled} { set cdir $d }
        }
        set cached [file exists [impulse::engine::cache_path [impulse::engine::key [impulse::util::read_file $cdir/deck.sp]]]]
        set named [string match "IMPULSE-0522 $cdir/deck.sp: Slurm job $::cancelled cancelled in Slurm, state CANCELLED*; not cached, a re-run resubmits it" $msg]
        set before $::impulse::engine::stats
        impulse::engine::use_executor slurm
        set res [impulse::engine::run_jobs $inv_jobs -j 2]
        set after $::impulse::engine::stats
        set reran [expr {[dict get $after ran] - [dict get $before ran]}]
        set hits [expr {[dict get $after cached] - [dict get $before cached]}]
        set same [expr {[bykey $inv_jobs $res] eq [bykey $inv_jobs $local_res]}]
    }
    if {$rc} { puts stderr "slurm-2.1: $msg" }
    list $rc [expr {$::cancelled ne ""}] [regexp {\n} $msg] $named $cached $reran $hits $same
} -result [list 1 1 0 1 0 1 [expr {[llength $inv_jobs] - 1}] 1]

test slurm-2.2 {a node whose ngspice binary is not the cache key's: the session fails naming its deck, not cached} -constraints cluster -body {
    # The planted fault: tasks find a wrapper script first on PATH (another binary than the one
    # this side hashed for the cache key), which runs the real ngspice.
    set bin [file join $slurm_work fakebin]
    file mkdir $bin
    impulse::util::write_atomic $bin/ngspice "#!/bin/sh\nexec [lindex [impulse::kit::ngspice_binary] 0] \"\$@\"\n"
    file attributes $bin/ngspice -permissions 0755
    set ::env(IMPULSE_SLURM_OPTS) "--export=ALL,PATH=$bin:$::env(PATH)"
    set job [impulse::char::arc_job $inv tt 0 rise {{1e-11 1e-15}} .bin]
    in_work fakebin {
        impulse::engine::use_executor slurm
        set rc [catch { impulse::engine::run_jobs [list $job] } msg]
        set cached [file exists [impulse::engine::cache_path [impulse::engine::key [dict get $job deck]]]]
    }
    list $rc [regexp {/deck\.sp: node \S+ ran an ngspice binary \(sha256 [0-9a-f]{64}\) other than the one of the cache key \([0-9a-f]{64}\); not cached$} $msg] $cached
} -cleanup {
    unset -nocomplain ::env(IMPULSE_SLURM_OPTS)
} -result {1 1 0}

test slurm-3.1 {the failure lines for timed-out and lost tasks: one line, naming the deck and the state} -body {
    set job {deckfile /w/jobs/x/deck.sp task 12_3 limit 320}
    list [impulse::slurm::message $job TIMEOUT TimeLimit] [impulse::slurm::message $job NODE_FAIL {}] [impulse::slurm::message $job WEIRD {}]
} -result {{/w/jobs/x/deck.sp: Slurm job 12_3 ran past its time limit in Slurm of 320 s, state TIMEOUT (TimeLimit); not cached, a re-run resubmits it} {/w/jobs/x/deck.sp: Slurm job 12_3 lost with its node, state NODE_FAIL; not cached, a re-run resubmits it} {/w/jobs/x/deck.sp: Slurm job 12_3 lost, state WEIRD; not cached, a re-run resubmits it}}

test slurm-3.2 {a task Slurm has no record of counts as lost} -constraints cluster -body {
    lindex [impulse::slurm::final_state 999999_0] 0
} -result LOST

test slurm-3.3 {-executor takes local or slurm only (one-line error)} -body {
    set rc [catch {exec [info nameofexecutable] [file join $::impulse::root bin impulse] characterise -executor lsf sg13g2_inv_1 2>@1} out]
    list $rc [lindex [split $out \n] 0]
} -result {1 {impulse: IMPULSE-0501 executor must be local or slurm, got 'lsf'}}

# The daemons are stopped here, whatever the tests did; the last test checks they are gone.
set slurm_pids {}
foreach d {munged slurmctld slurmd} {
    if {[file exists $slurm_dir/$d.pid]} { lappend slurm_pids [string trim [impulse::util::read_file $slurm_dir/$d.pid]] }
}
catch {exec sh $slurm_script stop $slurm_dir 2>@1}

test slurm-4.1 {the test's munged, slurmctld and slurmd are stopped} -constraints cluster -body {
    list [llength $slurm_pids] [lmap p $slurm_pids { expr {[file exists /proc/$p] ? $p : [continue]} }]
} -result {3 {}}

file delete -force $slurm_work $slurm_dir
foreach v {IMPULSE_WORK IMPULSE_CACHE SLURM_CONF IMPULSE_SLURM_OPTS IMPULSE_SLURM_POLL} {
    if {[dict exists $slurm_saved_env $v]} { set ::env($v) [dict get $slurm_saved_env $v] } else { unset -nocomplain ::env($v) }
}
cleanupTests
