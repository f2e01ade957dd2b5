# impulse::slurm -- the slurm executor: the sessions of one run_jobs call go to Slurm as job
# arrays (sbatch, one task per session, one CPU each) instead of the local pool. Job control
# stays thin: one sbatch per batch of up to MAX_ARRAY sessions, then a poll of squeue and of
# the job folders every POLL ms until every task has ended; no daemon, nothing left behind.
#
# The job folders (work/jobs/<id>, or $IMPULSE_WORK/jobs/<id>) must be on a path the nodes
# share; each task runs `ngspice -b deck.sp` there (templates/slurm_task.sh) and writes
# slurm.out and, last, slurm.rc. What it printed then goes through impulse::engine::finish:
# the same checks (impulse::run::check), the same cache and log as a local session.
#
# Failures: a task Slurm cancels (scancel, preemption), times out (--time is the session's
# limit, impulse::engine::limit), loses (node failure, no record left) or that ends without
# slurm.rc is a one-line error naming its deck, never cached; so a re-run finds every other
# session in the cache and resubmits only what is missing. A node whose ngspice binary is not
# the one the cache key was computed from (impulse::kit::ngspice_binary) fails its session.
#
# Why arrays, not one srun per session: bench/slurm.tcl measures both (README, "Clusters").
namespace eval ::impulse::slurm {
    namespace export run_queue
    # Poll period of squeue and the job folders (ms); on a big cluster a few seconds is kinder
    # to slurmctld (IMPULSE_SLURM_POLL overrides).
    variable POLL 500
    # Slurm's default MaxArraySize is 1001: larger batches go as several arrays.
    variable MAX_ARRAY 1000
    # A task Slurm calls COMPLETED whose slurm.rc has not appeared yet (attribute caches of a
    # shared file system) is waited for this long (ms) before it counts as lost.
    variable GRACE 30000
    # States in which a task is still alive (squeue's long names).
    variable ALIVE {PENDING CONFIGURING RUNNING COMPLETING SUSPENDED REQUEUED RESIZING SIGNALING STAGE_OUT}
}

# tool NAME -- the path of a Slurm client command, or a one-line error.
proc ::impulse::slurm::tool {name} {
    set exe [auto_execok $name]
    if {$exe eq ""} { ::impulse::util::fail 0520 "$name not found on PATH (the slurm executor needs Slurm's client commands and a reachable cluster)" }
    return $exe
}

# options -- extra sbatch options from IMPULSE_SLURM_OPTS (e.g. "--partition=short --account=x").
proc ::impulse::slurm::options {} {
    if {![info exists ::env(IMPULSE_SLURM_OPTS)]} { return {} }
    return [split [string trim $::env(IMPULSE_SLURM_OPTS)]]
}

# run_queue JOBS MAXRUN -- run JOBS (engine job dicts with deckfile, key, deck folder prepared)
# through Slurm and report each to the engine (finish, fail_job, progress); MAXRUN, when not
# empty, caps how many tasks of an array run at once (sbatch --array=...%MAXRUN). Returns when
# every task has ended; failures are left in the engine's error list, as the local pool does.
proc ::impulse::slurm::run_queue {jobs maxrun} {
    variable MAX_ARRAY
    if {![llength $jobs]} return
    set sbatch [tool sbatch]
    tool squeue; tool scontrol
    cancel_stale $jobs
    set live {}
    for {set i 0} {$i < [llength $jobs]} {incr i $MAX_ARRAY} {
        set batch [lrange $jobs $i [expr {$i + $MAX_ARRAY - 1}]]
        if {[catch {submit $sbatch $batch $maxrun} got opts]} {
            set msg [expr {[dict get $opts -errorcode] eq "IMPULSE" ? $got : "sbatch: $got"}]
            foreach job $batch {
                incr ::impulse::engine::running
                ::impulse::engine::fail_job $job [::impulse::util::numbered 0521 "[dict get $job deckfile]: not submitted to Slurm: $msg"]
            }
            continue
        }
        lappend live {*}$got
    }
    watch $live
}

