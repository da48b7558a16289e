# Measurement helpers for the watcds benches and their post scripts

package require Tcl 8.6

namespace eval ::measure {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable boltzmann 1.380649e-23
}

# Tables

# Returns one list per column
proc ::measure::read_table {path ncols} {
    if {![string is integer -strict $ncols] || $ncols < 1} {
        error "read_table: column count must be a positive integer, got \"$ncols\""
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot open: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel

    set columns [lrepeat $ncols {}]
    set rows 0
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != $ncols} {
            error "$path:$line_number: expected $ncols columns, found [llength $fields]"
        }
        set index 0
        foreach value [numbers $path:$line_number $fields] {
            lset columns $index end+1 $value
            incr index
        }
        incr rows
    }

    if {$rows == 0} {
        error "$path: no data rows"
    }
    return $columns
}

# Argument checks

# Returns the values as doubles. They are read with scan, not expr, because
# expr takes a leading zero as octal in Tcl 8.6.
proc ::measure::numbers {what values} {
    variable number_pattern
    set result {}
    foreach value $values {
        if {![regexp $number_pattern $value]} {
            error "$what: \"$value\" is not a finite number"
        }
        set number [scan $value %g]
        if {!(abs($number) <= 1.7976931348623157e308)} {
            error "$what: \"$value\" is out of range"
        }
        lappend result $number
    }
    return $result
}

proc ::measure::number {what value} {
    return [lindex [numbers $what [list $value]] 0]
}

proc ::measure::check_spectrum {what freqs densities} {
    if {[llength $freqs] != [llength $densities]} {
        error "$what: [llength $freqs] frequencies but [llength $densities] densities"
    }
    if {[llength $freqs] < 2} {
        error "$what: need at least 2 frequency points"
    }
    if {[lindex $freqs 0] < 0} {
        error "$what: negative frequency [lindex $freqs 0]"
    }
    set previous {}
    foreach f $freqs {
        if {$previous ne {} && $f <= $previous} {
            error "$what: frequencies not strictly increasing at $previous, $f"
        }
        set previous $f
    }
    foreach density $densities {
        if {$density < 0} {
            error "$what: negative noise density $density"
        }
    }
}

# Saturation swing

proc ::measure::fit_swing {exposures outputs tolerance} {
    return [dict get [swing_line $exposures $outputs $tolerance] swing]
}

# longest dark-first prefix within tolerance of its own line: swing, slope,
# intercept and the number of points used
proc ::measure::swing_line {exposures outputs tolerance} {
    set exposures [numbers fit_swing $exposures]
    set outputs [numbers fit_swing $outputs]
    set tolerance [number fit_swing $tolerance]
    if {[llength $exposures] != [llength $outputs]} {
        error "fit_swing: [llength $exposures] exposures but [llength $outputs] outputs"
    }
    if {[llength $exposures] < 3} {
        error "fit_swing: need at least 3 points, got [llength $exposures]"
    }
    if {$tolerance <= 0} {
        error "fit_swing: tolerance must be positive, got $tolerance"
    }

    # dark first
    set points {}
    foreach x $exposures y $outputs {
        lappend points [list $x $y]
    }
    set points [lsort -real -index 0 $points]

    set result {}
    for {set count 3} {$count <= [llength $points]} {incr count} {
        set prefix [lrange $points 0 [expr {$count - 1}]]

        # least-squares line, centred
        set sum_x 0.0
        set sum_y 0.0
        foreach point $prefix {
            lassign $point x y
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
        }
        set mean_x [expr {$sum_x / $count}]
        set mean_y [expr {$sum_y / $count}]
        set sxx 0.0
        set sxy 0.0
        foreach point $prefix {
            lassign $point x y
            set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
            set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        }
        if {$sxx <= 0} {
            error "fit_swing: the first $count points share one exposure"
        }
        set slope [expr {$sxy / $sxx}]

        # span and worst residual
        set low [lindex $prefix 0 1]
        set high $low
        set worst 0.0
        foreach point $prefix {
            lassign $point x y
            set low [expr {min($low, $y)}]
            set high [expr {max($high, $y)}]
            set residual [expr {abs($y - $mean_y - $slope * ($x - $mean_x))}]
            set worst [expr {max($worst, $residual)}]
        }
        set span [expr {$high - $low}]

        # A flat prefix is a line, but rounding leaves residuals of a few ulp
        # against a zero limit, so it is accepted outright.
        if {$span > 0 && $worst > $tolerance * $span} {
            break
        }
        set result [dict create swing $span slope $slope \
            intercept [expr {$mean_y - $slope * $mean_x}] points $count]
    }
    if {$result eq {}} {
        set result [dict create swing 0.0 slope 0.0 intercept 0.0 points 0]
    }
    return $result
}

