# Shared tcltest matchers: numbers compared with a relative tolerance.
proc numbers_within {tol expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a]} { return 0 }
        set scale [expr {max(abs($e), 1e-30)}]
        if {abs($a - $e) / $scale > $tol} { return 0 }
    }
    return 1
}
::tcltest::customMatch numbers     {numbers_within 1e-3}
::tcltest::customMatch numbers1pct {numbers_within 0.01}
::tcltest::customMatch numbers2pct {numbers_within 0.02}
