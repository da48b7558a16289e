# Column FPN with and without the crowbar step, from the fpn bench's reads

source [file join [file dirname [info script]] .. .. scripts measure.tcl]

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    lassign [measure::read_table [file join $::env(SIGNOFF_DIR) fpn.dat] 3] columns first second
    if {[llength $columns] != 16} {
        error "expected 16 columns, read [llength $columns]"
    }

    set difference {}
    foreach one $first two $second {
        lappend difference [expr {$one - $two}]
    }
    set dds [measure::sigma $difference]
    set plain [measure::sigma $first]

    puts [format "dds_sigma_mv = %.6g" [expr {$dds * 1e3}]]
    puts [format "read1_sigma_mv = %.6g" [expr {$plain * 1e3}]]
    puts [format "reduction_db = %.6g" [measure::ratio_db $plain $dds]]
}

if {[catch main message]} {
    puts stderr "fpn: $message"
    exit 1
}
