# Model bench: block runs set the channel model's parameters, then the model and
# the transistor channel read the same exposures

package require Tcl 8.6

set root [pwd]
source [file join $root model fit.tcl]

namespace eval bench {
    variable root
    variable dir

    # bench exposure
    variable qsat 14e-15
    variable window 4e-6
}
set bench::root $root

proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model: $name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

# Decks

# Copies a template with its placeholders filled in
proc bench::write_deck {template deck {extra {}}} {
    variable root
    variable dir
    set channel [open [file join $root benches model $template] r]
    set text [read $channel]
    close $channel
    set map [list @HEADER@ [setting SIGNOFF_HEADER] @NETLIST@ [setting SIGNOFF_NETLIST] \
                 @ROOT@ $root @DIR@ $dir {*}$extra]
    set text [string map $map $text]
    if {[regexp {@[A-Z]+@} $text placeholder]} {
        error "model: $template: $placeholder is not filled in"
    }
    set path [file join $dir $deck]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Frame starts of a recorded drive in build/drives, from its header line
proc bench::drive_starts {name} {
    variable root
    set path [file join $root build drives $name]
    if {[catch {open $path r} channel]} {
        error "model: $path is missing; run make all"
    }
    set header [split [read $channel] \n]
    close $channel
    if {![regexp {^\* starts_ns (\S+) stop_ns \S+$} [lindex $header 1] -> text]} {
        error "model: $path has no line of frame starts"
    }
    return [::measure::numbers "frame starts of $name" [split $text ,]]
}

# Runs one deck in batch and returns its log. ngspice goes on after some
# errors (a missing vector in wrdata, for one), so its log is searched too.
proc bench::run_deck {deck} {
    variable dir
    set log [file rootname $deck].log
    set started [clock milliseconds]
    set here [pwd]
    cd $dir
    try {
        set failed [catch {exec ngspice -b $deck >& $log} message]
    } finally {
        cd $here
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$failed} {
        puts [string trimright $text]
        error "model: ngspice failed on [file tail $deck]: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]
                || [regexp -nocase {simulation interrupted|timestep too small|aborted} $line]} {
            puts [string trimright $text]
            error "model: [file tail $deck]: $line"
        }
    }
    puts "[file tail $deck]: [format %.0f $seconds] s"
    return $log
}

# Pixel and column

# The pixel deck's controls: the sequencer's frame up to the signal phase,
# with each edge at the sequencer's clock edge. Its rows are then held
# selected with the signal sample open.
namespace eval bench {
    variable pixel_exposures {0 0.1 0.25 0.4 0.55 0.75 0.95 1.3}
    variable release_time 550e-9
    variable select_time 3550e-9
    variable idle_span {1.0e-6 3.5e-6}
    variable selected_span {4.0e-6 7.5e-6}
    variable reset_start 7560.2e-9
    variable reset_sample 7840.25e-9
}

