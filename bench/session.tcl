# Session benchmark (not a test): one ngspice session for a whole sweep against one ngspice
# process per point, the split of the session's wall time, the worker pool's throughput and
# the effect of ngspice's OpenMP threads. Prints figures; writes nothing outside work/.
#
#   tclsh bench/session.tcl ?-repeat N? ?-pool {1 2 3}? ?-threads J? ?-skip LIST?
#
#   -repeat N    repeat each timing N times (default 3) and print min / median / max
#   -pool LIST   worker counts for the throughput table (default {1 2 3}: the project's rule
#                caps ngspice work at -j 3 on the shared machine; pass {1 2 4 8} on a quiet one)
#   -threads J   worker count for the OpenMP comparison (default 2)
#   -skip LIST   sections to skip: session pool threads
#
# Sweep: sg13g2_dfrbp_1 CLK->Q rise at tt, the 49 points of the kit's 7x7 delay grid.
#  - session: impulse::char::arc_job with all 49 {slew load} points -> one deck, one ngspice.
#  - per process: the same deck cut into 49 decks, each the session deck's netlist and set-up
#    text unchanged plus that one point's control lines (alter, tran, meas, echo), so every
#    point simulates exactly the same circuit and stimulus in both cases.
#  - both run serially (-j 1) through impulse::engine::run_jobs with an empty cache, so both
#    pay the same deck writing, .spiceinit copy and log parsing per job.
#  - both decks get one extra control line before `quit`: `rusage trantime`, ngspice's own
#    transient-analysis time (CPU seconds, summed over the session's tran runs; one OpenMP
#    thread per session, so CPU ~ wall).
#  - load only: the same deck with no points (loads models, OSDI and the netlist, quits).
#  - else = session wall - load only - transient analysis (deck writing, parsing, Tcl, the
#    circuit set-up ngspice does before the first tran).
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

set repeat 3; set pool {1 2 3}; set tj 2; set skip {}
foreach {k v} $argv {
    switch -- $k {
        -repeat { set repeat $v } -pool { set pool $v } -threads { set tj $v } -skip { set skip $v }
        default { puts stderr "usage: tclsh bench/session.tcl ?-repeat N? ?-pool LIST? ?-threads J? ?-skip LIST?"; exit 2 }
    }
}
if {![info exists ::env(IMPULSE_WORK)]} { set ::env(IMPULSE_WORK) [file join $root work bench-session] }
set benchdir [impulse::util::workdir [list bench session-[pid]]]

set cell sg13g2_dfrbp_1
set desc [dict merge [impulse::cell::get $cell] [list name $cell]]
set arcidx [lsearch -index 0 [lmap a [dict get $desc arcs] { list "[dict get $a pin]<-[dict get $a related]" }] Q<-CLK]
lassign [impulse::kit::template_index tt TIMING_DELAY_7x7ds1] slews loads
set points {}
foreach s $slews { foreach l $loads { lappend points [list $s $l] } }

proc now {} { clock microseconds }
proc secs {t0} { expr {([clock microseconds] - $t0) / 1e6} }
proc stats {xs} {
    set xs [lsort -real $xs]
    set n [llength $xs]
    set med [expr {($n % 2) ? [lindex $xs [expr {$n / 2}]] : ([lindex $xs [expr {$n/2 - 1}]] + [lindex $xs [expr {$n / 2}]]) / 2.0}]
    return [list [lindex $xs 0] $med [lindex $xs end]]
}
proc fmt3 {xs} { format "%7.2f %7.2f %7.2f" {*}[stats $xs] }

# run JOBS J -- run the jobs with an empty cache; returns {wall results}.
set ::run_n 0
proc run {jobs j} {
    set ::env(IMPULSE_CACHE) [file join $::benchdir cache-[incr ::run_n]]
    set t0 [now]
    set res [impulse::engine::run_jobs $jobs -j $j]
    return [list [secs $t0] $res]
}

