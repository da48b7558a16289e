# Least-squares fits and readers for the model bench

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

namespace eval ::fit {}

# Linear systems

# Gaussian elimination with partial pivoting; the matrix is a list of rows
proc ::fit::solve {matrix vector} {
    set size [llength $vector]
    if {[llength $matrix] != $size} {
        error "solve: [llength $matrix] rows for $size unknowns"
    }
    set rows {}
    foreach row $matrix value $vector {
        if {[llength $row] != $size} {
            error "solve: a row of [llength $row] for $size unknowns"
        }
        lappend rows [lmap item [concat $row [list $value]] {expr {double($item)}}]
    }

    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set largest 0.0
        for {set row $column} {$row < $size} {incr row} {
            set magnitude [expr {abs([lindex $rows $row $column])}]
            if {$magnitude > $largest} {
                set largest $magnitude
                set pivot $row
            }
        }
        if {$largest == 0.0} {
            error "solve: singular system, unknown $column is not determined"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap

        set head [lindex $rows $column]
        set lead [lindex $head $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set current [lindex $rows $row]
            set factor [expr {[lindex $current $column] / $lead}]
            if {$factor == 0.0} {
                continue
            }
            set updated {}
            foreach a $current b $head {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset rows $row $updated
        }
    }

    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set current [lindex $rows $row]
        set sum [lindex $current $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $current $column] * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / [lindex $current $row]}]
    }
    return $result
}

# Least squares

# Each row holds the basis functions of one point. The columns are scaled to
# unit RMS before the normal equations are formed, because the basis values
# of one fit can differ by many decades (volts against coulombs).
proc ::fit::least_squares {rows targets} {
    set points [llength $rows]
    if {$points != [llength $targets]} {
        error "least_squares: $points rows but [llength $targets] targets"
    }
    if {$points == 0} {
        error "least_squares: no points"
    }
    set size [llength [lindex $rows 0]]
    if {$points < $size} {
        error "least_squares: $points points for $size unknowns"
    }
    set targets [::measure::numbers least_squares $targets]

    set scales [lrepeat $size 0.0]
    foreach row $rows {
        if {[llength $row] != $size} {
            error "least_squares: rows of [llength $row] and $size values"
        }
        set row [::measure::numbers least_squares $row]
        set index 0
        foreach value $row {
            lset scales $index [expr {[lindex $scales $index] + $value * $value}]
            incr index
        }
    }
    set scales [lmap sum $scales {
        if {$sum == 0.0} {
            error "least_squares: a basis function is zero at every point"
        }
        expr {sqrt($sum / $points)}
    }]

    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach row $rows target $targets {
        set scaled [lmap value $row scale $scales {expr {$value / $scale}}]
        for {set i 0} {$i < $size} {incr i} {
            set a [lindex $scaled $i]
            lset right $i [expr {[lindex $right $i] + $a * $target}]
            for {set j $i} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $a * [lindex $scaled $j]}]
            }
        }
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            lset normal $i $j [lindex $normal $j $i]
        }
    }

    set solution [solve $normal $right]
    return [lmap value $solution scale $scales {expr {$value / $scale}}]
}

# Returns {offset slope}
proc ::fit::line {xs ys} {
    return [polynomial $xs $ys 1]
}

# Returns the coefficients from the constant term up
proc ::fit::polynomial {xs ys order} {
    if {![string is integer -strict $order] || $order < 0} {
        error "polynomial: order must be a whole number, got \"$order\""
    }
    set xs [::measure::numbers polynomial $xs]
    if {[llength $xs] != [llength $ys]} {
        error "polynomial: [llength $xs] abscissae but [llength $ys] values"
    }
    set rows {}
    foreach x $xs {
        set row {}
        for {set power 0} {$power <= $order} {incr power} {
            lappend row [expr {$x ** $power}]
        }
        lappend rows $row
    }
    return [least_squares $rows $ys]
}

proc ::fit::evaluate {coefficients x} {
    set sum 0.0
    set power 0
    foreach coefficient $coefficients {
        set sum [expr {$sum + $coefficient * $x ** $power}]
        incr power
    }
    return $sum
}

