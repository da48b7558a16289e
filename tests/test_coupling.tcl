# Tests for scripts/coupling.tcl

source [file join $::tests::root scripts coupling.tcl]

proc coupling_case {name} {
    return [file join $::tests::root tests cases $name strip.spice]
}

# Builds a netlist in memory: a strip of the given slices and capacitors
proc write_netlist {path slices capacitors} {
    set channel [open $path w]
    puts $channel "* strip"
    puts $channel ".subckt strip shs shs_b shr shr_b vss"
    foreach index $slices {
        puts $channel "X$index xc${index}_hs shs xc${index}_hr vss sg13_hv_nmos w=1u l=0.45u"
    }
    set count 0
    foreach {one two value} $capacitors {
        puts $channel "C[incr count] $one $two $value"
    }
    puts $channel ".ends strip"
    close $channel
}

proc scratch {} {
    return [file join [file dirname [info script]] .. build tests coupling.spice]
}

# read_netlist

proc test_read_folds_pieces_and_suffixes {} {
    lassign [coupling::read_netlist [coupling_case coupling_good]] caps nets
    assert::near [coupling::get $caps col0 xc0_hr] 0.49e-15 1e-9
    assert::near [coupling::get $caps xc0_hr col0] 0.49e-15 1e-9
    assert::near [coupling::get $caps cb_b1 xc1_hr] 0.25e-15 1e-9
    assert::true {[dict exists $nets xc1_hr]}
}

proc test_read_garbled {} {
    assert::fails {coupling::read_netlist [coupling_case coupling_garbled]} "*strip.spice:6:*two nets and a value*"
}

proc test_read_missing_file {} {
    assert::fails {coupling::read_netlist [coupling_case absent]} "*cannot open*"
}

proc test_read_garbled_hold_capacitor {} {
    assert::fails {coupling::read_netlist [coupling_case coupling_neighbour_garbled]} "*strip.spice:7:*\"1.o5f\" is not a number*"
}

proc test_read_other_cell {} {
    assert::fails {coupling::read_netlist [coupling_case coupling_other_cell]} "*no subcircuit strip*"
}

# slice_difference

# Slice 0: col0 0.50 - 0.49 = 0.01 fF, shs against shr 0.30 - 0.28 = 0.02 fF.
# Slice 1: cb_b1 0.25 - 0.20 = 0.05 fF, shs_b to hr against shr_b to hs 0.04 fF.
proc test_slice_difference_known {} {
    lassign [coupling::read_netlist [coupling_case coupling_good]] caps nets
    assert::near [coupling::slice_difference $caps 0] 0.02e-15 1e-9
    assert::near [coupling::slice_difference $caps 1] 0.05e-15 1e-9
}

# A net of the signal side reaching hr must be matched by its mirror reaching hs,
# so swapping hs and hr in one capacitor must show.
proc test_slice_difference_swapped_node {} {
    set path [scratch]
    file mkdir [file dirname $path]
    write_netlist $path {0} {shs xc0_hs 0.3f shr xc0_hr 0.3f}
    lassign [coupling::read_netlist $path] caps
    assert::near [coupling::slice_difference $caps 0] 0.0 0 1e-21
    write_netlist $path {0} {shs xc0_hr 0.3f shr xc0_hr 0.3f}
    lassign [coupling::read_netlist $path] caps
    assert::near [coupling::slice_difference $caps 0] 0.3e-15 1e-9
}

# The worst net is found whether it comes first or last
proc test_slice_difference_worst_in_either_order {} {
    set path [scratch]
    file mkdir [file dirname $path]
    foreach capacitors {
        {col0 xc0_hs 0.10f sel_b0 xc0_hr 0.04f}
        {col0 xc0_hs 0.04f sel_b0 xc0_hr 0.10f}
    } {
        write_netlist $path {0} $capacitors
        lassign [coupling::read_netlist $path] caps
        assert::near [coupling::slice_difference $caps 0] 0.10e-15 1e-9
    }
}

# neighbour

# Slice 0 reaches slice 1 with 0.12 fF. Slice 2 reaches slice 1 with 0.03 + 0.02 fF on
# two pieces of xc2_hs and slice 0 with 0.01 fF. The 2.36 fF inside each slice is left out.
proc test_neighbour_known {} {
    lassign [coupling::read_netlist [coupling_case coupling_neighbour]] caps nets
    set indices [coupling::slices $nets]
    assert::near [coupling::neighbour $caps $indices 0] 0.12e-15 1e-9
    assert::near [coupling::neighbour $caps $indices 1] 0.12e-15 1e-9
    assert::near [coupling::neighbour $caps $indices 2] 0.05e-15 1e-9
}

proc test_neighbour_leaves_own_slice_out {} {
    set path [scratch]
    file mkdir [file dirname $path]
    write_netlist $path {0 1} {xc0_hs xc0_hr 2.36f xc1_hr xc1_hs 2.36f}
    lassign [coupling::read_netlist $path] caps nets
    assert::near [coupling::neighbour $caps {0 1} 0] 0.0 0 1e-21
    assert::near [coupling::neighbour $caps {0 1} 1] 0.0 0 1e-21
}

