# Hold node coupling of the nets that cross the slices' axes, and of neighbouring slices, read from an extraction's capacitors

package require Tcl 8.6

namespace eval ::coupling {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?(meg|[afpnumk])?$}
    variable scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 {} 1.0}

    # Ports of every slice that are their own mirror
    variable own_mirror {col cb cb_b sel sel_b}

    # Shared ports that mirror each other, signal side first
    variable shared_pairs {shs shr shs_b shr_b bus_s bus_r}

    # Nets inside every slice
    variable slice_nets {hs hr fs fr}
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

# Joins continuation lines. Returns {line_number fields} for every statement.
proc ::coupling::statements {path lines} {
    set result {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "$path:$line_number: continuation with nothing to continue"
            }
            set last [lindex $result end]
            lset result end 1 [concat [lindex $last 1] [regexp -all -inline {\S+} [string range $line 1 end]]]
            continue
        }
        lappend result [list $line_number $fields]
    }
    return $result
}

# Reads the capacitors of one subcircuit. Returns {caps nets ports}: caps maps
# {net net} to farads in both orders, nets counts the terminals on every net, and
# ports lists the subcircuit's ports. Pieces of one net (NET__2 and the like) are
# folded into NET.
proc ::coupling::read_netlist {path cell} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot open: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel
    set cell [string tolower $cell]

    set caps [dict create]
    set nets [dict create]
    set ports {}
    set inside 0
    set found 0
    foreach statement [statements $path $lines] {
        lassign $statement line_number fields
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "$path:$line_number: subcircuit inside subcircuit $cell"
            }
            set inside [expr {[string tolower [lindex $fields 1]] eq $cell}]
            if {$inside} {
                incr found
                set ports [lmap port [lrange $fields 2 end] {
                    if {[string first = $port] >= 0} continue
                    string tolower $port
                }]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] eq "."} {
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
        } else {
            foreach net [lrange $fields 1 end] {
                if {[string first = $net] < 0} {
                    dict incr nets [piece $net]
                }
            }
        }
    }
    if {$found == 0} {
        error "$path: no subcircuit $cell"
    }
    if {$found > 1} {
        error "$path: subcircuit $cell is defined $found times"
    }
    if {[dict size $caps] == 0} {
        error "$path: no capacitors between nets in $cell"
    }
    return [list $caps $nets $ports]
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

# Slice indices, from the col<N> ports and the xcN_ nets. Every slice from 0 up
# must be there with its own ports and inner nets, and the shared ports too.
proc ::coupling::slices {cell nets ports} {
    variable own_mirror
    variable shared_pairs
    variable slice_nets
    set indices {}
    foreach port $ports {
        if {[regexp {^col([0-9]+)$} $port -> index]} {
            lappend indices [scan $index %d]
        }
    }
    foreach net [dict keys $nets] {
        if {[regexp {^xc([0-9]+)_} $net -> index]} {
            lappend indices [scan $index %d]
        }
    }
    set indices [lsort -integer -unique $indices]
    if {[llength $indices] == 0} {
        error "$cell has no column slices (no port col<N> and no net xcN_)"
    }
    for {set index 0} {$index <= [lindex $indices end]} {incr index} {
        if {$index ni $indices} {
            error "$cell has slices up to [lindex $indices end] but none numbered $index"
        }
    }

    foreach port $shared_pairs {
        if {$port ni $ports} {
            error "$cell has no port $port"
        }
    }
    foreach index $indices {
        foreach prefix $own_mirror {
            set port $prefix$index
            if {$port ni $ports} {
                error "$cell has no port $port"
            }
        }
        foreach node $slice_nets {
            if {![dict exists $nets xc${index}_$node]} {
                error "slice $index has no net xc${index}_$node"
            }
        }
    }
    return $indices
}

