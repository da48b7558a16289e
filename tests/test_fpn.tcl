# FPN post-script on hand-made column reads

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

proc run_fpn {case} {
    tests::run_script benches/post/fpn.tcl [list SIGNOFF_DIR [tests::case_path $case]]
}

# Read 2 carries a column offset of +-2 mV, alternating by column, and read 1 adds
# a residue of +-0.1 mV, alternating by pairs. The differences are eight of each sign
# about zero, so sigma = 0.1 mV * sqrt(16/15) = 0.103280 mV. Read 1 alone takes
# 2.1, -1.9, 1.9, -2.1 mV in turn, mean zero, so sigma = sqrt(16 * 4.01 / 15) mV
# = 2.068171 mV, and the reduction is 20 log10(2.068171 / 0.103280) = 26.0314 dB.
test fpn-good {known column reads} -body {
    lassign [run_fpn fpn_good] code output
    list $code [lsort [dict keys [tests::figures $output]]] \
        {*}[tests::pick $output {dds_sigma_mv read1_sigma_mv reduction_db}]
} -match near -result {0 {dds_sigma_mv read1_sigma_mv reduction_db}
    {~ 0.103280 1e-4} {~ 2.068171 1e-4} {~ 26.0314 1e-4}}

test fpn-short {15 columns must fail} -body {
    lassign [run_fpn fpn_short] code output
    expr {$code != 0}
} -result 1

test fpn-garbled {a garbled read must fail} -body {
    lassign [run_fpn fpn_garbled] code output
    expr {$code != 0}
} -result 1

test fpn-missing {a missing file must fail} -body {
    lassign [run_fpn empty_run] code output
    expr {$code != 0}
} -result 1

cleanupTests
