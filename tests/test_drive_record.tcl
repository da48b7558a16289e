# The recorded drives: the recorder log reader, the sources written from it, and the edge check

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]
source [file join $tests::root scripts drive_record.tcl]

set nodes [::drive::control_nodes 1 0]

# recorder logs
test read_edges_good {edges by control index, in order} -body {
    ::drive::read_edges "controls 8\nedge 10.000 0 1\nedge 10.000 6 1\nedge 50.000 0 0\nend 60.000" $nodes
} -result {0 {{10.000 1} {50.000 0}} 6 {{10.000 1}}}

test read_edges_pair_names {a pair doubles the controls, reference last} -body {
    lrange [::drive::control_nodes 2 1] 10 end
} -result {ref_rst_n_pix ref_rsel ref_shs ref_shr ref_sel1 ref_sel0 ref_cb1 ref_cb0 ref_park ref_strobe}

test read_edges_garbled {an unreadable line fails} -body {
    ::drive::read_edges "controls 8\nedge 10.000 0 x\nend 60.000" $nodes
} -returnCodes error -match glob -result {*unreadable line*}

test read_edges_count {a control count that does not match the build fails} -body {
    ::drive::read_edges "controls 10\nedge 10.000 0 1\nend 60.000" $nodes
} -returnCodes error -match glob -result {*10 controls where 8*}

test read_edges_short {a run that stops before its end fails} -body {
    ::drive::read_edges "controls 8\nedge 10.000 0 1" $nodes
} -returnCodes error -match glob -result {*did not reach*}

test read_edges_empty {a run without edges fails} -body {
    ::drive::read_edges "controls 8\nend 60.000" $nodes
} -returnCodes error -match glob -result {*no control*}

test read_edges_recorder_error {the recorder's own error is passed on} -body {
    ::drive::read_edges "controls 8\nerror: control 3 is unknown at 10.000 ns" $nodes
} -returnCodes error -match glob -result {*control 3 is unknown*}

# sources
test points_ramps {each edge ramps over 0.1 ns from 0.2 ns after its clock edge} -body {
    ::drive::points {{10.000 1} {50.000 0}}
} -result {0 0 10.2000n 0 10.3000n {{vdd_logic}} 50.2000n {{vdd_logic}} 50.3000n 0}

test points_repeat {an edge to the level already held fails} -body {
    ::drive::points {{10.000 1} {50.000 1}}
} -returnCodes error -match glob -result {*repeats level 1*}

# check
test crossings_known {a rise and a fall, interpolated, in ns} -body {
    set found [::drive::crossings {0 1e-9 2e-9 3e-9} {0 1.2 1.2 0} 0.6]
    lmap edge $found {list [format %.3f [lindex $edge 0]] [lindex $edge 1]}
} -result {{0.500 rise} {2.500 fall}}

test crossings_off_centre {a crossing a quarter into a sample step} -body {
    set found [::drive::crossings {0 4e-9} {0 2.4} 0.6]
    format %.3f [lindex $found 0 0]
} -result 1.000

test compare_edges_worst {the largest difference in ps, whichever list leads} -body {
    list [::drive::compare_edges n {{10.0 rise} {20.0 fall}} {{10.004 rise} {19.991 fall}}] \
         [::drive::compare_edges n {{10.004 rise} {19.991 fall}} {{10.0 rise} {20.0 fall}}]
} -match glob -result {9.0000000* 9.0000000*}

test compare_edges_sense {a rise against a fall fails} -body {
    ::drive::compare_edges n {{10.0 rise}} {{10.0 fall}}
} -returnCodes error -match glob -result {*rise through d_cosim*fall*}

test compare_edges_count {a missing edge fails} -body {
    ::drive::compare_edges n {{10.0 rise} {20.0 fall}} {{10.0 rise}}
} -returnCodes error -match glob -result {*2 edges through d_cosim, 1 recorded*}

test starts_garbled {a start time that is no number fails} -body {
    ::drive::starts 40,6u
} -returnCodes error -match glob -result {*start time*}

# A recording with one edge moved by 20 ps must fail the check against d_cosim.
test check_moved_edge {the check against d_cosim catches an edge 20 ps late} -body {
    set vvp [file join $tests::root build record_channel.vvp]
    set cosim [file join $tests::root build sequencer.vvp]
    set edges [::drive::record $vvp 4 0 {40} 700]
    set index [lsearch [::drive::control_nodes 4 0] rsel]
    set moved [dict get $edges $index]
    lset moved 0 0 [expr {[lindex $moved 0 0] + 0.02}]
    dict set edges $index $moved
    ::drive::check [file join $tests::root build tests drive_moved] \
        [file join $tests::root benches include drive4.inc] $cosim $edges 4 0 {40} 700
} -returnCodes error -match glob -result {*differs by 20.0 ps*}

test check_unmoved {the same recording unmoved passes, with every edge compared} -body {
    set vvp [file join $tests::root build record_channel.vvp]
    set cosim [file join $tests::root build sequencer.vvp]
    set edges [::drive::record $vvp 4 0 {40} 700]
    lassign [::drive::check [file join $tests::root build tests drive_unmoved] \
        [file join $tests::root benches include drive4.inc] $cosim $edges 4 0 {40} 700] count worst
    list $count [expr {$worst <= 10.0}]
} -result {6 1}

cleanupTests
