# Model records too long for CI, the transfer sweep and a 256-column FPN row

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] .. model fit.tcl]

namespace eval ::records {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Figures of a transfer sweep. The line is fitted over the points from dark up to
# fit_high saturation charges, and its worst deviation there is given as a
# percentage of the full swing, the output span of the whole sweep.
proc ::records::transfer {exposures outputs fit_high} {
    set exposures [measure::numbers transfer $exposures]
    set outputs [measure::numbers transfer $outputs]
    set fit_high [measure::number transfer $fit_high]
    if {[llength $exposures] != [llength $outputs]} {
        error "transfer: [llength $exposures] exposures but [llength $outputs] outputs"
    }

    # dark first
    set points {}
    foreach x $exposures y $outputs {
        lappend points [list $x $y]
    }
    set points [lsort -real -index 0 $points]
    if {[lindex $points 0 0] != 0.0} {
        error "transfer: no dark point"
    }

    # least-squares line over the fit range
    set fitted {}
    foreach point $points {
        if {[lindex $point 0] <= $fit_high} {
            lappend fitted $point
        }
    }
    set count [llength $fitted]
    if {$count < 3} {
        error "transfer: $count points up to $fit_high saturation charges, need 3"
    }
    set xs [lmap point $fitted {lindex $point 0}]
    if {[lindex $xs 0] == [lindex $xs end]} {
        error "transfer: the fitted points share one exposure"
    }
    lassign [fit::line $xs [lmap point $fitted {lindex $point 1}]] offset slope

    set worst 0.0
    foreach point $fitted {
        lassign $point x y
        set worst [expr {max($worst, abs($y - $offset - $slope * $x))}]
    }

    # full swing
    set low [lindex $points 0 1]
    set high $low
    foreach point $points {
        set low [expr {min($low, [lindex $point 1])}]
        set high [expr {max($high, [lindex $point 1])}]
    }
    set full [expr {$high - $low}]
    if {$full <= 0} {
        error "transfer: the output does not move"
    }

    return [dict create \
        points [llength $points] \
        dark_mv [lindex $points 0 1] \
        slope_mv_per_qsat $slope \
        deviation_pct [expr {100.0 * $worst / $full}] \
        full_swing_mv $full \
        swing_mv [measure::fit_swing $exposures $outputs 0.01]]
}

# Sigma of read 1 and of the delta-difference output over a row, which must hold
# columns 0 to count - 1 once each
proc ::records::fpn {columns read1 dds count} {
    if {![string is integer -strict $count] || $count < 2} {
        error "fpn: column count must be an integer of at least 2, got \"$count\""
    }
    if {[llength $columns] != $count} {
        error "fpn: [llength $columns] columns, expected $count"
    }
    set indices {}
    foreach column [measure::numbers fpn $columns] {
        if {$column != round($column)} {
            error "fpn: column $column is not a whole number"
        }
        lappend indices [expr {round($column)}]
    }
    set sorted [lsort -integer $indices]
    for {set k 0} {$k < $count} {incr k} {
        if {[lindex $sorted $k] != $k} {
            error "fpn: columns are not 0 to [expr {$count - 1}] once each"
        }
    }
    set read1_sigma [measure::sigma $read1]
    set dds_sigma [measure::sigma $dds]
    return [dict create \
        columns $count \
        read1_sigma_mv $read1_sigma \
        dds_sigma_mv $dds_sigma \
        reduction_db [measure::ratio_db $read1_sigma $dds_sigma]]
}

# Gains of a figure (read 1 or the delta-difference output) to unit steps,
# from a calibration row in which some columns carry one step and the others
# none. Each slice of the strip keeps its own level, so the fit holds one level
# a slice and one gain a step. Returns the gains in the order of the steps.
proc ::records::gains {columns values steps {slices 4}} {
    set columns [measure::numbers gains $columns]
    set values [measure::numbers gains $values]
    set steps [lmap step $steps {measure::numbers gains $step}]
    foreach step $steps {
        if {[llength $step] != [llength $columns]} {
            error "gains: [llength $columns] columns but a step list of [llength $step]"
        }
    }
    if {[llength $values] != [llength $columns]} {
        error "gains: [llength $columns] columns but [llength $values] values"
    }

    set rows {}
    set seen {}
    set index 0
    foreach column $columns {
        if {$column != round($column) || $column < 0} {
            error "gains: column $column is not a whole number"
        }
        set slice [expr {round($column) % $slices}]
        set row [lrepeat $slices 0.0]
        lset row $slice 1.0
        set stepped {}
        set number 0
        foreach step $steps {
            set value [lindex $step $index]
            lappend row $value
            if {$value != 0.0} {
                lappend stepped $number
            }
            incr number
        }
        if {[llength $stepped] == 0} {
            dict set seen $slice none 1
        } elseif {[llength $stepped] == 1} {
            dict set seen $slice [lindex $stepped 0] 1
        }
        lappend rows $row
        incr index
    }
    for {set slice 0} {$slice < $slices} {incr slice} {
        if {![dict exists $seen $slice none]} {
            error "gains: slice $slice is never read without a step"
        }
        for {set number 0} {$number < [llength $steps]} {incr number} {
            if {![dict exists $seen $slice $number]} {
                error "gains: slice $slice is never read with step [expr {$number + 1}] alone"
            }
        }
    }
    return [lrange [fit::least_squares $rows $values] $slices end]
}

# Sample sigmas of what the record drew, at the output: the follower offsets
# through their read-1 gains, and the pedestals through the delta-difference gain
proc ::records::drawn {offsets_s offsets_r pedestals offset_s_gain offset_r_gain dds_gain} {
    lassign [measure::numbers drawn [list $offset_s_gain $offset_r_gain $dds_gain]] \
        offset_s_gain offset_r_gain dds_gain
    set offsets_s [measure::numbers drawn $offsets_s]
    set offsets_r [measure::numbers drawn $offsets_r]
    if {[llength $offsets_s] != [llength $offsets_r]} {
        error "drawn: [llength $offsets_s] s offsets but [llength $offsets_r] r offsets"
    }
    set read1 [lmap s $offsets_s r $offsets_r {expr {$offset_s_gain * $s + $offset_r_gain * $r}}]
    return [dict create \
        read1_drawn_sigma_mv [measure::sigma $read1] \
        dds_drawn_sigma_mv [expr {abs($dds_gain) * [measure::sigma $pedestals]}]]
}

# The record's first line: what ran, from which commit
proc ::records::heading {name files} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        set commit "outside git"
    } elseif {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne {}} {
        append commit " with local changes"
    }
    return "$name: channel model, [join $files {, }], commit $commit"
}