# Sum of coefficients times basis values, for one row of least_squares
proc ::fit::evaluate_basis {coefficients row} {
    if {[llength $coefficients] != [llength $row]} {
        error "evaluate_basis: [llength $coefficients] coefficients for [llength $row] values"
    }
    set sum 0.0
    foreach coefficient $coefficients value $row {
        set sum [expr {$sum + $coefficient * $value}]
    }
    return $sum
}

# Clamp and knee

# The column clamp and the pixel follower share the sink current. The
# follower's share is square law in its overdrive and the clamp's is
# exponential, so a follower level well above the floor passes unchanged and
# one well below it leaves the line at the floor.
proc ::fit::clamped_level {follow floor slope overdrive} {
    set low [expr {min($follow, $floor) - 1.0}]
    set high [expr {max($follow, $floor) + 1.0}]
    for {set step 0} {$step < 50} {incr step} {
        set level [expr {0.5 * ($low + $high)}]
        set drive [expr {($follow - $level + $overdrive) / $overdrive}]
        set share [expr {($drive > 0.0 ? $drive * $drive : 0.0) + exp(($floor - $level) / $slope)}]
        if {$share > 1.0} {
            set low $level
        } else {
            set high $level
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# The follower level that a measured line above the floor stands for
proc ::fit::unclamped_level {level floor slope overdrive} {
    set clamp [expr {exp(($floor - $level) / $slope)}]
    if {$clamp >= 1.0} {
        error "unclamped_level: $level V is not above the floor $floor V"
    }
    return [expr {$level - $overdrive + $overdrive * sqrt(1.0 - $clamp)}]
}

# Fits the clamp slope and follower overdrive to measured levels against
# their follower levels, with the floor known. Returns {slope overdrive}.
proc ::fit::knee {follow measured floor slope overdrive} {
    set follow [::measure::numbers knee $follow]
    set measured [::measure::numbers knee $measured]
    if {[llength $follow] != [llength $measured]} {
        error "knee: [llength $follow] follower levels but [llength $measured] measured"
    }
    if {[llength $measured] < 3} {
        error "knee: need at least 3 points"
    }
    set result [levenberg [list ::fit::knee_residuals $follow $measured $floor] \
                    [list $slope $overdrive]]
    lassign $result slope overdrive
    if {!($slope > 0.0 && $overdrive > 0.0)} {
        error "knee: no physical fit (clamp slope $slope V, overdrive $overdrive V)"
    }
    return $result
}

proc ::fit::knee_residuals {follow measured floor parameters} {
    lassign $parameters slope overdrive
    if {$slope <= 0.0 || $overdrive <= 0.0} {
        return {}
    }
    return [lmap level $follow value $measured {
        expr {[clamped_level $level $floor $slope $overdrive] - $value}
    }]
}

# Levenberg-Marquardt on a command that returns residuals for a parameter
# list, or an empty list where the parameters are out of bounds
proc ::fit::levenberg {command start {iterations 100}} {
    set parameters $start
    set residuals [{*}$command $parameters]
    if {[llength $residuals] == 0} {
        error "levenberg: the starting point is out of bounds"
    }
    set cost [sum_of_squares $residuals]
    set damping 1e-3
    set size [llength $parameters]

    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        # Jacobian by forward differences
        set columns {}
        for {set i 0} {$i < $size} {incr i} {
            set value [lindex $parameters $i]
            set step [expr {1e-6 * max(abs($value), 1e-9)}]
            set moved [lreplace $parameters $i $i [expr {$value + $step}]]
            set shifted [{*}$command $moved]
            if {[llength $shifted] == 0} {
                set step [expr {-$step}]
                set moved [lreplace $parameters $i $i [expr {$value + $step}]]
                set shifted [{*}$command $moved]
            }
            lappend columns [lmap a $shifted b $residuals {expr {($a - $b) / $step}}]
        }
        set normal {}
        set gradient {}
        for {set i 0} {$i < $size} {incr i} {
            set row {}
            for {set j 0} {$j < $size} {incr j} {
                set sum 0.0
                foreach a [lindex $columns $i] b [lindex $columns $j] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach a [lindex $columns $i] r $residuals {
                set sum [expr {$sum - $a * $r}]
            }
            lappend gradient $sum
        }

        # damped step, widened until the cost falls
        set improved 0
        while {$damping < 1e12} {
            set damped $normal
            for {set i 0} {$i < $size} {incr i} {
                set diagonal [lindex $normal $i $i]
                lset damped $i $i [expr {$diagonal * (1.0 + $damping) + 1e-300}]
            }
            set delta [solve $damped $gradient]
            set trial [lmap p $parameters d $delta {expr {$p + $d}}]
            set trial_residuals [{*}$command $trial]
            if {[llength $trial_residuals] > 0} {
                set trial_cost [sum_of_squares $trial_residuals]
                if {$trial_cost < $cost} {
                    set improved 1
                    break
                }
            }
            set damping [expr {$damping * 10.0}]
        }
        if {!$improved} {
            break
        }
        set change [expr {($cost - $trial_cost) / max($cost, 1e-300)}]
        set parameters $trial
        set residuals $trial_residuals
        set cost $trial_cost
        set damping [expr {max($damping / 10.0, 1e-9)}]
        if {$change < 1e-10} {
            break
        }
    }
    return $parameters
}

proc ::fit::sum_of_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Minimum of a function of one variable on [low, high]
proc ::fit::golden {command low high tolerance} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$command $c]
    set fd [{*}$command $d]
    while {$b - $a > $tolerance} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$command $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$command $d]
        }
    }
    return [expr {($a + $b) / 2.0}]
}

