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

# power

proc power {case} {
    reports::power [tests::case_path $case] finish {slow fast}
}

# Slow is listed first at 1.2 mW with fast at 2.1 mW, and fast first at
# 2.4 mW with slow at 1.1 mW, so the highest is second in one and first in
# the other.
test flow-power-slow-first {totals of both corners, highest listed second} -body {
    set totals [power flow_power_slow_first.rpt]
    list $totals [reports::highest_power $totals]
} -result {{slow 1.20e-03 fast 2.10e-03} {2.10e-03 fast}}

test flow-power-fast-first {totals of both corners, highest listed first} -body {
    set totals [power flow_power_fast_first.rpt]
    list $totals [reports::highest_power $totals]
} -result {{fast 2.40e-03 slow 1.10e-03} {2.40e-03 fast}}

test flow-power-one-corner {a report with one corner must fail} -body {
    power flow_power_one_corner.rpt
} -returnCodes error -result {no power at corner fast}

test flow-power-garbled {an unreadable total must fail} -body {
    power flow_power_garbled.rpt
} -returnCodes error -match glob -result {unreadable total line: Total *1.2e-O3 100.0%}

test flow-power-parts {a total that is not the sum of its parts must fail} -body {
    power flow_power_parts.rpt
} -returnCodes error -match glob -result {corner slow: parts add up to * W against a total of 9.50e-04 W}

test flow-power-truncated {a table cut off before its total must fail} -body {
    power flow_power_truncated.rpt
} -returnCodes error -result {corner slow has no total}

test flow-power-no-section {a report without its power section must fail} -body {
    power flow_finish_slow_first.rpt
} -returnCodes error -match glob -result {0 sections titled *}

test flow-power-other-corner {a corner outside the list must fail} -body {
    reports::power [tests::case_path flow_power_slow_first.rpt] finish {slow typ}
} -returnCodes error -result {no power at corner typ}

# power of the activity run

proc activity {case} {
    reports::activity_power [tests::case_path $case] power
}

# Excerpts of the report from the activity run of the 128-column build, at
# 0.263 mW typical, 0.212 mW slow and 0.324 mW fast. The second lists fast
# ahead of slow, so the worse corner is second in one and first in the other.
test flow-activity-slow-first {typical power, worse of slow and fast listed second} -body {
    set result [activity flow_activity_slow_first.rpt]
    lmap name {pins typ slow fast worst} {dict get $result $name}
} -result {7931 2.63e-04 2.12e-04 3.24e-04 fast}

test flow-activity-fast-first {typical power, worse of slow and fast listed first} -body {
    set result [activity flow_activity_fast_first.rpt]
    lmap name {pins typ slow fast worst} {dict get $result $name}
} -result {7931 2.63e-04 2.12e-04 3.24e-04 fast}

test flow-activity-annotation {pins from the VCD and all pins} -body {
    reports::annotation [tests::case_path flow_activity_partial.rpt] power
} -result {7811 7931}

test flow-activity-partial {pins left to default activity must fail} -body {
    activity flow_activity_partial.rpt
} -returnCodes error -result {120 of 7931 pins without activity from the VCD}

test flow-activity-garbled {an unreadable annotation count must fail} -body {
    activity flow_activity_garbled.rpt
} -returnCodes error -result {unreadable annotation line: unannotated     O}

test flow-activity-no-typ {a report without the typical corner must fail} -body {
    activity flow_activity_no_typ.rpt
} -returnCodes error -result {no power at corner typ}

test flow-activity-no-annotation {a report without its annotation section must fail} -body {
    activity flow_power_slow_first.rpt
} -returnCodes error -match glob -result {0 sections titled *}

test flow-activity-no-unannotated {an annotation without its unannotated count must fail} -body {
    activity flow_activity_no_unannotated.rpt
} -returnCodes error -result {no count of unannotated pins}

test flow-activity-missing {a missing report must fail} -body {
    activity flow_activity_absent.rpt
} -returnCodes error -match glob -result {missing report *}

# script

test flow-no-flow {a missing flow must fail before anything runs} -body {
    lassign [tests::run_script flow/sequencer.tcl {FLOW_HOME /nokit/flow} N_COLS=4 INT_CYCLES=300 SCAN_HOLD=1] code output
    list $code $output
} -match glob -result {1 {seq_flow: no OpenROAD flow Makefile under /nokit/flow*}}

test flow-no-parameters {the flow without its parameters must fail} -body {
    lassign [tests::run_script flow/sequencer.tcl {FLOW_HOME /nokit/flow}] code output
    list $code $output
} -match glob -result {1 {seq_flow: usage: *}}

test flow-bad-parameter {a parameter the sequencer does not have must fail} -body {
    lassign [tests::run_script flow/sequencer.tcl {FLOW_HOME /nokit/flow} N_COLS=4 WIDTH=3 SCAN_HOLD=1] code output
    list $code $output
} -match glob -result {1 {seq_flow: expected N_COLS=, INT_CYCLES= and SCAN_HOLD= settings, got "WIDTH=3"*}}

test flow-no-kit {a missing kit must fail before anything runs} -body {
    lassign [tests::run_script flow/sequencer.tcl {PDK_ROOT /nokit} N_COLS=4 INT_CYCLES=300 SCAN_HOLD=1] code output
    list $code $output
} -match glob -result {1 {seq_flow: missing Liberty /nokit/*}}

cleanupTests