proc bench::pixel_fit {path} {
    variable pixel_exposures
    variable qsat
    variable window
    variable release_time
    variable select_time
    variable idle_span
    variable selected_span
    variable reset_start
    variable reset_sample

    variable pixel_time
    set vectors [fit::read_wrdata $path 17]
    set time [lindex $vectors 0]
    set pixel_time $time
    set pds [lrange $vectors 1 8]
    set cols [lrange $vectors 9 16]
    set vrst_wave [lindex $vectors 17]
    set currents [lmap x $pixel_exposures {expr {$x * $qsat / $window}}]
    if {[lindex $time end] < $reset_sample} {
        error "model: $path ends at [lindex $time end] s"
    }

    # levels before the row select
    set idle_time [expr {[lindex $idle_span 1] - 0.1e-6}]
    set vrst [fit::value_at $time $vrst_wave $idle_time]
    set floor 0.0
    foreach col $cols {
        set floor [expr {$floor + [fit::value_at $time $col $idle_time] / 8.0}]
    }
    set dark_depth [expr {$vrst - [fit::value_at $time [lindex $pds 0] $idle_time]}]
    set pd_release [expr {-$dark_depth}]

    # Sample indices every 20 ns of the linearized 1 ns grid
    set stride 20

    # idle law, the release delay as a charge
    set rows {}
    set targets {}
    foreach pd [lrange $pds 1 end] current [lrange $currents 1 end] {
        for {set i 0} {$i < [llength $time]} {incr i $stride} {
            set t [lindex $time $i]
            if {$t < [lindex $idle_span 0] || $t > [lindex $idle_span 1]} {
                continue
            }
            set depth [expr {$vrst - [lindex $pd $i]}]
            lappend rows [list [expr {$depth - $dark_depth}] \
                              [expr {$depth ** 2 - $dark_depth ** 2}] $current]
            lappend targets [expr {$current * ($t - $release_time)}]
        }
    }
    lassign [fit::least_squares $rows $targets] idle_first idle_second start_delay
    set pd_cap $idle_first
    set pd_cap_rise [expr {2.0 * $idle_second / $idle_first}]

    # selected law, while the follower conducts
    set rows {}
    set targets {}
    foreach pd [lrange $pds 1 end] col [lrange $cols 1 end] current [lrange $currents 1 end] {
        set first {}
        for {set i 0} {$i < [llength $time]} {incr i $stride} {
            set t [lindex $time $i]
            if {$t < [lindex $selected_span 0] || $t > [lindex $selected_span 1]
                    || [lindex $col $i] < $floor + 0.15} {
                continue
            }
            set depth [expr {$vrst - [lindex $pd $i]}]
            if {$first eq {}} {
                set first [list $t $depth]
            }
            lassign $first t0 depth0
            lappend rows [list [expr {$depth - $depth0}] [expr {$depth ** 2 - $depth0 ** 2}]]
            lappend targets [expr {$current * ($t - $t0)}]
        }
    }
    lassign [fit::least_squares $rows $targets] selected_first selected_second
    set pd_selected_cap $selected_first
    set pd_selected_cap_rise [expr {2.0 * $selected_second / $selected_first}]

    # select step, from the idle law just before the select and the selected
    # law run back to it from the first settled point
    set depths {}
    set steps {}
    foreach pd $pds current $currents {
        set taken [expr {[law_charge $dark_depth $pd_cap $pd_cap_rise]
                         + $current * ($select_time - $release_time - $start_delay)}]
        set before [law_depth $taken $pd_cap $pd_cap_rise]
        set settled [lindex $selected_span 0]
        set depth [expr {$vrst - [fit::value_at $time $pd $settled]}]
        set taken [expr {[law_charge $depth $pd_selected_cap $pd_selected_cap_rise]
                         - $current * ($settled - $select_time)}]
        set after [law_depth $taken $pd_selected_cap $pd_selected_cap_rise]
        # Near the floor the follower turns off and the step changes its law.
        if {$before < 0.65} {
            lappend depths $before
            lappend steps [expr {$before - $after}]
        }
    }
    lassign [fit::line $depths $steps] pd_select pd_select_slope

    # column line against the photodiode, with its lag, and the clamp knee
    set samples {}
    foreach pd $pds col $cols {
        for {set i 0} {$i < [llength $time]} {incr i [expr {$stride / 2}]} {
            set t [lindex $time $i]
            if {$t >= [lindex $selected_span 0] && $t <= [lindex $selected_span 1]} {
                lappend samples [list $pd $t [lindex $col $i]]
            }
        }
    }
    set slope 0.035
    set overdrive 0.3
    for {set pass 0} {$pass < 3} {incr pass} {
        set lag [fit::golden [list bench::transfer_error $samples $vrst $floor $slope $overdrive] \
                     0.0 100e-9 0.1e-9]
        set transfer [transfer_fit $samples $vrst $floor $slope $overdrive $lag]
        set follow {}
        set measured {}
        foreach sample $samples {
            lassign $sample pd t level
            if {$level < $floor + 0.25} {
                set depth [expr {$vrst - [pd_at $pd [expr {$t - $lag}]]}]
                lappend follow [fit::evaluate $transfer $depth]
                lappend measured $level
            }
        }
        lassign [fit::knee $follow $measured $floor $slope $overdrive] slope overdrive
    }
    set worst 0.0
    foreach sample $samples {
        lassign $sample pd t level
        set depth [expr {$vrst - [pd_at $pd [expr {$t - $lag}]]}]
        set model [fit::clamped_level [fit::evaluate $transfer $depth] $floor $slope $overdrive]
        set worst [expr {max($worst, abs($model - $level))}]
    }
    lassign $transfer col_reset gain curve cubic

    # residue of the column line's step to its reset level at the reset sample
    set products 0.0
    set squares 0.0
    foreach col $cols {
        set before [expr {$col_reset - [fit::value_at $time $col $reset_start]}]
        set after [expr {$col_reset - [fit::value_at $time $col $reset_sample]}]
        if {$before > 0.05 && $before < $col_reset - $floor - 0.1} {
            set products [expr {$products + $before * $after}]
            set squares [expr {$squares + $before * $before}]
        }
    }
    if {$squares == 0.0} {
        error "model: no pixel steps to its reset level from clear of the floor"
    }
    set reset_residue [expr {$products / $squares}]

    return [dict create \
        vrst $vrst \
        pd_cap $pd_cap pd_cap_rise $pd_cap_rise \
        pd_selected_cap $pd_selected_cap pd_selected_cap_rise $pd_selected_cap_rise \
        pd_release $pd_release pd_start_delay $start_delay \
        pd_select $pd_select pd_select_slope $pd_select_slope \
        col_reset $col_reset pixel_gain [expr {-$gain}] pixel_curve $curve pixel_cubic $cubic \
        pixel_overdrive $overdrive col_floor $floor clamp_slope $slope col_lag $lag \
        reset_residue $reset_residue \
        fit_column_mv [expr {$worst * 1000.0}]]
}

