# scripts/coupling.tcl

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]
source [file join $::tests::root scripts coupling.tcl]

# Matches a list of rows, each item as in the near match
proc match_rows {expected actual} {
    tests::match_near [concat {*}$expected] [concat {*}$actual]
}
::tcltest::customMatch rows match_rows

proc coupling_case {name {file strip.spice}} {
    tests::case_path $name $file
}

# Writes a netlist of one cell with every port and inner net of the given slices,
# and the given capacitors
proc write_netlist {path slices capacitors {cell strip}} {
    set ports {}
    foreach index $slices {
        lappend ports col$index sel$index sel_b$index cb$index cb_b$index
    }
    lappend ports shs shs_b shr shr_b bus_s bus_r avdd vss
    set channel [open $path w]
    puts $channel "* $cell"
    puts $channel ".subckt $cell $ports"
    foreach index $slices {
        puts $channel "XS$index xc${index}_hs shs col$index vss sg13_hv_nmos w=1u l=0.45u"
        puts $channel "XR$index xc${index}_hr shr col$index vss sg13_hv_nmos w=1u l=0.45u"
        puts $channel "XFS$index vss xc${index}_hs xc${index}_fs xc${index}_fs sg13_hv_pmos w=10u l=0.5u"
        puts $channel "XFR$index vss xc${index}_hr xc${index}_fr xc${index}_fr sg13_hv_pmos w=10u l=0.5u"
    }
    set count 0
    foreach {one two value} $capacitors {
        puts $channel "C[incr count] $one $two $value"
    }
    puts $channel ".ends $cell"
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
    lindex [coupling::read_netlist $path strip] 0
}

# The worst terms of a netlist as {kind {femtofarads description}}
proc worst_of {slices capacitors} {
    set caps [read_scratch $slices $capacitors]
    set worst [coupling::worst [coupling::terms $caps $slices]]
    dict map {key term} $worst {
        lassign $term farads description
        list [expr {$farads * 1e15}] $description
    }
}

# Figures and the descriptions of the worst terms, "missing" where absent
proc script_output {environment names args} {
    lassign [tests::run_script scripts/coupling.tcl $environment {*}$args] code output
    set descriptions {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+_worst): (.*)$} $line -> name text]} {
            dict set descriptions $name $text
        }
    }
    set figures [tests::figures $output]
    set result [list $code]
    foreach name $names {
        if {[dict exists $figures $name]} {
            lappend result [dict get $figures $name]
        } elseif {[dict exists $descriptions $name]} {
            lappend result [dict get $descriptions $name]
        } else {
            lappend result missing
        }
    }
    return $result
}

proc script_fails {environment args} {
    lassign [tests::run_script scripts/coupling.tcl $environment {*}$args] code output
    list [expr {$code != 0}] [dict exists [tests::figures $output] difference_ff] \
        [regexp -line {^coupling: } $output]
}

# read_netlist

test read-folds_pieces_and_suffixes {} -body {
    lassign [coupling::read_netlist [coupling_case coupling_good] strip] caps nets ports
    list [coupling::get $caps col0 xc0_hr] [coupling::get $caps xc0_hr col0] \
        [coupling::get $caps cb_b1 xc1_hr] [coupling::get $caps xc1_fr xc1_hr] \
        [dict exists $nets xc1_hr] [lrange $ports 0 1]
} -match near -result {{~ 0.49e-15 1e-9} {~ 0.49e-15 1e-9} {~ 0.25e-15 1e-9} {~ 3.2e-15 1e-9} 1 {col0 col1}}

# Ports and a value on continuation lines, and only the named cell read
test read-selects_cell_and_continues {} -body {
    set path [coupling_case coupling_cells array.spice]
    lassign [coupling::read_netlist $path array] caps nets ports
    lassign [coupling::read_netlist $path strip] strip_caps
    list [llength $ports] [lrange $ports 20 21] [coupling::get $caps xc3_fs xc3_hs] \
        [coupling::get $caps col0 xc0_hs] [coupling::get $strip_caps col0 xc0_hs] \
        [coupling::get $strip_caps xc3_fs xc3_hs]
} -match near -result {28 {cb_b0 cb_b1} {~ 0.5e-15 1e-9} {~ 0.0 0 1e-21} {~ 0.02e-15 1e-9} {~ 0.0 0 1e-21}}

