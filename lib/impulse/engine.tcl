# impulse::engine -- thin job control: N ngspice sessions in parallel, a results cache keyed
# on SHA-256 of the deck and of everything it pulls in, one progress line per finished job.
#
# A job is a dict:
#   id     unique name, also the folder under work/jobs/ where its deck and log go
#   deck   the full deck text (models loaded once; the .control block runs every point)
#   names  result names the run must print (`RESULT name value`); any missing is an error
#   label  {cell job} for the progress line
#   points number of points the session runs (progress line and time limit; without it, the
#          number of `tran` commands in the deck)
#
# Trust: every result passes impulse::run::check (log, format, ranges) before it is accepted,
# fresh or cached; a cache entry carries a SHA-256 of its own content and one that does not
# match (or fails the checks) is re-run with a one-line note; a session past its time limit
# is killed (ngspice and anything it started) and is an error naming its deck; nothing that
# failed is cached. Jobs of one call with the same cache key run once.
# Executor: sessions run in this pool (local, the default) or go to Slurm as job arrays
# (use_executor slurm, lib/impulse/slurm.tcl); cache, checks and progress lines are shared.
package require sha256
namespace eval ::impulse::engine {
    namespace export run_jobs key ncores
    variable stats {ran 0 cached 0 shared 0}
    # Time limit of a session: LIMIT_BASE + LIMIT_PER_POINT * points seconds. Margin: the
    # slowest point measured is 10.8 s of transient (sg13g2_dfrbp_1 at an 18.6 ps slew, load
    # average ~10, reports/performance.md) and a constraint point's search 4.5-15.7 s
    # (constraint.tcl), so 100 s per point is over 6x the slowest point; the base covers
    # ngspice start-up and model loading (0.23 s measured) on a loaded machine.
    variable LIMIT_BASE 120
    variable LIMIT_PER_POINT 100
    # Where sessions run: local (this machine's pool) or slurm (lib/impulse/slurm.tcl).
    variable executor local
}

# use_executor NAME -- run the sessions of later run_jobs calls with NAME (local or slurm).
proc ::impulse::engine::use_executor {name} {
    variable executor
    if {$name ni {local slurm}} { ::impulse::util::fail 0501 "executor must be local or slurm, got '$name'" }
    set executor $name
}

# ncores -- cores on this machine (the default worker count).
proc ::impulse::engine::ncores {} {
    if {![catch {exec nproc} n] && [string is integer -strict $n] && $n > 0} { return $n }
    return 2
}

# key DECK -- cache key: SHA-256 of the deck text and of the kit/ngspice inputs (among them
# the ngspice binary's own hash, impulse::kit::inputs_hash).
proc ::impulse::engine::key {deck} {
    return [::sha2::sha256 -hex "[::impulse::kit::inputs_hash]\n$deck"]
}

proc ::impulse::engine::cache_dir {} {
    if {[info exists ::env(IMPULSE_CACHE)]} {
        set d $::env(IMPULSE_CACHE)
        if {[catch {file mkdir $d} msg]} { ::impulse::util::fail 0502 "$d: cannot create cache folder: $msg" }
        return $d
    }
    return [::impulse::util::workdir cache]
}

proc ::impulse::engine::cache_path {key} {
    return [file join [cache_dir] [string range $key 0 1] $key.res]
}

# entry_text RESULTS -- a cache entry: the RESULT lines, then `SHA256 <hex>` of those lines.
proc ::impulse::engine::entry_text {res} {
    set body {}
    dict for {n v} $res { append body "RESULT $n $v\n" }
    return "${body}SHA256 [::sha2::sha256 -hex $body]\n"
}

# entry_body TEXT -- the RESULT lines of a cache entry whose checksum matches, else an error
# saying what is wrong (no checksum line, or a mismatch).
proc ::impulse::engine::entry_body {text} {
    if {![regexp {^(.*\n)?SHA256 ([0-9a-f]{64})\n$} $text -> body sum]} {
        error "no checksum line"
    }
    if {[::sha2::sha256 -hex $body] ne $sum} { error "checksum mismatch" }
    return $body
}

# limit JOB -- the session's time limit in seconds (LIMIT_BASE + LIMIT_PER_POINT * points).
proc ::impulse::engine::limit {job} {
    variable LIMIT_BASE; variable LIMIT_PER_POINT
    if {[dict exists $job points] && [string is integer -strict [dict get $job points]]} {
        set n [dict get $job points]
    } else {
        set n [regexp -all -line {^\s*tran\s} [dict get $job deck]]
    }
    return [expr {$LIMIT_BASE + $LIMIT_PER_POINT * max(1, $n)}]
}

