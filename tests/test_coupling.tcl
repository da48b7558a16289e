# scripts/coupling.tcl

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]
source [file join $::tests::root scripts coupling.tcl]

proc coupling_case {name} {
    tests::case_path $name strip.spice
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
    set path [file join $::tests::root build tests coupling.spice]
    file mkdir [file dirname $path]
    return $path
}

proc read_scratch {slices capacitors} {
    set path [scratch]
    write_netlist $path $slices $capacitors
    lindex [coupling::read_netlist $path] 0
}

proc script_figures {environment names} {
    lassign [tests::run_script scripts/coupling.tcl $environment] code output
    list $code {*}[tests::pick $output $names]
}

# read_netlist

test read-folds_pieces_and_suffixes {} -body {
    lassign [coupling::read_netlist [coupling_case coupling_good]] caps nets
    list [coupling::get $caps col0 xc0_hr] [coupling::get $caps xc0_hr col0] \
        [coupling::get $caps cb_b1 xc1_hr] [dict exists $nets xc1_hr]
} -match near -result {{~ 0.49e-15 1e-9} {~ 0.49e-15 1e-9} {~ 0.25e-15 1e-9} 1}

test read-garbled {} -body {
    coupling::read_netlist [coupling_case coupling_garbled]
} -returnCodes error -match glob -result "*strip.spice:6:*two nets and a value*"

test read-missing_file {} -body {
    coupling::read_netlist [coupling_case absent]
} -returnCodes error -match glob -result "*cannot open*"

test read-garbled_hold_capacitor {} -body {
    coupling::read_netlist [coupling_case coupling_neighbour_garbled]
} -returnCodes error -match glob -result "*strip.spice:7:*\"1.o5f\" is not a number*"

test read-other_cell {} -body {
    coupling::read_netlist [coupling_case coupling_other_cell]
} -returnCodes error -match glob -result "*no subcircuit strip*"

# slice_difference

# Slice 0: col0 0.50 - 0.49 = 0.01 fF, shs against shr 0.30 - 0.28 = 0.02 fF.
# Slice 1: cb_b1 0.25 - 0.20 = 0.05 fF, shs_b to hr against shr_b to hs 0.04 fF.
test slice_difference-known {} -body {
    lassign [coupling::read_netlist [coupling_case coupling_good]] caps nets
    list [coupling::slice_difference $caps 0] [coupling::slice_difference $caps 1]
} -match near -result {{~ 0.02e-15 1e-9} {~ 0.05e-15 1e-9}}

# A net of the signal side reaching hr must be matched by its mirror reaching hs,
# so swapping hs and hr in one capacitor must show.
test slice_difference-swapped_node {} -body {
    list [coupling::slice_difference [read_scratch {0} {shs xc0_hs 0.3f shr xc0_hr 0.3f}] 0] \
        [coupling::slice_difference [read_scratch {0} {shs xc0_hr 0.3f shr xc0_hr 0.3f}] 0]
} -match near -result {{~ 0.0 0 1e-21} {~ 0.3e-15 1e-9}}

# The worst net is found whether it comes first or last
test slice_difference-worst_in_either_order {} -body {
    lmap capacitors {
        {col0 xc0_hs 0.10f sel_b0 xc0_hr 0.04f}
        {col0 xc0_hs 0.04f sel_b0 xc0_hr 0.10f}
    } {
        coupling::slice_difference [read_scratch {0} $capacitors] 0
    }
} -match near -result {{~ 0.10e-15 1e-9} {~ 0.10e-15 1e-9}}

# neighbour

# Slice 0 reaches slice 1 with 0.12 fF. Slice 2 reaches slice 1 with 0.03 + 0.02 fF on
# two pieces of xc2_hs and slice 0 with 0.01 fF. The 2.36 fF inside each slice is left out.
test neighbour-known {} -body {
    lassign [coupling::read_netlist [coupling_case coupling_neighbour]] caps nets
    set indices [coupling::slices $nets]
    lmap index {0 1 2} {coupling::neighbour $caps $indices $index}
} -match near -result {{~ 0.12e-15 1e-9} {~ 0.12e-15 1e-9} {~ 0.05e-15 1e-9}}

test neighbour-leaves_own_slice_out {} -body {
    set caps [read_scratch {0 1} {xc0_hs xc0_hr 2.36f xc1_hr xc1_hs 2.36f}]
    list [coupling::neighbour $caps {0 1} 0] [coupling::neighbour $caps {0 1} 1]
} -match near -result {{~ 0.0 0 1e-21} {~ 0.0 0 1e-21}}