test read-garbled {} -body {
    coupling::read_netlist [coupling_case coupling_garbled] strip
} -returnCodes error -match glob -result "*strip.spice:6:*two nets and a value*"

test read-missing_file {} -body {
    coupling::read_netlist [coupling_case absent] strip
} -returnCodes error -match glob -result "*cannot open*"

test read-garbled_hold_capacitor {} -body {
    coupling::read_netlist [coupling_case coupling_neighbour_garbled] strip
} -returnCodes error -match glob -result "*strip.spice:7:*\"1.o5f\" is not a number*"

test read-other_cell {} -body {
    coupling::read_netlist [coupling_case coupling_other_cell] strip
} -returnCodes error -match glob -result "*no subcircuit strip"

test read-cell_not_in_file {} -body {
    coupling::read_netlist [coupling_case coupling_good] array
} -returnCodes error -match glob -result "*no subcircuit array"

test read-cell_twice {} -body {
    set path [scratch]
    write_netlist $path {0} {col0 xc0_hs 0.1f}
    set channel [open $path a]
    puts $channel ".subckt strip col0\nC1 col0 xc0_hs 0.2f\n.ends strip"
    close $channel
    coupling::read_netlist $path strip
} -returnCodes error -match glob -result "*subcircuit strip is defined 2 times"

# slices

test slices-from_ports_and_nets {} -body {
    lassign [coupling::read_netlist [coupling_case coupling_cells array.spice] array] caps nets ports
    coupling::slices array $nets $ports
} -result {0 1 2 3}

test slices-need_both_hold_nodes {} -body {
    lassign [coupling::read_netlist [coupling_case coupling_no_hold] strip] caps nets ports
    coupling::slices strip $nets $ports
} -returnCodes error -match glob -result "slice 0 has no net xc0_hr"

test slices-need_follower_sources {} -body {
    lassign [coupling::read_netlist [coupling_case coupling_no_fs] strip] caps nets ports
    coupling::slices strip $nets $ports
} -returnCodes error -match glob -result "slice 1 has no net xc1_fs"

test slices-need_bus_port {} -body {
    lassign [coupling::read_netlist [coupling_case coupling_no_bus] strip] caps nets ports
    coupling::slices strip $nets $ports
} -returnCodes error -match glob -result "strip has no port bus_s"

test slices-no_gap {} -body {
    set path [scratch]
    write_netlist $path {0 2} {col0 xc0_hs 0.1f}
    lassign [coupling::read_netlist $path strip] caps nets ports
    coupling::slices strip $nets $ports
} -returnCodes error -match glob -result "strip has slices up to 2 but none numbered 1"

# A slice with its own ports but no inner nets is still a slice
test slices-port_without_nets {} -body {
    set path [scratch]
    write_netlist $path {0} {col0 xc0_hs 0.1f}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {".subckt strip col0" ".subckt strip col1 sel1 sel_b1 cb1 cb_b1 col0"} $text]
    close $channel
    lassign [coupling::read_netlist $path strip] caps nets ports
    coupling::slices strip $nets $ports
} -returnCodes error -match glob -result "slice 1 has no net xc1_hs"

# terms and worst

# Slice 0: col0 0.50 - 0.49 = 0.01 fF, shs against shr 0.30 - 0.28 = 0.02 fF, col1 0.011 fF.
# Slice 1: cb_b1 0.25 - 0.20 = 0.05 fF, shs_b to hr against shr_b to hs 0.04 fF, bus 0.
test worst-known {} -body {
    lassign [coupling::read_netlist [coupling_case coupling_good] strip] caps
    set worst [coupling::worst [coupling::terms $caps {0 1}]]
    lmap key {slice0 slice1 own_mirror mirrored neighbour all} {
        lassign [dict get $worst $key] farads description
        list [expr {$farads * 1e15}] $description
    }
} -match rows -result {
    {{~ 0.02 1e-6} {shs to xc0_hs against shr to xc0_hr}}
    {{~ 0.05 1e-6} {cb_b1 to xc1_hs against cb_b1 to xc1_hr}}
    {{~ 0.05 1e-6} {cb_b1 to xc1_hs against cb_b1 to xc1_hr}}
    {{~ 0.04 1e-6} {shs_b to xc1_hr against shr_b to xc1_hs}}
    {{~ 0.0 0 1e-12} none}
    {{~ 0.05 1e-6} {cb_b1 to xc1_hs against cb_b1 to xc1_hr}}
}