# run_jobs JOBS ?-j N? -- run every job (cache first), wait for all. Returns a dict
# id -> results dict. After all jobs end, the first failure is raised as an error naming the
# deck and what was wrong; results of the jobs that passed are cached all the same.
# The work and cache folders are checked writable before the first session.
proc ::impulse::engine::run_jobs {jobs args} {
    variable stats; variable executor
    set nworkers [ncores]
    set jgiven 0
    foreach {k v} $args {
        switch -- $k {
            -j { if {![string is integer -strict $v] || $v < 1} { ::impulse::util::fail 0503 "-j must be a positive integer, got '$v'" }
                 set nworkers $v; set jgiven 1 }
            default { ::impulse::util::fail 0504 "run_jobs: unknown option $k" }
        }
    }
    variable results {}
    variable errors {}
    variable running 0
    variable queue {}
    variable t0 [clock milliseconds]
    variable total [llength $jobs]
    variable done 0
    if {![llength $jobs]} { return {} }
    ::impulse::util::check_writable [::impulse::util::workdir jobs]
    ::impulse::util::check_writable [cache_dir]
    # key -> id of the first job with that key; id -> first id for the later ones
    set first {}
    set same {}
    set byid {}
    foreach job $jobs {
        set id [dict get $job id]
        set dir [::impulse::util::workdir [list jobs $id]]
        set deckfile [file join $dir deck.sp]
        ::impulse::util::write_atomic $deckfile [dict get $job deck]
        dict set job deckfile $deckfile
        dict set job key [key [dict get $job deck]]
        dict set byid $id $job
        if {[dict exists $first [dict get $job key]]} {
            dict set same $id [dict get $first [dict get $job key]]
            continue
        }
        dict set first [dict get $job key] $id
        set cpath [cache_path [dict get $job key]]
        if {[file exists $cpath]} {
            if {[catch {
                set body [entry_body [::impulse::util::read_file $cpath]]
                ::impulse::run::check $deckfile $body 0 {} [dict get $job names]
            } res]} {
                puts stderr "engine: $cpath: damaged cache entry ($res), re-running $deckfile"
                catch { file delete -force $cpath }
            } else {
                dict set results $id $res
                dict incr stats cached
                incr done
                progress $job cached
                continue
            }
        }
        ::impulse::kit::prepare_dir $dir
        lappend queue $job
    }
    if {$executor eq "slurm"} {
        # Sessions go to Slurm; -j (when given) caps how many run at once there.
        ::impulse::slurm::run_queue $queue [expr {$jgiven ? $nworkers : ""}]
        set queue {}
    }
    if {[llength $queue] && [auto_execok ngspice] eq ""} {
        ::impulse::util::fail 0113 "ngspice not found on PATH (needed for [dict get [lindex $queue 0] deckfile])"
    }
    while {[llength $queue] || $running} {
        while {$running < $nworkers && [llength $queue]} {
            set queue [lassign $queue job]
            if {[catch {start $job} msg]} {
                lappend errors $msg
                incr done
                progress $job FAILED
            }
        }
        if {$running} { vwait ::impulse::engine::running }
    }
    # Jobs whose deck (and so key) equals an earlier job's take its results.
    dict for {id fid} $same {
        set job [dict get $byid $id]
        incr done
        if {[dict exists $results $fid]} {
            dict set results $id [dict get $results $fid]
            dict incr stats shared
            progress $job shared
        } else {
            progress $job FAILED
        }
    }
    if {[llength $errors]} {
        set n [llength $errors]
        ::impulse::util::fail 0505 "[lindex $errors 0][expr {$n > 1 ? " (and [expr {$n-1}] more failed jobs)" : ""}]"
    }
    return $results
}

# start JOB -- launch ngspice on the job's deck in its folder (its .spiceinit is there), with a
# timer that kills the session at its time limit (limit).
proc ::impulse::engine::start {job} {
    variable running
    set exe [auto_execok ngspice]
    if {$exe eq ""} { ::impulse::util::fail 0113 "ngspice not found on PATH (needed for [dict get $job deckfile])" }
    set cwd [pwd]
    cd [file dirname [dict get $job deckfile]]
    try {
        # stderr to a file of its own, truncated by the redirection (impulse::run::output puts
        # it in front of stdout)
        set errfile [file tail [::impulse::run::errfile [dict get $job deckfile]]]
        if {[catch {open |[list {*}$exe -b deck.sp 2> $errfile] r} ch]} {
            ::impulse::util::fail 0506 "[dict get $job deckfile]: cannot start ngspice: $ch"
        }
    } finally { cd $cwd }
    fconfigure $ch -blocking 0 -translation lf
    dict set job t [clock milliseconds]
    dict set job limit [limit $job]
    incr running
    variable logs
    variable timers
    set logs($ch) {}
    set timers($ch) [after [expr {int(1000 * [dict get $job limit])}] [list ::impulse::engine::overtime $ch $job]]
    fileevent $ch readable [list ::impulse::engine::readable $ch $job]
}

