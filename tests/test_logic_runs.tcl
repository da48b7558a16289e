# Summing of the logic benches' figures over their runs

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]
source [file join $::tests::root scripts logic_runs.tcl]

proc sum_runs {args} {
    logic_runs::sum [tests::case_path logic_runs_vvp.sh] {} {failures checks} $args
}

# figures of one run

test logic_runs-figures {known figures of one run} -body {
    logic_runs::figures "FAIL at 5 ns: a check\nfailures = 2\nchecks = 40\n" {failures checks}
} -result {failures 2 checks 40}

test logic_runs-figures-leading-zero {a leading zero is not read as octal} -body {
    logic_runs::figures "failures = 010\n" failures
} -result {failures 10}

test logic_runs-figures-missing {a missing figure must fail} -body {
    logic_runs::figures "failures = 0\n" {failures checks}
} -returnCodes error -result {0 lines of checks}

test logic_runs-figures-twice {a figure printed twice must fail} -body {
    logic_runs::figures "failures = 0\nfailures = 1\n" failures
} -returnCodes error -result {2 lines of failures}

test logic_runs-figures-garbled {a figure that is not a whole number must fail} -body {
    logic_runs::figures "checks = 4o\n" checks
} -returnCodes error -result {unreadable figure line "checks = 4o"}

test logic_runs-figures-negative {a negative count must fail} -body {
    logic_runs::figures "failures = -1\n" failures
} -returnCodes error -result {unreadable figure line "failures = -1"}

# sums over runs

# The first run has 2 failures of 40 checks and the second 3 of 7.
test logic_runs-sum {sums of two runs, each labelled} -body {
    set totals [sum_runs first [tests::case_path logic_runs_first.out] \
        second [tests::case_path logic_runs_second.out]]
    list $totals
} -output "first: bench: first run
first: FAIL at 10.0 ns: a check
first: failures 2, checks 40
second: bench: second run
second: failures 3, checks 7
" -result {{failures 5 checks 47}}

test logic_runs-sum-order {the same sums with the runs swapped} -body {
    sum_runs second [tests::case_path logic_runs_second.out] \
        first [tests::case_path logic_runs_first.out]
} -output "second: bench: second run
second: failures 3, checks 7
first: bench: first run
first: FAIL at 10.0 ns: a check
first: failures 2, checks 40
" -result {failures 5 checks 47}

test logic_runs-sum-missing-figure {a run without one of the figures must fail} -body {
    sum_runs first [tests::case_path logic_runs_first.out] \
        short [tests::case_path logic_runs_no_checks.out]
} -output "first: bench: first run
first: FAIL at 10.0 ns: a check
first: failures 2, checks 40
" -returnCodes error -match glob -result {*logic_runs_no_checks.out: 0 lines of checks}

test logic_runs-sum-garbled {a garbled run must fail} -body {
    sum_runs garbled [tests::case_path logic_runs_garbled.out]
} -returnCodes error -match glob -result {*logic_runs_garbled.out: unreadable figure line "checks = 4o"}

test logic_runs-sum-twice {a run printing a figure twice must fail} -body {
    sum_runs twice [tests::case_path logic_runs_twice.out]
} -returnCodes error -match glob -result {*logic_runs_twice.out: 2 lines of failures}

test logic_runs-sum-negative {a run with a negative count must fail} -body {
    sum_runs negative [tests::case_path logic_runs_negative.out]
} -returnCodes error -match glob -result {*unreadable figure line "failures = -1"}

test logic_runs-sum-stopped {a run that exits with an error must fail, figures or not} -body {
    sum_runs stopped [tests::case_path logic_runs_stopped.fail]
} -returnCodes error -match glob -result "*logic_runs_stopped.fail failed:\nstopped: failures = 0\nstopped: checks = 12\nstopped: child process exited abnormally"

test logic_runs-sum-no-build {a missing build must fail} -body {
    sum_runs absent [tests::case_path logic_runs_absent.out]
} -returnCodes error -match glob -result {missing build *logic_runs_absent.out}

test logic_runs-sum-no-runs {no runs at all must fail} -body {
    sum_runs
} -returnCodes error -match glob -result {expected pairs of a label and a build*}

# script

test logic_runs-script {the script prints the totals as figures} -body {
    set code [catch {exec [info nameofexecutable] [file join $::tests::root scripts logic_runs.tcl] \
        -vvp [tests::case_path logic_runs_vvp.sh] -figures {failures checks} \
        first [tests::case_path logic_runs_first.out] second [tests::case_path logic_runs_second.out]} output]
    list $code {*}[tests::pick $output {runs failures checks}]
} -result {0 2 5 47}

test logic_runs-script-fails {a failed run leaves no totals and a non-zero exit} -body {
    set code [catch {exec [info nameofexecutable] [file join $::tests::root scripts logic_runs.tcl] \
        -vvp [tests::case_path logic_runs_vvp.sh] -figures {failures checks} \
        first [tests::case_path logic_runs_first.out] stopped [tests::case_path logic_runs_stopped.fail]} output]
    list $code {*}[tests::pick $output {runs failures checks}]
} -result {1 missing missing missing}

cleanupTests
