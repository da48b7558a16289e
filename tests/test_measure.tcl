# Tests for scripts/measure.tcl, the post scripts and the bench copies

source [file join $::tests::root scripts measure.tcl]

proc case_path {args} {
    return [file join $::tests::root tests cases {*}$args]
}

# Picks out the rows of a table in the given order
proc reorder {values order} {
    lmap index $order {lindex $values $index}
}

# read_table

proc test_read_table_good {} {
    lassign [measure::read_table [case_path table good.dat] 2] exposures outputs
    assert::equal [llength $exposures] 3
    assert::near [lindex $exposures 1] 0.1 1e-12
    assert::near [lindex $outputs 2] 1.58 1e-12
}

proc test_read_table_missing_file {} {
    assert::fails {measure::read_table [case_path table absent.dat] 2} "*absent.dat*"
}

proc test_read_table_garbled {} {
    assert::fails {measure::read_table [case_path table garbled.dat] 2} "*garbled.dat:3:*1.5x8*"
}

proc test_read_table_wrong_columns {} {
    assert::fails {measure::read_table [case_path table wrong_columns.dat] 2} "*wrong_columns.dat:2:*3*"
    assert::fails {measure::read_table [case_path table good.dat] 3} "*good.dat:3:*"
}

proc test_read_table_nan_and_inf {} {
    assert::fails {measure::read_table [case_path table nan.dat] 2} "*nan.dat:2:*"
    assert::fails {measure::read_table [case_path table inf.dat] 2} "*inf.dat:2:*"
}

proc test_read_table_empty {} {
    assert::fails {measure::read_table [case_path table empty.dat] 2} "*empty.dat*no data*"
    assert::fails {measure::read_table [case_path table comments_only.dat] 2} "*comments_only.dat*no data*"
}

# fit_swing

# Rising transfer, out = 0.4 V per saturation charge up to x = 1.0, then
# 4 mV short of the line at x = 1.1 and clipped at 0.44 V from x = 1.2.
# The first 11 points are exact. In the 12-point prefix only x = 1.1 is off
# the line, and its residual is 4 mV (1 - 1/12 - 0.55^2/1.43) = 2.8 mV,
# within 1% of the 436 mV span. In the 13-point prefix x = 1.2 sits 40 mV
# low, which leaves about 40 mV (1 - 1/13 - 0.6^2/1.82) = 29 mV, so the
# swing is 436 mV.
proc knee_transfer {} {
    set exposures {}
    set outputs {}
    for {set step 0} {$step <= 14} {incr step} {
        set x [expr {$step / 10.0}]
        if {$step <= 10} {
            set y [expr {0.4 * $x}]
        } elseif {$step == 11} {
            set y 0.436
        } else {
            set y 0.44
        }
        lappend exposures $x
        lappend outputs $y
    }
    return [list $exposures $outputs]
}

proc test_fit_swing_rising {} {
    lassign [knee_transfer] exposures outputs
    set order {7 0 12 3 10 14 1 5 11 8 2 13 6 9 4}
    set swing [measure::fit_swing [reorder $exposures $order] [reorder $outputs $order] 0.01]
    assert::near $swing 0.436 1e-9
}

# Same transfer mirrored below a 2.0 V dark level
proc test_fit_swing_falling {} {
    lassign [knee_transfer] exposures outputs
    set outputs [lmap y $outputs {expr {2.0 - $y}}]
    set order {14 13 12 11 10 9 8 7 6 5 4 3 2 1 0}
    set swing [measure::fit_swing [reorder $exposures $order] [reorder $outputs $order] 0.01]
    assert::near $swing 0.436 1e-9
}

# A 6 mV step at x = 0.3 on an ideal 0.4 V/unit line to x = 2.0. The
# 4-point prefix leaves 6 mV (1 - 1/4 - 0.15^2/0.05) = 1.8 mV at x = 0.3
# against 1% of 126 mV, so the swing is the 3-point span of 80 mV, although
# the full 21 points would pass with 5.3 mV against 8 mV.
proc test_fit_swing_stops_at_first_failure {} {
    set exposures {}
    set outputs {}
    for {set step 0} {$step <= 20} {incr step} {
        lappend exposures [expr {$step / 10.0}]
        lappend outputs [expr {0.4 * $step / 10.0 + ($step == 3 ? 0.006 : 0.0)}]
    }
    assert::near [measure::fit_swing $exposures $outputs 0.01] 0.08 1e-9
}