proc bench::pd_at {pd t} {
    variable pixel_time
    return [fit::value_at $pixel_time $pd $t]
}

proc bench::law_charge {depth cap rise} {
    return [expr {$cap * ($depth + 0.5 * $rise * $depth * $depth)}]
}

proc bench::law_depth {taken cap rise} {
    return [expr {2.0 * $taken / $cap / (1.0 + sqrt(1.0 + 2.0 * $rise * $taken / $cap))}]
}

# Cubic of the follower level in the photodiode depth, over the samples whose
# line stands clear of the floor
proc bench::transfer_fit {samples vrst floor slope overdrive lag} {
    set depths {}
    set follow {}
    foreach sample $samples {
        lassign $sample pd t level
        if {$level < $floor + 0.1} {
            continue
        }
        lappend depths [expr {$vrst - [pd_at $pd [expr {$t - $lag}]]}]
        lappend follow [fit::unclamped_level $level $floor $slope $overdrive]
    }
    return [fit::polynomial $depths $follow 3]
}

proc bench::transfer_error {samples vrst floor slope overdrive lag} {
    set coefficients [transfer_fit $samples $vrst $floor $slope $overdrive $lag]
    set sum 0.0
    foreach sample $samples {
        lassign $sample pd t level
        if {$level < $floor + 0.1} {
            continue
        }
        set depth [expr {$vrst - [pd_at $pd [expr {$t - $lag}]]}]
        set residual [expr {[fit::evaluate $coefficients $depth]
                            - [fit::unclamped_level $level $floor $slope $overdrive]}]
        set sum [expr {$sum + $residual * $residual}]
    }
    return $sum
}

# Read path