# A pair that reaches its own sides alike shows nothing. A reset side net on the
# signal side's node, or a pair swapped onto the other nodes with unequal values, shows.
test worst-mirrored_pair_sides {} -body {
    lmap capacitors {
        {xc0_fs xc0_hs 3.2f xc0_fr xc0_hr 3.2f}
        {xc0_fs xc0_hs 3.2f xc0_fr xc0_hs 3.2f}
        {xc0_fs xc0_hr 3.2f xc0_fr xc0_hs 3.2f}
        {xc0_fs xc0_hr 3.2f xc0_fr xc0_hs 1.6f}
        {xc0_fs xc0_hs 0.2f xc0_fr xc0_hr 0.1f}
    } {
        dict get [worst_of {0} $capacitors] mirrored
    }
} -match rows -result {
    {{~ 0.0 0 1e-12} none}
    {{~ 3.2 1e-6} {xc0_fs to xc0_hs against xc0_fr to xc0_hr}}
    {{~ 0.0 0 1e-12} none}
    {{~ 1.6 1e-6} {xc0_fs to xc0_hr against xc0_fr to xc0_hs}}
    {{~ 0.1 1e-6} {xc0_fs to xc0_hs against xc0_fr to xc0_hr}}
}

# The worst own mirror net is found whichever net, aggressor or victim slice comes first
test worst-own_mirror_either_order {} -body {
    lmap capacitors {
        {col0 xc0_hs 0.10f sel_b0 xc0_hr 0.04f}
        {col0 xc0_hs 0.04f sel_b0 xc0_hr 0.10f}
        {cb0 xc1_hs 0.10f cb1 xc0_hs 0.04f}
        {cb0 xc1_hs 0.04f cb1 xc0_hs 0.10f}
    } {
        dict get [worst_of {0 1} $capacitors] own_mirror
    }
} -match rows -result {
    {{~ 0.10 1e-6} {col0 to xc0_hs against col0 to xc0_hr}}
    {{~ 0.10 1e-6} {sel_b0 to xc0_hs against sel_b0 to xc0_hr}}
    {{~ 0.10 1e-6} {cb0 to xc1_hs against cb0 to xc1_hr}}
    {{~ 0.10 1e-6} {cb1 to xc0_hs against cb1 to xc0_hr}}
}

# The worst mirrored term is found whichever pair, side or slice comes first
test worst-mirrored_either_order {} -body {
    lmap capacitors {
        {shs xc0_hs 0.10f bus_r xc0_hs 0.04f}
        {shs xc0_hs 0.04f bus_r xc0_hs 0.10f}
        {xc0_fs xc1_hs 0.10f xc1_fr xc0_hr 0.04f}
        {xc0_fs xc1_hs 0.04f xc1_fr xc0_hr 0.10f}
        {bus_s xc0_hs 0.10f bus_s xc0_hr 0.04f}
        {bus_s xc0_hs 0.04f bus_s xc0_hr 0.10f}
    } {
        dict get [worst_of {0 1} $capacitors] mirrored
    }
} -match rows -result {
    {{~ 0.10 1e-6} {shs to xc0_hs against shr to xc0_hr}}
    {{~ 0.10 1e-6} {bus_s to xc0_hr against bus_r to xc0_hs}}
    {{~ 0.10 1e-6} {xc0_fs to xc1_hs against xc0_fr to xc1_hr}}
    {{~ 0.10 1e-6} {xc1_fs to xc0_hs against xc1_fr to xc0_hr}}
    {{~ 0.10 1e-6} {bus_s to xc0_hs against bus_r to xc0_hr}}
    {{~ 0.10 1e-6} {bus_s to xc0_hr against bus_r to xc0_hs}}
}

