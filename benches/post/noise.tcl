# Readout noise of both reads from the noise bench's .noise spectra

source [file join [file dirname [info script]] .. .. scripts measure.tcl]

proc read_params {path keys} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot open: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel

    set params {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path:$line_number: expected \"key value\", found [llength $fields] fields"
        }
        lassign $fields key value
        if {[dict exists $params $key]} {
            error "$path:$line_number: $key given twice"
        }
        dict set params $key [measure::number "$path:$line_number: $key" $value]
    }

    foreach key $keys {
        if {![dict exists $params $key]} {
            error "$path: $key is missing"
        }
        set value [dict get $params $key]
        if {$key eq "temp_c"} {
            if {$value <= -273.15} {
                error "$path: temp_c must be above absolute zero, got $value"
            }
        } elseif {$value <= 0} {
            error "$path: $key must be positive, got $value"
        }
    }
    return $params
}

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    set keys {temp_c c_hold_f gain period_s sample_period_s}
    set params [read_params [file join $folder noise_params.dat] $keys]
    foreach key $keys {
        set $key [dict get $params $key]
    }
    lassign [measure::read_table [file join $folder noise_sample.dat] 2] sample_freqs sample_densities
    lassign [measure::read_table [file join $folder noise_read.dat] 2] read_freqs read_densities
    set crowbar_path [file join $folder noise_crowbar.dat]
    lassign [measure::read_table $crowbar_path 2] crowbar_freqs crowbar_densities

    # CS and CR each hold kT/C
    set ktc [expr {$gain * sqrt(2.0) * [measure::ktc_noise $temp_c $c_hold_f]}]

    # follower and sink noise, held on CS and then on CR one sample period later
    set sample [measure::weighted_noise $sample_freqs $sample_densities $sample_period_s]

    set read [measure::weighted_noise $read_freqs $read_densities $period_s]

    # The crowbar is closed in read 2 only, so its noise has no partner in read 1 to
    # cancel against. It is integrated without the read weight and added once.
    set crowbar [measure::integrated_noise $crowbar_freqs $crowbar_densities]
    if {$crowbar <= 0} {
        error "$crowbar_path: the crowbar noise integrates to zero"
    }

    set total [expr {sqrt($ktc ** 2 + $sample ** 2 + $read ** 2 + $crowbar ** 2)}]

    # the same total at the hold capacitors, through the read gain
    set hold_total [expr {$total / $gain}]

    foreach name {ktc sample read crowbar total hold_total} {
        puts [format "%s_uv = %.6g" $name [expr {[set $name] * 1e6}]]
    }
}

if {[catch main message]} {
    puts stderr "noise: $message"
    exit 1
}
