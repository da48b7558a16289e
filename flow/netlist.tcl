# Readers for a Liberty file and a flat gate-level netlist from Yosys

namespace eval netlist {}

proc netlist::read_file {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Sequential cells of a Liberty text, as a dict from cell name to the output pin
# that carries the stored state. A cell is sequential when it holds an ff or a
# latch group, and its state pin is the output whose function is that group's
# first variable.
proc netlist::state_pins {liberty} {
    set starts [regexp -all -indices -inline {\mcell\s*\(\s*"?([\w.]+)"?\s*\)\s*\{} $liberty]
    if {[llength $starts] == 0} {
        error "no cell in the Liberty text"
    }
    set pins {}
    set count [expr {[llength $starts] / 2}]
    for {set index 0} {$index < $count} {incr index} {
        set first [lindex $starts [expr {2 * $index}] 0]
        set name [string range $liberty {*}[lindex $starts [expr {2 * $index + 1}]]]
        if {$index + 1 < $count} {
            set last [expr {[lindex $starts [expr {2 * $index + 2}] 0] - 1}]
        } else {
            set last end
        }
        set body [string range $liberty $first $last]

        # A scan cell repeats its pins in a test_cell group, which is left out.
        if {[regexp -indices {\mtest_cell\s*\(} $body span]} {
            set body [string range $body 0 [expr {[lindex $span 0] - 1}]]
        }
        set groups [regexp -all -inline {\m(?:ff|latch)\s*\(\s*"?(\w+)"?\s*,} $body]
        if {[llength $groups] == 0} {
            continue
        }
        set state [lindex $groups 1]
        set found {}
        foreach {- pin} [regexp -all -inline {\mpin\s*\(\s*"?(\w+)"?\s*\)\s*\{} $body] {
            set pin_body [pin_body $body $pin]
            if {[regexp {\mdirection\s*:\s*"?output"?\s*;} $pin_body]
                    && [regexp "\\mfunction\\s*:\\s*\"\\(?\\s*$state\\s*\\)?\"\\s*;" $pin_body]} {
                lappend found $pin
            }
        }
        if {[llength $found] != 1} {
            error "cell $name: [llength $found] outputs carry its state $state"
        }
        dict set pins $name [lindex $found 0]
    }
    return $pins
}

# The attributes of one pin group of a cell, up to its first nested group
proc netlist::pin_body {cell_text pin} {
    if {![regexp -indices "\\mpin\\s*\\(\\s*\"?$pin\"?\\s*\\)\\s*\\\{" $cell_text span]} {
        error "no pin $pin"
    }
    set rest [string range $cell_text [expr {[lindex $span 1] + 1}] end]
    regexp {^[^{}]*} $rest head
    return $head
}

# Instances of a flat Verilog netlist as a list of {type name connections}
# triples, with the connections as a dict from pin to net.
proc netlist::instances {verilog} {
    if {![regexp {\mmodule\s+\w+} $verilog] || ![regexp {\mendmodule\M} $verilog]} {
        error "no whole module in the netlist"
    }
    set result {}
    set pattern {(?:^|;|\n)\s*(\w+)\s+(\\\S+\s|\w+)\s*\(\s*(\.[^;]*)\)\s*;}
    foreach {- type name body} [regexp -all -inline $pattern $verilog] {
        set connections {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] {
            dict set connections $pin $net
        }
        lappend result [list $type [string trimright $name] $connections]
    }
    return $result
}

# The flops of a netlist as a list of {instance state_pin net}, in netlist order
proc netlist::flops {verilog state_pins} {
    set result {}
    foreach instance [instances $verilog] {
        lassign $instance type name connections
        if {![dict exists $state_pins $type]} {
            continue
        }
        set pin [dict get $state_pins $type]
        if {![dict exists $connections $pin]} {
            error "flop $name ($type) has its state pin $pin unconnected"
        }
        lappend result [list $name $pin [dict get $connections $pin]]
    }
    if {[llength $result] == 0} {
        error "no flop in the netlist"
    }
    return $result
}

# The bench's include: one wire holding every flop's state pin, first flop in bit 0
proc netlist::flops_include {flops source} {
    set count [llength $flops]
    set lines [list "// Written by flow/gates.tcl from $source, do not edit" \
        "wire \[$count-1:0\] flops = \{"]
    set index $count
    foreach flop [lreverse $flops] {
        lassign $flop name pin net
        incr index -1
        if {[string index $name 0] eq "\\"} {
            set reference "dut.$name .$pin"
        } else {
            set reference "dut.$name.$pin"
        }
        set separator [expr {$index > 0 ? "," : ""}]
        lappend lines "    $reference$separator  // $index: $net"
    }
    lappend lines "\};"
    return "[join $lines \n]\n"
}
