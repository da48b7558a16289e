# Readers for the OpenROAD flow's own reports

namespace eval reports {}

proc reports::read_file {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Lines of one titled section of a metrics report, the part between the
# title's dashed rule and the next rule of equals signs.
proc reports::section {text title} {
    set lines [split $text \n]
    set found {}
    for {set index 1} {$index < [llength $lines] - 1} {incr index} {
        if {[string trim [lindex $lines $index]] eq $title
                && [regexp {^=+$} [lindex $lines $index-1]]
                && [regexp {^-+$} [lindex $lines $index+1]]} {
            lappend found $index
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] sections titled \"$title\""
    }

    set body {}
    foreach line [lrange $lines [lindex $found 0]+2 end] {
        if {[regexp {^=+$} $line]} {
            break
        }
        lappend body $line
    }
    return $body
}

# Corner and slack of each timing path in report_checks output. Every path
# must name its corner, which OpenSTA does only with several corners defined.
proc reports::path_slacks {lines} {
    set paths {}
    set open 0
    foreach line $lines {
        if {[regexp {^Startpoint:} $line]} {
            if {$open} {
                error "a path has no slack"
            }
            set open 1
            set corner {}
            continue
        }
        if {[regexp {^Corner:\s*(\S+)\s*$} $line -> name]} {
            if {!$open} {
                error "corner outside a path"
            }
            set corner $name
            continue
        }
        if {![string match {*slack (*} $line]} {
            continue
        }

        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack verdict]
                || ![string is double -strict $slack]} {
            error "unreadable slack line: [string trim $line]"
        }
        if {!$open} {
            error "slack outside a path"
        }
        if {$corner eq {}} {
            error "a path names no corner"
        }
        # The verdict and the sign must agree, so a lost minus sign is caught.
        if {($verdict eq "MET" && $slack < 0) || ($verdict eq "VIOLATED" && $slack > 0)} {
            error "slack $slack marked $verdict"
        }
        lappend paths [list $corner $slack]
        set open 0
    }
    if {$open} {
        error "a path has no slack"
    }
    if {[llength $paths] == 0} {
        error "no timing paths"
    }
    return $paths
}

# Worst slack of report_checks -path_delay max (setup) or min (hold) in a
# report, as {slack corner}. Every corner must be one of corners.
proc reports::worst_slack {path stage delay corners} {
    set lines [section [read_file $path] "$stage report_checks -path_delay $delay"]
    set worst {}
    foreach pair [path_slacks $lines] {
        lassign $pair corner slack
        if {$corner ni $corners} {
            error "path at corner $corner, expected one of $corners"
        }
        if {$worst eq {} || $slack < [lindex $worst 0]} {
            set worst [list $slack $corner]
        }
    }
    return $worst
}

# Violations left by detailed routing. The router's last count in its log must
# agree with the entries of its DRC report.
proc reports::route_violations {log_path drc_path} {
    set count {}
    set done 0
    foreach line [split [read_file $log_path] \n] {
        if {[regexp {DRT-0199\]\s+Number of violations = (\S+)\.$} $line -> number]} {
            if {![string is integer -strict $number] || $number < 0} {
                error "unreadable violation count: $line"
            }
            set count $number
            set done 0
        } elseif {[string match {*DRT-0198\] Complete detail routing.*} $line]} {
            set done 1
        }
    }
    if {$count eq {} || !$done} {
        error "detailed routing did not finish in $log_path"
    }

    set entries 0
    foreach line [split [read_file $drc_path] \n] {
        if {[string match {violation type: *} $line]} {
            incr entries
        } elseif {[string trim $line] ne {} && ![string match "\t*" $line]} {
            error "unreadable DRC report line: $line"
        }
    }
    if {$entries != $count} {
        error "the routing log counts $count violations and $drc_path lists $entries"
    }
    return $count
}

