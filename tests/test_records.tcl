# Figures of the model records, scripts/records.tcl

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]
source [file join $::tests::root scripts records.tcl]

proc transfer_case {name} {
    lassign [measure::read_table [tests::case_path records $name] 2] exposures outputs
    set figures [records::transfer $exposures $outputs 0.9]
    lmap key {points dark_mv slope_mv_per_qsat deviation_pct full_swing_mv swing_mv} {
        dict get $figures $key
    }
}

proc fpn_case {name count} {
    lassign [measure::read_table [tests::case_path records $name] 3] columns read1 dds
    set figures [records::fpn $columns $read1 $dds $count]
    lmap key {columns read1_sigma_mv dds_sigma_mv reduction_db} {dict get $figures $key}
}

# transfer
# Over 0, 0.45 and 0.9 saturation charges the outputs 0, 460 and 900 mV fit
# 3.333 + 1000 x mV, and the middle point lies 6.667 mV above it. The sweep spans
# 950 mV, so the deviation is 0.7018% of it, and the 1% swing ends at 900 mV.
test transfer-good {known line, deviation and swing} -body {
    transfer_case transfer_good.dat
} -match near -result {5 {~ 0 0 1e-9} {~ 1000 1e-9} {~ 0.701754 1e-5} {~ 950 1e-9} {~ 900 1e-9}}

test transfer-reversed {row order does not matter} -body {
    transfer_case transfer_reversed.dat
} -match near -result {5 {~ 0 0 1e-9} {~ 1000 1e-9} {~ 0.701754 1e-5} {~ 950 1e-9} {~ 900 1e-9}}

# The middle point 6.667 mV below the line counts as much as one above it.
test transfer-dip {a point below the line} -body {
    transfer_case transfer_dip.dat
} -match near -result {5 {~ 0 0 1e-9} {~ 1000 1e-9} {~ 0.701754 1e-5} {~ 950 1e-9} {~ 900 1e-9}}

test transfer-garbled {a garbled output must fail} -body {
    transfer_case transfer_garbled.dat
} -returnCodes error -match glob -result "*transfer_garbled.dat:2:*4.6e2x*"

test transfer-no_dark {a sweep without a dark point must fail} -body {
    transfer_case transfer_no_dark.dat
} -returnCodes error -match glob -result "*no dark point*"

test transfer-short {two points in the fit range must fail} -body {
    transfer_case transfer_short.dat
} -returnCodes error -match glob -result "*2 points up to 0.9*"

test transfer-missing {a missing table must fail} -body {
    transfer_case absent.dat
} -returnCodes error -match glob -result "*absent.dat*"

# fpn
# Read 1 of 1, 2, 3 and 4 mV has sigma sqrt(5/3) = 1.290994 mV, and the outputs of
# +-0.1 mV have sigma sqrt(0.04/3) = 0.115470 mV, so the reduction is
# 20 log10(11.18034) = 20.9691 dB.
test fpn-row {known sigmas, columns out of order} -body {
    fpn_case fpn_row.dat 4
} -match near -result {4 {~ 1.290994 1e-6} {~ 0.115470 1e-5} {~ 20.9691 1e-5}}

test fpn-count {a row with fewer columns than expected must fail} -body {
    fpn_case fpn_row.dat 5
} -returnCodes error -match glob -result "*4 columns, expected 5*"

test fpn-duplicate {a column read twice must fail} -body {
    fpn_case fpn_duplicate.dat 4
} -returnCodes error -match glob -result "*once each*"

test fpn-fractional {a column that is not a whole number must fail} -body {
    fpn_case fpn_fractional.dat 4
} -returnCodes error -match glob -result "*2.5 is not a whole number*"

# calibration gains
# Each slice reads its own level without a step. A unit pedestal moves the
# output by -0.75 and read 1 by -0.8, the s offset moves read 1 by -1.0 and the
# output by 0.01, and the r offset read 1 by 0.9 and the output by -0.02.
proc gain_case {name} {
    lassign [measure::read_table [tests::case_path records $name] 6] columns read1 dds s r p
    concat [records::gains $columns $dds [list $p $s $r]] [records::gains $columns $read1 [list $s $r $p]]
}

test gains-known {output and read-1 gains with a level for each slice} -body {
    gain_case fpn_gain.dat
} -match near -result {{~ -0.75 1e-9} {~ 0.01 1e-7} {~ -0.02 1e-7} {~ -1.0 1e-9} {~ 0.9 1e-9} {~ -0.8 1e-9}}

