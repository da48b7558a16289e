# The settle deck's measurements on made-up waveforms with known answers

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

# A level held around each strobe: {time value time value ...} into a PWL with 1 ns steps
proc held_levels {pairs} {
    set points [list 0 [lindex $pairs 1]]
    foreach {time value} $pairs {
        lappend points [format %.12g [expr {$time - 40e-9}]] $value
        lappend points [format %.12g [expr {$time + 40e-9}]] $value
    }
    return "PWL([join $points { }])"
}

proc strobes {times} {
    set points {0 0}
    foreach time $times {
        lappend points [format %.12g [expr {$time - 1e-9}]] 0 $time 1.2 \
            [format %.12g [expr {$time + 10e-9}]] 1.2 [format %.12g [expr {$time + 11e-9}]] 0
    }
    return "PWL([join $points { }])"
}

# Reads run at 2.00, 2.10 ... 2.70 us in the copy under test and 4.0, 4.2 ... 5.4 us in the
# reference; hold and out give each read's levels as {c0r1 c0r2 c1r1 ...}.
proc settle_deck {name hold_dut hold_ref out_dut out_ref {ref_strobes 8} {cm_levels {0.5426 1.3748 0.5426 1.3748}}} {
    set dut_times {}
    set ref_times {}
    for {set k 0} {$k < 8} {incr k} {
        lappend dut_times [expr {2.0e-6 + $k * 0.1e-6}]
        if {$k < $ref_strobes} {
            lappend ref_times [expr {4.0e-6 + $k * 0.2e-6}]
        }
    }
    set lines [list "settle measurement test $name" "VDDL vddl 0 1.2"]
    lappend lines "VSTROBE d_strobe 0 [strobes $dut_times]"
    lappend lines "VREFSTROBE d_ref_strobe 0 [strobes $ref_times]"
    lappend lines "VSEL d_sel0 0 PWL(0 0 1.9u 0 1.901u 1.2)"
    lappend lines "VREFSEL d_ref_sel0 0 PWL(0 0 3.9u 0 3.901u 1.2)"
    foreach {node copy values times} [list out dut $out_dut $dut_times rout ref $out_ref $ref_times] {
        set pairs {}
        foreach time $times value $values {
            if {$time ne {}} {
                lappend pairs $time $value
            }
        }
        lappend lines "V$node $node 0 [held_levels $pairs]"
    }
    foreach {prefix copy levels times} [list xch dut $hold_dut $dut_times xref ref $hold_ref $ref_times] {
        for {set column 0} {$column < 4} {incr column} {
            foreach node {hs hr} index {0 1} {
                set pairs {}
                foreach read {0 1} {
                    set time [lindex $times [expr {2 * $column + $read}]]
                    set value [lindex $levels [expr {2 * $column + $read}] $index]
                    if {$time ne {}} {
                        lappend pairs $time $value
                    }
                }
                if {[llength $pairs] == 2} {
                    lappend pairs [expr {[lindex $pairs 0] + 0.5e-6}] [lindex $pairs 1]
                }
                set net $prefix.xstrip0.xc${column}_$node
                lappend lines "V${copy}c${column}$node $net 0 [held_levels $pairs]"
            }
        }
    }
    # static path: its output 0.060060 mV lower after the 10 mV step at 6 us
    lassign $cm_levels cm_hs cm_hr cm_floor cm_dark
    lappend lines "VCMOUT cm_out 0 PWL(0 2.1675 6u 2.1675 6.01u 2.16743994)"
    lappend lines "VCMHS xcm.xstrip.xc0_hs 0 $cm_hs" "VCMHR xcm.xstrip.xc0_hr 0 $cm_hr"
    lappend lines "VCMFLOOR xcm.floor 0 $cm_floor" "VCMDARK xcm.vpark 0 $cm_dark"
    set control [string map {{tran 0.2n 13.4u 0 1n uic} {tran 1n 7u}} [tests::deck_control settle.sp]]
    lappend lines $control .end
    return [tests::run_deck [file join settle $name] $lines]
}