# Column lines of the readout deck: signal levels by frame, then reset levels.
# Each column gets a high, a middle and a low level over the three frames.
# With each column kept to one band, its fitted follower offset took up the
# followers' curvature beyond the square term (1.6 mV on column 2 at ff_hot).
namespace eval bench {
    variable readout_signal {{1.40 1.15 0.90 0.70} {0.65 1.30 1.05 0.80} {0.85 0.75 1.35 1.10}}
    variable readout_reset {1.42 1.38 1.45}
    variable readout_starts {40e-9 3100e-9 6200e-9}
}

# One PWL source a column. The reset level takes over between the signal
# sample and the row reset, 1715 ns after each start pulse.
proc bench::readout_levels {} {
    variable readout_signal
    variable readout_reset
    variable readout_starts
    set lines {}
    for {set column 0} {$column < 4} {incr column} {
        set points [list 0 [lindex $readout_signal 0 $column]]
        set index 0
        foreach start $readout_starts signal $readout_signal reset $readout_reset {
            set level [lindex $signal $column]
            if {$index > 0} {
                lappend points [format %.5gn [expr {$start * 1e9 + 1}]] $level
            }
            set switch [expr {$start * 1e9 + 1715}]
            lappend points [format %.5gn $switch] $level [format %.5gn [expr {$switch + 2}]] $reset
            incr index
            if {$index < [llength $readout_starts]} {
                set next [expr {[lindex $readout_starts $index] * 1e9 - 1}]
                lappend points [format %.5gn $next] $reset
            }
        }
        lappend lines "VLEVEL$column level$column 0 PWL([join $points])"
    }
    return [join $lines \n]
}

# Pedestals against the column line at each sample, and the share of CR's
# step at the reset sample that reaches CS. samples holds a frame number (from
# 1), four signal and four reset levels of the column lines; points holds, by
# frame, column and read, {t hs hr ...}. CR steps from its level before the
# frame: 0 V in the first frame, because the deck's hold capacitors start
# empty, and after that the crowbar level of the frame before, read at its
# read 2. Returns {pedestal_s pedestal_r slope coupling}.
proc bench::sample_fit {samples points col_reset} {
    set rows {}
    set signal_offsets {}
    set reset_points {}
    foreach sample $samples {
        set frame [expr {int([lindex $sample 0]) - 1}]
        for {set column 0} {$column < 4} {incr column} {
            set signal [lindex $sample [expr {1 + $column}]]
            set reset [lindex $sample [expr {5 + $column}]]
            if {![dict exists $points $frame $column 0]} {
                error "model: no read 1 of frame [expr {$frame + 1}] column $column"
            }
            lassign [dict get $points $frame $column 0] t hs hr
            if {$frame == 0} {
                set before 0.0
            } elseif {![dict exists $points [expr {$frame - 1}] $column 1]} {
                error "model: no read 2 of frame $frame column $column"
            } else {
                lassign [dict get $points [expr {$frame - 1}] $column 1] t_before hs_before before
            }
            lappend rows [list 1.0 [expr {$signal - $col_reset}] [expr {$hr - $before}]]
            lappend signal_offsets [expr {$hs - $signal}]
            lappend reset_points [list $reset $hr]
        }
    }
    if {[llength $rows] < 4} {
        error "model: [llength $rows] samples cannot fit a pedestal, slope and coupling"
    }
    lassign [fit::least_squares $rows $signal_offsets] pedestal_s slope coupling
    set pedestal_r 0.0
    foreach point $reset_points {
        lassign $point reset hr
        set pedestal_r [expr {$pedestal_r + ($hr - $reset - $slope * ($reset - $col_reset))
                              / [llength $reset_points]}]
    }
    return [list $pedestal_s $pedestal_r $slope $coupling]
}