proc test_fit_swing_bad_input {} {
    assert::fails {measure::fit_swing {0 1} {0 1} 0.01} "*3 points*"
    assert::fails {measure::fit_swing {0 1 2} {0 1} 0.01} "*3 exposures*"
    assert::fails {measure::fit_swing {0 1 2} {0 nan 2} 0.01} "*nan*"
}

# weighted_noise

# White S0 to B = 12.5 MHz with T = 100 ns, where sin(2 pi B T) = 1, so the
# answer is sqrt(S0 (2B - 1/(pi T))) = 4.6709 uV for 1 nV/rtHz. The grid
# steps 20 kHz to 5 MHz and 50 kHz above.
proc test_weighted_noise_white {} {
    set freqs {}
    for {set step 0} {$step < 250} {incr step} {
        lappend freqs [expr {$step * 2e4}]
    }
    for {set step 0} {$step <= 150} {incr step} {
        lappend freqs [expr {5e6 + $step * 5e4}]
    }
    set densities [lrepeat [llength $freqs] 1e-9]
    set pi [expr {acos(-1.0)}]
    set expected [expr {sqrt(1e-18 * (2 * 12.5e6 - 1.0 / ($pi * 100e-9)))}]
    assert::near $expected 4.6709e-6 1e-4
    assert::near [measure::weighted_noise $freqs $densities 100e-9] $expected 1e-3
}

# A narrow tone of 1 uV/rtHz over 1 kHz. At f = 1/T the weight vanishes, and
# at f = 1/(2T) it is 4, giving sqrt(4 x 1e-12 x 1e3) = 63.2 uV.
proc test_weighted_noise_tone {} {
    set period 100e-9
    set densities {0 1e-6 0}
    set null [measure::weighted_noise {9.999e6 10e6 10.001e6} $densities $period]
    assert::near $null 0.0 0.0 1e-9
    set peak [measure::weighted_noise {4.999e6 5e6 5.001e6} $densities $period]
    assert::near $peak [expr {sqrt(4e-9)}] 1e-6
}

proc test_weighted_noise_bad_input {} {
    assert::fails {measure::weighted_noise {1 2 2} {1 1 1} 1e-7} "*strictly increasing*"
    assert::fails {measure::weighted_noise {1 3 2} {1 1 1} 1e-7} "*strictly increasing*"
    assert::fails {measure::weighted_noise {1 2 3} {1 1} 1e-7} "*3 frequencies*"
    assert::fails {measure::weighted_noise {1 2 3} {1 1 1} 0} "*period*"
    assert::fails {measure::weighted_noise {1 2 3} {1 -1 1} 1e-7} "*negative*"
}

# integrated_noise

# Flat 10 nV/rtHz from 1 kHz to 10 MHz on a log grid: 1e-8 sqrt(1e7 - 1e3)
proc test_integrated_noise_flat {} {
    set freqs {}
    for {set step 0} {$step <= 40} {incr step} {
        lappend freqs [expr {1e3 * 10 ** ($step / 10.0)}]
    }
    set densities [lrepeat [llength $freqs] 1e-8]
    assert::near [measure::integrated_noise $freqs $densities] [expr {1e-8 * sqrt(1e7 - 1e3)}] 1e-9
}

# S(f) = a f is linear, so the trapezoid is exact: sqrt(a (f2^2 - f1^2) / 2)
proc test_integrated_noise_rising_psd {} {
    set freqs {1e3 1e4 3e4 1e5 1e6}
    set densities [lmap f $freqs {expr {sqrt(1e-20 * $f)}}]
    set expected [expr {sqrt(1e-20 * (1e12 - 1e6) / 2)}]
    assert::near [measure::integrated_noise $freqs $densities] $expected 1e-9
}

proc test_integrated_noise_bad_input {} {
    assert::fails {measure::integrated_noise {1e3 1e3} {1 1}} "*strictly increasing*"
    assert::fails {measure::integrated_noise {1e3} {1}} "*2 frequency*"
}

# sigma, ratio_db, worst