# Early and late derates that a written SDC applies to every delay
proc reports::derates {path} {
    set early {}
    set late {}
    foreach line [split [read_file $path] \n] {
        if {![regexp {^\s*set_timing_derate\s} $line]} {
            continue
        }
        if {![regexp {^\s*set_timing_derate\s+-(early|late)\s+(\S+)\s*$} $line -> edge value]
                || ![string is double -strict $value]} {
            error "derate line not read: [string trim $line]"
        }
        set $edge $value
    }
    if {$early eq {} || $late eq {}} {
        error "no early and late derate in $path"
    }
    return [list $early $late]
}

# Total power of report_power at each corner, in watts, as a dict from corner
# to total. Each corner of corners must have exactly one table, whose total
# must equal the sum of its internal, switching and leakage parts.
proc reports::power {path stage corners} {
    set lines [section [read_file $path] "$stage report_power"]
    set totals {}
    set corner {}
    foreach line $lines {
        if {[regexp {^Corner:\s*(\S+)\s*$} $line -> name]} {
            if {$corner ne {}} {
                error "corner $corner has no total"
            }
            if {[dict exists $totals $name]} {
                error "corner $name reported twice"
            }
            set corner $name
            continue
        }
        if {![regexp {^Total\s} $line]} {
            continue
        }
        if {$corner eq {}} {
            error "total outside a corner"
        }
        if {![regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$} $line -> internal switching leakage total]} {
            error "unreadable total line: [string trim $line]"
        }
        foreach value [list $internal $switching $leakage $total] {
            if {![string is double -strict $value] || $value < 0} {
                error "unreadable total line: [string trim $line]"
            }
        }

        # The parts are printed to three digits, so they may miss the total by 1%.
        set sum [expr {$internal + $switching + $leakage}]
        if {abs($sum - $total) > 0.01 * $total} {
            error "corner $corner: parts add up to $sum W against a total of $total W"
        }
        dict set totals $corner $total
        set corner {}
    }
    if {$corner ne {}} {
        error "corner $corner has no total"
    }
    foreach name $corners {
        if {![dict exists $totals $name]} {
            error "no power at corner $name"
        }
    }
    dict for {name total} $totals {
        if {$name ni $corners} {
            error "power at corner $name, expected one of $corners"
        }
    }
    return $totals
}

# Pins with activity from the VCD and all pins, as {vcd pins}, from the
# source counts of report_activity_annotation. The unannotated count must be
# listed, and every line must be a source and its count.
proc reports::annotation {path stage} {
    set counts {}
    foreach line [section [read_file $path] "$stage report_activity_annotation"] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^\s*(\w+)\s+(\d+)\s*$} $line -> source count]} {
            error "unreadable annotation line: [string trim $line]"
        }
        if {[dict exists $counts $source]} {
            error "source $source counted twice"
        }
        dict set counts $source [scan $count %d]
    }
    if {![dict exists $counts unannotated]} {
        error "no count of unannotated pins"
    }
    set pins 0
    foreach count [dict values $counts] {
        incr pins $count
    }
    if {$pins == 0} {
        error "no pins counted"
    }
    set vcd [expr {[dict exists $counts vcd] ? [dict get $counts vcd] : 0}]
    return [list $vcd $pins]
}

# Power of an activity run, as a dict of the total at typ, slow and fast in
# watts, the worse of slow and fast (worst) and the pins counted (pins). Every
# pin must take its activity from the VCD, because a pin left to the default
# activity would bring the guess back into the figure.
proc reports::activity_power {path stage} {
    lassign [annotation $path $stage] vcd pins
    if {$vcd != $pins} {
        error "[expr {$pins - $vcd}] of $pins pins without activity from the VCD"
    }
    set totals [power $path $stage {typ slow fast}]
    set result [dict create pins $pins worst [lindex [highest_power [dict remove $totals typ]] 1]]
    foreach corner {typ slow fast} {
        dict set result $corner [dict get $totals $corner]
    }
    return $result
}

# Highest total power of the corners, as {watts corner}
proc reports::highest_power {totals} {
    set highest {}
    dict for {corner total} $totals {
        if {$highest eq {} || $total > [lindex $highest 0]} {
            set highest [list $total $corner]
        }
    }
    return $highest
}