# trantime JOB -- ngspice's `rusage trantime` figure from the job's log.
proc trantime {job} {
    set log [impulse::util::read_file [file join [impulse::util::workdir [list jobs [dict get $job id]]] deck.log]]
    if {![regexp {Transient analysis time = ([0-9.eE+-]+)} $log -> t]} {
        impulse::util::fail 1408 "[dict get $job id]: no 'Transient analysis time' in the log"
    }
    return $t
}

# instrument DECK -- the deck with `rusage trantime` before its `quit`.
proc instrument {deck} {
    if {[string first "\nquit\n" $deck] < 0} { impulse::util::fail 1407 "bench: deck has no quit line" }
    return [string map [list "\nquit\n" "\nrusage trantime\nquit\n"] $deck]
}

# split_deck DECK -- {head blocks tail}: the text before the first point, each point's
# control lines, and the text from `rusage`/`quit` on.
proc split_deck {deck} {
    set i [string first "* point 0:" $deck]
    set e [string first "\nrusage trantime\nquit\n" $deck]
    set head [string range $deck 0 $i-1]
    set body [string range $deck $i $e]
    set tail [string range $deck $e+1 end]
    set blocks {}
    foreach b [lrange [split [string map [list "* point " \x01] $body] \x01] 1 end] {
        lappend blocks "* point $b"
    }
    return [list $head $blocks $tail]
}

proc info_line {} {
    set cpu [lindex [split [exec grep -m1 {model name} /proc/cpuinfo] :] 1]
    set load [lrange [split [string trim [impulse::util::read_file /proc/loadavg]]] 0 2]
    return "machine: [exec nproc] cores,[string trimright $cpu]; load average $load; [impulse::kit::ngspice_version]"
}

puts [info_line]

# --- session vs one process per point ----------------------------------------------------
if {"session" ni $skip} {
    set sess_wall {}; set proc_wall {}; set load_wall {}; set sess_tran {}; set proc_tran {}; set build {}
    for {set r 0} {$r < $repeat} {incr r} {
        # deck writing is part of the session's wall time
        set t0 [now]
        set sj [impulse::char::arc_job $desc tt $arcidx rise $points .bench$r]
        dict set sj deck [instrument [dict get $sj deck]]
        lappend build [secs $t0]
        lassign [run [list $sj] 1] w res
        lappend sess_wall [expr {$w + [lindex $build end]}]
        lappend sess_tran [trantime $sj]

        lassign [split_deck [dict get $sj deck]] head blocks tail
        set pjobs {}
        set k 0
        foreach b $blocks {
            lappend pjobs [dict create id $cell.bench$r.pt$k deck "$head$b$tail" \
                names [lsearch -all -inline -regexp [dict get $sj names] "^p${k}_"] \
                label [list $cell "Q<-CLK rise point $k"] points 1]
            incr k
        }
        if {[llength $pjobs] != [llength $points]} { impulse::util::fail 1409 "bench: cut [llength $pjobs] decks from [llength $points] points" }
        lassign [run $pjobs 1] w pres
        lappend proc_wall $w
        lappend proc_tran [tcl::mathop::+ {*}[lmap j $pjobs { trantime $j }]]
        # same values either way (the decks simulate the same circuit)
        set worst 0.0
        set k 0
        foreach j $pjobs {
            foreach q {delay tran} {
                set a [dict get $res [dict get $sj id] p${k}_$q]; set b [dict get $pres [dict get $j id] p${k}_$q]
                set worst [expr {max($worst, abs($a - $b) / abs($b))}]
            }
            incr k
        }

        set lj [dict create id $cell.bench$r.load deck "$head$tail" names {} label [list $cell "load only"] points 0]
        lassign [run [list $lj] 1] w
        lappend load_wall $w
    }
    lassign [stats $sess_wall] - sw
    lassign [stats $proc_wall] - pw
    lassign [stats $load_wall] - lw
    lassign [stats $sess_tran] - st
    lassign [stats $build] - bw
    puts ""
    puts "sg13g2_dfrbp_1 Q<-CLK rise, 49 points (7 slews x 7 loads), tt; $repeat runs each: min / median / max (s)"
    puts "  one session, 49 points             [fmt3 $sess_wall]"
    puts "  one process per point (49)         [fmt3 $proc_wall]"
    puts [format "  ratio per-process / session (median) %.2f" [expr {$pw / $sw}]]
    puts "  worst difference of a delay or transition between the two: [format %.2g [expr {100*$worst}]] % (last run)"
    puts "  split of the session's wall time (medians):"
    puts [format "    model/netlist loading (load-only deck)  %7.2f s  %5.1f %%" $lw [expr {100*$lw/$sw}]]
    puts [format "    transient analysis (ngspice rusage)     %7.2f s  %5.1f %%" $st [expr {100*$st/$sw}]]
    puts [format "    everything else                         %7.2f s  %5.1f %%   (of which Tcl deck building %.3f s)" \
        [expr {$sw - $lw - $st}] [expr {100*($sw - $lw - $st)/$sw}] $bw]
    puts "  per process: transient analysis summed over the 49 processes [fmt3 $proc_tran] s"
    puts [format "  per process: wall minus transient (median) %.2f s = %.3f s per point" \
        [expr {$pw - [lindex [stats $proc_tran] 1]}] [expr {($pw - [lindex [stats $proc_tran] 1]) / 49.0}]]
}

