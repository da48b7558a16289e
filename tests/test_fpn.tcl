# FPN post-script on hand-made column reads

proc case_path {args} {
    return [file join $::tests::root tests cases {*}$args]
}

# Read 2 carries a column offset of +-2 mV, alternating by column, and read 1 adds
# a residue of +-0.1 mV, alternating by pairs. The differences are eight of each sign
# about zero, so sigma = 0.1 mV * sqrt(16/15) = 0.103280 mV. Read 1 alone takes
# 2.1, -1.9, 1.9, -2.1 mV in turn, mean zero, so sigma = sqrt(16 * 4.01 / 15) mV
# = 2.068171 mV, and the reduction is 20 log10(2.068171 / 0.103280) = 26.0314 dB.
proc test_post_fpn_good {} {
    lassign [tests::run_script benches/post/fpn.tcl [list SIGNOFF_DIR [case_path fpn_good]]] code output
    assert::equal $code 0
    set figures [tests::figures $output]
    assert::equal [lsort [dict keys $figures]] {dds_sigma_mv read1_sigma_mv reduction_db}
    assert::near [dict get $figures dds_sigma_mv] 0.103280 1e-4
    assert::near [dict get $figures read1_sigma_mv] 2.068171 1e-4
    assert::near [dict get $figures reduction_db] 26.0314 1e-4
}

proc test_post_fpn_short {} {
    lassign [tests::run_script benches/post/fpn.tcl [list SIGNOFF_DIR [case_path fpn_short]]] code output
    assert::true {$code != 0} "15 columns must fail"
}

proc test_post_fpn_garbled {} {
    lassign [tests::run_script benches/post/fpn.tcl [list SIGNOFF_DIR [case_path fpn_garbled]]] code output
    assert::true {$code != 0} "a garbled read must fail"
}

proc test_post_fpn_missing {} {
    lassign [tests::run_script benches/post/fpn.tcl [list SIGNOFF_DIR [case_path empty_run]]] code output
    assert::true {$code != 0} "a missing file must fail"
}
