# Sequencer bench around the channel model, on copies of the sources

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

proc copy_sources {name} {
    tests::copy_project seq_bench_$name {Makefile rtl model benches/verilog scripts}
}

# Runs the channel build alone unless variants are given
proc run_bench {folder params {variants channel}} {
    tests::run_make $folder seq-bench MODEL_PARAMS=$params SEQUENCER_VARIANTS=$variants
}

# The read pairs of one build's log, as {frame column dds expected} lists
proc read_pairs {output {variant channel}} {
    regexp -all -inline -line \
        "^$variant: read frame (\\d+) column (\\d+) exposure \\S+ dds_mv (\\S+) expected_mv (\\S+)\$" $output
}

# The failures and checks of each build, as a dict
proc run_lines {output} {
    set runs {}
    foreach {- run failures checks} [regexp -all -inline -line \
            {^(\w+): failures (\d+), checks (\d+)$} $output] {
        dict set runs $run [list $failures $checks]
    }
    return $runs
}

# Runs the channel build on a copy with a parameter file and returns its exit
# code, its failures, and frame, column, expectation and whether the read lies
# within 0.01 mV of it for every read pair
proc known_pairs {name params} {
    lassign [run_bench [copy_sources $name] [tests::case_path $params]] code output
    set result [list $code {*}[tests::pick $output failures]]
    foreach {- frame column dds expected} [read_pairs $output] {
        lappend result $frame $column $expected [expr {abs($dds - $expected) <= 0.01}]
    }
    return $result
}

# With the linear chain of seq_bench_linear.params every saturation charge gives
# 700 mV, so frame 1 expects 0, 210, 420 and 630 mV and frame 2 expects 525,
# 315, 105 and 0 mV.
test seq_bench-linear {known read pairs and no failure} -body {
    known_pairs linear seq_bench_linear.params
} -match near -result {0 0
    1 0 {~ 0 0 1e-6} 1  1 1 {~ 210 1e-6} 1  1 2 {~ 420 1e-6} 1  1 3 {~ 630 1e-6} 1
    2 0 {~ 525 1e-6} 1  2 1 {~ 315 1e-6} 1  2 2 {~ 105 1e-6} 1  2 3 {~ 0 0 1e-6} 1}

test seq_bench-select {known read pairs with the photodiode's steps} -body {
    known_pairs select seq_bench_select.params
} -match near -result {0 0
    1 0 {~ 40 1e-6} 1  1 1 {~ 286.75 1e-6} 1  1 2 {~ 533.5 1e-6} 1  1 3 {~ 780.25 1e-6} 1
    2 0 {~ 656.875 1e-6} 1  2 1 {~ 410.125 1e-6} 1  2 2 {~ 163.375 1e-6} 1  2 3 {~ 40 1e-6} 1}

# With 1% of CR's step coupled into CS, frame 1 reads 13 mV low (CR steps from
# 0 V to the 1.3 V reset level) and frame 2 moves by 0.005 of frame 1's output
# (CR steps from frame 1's crowbar level, half the output below the reset).
test seq_bench-coupling {the CR-to-CS coupling carried from frame to frame} -body {
    known_pairs coupling seq_bench_coupling.params
} -match near -result {0 0
    1 0 {~ -13 1e-6} 1  1 1 {~ 197 1e-6} 1  1 2 {~ 407 1e-6} 1  1 3 {~ 617 1e-6} 1
    2 0 {~ 525.065 1e-6} 1  2 1 {~ 314.015 1e-6} 1  2 2 {~ 102.965 1e-6} 1  2 3 {~ -3.085 1e-6} 1}

test seq_bench-gain_doubled {a model that doubles its reads fails every read pair} -body {
    set folder [copy_sources gain_doubled]
    exec patch -s -p1 -d $folder -i [tests::case_path model_gain_doubled.patch]
    lassign [run_bench $folder [tests::case_path seq_bench_linear.params]] code output
    set failures [tests::pick $output failures]
    list $code [expr {[string is integer -strict $failures] && $failures >= 6}]
} -result {0 1}

# Every build with the linear chain: frame 1 gives 2k steps to column k and
# frame 2 gives 2(N-1-k)-1 steps, none below zero, where a step is 0.45/(N-1)
# of saturation, or 0.45 x 700 / (N-1) mV. The bench prints four decimals, so
# an expectation may sit half a unit of the last one (5e-5 mV) off.
test seq_bench-variants {known read pairs of every build} -body {
    set variants {channel columns16 short hold10 columns64 bank}
    lassign [run_bench [copy_sources variants] [tests::case_path seq_bench_linear.params] $variants] code output
    set result [list $code {*}[tests::pick $output {runs failures}]]
    foreach variant $variants columns {4 16 4 4 64 128} {
        set pairs [read_pairs $output $variant]
        set wrong 0
        foreach {- frame column dds expected} $pairs {
            set steps [expr {$frame == 1 ? 2 * $column : 2 * ($columns - 1 - $column) - 1}]
            set known [expr {max($steps, 0) * 0.45 * 700 / ($columns - 1)}]
            if {abs($expected - $known) > 1e-6 * max($known, 1) + 5e-5 || abs($dds - $known) > 0.01} {
                incr wrong
            }
        }
        lappend result $variant [expr {[llength $pairs] / 5}] $wrong
    }
    set result
} -result {0 6 0 channel 8 0 columns16 32 0 short 8 0 hold10 8 0 columns64 128 0 bank 256 0}

test seq_bench-read1_unscaled {read 1 left at clock 9 under SCAN_HOLD fails the stretched build alone} -body {
    set folder [copy_sources read1_unscaled]
    exec patch -s -p1 -d $folder -i [tests::case_path read1_unscaled.patch]
    lassign [run_bench $folder [tests::case_path seq_bench_linear.params] {channel hold10}] code output
    set runs [run_lines $output]
    list $code [lindex [dict get $runs channel] 0] [expr {[lindex [dict get $runs hold10] 0] >= 8}] \
        [expr {[tests::pick $output failures] == [lindex [dict get $runs hold10] 0]}]
} -result {0 0 1 1}

test seq_bench-garbled_params {a garbled parameter file must fail} -body {
    lassign [run_bench [copy_sources garbled] [tests::case_path seq_bench_garbled.params]] code output
    list [expr {$code != 0}] {*}[tests::pick $output {failures checks}]
} -result {1 missing missing}

test seq_bench-missing_params {a missing parameter file must fail} -body {
    lassign [run_bench [copy_sources missing] [tests::case_path absent.params]] code output
    list [expr {$code != 0}] {*}[tests::pick $output {failures checks}]
} -result {1 missing missing}

cleanupTests
