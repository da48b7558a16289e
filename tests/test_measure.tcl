# scripts/measure.tcl, the post scripts and the bench copies

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]
source [file join $::tests::root scripts measure.tcl]

# Picks out the rows of a table in the given order
proc reorder {values order} {
    lmap index $order {lindex $values $index}
}

# read_table

test read_table-good {three rows of two columns} -body {
    lassign [measure::read_table [tests::case_path table good.dat] 2] exposures outputs
    list [llength $exposures] [lindex $exposures 1] [lindex $outputs 2]
} -match near -result {3 {~ 0.1 1e-12} {~ 1.58 1e-12}}

test read_table-missing_file {} -body {
    measure::read_table [tests::case_path table absent.dat] 2
} -returnCodes error -match glob -result "*absent.dat*"

test read_table-garbled {} -body {
    measure::read_table [tests::case_path table garbled.dat] 2
} -returnCodes error -match glob -result "*garbled.dat:3:*1.5x8*"

test read_table-wrong_columns {} -body {
    measure::read_table [tests::case_path table wrong_columns.dat] 2
} -returnCodes error -match glob -result "*wrong_columns.dat:2:*3*"

test read_table-too_few_columns {} -body {
    measure::read_table [tests::case_path table good.dat] 3
} -returnCodes error -match glob -result "*good.dat:3:*"

test read_table-nan {} -body {
    measure::read_table [tests::case_path table nan.dat] 2
} -returnCodes error -match glob -result "*nan.dat:2:*"

test read_table-inf {} -body {
    measure::read_table [tests::case_path table inf.dat] 2
} -returnCodes error -match glob -result "*inf.dat:2:*"

test read_table-empty {} -body {
    measure::read_table [tests::case_path table empty.dat] 2
} -returnCodes error -match glob -result "*empty.dat*no data*"

test read_table-comments_only {} -body {
    measure::read_table [tests::case_path table comments_only.dat] 2
} -returnCodes error -match glob -result "*comments_only.dat*no data*"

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

test fit_swing-rising {shuffled rising transfer} -body {
    lassign [knee_transfer] exposures outputs
    set order {7 0 12 3 10 14 1 5 11 8 2 13 6 9 4}
    measure::fit_swing [reorder $exposures $order] [reorder $outputs $order] 0.01
} -match near -result {{~ 0.436 1e-9}}

# Same transfer mirrored below a 2.0 V dark level
test fit_swing-falling {mirrored transfer} -body {
    lassign [knee_transfer] exposures outputs
    set outputs [lmap y $outputs {expr {2.0 - $y}}]
    set order {14 13 12 11 10 9 8 7 6 5 4 3 2 1 0}
    measure::fit_swing [reorder $exposures $order] [reorder $outputs $order] 0.01
} -match near -result {{~ 0.436 1e-9}}

# A 6 mV step at x = 0.3 on an ideal 0.4 V/unit line to x = 2.0. The
# 4-point prefix leaves 6 mV (1 - 1/4 - 0.15^2/0.05) = 1.8 mV at x = 0.3
# against 1% of 126 mV, so the swing is the 3-point span of 80 mV, although
# the full 21 points would pass with 5.3 mV against 8 mV.
test fit_swing-stops_at_first_failure {} -body {
    set exposures {}
    set outputs {}
    for {set step 0} {$step <= 20} {incr step} {
        lappend exposures [expr {$step / 10.0}]
        lappend outputs [expr {0.4 * $step / 10.0 + ($step == 3 ? 0.006 : 0.0)}]
    }
    measure::fit_swing $exposures $outputs 0.01
} -match near -result {{~ 0.08 1e-9}}

# swing_line gives the line of the prefix that sets the swing: the same
# step on a line from 1.5 V rising, then falling, at 0.4 V/unit.
proc stepped_line {dark slope} {
    set exposures {}
    set outputs {}
    for {set step 0} {$step <= 20} {incr step} {
        set x [expr {$step / 10.0}]
        lappend exposures $x
        lappend outputs [expr {$dark + $slope * $x + ($step == 3 ? 0.006 : 0.0)}]
    }
    return [list $exposures $outputs]
}

