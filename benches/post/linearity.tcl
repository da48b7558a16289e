# Saturation swing from the linearity bench's exposure sweep

source [file join [file dirname [info script]] .. .. scripts measure.tcl]

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    lassign [measure::read_table [file join $::env(SIGNOFF_DIR) linearity.dat] 2] exposures outputs

    set swing [measure::fit_swing $exposures $outputs 0.01]
    puts [format "swing_mv = %.6g" [expr {$swing * 1e3}]]
    puts "points = [llength $exposures]"
}

if {[catch main message]} {
    puts stderr "linearity: $message"
    exit 1
}