# Every pairing of hold nodes counts, and the largest is found whichever comes first
proc test_neighbour_worst_in_either_order {} {
    set path [scratch]
    file mkdir [file dirname $path]
    foreach capacitors {
        {xc0_hs xc1_hr 0.30f xc0_hr xc1_hs 0.08f xc0_hs xc1_hs 0.02f}
        {xc0_hs xc1_hr 0.08f xc0_hr xc1_hs 0.02f xc0_hs xc1_hs 0.30f}
        {xc0_hr xc1_hr 0.30f xc0_hs xc1_hr 0.02f xc0_hr xc1_hs 0.08f}
    } {
        write_netlist $path {0 1} $capacitors
        lassign [coupling::read_netlist $path] caps
        assert::near [coupling::neighbour $caps {0 1} 0] 0.30e-15 1e-9
        assert::near [coupling::neighbour $caps {0 1} 1] 0.30e-15 1e-9
    }
}

proc test_slices_need_both_hold_nodes {} {
    lassign [coupling::read_netlist [coupling_case coupling_no_hold]] caps nets
    assert::fails {coupling::slices $nets} "*slice 0 has no net xc0_hr*"
}

# Script

proc test_script_prints_worst_slice {} {
    lassign [tests::run_script scripts/coupling.tcl [list SIGNOFF_NETLIST [coupling_case coupling_good]]] code output
    assert::equal $code 0
    set figures [tests::figures $output]
    assert::near [dict get $figures slice0_ff] 0.02 1e-6
    assert::near [dict get $figures slice1_ff] 0.05 1e-6
    assert::near [dict get $figures difference_ff] 0.05 1e-6
    assert::near [dict get $figures sample_gate_ff] 0.30 1e-6
}

# The worst slice is found whether it comes first or last
proc test_script_worst_slice_either_order {} {
    set path [scratch]
    file mkdir [file dirname $path]
    foreach capacitors {
        {cb0 xc0_hs 0.09f cb1 xc1_hs 0.02f}
        {cb0 xc0_hs 0.02f cb1 xc1_hs 0.09f}
    } {
        write_netlist $path {0 1} $capacitors
        lassign [tests::run_script scripts/coupling.tcl [list SIGNOFF_NETLIST $path]] code output
        assert::equal $code 0
        assert::near [dict get [tests::figures $output] difference_ff] 0.09 1e-6
    }
}

# Slice 2 is judged by its switching difference of 0.09 fF, which is above its 0.05 fF
# to slice 1. Slices 0 and 1 are judged by their 0.12 fF to each other.
proc test_script_neighbour_known {} {
    lassign [tests::run_script scripts/coupling.tcl [list SIGNOFF_NETLIST [coupling_case coupling_neighbour]]] code output
    assert::equal $code 0
    set figures [tests::figures $output]
    assert::near [dict get $figures slice0_ff] 0.12 1e-6
    assert::near [dict get $figures slice1_ff] 0.12 1e-6
    assert::near [dict get $figures slice2_ff] 0.09 1e-6
    assert::near [dict get $figures switching_ff] 0.09 1e-6
    assert::near [dict get $figures neighbour_ff] 0.12 1e-6
    assert::near [dict get $figures difference_ff] 0.12 1e-6
}

proc test_script_no_neighbour_in_good_case {} {
    lassign [tests::run_script scripts/coupling.tcl [list SIGNOFF_NETLIST [coupling_case coupling_good]]] code output
    assert::equal $code 0
    set figures [tests::figures $output]
    assert::near [dict get $figures neighbour_ff] 0.0 0 1e-9
    assert::near [dict get $figures switching_ff] 0.05 1e-6
}

# The worst of the neighbour and switching figures is taken, whichever is larger and
# whichever slice it is in
proc test_script_neighbour_against_switching {} {
    set path [scratch]
    file mkdir [file dirname $path]
    foreach {capacitors expected} {
        {xc1_hr xc2_hs 1.05f cb0 xc0_hs 0.09f}  1.05
        {xc1_hr xc2_hs 0.02f cb0 xc0_hs 0.09f}  0.09
        {xc0_hs xc1_hr 0.40f cb2 xc2_hr 0.09f}  0.40
    } {
        write_netlist $path {0 1 2} $capacitors
        lassign [tests::run_script scripts/coupling.tcl [list SIGNOFF_NETLIST $path]] code output
        assert::equal $code 0
        assert::near [dict get [tests::figures $output] difference_ff] $expected 1e-6
    }
}

proc test_script_fails_without_input {} {
    foreach environment [list \
            [list SIGNOFF_NETLIST {}] \
            [list SIGNOFF_NETLIST [coupling_case absent]] \
            [list SIGNOFF_NETLIST [coupling_case coupling_garbled]] \
            [list SIGNOFF_NETLIST [coupling_case coupling_neighbour_garbled]] \
            [list SIGNOFF_NETLIST [coupling_case coupling_no_hold]]] {
        lassign [tests::run_script scripts/coupling.tcl $environment] code output
        assert::true {$code != 0} "exit code is zero for $environment"
        assert::true {![dict exists [tests::figures $output] difference_ff]} "a figure was printed"
    }
}
