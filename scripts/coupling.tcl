# Hold node coupling of the switching nets and of neighbouring slices, read from the extracted strip's capacitors

package require Tcl 8.6

namespace eval ::coupling {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?(meg|[afpnumk])?$}
    variable scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 {} 1.0}

    # Switching nets that are their own mirror, and pairs that mirror each other
    variable own_mirror {col cb cb_b sel sel_b}
    variable mirrored {shs shr shs_b shr_b}
}

# Returns a SPICE value in base units
proc ::coupling::value {what text} {
    variable number_pattern
    variable scales
    set text [string tolower $text]
    if {![regexp $number_pattern $text -> mantissa exponent suffix]} {
        error "$what: \"$text\" is not a number"
    }
    set number [expr {[scan [string range $text 0 end-[string length $suffix]] %g] * [dict get $scales $suffix]}]
    if {![string is double -strict $number] || $number < 0} {
        error "$what: \"$text\" is not a capacitance"
    }
    return $number
}

# Reads the capacitors of subcircuit strip into a dict {net net} -> farads, both orders.
# Pieces of one net (NET__2 and the like) are folded into NET.
proc ::coupling::read_netlist {path} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot open: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel

    set caps [dict create]
    set nets [dict create]
    set inside 0
    set found 0
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index $line 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $fields 1]] eq "strip"}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match c* $first]} {
            if {[llength $fields] < 4} {
                error "$path:$line_number: capacitor needs two nets and a value"
            }
            lassign $fields name one two text
            set farads [value $path:$line_number $text]
            set one [piece $one]
            set two [piece $two]
            dict incr nets $one
            dict incr nets $two
            if {$one eq $two} {
                continue
            }
            foreach key [list [list $one $two] [list $two $one]] {
                dict set caps $key [expr {[get $caps {*}$key] + $farads}]
            }
        } elseif {[string match x* $first] || [string match m* $first]} {
            foreach net [lrange $fields 1 end] {
                if {[string first = $net] < 0} {
                    dict incr nets [piece $net]
                }
            }
        }
    }
    if {$found == 0} {
        error "$path: no subcircuit strip"
    }
    if {[dict size $caps] == 0} {
        error "$path: no capacitors between nets"
    }
    return [list $caps $nets]
}

proc ::coupling::piece {net} {
    regsub {__[0-9]+$} [string tolower $net] {} net
    return $net
}

proc ::coupling::get {caps one two} {
    if {[dict exists $caps [list $one $two]]} {
        return [dict get $caps [list $one $two]]
    }
    return 0.0
}

# Slice indices, from the hold nodes xcN_hs and xcN_hr; both must be there
proc ::coupling::slices {nets} {
    set indices {}
    foreach net [dict keys $nets] {
        if {[regexp {^xc([0-9]+)_h[sr]$} $net -> index]} {
            lappend indices $index
        }
    }
    set indices [lsort -integer -unique $indices]
    if {[llength $indices] == 0} {
        error "no hold nodes xcN_hs or xcN_hr"
    }
    foreach index $indices {
        foreach node {hs hr} {
            if {![dict exists $nets xc${index}_$node]} {
                error "slice $index has no net xc${index}_$node"
            }
        }
    }
    return $indices
}

# Worst difference of one slice in farads. A net that is its own mirror must couple
# equally to hs and hr. A signal side net must couple to hs as its reset side mirror
# couples to hr, and to hr as the mirror couples to hs.
proc ::coupling::slice_difference {caps index} {
    variable own_mirror
    variable mirrored
    set hs xc${index}_hs
    set hr xc${index}_hr
    set worst 0.0
    foreach port $own_mirror {
        set net $port$index
        set difference [expr {abs([get $caps $net $hs] - [get $caps $net $hr])}]
        set worst [expr {max($worst, $difference)}]
    }
    foreach {signal reset} $mirrored {
        set own [expr {abs([get $caps $signal $hs] - [get $caps $reset $hr])}]
        set cross [expr {abs([get $caps $signal $hr] - [get $caps $reset $hs])}]
        set worst [expr {max($worst, $own, $cross)}]
    }
    return $worst
}

# Largest coupling of a sample gate net to its own side's hold node, for the record
proc ::coupling::sample_gate {caps index} {
    set largest 0.0
    foreach {net node} {shs hs shs_b hs shr hr shr_b hr} {
        set largest [expr {max($largest, [get $caps $net xc${index}_$node])}]
    }
    return $largest
}

# Largest coupling of either hold node of one slice to a hold node of any other slice.
# Every hold node moves at shs and shr, and at its own column's crowbar, so any such
# capacitor kicks the other slice's held level and none of it cancels in hs minus hr.
proc ::coupling::neighbour {caps indices index} {
    set largest 0.0
    foreach node {hs hr} {
        foreach other $indices {
            if {$other == $index} {
                continue
            }
            foreach far {hs hr} {
                set largest [expr {max($largest, [get $caps xc${index}_$node xc${other}_$far])}]
            }
        }
    }
    return $largest
}

proc ::coupling::main {argv} {
    if {[llength $argv] > 1} {
        error "usage: coupling.tcl ?netlist?"
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_NETLIST)]} {
        set path $::env(SIGNOFF_NETLIST)
    } else {
        error "no netlist given and SIGNOFF_NETLIST is not set"
    }
    lassign [read_netlist $path] caps nets

    set worst 0.0
    set switching 0.0
    set coupled 0.0
    set gate 0.0
    set indices [slices $nets]
    foreach index $indices {
        set difference [slice_difference $caps $index]
        set neighbour [neighbour $caps $indices $index]
        set figure [expr {max($difference, $neighbour)}]
        puts [format "slice%d_ff = %.6g" $index [expr {$figure * 1e15}]]
        set worst [expr {max($worst, $figure)}]
        set switching [expr {max($switching, $difference)}]
        set coupled [expr {max($coupled, $neighbour)}]
        set gate [expr {max($gate, [sample_gate $caps $index])}]
    }
    puts [format "sample_gate_ff = %.6g" [expr {$gate * 1e15}]]
    puts [format "switching_ff = %.6g" [expr {$switching * 1e15}]]
    puts [format "neighbour_ff = %.6g" [expr {$coupled * 1e15}]]
    puts [format "difference_ff = %.6g" [expr {$worst * 1e15}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {coupling::main $::argv} message]} {
        puts stderr "coupling: $message"
        exit 1
    }
}
