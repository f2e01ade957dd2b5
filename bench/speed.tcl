# Speed benchmark (issue 18; not a test): a fixed sample characterised from an empty cache,
# with ngspice's own transient time and the simulated time at fine step inside and outside
# the measured windows, then the pool's scaling on one fixed piece of work. Prints figures;
# writes nothing outside work/ (or IMPULSE_WORK).
#
#   tclsh bench/speed.tcl ?-root DIR? ?-j N? ?-pool {1 2 4 8}? ?-skip LIST?
#
#   -root DIR   the impulse-ledger tree whose lib/ and templates/ are measured (default: this
#               one), so the same script measures an exported older commit ("before"):
#                 git archive COMMIT | tar -x -C /tmp/before && tclsh bench/speed.tcl -root /tmp/before
#   -j N        workers for the sample (default 4)
#   -pool LIST  worker counts for the scaling table (default {1 2 4 8})
#   -skip LIST  sections to skip: sample pool
#   -logs WORK PROGRESS ...  no run: the sample's fine-step figures from the decks and logs
#               a finished run left in WORK/jobs (decks must equal the ones this tree writes),
#               and the summed session wall times of the sample's progress lines in the
#               PROGRESS files (engine's stderr), for a run that was not instrumented
#
# Sample: every session job of sg13g2_inv_1, sg13g2_nand2_1, sg13g2_dfrbp_1 and
# sg13g2_sdfbbp_1 (arcs on the 8x9 grid, pin capacitance, input-pin power, leakage) plus one
# constraint table, dfrbp_1 D setup_rising rise on the 6x6 grid (one session, 36 searches).
# Every deck gets `rusage trantime` before its `quit` (so the cache is a fresh one of its own).
#
# Fine-step time: read from the decks. A `tran` runs at its point's fine step over its whole
# length, unless a comb (`alter @vcomb[pulse]`, breakpoints every h with a coarse tmax
# elsewhere) precedes it: then only the comb's extent counts as fine. Measured window: an arc
# point's from the start of its measured edge (vedge) to tstop; a constraint probe's from the
# first of its two edges (constrained, related) to tstop, with the constrained edge placed at
# the point's final value (every run of the search counted, p<k>_runs). Rows: arc,
# constraint, timing (both), other (capacitance, pin power, leakage: ngspice time only),
# sessions (all: ngspice time).
set here [file dirname [file dirname [file normalize [info script]]]]
set root $here; set j 4; set pool {1 2 4 8}; set skip {}; set logs {}
if {[lindex $argv 0] eq "-logs"} { set logs [lrange $argv 1 end]; set argv {} }
foreach {k v} $argv {
    switch -- $k {
        -root { set root [file normalize $v] } -j { set j $v } -pool { set pool $v } -skip { set skip $v }
        default { puts stderr "usage: tclsh bench/speed.tcl ?-root DIR? ?-j N? ?-pool LIST? ?-skip LIST?"; exit 2 }
    }
}
lappend auto_path [file join $root lib]
package require impulse
if {![info exists ::env(IMPULSE_WORK)]} { set ::env(IMPULSE_WORK) [file join $here work bench-speed] }
set benchdir [impulse::util::workdir [list bench speed-[pid]]]

proc info_line {} {
    set cpu [lindex [split [exec grep -m1 {model name} /proc/cpuinfo] :] 1]
    return "machine: [exec nproc] cores,[string trimright $cpu]; load average [load]; [impulse::kit::ngspice_version]"
}
proc load {} { lrange [split [string trim [impulse::util::read_file /proc/loadavg]]] 0 2 }

# instrument JOB -- the job with `rusage trantime` before its deck's `quit`.
proc instrument {job} {
    set deck [dict get $job deck]
    if {[string first "\nquit\n" $deck] < 0} { impulse::util::fail 1407 "bench: [dict get $job id] has no quit line" }
    dict set job deck [string map [list "\nquit\n" "\nrusage trantime\nquit\n"] $deck]
    return $job
}

