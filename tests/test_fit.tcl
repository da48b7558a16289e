# model/fit.tcl and the model runner

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]
source [file join $::tests::root model fit.tcl]

# Lines and polynomials

test line-known {offset 0.25, slope 1.5} -body {
    fit::line {0.1 0.4 0.7 1.3} {0.4 0.85 1.3 2.2}
} -match near -result {{~ 0.25 1e-9 1e-12} {~ 1.5 1e-9}}

# A falling line must come back with its sign.
test line-falling {slope -0.83, as the pixel follower against depth} -body {
    fit::line {0.0 0.2 0.5 0.8} {1.368 1.202 0.953 0.704}
} -match near -result {{~ 1.368 1e-9} {~ -0.83 1e-9}}

test line-one_abscissa {} -body {
    fit::line {0.5 0.5 0.5} {1 2 3}
} -returnCodes error -match glob -result "*singular*"

test line-unequal_lengths {} -body {
    fit::line {0 1 2} {1 2}
} -returnCodes error -match glob -result "*3 abscissae but 2 values*"

test line-garbled {} -body {
    fit::line {0 1 2x} {1 2 3}
} -returnCodes error -match glob -result "*2x*"

test polynomial-quadratic {0.5 + 2 x - 0.75 x^2} -body {
    set xs {-1.0 -0.3 0.2 0.9 1.6 2.5}
    set ys [lmap x $xs {expr {0.5 + 2.0 * $x - 0.75 * $x * $x}}]
    fit::polynomial $xs $ys 2
} -match near -result {{~ 0.5 1e-9} {~ 2.0 1e-9} {~ -0.75 1e-9}}

test polynomial-cubic {the pixel transfer, depth to follower level} -body {
    set xs {0.0 0.1 0.25 0.4 0.6 0.8 0.95}
    set ys [lmap x $xs {expr {1.368 - 0.838 * $x + 0.008 * $x ** 2 - 0.0113 * $x ** 3}}]
    fit::polynomial $xs $ys 3
} -match near -result {{~ 1.368 1e-9} {~ -0.838 1e-8} {~ 0.008 1e-6} {~ -0.0113 1e-6}}

test polynomial-too_few_points {} -body {
    fit::polynomial {0 1} {1 2} 2
} -returnCodes error -match glob -result "*2 points for 3 unknowns*"

# Columns that differ by twenty decades, as depth in volts against
# photocurrent in amperes in the charge law
test least_squares-scaled {charge law with a start delay} -body {
    set rows {}
    set targets {}
    foreach current {0.35e-9 1.4e-9 3.3e-9} {
        foreach depth {0.05 0.2 0.4 0.6} {
            lappend rows [list $depth [expr {$depth ** 2}] $current]
            lappend targets [expr {16e-15 * $depth + 0.9e-15 * $depth ** 2 + $current * 35e-9}]
        }
    }
    fit::least_squares $rows $targets
} -match near -result {{~ 16e-15 1e-9} {~ 0.9e-15 1e-8} {~ 35e-9 1e-8}}

test least_squares-zero_column {} -body {
    fit::least_squares {{1 0} {2 0} {3 0}} {1 2 3}
} -returnCodes error -match glob -result "*zero at every point*"

# Clamp and knee

test clamped_level-above {a follower level far above the floor passes} -body {
    fit::clamped_level 1.2 0.54 0.035 0.3
} -match near -result {{~ 1.2 0 1e-6}}

test clamped_level-below {a follower level far below leaves the floor} -body {
    fit::clamped_level 0.2 0.54 0.035 0.3
} -match near -result {{~ 0.54 0 1e-6}}

test clamped_level-round_trip {the clamp's share lifts the line above the follower level} -body {
    set level [fit::clamped_level 0.6 0.54 0.035 0.3]
    list [expr {$level > 0.6 && $level < 0.65}] [fit::unclamped_level $level 0.54 0.035 0.3]
} -match near -result {1 {~ 0.6 0 1e-9}}

test unclamped_level-at_floor {} -body {
    fit::unclamped_level 0.53 0.54 0.035 0.3
} -returnCodes error -match glob -result "*not above the floor*"

test knee-known {clamp slope 38 mV, overdrive 0.29 V, from other starting values} -body {
    set follow {}
    set measured {}
    for {set step 0} {$step < 40} {incr step} {
        set level [expr {0.35 + 0.01 * $step}]
        lappend follow $level
        lappend measured [fit::clamped_level $level 0.542 0.038 0.29]
    }
    fit::knee $follow $measured 0.542 0.03 0.4
} -match near -result {{~ 0.038 1e-4} {~ 0.29 1e-4}}

test knee-garbled {} -body {
    fit::knee {0.5 0.6 0.7x} {0.55 0.6 0.7} 0.54 0.035 0.3
} -returnCodes error -match glob -result "*0.7x*"

# Search and interpolation

