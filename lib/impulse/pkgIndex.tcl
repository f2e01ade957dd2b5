# One package, one file per concern; each file opens its own namespace under ::impulse.
# util.tcl is read first (every other file uses it); the rest only define procs.
package ifneeded impulse 0.1 [list apply {{dir} {
    source [file join $dir util.tcl]
    foreach f [lsort [glob -directory $dir *.tcl]] {
        if {[file tail $f] ni {util.tcl pkgIndex.tcl}} { source $f }
    }
    package provide impulse 0.1
}} $dir]
