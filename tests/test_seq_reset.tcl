# Sequencer reset test on clean and broken copies of the sources, RTL and gates

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

proc copy_sources {name} {
    tests::copy_project seq_reset_$name {Makefile rtl benches/verilog flow scripts}
}

proc patched {name patch} {
    set folder [copy_sources $name]
    exec patch -s -p1 -d $folder -i $patch
    return $folder
}

# The per-run lines of the output as a dict from run to {outputs state flops}
proc run_lines {output} {
    set runs {}
    foreach {- run outputs state flops} [regexp -all -inline -line \
            {^(\w+): unknown_outputs (\d+), unknown_state (\d+), flops (\d+)$} $output] {
        dict set runs $run [list $outputs $state $flops]
    }
    return $runs
}

# Runs, each with its unknown outputs and state bits, where the RTL runs must
# match exactly and the gate runs must reach at least the given counts.
proc judge {runs expected} {
    set verdict {}
    foreach {run want} $expected {
        if {![dict exists $runs $run]} {
            lappend verdict "$run missing"
            continue
        }
        lassign [dict get $runs $run] outputs state
        if {[string match rtl_* $run]} {
            set good [expr {$outputs == [lindex $want 0] && $state == [lindex $want 1]}]
        } else {
            set good [expr {$outputs >= [lindex $want 0] && $state >= [lindex $want 1]}]
        }
        if {!$good} {
            lappend verdict "$run [dict get $runs $run]"
        }
    }
    return $verdict
}

# RTL flops: phase 3, count 9 (7 for INT_CYCLES 20 and 16 columns), column 2
# (4 for 16 columns, 6 for 64, 7 for 128) and one for each control bit.
test seq_reset-clean {every output and flop known after reset, in RTL and gates} -body {
    lassign [tests::run_make [copy_sources clean] seq-reset] code output
    set runs [run_lines $output]
    set flops [lmap run {rtl_channel rtl_columns16 rtl_short rtl_hold10 rtl_columns64 rtl_bank} {
        lindex [dict get $runs $run] 2
    }]
    set gates [lmap run {gates_channel gates_columns16 gates_short gates_hold10 gates_columns64 gates_bank} {
        expr {[lindex [dict get $runs $run] 0] == 0 && [lindex [dict get $runs $run] 1] == 0
              && [lindex [dict get $runs $run] 2] > 0}
    }]
    list $code {*}[tests::pick $output {runs unknown_outputs unknown_state}] $flops $gates
} -result {0 12 0 0 {28 52 26 28 152 281} {1 1 1 1 1 1}}

test seq_reset-phase {the planted fault: phase left out of the reset} -body {
    set folder [patched phase [file join $::tests::root tests faults phase_reset_dropped.patch]]
    lassign [tests::run_make $folder seq-reset] code output
    list $code [judge [run_lines $output] {
        rtl_channel {0 3} rtl_columns16 {0 3} rtl_short {0 3} rtl_hold10 {0 3} rtl_columns64 {0 3}
        rtl_bank {0 3} gates_channel {0 3} gates_columns16 {0 3} gates_short {0 3} gates_hold10 {0 3}
        gates_columns64 {0 3} gates_bank {0 3}
    }]
} -result {0 {}}

test seq_reset-count {count left out of the reset} -body {
    set folder [patched count [tests::case_path reset_leaves_count.patch]]
    lassign [tests::run_make $folder seq-reset {SEQUENCER_VARIANTS=channel short}] code output
    list $code [judge [run_lines $output] {
        rtl_channel {0 9} rtl_short {0 7} gates_channel {0 1} gates_short {0 1}
    }] {*}[tests::pick $output runs]
} -result {0 {} 4}

test seq_reset-column {column left out of the reset} -body {
    set folder [patched column [tests::case_path reset_leaves_column.patch]]
    lassign [tests::run_make $folder seq-reset {SEQUENCER_VARIANTS=channel columns64}] code output
    list $code [judge [run_lines $output] {
        rtl_channel {0 2} rtl_columns64 {0 6} gates_channel {0 1} gates_columns64 {0 1}
    }] {*}[tests::pick $output runs]
} -result {0 {} 4}

test seq_reset-strobe_left {a strobe flop without a reset value is counted} -body {
    set folder [patched strobe_left [tests::case_path reset_leaves_strobe.patch]]
    lassign [tests::run_make $folder seq-reset SEQUENCER_VARIANTS=channel] code output
    list $code [judge [run_lines $output] {rtl_channel {1 1} gates_channel {1 1}}]
} -result {0 {}}

test seq_reset-no_yosys {a missing Yosys must fail} -body {
    lassign [tests::run_make [copy_sources no_yosys] seq-reset YOSYS=/nokit/bin/yosys] code output
    list [expr {$code != 0}] {*}[tests::pick $output {unknown_outputs unknown_state}]
} -result {1 missing missing}

test seq_reset-no_kit {a missing kit must fail} -body {
    lassign [tests::run_make [copy_sources no_kit] seq-reset PDK_ROOT=/nokit] code output
    list [expr {$code != 0}] {*}[tests::pick $output {unknown_outputs unknown_state}]
} -result {1 missing missing}

test seq_reset-no_sequencer {a missing sequencer source must fail} -body {
    set folder [copy_sources no_sequencer]
    file delete [file join $folder rtl sequencer.sv]
    lassign [tests::run_make $folder seq-reset] code output
    list [expr {$code != 0}] {*}[tests::pick $output {unknown_outputs unknown_state}]
} -result {1 missing missing}

test seq_reset-garbled_sequencer {a sequencer that does not compile must fail} -body {
    set folder [copy_sources garbled_sequencer]
    set channel [open [file join $folder rtl sequencer.sv] a]
    puts $channel "module broken ("
    close $channel
    lassign [tests::run_make $folder seq-reset] code output
    list [expr {$code != 0}] {*}[tests::pick $output {unknown_outputs unknown_state}]
} -result {1 missing missing}

cleanupTests