test swing_line-rising {} -body {
    lassign [stepped_line 1.5 0.4] exposures outputs
    set line [measure::swing_line $exposures $outputs 0.01]
    list [dict get $line slope] [dict get $line intercept] [dict get $line points]
} -match near -result {{~ 0.4 1e-9} {~ 1.5 1e-9} 3}

test swing_line-falling {} -body {
    lassign [stepped_line 1.5 -0.4] exposures outputs
    set line [measure::swing_line [lreverse $exposures] [lreverse $outputs] 0.01]
    list [dict get $line slope] [dict get $line intercept] [dict get $line swing]
} -match near -result {{~ -0.4 1e-9} {~ 1.5 1e-9} {~ 0.08 1e-9}}

test fit_swing-two_points {} -body {
    measure::fit_swing {0 1} {0 1} 0.01
} -returnCodes error -match glob -result "*3 points*"

test fit_swing-unequal_lengths {} -body {
    measure::fit_swing {0 1 2} {0 1} 0.01
} -returnCodes error -match glob -result "*3 exposures*"

test fit_swing-nan {} -body {
    measure::fit_swing {0 1 2} {0 nan 2} 0.01
} -returnCodes error -match glob -result "*nan*"

# weighted_noise

# White S0 to B = 12.5 MHz with T = 100 ns, where sin(2 pi B T) = 1, so the
# answer is sqrt(S0 (2B - 1/(pi T))) = 4.6709 uV for 1 nV/rtHz. The grid
# steps 20 kHz to 5 MHz and 50 kHz above.
test weighted_noise-white {} -body {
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
    list $expected [expr {[measure::weighted_noise $freqs $densities 100e-9] / $expected}]
} -match near -result {{~ 4.6709e-6 1e-4} {~ 1.0 1e-3}}

# A narrow tone of 1 uV/rtHz over 1 kHz. At f = 1/T the weight vanishes, and
# at f = 1/(2T) it is 4, giving sqrt(4 x 1e-12 x 1e3) = 63.2 uV.
test weighted_noise-tone {} -body {
    set densities {0 1e-6 0}
    list [measure::weighted_noise {9.999e6 10e6 10.001e6} $densities 100e-9] \
        [measure::weighted_noise {4.999e6 5e6 5.001e6} $densities 100e-9]
} -match near -result [list {~ 0.0 0.0 1e-9} [list ~ [expr {sqrt(4e-9)}] 1e-6]]

test weighted_noise-repeated_frequency {} -body {
    measure::weighted_noise {1 2 2} {1 1 1} 1e-7
} -returnCodes error -match glob -result "*strictly increasing*"

test weighted_noise-falling_frequency {} -body {
    measure::weighted_noise {1 3 2} {1 1 1} 1e-7
} -returnCodes error -match glob -result "*strictly increasing*"

test weighted_noise-short_densities {} -body {
    measure::weighted_noise {1 2 3} {1 1} 1e-7
} -returnCodes error -match glob -result "*3 frequencies*"

test weighted_noise-zero_period {} -body {
    measure::weighted_noise {1 2 3} {1 1 1} 0
} -returnCodes error -match glob -result "*period*"

test weighted_noise-negative_density {} -body {
    measure::weighted_noise {1 2 3} {1 -1 1} 1e-7
} -returnCodes error -match glob -result "*negative*"

# integrated_noise

# Flat 10 nV/rtHz from 1 kHz to 10 MHz on a log grid: 1e-8 sqrt(1e7 - 1e3)
test integrated_noise-flat {} -body {
    set freqs {}
    for {set step 0} {$step <= 40} {incr step} {
        lappend freqs [expr {1e3 * 10 ** ($step / 10.0)}]
    }
    measure::integrated_noise $freqs [lrepeat [llength $freqs] 1e-8]
} -match near -result [list [list ~ [expr {1e-8 * sqrt(1e7 - 1e3)}] 1e-9]]

# S(f) = a f is linear, so the trapezoid is exact: sqrt(a (f2^2 - f1^2) / 2)
test integrated_noise-rising_psd {} -body {
    set freqs {1e3 1e4 3e4 1e5 1e6}
    measure::integrated_noise $freqs [lmap f $freqs {expr {sqrt(1e-20 * $f)}}]
} -match near -result [list [list ~ [expr {sqrt(1e-20 * (1e12 - 1e6) / 2)}] 1e-9]]