# Mean 5, squares summing to 32: sqrt(32/7), against 2 for the population form
proc test_sigma {} {
    assert::near [measure::sigma {2 4 4 4 5 5 7 9}] [expr {sqrt(32.0 / 7)}] 1e-12
    assert::near [measure::sigma {1e-3 3e-3}] [expr {sqrt(2e-6)}] 1e-12
    assert::fails {measure::sigma {1.0}} "*2 values*"
    assert::fails {measure::sigma {}} "*2 values*"
}

proc test_ratio_db {} {
    assert::near [measure::ratio_db 10 1] 20.0 1e-12
    assert::near [measure::ratio_db 1e-3 1e-2] -20.0 1e-12
    assert::near [measure::ratio_db 2 1] 6.0206 1e-4
    assert::fails {measure::ratio_db 0 1} "*positive*"
    assert::fails {measure::ratio_db 1 -2} "*positive*"
}

proc test_worst {} {
    assert::equal [measure::worst {9 1 5} max] {9 0}
    assert::equal [measure::worst {1 5 9} max] {9 2}
    assert::equal [measure::worst {-3 2 7} min] {-3 0}
    assert::equal [measure::worst {7 2 -3} min] {-3 2}
    assert::equal [measure::worst {0.5 -1.5 0.25} max] {0.5 0}
    assert::fails {measure::worst {} max} "*no values*"
    assert::fails {measure::worst {1 2} largest} "*mode*"
}

# Post scripts

proc test_post_linearity_good {} {
    lassign [tests::run_script benches/post/linearity.tcl [list SIGNOFF_DIR [case_path linearity_good]]] code output
    assert::equal $code 0
    set figures [tests::figures $output]
    assert::equal [lsort [dict keys $figures]] {points swing_mv}

    # knee_transfer on a 1.5 V dark level, written unsorted
    assert::near [dict get $figures swing_mv] 436.0 1e-6
    assert::equal [dict get $figures points] 15
}

proc test_post_linearity_missing {} {
    lassign [tests::run_script benches/post/linearity.tcl [list SIGNOFF_DIR [case_path empty_run]]] code output
    assert::true {$code != 0} "exit code $code"
    assert::true {[string match *linearity.dat* $output]} "message does not name the file"
}

proc test_post_linearity_garbled {} {
    lassign [tests::run_script benches/post/linearity.tcl [list SIGNOFF_DIR [case_path linearity_garbled]]] code output
    assert::true {$code != 0} "exit code $code"
    assert::true {[string match *linearity.dat:10:* $output]} "message does not name the line"
}

proc test_post_linearity_no_folder {} {
    lassign [tests::run_script benches/post/linearity.tcl {SIGNOFF_DIR {}}] code output
    assert::true {$code != 0} "exit code $code"
}

# ktc: 0.85 sqrt(2 k 358.15 K / 1 pF) = 84.529 uV
# sample: 10 nV/rtHz from 0 to 25 MHz with T = 520 ns, where sin(2 pi B T) = 0,
#   so sqrt(1e-16 x 2 x 25 MHz) = 70.711 uV
# read: 10 nV/rtHz from 0 to 50 MHz with T = 110 ns, where sin(2 pi B T) = 0,
#   so sqrt(1e-16 x 2 x 50 MHz) = 100 uV
# crowbar: 5 nV/rtHz from 0 to 16 MHz, unweighted, so sqrt(25e-18 x 16 MHz) = 20 uV
# total: sqrt(84.529^2 + 70.711^2 + 100^2 + 20^2) = 150.151 uV. Taking the
#   crowbar twice gives 154.095 and subtracting it gives 147.463.
proc test_post_noise_good {} {
    lassign [tests::run_script benches/post/noise.tcl [list SIGNOFF_DIR [case_path noise_good]]] code output
    assert::equal $code 0
    set figures [tests::figures $output]
    assert::equal [lsort [dict keys $figures]] {crowbar_uv ktc_uv read_uv sample_uv total_uv}
    assert::near [dict get $figures ktc_uv] 84.5294 1e-5
    assert::near [dict get $figures sample_uv] 70.7107 1e-5
    assert::near [dict get $figures read_uv] 100.0 1e-5
    assert::near [dict get $figures crowbar_uv] 20.0 1e-5
    assert::near [dict get $figures total_uv] 150.151 1e-5
}