# --- pool throughput -------------------------------------------------------------------------
# The work: Q<-CLK of sg13g2_dfrbp_1, rise and fall, one session per load (as characterise
# does): 14 sessions of 7 points.
proc pool_jobs {tag} {
    set jobs {}
    foreach dir {rise fall} {
        set j 0
        foreach l $::loads {
            lappend jobs [impulse::char::arc_job $::desc tt $::arcidx $dir [lmap s $::slews { list $s $l }] .$tag.l$j]
            incr j
        }
    }
    return $jobs
}

if {"pool" ni $skip} {
    puts ""
    puts "pool throughput: sg13g2_dfrbp_1 Q<-CLK rise+fall, 14 sessions x 7 points (98 points); $repeat runs each"
    puts "   -j   wall min / median / max (s)   points/s (median)   speed-up vs -j [lindex $pool 0]"
    set base {}
    foreach j $pool {
        set ws {}
        for {set r 0} {$r < $repeat} {incr r} {
            lassign [run [pool_jobs p$j.$r] $j] w
            lappend ws $w
        }
        lassign [stats $ws] - m
        if {$base eq ""} { set base $m }
        puts [format "  %3d   %s        %6.2f              %5.2f" $j [fmt3 $ws] [expr {98.0/$m}] [expr {$base/$m}]]
    }
}

# --- OpenMP threads per session ------------------------------------------------------------
# kit::prepare_dir writes `set num_threads=1` into each job's .spiceinit; here the same work
# runs once as shipped and once with that line changed to 2 threads.
if {"threads" ni $skip} {
    rename ::impulse::kit::prepare_dir ::impulse::kit::prepare_dir_shipped
    proc ::impulse::kit::prepare_dir {dir} {
        ::impulse::kit::prepare_dir_shipped $dir
        set f [file join $dir .spiceinit]
        set text [impulse::util::read_file $f]
        if {![regsub -line {^set num_threads=1$} $text "set num_threads=$::omp" text]} { impulse::util::fail 1410 "$f: no num_threads line" }
        impulse::util::write_atomic $f $text
        return $dir
    }
    puts ""
    puts "OpenMP threads per ngspice session: the pool's work above at -j $tj; $repeat runs each"
    foreach ::omp {1 2} {
        set ws {}
        for {set r 0} {$r < $repeat} {incr r} {
            lassign [run [pool_jobs omp$::omp.$r] $tj] w
            lappend ws $w
        }
        puts "  num_threads=$::omp  wall min / median / max (s) [fmt3 $ws]"
    }
    rename ::impulse::kit::prepare_dir {}
    rename ::impulse::kit::prepare_dir_shipped ::impulse::kit::prepare_dir
}
puts ""
puts [info_line]
file delete -force $benchdir