proc bench::readout_fit {log data col_reset} {
    set samples [fit::tagged_lines $log sample 9 3]
    set parks [fit::tagged_lines $log park 4 3]
    set reads [fit::tagged_lines $log read 13 24]

    # reads by frame and column
    set points {}
    foreach read $reads {
        lassign $read strobe t hs0 hr0 hs1 hr1 hs2 hr2 hs3 hr3 bus_s bus_r out
        set index [expr {int($strobe) - 1}]
        set frame [expr {$index / 8}]
        set column [expr {($index / 2) % 4}]
        set second [expr {$index % 2}]
        set hold [list $hs0 $hr0 $hs1 $hr1 $hs2 $hr2 $hs3 $hr3]
        dict set points $frame $column $second \
            [list $t [lindex $hold [expr {2 * $column}]] [lindex $hold [expr {2 * $column + 1}]] \
                 $bus_s $bus_r $out]
    }

    lassign [sample_fit $samples $points $col_reset] pedestal_s pedestal_r sample_slope \
        sample_s_coupling

    # crowbar, against the levels of read 1
    set spread {}
    set moved {}
    dict for {frame columns} $points {
        dict for {column pair} $columns {
            lassign [dict get $pair 0] t hs hr
            lassign [dict get $pair 1] t2 hs2 hr2
            lappend spread [expr {$hs - $hr}]
            lappend moved [expr {($hs2 + $hr2) / 2.0 - $hr}]
        }
    }
    lassign [fit::line $spread $moved] crowbar_shift crowbar_weight

    # followers, an offset a column and one gain and curve for each side, and
    # for the s side its response to bus_r through the subtractor
    foreach side {s r} hold_index {1 2} bus_index {3 4} {
        set rows {}
        set targets {}
        dict for {frame columns} $points {
            dict for {column pair} $columns {
                foreach second {0 1} {
                    set point [dict get $pair $second]
                    set hold [lindex $point $hold_index]
                    set row [lrepeat 4 0.0]
                    lset row $column 1.0
                    set row [concat $row [list $hold [expr {$hold * $hold}]]]
                    if {$side eq "s"} {
                        lappend row [lindex $point 4]
                    }
                    lappend rows $row
                    lappend targets [lindex $point $bus_index]
                }
            }
        }
        set coefficients [fit::least_squares $rows $targets]
        for {set column 0} {$column < 4} {incr column} {
            dict set result follower_${side}_offset$column [lindex $coefficients $column]
        }
        dict set result follower_${side}_gain [lindex $coefficients 4]
        dict set result follower_${side}_curve [lindex $coefficients 5]
        if {$side eq "s"} {
            dict set result follower_s_coupling [lindex $coefficients 6]
        }
    }

    # parked buses
    set park_s 0.0
    set park_r 0.0
    foreach park $parks {
        set park_s [expr {$park_s + [lindex $park 1] / [llength $parks]}]
        set park_r [expr {$park_r + [lindex $park 2] / [llength $parks]}]
    }

    dict set result sample_s_pedestal $pedestal_s
    dict set result sample_r_pedestal $pedestal_r
    dict set result sample_slope $sample_slope
    dict set result sample_s_coupling $sample_s_coupling
    dict set result crowbar_weight $crowbar_weight
    dict set result crowbar_shift $crowbar_shift
    dict set result bus_park_s $park_s
    dict set result bus_park_r $park_r
    dict set result out_tau [settling_fit $data $points]
    return $result
}

# One time constant for every read, fitted to the tail of the output's
# approach to its strobe level. Each read switches one clock after the
# previous strobe, 90 ns before its own.
proc bench::settling_fit {data points} {
    lassign [fit::read_wrdata $data 5] time out
    set reads {}
    dict for {frame columns} $points {
        dict for {column pair} $columns {
            foreach second {0 1} {
                lassign [dict get $pair $second] strobe
                lappend reads $strobe
            }
        }
    }

    set rows {}
    set targets {}
    set used 0
    foreach strobe $reads {
        set final [fit::value_at $time $out $strobe]
        set switch [expr {$strobe - 90e-9}]
        set tail {}
        for {set dt 5e-9} {$dt < 80e-9} {set dt [expr {$dt + 0.5e-9}]} {
            set error [expr {abs([fit::value_at $time $out [expr {$switch + $dt}]] - $final)}]
            if {$error < 20e-3 && $error > 0.5e-3} {
                lappend tail [list $dt [expr {log($error)}]]
            }
        }
        if {[llength $tail] < 4} {
            continue
        }
        foreach point $tail {
            lassign $point dt logarithm
            set row [lrepeat [llength $reads] 0.0]
            lset row $used 1.0
            lappend rows [concat $row [list $dt]]
            lappend targets $logarithm
        }
        incr used
    }
    if {$used < 2} {
        error "model: only $used reads settle through 20 mV to 0.5 mV"
    }
    # unused intercepts dropped
    set rows [lmap row $rows {concat [lrange $row 0 [expr {$used - 1}]] [lindex $row end]}]
    set slope [lindex [fit::least_squares $rows $targets] end]
    if {$slope >= 0} {
        error "model: the output does not settle (log slope $slope)"
    }
    return [expr {-1.0 / $slope}]
}