# cancel_stale JOBS -- a task of an earlier run still queued or running in one of these job
# folders (slurm.job names it) would write into the folder this run uses: scancel it first.
proc ::impulse::slurm::cancel_stale {jobs} {
    set ids {}
    foreach job $jobs {
        set f [file join [file dirname [dict get $job deckfile]] slurm.job]
        if {[file exists $f] && ![catch {string trim [::impulse::util::read_file $f]} t] && [regexp {^[0-9]+_[0-9]+$} $t]} {
            dict set ids $t [dict get $job deckfile]
        }
    }
    if {![dict size $ids]} return
    set arrays [lsort -unique [lmap t [dict keys $ids] { lindex [split $t _] 0 }]]
    if {[catch {exec {*}[tool squeue] -h -r -j [join $arrays ,] -o %i 2>@1} out]} return
    foreach t [split $out \n] {
        set t [string trim $t]
        if {[dict exists $ids $t]} {
            puts stderr "slurm: cancelling task $t of an earlier run, still alive in [file dirname [dict get $ids $t]]"
            catch { exec {*}[tool scancel] $t 2>@1 }
        }
    }
}

# submit SBATCH JOBS MAXRUN -- write the job list and task script, submit one array for JOBS.
# Returns a list of {task job} pairs (task: <array id>_<index>), each printed as queued.
proc ::impulse::slurm::submit {sbatch jobs maxrun} {
    set bdir [::impulse::util::workdir [list slurm [clock milliseconds]-[pid]-[incr ::impulse::slurm::nbatch]]]
    set list [file join $bdir jobs.list]
    set limit 0
    set dirs {}
    foreach job $jobs {
        set dir [file dirname [dict get $job deckfile]]
        foreach f {slurm.rc slurm.out slurm.job} { file delete -force [file join $dir $f] }
        lappend dirs $dir
        set limit [expr {max($limit, [::impulse::engine::limit $job])}]
    }
    ::impulse::util::write_atomic $list "[join $dirs \n]\n"
    set task [file join $bdir task.sh]
    ::impulse::util::write_atomic $task [::impulse::util::fill_template slurm_task.sh [list LIST $list]]
    set n [llength $jobs]
    set array "0-[expr {$n - 1}][expr {$maxrun ne "" ? "%$maxrun" : ""}]"
    set minutes [expr {int(ceil($limit / 60.0))}]
    set cmd [list {*}$sbatch --parsable --job-name=impulse --array=$array --ntasks=1 --cpus-per-task=1 \
        --time=$minutes --output=[file join $bdir slurm-%a.out] --chdir=$bdir {*}[options] $task]
    if {[catch {exec {*}$cmd 2>@1} out]} { ::impulse::util::fail 0521 "sbatch failed: [string map {\n { }} [string trim $out]]" }
    if {![regexp -line {^([0-9]+)(;\S+)?$} [string trim $out] -> aid]} { ::impulse::util::fail 0521 "sbatch printed no job id: [string range $out 0 120]" }
    set live {}
    set i 0
    foreach job $jobs {
        set t ${aid}_$i
        incr i
        ::impulse::util::write_atomic [file join [file dirname [dict get $job deckfile]] slurm.job] "$t\n"
        dict set job t [clock milliseconds]
        dict set job limit $limit
        dict set job task $t
        dict set job state PENDING
        incr ::impulse::engine::running
        ::impulse::engine::progress $job queued
        lappend live $t $job
    }
    return $live
}

# watch LIVE -- poll until every task of LIVE (task -> job) has ended, handing each ended task
# to collect. squeue tells which tasks are alive (and running, for the progress line); a task
# gone from it, or whose slurm.rc is there, has ended.
proc ::impulse::slurm::watch {live} {
    variable POLL; variable ALIVE
    set poll [expr {[info exists ::env(IMPULSE_SLURM_POLL)] && [string is integer -strict $::env(IMPULSE_SLURM_POLL)] ? $::env(IMPULSE_SLURM_POLL) : $POLL}]
    set gone {}
    while {[dict size $live]} {
        set arrays [lsort -unique [lmap t [dict keys $live] { lindex [split $t _] 0 }]]
        set states [squeue_states $arrays]
        foreach t [dict keys $live] {
            set job [dict get $live $t]
            set rcfile [file join [file dirname [dict get $job deckfile]] slurm.rc]
            if {[file exists $rcfile]} {
                dict unset live $t
                collect $job $rcfile
                continue
            }
            if {$states eq "?"} continue
            if {[dict exists $states $t] && [dict get $states $t] in $ALIVE} {
                if {[dict get $states $t] eq "RUNNING" && [dict get $job state] ne "RUNNING"} {
                    dict set job state RUNNING
                    dict set job t [clock milliseconds]
                    dict set live $t $job
                    ::impulse::engine::progress $job running
                }
                continue
            }
            # Not alive and no slurm.rc: ask Slurm how it ended.
            lassign [final_state $t] state reason
            if {$state eq "COMPLETED" || ($state in $ALIVE)} {
                if {![dict exists $gone $t]} { dict set gone $t [clock milliseconds] }
                variable GRACE
                if {[clock milliseconds] - [dict get $gone $t] < $GRACE} continue
                set state LOST; set reason "Slurm says $state but slurm.rc never appeared (is the work folder shared with the nodes?)"
            }
            dict unset live $t
            lost $job $state $reason
        }
        # Sleep in the event loop, so timers and channel handlers of the caller keep running.
        if {[dict size $live]} {
            after $poll [list set ::impulse::slurm::tick 1]
            vwait ::impulse::slurm::tick
        }
    }
}

