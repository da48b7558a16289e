#!/usr/bin/env tclsh
# Runs Icarus builds one after another and sums their whole-number figures

namespace eval logic_runs {}

# The named figures of one run's output as a dict. Each must appear on exactly
# one line "name = N" with N a whole number.
proc logic_runs::figures {output names} {
    set result {}
    foreach name $names {
        set lines [regexp -all -inline -line "^\\s*$name\\s*=.*$" $output]
        if {[llength $lines] != 1} {
            error "[llength $lines] lines of $name"
        }
        set line [lindex $lines 0]
        if {![regexp "^\\s*$name\\s*=\\s*(\\d+)\\s*$" $line -> value]} {
            error "unreadable figure line \"[string trim $line]\""
        }
        dict set result $name [scan $value %d]
    }
    return $result
}

# The run's output with its figure lines taken out, each other line after the label
proc logic_runs::echo {label output names} {
    set kept {}
    foreach line [split [string trimright $output \n] \n] {
        set figure 0
        foreach name $names {
            if {[regexp "^\\s*$name\\s*=" $line]} {
                set figure 1
            }
        }
        if {!$figure} {
            lappend kept "$label: $line"
        }
    }
    return [join $kept \n]
}

# Runs one build. Returns {output figures}, or an error when the run fails or
# its figures cannot be read. A failed run's output is quoted line by line
# after its label, so that none of its figures reads as a total.
proc logic_runs::run {vvp label path plusargs names} {
    if {![file isfile $path]} {
        error "missing build $path"
    }
    if {[catch {exec $vvp -n $path {*}$plusargs 2>@1} output]} {
        set quoted [lmap line [split [string trim $output] \n] {string cat "$label: " $line}]
        error "$path failed:\n[join $quoted \n]"
    }
    if {[catch {figures $output $names} figures]} {
        error "$path: $figures"
    }
    return [list $output $figures]
}

# Sums the figures over runs given as a list of label and build pairs
proc logic_runs::sum {vvp plusargs names runs} {
    if {[llength $runs] == 0 || [llength $runs] % 2} {
        error "expected pairs of a label and a build, got \"$runs\""
    }
    set totals {}
    foreach name $names {
        dict set totals $name 0
    }
    foreach {label path} $runs {
        lassign [run $vvp $label $path $plusargs $names] output figures
        set echoed [echo $label $output $names]
        if {$echoed ne ""} {
            puts $echoed
        }
        set summary {}
        dict for {name value} $figures {
            lappend summary "$name $value"
            dict incr totals $name $value
        }
        puts "$label: [join $summary {, }]"
    }
    return $totals
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set vvp vvp
    set names {}
    set plusargs {}
    set runs {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set argument [lindex $argv $index]
        switch -- $argument {
            -vvp      { set vvp [lindex $argv [incr index]] }
            -figures  { set names [lindex $argv [incr index]] }
            -plusargs { set plusargs [lindex $argv [incr index]] }
            default   { lappend runs $argument }
        }
    }
    if {[llength $names] == 0} {
        puts stderr "logic_runs: no -figures given"
        exit 1
    }
    if {[catch {logic_runs::sum $vvp $plusargs $names $runs} totals]} {
        puts stderr "logic_runs: $totals"
        exit 1
    }
    puts "runs = [expr {[llength $runs] / 2}]"
    dict for {name value} $totals {
        puts "$name = $value"
    }
}
