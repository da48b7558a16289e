# OpenROAD script of the flow's power: netlist and SDF for the activity run, then the report

proc fail {message} {
    puts stderr "power: $message"
    exit 1
}

foreach name {POWER_STEP POWER_RESULTS POWER_FOLDER POWER_CORNERS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set step $::env(POWER_STEP)
set results $::env(POWER_RESULTS)
set folder $::env(POWER_FOLDER)
set corners $::env(POWER_CORNERS)

# routed design at every power corner
read_db [file join $results 6_final.odb]
define_corners {*}[dict keys $corners]
dict for {corner liberty} $corners {
    read_liberty -corner $corner $liberty
}
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]

# Icarus splits SDF instance paths at every dot, escaped or not, so the dots
# that flattening leaves in names become underscores. Both steps rename alike,
# so the netlist, its SDF and the VCD all carry the new names.
set block [ord::get_db_block]
foreach object [concat [$block getInsts] [$block getNets]] {
    set name [$object getName]
    if {[string first . $name] >= 0} {
        $object rename [string map {. _} $name]
    }
}

proc section {path title} {
    set channel [open $path a]
    puts $channel "\n[string repeat = 74]\n$title\n[string repeat - 74]"
    close $channel
}

switch -- $step {
    netlist {
        # Fill and other cells without signal pins stay out of the netlist.
        set physical {}
        foreach library [[ord::get_db] getLibs] {
            foreach master [$library getMasters] {
                set signal 0
                foreach terminal [$master getMTerms] {
                    if {[$terminal getSigType] ni {POWER GROUND}} {
                        set signal 1
                    }
                }
                if {!$signal} {
                    lappend physical [$master getName]
                }
            }
        }
        write_verilog -remove_cells $physical [file join $folder sequencer.v]
        set sdf_path [file join $folder sequencer.sdf]
        write_sdf -corner [lindex [dict keys $corners] 0] -include_typ -no_timestamp -digits 4 $sdf_path

        # Icarus takes the typical value of every triple, and write_sdf leaves
        # it out of the header's voltage and temperature, so they get it here.
        set channel [open $sdf_path r]
        set text [read $channel]
        close $channel
        set text [regsub -all {\((VOLTAGE|TEMPERATURE) ([-0-9.]+)::([-0-9.]+)\)} $text {(\1 \2:\2:\3)}]
        set channel [open $sdf_path w]
        puts -nonewline $channel $text
        close $channel
    }
    report {
        foreach name {POWER_VCD POWER_SCOPE} {
            if {![info exists ::env($name)] || $::env($name) eq ""} {
                fail "$name is not set"
            }
        }
        read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)

        set path [file join $folder power.rpt]
        file delete $path
        section $path "power report_activity_annotation"
        sta::redirect_file_append_begin $path
        report_activity_annotation
        sta::redirect_file_end
        section $path "power report_power"
        dict for {corner liberty} $corners {
            set channel [open $path a]
            puts $channel "Corner: $corner"
            close $channel
            sta::redirect_file_append_begin $path
            report_power -corner $corner
            sta::redirect_file_end
        }
    }
    default {
        fail "unknown step $step"
    }
}
