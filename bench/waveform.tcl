# Waveform-shape study (not a test): sg13g2_dfrbp_1 CLK->Q (rise and fall) at three slews and
# one load, with the ideal linear ramp our tables use vs an edge shaped by a kit sg13g2_buf_1
# (its load tuned so the 20-80% slew at CLK is the same). Prints both delays and the difference.
#   tclsh bench/waveform.tcl ?CELL? ?ARC?
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse
proc num {x} { impulse::char::num $x }

set cell [expr {[llength $argv] > 0 ? [lindex $argv 0] : "sg13g2_dfrbp_1"}]
set arcidx [expr {[llength $argv] > 1 ? [lindex $argv 1] : 0}]
set desc [dict merge [impulse::cell::get $cell] [list name $cell]]
set arc [lindex [dict get $desc arcs] $arcidx]
set c [impulse::kit::corner tt]
set vdd [dict get $c voltage]
lassign [impulse::kit::template_index tt TIMING_DELAY_7x7ds1] slews loads
set load [lindex $loads 2]

# shaped DIR TARGET CSHAPE -- {slew delay} with the edge from a buf_1 loaded by CSHAPE.
proc shaped {dir cshape} {
    global desc arc vdd c load
    set stim [dict get $arc $dir]
    # Slow shaped edges need longer between the settling events than the ramp runs do.
    lassign [impulse::char::sources $desc $stim $vdd 3e-9] src te epin edir
    # The pulse in series now drives the buffer's input node, with a fast ramp.
    set src [string map [list "vedge $epin ${epin}_pre" "vedge ${epin}_drv ${epin}_pre"] $src]
    set src [regsub -all "(\\m)$epin 0 pwl" $src "\\1${epin}_drv 0 pwl"]
    set src [string map [list "vpre_$epin ${epin}_pre" "vpre_$epin ${epin}_pre"] $src]
    set loadtext ""
    foreach o [dict keys [dict get $desc outputs]] {
        append loadtext "cload_$o $o 0 [num [expr {$o eq [dict get $arc pin] ? $load : 1e-15}]]\n"
    }
    lassign [impulse::kit::cell_netlist] npath
    set ie [expr {$edir eq "r" ? "rise" : "fall"}]
    # LO/HI: the slew's first and second crossings (20% then 80% on a rising edge, 80% then 20% falling).
    set oe [expr {$dir eq "rise" ? "rise" : "fall"}]
    set deck [impulse::util::fill_template shaped_edge.sp [dict create CELL [dict get $desc name] \
        MODEL [dict get $c model] CELLS_NETLIST $npath TEMP [dict get $c temperature] OPTIONS reltol=1e-4 \
        VDD $vdd SOURCES $src PIN $epin CSHAPE [num $cshape] PORTS [impulse::char::ports $desc] LOADS $loadtext \
        TSTEP 1e-12 TSTOP [num [expr {$te + 12e-9}]] TMAX 2e-12 LO [expr {($edir eq "r" ? 0.2 : 0.8)*$vdd}] HI [expr {($edir eq "r" ? 0.8 : 0.2)*$vdd}] \
        MID [expr {0.5*$vdd}] IE $ie OE $oe TE [num $te] OUT [dict get $arc pin]]]
    set job [dict create id waveform.$dir.[num $cshape] deck $deck names {slew delay} label [list [dict get $desc name] "shaped $dir"] points 1]
    set r [impulse::engine::run_jobs [list $job] -j 1]
    set r [dict get $r [dict get $job id]]
    return [list [dict get $r slew] [dict get $r delay]]
}

# tune DIR TARGET -- the shaping cap giving a 20-80% slew of TARGET (secant on the slew).
proc tune {dir target} {
    set c0 2e-15; set c1 200e-15
    lassign [shaped $dir $c0] s0 d0
    lassign [shaped $dir $c1] s1 d1
    for {set i 0} {$i < 6} {incr i} {
        set c2 [expr {max(0.0, $c1 + ($target - $s1) * ($c1 - $c0) / ($s1 - $s0))}]
        lassign [shaped $dir $c2] s2 d2
        set c0 $c1; set s0 $s1; set c1 $c2; set s1 $s2; set d1 $d2
        if {abs($s2 - $target) / $target < 0.005} break
    }
    if {abs($s1 - $target) / $target >= 0.005} { impulse::util::fail 1412 "waveform: could not tune the buffer load to a $target s slew (got $s1)" }
    return [list $s1 $d1]
}

puts [format "%s %s<-%s, load %s F" $cell [dict get $arc pin] [dict get $arc related] [num $load]]
puts [format "%-5s %10s %12s %14s %10s" dir "slew (ps)" "ramp (ps)" "buffer (ps)" "diff %"]
foreach dir {rise fall} {
    if {![dict exists $arc $dir]} continue
    foreach si {1 3 5} {
        set slew [lindex $slews $si]
        set job [impulse::char::arc_job $desc tt $arcidx $dir [list [list $slew $load]] .waveform]
        set r [dict get [impulse::engine::run_jobs [list $job] -j 1] [dict get $job id]]
        set dramp [dict get $r p0_delay]
        if {[catch {tune $dir $slew} t]} { puts "$dir [num $slew]: $t"; continue }
        lassign $t s dbuf
        puts [format "%-5s %10.1f %12.2f %14.2f %+10.2f" $dir [expr {$slew*1e12}] [expr {$dramp*1e12}] [expr {$dbuf*1e12}] [expr {100*($dbuf-$dramp)/$dramp}]]
    }
}
