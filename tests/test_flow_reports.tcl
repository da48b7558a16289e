# Flow report readers on short report excerpts

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]
source [file join $::tests::root flow reports.tcl]

proc worst {case delay} {
    reports::worst_slack [tests::case_path $case] finish $delay {slow fast}
}

proc violations {log drc} {
    reports::route_violations [tests::case_path $log] [tests::case_path $drc]
}

# slack

# Setup paths are 0.84 ns at slow and 1.37 ns at fast, hold paths 0.31 ns at
# slow and 0.12 ns at fast. The two files list them in opposite orders.
test flow-slack-slow-first {worst of two corners, slow path listed first} -body {
    concat [worst flow_finish_slow_first.rpt max] [worst flow_finish_slow_first.rpt min]
} -result {0.84 slow 0.12 fast}

test flow-slack-fast-first {worst of two corners, fast path listed first} -body {
    concat [worst flow_finish_fast_first.rpt max] [worst flow_finish_fast_first.rpt min]
} -result {0.84 slow 0.12 fast}

test flow-slack-violated {negative slack stays negative} -body {
    concat [worst flow_finish_violated.rpt max] [worst flow_finish_violated.rpt min]
} -result {-0.37 slow -0.05 slow}

test flow-slack-missing {a missing report must fail} -body {
    worst flow_finish_absent.rpt max
} -returnCodes error -match glob -result {missing report *}

test flow-slack-garbled {an unreadable slack must fail} -body {
    worst flow_finish_garbled.rpt min
} -returnCodes error -match glob -result {unreadable slack line*}

test flow-slack-truncated {a path cut off before its slack must fail} -body {
    worst flow_finish_truncated.rpt min
} -returnCodes error -result {a path has no slack}

test flow-slack-one-corner {a report timed at one corner must fail} -body {
    worst flow_finish_one_corner.rpt max
} -returnCodes error -result {a path names no corner}

test flow-slack-sign {a violated path with a positive slack must fail} -body {
    worst flow_finish_sign.rpt max
} -returnCodes error -result {slack 0.37 marked VIOLATED}

test flow-slack-no-section {a report without its setup section must fail} -body {
    worst flow_finish_no_max.rpt max
} -returnCodes error -match glob -result {0 sections titled *}

test flow-slack-other-corner {a corner outside the list must fail} -body {
    reports::worst_slack [tests::case_path flow_finish_slow_first.rpt] finish max {typ fast}
} -returnCodes error -match glob -result {path at corner slow*}

# routing

test flow-route-clean {last count of a clean route} -body {
    violations flow_route_clean.log flow_route_clean_drc.rpt
} -result 0

test flow-route-left {violations left after the last iteration} -body {
    violations flow_route_left.log flow_route_left_drc.rpt
} -result 3

test flow-route-disagree {log and DRC report that disagree must fail} -body {
    violations flow_route_left.log flow_route_clean_drc.rpt
} -returnCodes error -match glob -result {the routing log counts 3 violations and * lists 0}

test flow-route-unfinished {a route that did not finish must fail} -body {
    violations flow_route_unfinished.log flow_route_clean_drc.rpt
} -returnCodes error -match glob -result {detailed routing did not finish*}

test flow-route-missing {a missing DRC report must fail} -body {
    violations flow_route_clean.log flow_route_absent_drc.rpt
} -returnCodes error -match glob -result {missing report *}

test flow-route-garbled {a garbled DRC report must fail} -body {
    violations flow_route_left.log flow_route_garbled_drc.rpt
} -returnCodes error -match glob -result {unreadable DRC report line*}

# derates

test flow-derate {early and late derates of a written SDC} -body {
    reports::derates [tests::case_path flow_derate.sdc]
} -result {0.9500 1.0500}

test flow-derate-none {an SDC without derates must fail} -body {
    reports::derates [tests::case_path flow_derate_none.sdc]
} -returnCodes error -match glob -result {no early and late derate*}

test flow-derate-garbled {an unreadable derate must fail} -body {
    reports::derates [tests::case_path flow_derate_garbled.sdc]
} -returnCodes error -match glob -result {derate line not read*}

test flow-derate-cells-only {a derate on cells alone must fail} -body {
    reports::derates [tests::case_path flow_derate_cells_only.sdc]
} -returnCodes error -match glob -result {derate line not read*}

# script

test flow-no-flow {a missing flow must fail before anything runs} -body {
    lassign [tests::run_script flow/sequencer.tcl {FLOW_HOME /nokit/flow}] code output
    list $code $output
} -match glob -result {1 {seq_flow: no OpenROAD flow Makefile under /nokit/flow*}}

cleanupTests