test golden-minimum {} -body {
    fit::golden {apply {{x} {expr {($x - 0.3) ** 2}}}} 0.0 1.0 1e-9
} -match near -result {{~ 0.3 0 1e-6}}

test levenberg-decay {exponential with a 9 ns time constant} -body {
    set times {0 5e-9 10e-9 20e-9 30e-9 45e-9}
    set values [lmap t $times {expr {0.2 * exp(-$t / 9e-9)}}]
    fit::levenberg [list apply {{times values parameters} {
        lassign $parameters amplitude tau
        if {$tau <= 0} { return {} }
        lmap t $times v $values {expr {$amplitude * exp(-$t / $tau) - $v}}
    }} $times $values] {0.1 5e-9}
} -match near -result {{~ 0.2 1e-6} {~ 9e-9 1e-6}}

test value_at-interpolates {} -body {
    fit::value_at {0 1e-9 2e-9} {2.5 2.4 2.0} 1.5e-9
} -match near -result {{~ 2.2 1e-12}}

test value_at-outside {} -body {
    fit::value_at {0 1e-9 2e-9} {2.5 2.4 2.0} 3e-9
} -returnCodes error -match glob -result "*outside*"

test solve-singular {} -body {
    fit::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result "*singular*"

# Worst difference

test worst_difference-middle {} -body {
    fit::worst_difference {5.74 104.24 203.36} {6.10 101.20 204.00}
} -match near -result {{~ 3.04 1e-9} 1}

test worst_difference-swapped {the arguments in the other order} -body {
    fit::worst_difference {6.10 101.20 204.00} {5.74 104.24 203.36}
} -match near -result {{~ 3.04 1e-9} 1}

test worst_difference-first {the worst first, then last} -body {
    concat [fit::worst_difference {1.0 2.0 3.0} {3.5 2.1 3.2}] \
           [fit::worst_difference {1.0 2.0 3.0} {1.2 2.1 0.5}]
} -match near -result {{~ 2.5 1e-9} 0 {~ 2.5 1e-9} 2}

test worst_difference-lengths {} -body {
    fit::worst_difference {1 2 3} {1 2}
} -returnCodes error -match glob -result "*3 values against 2*"

# Readers

test tagged_lines-good {} -body {
    set path [tests::case_path model_reads_good compare.log]
    set reads [fit::tagged_lines $path transistor_read 3 8]
    list [llength $reads] [lindex $reads 5]
} -result {8 {5.0 2.00858 1.51156}}

test tagged_lines-short {seven reads of eight} -body {
    fit::tagged_lines [tests::case_path model_reads_short compare.log] transistor_read 3 8
} -returnCodes error -match glob -result "*7 transistor_read lines, expected 8*"

test tagged_lines-garbled {} -body {
    fit::tagged_lines [tests::case_path model_reads_garbled compare.log] transistor_read 3 8
} -returnCodes error -match glob -result "*compare.log:8:*1.5119x7*"

test tagged_lines-fields {} -body {
    fit::tagged_lines [tests::case_path model_reads_fields compare.log] transistor_read 3 8
} -returnCodes error -match glob \
    -result "*compare.log:10: transistor_read with 2 fields, expected 3*"

test tagged_lines-none {} -body {
    fit::tagged_lines [tests::case_path model_reads_good compare.log] park 4
} -returnCodes error -match glob -result "*no park lines*"

test tagged_lines-missing_file {} -body {
    fit::tagged_lines [tests::case_path model_reads_absent compare.log] transistor_read 3 8
} -returnCodes error -match glob -result "*cannot open*"

test read_wrdata-good {} -body {
    concat {*}[fit::read_wrdata [tests::case_path model_wrdata_good pixel.dat] 2]
} -match near -result {{~ 0 0 1e-15} {~ 1e-9 1e-9} {~ 2e-9 1e-9} {~ 2.5 1e-9} {~ 2.49 1e-9}
    {~ 2.47 1e-9} {~ 1.36 1e-9} {~ 1.35 1e-9} {~ 1.33 1e-9}}

test read_wrdata-time {a vector on another time scale} -body {
    fit::read_wrdata [tests::case_path model_wrdata_time pixel.dat] 2
} -returnCodes error -match glob -result "*column 3 is not the time of column 1*"

test read_wrdata-columns {} -body {
    fit::read_wrdata [tests::case_path model_wrdata_columns pixel.dat] 2
} -returnCodes error -match glob -result "*pixel.dat:2: expected 4 columns, found 3*"

test read_wrdata-garbled {} -body {
    fit::read_wrdata [tests::case_path model_wrdata_garbled pixel.dat] 2
} -returnCodes error -match glob -result "*pixel.dat:2:*2.49000000e+00x*"

test read_wrdata-vectors {three vectors asked of a file with two} -body {
    fit::read_wrdata [tests::case_path model_wrdata_good pixel.dat] 3
} -returnCodes error -match glob -result "*expected 6 columns, found 4*"

cleanupTests
