# The near_far deck's measurements on made-up reads with known answers

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

# Five columns read from 2.37 us, 200 ns apart, read 2 100 ns after read 1. dds gives each
# column's delta-difference output in mV (far dark, near, far dark, far, far saturated),
# read 2 sits at 1.5 V, and strobes sets how many strobes the drive holds.
proc near_far_deck {name dds {strobes 10}} {
    set strobe_points {0 0}
    set out_points [list 0 1.5]
    for {set k 0} {$k < 5} {incr k} {
        set first [expr {2.37e-6 + $k * 0.2e-6}]
        foreach time [list $first [expr {$first + 0.1e-6}]] read {1 2} {
            if {[llength $strobe_points] / 8 < $strobes} {
                lappend strobe_points [format %.12g [expr {$time - 1e-9}]] 0 [format %.12g $time] 1.2 \
                    [format %.12g [expr {$time + 10e-9}]] 1.2 [format %.12g [expr {$time + 11e-9}]] 0
            }
            set level [expr {$read == 1 ? 1.5 + [lindex $dds $k] / 1000.0 : 1.5}]
            lappend out_points [format %.12g [expr {$time - 40e-9}]] $level \
                [format %.12g [expr {$time + 40e-9}]] $level
        }
    }
    set lines [list "near_far measurement test $name" "VDDL vddl 0 1.2"]
    lappend lines "VSTROBE d_strobe 0 PWL([join $strobe_points { }])"
    lappend lines "VOUT out 0 PWL([join $out_points { }])"
    lappend lines [string map {{tran 0.2n 3.3u 0 1n uic} {tran 1n 3.3u}} [tests::deck_control near_far.sp]] .end
    return [tests::run_deck [file join near_far $name] $lines]
}

set figures {dds_near_mv dds_far_mv span_mv far_minus_near_mv difference_pct}

# span 640 - 2 = 638 mV; the far read 2 mV low is 0.31348% of it
test near_far-far_low {a far column that reads low} -body {
    lassign [near_far_deck far_low {1.5 580 2 578 640}] code output
    list $code {*}[tests::pick $output $figures]
} -match near -result {0 {~ 580 1e-4} {~ 578 1e-4} {~ 638 1e-4} {~ -2 1e-3} {~ 0.31348 1e-3}}

# the same difference with the far column high counts the same
test near_far-far_high {a far column that reads high} -body {
    lassign [near_far_deck far_high {1.5 578 2 580 640}] code output
    list $code {*}[tests::pick $output $figures]
} -match near -result {0 {~ 578 1e-4} {~ 580 1e-4} {~ 638 1e-4} {~ 2 1e-3} {~ 0.31348 1e-3}}

# the span is taken from the second dark read, not the first one
test near_far-span_dark {the span takes the dark column read after the near one} -body {
    lassign [near_far_deck span_dark {40 580 2 578 322}] code output
    list $code {*}[tests::pick $output {span_mv difference_pct}]
} -match near -result {0 {~ 320 1e-4} {~ 0.625 1e-3}}

test near_far-missing_strobe {a drive without the last read must fail} -body {
    lassign [near_far_deck missing {1.5 580 2 578 640} 9] code output
    list [expr {$code != 0}] [tests::pick $output difference_pct]
} -result {1 missing}

test near_far-no_span {reads with no saturated column must fail} -body {
    lassign [near_far_deck no_span {1.5 580 2 578 150}] code output
    list [expr {$code != 0}] [tests::pick $output difference_pct]
} -result {1 missing}

test near_far-dark_near {a near column that reads dark must fail} -body {
    lassign [near_far_deck dark_near {1.5 3 2 578 640}] code output
    list [expr {$code != 0}] [tests::pick $output difference_pct]
} -result {1 missing}

cleanupTests
