# bench/slurm.tcl ?-j N? ?-reps R? ?CELL? -- overhead of running sessions through Slurm.
# Starts a one-node cluster (scripts/slurm-local.sh), then characterises CELL's sessions
# (default sg13g2_inv_1: 20 sessions) from an empty cache, N at a time (default 2), three ways:
#   local   the local pool (-executor local)
#   array   the slurm executor: one sbatch job array, throttled to N (--array=...%N)
#   srun    one srun per session from the local pool (ngspice on PATH is a wrapper that runs
#           `srun -n1 -c1 ngspice "$@"`), the other way to hand sessions to Slurm
# and prints the wall time of each (best of R runs) and the overhead per session,
# (T - T_local) * N / sessions: the extra time each session holds a slot. Last, the latency of
# one unthrottled array of 20 empty tasks (what a cluster with free CPUs adds per batch).
# The daemons are stopped at the end. Uses N CPUs (N+1 while Slurm starts a task).
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

set width 2; set reps 2; set cell sg13g2_inv_1
foreach {k v} $argv {
    switch -- $k {
        -j { set width $v }
        -reps { set reps $v }
        default { set cell $k }
    }
}
set dir /tmp/impulse-slurm-bench-[pid]
set work [file join $root work bench-slurm-[pid]]
exec sh [file join $root scripts slurm-local.sh] start $dir 2>@1
set ::env(SLURM_CONF) [file join $dir slurm.conf]
set ::env(IMPULSE_SLURM_POLL) 100
unset -nocomplain ::env(IMPULSE_CACHE)

# The srun wrapper: a folder put first on PATH for the srun mode only.
set real [lindex [impulse::kit::ngspice_binary] 0]
file mkdir $work/srunbin
impulse::util::write_atomic $work/srunbin/ngspice "#!/bin/sh\nexec srun -n1 -c1 --quiet --job-name=impulse $real \"\$@\"\n"
file attributes $work/srunbin/ngspice -permissions 0755
set path $::env(PATH)

set desc [dict merge [impulse::cell::get $cell] [list name $cell]]
set jobs [impulse::char::jobs $desc tt]
set n [llength $jobs]
set wall {}
try {
    foreach mode {local array srun} {
        set best Inf
        for {set r 0} {$r < $reps} {incr r} {
            set ::env(IMPULSE_WORK) $work/$mode-$r
            set ::env(PATH) [expr {$mode eq "srun" ? "$work/srunbin:$path" : $path}]
            array unset ::auto_execs
            impulse::engine::use_executor [expr {$mode eq "array" ? "slurm" : "local"}]
            set t0 [clock milliseconds]
            impulse::engine::run_jobs $jobs -j $width
            set t [expr {([clock milliseconds] - $t0) / 1000.0}]
            puts stderr "bench: $mode run $r: $t s"
            set best [expr {min($best, $t)}]
        }
        dict set wall $mode $best
    }
    set ::env(PATH) $path
    array unset ::auto_execs
    # Latency of an unthrottled array of empty tasks: submit to the last task's end.
    impulse::util::write_atomic $work/empty.sh "#!/bin/sh\ntrue\n"
    set t0 [clock milliseconds]
    set aid [string trim [exec sbatch --parsable --job-name=impulse --array=0-19 --output=/dev/null $work/empty.sh]]
    while {[string trim [exec squeue -h -j $aid -o %i]] ne ""} { after 50 }
    set empty [expr {([clock milliseconds] - $t0) / 1000.0}]
} finally {
    impulse::engine::use_executor local
    exec sh [file join $root scripts slurm-local.sh] stop $dir 2>@1
    file delete -force $work $dir
}
puts [format "slurm bench: %s, %d sessions, %d at a time, best of %d (load average %s)" $cell $n $width $reps [lindex [split [impulse::util::read_file /proc/loadavg]] 0]]
puts [format "%-7s %8s %22s" mode "wall s" "overhead s/session"]
dict for {mode t} $wall {
    puts [format "%-7s %8.1f %22.2f" $mode $t [expr {($t - [dict get $wall local]) * $width / $n}]]
}
puts [format "unthrottled array of 20 empty tasks: %.2f s from sbatch to the last task's end" $empty]