# Noise

proc ::measure::integrated_noise {freqs densities} {
    set freqs [numbers integrated_noise $freqs]
    set densities [numbers integrated_noise $densities]
    check_spectrum integrated_noise $freqs $densities

    set total 0.0
    foreach f0 [lrange $freqs 0 end-1] f1 [lrange $freqs 1 end] \
            d0 [lrange $densities 0 end-1] d1 [lrange $densities 1 end] {
        set total [expr {$total + 0.5 * ($d0 * $d0 + $d1 * $d1) * ($f1 - $f0)}]
    }
    return [expr {sqrt($total)}]
}

# Read 1 minus read 2 of a correlated double read, so no factor of 2 here
proc ::measure::weighted_noise {freqs densities period} {
    set freqs [numbers weighted_noise $freqs]
    set densities [numbers weighted_noise $densities]
    set period [number weighted_noise $period]
    check_spectrum weighted_noise $freqs $densities
    if {$period <= 0} {
        error "weighted_noise: period must be positive, got $period"
    }

    set pi [expr {acos(-1.0)}]
    set weighted {}
    foreach f $freqs d $densities {
        lappend weighted [expr {$d * $d * 4.0 * sin($pi * $f * $period) ** 2}]
    }

    set total 0.0
    foreach f0 [lrange $freqs 0 end-1] f1 [lrange $freqs 1 end] \
            g0 [lrange $weighted 0 end-1] g1 [lrange $weighted 1 end] {
        set total [expr {$total + 0.5 * ($g0 + $g1) * ($f1 - $f0)}]
    }
    return [expr {sqrt($total)}]
}

proc ::measure::ktc_noise {temp_c capacitance} {
    variable boltzmann
    set kelvin [expr {$temp_c + 273.15}]
    if {$kelvin <= 0 || $capacitance <= 0} {
        error "ktc_noise: temperature $temp_c C and capacitance $capacitance F must be physical"
    }
    return [expr {sqrt($boltzmann * $kelvin / $capacitance)}]
}

# Statistics

proc ::measure::sigma {values} {
    set values [numbers sigma $values]
    set count [llength $values]
    if {$count < 2} {
        error "sigma: need at least 2 values, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

proc ::measure::ratio_db {a b} {
    lassign [numbers ratio_db [list $a $b]] a b
    if {$a <= 0 || $b <= 0} {
        error "ratio_db: both values must be positive, got $a and $b"
    }
    return [expr {20.0 * log10($a / $b)}]
}

# Returns {value index} with the value as given, and the first of equal values wins
proc ::measure::worst {values mode} {
    set numbers [numbers worst $values]
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    if {$mode ni {max min}} {
        error "worst: mode must be max or min, got \"$mode\""
    }
    set best [lindex $numbers 0]
    set best_index 0
    set index 0
    foreach value $numbers {
        if {($mode eq "max" && $value > $best) || ($mode eq "min" && $value < $best)} {
            set best $value
            set best_index $index
        }
        incr index
    }
    return [list [lindex $values $best_index] $best_index]
}

package provide measure 1.0