# readable CH JOB -- fileevent handler. Any error in it (a log that cannot be written, a full
# disk) ends the job as a failure naming its deck, so the pool never waits on a lost job.
proc ::impulse::engine::readable {ch job} {
    variable logs
    set code [catch {
        append logs($ch) [read $ch]
        if {[eof $ch]} {
            fconfigure $ch -blocking 1
            set rc [catch {close $ch} err]
            set out [::impulse::run::output [dict get $job deckfile] $logs($ch)]
            release $ch
            finish $job $out $rc $err
        }
    } msg opts]
    if {$code == 1} {
        release $ch
        catch { close $ch }
        fail_job $job [expr {[dict get $opts -errorcode] eq "IMPULSE" ? $msg : "[dict get $job deckfile]: $msg"}]
    }
}

# release CH -- forget a session's log buffer and cancel its timer.
proc ::impulse::engine::release {ch} {
    variable logs; variable timers
    if {[info exists timers($ch)]} { after cancel $timers($ch); unset timers($ch) }
    unset -nocomplain logs($ch)
}

# overtime CH JOB -- the session ran past its limit: kill ngspice and every process it started,
# keep what it printed in its log, and fail the job (nothing cached).
proc ::impulse::engine::overtime {ch job} {
    variable logs; variable timers
    unset -nocomplain timers($ch)
    set pids [pid $ch]
    kill_tree $pids
    fileevent $ch readable {}
    set out [expr {[info exists logs($ch)] ? $logs($ch) : ""}]
    catch { set out [::impulse::run::output [dict get $job deckfile] $out] }
    release $ch
    # non-blocking close: Tcl reaps the killed process in the background
    catch { fconfigure $ch -blocking 0; close $ch }
    set deckfile [dict get $job deckfile]
    catch { ::impulse::util::write_atomic [file rootname $deckfile].log "$out\n* impulse: killed after [dict get $job limit] s\n" }
    fail_job $job [::impulse::util::numbered 0507 [format "%s: ngspice session ran past its time limit of %g s (%s points); killed (pid %s)" \
        $deckfile [dict get $job limit] [expr {[dict exists $job points] ? [dict get $job points] : "?"}] [join $pids ,]]]
}

# kill_tree PIDS -- SIGKILL to PIDS and all their descendants (read from /proc), children
# first found while the parents still exist, so nothing the session started is left running.
proc ::impulse::engine::kill_tree {pids} {
    set parent {}
    foreach stat [glob -nocomplain /proc/\[0-9\]*/stat] {
        if {[catch {
            set f [open $stat r]; set line [read $f]; close $f
        }]} continue
        # pid (comm) state ppid ...: comm may hold spaces and parentheses
        set rest [string range $line [expr {[string last ) $line] + 2}] end]
        dict lappend parent [lindex $rest 1] [lindex [split $stat /] 2]
    }
    set all {}
    set todo $pids
    while {[llength $todo]} {
        set todo [lassign $todo p]
        if {$p in $all} continue
        lappend all $p
        if {[dict exists $parent $p]} { lappend todo {*}[dict get $parent $p] }
    }
    if {[llength $all]} { catch { exec kill -KILL {*}$all } }
    return $all
}

# fail_job JOB MSG -- record a failed job and free its worker slot.
proc ::impulse::engine::fail_job {job msg} {
    variable errors; variable running; variable done
    lappend errors $msg
    incr done
    catch { progress $job FAILED }
    incr running -1
}

proc ::impulse::engine::finish {job out rc err} {
    variable results; variable running; variable stats; variable done
    set deckfile [dict get $job deckfile]
    ::impulse::util::write_atomic [file rootname $deckfile].log $out
    if {[catch {::impulse::run::check $deckfile $out $rc $err [dict get $job names]} res]} {
        fail_job $job $res
        return
    }
    ::impulse::util::write_atomic [cache_path [dict get $job key]] [entry_text $res]
    dict set results [dict get $job id] $res
    dict incr stats ran
    incr done
    progress $job [format %.1fs [expr {([clock milliseconds] - [dict get $job t]) / 1000.0}]]
    incr running -1
}

# progress JOB STATUS -- one line on stderr per finished job.
proc ::impulse::engine::progress {job status} {
    variable t0; variable done; variable total
    lassign [dict get $job label] cell what
    set pts [expr {[dict exists $job points] ? [dict get $job points] : "?"}]
    puts stderr [format "%-18s %-28s %4s points  %-8s  \[%d/%d\]  %.1f s elapsed" \
        $cell $what $pts $status $done $total [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