# Subtractor

# out = VREF + offset + gain d + curve d^2 + common (in_r + in_s)/2 with
# d = in_r - in_s, where VREF is the bench source ahead of its 50 ohm. Only the
# points that a read can reach are fitted, because the output stage leaves
# its linear range below VREF.
proc bench::subtractor_fit {data vref} {
    lassign [fit::read_wrdata $data 4] sweep in_r in_s out
    set rows {}
    set targets {}
    foreach r $in_r s $in_s o $out {
        set difference [expr {$r - $s}]
        if {$difference < -0.05 || $difference > 0.75} {
            continue
        }
        lappend rows [list 1.0 $difference [expr {$difference ** 2}] [expr {($r + $s) / 2.0}]]
        lappend targets [expr {$o - $vref}]
    }
    if {[llength $rows] < 20} {
        error "model: $data holds [llength $rows] points in the read range"
    }
    set coefficients [fit::least_squares $rows $targets]
    lassign $coefficients offset gain curve common
    set worst 0.0
    foreach row $rows target $targets {
        set residual [expr {[fit::evaluate_basis $coefficients $row] - $target}]
        set worst [expr {max($worst, abs($residual))}]
    }
    return [dict create sub_offset $offset sub_gain $gain sub_curve $curve sub_common_gain $common \
                fit_subtractor_mv [expr {$worst * 1000.0}]]
}

# Parameters

# Every parameter in the model's order, with the unit and scale of its figure
namespace eval bench {
    variable parameters {
        vrst v 1 vref v 1
        pd_cap ff 1e15 pd_cap_rise per_v 1 pd_selected_cap ff 1e15 pd_selected_cap_rise per_v 1
        pd_release mv 1e3 pd_start_delay ns 1e9 pd_select mv 1e3 pd_select_slope {} 1
        col_reset v 1 pixel_gain {} 1 pixel_curve per_v 1 pixel_cubic per_v2 1
        pixel_overdrive mv 1e3 col_floor v 1 clamp_slope mv 1e3 col_lag ns 1e9 reset_residue {} 1
        sample_s_pedestal mv 1e3 sample_r_pedestal mv 1e3 sample_slope {} 1
        sample_s_coupling {} 1
        crowbar_weight {} 1 crowbar_shift mv 1e3
        follower_s_gain {} 1 follower_r_gain {} 1 follower_s_curve per_v 1 follower_r_curve per_v 1
        follower_s_coupling {} 1
        follower_s_offset0 v 1 follower_s_offset1 v 1 follower_s_offset2 v 1 follower_s_offset3 v 1
        follower_r_offset0 v 1 follower_r_offset1 v 1 follower_r_offset2 v 1 follower_r_offset3 v 1
        bus_park_s v 1 bus_park_r v 1
        sub_gain {} 1 sub_curve per_v 1 sub_offset mv 1e3 sub_common_gain {} 1 out_tau ns 1e9
    }
}