# run JOBS N -- run with a fresh cache; {wall results}.
set ::run_n 0
proc run {jobs n} {
    set ::env(IMPULSE_CACHE) [file join $::benchdir cache-[incr ::run_n]]
    set t0 [clock microseconds]
    set res [impulse::engine::run_jobs $jobs -j $n]
    return [list [expr {([clock microseconds] - $t0) / 1e6}] $res]
}

# trantime JOB -- ngspice's transient-analysis time (s) from the job's log.
proc trantime {job} {
    set log [impulse::util::read_file [file join [impulse::util::workdir [list jobs [dict get $job id]]] deck.log]]
    if {![regexp {Transient analysis time = ([0-9.eE+-]+)} $log -> t]} { impulse::util::fail 1408 "[dict get $job id]: no transient time in its log" }
    return $t
}

# snum TEXT -- a number of the deck (plain or with a SPICE suffix).
proc snum {t} { impulse::run::spice_number $t }

# fine_split JOB RESULTS -- {kind fine_inside fine_outside total_simulated} in seconds of
# simulated time for one session (see the header for the rules).
proc fine_split {job res} {
    set deck [dict get $job deck]
    set kind other
    if {[string match "*@vedge*" $deck] && [string match "*.arc*" [dict get $job id]]} { set kind arc }
    if {[string match "*@vcon*" $deck]} { set kind constraint }
    set in 0.0; set out 0.0; set tot 0.0
    set ws 0.0; set comb {}; set k -1; set tbase {}; set sgn 1; set tr {}; set tcfix {}
    foreach line [split $deck \n] {
        set line [string trim $line]
        if {[regexp {^\* ---- point (\d+):} $line -> k]} { set tbase {}; set tr {}; set tcfix {}; set comb {} }
        if {[regexp {^\* point (\d+):} $line -> k]} { set comb {} }
        if {[regexp {^alter @vedge\[pulse\] = \[ \S+ \S+ (\S+) } $line -> te]} { set ws [snum $te] }
        if {[regexp {^alter @vrel\[pulse\] = \[ \S+ \S+ (\S+) } $line -> t]} { set tr [snum $t] }
        if {[regexp {^let tc = (\S+) \+ \((\S+)\) \* s} $line -> tb sg]} { set tbase [snum $tb]; set sgn $sg }
        if {[regexp {^alter @vcon\[pulse\] = \[ \S+ \S+ ([0-9.eE+-]+) } $line -> t]} { set tcfix [snum $t] }
        if {[regexp {^alter @vcomb\[pulse\] = \[ \S+ \S+ (\S+) (\S+) \S+ \S+ (\S+) (\S+) \]} $line -> ta h per np]} {
            set comb [list [snum $ta] [expr {[snum $ta] + [snum $np] * [snum $per]}]]
        }
        if {![regexp {^tran (\S+) (\S+)} $line -> - tstop]} continue
        set tstop [snum $tstop]
        set n 1
        if {$kind eq "constraint"} {
            set n [dict get $res p${k}_runs]
            if {$tcfix ne ""} { set ws $tcfix } else {
                set tc [expr {$tbase + $sgn * [dict get $res p${k}_value]}]
                set ws [expr {$tr eq "" ? $tc : min($tc, $tr)}]
            }
        } elseif {$kind eq "other"} { set ws 0.0 }
        lassign [expr {[llength $comb] ? $comb : [list 0.0 $tstop]}] fa fb
        set fb [expr {min($fb, $tstop)}]
        set fo [expr {max(0.0, min($fb, $ws) - $fa)}]
        set fi [expr {max(0.0, $fb - max($fa, $ws))}]
        set in [expr {$in + $n * $fi}]; set out [expr {$out + $n * $fo}]; set tot [expr {$tot + $n * $tstop}]
    }
    return [list $kind $in $out $tot]
}

proc sample_jobs {} {
    set jobs {}
    foreach cell {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_dfrbp_1 sg13g2_sdfbbp_1} {
        set desc [dict merge [impulse::cell::get $cell] [list name $cell]]
        lappend jobs {*}[impulse::char::jobs $desc tt]
    }
    set desc [dict merge [impulse::cell::get sg13g2_dfrbp_1] [list name sg13g2_dfrbp_1]]
    foreach cj [impulse::constraint::jobs $desc tt setup_rising] {
        if {[string match *.rise [dict get $cj id]]} { lappend jobs $cj }
    }
    return [lmap x $jobs { instrument $x }]
}

# session_walls FILES -- summed session wall (s) of the sample's progress lines in FILES:
# {arc+other seconds, sessions, constraint-table seconds}.
proc session_walls {files} {
    set sum 0.0; set n 0; set con 0.0
    foreach f $files {
        foreach line [split [impulse::util::read_file $f] \n] {
            if {![regexp {^(sg13g2_\S+)\s+(.*?)\s+\d+ points\s+([0-9.]+)s\s} $line -> cell what t]} continue
            if {$cell ni {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_dfrbp_1 sg13g2_sdfbbp_1}} continue
            if {[regexp {^(setup|hold|recovery|removal|min_pulse)} $what]} {
                if {$cell eq "sg13g2_dfrbp_1" && [string match "setup_rising D<-CLK rise" $what]} { set con [expr {$con + $t}] }
                continue
            }
            set sum [expr {$sum + $t}]; incr n
        }
    }
    return [list $sum $n $con]
}

if {[llength $logs]} {
    set logs [lassign $logs work]
    puts [info_line]
    set bykind {}; set differ 0
    foreach x [sample_jobs] {
        set dir [file join $work jobs [dict get $x id]]
        set deck [impulse::util::read_file [file join $dir deck.sp]]
        if {$deck ne [string map [list "\nrusage trantime\nquit\n" "\nquit\n"] [dict get $x deck]]} { incr differ; continue }
        set res [impulse::run::parse_results [impulse::util::read_file [file join $dir deck.log]]]
        lassign [fine_split $x $res] kind fi fo tot
        foreach g [list $kind {*}[expr {$kind eq "other" ? {} : {timing}}]] {
            foreach {key v} [list n 1 in $fi out $fo tot $tot] { dict set bykind $g $key [expr {([dict exists $bykind $g $key] ? [dict get $bykind $g $key] : 0) + $v}] }
        }
    }
    puts "sample from the logs of $work ([expr {$differ ? "$differ decks differ from this tree's, left out" : "every deck as this tree writes it"}]):"
    puts [format "  %-11s %8s %14s %14s %14s %9s" kind sessions "simulated ns" "fine in ns" "fine out ns" "out %"]
    foreach kind {arc constraint timing} {
        if {![dict exists $bykind $kind n]} continue
        set d [dict get $bykind $kind]
        set f [expr {[dict get $d in] + [dict get $d out]}]
        puts [format "  %-11s %8d %14.1f %14.1f %14.1f %8.1f%%" $kind [dict get $d n] [expr {[dict get $d tot] * 1e9}] \
            [expr {[dict get $d in] * 1e9}] [expr {[dict get $d out] * 1e9}] [expr {$f > 0 ? 100.0 * [dict get $d out] / $f : 0}]]
    }
    lassign [session_walls $logs] sum n con
    puts [format "  summed session wall in %s: %d arc/capacitance/power/leakage sessions %.1f s, setup_rising rise table %.1f s" [join $logs {, }] $n $sum $con]
    exit 0
}

puts [info_line]
puts "root: $root ([expr {[file isdirectory $root/.git] || [file exists $root/.git] ? [exec git -C $root rev-parse --short HEAD] : "exported tree"}])"

if {"sample" ni $skip} {
    set jobs [sample_jobs]
    lassign [run $jobs $j] wall res
    set bykind {}
    foreach x $jobs {
        lassign [fine_split $x [dict get $res [dict get $x id]]] kind fi fo tot
        set t [trantime $x]
        foreach {key v} [list n 1 tran $t in $fi out $fo tot $tot] { dict set bykind $kind $key [expr {([dict exists $bykind $kind $key] ? [dict get $bykind $kind $key] : 0) + $v}] }
        # "timing": arcs and constraints, the sessions a fine step is about; the others
        # (capacitance, pin power, leakage at 400 us) are listed for their ngspice time only.
        foreach g [expr {$kind eq "other" ? {sessions} : {timing sessions}}] {
            foreach {key v} [list n 1 tran $t in $fi out $fo tot $tot] { dict set bykind $g $key [expr {([dict exists $bykind $g $key] ? [dict get $bykind $g $key] : 0) + $v}] }
        }
    }
    puts ""
    puts "sample (inv_1, nand2_1, dfrbp_1, sdfbbp_1 all sessions + dfrbp_1 setup_rising rise table), -j $j, empty cache:"
    puts [format "  wall %.1f s; load average at the end %s" $wall [load]]
    puts [format "  %-11s %8s %12s %14s %14s %14s %9s" kind sessions "ngspice tran s" "simulated ns" "fine in ns" "fine out ns" "out %"]
    foreach kind {arc constraint timing other sessions} {
        if {![dict exists $bykind $kind n]} continue
        set d [dict get $bykind $kind]
        if {$kind in {other sessions}} {
            puts [format "  %-11s %8d %12.1f" $kind [dict get $d n] [dict get $d tran]]
            continue
        }
        set f [expr {[dict get $d in] + [dict get $d out]}]
        puts [format "  %-11s %8d %12.1f %14.1f %14.1f %14.1f %8.1f%%" $kind [dict get $d n] [dict get $d tran] \
            [expr {[dict get $d tot] * 1e9}] [expr {[dict get $d in] * 1e9}] [expr {[dict get $d out] * 1e9}] \
            [expr {$f > 0 ? 100.0 * [dict get $d out] / $f : 0}]]
    }
    # The constraint table's own figures (one session).
    foreach x $jobs {
        if {![string match *.con* [dict get $x id]]} continue
        set r [dict get $res [dict get $x id]]
        set runs [tcl::mathop::+ {*}[lmap k [lsearch -all -inline [dict keys $r] *_runs] { dict get $r $k }]]
        puts [format "  constraint table %s: %d points, %d transients (%.1f per point), ngspice tran %.1f s" \
            [dict get $x id] [dict get $x points] $runs [expr {double($runs) / [dict get $x points]}] [trantime $x]]
    }
}

# Scaling: the same work at each -j: dfrbp_1 Q<-CLK rise and fall, one session per load
# (18 sessions of 8 points) plus the setup_rising fall table (one session).
if {"pool" ni $skip} {
    set desc [dict merge [impulse::cell::get sg13g2_dfrbp_1] [list name sg13g2_dfrbp_1]]
    lassign [impulse::char::delay_grid tt sg13g2_dfrbp_1] slews loads
    puts ""
    puts "pool scaling: dfrbp_1 Q<-CLK rise+fall ([expr {2 * [llength $loads]}] sessions x [llength $slews] points), empty cache each time"
    puts [format "  %4s %9s %9s %12s   %s" -j "wall s" speed-up efficiency "load average after"]
    set base {}
    foreach n $pool {
        set jobs {}
        foreach dir {rise fall} {
            set i 0
            foreach l $loads { lappend jobs [impulse::char::arc_job $desc tt 0 $dir [lmap s $slews { list $s $l }] .pool$n.l$i]; incr i }
        }
        lassign [run $jobs $n] w
        if {$base eq ""} { set base [expr {$w * [lindex $pool 0]}] }
        puts [format "  %4d %9.1f %9.2f %11.0f%%   %s" $n $w [expr {$base / $w / [lindex $pool 0]}] [expr {100.0 * $base / $w / $n / [lindex $pool 0]}] [load]]
    }
}
