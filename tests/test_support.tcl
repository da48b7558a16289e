# The near matcher of tests/support.tcl

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

test match_near-within {} -body {
    list [tests::match_near {{~ 1.0 1e-3}} {1.0009}] [tests::match_near {{~ 0.0 0 1e-9}} {-5e-10}]
} -result {1 1}

test match_near-outside_either_side {} -body {
    list [tests::match_near {{~ 1.0 1e-3}} {1.0011}] [tests::match_near {{~ 1.0 1e-3}} {0.9989}] \
        [tests::match_near {{~ 1.0 1e-3}} {2.0}] [tests::match_near {{~ 1.0 1e-3}} {-1.0}]
} -result {0 0 0 0}

test match_near-exact_items {} -body {
    list [tests::match_near {0 {a b}} {0 {a b}}] [tests::match_near {0 {a b}} {1 {a b}}]
} -result {1 0}

test match_near-garbled_or_missing {} -body {
    list [tests::match_near {{~ 1.0 1e-3}} {missing}] [tests::match_near {{~ 1.0 1e-3} 2} {1.0}]
} -result {0 0}

cleanupTests