test gains-reversed {row order does not matter} -body {
    gain_case fpn_gain_reversed.dat
} -match near -result {{~ -0.75 1e-9} {~ 0.01 1e-7} {~ -0.02 1e-7} {~ -1.0 1e-9} {~ 0.9 1e-9} {~ -0.8 1e-9}}

test gains-none {a row without steps must fail} -body {
    gain_case fpn_gain_none.dat
} -returnCodes error -match glob -result "*slice 0 is never read with step 1 alone*"

test gains-no_plain {a slice never read without a step must fail} -body {
    records::gains {0 1 2 3 4 5 6 7} {6 6 6 6 5 5 5 5} {{0 0 0 1 1 1 1 1}}
} -returnCodes error -match glob -result "*slice 3 is never read without a step*"

test gains-garbled {a garbled output must fail} -body {
    gain_case fpn_gain_garbled.dat
} -returnCodes error -match glob -result "*fpn_gain_garbled.dat:7:*5.3x50000*"

test gains-missing {a missing calibration table must fail} -body {
    gain_case absent.dat
} -returnCodes error -match glob -result "*absent.dat*"

test gains-lengths {} -body {
    records::gains {0 1 2} {6 6} {{0 0 1}}
} -returnCodes error -match glob -result "*3 columns but 2 values*"

# The s offsets {1 2 3 4} mV through -1.0 and the r offsets {0 0 0 0} give
# read-1 offsets of sigma 1.290994 mV; the r offsets {4 3 2 1} through 0.5 then
# add 0.5 (4 - k) - k, sigma 1.5 x 1.290994 = 1.936492 mV. Pedestals of
# +-0.1 mV have 0.115470 mV, which -0.75 brings to 0.086603 mV.
test drawn-known {sample sigmas of the draws at the output} -body {
    set first [records::drawn {1 2 3 4} {0 0 0 0} {0.1 -0.1 0.1 -0.1} -1.0 0.5 -0.75]
    set second [records::drawn {1 2 3 4} {4 3 2 1} {0.1 -0.1 0.1 -0.1} -1.0 0.5 -0.75]
    list [dict get $first read1_drawn_sigma_mv] [dict get $first dds_drawn_sigma_mv] \
        [dict get $second read1_drawn_sigma_mv]
} -match near -result {{~ 1.290994 1e-6} {~ 0.0866025 1e-5} {~ 1.936492 1e-6}}

test drawn-garbled {} -body {
    records::drawn {3 1 4 2} {0 0 0 0} {0.1 -0.1 0.1x -0.1} -1.0 0.9 -0.75
} -returnCodes error -match glob -result "*0.1x*"

# the FPN runner's own checks
proc fpn_runner {args} {
    set vvp [file join $::tests::root build model_fpn.vvp]
    if {![file exists $vvp]} {
        error "$vvp is missing; run make all"
    }
    set table [file join $::tests::root build tests fpn_runner.dat]
    file mkdir [file dirname $table]
    set code [catch {exec vvp -n $vvp +params=[tests::case_path model_tt.params] \
                         +spreads=[tests::case_path model_fpn.params] +table=$table {*}$args 2>@1} output]
    list $code $output
}

test fpn_runner-no_mode {neither a unit pedestal nor a gain must fail} -body {
    fpn_runner
} -match glob -result {1 *either +unit=V or +dds_gain=G*}

test fpn_runner-both {} -body {
    fpn_runner +unit=1e-3 +dds_gain=0.77 +offset_s_gain=-1 +offset_r_gain=0.9
} -match glob -result {1 *either +unit=V or +dds_gain=G*}

test fpn_runner-one_gain_short {a record run without the r offset's gain must fail} -body {
    fpn_runner +dds_gain=0.77 +offset_s_gain=-1
} -match glob -result {1 *either +unit=V or +dds_gain=G*}

test fpn_runner-zero_gain {} -body {
    fpn_runner +dds_gain=0 +offset_s_gain=-1 +offset_r_gain=0.9
} -match glob -result {1 *gains of 0, -1 and 0.9 cannot scale the draws*}

# record of a failed run
test records-failed_run {a missing runner is recorded as a failure} -body {
    set records [file join $::tests::root build tests records_failed]
    file delete -force $records
    set code [catch {
        exec [info nameofexecutable] [file join $::tests::root scripts records.tcl] transfer \
            [file join $records absent.vvp] [tests::case_path seq_bench_linear.params] $records 2>@1
    } output]
    set channel [open [file join $records model_transfer.txt] r]
    set text [read $channel]
    close $channel
    list $code [string match "*failed: *absent.vvp is missing*" $text]
} -result {1 1}

cleanupTests
