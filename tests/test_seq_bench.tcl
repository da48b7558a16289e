# Sequencer bench around the channel model, on copies of the sources

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

proc copy_sources {name} {
    tests::copy_project seq_bench_$name {Makefile rtl model benches/verilog}
}

proc run_bench {folder params} {
    tests::run_make $folder seq-bench MODEL_PARAMS=$params
}

# The read pairs of the bench's log, as {frame column dds expected} lists
proc read_pairs {output} {
    regexp -all -inline -line \
        {^read frame (\d+) column (\d+) exposure \S+ dds_mv (\S+) expected_mv (\S+)$} $output
}

# With the linear chain of seq_bench_linear.params every saturation charge gives
# 700 mV, so frame 1 expects 0, 210, 420 and 630 mV and frame 2 expects 525,
# 315, 105 and 0 mV.
test seq_bench-linear {known read pairs and no failure} -body {
    lassign [run_bench [copy_sources linear] [tests::case_path seq_bench_linear.params]] code output
    set result [list $code {*}[tests::pick $output failures]]
    foreach {- frame column dds expected} [read_pairs $output] {
        lappend result $frame $column $expected [expr {abs($dds - $expected) <= 0.01}]
    }
    set result
} -match near -result {0 0
    1 0 {~ 0 0 1e-6} 1  1 1 {~ 210 1e-6} 1  1 2 {~ 420 1e-6} 1  1 3 {~ 630 1e-6} 1
    2 0 {~ 525 1e-6} 1  2 1 {~ 315 1e-6} 1  2 2 {~ 105 1e-6} 1  2 3 {~ 0 0 1e-6} 1}

test seq_bench-select {known read pairs with the photodiode's steps} -body {
    lassign [run_bench [copy_sources select] [tests::case_path seq_bench_select.params]] code output
    set result [list $code {*}[tests::pick $output failures]]
    foreach {- frame column dds expected} [read_pairs $output] {
        lappend result $frame $column $expected [expr {abs($dds - $expected) <= 0.01}]
    }
    set result
} -match near -result {0 0
    1 0 {~ 40 1e-6} 1  1 1 {~ 286.75 1e-6} 1  1 2 {~ 533.5 1e-6} 1  1 3 {~ 780.25 1e-6} 1
    2 0 {~ 656.875 1e-6} 1  2 1 {~ 410.125 1e-6} 1  2 2 {~ 163.375 1e-6} 1  2 3 {~ 40 1e-6} 1}

test seq_bench-gain_doubled {a model that doubles its reads fails every read pair} -body {
    set folder [copy_sources gain_doubled]
    exec patch -s -p1 -d $folder -i [tests::case_path model_gain_doubled.patch]
    lassign [run_bench $folder [tests::case_path seq_bench_linear.params]] code output
    set failures [tests::pick $output failures]
    list $code [expr {[string is integer -strict $failures] && $failures >= 6}]
} -result {0 1}

test seq_bench-garbled_params {a garbled parameter file must fail} -body {
    lassign [run_bench [copy_sources garbled] [tests::case_path seq_bench_garbled.params]] code output
    list [expr {$code != 0}] {*}[tests::pick $output {failures checks}]
} -result {1 missing missing}

test seq_bench-missing_params {a missing parameter file must fail} -body {
    lassign [run_bench [copy_sources missing] [tests::case_path absent.params]] code output
    list [expr {$code != 0}] {*}[tests::pick $output {failures checks}]
} -result {1 missing missing}

cleanupTests