# Every pairing of hold nodes counts, and the largest is found whichever comes first
test neighbour-worst_in_either_order {} -body {
    set result {}
    foreach capacitors {
        {xc0_hs xc1_hr 0.30f xc0_hr xc1_hs 0.08f xc0_hs xc1_hs 0.02f}
        {xc0_hs xc1_hr 0.08f xc0_hr xc1_hs 0.02f xc0_hs xc1_hs 0.30f}
        {xc0_hr xc1_hr 0.30f xc0_hs xc1_hr 0.02f xc0_hr xc1_hs 0.08f}
    } {
        set caps [read_scratch {0 1} $capacitors]
        lappend result [coupling::neighbour $caps {0 1} 0] [coupling::neighbour $caps {0 1} 1]
    }
    return $result
} -match near -result [lrepeat 6 {~ 0.30e-15 1e-9}]

test slices-need_both_hold_nodes {} -body {
    lassign [coupling::read_netlist [coupling_case coupling_no_hold]] caps nets
    coupling::slices $nets
} -returnCodes error -match glob -result "*slice 0 has no net xc0_hr*"

# Script

test script-prints_worst_slice {} -body {
    script_figures [list SIGNOFF_NETLIST [coupling_case coupling_good]] \
        {slice0_ff slice1_ff difference_ff sample_gate_ff}
} -match near -result {0 {~ 0.02 1e-6} {~ 0.05 1e-6} {~ 0.05 1e-6} {~ 0.30 1e-6}}

# The worst slice is found whether it comes first or last
test script-worst_slice_either_order {} -body {
    set path [scratch]
    set result {}
    foreach capacitors {
        {cb0 xc0_hs 0.09f cb1 xc1_hs 0.02f}
        {cb0 xc0_hs 0.02f cb1 xc1_hs 0.09f}
    } {
        write_netlist $path {0 1} $capacitors
        lappend result {*}[script_figures [list SIGNOFF_NETLIST $path] difference_ff]
    }
    return $result
} -match near -result {0 {~ 0.09 1e-6} 0 {~ 0.09 1e-6}}

# Slice 2 is judged by its switching difference of 0.09 fF, which is above its 0.05 fF
# to slice 1. Slices 0 and 1 are judged by their 0.12 fF to each other.
test script-neighbour_known {} -body {
    script_figures [list SIGNOFF_NETLIST [coupling_case coupling_neighbour]] \
        {slice0_ff slice1_ff slice2_ff switching_ff neighbour_ff difference_ff}
} -match near -result {0 {~ 0.12 1e-6} {~ 0.12 1e-6} {~ 0.09 1e-6} {~ 0.09 1e-6}
    {~ 0.12 1e-6} {~ 0.12 1e-6}}

test script-no_neighbour_in_good_case {} -body {
    script_figures [list SIGNOFF_NETLIST [coupling_case coupling_good]] {neighbour_ff switching_ff}
} -match near -result {0 {~ 0.0 0 1e-9} {~ 0.05 1e-6}}

# The worst of the neighbour and switching figures is taken, whichever is larger and
# whichever slice it is in
test script-neighbour_against_switching {} -body {
    set path [scratch]
    set result {}
    foreach capacitors {
        {xc1_hr xc2_hs 1.05f cb0 xc0_hs 0.09f}
        {xc1_hr xc2_hs 0.02f cb0 xc0_hs 0.09f}
        {xc0_hs xc1_hr 0.40f cb2 xc2_hr 0.09f}
    } {
        write_netlist $path {0 1 2} $capacitors
        lappend result {*}[script_figures [list SIGNOFF_NETLIST $path] difference_ff]
    }
    return $result
} -match near -result {0 {~ 1.05 1e-6} 0 {~ 0.09 1e-6} 0 {~ 0.40 1e-6}}

# Exit status is non-zero and no figure is printed
test script-fails_without_input {} -body {
    lmap environment [list \
            [list SIGNOFF_NETLIST {}] \
            [list SIGNOFF_NETLIST [coupling_case absent]] \
            [list SIGNOFF_NETLIST [coupling_case coupling_garbled]] \
            [list SIGNOFF_NETLIST [coupling_case coupling_neighbour_garbled]] \
            [list SIGNOFF_NETLIST [coupling_case coupling_no_hold]]] {
        lassign [tests::run_script scripts/coupling.tcl $environment] code output
        list [expr {$code != 0}] [dict exists [tests::figures $output] difference_ff]
    }
} -result {{1 0} {1 0} {1 0} {1 0} {1 0}}

cleanupTests