proc bench::write_parameters {path values} {
    variable parameters
    set channel [open $path w]
    puts $channel "# Channel model parameters from the model bench at $::env(SIGNOFF_CORNER),\
        $::env(SIGNOFF_VDD) V, $::env(SIGNOFF_TEMP) C"
    foreach {name unit scale} $parameters {
        if {![dict exists $values $name]} {
            error "model: no value for $name"
        }
        puts $channel [format "%s %.9g" $name [dict get $values $name]]
    }
    close $channel
}

proc bench::print_parameters {values} {
    variable parameters
    foreach {name unit scale} $parameters {
        set figure [expr {$unit eq {} ? "param_$name" : "param_${name}_$unit"}]
        puts [format "%s = %.6g" $figure [expr {[dict get $values $name] * $scale}]]
    }
}

# The bench's VREF source, from the supplies that every deck includes
proc bench::vref_source {} {
    variable root
    set path [file join $root benches include supplies.inc]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^VREF\s+\S+\s+0\s+(\S+)\s*$} $text -> value]} {
        error "model: no VREF source in $path"
    }
    return [::measure::number $path $value]
}

# Comparison

# Two frames of four columns from dark to 0.9 of saturation, then a third frame
# whose first column sits on the knee. The transistor deck stops after that
# column, so only the model reads the rest of the third frame.
namespace eval bench {
    variable compare_exposures {{0 0.18 0.36 0.54} {0.72 0.90 0 0.36} {1.1 0 0 0}}
    variable compared_reads 8
    variable knee_read 8
}

# Returns {read1 read2 dds} in mV for every read of the model run
proc bench::model_reads {parameters_path} {
    variable root
    variable dir
    variable compare_exposures
    variable qsat
    variable window
    set vvp [file join $root build model_run.vvp]
    if {![file exists $vvp]} {
        error "model: $vvp is missing; run make all"
    }
    set frames [lmap exposures $compare_exposures {
        join [lmap x $exposures {format %.6g [expr {$x * $qsat / $window}]}] ,
    }]
    set log [file join $dir model_run.log]
    if {[catch {exec vvp -n $vvp +params=$parameters_path +photocurrents=[join $frames {;}] \
                    +starts_ns=[join [drive_starts drive4_compare.inc] ,] >& $log} message]} {
        error "model: the model run failed: $message (see $log)"
    }
    return [model_log_reads $log [expr {4 * [llength $compare_exposures]}]]
}

proc bench::model_log_reads {log expected} {
    if {[catch {open $log r} channel]} {
        error "model: $log: cannot open: $channel"
    }
    set text [read $channel]
    close $channel
    set reads {}
    foreach line [split $text \n] {
        if {[string match "read *" $line]} {
            if {![regexp {^read frame=(\d+) column=(\d+) read1=(\S+) read2=(\S+) dds_mv=(\S+)$} \
                      $line -> frame column read1 read2 dds]} {
                error "model: $log: unreadable line \"$line\""
            }
            lassign [::measure::numbers $log [list $read1 $read2 $dds]] read1 read2 dds
            lappend reads [list [expr {$read1 * 1000.0}] [expr {$read2 * 1000.0}] $dds]
        }
    }
    if {[llength $reads] != $expected} {
        error "model: $log holds [llength $reads] reads, expected $expected"
    }
    return $reads
}

# Returns {read1 read2 dds} in mV for every read of the transistor deck
proc bench::transistor_reads {log expected} {
    set reads {}
    set index 0
    foreach read [fit::tagged_lines $log transistor_read 3 $expected] {
        lassign $read number read1 read2
        if {$number != $index} {
            error "model: $log: read $number where $index was expected"
        }
        lappend reads [list [expr {$read1 * 1000.0}] [expr {$read2 * 1000.0}] \
                           [expr {($read1 - $read2) * 1000.0}]]
        incr index
    }
    return $reads
}

