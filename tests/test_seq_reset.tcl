# Sequencer reset test on a clean and a broken copy of the sources

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

proc copy_sources {name} {
    tests::copy_project seq_reset_$name {Makefile rtl benches/verilog}
}

test seq_reset-clean {every output known after reset} -body {
    lassign [tests::run_make [copy_sources clean] seq-reset] code output
    list $code {*}[tests::pick $output unknown_outputs]
} -result {0 0}

test seq_reset-strobe_left {a strobe flop without a reset value is counted} -body {
    set folder [copy_sources strobe_left]
    exec patch -s -p1 -d $folder -i [tests::case_path reset_leaves_strobe.patch]
    lassign [tests::run_make $folder seq-reset] code output
    set unknown [tests::pick $output unknown_outputs]
    list $code [expr {[string is integer -strict $unknown] && $unknown >= 1}]
} -result {0 1}

test seq_reset-no_sequencer {a missing sequencer source must fail} -body {
    set folder [copy_sources no_sequencer]
    file delete [file join $folder rtl sequencer.sv]
    lassign [tests::run_make $folder seq-reset] code output
    list [expr {$code != 0}] [tests::pick $output unknown_outputs]
} -result {1 missing}

test seq_reset-garbled_sequencer {a sequencer that does not compile must fail} -body {
    set folder [copy_sources garbled_sequencer]
    set channel [open [file join $folder rtl sequencer.sv] a]
    puts $channel "module broken ("
    close $channel
    lassign [tests::run_make $folder seq-reset] code output
    list [expr {$code != 0}] [tests::pick $output unknown_outputs]
} -result {1 missing}

cleanupTests
