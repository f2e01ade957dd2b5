# impulse::engine -- thin job control: N ngspice sessions in parallel, a results cache keyed
# on SHA-256 of the deck and of everything it pulls in, one progress line per finished job.
#
# A job is a dict:
#   id     unique name, also the folder under work/jobs/ where its deck and log go
#   deck   the full deck text (models loaded once; the .control block runs every point)
#   names  result names the run must print (`RESULT name value`); any missing is an error
#   label  {cell job} for the progress line
#   points number of points the session runs (for the progress line)
package require sha256
namespace eval ::impulse::engine {
    namespace export run_jobs key ncores
    variable stats {ran 0 cached 0}
}

# ncores -- cores on this machine (the default worker count).
proc ::impulse::engine::ncores {} {
    if {![catch {exec nproc} n] && [string is integer -strict $n] && $n > 0} { return $n }
    return 2
}

# key DECK -- cache key: SHA-256 of the deck text and of the kit/ngspice inputs.
proc ::impulse::engine::key {deck} {
    return [::sha2::sha256 -hex "[::impulse::kit::inputs_hash]\n$deck"]
}

proc ::impulse::engine::cache_path {key} {
    if {[info exists ::env(IMPULSE_CACHE)]} {
        set d $::env(IMPULSE_CACHE); file mkdir $d
    } else {
        set d [::impulse::util::workdir cache]
    }
    return [file join $d [string range $key 0 1] $key.res]
}

# run_jobs JOBS ?-j N? -- run every job (cache first), wait for all. Returns a dict
# id -> results dict. After all jobs end, the first failure is raised as an error naming the
# deck and ngspice's message; results of the jobs that passed are cached all the same.
proc ::impulse::engine::run_jobs {jobs args} {
    variable stats
    set nworkers [ncores]
    foreach {k v} $args {
        switch -- $k {
            -j { if {![string is integer -strict $v] || $v < 1} { ::impulse::util::fail "-j must be a positive integer, got '$v'" }
                 set nworkers $v }
            default { ::impulse::util::fail "run_jobs: unknown option $k" }
        }
    }
    variable results {}
    variable errors {}
    variable running 0
    variable queue {}
    variable t0 [clock milliseconds]
    variable total [llength $jobs]
    variable done 0
    foreach job $jobs {
        set id [dict get $job id]
        set dir [::impulse::util::workdir [list jobs $id]]
        set deckfile [file join $dir deck.sp]
        ::impulse::util::write_atomic $deckfile [dict get $job deck]
        dict set job deckfile $deckfile
        dict set job key [key [dict get $job deck]]
        set cpath [cache_path [dict get $job key]]
        if {[file exists $cpath]} {
            set text [::impulse::util::read_file $cpath]
            if {![catch {::impulse::run::check $deckfile $text 0 {} [dict get $job names]} res]} {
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
    while {[llength $queue] || $running} {
        while {$running < $nworkers && [llength $queue]} {
            set queue [lassign $queue job]
            start $job
        }
        vwait ::impulse::engine::running
    }
    if {[llength $errors]} {
        set n [llength $errors]
        ::impulse::util::fail "[lindex $errors 0][expr {$n > 1 ? " (and [expr {$n-1}] more failed jobs)" : ""}]"
    }
    return $results
}

# start JOB -- launch ngspice on the job's deck in its folder (its .spiceinit is there).
proc ::impulse::engine::start {job} {
    variable running
    set exe [auto_execok ngspice]
    if {$exe eq ""} { ::impulse::util::fail "ngspice not found on PATH (needed for [dict get $job deckfile])" }
    set cwd [pwd]
    cd [file dirname [dict get $job deckfile]]
    try {
        set ch [open |[list {*}$exe -b deck.sp 2>@1] r]
    } finally { cd $cwd }
    fconfigure $ch -blocking 0 -translation lf
    dict set job t [clock milliseconds]
    incr running
    variable logs
    set logs($ch) {}
    fileevent $ch readable [list ::impulse::engine::readable $ch $job]
}

proc ::impulse::engine::readable {ch job} {
    variable logs
    append logs($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [catch {close $ch} err]
    set out $logs($ch)
    unset logs($ch)
    finish $job $out $rc $err
}

proc ::impulse::engine::finish {job out rc err} {
    variable results; variable errors; variable running; variable stats; variable done
    set deckfile [dict get $job deckfile]
    ::impulse::util::write_atomic [file rootname $deckfile].log $out
    if {[catch {::impulse::run::check $deckfile $out $rc $err [dict get $job names]} res]} {
        lappend errors $res
        incr done
        progress $job FAILED
    } else {
        set cached {}
        foreach {n v} $res { append cached "RESULT $n $v\n" }
        ::impulse::util::write_atomic [cache_path [dict get $job key]] $cached
        dict set results [dict get $job id] $res
        dict incr stats ran
        incr done
        progress $job [format %.1fs [expr {([clock milliseconds] - [dict get $job t]) / 1000.0}]]
    }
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