# saturated columns 0 and 2, dark columns 1 and 3; read 2 with the crowbar closed
set hold_dut {
    {0.5806 1.4464} {1.0094 1.0094} {1.4404 1.4473} {1.4423 1.4423}
    {0.5806 1.4464} {1.0094 1.0094} {1.4404 1.4473} {1.4423 1.4423}
}
set out_dut {2.1254 1.5109 1.5194 1.5135 2.1254 1.5110 1.5195 1.5136}

# The static path's output falls 0.060060 mV for its 10 mV step, a common-mode gain of 0.0060060.
set figures {error_mv raw_error_mv hold_bound_mv hold_difference_mv common_mode_gain}

test settle-differential_worst {a differential hold difference adds in full, a common one through the gain} -body {
    # column 0 read 1: raw 0.38 mV, both reference holds 0.6 mV low (common mode)
    # column 2 read 1: raw 0.20 mV, the reference's hs 0.3 mV high, which is 0.3 mV differential
    # and 0.15 mV common (0.000901 mV at the output)
    set hold_ref [lreplace $hold_dut 0 0 {0.5800 1.4458}]
    set hold_ref [lreplace $hold_ref 4 4 {0.5809 1.4464}]
    set out_ref [lreplace $out_dut 0 0 2.12578]
    set out_ref [lreplace $out_ref 4 4 2.12560]
    lassign [settle_deck differential $hold_dut $hold_ref $out_dut $out_ref] code output
    list $code {*}[tests::pick $output $figures]
} -match near -result {0 {~ 0.500901 1e-5} {~ 0.38 1e-5} {~ 0.300901 1e-5} {~ 0.6 1e-5} {~ 0.0060060 1e-4}}

test settle-common_worst {the same cases with the larger error in column 0} -body {
    # column 0 read 1: raw 0.38 mV and 1 mV of common-mode difference (0.0060 mV at the output)
    # column 2 read 1: raw 0.05 mV and 0.3 mV differential
    set hold_ref [lreplace $hold_dut 0 0 {0.5796 1.4454}]
    set hold_ref [lreplace $hold_ref 4 4 {0.5809 1.4464}]
    set out_ref [lreplace $out_dut 0 0 2.12578]
    set out_ref [lreplace $out_ref 4 4 2.12545]
    lassign [settle_deck common $hold_dut $hold_ref $out_dut $out_ref] code output
    list $code {*}[tests::pick $output $figures]
} -match near -result {0 {~ 0.386006 1e-5} {~ 0.38 1e-5} {~ 0.300901 1e-5} {~ 1.0 1e-5} {~ 0.0060060 1e-4}}

test settle-sign {an output below its reference counts as much as one above} -body {
    set out_ref [lreplace $out_dut 6 6 1.51990]
    lassign [settle_deck sign $hold_dut $hold_dut $out_dut $out_ref] code output
    list $code {*}[tests::pick $output {error_mv error_c3_r1_mv}]
} -match near -result {0 {~ 0.4 1e-5} {~ 0.4 1e-5}}

test settle-missing_strobe {a reference with a read missing must fail} -body {
    lassign [settle_deck missing $hold_dut $hold_dut $out_dut $out_dut 7] code output
    list [expr {$code != 0}] [tests::pick $output error_mv]
} -result {1 missing}

test settle-common_off_level {a static path whose hold nodes miss their levels must fail} -body {
    lassign [settle_deck off_level $hold_dut $hold_dut $out_dut $out_dut 8 {0.5446 1.3748 0.5426 1.3748}] code output
    list [expr {$code != 0}] [tests::pick $output error_mv]
} -result {1 missing}

test settle-common_no_signal {a static path without a saturated signal must fail} -body {
    lassign [settle_deck no_signal $hold_dut $hold_dut $out_dut $out_dut 8 {1.3748 1.3748 1.3748 1.3748}] code output
    list [expr {$code != 0}] [tests::pick $output error_mv]
} -result {1 missing}

cleanupTests
