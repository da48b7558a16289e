# Gated sequencer against the ungated reference, on copies of the sources

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

proc copy_sources {name} {
    tests::copy_project seq_compare_$name {Makefile rtl benches/verilog scripts tests/cases/sequencer_ungated.sv}
}

proc patched {name patch} {
    set folder [copy_sources $name]
    exec patch -s -p1 -d $folder -i $patch
    return $folder
}

# The mismatches and comparisons of each build, as a dict
proc run_lines {output} {
    set runs {}
    foreach {- run mismatches compared} [regexp -all -inline -line \
            {^(\w+): mismatches (\d+), compared (\d+)$} $output] {
        dict set runs $run [list $mismatches $compared]
    }
    return $runs
}

test seq_compare-clean {every build matches the reference on every clock} -body {
    lassign [tests::run_make [copy_sources clean] seq-compare] code output
    set runs [run_lines $output]
    set result [list $code {*}[tests::pick $output {runs mismatches}]]
    foreach variant {channel columns16 short hold10 columns64 bank} {
        lassign [dict get $runs $variant] mismatches compared
        lappend result $variant $mismatches [expr {$compared > 1000}]
    }
    set result
} -result {0 6 0 channel 0 1 columns16 0 1 short 0 1 hold10 0 1 columns64 0 1 bank 0 1}

test seq_compare-crowbar_gate {a column gate that ignores the crowbar must differ} -body {
    set folder [patched crowbar_gate [tests::case_path gate_misses_crowbar.patch]]
    lassign [tests::run_make $folder seq-compare {SEQUENCER_VARIANTS=channel hold10}] code output
    set runs [run_lines $output]
    list $code [expr {[lindex [dict get $runs channel] 0] > 0}] [expr {[lindex [dict get $runs hold10] 0] > 0}]
} -result {0 1 1}

test seq_compare-crowbar_early {the planted crowbar fault, one clock early, must differ} -body {
    set folder [patched crowbar_early [file join $::tests::root tests faults crowbar_on_strobe.patch]]
    lassign [tests::run_make $folder seq-compare SEQUENCER_VARIANTS=channel] code output
    expr {[tests::pick $output mismatches] > 0}
} -result 1

cleanupTests