test integrated_noise-repeated_frequency {} -body {
    measure::integrated_noise {1e3 1e3} {1 1}
} -returnCodes error -match glob -result "*strictly increasing*"

test integrated_noise-one_point {} -body {
    measure::integrated_noise {1e3} {1}
} -returnCodes error -match glob -result "*2 frequency*"

# sigma, ratio_db, worst

# Mean 5, squares summing to 32: sqrt(32/7), against 2 for the population form
test sigma-known {} -body {
    list [measure::sigma {2 4 4 4 5 5 7 9}] [measure::sigma {1e-3 3e-3}]
} -match near -result [list [list ~ [expr {sqrt(32.0 / 7)}] 1e-12] [list ~ [expr {sqrt(2e-6)}] 1e-12]]

test sigma-one_value {} -body {
    measure::sigma {1.0}
} -returnCodes error -match glob -result "*2 values*"

test sigma-no_value {} -body {
    measure::sigma {}
} -returnCodes error -match glob -result "*2 values*"

test ratio_db-known {} -body {
    list [measure::ratio_db 10 1] [measure::ratio_db 1e-3 1e-2] [measure::ratio_db 2 1]
} -match near -result {{~ 20.0 1e-12} {~ -20.0 1e-12} {~ 6.0206 1e-4}}

test ratio_db-zero {} -body {
    measure::ratio_db 0 1
} -returnCodes error -match glob -result "*positive*"

test ratio_db-negative {} -body {
    measure::ratio_db 1 -2
} -returnCodes error -match glob -result "*positive*"

test worst-either_order {} -body {
    list [measure::worst {9 1 5} max] [measure::worst {1 5 9} max] \
        [measure::worst {-3 2 7} min] [measure::worst {7 2 -3} min] \
        [measure::worst {0.5 -1.5 0.25} max]
} -result {{9 0} {9 2} {-3 0} {-3 2} {0.5 0}}

test worst-no_values {} -body {
    measure::worst {} max
} -returnCodes error -match glob -result "*no values*"

test worst-unknown_mode {} -body {
    measure::worst {1 2} largest
} -returnCodes error -match glob -result "*mode*"

# Post scripts

proc run_post {bench case} {
    set folder [expr {$case eq {} ? {} : [tests::case_path $case]}]
    tests::run_script benches/post/$bench.tcl [list SIGNOFF_DIR $folder]
}

# Exit status, then whether each pattern is found in the output
proc failure {result patterns} {
    lassign $result code output
    list [expr {$code != 0}] {*}[lmap pattern $patterns {string match $pattern $output}]
}

# knee_transfer on a 1.5 V dark level, written unsorted
test post_linearity-good {} -body {
    lassign [run_post linearity linearity_good] code output
    list $code [lsort [dict keys [tests::figures $output]]] {*}[tests::pick $output {swing_mv points}]
} -match near -result {0 {points swing_mv} {~ 436.0 1e-6} 15}

test post_linearity-missing {the message names the file} -body {
    failure [run_post linearity empty_run] {*linearity.dat*}
} -result {1 1}

test post_linearity-garbled {the message names the line} -body {
    failure [run_post linearity linearity_garbled] {*linearity.dat:10:*}
} -result {1 1}

test post_linearity-no_folder {} -body {
    failure [run_post linearity {}] {}
} -result 1

# ktc: 0.85 sqrt(2 k 358.15 K / 1 pF) = 84.529 uV
# sample: 10 nV/rtHz from 0 to 25 MHz with T = 520 ns, where sin(2 pi B T) = 0,
#   so sqrt(1e-16 x 2 x 25 MHz) = 70.711 uV
# read: 10 nV/rtHz from 0 to 50 MHz with T = 110 ns, where sin(2 pi B T) = 0,
#   so sqrt(1e-16 x 2 x 50 MHz) = 100 uV
# crowbar: 5 nV/rtHz from 0 to 16 MHz, unweighted, so sqrt(25e-18 x 16 MHz) = 20 uV
# total: sqrt(84.529^2 + 70.711^2 + 100^2 + 20^2) = 150.151 uV. Taking the
#   crowbar twice gives 154.095 and subtracting it gives 147.463.
# hold_total: 150.151 / 0.85 = 176.648 uV at the hold capacitors (127.6 if multiplied).
test post_noise-good {} -body {
    lassign [run_post noise noise_good] code output
    list $code [lsort [dict keys [tests::figures $output]]] \
        {*}[tests::pick $output {ktc_uv sample_uv read_uv crowbar_uv total_uv hold_total_uv}]
} -match near -result {0 {crowbar_uv hold_total_uv ktc_uv read_uv sample_uv total_uv}
    {~ 84.5294 1e-5} {~ 70.7107 1e-5} {~ 100.0 1e-5} {~ 20.0 1e-5} {~ 150.151 1e-5} {~ 176.648 1e-5}}

