# impulse::lef -- what the Liberty writer needs from the kit's standard-cell LEF.
namespace eval ::impulse::lef {
    namespace export area
    variable sizes {}
}

# sizes ?LEF? -- dict MACRO -> {width height} in um, read once from the kit's LEF
# (or from the LEF file given).
proc ::impulse::lef::sizes {{lef {}}} {
    variable sizes
    if {$lef eq "" && [dict size $sizes]} { return $sizes }
    set path [expr {$lef eq "" ? [::impulse::kit::lef] : $lef}]
    set out {}
    set macro {}
    foreach line [split [::impulse::util::read_file $path] \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} continue
        if {$macro ne "" && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> w h]} {
            if {![string is double -strict $w] || ![string is double -strict $h]} {
                ::impulse::util::fail 0221 "$path: MACRO $macro has a SIZE that is not two numbers: [string trim $line]"
            }
            dict set out $macro [list $w $h]
            set macro {}
        }
    }
    if {$lef eq ""} { set sizes $out }
    return $out
}

# area CELL -- SIZE x * y of CELL's MACRO in the kit LEF, um^2. Fails if CELL has no MACRO.
proc ::impulse::lef::area {cell} {
    set s [sizes]
    if {![dict exists $s $cell]} { ::impulse::util::fail 0222 "[::impulse::kit::lef]: no MACRO $cell with a SIZE" }
    lassign [dict get $s $cell] w h
    return [expr {$w * $h}]
}