# The cold case is the good one at -20 C: ktc = 0.85 sqrt(2 k 253.15 K / 1 pF)
# = 71.066 uV, total sqrt(71.066^2 + 70.711^2 + 100^2 + 20^2) = 143.005 uV.
# Reading -20 as 20 C would give 77.6 uV.
proc test_post_noise_cold {} {
    lassign [tests::run_script benches/post/noise.tcl [list SIGNOFF_DIR [case_path noise_cold]]] code output
    assert::equal $code 0
    set figures [tests::figures $output]
    assert::near [dict get $figures ktc_uv] 71.0664 1e-5
    assert::near [dict get $figures total_uv] 143.005 1e-5
}

proc test_post_noise_below_zero_kelvin {} {
    lassign [tests::run_script benches/post/noise.tcl [list SIGNOFF_DIR [case_path noise_below_zero_kelvin]]] code output
    assert::true {$code != 0} "exit code $code"
    assert::true {[string match *absolute\ zero* $output]} "message does not give the reason"
    assert::true {![string match *total_uv* $output]} "a total was printed"
}

proc test_post_noise_missing {} {
    lassign [tests::run_script benches/post/noise.tcl [list SIGNOFF_DIR [case_path noise_missing]]] code output
    assert::true {$code != 0} "exit code $code"
    assert::true {[string match *noise_read.dat* $output]} "message does not name the file"
}

proc test_post_noise_garbled {} {
    lassign [tests::run_script benches/post/noise.tcl [list SIGNOFF_DIR [case_path noise_garbled]]] code output
    assert::true {$code != 0} "exit code $code"
    assert::true {[string match *noise_params.dat:2:* $output]} "message does not name the line"
}

proc test_post_noise_missing_key {} {
    lassign [tests::run_script benches/post/noise.tcl [list SIGNOFF_DIR [case_path noise_no_key]]] code output
    assert::true {$code != 0} "exit code $code"
    assert::true {[string match *period_s* $output]} "message does not name the key"
}

proc test_post_noise_zero_gain {} {
    lassign [tests::run_script benches/post/noise.tcl [list SIGNOFF_DIR [case_path noise_zero_gain]]] code output
    assert::true {$code != 0} "exit code $code"
    assert::true {[string match *gain*positive* $output]} "message does not name the key"
}

proc test_post_noise_crowbar_missing {} {
    lassign [tests::run_script benches/post/noise.tcl [list SIGNOFF_DIR [case_path noise_crowbar_missing]]] code output
    assert::true {$code != 0} "exit code $code"
    assert::true {[string match *noise_crowbar.dat* $output]} "message does not name the file"
    assert::true {![string match *total_uv* $output]} "a total was printed"
}

proc test_post_noise_crowbar_garbled {} {
    lassign [tests::run_script benches/post/noise.tcl [list SIGNOFF_DIR [case_path noise_crowbar_garbled]]] code output
    assert::true {$code != 0} "exit code $code"
    assert::true {[string match *noise_crowbar.dat:2:*5,0e-9* $output]} "message does not name the line"
    assert::true {![string match *total_uv* $output]} "a total was printed"
}

proc test_post_noise_crowbar_short {} {
    lassign [tests::run_script benches/post/noise.tcl [list SIGNOFF_DIR [case_path noise_crowbar_short]]] code output
    assert::true {$code != 0} "exit code $code"
    assert::true {[string match *2\ frequency* $output]} "message does not give the reason"
}

proc test_post_noise_crowbar_zero {} {
    lassign [tests::run_script benches/post/noise.tcl [list SIGNOFF_DIR [case_path noise_crowbar_zero]]] code output
    assert::true {$code != 0} "exit code $code"
    assert::true {[string match *noise_crowbar.dat*zero* $output]} "message does not give the reason"
    assert::true {![string match *total_uv* $output]} "a total was printed"
}

# Bench copies

# ota_ac builds the subtractor's loop itself around its probe, so its four
# resistors must stay those of the cell.
proc resistor_lines {path} {
    set channel [open [file join $::tests::root $path] r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {[regexp {^XR[1-4]\s} $line]} {
            lappend result [regexp -all -inline {\S+} $line]
        }
    }
    return $result
}

proc test_ota_ac_resistors_match_subtractor {} {
    set cell [resistor_lines cells/subtractor.spice]
    assert::equal [llength $cell] 4
    assert::equal [resistor_lines benches/ota_ac.sp] $cell
}