# Slice 0 reaches slice 1 with 0.12 fF. Slice 2 reaches slice 1 with 0.03 + 0.02 fF on
# two pieces of xc2_hs and slice 0 with 0.01 fF. The 2.36 fF inside each slice is left out.
test worst-neighbour_known {} -body {
    lassign [coupling::read_netlist [coupling_case coupling_neighbour] strip] caps
    set worst [coupling::worst [lsearch -all -inline -index 0 [coupling::terms $caps {0 1 2}] neighbour]]
    lmap key {slice0 slice1 slice2 neighbour} {
        lassign [dict get $worst $key] farads description
        list [expr {$farads * 1e15}] $description
    }
} -match rows -result {
    {{~ 0.12 1e-6} {xc0_hr to xc1_hs}}
    {{~ 0.12 1e-6} {xc1_hs to xc0_hr}}
    {{~ 0.05 1e-6} {xc2_hs to xc1_hr}}
    {{~ 0.12 1e-6} {xc0_hr to xc1_hs}}
}

test worst-neighbour_leaves_own_slice_out {} -body {
    dict get [worst_of {0 1} {xc0_hs xc0_hr 2.36f xc1_hr xc1_hs 2.36f}] neighbour
} -match near -result {{~ 0.0 0 1e-12} none}

# Every pairing of hold nodes counts, and the largest is found whichever comes first
test worst-neighbour_either_order {} -body {
    lmap capacitors {
        {xc0_hs xc1_hr 0.30f xc0_hr xc1_hs 0.08f xc0_hs xc1_hs 0.02f}
        {xc0_hs xc1_hr 0.08f xc0_hr xc1_hs 0.02f xc0_hs xc1_hs 0.30f}
        {xc0_hr xc1_hr 0.30f xc0_hs xc1_hr 0.02f xc0_hr xc1_hs 0.08f}
    } {
        lindex [dict get [worst_of {0 1} $capacitors] neighbour] 0
    }
} -match near -result [lrepeat 3 {~ 0.30 1e-6}]

# The largest kind sets the figure, whichever it is
test worst-across_kinds {} -body {
    lmap capacitors {
        {xc0_hs xc1_hr 0.30f cb0 xc0_hs 0.09f xc1_fs xc1_hs 0.05f}
        {xc0_hs xc1_hr 0.05f cb0 xc0_hs 0.30f xc1_fs xc1_hs 0.09f}
        {xc0_hs xc1_hr 0.09f cb0 xc0_hs 0.05f xc1_fs xc1_hs 0.30f}
    } {
        dict get [worst_of {0 1} $capacitors] all
    }
} -match rows -result {
    {{~ 0.30 1e-6} {xc0_hs to xc1_hr}}
    {{~ 0.30 1e-6} {cb0 to xc0_hs against cb0 to xc0_hr}}
    {{~ 0.30 1e-6} {xc1_fs to xc1_hs against xc1_fr to xc1_hr}}
}

# Script

# The strip's present follower figures: 3.331 - 3.207 fF, cross terms 0.106 - 0.025 fF
test script-follower_imbalance {} -body {
    script_output [list SIGNOFF_NETLIST [coupling_case coupling_follower]] \
        {slice0_ff slice1_ff own_mirror_ff mirrored_ff mirrored_worst difference_ff difference_worst}
} -match near -result {0 {~ 0.12368 1e-4} {~ 0.09 1e-6} {~ 0.0 0 1e-9} {~ 0.12368 1e-4}
    {xc0_fs to xc0_hs against xc0_fr to xc0_hr} {~ 0.12368 1e-4}
    {xc0_fs to xc0_hs against xc0_fr to xc0_hr}}

test script-bus_imbalance {} -body {
    script_output [list SIGNOFF_NETLIST [coupling_case coupling_bus]] \
        {slice0_ff slice1_ff mirrored_worst difference_ff}
} -match near -result {0 {~ 0.05 1e-6} {~ 0.08 1e-6} {bus_s to xc1_hs against bus_r to xc1_hr}
    {~ 0.08 1e-6}}

# col1 0.07 fF to slice 0's hs alone, cb_b2 0.04 fF to slice 1's hr alone, and slice 2's
# follower 0.06 against 0.01 fF onto slice 1
test script-crossing_nets {} -body {
    script_output [list SIGNOFF_NETLIST [coupling_case coupling_crossing]] \
        {slice0_ff slice1_ff slice2_ff own_mirror_ff own_mirror_worst mirrored_ff mirrored_worst
            neighbour_ff difference_ff difference_worst}
} -match near -result {0 {~ 0.07 1e-6} {~ 0.05 1e-6} {~ 0.0 0 1e-9} {~ 0.07 1e-6}
    {col1 to xc0_hs against col1 to xc0_hr} {~ 0.05 1e-6}
    {xc2_fs to xc1_hs against xc2_fr to xc1_hr} {~ 0.0 0 1e-9} {~ 0.07 1e-6}
    {col1 to xc0_hs against col1 to xc0_hr}}