# Largest model-minus-transistor differences of the delta-difference output,
# read 1 and read 2 over the first reads, and the difference at the knee read
proc bench::agreement {model transistor compared knee} {
    if {[llength $transistor] <= $knee || [llength $model] <= $knee} {
        error "model: [llength $transistor] transistor and [llength $model] model reads\
            hold no knee read $knee"
    }
    if {$compared < 1 || $compared > $knee} {
        error "model: $compared compared reads against a knee read $knee"
    }
    set result {}
    foreach name {read1 read2 error} field {0 1 2} {
        set first [lmap read [lrange $model 0 [expr {$compared - 1}]] {lindex $read $field}]
        set second [lmap read [lrange $transistor 0 [expr {$compared - 1}]] {lindex $read $field}]
        lassign [fit::worst_difference $first $second] worst index
        dict set result [expr {$name eq "error" ? "error_mv" : "${name}_error_mv"}] $worst
        dict set result [expr {$name eq "error" ? "error_read" : "${name}_error_read"}] $index
    }
    lassign [::measure::numbers knee [list [lindex $model $knee 2] [lindex $transistor $knee 2]]] \
        model_knee transistor_knee
    dict set result knee_error_mv [expr {abs($model_knee - $transistor_knee)}]
    return $result
}

proc bench::exposure_parameters {} {
    variable compare_exposures
    if {[llength $compare_exposures] != 3} {
        error "model: the deck takes three frames of exposures"
    }
    set names {}
    foreach prefix {xa xb xc} exposures $compare_exposures {
        set column 0
        foreach x $exposures {
            lappend names "$prefix$column=$x"
            incr column
        }
    }
    return ".param [join $names]"
}

# Main

proc bench::main {} {
    variable dir
    set dir [file normalize [setting SIGNOFF_DIR]]
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_HEADER SIGNOFF_NETLIST} {
        setting $name
    }

    # block runs
    set vref [vref_source]
    set values [dict create vref $vref]
    run_deck [write_deck subtractor.sp subtractor.sp]
    set values [dict merge $values [subtractor_fit [file join $dir subtractor.dat] $vref]]
    run_deck [write_deck pixel.sp pixel.sp]
    set values [dict merge $values [pixel_fit [file join $dir pixel.dat]]]
    set log [run_deck [write_deck readout.sp readout.sp [list @LEVELS@ [readout_levels]]]]
    set values [dict merge $values \
                    [readout_fit $log [file join $dir readout.dat] [dict get $values col_reset]]]

    set parameters_path [file join $dir model.params]
    write_parameters $parameters_path $values
    print_parameters $values
    foreach name {fit_column_mv fit_subtractor_mv} {
        puts [format "%s = %.4g" $name [dict get $values $name]]
    }

    # model and transistors
    variable compared_reads
    variable knee_read
    set model [model_reads $parameters_path]
    set log [run_deck [write_deck compare.sp compare.sp [list @EXPOSURES@ [exposure_parameters] \
                                                               @SAVE@ {} @WRITE@ {}]]]
    set transistor [transistor_reads $log [expr {$knee_read + 1}]]

    set index 0
    foreach a $transistor b $model {
        if {$index > $knee_read} {
            break
        }
        lassign $a read1 read2 dds
        lassign $b model1 model2 model_dds
        puts [format "read %d (frame %d, column %d): transistor %.3f mV (%.3f, %.3f V), model %.3f mV\
                      (%.3f, %.3f V), differences %.3f mV (%.3f, %.3f mV)" \
                  $index [expr {$index / 4 + 1}] [expr {$index % 4}] \
                  $dds [expr {$read1 / 1000.0}] [expr {$read2 / 1000.0}] \
                  $model_dds [expr {$model1 / 1000.0}] [expr {$model2 / 1000.0}] \
                  [expr {$model_dds - $dds}] [expr {$model1 - $read1}] [expr {$model2 - $read2}]]
        incr index
    }
    set figures [agreement $model $transistor $compared_reads $knee_read]
    foreach name {error_mv read1_error_mv read2_error_mv knee_error_mv} {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch bench::main message]} {
        puts stderr $message
        exit 1
    }
}
