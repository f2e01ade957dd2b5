# impulse::bench -- the ring-oscillator correlation bench (issue 8): the generated design, its
# mapping with Yosys onto a Liberty library, the transistor-level deck of the mapped netlist
# and its run.
namespace eval ::impulse::bench {
    namespace export ring_verilog map_ring kit_ports parse_netlist spice_from_netlist ring_deck run_ring
    # Supply domains of the deck: instance-name glob -> supply net (first match wins). The
    # divider flops are u_div*; everything else (the ring) is on vdd_ring. Ground is shared.
    variable domains {u_div* vdd_div * vdd_ring}
    # The supply ports of the written .subckt, in order (before vss).
    variable supplies {vdd_ring vdd_div}
    variable vss vss
    variable kit_ports_cache {}
}

# ring_verilog STAGES DIVIDERS ?MODULE? -- Verilog text of the bench: an enabled ring of STAGES
# (odd, >= 3) stages, one sg13g2_nand2_1 (A = en, B = the ring tap) and STAGES-1 sg13g2_inv_1,
# tapped at the last inverter (ring_out), and a ripple divider of DIVIDERS sg13g2_dfrbp_1 (Q_N to
# D, CLK from the ring tap or the previous Q, RESET_B from rst_n); ports en rst_n ring_out
# div1..divN, divK = Q of stage K (ring frequency / 2^K). Text from bench/ring/ring_top.v.
proc ::impulse::bench::ring_verilog {stages dividers {module ring_top}} {
    if {![string is integer -strict $stages] || $stages < 3 || $stages % 2 == 0} {
        ::impulse::util::fail 1101 "ring_verilog: STAGES must be an odd integer >= 3, got '$stages'"
    }
    if {![string is integer -strict $dividers] || $dividers < 1} {
        ::impulse::util::fail 1101 "ring_verilog: DIVIDERS must be an integer >= 1, got '$dividers'"
    }
    set last [expr {$stages - 1}]
    # Ring nets: n0 = nand output, nK = output of inverter K; the tap n$last is ring_out.
    set net [lmap k [lseq0 $stages] { expr {$k == $last ? "ring_out" : "n$k"} }]
    set body [list "  (* keep *) sg13g2_nand2_1 u_ring_nand (.A(en), .B(ring_out), .Y([lindex $net 0]));"]
    for {set k 1} {$k <= $last} {incr k} {
        lappend body "  (* keep *) sg13g2_inv_1 u_ring_inv$k (.A([lindex $net $k-1]), .Y([lindex $net $k]));"
    }
    set clk ring_out
    set ports {}; set decls {}
    for {set k 1} {$k <= $dividers} {incr k} {
        lappend body "  (* keep *) sg13g2_dfrbp_1 u_div$k (.CLK($clk), .D(qn$k), .RESET_B(rst_n), .Q(div$k), .Q_N(qn$k));"
        append ports ", div$k"
        lappend decls "  output div$k;"
        set clk div$k
    }
    set wires [lmap k [lseq0 $last] { format "  wire n%d;" $k }]
    lappend wires {*}[lmap k [lseq0 $dividers] { format "  wire qn%d;" [expr {$k + 1}] }]
    return [::impulse::util::fill_template ../bench/ring/ring_top.v [dict create \
        MODULE $module STAGES $stages DIVIDERS $dividers DIV_PORTS $ports \
        DIV_DECLS [join $decls \n] WIRES [join $wires \n] BODY [join $body \n]]]
}

# lseq0 N -- 0 .. N-1
proc ::impulse::bench::lseq0 {n} {
    set l {}
    for {set i 0} {$i < $n} {incr i} { lappend l $i }
    return $l
}

# map_ring LIBERTY ?STAGES? ?DIVIDERS? -- write the bench Verilog and bench/ring/map.ys into
# work/bench/ring, run Yosys on them against LIBERTY (read in place), and return a dict:
# verilog (the generated source), mapped (Yosys' netlist), script, log. Errors: yosys missing
# or failing (the first ERROR line of its log).
proc ::impulse::bench::map_ring {liberty {stages 11} {dividers 4}} {
    set exe [auto_execok yosys]
    if {$exe eq ""} { ::impulse::util::fail 0111 "yosys not found on PATH (needed to map the ring bench)" }
    if {![file readable $liberty]} { ::impulse::util::fail 0102 "$liberty: Liberty file not found or not readable" }
    set dir [::impulse::util::workdir {bench ring}]
    set src [file join $dir ring_top.v]
    set out [file join $dir ring_top_mapped.v]
    set ys [file join $dir map.ys]
    set log [file join $dir yosys.log]
    ::impulse::util::write_atomic $src [ring_verilog $stages $dividers]
    ::impulse::util::write_atomic $ys [::impulse::util::fill_template ../bench/ring/map.ys [dict create \
        LIBERTY [file normalize $liberty] VERILOG $src TOP ring_top OUT $out]]
    file delete -force $out
    if {[catch {exec {*}$exe -q -l $log -s $ys >& /dev/null} err]} {
        set first [lsearch -inline -regexp [split [::impulse::util::read_file $log] \n] {ERROR}]
        ::impulse::util::fail 1103 "$ys: yosys failed: [expr {$first ne "" ? [string trim $first] : [lindex [split $err \n] 0]}]"
    }
    return [dict create verilog $src mapped $out script $ys log $log]
}

# kit_ports ?SPICE? -- dict cell -> port list, from the .subckt lines (and their + continuation
# lines) of the kit's standard-cell SPICE, read at run time. Cached per file.
proc ::impulse::bench::kit_ports {{spice {}}} {
    variable kit_ports_cache
    if {$spice eq ""} { set spice [::impulse::kit::stdcell_spice] }
    if {[dict exists $kit_ports_cache $spice]} { return [dict get $kit_ports_cache $spice] }
    set cells {}
    set cur {}
    set ln 0
    foreach line [split [::impulse::util::read_file $spice] \n] {
        incr ln
        if {$cur ne "" && [regexp {^\+(.*)$} $line -> more]} {
            dict lappend cells $cur {*}[lsearch -all -inline -not -glob [split_ws $more] *=*]
            continue
        }
        set cur {}
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            if {[dict exists $cells $name]} { ::impulse::util::fail 1104 "$spice:$ln: field subckt: '$name' defined twice" }
            set cur $name
            dict set cells $name [lsearch -all -inline -not -glob [split_ws $rest] *=*]
        }
    }
    if {![dict size $cells]} { ::impulse::util::fail 1104 "$spice:$ln: no .subckt lines found" }
    dict set kit_ports_cache $spice $cells
    return $cells
}