# The cold case is the good one at -20 C: ktc = 0.85 sqrt(2 k 253.15 K / 1 pF)
# = 71.066 uV, total sqrt(71.066^2 + 70.711^2 + 100^2 + 20^2) = 143.005 uV.
# Reading -20 as 20 C would give 77.6 uV.
test post_noise-cold {} -body {
    lassign [run_post noise noise_cold] code output
    list $code {*}[tests::pick $output {ktc_uv total_uv}]
} -match near -result {0 {~ 71.0664 1e-5} {~ 143.005 1e-5}}

test post_noise-below_zero_kelvin {the reason is given and no total printed} -body {
    failure [run_post noise noise_below_zero_kelvin] {*absolute\ zero* *total_uv*}
} -result {1 1 0}

test post_noise-missing {the message names the file} -body {
    failure [run_post noise noise_missing] {*noise_read.dat*}
} -result {1 1}

test post_noise-garbled {the message names the line} -body {
    failure [run_post noise noise_garbled] {*noise_params.dat:2:*}
} -result {1 1}

test post_noise-missing_key {the message names the key} -body {
    failure [run_post noise noise_no_key] {*period_s*}
} -result {1 1}

test post_noise-zero_gain {the message names the key} -body {
    failure [run_post noise noise_zero_gain] {*gain*positive*}
} -result {1 1}

test post_noise-crowbar_missing {the file is named and no total printed} -body {
    failure [run_post noise noise_crowbar_missing] {*noise_crowbar.dat* *total_uv*}
} -result {1 1 0}

test post_noise-crowbar_garbled {the line is named and no total printed} -body {
    failure [run_post noise noise_crowbar_garbled] {*noise_crowbar.dat:2:*5,0e-9* *total_uv*}
} -result {1 1 0}

test post_noise-crowbar_short {the reason is given} -body {
    failure [run_post noise noise_crowbar_short] {*2\ frequency*}
} -result {1 1}

test post_noise-crowbar_zero {the reason is given and no total printed} -body {
    failure [run_post noise noise_crowbar_zero] {*noise_crowbar.dat*zero* *total_uv*}
} -result {1 1 0}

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

test ota_ac-resistors_match_subtractor {} -body {
    set cell [resistor_lines cells/subtractor.spice]
    list [llength $cell] [expr {[resistor_lines benches/ota_ac.sp] eq $cell}]
} -result {4 1}

# The loop is judged on the read path, so the buses must come from the strip
# and the bus loads and never from a bench source or resistor.
proc deck_elements {path} {
    set channel [open [file join $::tests::root $path] r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    set element 0
    foreach line $lines {
        if {[string match +* $line]} {
            if {$element} {
                set words [regexp -all -inline {\S+} [string range $line 1 end]]
                lset result end [concat [lindex $result end] $words]
            }
        } elseif {[regexp {^[A-Za-z]} $line]} {
            lappend result [regexp -all -inline {\S+} $line]
            set element 1
        } elseif {[string trim $line] ne "" && ![string match {\**} $line]} {
            set element 0
        }
    }
    return $result
}

test ota_ac-real_read_path {strip, bus loads and bias drive the buses} -body {
    set blocks {}
    set on_bus {}
    foreach element [deck_elements benches/ota_ac.sp] {
        set name [string toupper [lindex $element 0]]
        if {[string index $name 0] eq "X"} {
            lappend blocks [lindex $element end]
        }
        if {[string index $name 0] in {V I R E G B} &&
            ([lindex $element 1] in {in_s in_r} || [lindex $element 2] in {in_s in_r})} {
            lappend on_bus $name
        }
    }
    list [expr {"strip" in $blocks}] [expr {"bus_load" in $blocks}] [expr {"bias" in $blocks}] $on_bus
} -result {1 1 1 {}}

cleanupTests