# Slice 2 is judged by its 0.09 fF of shs against shr, above its 0.05 fF to slice 1.
# Slices 0 and 1 are judged by their 0.12 fF to each other.
test script-neighbour_known {} -body {
    script_output [list SIGNOFF_NETLIST [coupling_case coupling_neighbour]] \
        {slice0_ff slice1_ff slice2_ff mirrored_ff neighbour_ff neighbour_worst difference_ff}
} -match near -result {0 {~ 0.12 1e-6} {~ 0.12 1e-6} {~ 0.09 1e-6} {~ 0.09 1e-6}
    {~ 0.12 1e-6} {xc0_hr to xc1_hs} {~ 0.12 1e-6}}

test script-good_case {} -body {
    script_output [list SIGNOFF_NETLIST [coupling_case coupling_good]] \
        {slice0_ff slice1_ff sample_gate_ff neighbour_ff neighbour_worst difference_ff}
} -match near -result {0 {~ 0.02 1e-6} {~ 0.05 1e-6} {~ 0.30 1e-6} {~ 0.0 0 1e-9} none {~ 0.05 1e-6}}

# The worst slice is found whether it comes first or last
test script-worst_slice_either_order {} -body {
    set path [scratch]
    set result {}
    foreach capacitors {
        {xc0_fs xc0_hs 0.09f xc1_fr xc1_hr 0.02f}
        {xc0_fs xc0_hs 0.02f xc1_fr xc1_hr 0.09f}
    } {
        write_netlist $path {0 1} $capacitors
        lappend result {*}[script_output [list SIGNOFF_NETLIST $path] {difference_ff difference_worst}]
    }
    return $result
} -match near -result {0 {~ 0.09 1e-6} {xc0_fs to xc0_hs against xc0_fr to xc0_hr}
    0 {~ 0.09 1e-6} {xc1_fs to xc1_hs against xc1_fr to xc1_hr}}

# The same file read as strip by default and as array when asked, with the path
# given as an argument or through SIGNOFF_NETLIST
test script-cell_option {} -body {
    set path [coupling_case coupling_cells array.spice]
    concat \
        [script_output {SIGNOFF_NETLIST {}} {slice1_ff slice3_ff difference_ff difference_worst} $path] \
        [script_output [list SIGNOFF_NETLIST $path] \
            {slice1_ff slice3_ff neighbour_ff difference_ff difference_worst} --cell array] \
        [script_output {SIGNOFF_NETLIST {}} {difference_ff} $path --cell array]
} -match near -result {0 {~ 0.0 0 1e-9} missing {~ 0.02 1e-6} {col0 to xc0_hs against col0 to xc0_hr}
    0 {~ 0.03 1e-6} {~ 0.05 1e-6} {~ 0.03 1e-6} {~ 0.05 1e-6}
    {xc3_fs to xc3_hs against xc3_fr to xc3_hr}
    0 {~ 0.05 1e-6}}

# Exit status is non-zero, no figure is printed and the reason is given
test script-fails_without_input {} -body {
    lmap environment [list \
            [list SIGNOFF_NETLIST {}] \
            [list SIGNOFF_NETLIST [coupling_case absent]] \
            [list SIGNOFF_NETLIST [coupling_case coupling_garbled]] \
            [list SIGNOFF_NETLIST [coupling_case coupling_neighbour_garbled]] \
            [list SIGNOFF_NETLIST [coupling_case coupling_no_hold]] \
            [list SIGNOFF_NETLIST [coupling_case coupling_no_fs]] \
            [list SIGNOFF_NETLIST [coupling_case coupling_no_bus]] \
            [list SIGNOFF_NETLIST [coupling_case coupling_other_cell]]] {
        script_fails $environment
    }
} -result [lrepeat 8 {1 0 1}]

test script-fails_on_arguments {} -body {
    set path [coupling_case coupling_good]
    list [script_fails {} --cell array $path] [script_fails {} $path --cell] \
        [script_fails {} $path $path] [script_fails {} --cells strip $path]
} -result [lrepeat 4 {1 0 1}]

cleanupTests