# Comparison

# Returns {largest |a - b| index}; the first of equal differences wins
proc ::fit::worst_difference {first second} {
    set first [::measure::numbers worst_difference $first]
    set second [::measure::numbers worst_difference $second]
    if {[llength $first] != [llength $second]} {
        error "worst_difference: [llength $first] values against [llength $second]"
    }
    if {[llength $first] == 0} {
        error "worst_difference: no values"
    }
    set differences [lmap a $first b $second {expr {abs($a - $b)}}]
    lassign [::measure::worst $differences max] largest index
    return [list $largest $index]
}

# Readers

# Lines of a log that start with a tag, each with the given number of numeric
# fields after it, returned as lists; a tag line of another shape is an error
proc ::fit::tagged_lines {path tag fields {expected {}}} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot open: $channel"
    }
    set text [read $channel]
    close $channel

    set result {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        if {[llength $words] != $fields + 1} {
            set found [expr {[llength $words] - 1}]
            error "$path:$line_number: $tag with $found fields, expected $fields"
        }
        lappend result [::measure::numbers $path:$line_number [lrange $words 1 end]]
    }
    if {[llength $result] == 0} {
        error "$path: no $tag lines"
    }
    if {$expected ne {} && [llength $result] != $expected} {
        error "$path: [llength $result] $tag lines, expected $expected"
    }
    return $result
}

# ngspice wrdata writes a scale column before every vector; the scales must
# agree, and the vectors come back as lists after one time list
proc ::fit::read_wrdata {path vectors} {
    set columns [::measure::read_table $path [expr {2 * $vectors}]]
    set time [lindex $columns 0]
    for {set index 2} {$index < 2 * $vectors} {incr index 2} {
        if {[lindex $columns $index] ne $time} {
            error "$path: column [expr {$index + 1}] is not the time of column 1"
        }
    }
    set result [list $time]
    for {set index 1} {$index < 2 * $vectors} {incr index 2} {
        lappend result [lindex $columns $index]
    }
    return $result
}

# Linear interpolation of a sampled waveform at one instant
proc ::fit::value_at {times values when} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "value_at: [llength $times] times and [llength $values] values"
    }
    if {$when < [lindex $times 0] || $when > [lindex $times end]} {
        error "value_at: $when lies outside [lindex $times 0] to [lindex $times end]"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $when} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}]
}

package provide fit 1.0
