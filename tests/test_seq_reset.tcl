# Sequencer reset test on a clean and a broken copy of the sources

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

# Copies the build inputs of make seq-reset into a fresh folder under build/tests
proc copy_sources {name} {
    set folder [file join $::tests::root build tests seq_reset $name]
    file delete -force $folder
    file mkdir [file join $folder benches]
    file copy [file join $::tests::root Makefile] [file join $::tests::root rtl] $folder
    file copy [file join $::tests::root benches verilog] [file join $folder benches]
    return $folder
}

# Runs make seq-reset in a folder; returns {exit_code output}
proc run_reset {folder} {
    set code [catch {
        exec make --no-print-directory -s -C $folder seq-reset 2>@1
    } output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set error_code [dict get $options -errorcode]
    if {[lindex $error_code 0] eq "CHILDSTATUS"} {
        return [list [lindex $error_code 2] $output]
    }
    error "cannot run make in $folder: $output"
}

test seq_reset-clean {every output known after reset} -body {
    lassign [run_reset [copy_sources clean]] code output
    list $code {*}[tests::pick $output unknown_outputs]
} -result {0 0}

test seq_reset-strobe_left {a strobe flop without a reset value is counted} -body {
    set folder [copy_sources strobe_left]
    exec patch -s -p1 -d $folder -i [tests::case_path reset_leaves_strobe.patch]
    lassign [run_reset $folder] code output
    set unknown [tests::pick $output unknown_outputs]
    list $code [expr {[string is integer -strict $unknown] && $unknown >= 1}]
} -result {0 1}

test seq_reset-no_sequencer {a missing sequencer source must fail} -body {
    set folder [copy_sources no_sequencer]
    file delete [file join $folder rtl sequencer.sv]
    lassign [run_reset $folder] code output
    list [expr {$code != 0}] [tests::pick $output unknown_outputs]
} -result {1 missing}

test seq_reset-garbled_sequencer {a sequencer that does not compile must fail} -body {
    set folder [copy_sources garbled_sequencer]
    set channel [open [file join $folder rtl sequencer.sv] a]
    puts $channel "module broken ("
    close $channel
    lassign [run_reset $folder] code output
    list [expr {$code != 0}] [tests::pick $output unknown_outputs]
} -result {1 missing}

cleanupTests
