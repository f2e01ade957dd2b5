# Shared tcltest matchers: numbers compared with a relative tolerance and an absolute floor, as
# tcllib's math tests do: |actual - expected| <= max(ABS, REL * |expected|) for every item.
# The floor is what lets an expected 0 (or a value near it) be met by a near-zero result.

# numbers_match REL ABS EXPECTED ACTUAL -- 1 when both lists have the same length and every
# item of ACTUAL is a number within max(ABS, REL * |e|) of the item of EXPECTED, else 0.
proc numbers_match {rel abs expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || ![string is double -strict $e]} { return 0 }
        # nan and inf are doubles to Tcl but no result to compare: they never match
        if {[catch { expr {abs($a - $e) <= max($abs, $rel * abs($e))} } ok] || !$ok} { return 0 }
    }
    return 1
}

# numbers_within REL EXPECTED ACTUAL -- relative only (a floor of 1e-30, so an expected 0 needs
# an actual within 1e-30): kept for the tests that call it directly.
proc numbers_within {tol expected actual} { numbers_match $tol 1e-30 $expected $actual }

# The floors are below every quantity the tests compare (SI units: 1e-18 is an attosecond, an
# attofarad, an attojoule), so they only matter for an expected value at or near zero.
::tcltest::customMatch numbers     {numbers_match 1e-3 1e-18}
::tcltest::customMatch numbers1pct {numbers_match 0.01 1e-18}
::tcltest::customMatch numbers2pct {numbers_match 0.02 1e-18}
