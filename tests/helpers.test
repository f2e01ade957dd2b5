# The tests' number matchers (tests/helpers.tcl): relative tolerance with an absolute floor.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

test helpers-match-1.1 {relative tolerance: within passes, beyond fails (fault planted: 0.2% off under 0.1%)} -body {
    list [numbers_match 1e-3 0 {1.0 2e-12} {1.0009 2.0019e-12}] [numbers_match 1e-3 0 {1.0 2e-12} {1.002 2e-12}] \
        [numbers_match 1e-3 0 {1.0} {-1.0}]
} -result {1 0 0}

test helpers-match-1.2 {absolute floor: an expected 0 is met within the floor and missed beyond it} -body {
    list [numbers_match 1e-3 1e-18 {0} {5e-19}] [numbers_match 1e-3 1e-18 {0} {5e-18}] [numbers_match 1e-3 0 {0} {1e-30}]
} -result {1 0 0}

test helpers-match-1.3 {lengths must agree and every item must be a number} -body {
    list [numbers_match 1e-3 1e-18 {1 2} {1}] [numbers_match 1e-3 1e-18 {1} {nan}] [numbers_match 1e-3 1e-18 {1} {x}]
} -result {0 0 0}

test helpers-match-1.4 {the customMatch `numbers` fails a result 1% off (run through tcltest's own matcher)} -body {
    list [[namespace which ::tcltest::CompareStrings] {1.0 2.0} {1.0 2.02} numbers] \
        [::tcltest::CompareStrings {1.0 2.0} {1.0 2.0004} numbers]
} -result {0 1}

cleanupTests