# squeue_states ARRAYS -- dict task -> state of the tasks of ARRAYS that squeue still lists, or
# "?" when squeue could not be asked (the controller busy: the next poll asks again).
proc ::impulse::slurm::squeue_states {arrays} {
    if {[catch {exec {*}[tool squeue] -h -r -j [join $arrays ,] -o {%i %T} 2>@1} out]} {
        # A finished array that slurmctld has already forgotten makes squeue fail on its id.
        if {[string match *Invalid\ job\ id* $out]} { return {} }
        return ?
    }
    set states {}
    foreach line [split $out \n] {
        if {[llength $line] == 2} { dict set states [lindex $line 0] [lindex $line 1] }
    }
    return $states
}

# final_state TASK -- {state reason} of an ended task from scontrol (LOST when Slurm has no
# record of it any more).
proc ::impulse::slurm::final_state {t} {
    if {[catch {exec {*}[tool scontrol] -o show job $t 2>@1} out]} { return [list LOST "Slurm has no record of it ([string trim $out])"] }
    set state LOST; set reason {}
    regexp {JobState=(\S+)} $out -> state
    regexp {Reason=(\S+)} $out -> reason
    if {$reason eq "None"} { set reason {} }
    if {[regexp {ExitCode=(\S+)} $out -> ec] && $ec ne "0:0"} { append reason " exit $ec" }
    return [list $state [string trim $reason]]
}

# lost JOB STATE REASON -- fail a task that ended without a result (the engine caches nothing).
proc ::impulse::slurm::lost {job state reason} {
    ::impulse::engine::fail_job $job [::impulse::util::numbered 0522 [message $job $state $reason]]
}

# message JOB STATE REASON -- the one-line error of a task that ended without a result.
proc ::impulse::slurm::message {job state reason} {
    set why [dict get {
        CANCELLED {cancelled in Slurm}
        TIMEOUT {ran past its time limit in Slurm}
        NODE_FAIL {lost with its node}
        PREEMPTED {preempted}
        BOOT_FAIL {its node failed to boot}
        DEADLINE {missed its deadline}
        OUT_OF_MEMORY {ran out of memory}
        FAILED {failed before writing a result}
        LOST {lost}
    } [expr {$state in {CANCELLED TIMEOUT NODE_FAIL PREEMPTED BOOT_FAIL DEADLINE OUT_OF_MEMORY FAILED} ? $state : "LOST"}]]
    if {$state eq "TIMEOUT"} { append why " of [dict get $job limit] s" }
    set r [expr {$reason eq "" ? "" : " ($reason)"}]
    return "[dict get $job deckfile]: Slurm job [dict get $job task] $why, state $state$r; not cached, a re-run resubmits it"
}

# collect JOB RCFILE -- a task that wrote slurm.rc: check the node's ngspice is the binary of
# the cache key, then hand the output to the engine (checks, cache, log, progress).
proc ::impulse::slurm::collect {job rcfile} {
    set dir [file dirname $rcfile]
    if {[catch {
        set rcline [string trim [::impulse::util::read_file $rcfile]]
        if {![regexp {^([0-9]+) (\S+) (\S+)$} $rcline -> rc node sum]} {
            ::impulse::util::fail 0523 "[dict get $job deckfile]: Slurm job [dict get $job task]: unreadable $rcfile: '$rcline'"
        }
        set out [::impulse::util::read_file [file join $dir slurm.out]]
        set want [lindex [::impulse::kit::ngspice_binary] 3]
        if {$rc == 0 && $sum ne $want} {
            ::impulse::util::fail 0524 "[dict get $job deckfile]: node $node ran an ngspice binary (sha256 $sum) other than the one of the cache key ($want); not cached"
        }
        ::impulse::engine::finish $job $out $rc [expr {$rc ? "ngspice exit code $rc on $node" : ""}]
    } msg opts]} {
        ::impulse::engine::fail_job $job [expr {[dict get $opts -errorcode] eq "IMPULSE" ? $msg : "[dict get $job deckfile]: $msg"}]
    }
}