proc ::impulse::bench::split_ws {s} { return [regexp -all -inline {\S+} $s] }

# parse_netlist PATH -- the one module of a structural Verilog netlist as written by Yosys'
# `write_verilog -noattr`: dict module, ports (in header order), dirs (port -> input, output
# or inout, from the declarations), instances (list of dicts
# cell name pins{pin net}), assigns (list of {lhs rhs}). Bit-selects stay in the net name
# (n[3]); constants read as 1'b0 / 1'b1. Anything else (parameters, concatenations, positional
# connections, several modules) is an error naming the file and line.
proc ::impulse::bench::parse_netlist {path} {
    set text [::impulse::util::read_file $path]
    # Blank out comments and attributes but keep newlines, so line numbers stay right.
    foreach re {{/\*.*?\*/} {\(\*.*?\*\)} {//[^\n]*}} {
        foreach m [lreverse [regexp -all -inline -indices -- $re $text]] {
            lassign $m a b
            set text [string replace $text $a $b [regsub -all {[^\n]} [string range $text $a $b] { }]]
        }
    }
    set mod {}; set ports {}; set insts {}; set assigns {}; set dirs {}
    set pos 0
    set ln 1
    while {[regexp -start $pos -indices {;|\mendmodule\M} $text m]} {
        lassign $m s e
        set stmt [string range $text $pos [expr {$s - 1}]]
        set sline [expr {$ln + [regexp -all {\n} [string range $stmt 0 [expr {[string length $stmt] - [string length [string trimleft $stmt]] - 1}]]]}]
        set word [string range $text $s $e]
        set ln [expr {$ln + [regexp -all {\n} [string range $text $pos $e]]}]
        set pos [expr {$e + 1}]
        set stmt [string trim [regsub -all {\s+} $stmt { }]]
        if {$word eq "endmodule"} {
            if {$stmt ne ""} { ::impulse::util::fail 1105 "$path:$sline: field statement: '$stmt' has no ';'" }
            continue
        }
        if {$stmt eq ""} { continue }
        set kw [lindex [split $stmt { }] 0]
        switch -- $kw {
            module {
                if {$mod ne ""} { ::impulse::util::fail 1105 "$path:$sline: field module: a second module; expected one flat module" }
                if {![regexp {^module (\S+) ?\((.*)\)$} $stmt -> mod plist]} {
                    ::impulse::util::fail 1105 "$path:$sline: field module: cannot read header '$stmt'"
                }
                set ports [lmap p [split $plist ,] { net_name [string trim $p] }]
            }
            input - output - inout {
                foreach n [split [regsub {^\S+ (\[[^]]*\] ?)?} $stmt {}] ,] { dict set dirs [net_name $n $path $sline] $kw }
            }
            wire - reg - supply0 - supply1 { }
            assign {
                if {![regexp {^assign (.+?) ?= ?(.+)$} $stmt -> l r]} {
                    ::impulse::util::fail 1105 "$path:$sline: field assign: cannot read '$stmt'"
                }
                lappend assigns [list [net_name $l $path $sline] [net_name $r $path $sline]]
            }
            default {
                if {$mod eq ""} { ::impulse::util::fail 1105 "$path:$sline: field module: '$stmt' before any module header" }
                if {![regexp {^(\S+) (\S+) ?\((.*)\)$} $stmt -> cell name conns] || [string match #* $name]} {
                    ::impulse::util::fail 1105 "$path:$sline: field instance: cannot read '$stmt' (named connections only, no parameters)"
                }
                set pins {}
                set conns [string trim $conns]
                while {$conns ne ""} {
                    if {![regexp {^\.(\w+) ?\(([^()]*)\) ?,? ?(.*)$} $conns -> pin net conns]} {
                        ::impulse::util::fail 1105 "$path:$sline: field instance $name: cannot read connection '$conns'"
                    }
                    if {[dict exists $pins $pin]} { ::impulse::util::fail 1105 "$path:$sline: field instance $name: pin $pin connected twice" }
                    if {[string trim $net] eq ""} { continue }
                    dict set pins $pin [net_name [string trim $net] $path $sline]
                }
                lappend insts [dict create cell $cell name [net_name $name] pins $pins line $sline]
            }
        }
    }
    if {$mod eq ""} { ::impulse::util::fail 1105 "$path:1: field module: no module found" }
    return [dict create module $mod ports $ports dirs $dirs instances $insts assigns $assigns]
}

# net_name TEXT ?PATH LINE? -- a Verilog identifier or bit-select as a plain name: escaped
# identifiers lose the backslash; constants become 1'b0 / 1'b1; a concatenation is an error.
proc ::impulse::bench::net_name {t {path {}} {ln 0}} {
    set t [string trim $t]
    if {[string index $t 0] eq "\\"} { return [string trim [string range $t 1 end]] }
    if {[regexp {^1'[bh]([01])$} $t -> v]} { return "1'b$v" }
    if {[regexp {[{}]|'} $t]} { ::impulse::util::fail 1105 "$path:$ln: field net: '$t' (concatenation or wide constant) not supported" }
    return [regsub -all { } $t {}]
}

# spice_name NET -- a net or instance name SPICE reads as one token.
proc ::impulse::bench::spice_name {n} {
    return [regsub -all {[^A-Za-z0-9_]} $n _]
}

# spice_from_netlist VERILOG_NETLIST ?SPICE? -- a .subckt of the netlist's module for ngspice:
# one X line per instance with the pins in the kit subcircuit's port order (kit_ports SPICE),
# VDD/VSS tied to the instance's supply domain (variable domains) and the shared vss; ports
# are the module's ports in order, then the domain supplies, then vss. An `assign` merges the
# two nets (a port keeps its name); two ports assigned to each other get a 0 V source.
# Errors: a cell the kit lacks, a pin the cell lacks, a signal port left open.
proc ::impulse::bench::spice_from_netlist {path {spice {}}} {
    variable domains
    variable supplies
    variable vss
    set kit [kit_ports $spice]
    set nl [parse_netlist $path]
    set ports [dict get $nl ports]
    # Merge assigned nets, keeping the port names.
    set alias {}
    set extra {}
    foreach a [dict get $nl assigns] {
        lassign $a l r
        set l [resolve $alias $l]; set r [resolve $alias $r]
        if {$l eq $r} { continue }
        if {$l in $ports && $r in $ports} {
            lappend extra [list $l $r]
        } elseif {$l in $ports} {
            dict set alias $r $l
        } else {
            dict set alias $l $r
        }
    }
    set lines {}
    set used {}
    foreach inst [dict get $nl instances] {
        set cell [dict get $inst cell]; set name [dict get $inst name]; set ln [dict get $inst line]
        if {![dict exists $kit $cell]} { ::impulse::util::fail 1106 "$path:$ln: field instance $name: cell '$cell' not in the kit's SPICE" }
        set kp [dict get $kit $cell]
        set pins [dict get $inst pins]
        dict for {p n} $pins {
            if {$p ni $kp} { ::impulse::util::fail 1106 "$path:$ln: field instance $name: pin $p not a port of $cell ($kp)" }
        }
        set vdd {}
        foreach {g s} $domains { if {[string match $g $name]} { set vdd $s; break } }
        set nodes {}
        foreach p $kp {
            if {$p eq "VDD"} { lappend nodes $vdd; continue }
            if {$p eq "VSS"} { lappend nodes $vss; continue }
            if {![dict exists $pins $p]} { ::impulse::util::fail 1106 "$path:$ln: field instance $name: pin $p of $cell left unconnected" }
            set n [resolve $alias [dict get $pins $p]]
            switch -- $n { 1'b0 { set n $vss } 1'b1 { set n $vdd } }
            lappend nodes [spice_name $n]
        }
        set x x[spice_name $name]
        if {[dict exists $used $x]} { ::impulse::util::fail 1106 "$path:$ln: field instance $name: SPICE name $x used twice" }
        dict set used $x 1
        lappend lines "$x [join $nodes] $cell"
    }
    set i 0
    foreach e $extra { lappend lines "valias[incr i] [spice_name [lindex $e 0]] [spice_name [lindex $e 1]] 0" }
    set hdr [concat [lmap p $ports {spice_name $p}] $supplies $vss]
    return ".subckt [dict get $nl module] [join $hdr]\n[join $lines \n]\n.ends [dict get $nl module]\n"
}

# resolve ALIAS NET -- follow the assign merges to the kept name.
proc ::impulse::bench::resolve {alias n} {
    while {[dict exists $alias $n]} { set n [dict get $alias $n] }
    return $n
}

# our_liberty ?CORNER? -- the project's merged library (build/CORNER/impulse_CORNER.lib, from
# `make merge`); an error naming it when it is missing.
proc ::impulse::bench::our_liberty {{corner tt}} {
    set lib [file join $::impulse::root build $corner impulse_$corner.lib]
    if {![file readable $lib]} { ::impulse::util::fail 0011 "$lib: not found (run `make merge` first)" }
    return $lib
}

# ring_defaults -- the deck's settings (SI) at tt. PERIOD_EST sizes the run and the meter; the
# measured numbers do not depend on it, but a run too short for the window fails its measures.
proc ::impulse::bench::ring_defaults {} {
    return {CORNER tt MODEL mos_tt TEMP 25 VDD 1.2 PERIOD_EST 0.7e-9 TMAX 2e-12 TSTEP 1e-12 CLOAD 5e-15 TRST 0.2e-9 TEN 0.5e-9
            TEDGE 20e-12 WIN_FIRST 2 WIN_CYCLES 4 CY 100e-12 LIBERTY {} TITLE {11-stage ring, divide by 16}
            STA_POWER auto}
}

# ring_settings ?OVERRIDES? -- ring_defaults at OVERRIDES' CORNER (default tt): its model
# section, temperature and VDD (impulse::kit::corner) and PERIOD_EST stretched by the corner's
# window scale (impulse::char::window_scale; 1 at tt), then OVERRIDES on top.
proc ::impulse::bench::ring_settings {{overrides {}}} {
    set s [ring_defaults]
    if {[dict exists $overrides CORNER] && [dict get $overrides CORNER] ne "tt"} {
        set corner [dict get $overrides CORNER]
        set c [::impulse::kit::corner $corner]
        dict set s MODEL [dict get $c model]
        dict set s TEMP [dict get $c temperature]
        dict set s VDD [dict get $c voltage]
        dict set s PERIOD_EST [expr {[dict get $s PERIOD_EST] * [::impulse::char::window_scale $corner]}]
    }
    return [dict merge $s $overrides]
}

# ring_indices DIVIDERS FIRST CYCLES -- the crossing numbers the deck measures. After reset all
# stages are low and the ring tap starts high; ring rise r toggles div1, and div_i toggles at
# ring rises 1 + 2^(i-1)*m, rising for even m. So div_i's rise j is at ring rise 1 + 2^i*(j-1).
# The window is div_N's rises FIRST .. FIRST+CYCLES; at its first ring rise every stage toggles.
proc ::impulse::bench::ring_indices {dividers first cycles} {
    set N $dividers
    set j1 $first; set j2 [expr {$first + $cycles}]
    set r1 [expr {1 + (1 << $N) * ($j1 - 1)}]
    set r2 [expr {1 + (1 << $N) * ($j2 - 1)}]
    set d [dict create RING_R1 $r1 RING_R2 $r2 C2Q_RISE $r1 C2Q_D1_CROSS $r1 \
        C2Q_D${N}_CROSS [expr {($r1 - 1) / (1 << ($N - 1)) + 1}]]
    for {set i 1} {$i <= $N} {incr i} {
        dict set d D${i}_R1 [expr {(1 << ($N - $i)) * ($j1 - 1) + 1}]
        dict set d D${i}_R2 [expr {(1 << ($N - $i)) * ($j2 - 1) + 1}]
    }
    return $d
}

# ring_deck NETLIST_SUBCKT DIR ?OVERRIDES? -- write DIR/ring_tran.sp (templates/ring_tran.sp) for
# the four-divider bench; returns {deck path settings dict}. The settings hold every value the
# deck was filled with plus WNOM (expected window), RY, and the crossing numbers.
proc ::impulse::bench::ring_deck {subckt dir {overrides {}}} {
    set s [ring_settings $overrides]
    if {![regexp {^\.subckt (\S+) (.*)$} [lindex [split $subckt \n] 0] -> top hdr]} {
        ::impulse::util::fail 1108 "ring_deck: netlist does not start with a .subckt line"
    }
    set want {en rst_n ring_out div1 div2 div3 div4 vdd_ring vdd_div vss}
    if {[split_ws $hdr] ne $want} {
        ::impulse::util::fail 1108 "ring_deck: subckt $top ports '[string trim $hdr]', templates/ring_tran.sp expects '$want'"
    }
    dict with s {}
    set idx [ring_indices 4 $WIN_FIRST $WIN_CYCLES]
    set wnom [expr {$PERIOD_EST * ([dict get $idx RING_R2] - [dict get $idx RING_R1])}]
    # Ry*Cy = 1000 windows: leak bound 0.1%, and the reader corrects for it exactly anyway.
    set ry [expr {1000.0 * $wnom / $CY}]
    set tstop [expr {$TEN + 1.3 * $PERIOD_EST * ([dict get $idx RING_R2] + 4)}]
    set fill [dict merge $idx [dict create TITLE $TITLE CORNER $CORNER MODEL $MODEL TEMP $TEMP VDD $VDD VMID [expr {$VDD / 2.0}] \
        METER [::impulse::util::template_path powermeter.sp] NETLIST [string trimright $subckt] TOP $top \
        BETA [::impulse::meter::beta $VDD $CY $wnom] RY $ry CY $CY \
        TRST $TRST TRST_END [expr {$TRST + $TEDGE}] TEN $TEN TEN_END [expr {$TEN + $TEDGE}] \
        CLOAD $CLOAD TSTEP $TSTEP TSTOP $tstop TMAX $TMAX]]
    set deck [file join $dir ring_tran.sp]
    ::impulse::kit::prepare_dir $dir
    ::impulse::util::write_atomic $deck [::impulse::util::fill_template ring_tran.sp $fill]
    return [list $deck [dict merge $s $fill [dict create WNOM $wnom]]]
}

# run_ring ?OVERRIDES? -- the whole bench: map the generated design with Yosys against LIBERTY
# (default: our merged library, our_liberty), write the deck into
# work/bench/ring/tmax_<TMAX>, run ngspice and return a dict (SI): ring_period, div1..div4
# (periods), div_ratio1..4 (period / (2^i ring period)), c2q_div1, c2q_div4, window,
# p_ring/p_div (meter, leak-corrected), p_ring_raw/p_div_raw, p_ring_int/p_div_int (VDD times
# the integral of the sensed current over the window), seconds (ngspice wall time), deck.
# Errors: any failed measure; a clock-to-Q outside (0, ring period) for div1.
proc ::impulse::bench::run_ring {{overrides {}}} {
    set s [ring_settings $overrides]
    set lib [dict get $s LIBERTY]
    if {$lib eq ""} { set lib [our_liberty [dict get $s CORNER]] }
    set m [map_ring $lib 11 4]
    set subckt [spice_from_netlist [dict get $m mapped]]
    set dir [::impulse::util::workdir [list bench ring [expr {[dict get $s CORNER] eq "tt" ? "" : "[dict get $s CORNER]_"}]tmax_[dict get $s TMAX]]]
    lassign [ring_deck $subckt $dir $overrides] deck s
    set names {t1 t2 ring_span div1_span div2_span div3_span div4_span c2q_div1 c2q_div4
               yring1 yring2 yring_int ydiv1 ydiv2 ydiv_int qring qdiv}
    set t0 [clock milliseconds]
    set r [::impulse::run::ngspice $deck $names]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict with r {}
    set vdd [dict get $s VDD]
    set w [expr {$t2 - $t1}]
    set ring [expr {$ring_span / ([dict get $s RING_R2] - [dict get $s RING_R1])}]
    set res [dict create deck $deck seconds $secs window $w ring_period $ring c2q_div1 $c2q_div1 c2q_div4 $c2q_div4]
    for {set i 1} {$i <= 4} {incr i} {
        set p [expr {[set div${i}_span] / ([dict get $s D${i}_R2] - [dict get $s D${i}_R1])}]
        dict set res div$i $p
        dict set res div_ratio$i [expr {$p / ((1 << $i) * $ring)}]
    }
    set rycy [expr {[dict get $s RY] * [dict get $s CY]}]
    set scale [expr {[dict get $s WNOM] / $w}]
    foreach d {ring div} {
        set dy [expr {[set y${d}2] - [set y${d}1]}]
        dict set res p_${d}_raw [expr {$dy * $scale}]
        dict set res p_$d [expr {[::impulse::meter::correct $dy [set y${d}_int] [dict get $s RY] [dict get $s CY]] * $scale}]
        dict set res p_${d}_int [expr {$vdd * [set q$d] / $w}]
    }
    if {!($c2q_div1 > 0 && $c2q_div1 < $ring)} {
        ::impulse::util::fail 1109 "$deck: c2q_div1 $c2q_div1 s outside (0, ring period $ring s): crossings misaligned"
    }
    return $res
}

# timestep_check ?OVERRIDES? -- run the bench at TMAX and at TMAX/2; returns a dict of both
# runs (coarse, fine) and rel (relative change of the ring period). Errors when the period
# moves by more than tol (0.1%): the coarse step is then not fine enough.
proc ::impulse::bench::timestep_check {{overrides {}} {tol 0.001}} {
    set s [ring_settings $overrides]
    set a [run_ring $s]
    dict set s TMAX [expr {[dict get $s TMAX] / 2.0}]
    set b [run_ring $s]
    set rel [expr {([dict get $a ring_period] - [dict get $b ring_period]) / [dict get $b ring_period]}]
    if {abs($rel) > $tol} {
        ::impulse::util::fail 1110 [format "%s: ring period moves %.3f%% when TMAX is halved (limit %.1f%%)" \
            [dict get $a deck] [expr {100*$rel}] [expr {100*$tol}]]
    }
    return [dict create coarse $a fine $b rel $rel]
}

# cut_verilog NETLIST CUTS -- structural Verilog of the parsed NETLIST (parse_netlist) with
# each cut {instance pin port} applied: the pin is connected to a new input PORT instead of
# its net. Returns {text removed}, removed a list of {port net instance pin} (the net the pin
# was taken from, whose load the caller must put back). Errors: an unknown instance or pin,
# a port name already in use, a netlist with assigns (not written by this writer).
proc ::impulse::bench::cut_verilog {nl cuts} {
    if {[llength [dict get $nl assigns]]} { ::impulse::util::fail 1111 "cut_verilog: netlist [dict get $nl module] has assigns; cut the netlist before flattening them" }
    set insts [dict get $nl instances]
    set ports [dict get $nl ports]
    set dirs [dict get $nl dirs]
    set removed {}
    foreach c $cuts {
        lassign $c iname pin port
        if {$port in $ports} { ::impulse::util::fail 1111 "cut_verilog: port '$port' already exists" }
        set k [lsearch -exact [lmap i $insts {dict get $i name}] $iname]
        if {$k < 0} { ::impulse::util::fail 1111 "cut_verilog: no instance '$iname'" }
        set inst [lindex $insts $k]
        if {![dict exists $inst pins $pin]} { ::impulse::util::fail 1111 "cut_verilog: instance $iname has no connected pin $pin" }
        lappend removed [list $port [dict get $inst pins $pin] $iname $pin]
        dict set inst pins $pin $port
        lset insts $k $inst
        lappend ports $port
        dict set dirs $port input
    }
    set decls {}
    set nets {}
    foreach p $ports {
        if {![dict exists $dirs $p]} { ::impulse::util::fail 1111 "cut_verilog: port '$p' has no direction" }
        lappend decls "  [dict get $dirs $p] [vname $p];"
    }
    set body {}
    foreach i $insts {
        set conns {}
        dict for {p n} [dict get $i pins] {
            lappend conns ".$p\([vname $n]\)"
            if {$n ni $ports && $n ni $nets && ![string match 1'b* $n]} { lappend nets $n }
        }
        lappend body "  [dict get $i cell] [vname [dict get $i name]] ([join $conns {, }]);"
    }
    foreach n $nets { lappend decls "  wire [vname $n];" }
    set text [::impulse::util::fill_template ../bench/ring/cut.v [dict create MODULE [dict get $nl module] \
        CUTS [join [lmap c $cuts {format "%s/%s <- %s" {*}$c}] {, }] \
        PORTS [join [lmap p $ports {vname $p}] {, }] DECLS [join $decls \n] BODY [join $body \n]]]
    return [list $text $removed]
}

# vname NAME -- NAME as a Verilog identifier (escaped when it is not a plain one).
proc ::impulse::bench::vname {n} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $n] || [string match 1'b* $n]} { return $n }
    return "\\$n "
}

# lib_pin_caps LIBERTY -- dict cell -> pin -> {rise fall booked charge}: input capacitance in
# the library's unit as OpenSTA takes it on max paths (rise/fall_capacitance_range's upper
# end, else rise/fall_capacitance, else capacitance), the energy (J per cycle of the pin) its
# internal_power books beyond it for the charge (impulse::captime::booked, from the pin's
# charge_capacitance; 0 without one), and the charge capacitance (charge_capacitance, else the
# larger of rise and fall), read with impulse::liberty::parse.
proc ::impulse::bench::lib_pin_caps {lib} {
    set caps {}
    set nodes [::impulse::liberty::parse [::impulse::util::read_file $lib] $lib]
    foreach l [::impulse::liberty::find $nodes g library] {
        set unit [::impulse::liberty::unit_scale [lindex [::impulse::liberty::find [lindex $l 3] c capacitive_load_unit] 0 2]]
        set vdd [::impulse::liberty::value [lindex $l 3] nom_voltage]
        foreach c [::impulse::liberty::find [lindex $l 3] g cell] {
            set cell [::impulse::liberty::unq [lindex $c 2 0]]
            foreach p [::impulse::liberty::find [lindex $c 3] g pin] {
                set kids [lindex $p 3]
                set cap [::impulse::liberty::value $kids capacitance]
                if {$cap eq ""} continue
                set rf {}
                foreach d {rise fall} {
                    set v [::impulse::liberty::value $kids ${d}_capacitance]
                    set range [lindex [::impulse::liberty::find $kids c ${d}_capacitance_range] 0 2]
                    lappend rf [expr {[llength $range] == 2 ? [lindex $range 1] : ($v eq "" ? $cap : $v)}]
                }
                set q [::impulse::liberty::value $kids $::impulse::captime::ATTR]
                set booked [expr {$q eq "" ? 0.0 : [::impulse::captime::booked [expr {$q * $unit}] [expr {[lindex $rf 0] * $unit}] [expr {[lindex $rf 1] * $unit}] $vdd]}]
                dict set caps $cell [::impulse::liberty::unq [lindex $p 2 0]] [list {*}$rf $booked [expr {$q eq "" ? max([lindex $rf 0], [lindex $rf 1]) : $q}]]
            }
        }
    }
    return $caps
}

# driver_of NETLIST NET -- the instance driving NET (an output pin of its cell), or "".
proc ::impulse::bench::driver_of {nl net} {
    foreach i [dict get $nl instances] {
        set outs [dict get [::impulse::cell::get [dict get $i cell]] outputs]
        dict for {p n} [dict get $i pins] {
            if {$n eq $net && [dict exists $outs $p]} { return [dict get $i name] }
        }
    }
    return ""
}

# has_internal_power LIBERTY CELLS -- 1 when every one of CELLS has an internal_power group in
# the library (a prediction from a library where only some cells have one would be partial).
proc ::impulse::bench::has_internal_power {lib cells} {
    set text [::impulse::util::read_file $lib]
    foreach cell $cells {
        set a [string first "cell ($cell)" $text]
        if {$a < 0} { return 0 }
        set b [string first "\n  cell (" $text [expr {$a + 1}]]
        if {$b < 0} { set b end }
        if {![regexp {\minternal_power\s*\(} [string range $text $a $b]]} { return 0 }
    }
    return 1
}

# sta_predict MAPPED LIBERTY ?OVERRIDES? -- the OpenSTA prediction of the bench from the mapped
# netlist (bench/ring/sta_ring.tcl): the ring cut at the NAND's feedback input B, each divider
# flop's CLK cut to its own port, every cut pin's capacitance and the deck's output load CLOAD
# put back on the nets as set_load. Returns the script's results (SI): ring_period,
# ring_chain_rise_start/fall_start, tap_slew_rise/fall, slew_iterations, c2q_stageI, c2q_divI,
# and p_ring/p_div (W, report_power summed over u_ring_* / u_div*) when LIBERTY has
# internal_power or STA_POWER is 1 (power 1), else power 0; plus dir.
proc ::impulse::bench::sta_predict {mapped lib {overrides {}}} {
    set s [ring_settings $overrides]
    set exe [auto_execok sta]
    if {$exe eq ""} { ::impulse::util::fail 0110 "sta (OpenSTA) not found on PATH (needed for the bench prediction)" }
    set nl [parse_netlist $mapped]
    set dividers [llength [lsearch -all -glob [lmap i [dict get $nl instances] {dict get $i name}] u_div*]]
    set cuts [list {u_ring_nand B ring_fb}]
    set div {}
    for {set i 1} {$i <= $dividers} {incr i} { lappend cuts [list u_div$i CLK clk$i]; lappend div clk$i div$i }
    lassign [cut_verilog $nl $cuts] text removed
    set dir [::impulse::util::workdir {bench ring sta}]
    set cut [file join $dir ring_cut.v]
    ::impulse::util::write_atomic $cut $text
    # Loads (pF): CLOAD on every output port, plus each cut pin on its net (all port nets here).
    set caps [lib_pin_caps $lib]
    set cells {}
    foreach i [dict get $nl instances] { dict set cells [dict get $i name] [dict get $i cell] }
    set loads {}
    foreach p [dict get $nl ports] {
        if {[dict get $nl dirs $p] eq "output"} { dict set loads $p [list [expr {[dict get $s CLOAD] * 1e12}] [expr {[dict get $s CLOAD] * 1e12}]] }
    }
    foreach r $removed {
        lassign $r port net inst pin
        if {![dict exists $loads $net]} { ::impulse::util::fail 1112 "sta_predict: cut net '$net' is not an output port; its load cannot be kept" }
        set cell [dict get $cells $inst]
        if {![dict exists $caps $cell $pin]} { ::impulse::util::fail 1112 "$lib: no capacitance for $cell/$pin" }
        lassign [dict get $caps $cell $pin] cr cf
        lassign [dict get $loads $net] lr lf
        dict set loads $net [list [expr {$lr + $cr}] [expr {$lf + $cf}]]
    }
    # Power only from a library that has internal_power (switching power alone is not our
    # table's prediction); STA_POWER 1 or 0 forces it either way.
    set power [dict get $s STA_POWER]
    if {$power eq "auto"} { set power [has_internal_power $lib [lsort -unique [dict values $cells]]] }
    set env [dict create LIB [file normalize $lib] NETLIST $cut TOP [dict get $nl module] CONST {en 1 rst_n 1} \
        LOADS [concat {*}[lmap {k v} $loads {list $k {*}$v}]] RING {ring_fb ring_out} DIV $div \
        POWER $power OUT [file join $dir reports.txt]]
    set saved [array get ::env IMPULSE_STA_*]
    dict for {k v} $env { set ::env(IMPULSE_STA_$k) $v }
    set log [file join $dir sta.log]
    set script [file join $::impulse::root bench ring sta_ring.tcl]
    try {
        set rc [catch {exec {*}$exe -no_init -no_splash -exit $script >& $log} err]
    } finally {
        foreach k [array names ::env IMPULSE_STA_*] { unset ::env($k) }
        array set ::env $saved
    }
    set out [::impulse::util::read_file $log]
    if {$rc || [regexp -line {^(ERROR|Error|Warning).*$} $out line]} {
        if {![info exists line]} { set line [lindex [split [string trim $out] \n] end] }
        ::impulse::util::fail 1113 "$script: sta failed ($log): [string trim $line]"
    }
    set names {ring_period ring_chain_rise_start ring_chain_fall_start tap_slew_rise tap_slew_fall slew_iterations}
    for {set i 1} {$i <= $dividers} {incr i} { lappend names c2q_stage$i c2q_div$i }
    if {$power} { lappend names p_ring p_div }
    if {[catch {::impulse::run::parse_results $out} res]} { ::impulse::util::fail 1114 "$log: $res" }
    foreach n $names { if {![dict exists $res $n]} { ::impulse::util::fail 1114 "$log: result '$n' missing" } }
    if {$power} {
        # A cut pin of a divider flop on a ring net (div1's CLK on the tap): the charge its
        # internal_power books (impulse::captime) is drawn from the ring's supply, as the
        # switching power of that net is the ring's: moved from the divider's sum to the ring's.
        set moved 0.0
        foreach r $removed {
            lassign $r port net inst pin
            if {![string match u_div* $inst] || ![regexp {^clk(\d+)$} $port -> i]} continue
            if {![string match u_ring_* [driver_of $nl $net]]} continue
            set e [lindex [dict get $caps [dict get $cells $inst] $pin] 2]
            set moved [expr {$moved + $e / ([dict get $res ring_period] * (1 << ($i - 1)))}]
        }
        dict set res p_ring [expr {[dict get $res p_ring] + $moved}]
        dict set res p_div [expr {[dict get $res p_div] - $moved}]
        dict set res p_moved $moved
    }
    return [dict merge $res [dict create power $power dir $dir]]
}

# silicon_summary ROWS VDD TEMP -- the silicon rows (impulse::silicon::read) taken at the bench's
# supply and temperature (1 mV, 0.5 C), averaged per quantity over the rows that give it.
# Returns a dict: sites (list), and for each quantity present: ring_period, div1..div4 (periods,
# s), p_ring, p_div (W; from idd_* times vdd when only the current is given), each with _n (rows).
proc ::impulse::bench::silicon_summary {rows vdd temp} {
    set sum {}; set n {}; set sites {}
    foreach r $rows {
        if {abs([dict get $r vdd] - $vdd) > 1e-3 || abs([dict get $r temp] - $temp) > 0.5} continue
        lappend sites [dict get $r site]
        set v [dict create ring_period [dict get $r ring_period]]
        for {set i 1} {$i <= 4} {incr i} {
            if {[dict exists $r div${i}_freq]} { dict set v div$i [expr {1.0 / [dict get $r div${i}_freq]}] }
        }
        foreach d {ring div} {
            if {[dict exists $r p_$d]} {
                dict set v p_$d [dict get $r p_$d]
            } elseif {[dict exists $r idd_$d]} {
                dict set v p_$d [expr {[dict get $r idd_$d] * [dict get $r vdd]}]
            }
        }
        dict for {k x} $v { dict set sum $k [expr {[expr {[dict exists $sum $k] ? [dict get $sum $k] : 0.0}] + $x}]; dict incr n $k }
    }
    set out [dict create sites $sites]
    dict for {k x} $sum { dict set out $k [expr {$x / [dict get $n $k]}]; dict set out ${k}_n [dict get $n $k] }
    return $out
}

# relerr A B -- (A-B)/B, or "" when either is empty.
proc ::impulse::bench::relerr {a b} {
    if {$a eq "" || $b eq ""} { return "" }
    return [expr {($a - $b) / double($b)}]
}

# compare STA NGSPICE ?SILICON? -- the report's rows: a list of dicts name unit scale sta spice
# silicon (empty when not given) err_sta_spice err_sta_si err_spice_si bound pass (1, 0 or ""
# when there is no bound or no prediction). STA is sta_predict's dict, NGSPICE the fine-step
# run_ring dict plus bound_power (the power bound, relative; see bench_report; bound_p_ring and
# bound_p_div, where present, bound those two rows instead), SILICON a
# silicon_summary dict. Timing rows are bounded by 10% (the statement).
proc ::impulse::bench::compare {sta spice {si {}}} {
    set rows {}
    set get {apply {{d k} { expr {[dict exists $d $k] ? [dict get $d $k] : ""} }}}
    set defs {
        ring_period {ring period} ps 1e12 ring_period ring_period ring_period 0.10
        div1 {div1 period} ps 1e12 div1 div1 div1 0.10
        div2 {div2 period} ps 1e12 div2 div2 div2 0.10
        div3 {div3 period} ps 1e12 div3 div3 div3 0.10
        div4 {div4 period} ps 1e12 div4 div4 div4 0.10
        c2q_div1 {tap rise -> div1 (clock-to-Q)} ps 1e12 c2q_div1 c2q_div1 {} 0.10
        c2q_div4 {tap rise -> div4 (four flops)} ps 1e12 c2q_div4 c2q_div4 {} 0.10
        p_ring {ring supply power} uW 1e6 p_ring p_ring p_ring power
        p_div {divider supply power} uW 1e6 p_div p_div p_div power
    }
    foreach {key name unit scale ks kn ksi bound} $defs {
        set a [{*}$get $sta $ks]
        if {$key in {div1 div2 div3 div4} && [dict exists $sta ring_period]} {
            set a [expr {[dict get $sta ring_period] * (1 << [string index $key end])}]
        }
        set b [{*}$get $spice $kn]
        set c [expr {$ksi eq "" ? "" : [{*}$get $si $ksi]}]
        # A power row's own bound (bound_p_ring, bound_p_div) where given, else bound_power.
        if {$bound eq "power"} { set bound [expr {[dict exists $spice bound_$key] ? [dict get $spice bound_$key] : [{*}$get $spice bound_power]}] }
        set e [relerr $a $b]
        set pass [expr {$e eq "" || $bound eq "" ? "" : (abs($e) <= $bound)}]
        lappend rows [dict create key $key name $name unit $unit scale $scale sta $a spice $b silicon $c \
            err_sta_spice $e err_sta_si [relerr $a $c] err_spice_si [relerr $b $c] bound $bound pass $pass]
    }
    return $rows
}

# report_md ROWS INFO -- the Markdown of reports/ring-bench.md. ROWS from compare; INFO a dict:
# liberty, mapped_cells, sta (sta_predict dict), coarse/fine (run_ring dicts), step_rel,
# meter_rel {ring x div y}, bound_power, power_note, silicon_label, silicon (summary or {}),
# optionally corner_text (default: the typical corner's).
proc ::impulse::bench::report_md {rows info} {
    # (if, not expr's ?:, which would turn "690.00" back into the number 690.0)
    set num {apply {{x s} { if {$x eq ""} { return "" }; format %.2f [expr {$x * $s}] }}}
    set pc {apply {{x} { if {$x eq ""} { return "" }; format %+.2f%% [expr {100.0 * $x}] }}}
    set md "# Ring-oscillator correlation bench\n\n"
    set ctext [expr {[dict exists $info corner_text] ? [dict get $info corner_text] : "Typical corner, 1.2 V, 25 C"}]
    append md "Written by `make bench` (scripts/bench.tcl); do not edit. $ctext.\n\n"
    append md "Design: 11-stage enabled ring (one sg13g2_nand2_1, ten sg13g2_inv_1) and a four-stage ripple\n"
    append md "divider of sg13g2_dfrbp_1, generated by impulse::bench::ring_verilog and mapped by Yosys\n"
    append md "(bench/ring/map.ys) against `[dict get $info liberty]`: [dict get $info mapped_cells].\n"
    append md "STA: OpenSTA (bench/ring/sta_ring.tcl) on the same netlist with the loops cut; ngspice: the\n"
    append md "same netlist at transistor level (kit cell netlists), 5 fF on every output.\n"
    append md "Silicon column: [dict get $info silicon_label]\n\n"
    append md "| quantity | STA prediction | ngspice | silicon | STA vs ngspice | STA vs silicon | ngspice vs silicon | bound | within |\n"
    append md "|---|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
        dict with r {}
        set b [if {$bound eq ""} { list } else { format "%.1f%%" [expr {100.0 * $bound}] }]
        set ok [expr {$pass eq "" ? "" : ($pass ? "yes" : "**no**")}]
        set sv [if {$sta eq "" && [string match p_* $key]} { dict get $info power_note } else { {*}$num $sta $scale }]
        append md "| $name ($unit) | $sv | [{*}$num $spice $scale] | [{*}$num $silicon $scale] | [{*}$pc $err_sta_spice] | [{*}$pc $err_sta_si] | [{*}$pc $err_spice_si] | $b | $ok |\n"
    }
    set s [dict get $info sta]
    set co [dict get $info coarse]; set fi [dict get $info fine]
    append md "\n## STA prediction\n\n"
    append md "The ring is opened at the NAND's feedback input B (a new input port ring_fb drives it); the\n"
    append md "capacitance of the cut pin goes back on ring_out with set_load (rise and fall values from the\n"
    append md "library), as do each divider flop's CLK pin on the net that clocked it, and the deck's 5 fF on\n"
    append md "every output. en and rst_n are held at 1 (set_case_analysis, and for report_power\n"
    append md "set_power_activity -density 0 -duty 1: OpenSTA's power engine reads a case-held pin as an\n"
    append md "input at the default activity, reports/sta-when.md), wire load model Zero. The 11\n"
    append md "stages are timed for a rising and a falling start; the input transition of each start is\n"
    append md "iterated until it equals the tap's transition of the same direction (moved < 1e-6 ns after\n"
    append md "[dict get $s slew_iterations] iterations). Period = the two chain delays added.\n\n"
    append md "| | value |\n|---|---|\n"
    append md "| chain, rising start (ps) | [{*}$num [dict get $s ring_chain_rise_start] 1e12] |\n"
    append md "| chain, falling start (ps) | [{*}$num [dict get $s ring_chain_fall_start] 1e12] |\n"
    append md "| tap rise / fall transition, 20-80% (ps) | [{*}$num [dict get $s tap_slew_rise] 1e12] / [{*}$num [dict get $s tap_slew_fall] 1e12] |\n"
    for {set i 1} {[dict exists $s c2q_stage$i]} {incr i} {
        append md "| flop $i CLK rise -> Q rise (ps) | [{*}$num [dict get $s c2q_stage$i] 1e12] |\n"
    }
    append md "\nThe divider path: each flop's CLK is a cut port clocked by an ideal clock whose transition is\n"
    append md "the rising transition of the net it was cut from (the tap's for div1); the stages' CLK->Q\n"
    append md "delays add up to the tap -> div4 figure. Power: [dict get $info power_text]\n"
    append md "\n## ngspice\n\n"
    append md "Window: div4 rising edges 2 to 6 (four whole divide-by-16 cycles, 64 ring periods) after reset\n"
    append md "release and enable. Ring and divider each on their own supply through the power meter\n"
    append md "(templates/powermeter.sp, leak-corrected), cross-checked against `.measure integ` of the sensed current.\n\n"
    append md "| | max step [format %g [expr {[dict get $info tmax_coarse] * 1e12}]] ps | max step [format %g [expr {[dict get $info tmax_fine] * 1e12}]] ps | change |\n|---|---|---|---|\n"
    foreach {k n sc} {ring_period {ring period (ps)} 1e12 c2q_div1 {tap -> div1 (ps)} 1e12 c2q_div4 {tap -> div4 (ps)} 1e12
                      p_ring {ring power, meter (uW)} 1e6 p_ring_int {ring power, integral (uW)} 1e6
                      p_div {divider power, meter (uW)} 1e6 p_div_int {divider power, integral (uW)} 1e6
                      div_ratio1 {div1 / (2 ring periods)} 1 div_ratio4 {div4 / (16 ring periods)} 1 seconds {ngspice wall time (s)} 1} {
        set ch [if {$k eq "seconds"} { list } else { {*}$pc [relerr [dict get $co $k] [dict get $fi $k]] }]
        append md "| $n | [format %.6g [expr {[dict get $co $k] * $sc}]] | [format %.6g [expr {[dict get $fi $k] * $sc}]] | $ch |\n"
    }
    append md "\nTime step: halving the maximum step moves the ring period by [{*}$pc [dict get $info step_rel]] (limit 0.1%).\n"
    append md "Meter vs integral (fine step): ring [{*}$pc [dict get $info meter_rel ring]], divider [{*}$pc [dict get $info meter_rel div]] (limit 1%).\n"
    append md "\n## Bounds\n\n"
    append md "Ring period and clock-to-Q: 10% (the statement; the aim is 2%). Power: [dict get $info bound_text]\n"
    if {[dict exists $info notes] && [dict get $info notes] ne ""} { append md "\n## Findings\n\n[dict get $info notes]\n" }
    return $md
}

# yosys_design LIB RTL TOP DIR TAG -- synthesize RTL (module TOP) onto LIB with
# scripts/gcd_yosys.tcl (synth -flatten, dfflibmap, abc over every cell, tie cells): DIR/TAG.v
# and DIR/TAG.stat. Returns {netlist PATH cells {CELL COUNT ..} area UM2}.
proc ::impulse::bench::yosys_design {lib rtl top dir tag} {
    set net [file join $dir $tag.v]; set stat [file join $dir $tag.stat]
    set ::env(IMPULSE_LIB) $lib; set ::env(IMPULSE_RTL) $rtl; set ::env(IMPULSE_TOP) $top
    set ::env(IMPULSE_NETLIST) $net; set ::env(IMPULSE_STAT) $stat
    # Yosys' abc hangs where TMPDIR is long; /tmp is short.
    set ::env(TMPDIR) /tmp
    if {[catch {exec yosys -q -c [file join $::impulse::root scripts gcd_yosys.tcl] 2>@1} out]} {
        impulse::util::fail 1401 "yosys on $lib: [lindex [lsearch -all -inline -regexp [split $out \n] {ERROR}] 0]"
    }
    set cells {}; set area {}
    foreach line [split [impulse::util::read_file $stat] \n] {
        if {[regexp {^\s+(\d+)\s+\S+\s+(sg13g2_\w+)\s*$} $line -> n c]} { dict set cells $c $n }
        regexp {Chip area for module '\\?\w+': ([0-9.]+)} $line -> area
    }
    if {$area eq ""} { impulse::util::fail 1402 "$stat: no chip area" }
    return [dict create netlist $net cells $cells area $area]
}
