#!/usr/bin/env tclsh
# Sequencer synthesized onto sg13g2_stdcell for the gate-level reset test

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow netlist.tcl]

proc fail {message} {
    puts stderr "gates: $message"
    exit 1
}

if {[llength $argv] < 1} {
    fail "usage: tclsh flow/gates.tcl FOLDER NAME=VALUE..."
}
set folder [file normalize [lindex $argv 0]]
set parameters {}
foreach setting [lrange $argv 1 end] {
    if {![regexp {^(\w+)=(\d+)$} $setting -> name value]} {
        fail "expected NAME=VALUE, got \"$setting\""
    }
    lappend parameters -G $name=$value
}

# The typical Liberty at nominal VDDL maps the cells. The reset test does not
# time them, so one corner serves.
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
if {![file readable $liberty]} {
    fail "missing Liberty $liberty"
}
set yosys yosys
if {[info exists ::env(YOSYS)] && $::env(YOSYS) ne ""} {
    set yosys $::env(YOSYS)
}
if {[auto_execok $yosys] eq ""} {
    fail "no $yosys on the path"
}

# Stale outputs go first, so that a failed run leaves nothing to simulate.
file mkdir $folder
set netlist [file join $folder sequencer.v]
set include [file join $folder flops.svh]
set log [file join $folder yosys.log]
file delete $netlist $include

# synthesis
set script [file join $folder synth.ys]
set channel [open $script w]
puts $channel "# Written by flow/gates.tcl
read_liberty -lib $liberty
read_slang -D SYNTHESIS $parameters --top sequencer [file join $root rtl sequencer.sv]
synth -top sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
write_verilog -noattr -noexpr $netlist.part"
close $channel

if {[catch {exec $yosys -q -l $log -s $script >& /dev/null} message]} {
    if {[file readable $log]} {
        puts stderr [join [lrange [split [netlist::read_file $log] \n] end-20 end] \n]
    }
    fail "yosys failed ($message), see $log"
}

# flops of the netlist, for the bench
if {[catch {
    set pins [netlist::state_pins [netlist::read_file $liberty]]
    set flops [netlist::flops [netlist::read_file $netlist.part] $pins]
} message]} {
    fail "$netlist.part: $message"
}
set channel [open $include w]
puts -nonewline $channel [netlist::flops_include $flops [file tail $netlist]]
close $channel
file rename -force $netlist.part $netlist
puts "gates: [llength $flops] flops in $netlist"