proc ::records::run {runner arguments} {
    if {![file exists $runner]} {
        error "$runner is missing"
    }
    if {[catch {exec vvp -n $runner {*}$arguments 2>@1} output]} {
        error "$runner failed: $output"
    }
    return $output
}

proc ::records::format_figures {figures} {
    set lines {}
    dict for {name value} $figures {
        if {[string is integer -strict $value]} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%s = %.4g" $name $value]
        }
    }
    return [join $lines \n]
}

proc ::records::main {arguments} {
    set kind [lindex $arguments 0]
    switch -- $kind {
        transfer {
            if {[llength $arguments] != 4} {
                error "usage: records.tcl transfer RUNNER PARAMS RECORDS"
            }
            lassign $arguments - runner params records
            set name model-transfer
            set files [list $params]
        }
        fpn {
            if {[llength $arguments] != 5} {
                error "usage: records.tcl fpn RUNNER PARAMS SPREADS RECORDS"
            }
            lassign $arguments - runner params spreads records
            set name model-fpn
            set files [list $params $spreads]
        }
        default {
            error "usage: records.tcl transfer|fpn ..."
        }
    }

    file mkdir $records
    set table [file join $records [string map {- _} $name].dat]
    set record [file join $records [string map {- _} $name].txt]
    file delete -force $table

    # A failed run is recorded too.
    if {[catch {
        if {$kind eq "transfer"} {
            run $runner [list +params=$params +table=$table]
            lassign [measure::read_table $table 2] exposures outputs
            set figures [transfer $exposures $outputs 0.9]
        } else {
            set calibration [file join $records model_fpn_gain.dat]
            file delete -force $calibration
            run $runner [list +params=$params +spreads=$spreads +table=$calibration +unit=1e-3]
            lassign [measure::read_table $calibration 6] columns read1 dds offsets_s offsets_r pedestals
            set dds_gain [lindex [gains $columns $dds [list $pedestals $offsets_s $offsets_r]] 0]
            lassign [gains $columns $read1 [list $offsets_s $offsets_r $pedestals]] \
                offset_s_gain offset_r_gain

            run $runner [list +params=$params +spreads=$spreads +table=$table +dds_gain=$dds_gain \
                             +offset_s_gain=$offset_s_gain +offset_r_gain=$offset_r_gain]
            lassign [measure::read_table $table 6] columns read1 dds offsets_s offsets_r pedestals
            set row [fpn $columns $read1 $dds 256]
            set draws [drawn $offsets_s $offsets_r $pedestals $offset_s_gain $offset_r_gain $dds_gain]
            set figures [dict create columns [dict get $row columns] dds_gain $dds_gain \
                             offset_s_gain $offset_s_gain offset_r_gain $offset_r_gain]
            foreach figure {read1 dds} {
                dict set figures ${figure}_sigma_mv [dict get $row ${figure}_sigma_mv]
                dict set figures ${figure}_drawn_sigma_mv [dict get $draws ${figure}_drawn_sigma_mv]
            }
            dict set figures reduction_db [dict get $row reduction_db]
        }
    } message]} {
        set text "[heading $name $files]\nfailed: $message"
        set status 1
    } else {
        set text "[heading $name $files]\n[format_figures $figures]"
        set status 0
    }

    set channel [open $record w]
    puts $channel $text
    close $channel
    puts $text
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::records::main $::argv} status]} {
        puts stderr "records: $status"
        exit 1
    }
    exit $status
}