# Every term that the check compares, as {kind victim farads description}. The
# victim is the slice whose hold nodes take the kick. A net that is its own mirror
# must couple equally to hs and hr. A signal side net must couple to hs as its reset
# side mirror couples to hr, and to hr as its mirror couples to hs. Every slice's
# nets are compared with every slice's hold nodes, because a neighbour's net that
# reaches one hold node more than the other kicks this slice's read 1 as well.
proc ::coupling::terms {caps indices} {
    variable own_mirror
    variable shared_pairs
    set pairs $shared_pairs
    foreach index $indices {
        lappend pairs xc${index}_fs xc${index}_fr
    }

    set result {}
    foreach victim $indices {
        set hs xc${victim}_hs
        set hr xc${victim}_hr

        # own mirror nets
        foreach index $indices {
            foreach prefix $own_mirror {
                set net $prefix$index
                set difference [expr {abs([get $caps $net $hs] - [get $caps $net $hr])}]
                lappend result [list own_mirror $victim $difference "$net to $hs against $net to $hr"]
            }
        }

        # mirrored pairs
        foreach {signal reset} $pairs {
            set same [expr {abs([get $caps $signal $hs] - [get $caps $reset $hr])}]
            set cross [expr {abs([get $caps $signal $hr] - [get $caps $reset $hs])}]
            lappend result [list mirrored $victim $same "$signal to $hs against $reset to $hr"]
            lappend result [list mirrored $victim $cross "$signal to $hr against $reset to $hs"]
        }

        # Every hold node moves at shs and shr and at its own column's crowbar, so a
        # capacitor to another slice's hold node kicks that slice's held level, and
        # none of it cancels in hs minus hr.
        foreach other $indices {
            if {$other == $victim} {
                continue
            }
            foreach node {hs hr} {
                foreach far {hs hr} {
                    set farads [get $caps xc${victim}_$node xc${other}_$far]
                    lappend result [list neighbour $victim $farads "xc${victim}_$node to xc${other}_$far"]
                }
            }
        }
    }
    return $result
}

# The largest term of each kind and of each slice, and over all. Returns a dict
# of {farads description}; a description of none means that every term was zero.
proc ::coupling::worst {terms} {
    set result [dict create own_mirror {0.0 none} mirrored {0.0 none} neighbour {0.0 none} all {0.0 none}]
    foreach term $terms {
        lassign $term kind victim farads description
        foreach key [list $kind slice$victim all] {
            if {![dict exists $result $key] || $farads > [lindex [dict get $result $key] 0]} {
                dict set result $key [list $farads $description]
            }
        }
    }
    return $result
}

# Largest coupling of a sample gate net to its own side's hold node, for the record
proc ::coupling::sample_gate {caps indices} {
    set largest 0.0
    foreach index $indices {
        foreach {net node} {shs hs shs_b hs shr hr shr_b hr} {
            set largest [expr {max($largest, [get $caps $net xc${index}_$node])}]
        }
    }
    return $largest
}

proc ::coupling::arguments {argv} {
    set usage "usage: coupling.tcl ?--cell NAME? ?netlist?"
    set cell strip
    set paths {}
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        if {$word eq "--cell"} {
            if {[llength $argv] == 0} {
                error $usage
            }
            set argv [lassign $argv cell]
        } elseif {[string index $word 0] eq "-"} {
            error $usage
        } else {
            lappend paths $word
        }
    }
    if {[llength $paths] > 1} {
        error $usage
    }
    if {[llength $paths] == 1} {
        set path [lindex $paths 0]
    } elseif {[info exists ::env(SIGNOFF_NETLIST)]} {
        set path $::env(SIGNOFF_NETLIST)
    } else {
        error "no netlist given and SIGNOFF_NETLIST is not set"
    }
    return [list $cell $path]
}

proc ::coupling::femtofarads {farads} {
    format %.6g [expr {$farads * 1e15}]
}

proc ::coupling::main {argv} {
    lassign [arguments $argv] cell path
    lassign [read_netlist $path $cell] caps nets ports
    set indices [slices $cell $nets $ports]
    set worst [worst [terms $caps $indices]]

    foreach index $indices {
        puts "slice${index}_ff = [femtofarads [lindex [dict get $worst slice$index] 0]]"
    }
    puts "sample_gate_ff = [femtofarads [sample_gate $caps $indices]]"
    foreach kind {own_mirror mirrored neighbour} {
        lassign [dict get $worst $kind] farads description
        puts "${kind}_ff = [femtofarads $farads]"
        puts "${kind}_worst: $description"
    }
    lassign [dict get $worst all] farads description
    puts "difference_ff = [femtofarads $farads]"
    puts "difference_worst: $description"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {coupling::main $::argv} message]} {
        puts stderr "coupling: $message"
        exit 1
    }
}
