# Shared set-up of the test files

package require Tcl 8.6
package require tcltest 2

namespace eval tests {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
cd $::tests::root

proc tests::case_path {args} {
    variable root
    return [file join $root tests cases {*}$args]
}

# Runs a tclsh script in a subprocess with extra environment settings and
# optional arguments. Returns {exit_code output}, stdout and stderr together.
proc tests::run_script {script environment args} {
    variable root
    set saved {}
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq {}} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set code [catch {exec [info nameofexecutable] [file join $root $script] {*}$args 2>@1} output options]

    # Restore name by name, because unsetting the whole env array unlinks it
    # from the process environment.
    foreach {name value} $environment {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    if {$code == 0} {
        return [list 0 $output]
    }
    set error_code [dict get $options -errorcode]
    if {[lindex $error_code 0] eq "CHILDSTATUS"} {
        return [list [lindex $error_code 2] $output]
    }
    error "cannot run $script: $output"
}

# Parses "name = number" lines into a dict
proc tests::figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# The named figures of a script's output, in order; an absent one reads "missing"
proc tests::pick {output names} {
    set figures [figures $output]
    lmap name $names {
        expr {[dict exists $figures $name] ? [dict get $figures $name] : "missing"}
    }
}

# Matches lists item by item. An expected item {~ value reltol ?abstol?} passes
# a number within max(abstol, reltol |value|) of value, and any other item must
# be equal.
proc tests::match_near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[lindex $want 0] ne "~" || [llength $want] < 3} {
            if {$want ne $got} {
                return 0
            }
            continue
        }
        lassign $want -> value reltol abstol
        if {$abstol eq {}} {
            set abstol 0.0
        }
        if {![string is double -strict $got]} {
            return 0
        }
        set limit [expr {max($abstol, $reltol * abs($value))}]
        if {!(abs($got - $value) <= $limit)} {
            return 0
        }
    }
    return 1
}

::tcltest::customMatch near ::tests::match_near

# Copies files and folders of the project, by their paths from the root, into a
# fresh folder under build/tests. Returns the folder.
proc tests::copy_project {name paths} {
    variable root
    set folder [file join $root build tests copies $name]
    file delete -force $folder
    foreach path $paths {
        set target [file join $folder [file dirname $path]]
        file mkdir $target
        file copy [file join $root $path] $target
    }
    return $folder
}

# Runs make in a folder. Returns {exit_code output}, stdout and stderr together.
proc tests::run_make {folder args} {
    set code [catch {exec make --no-print-directory -s -C $folder {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set error_code [dict get $options -errorcode]
    if {[lindex $error_code 0] eq "CHILDSTATUS"} {
        return [list [lindex $error_code 2] $output]
    }
    error "cannot run make in $folder: $output"
}

# The .control block of a bench deck, so that a test runs the deck's own measurements
proc tests::deck_control {deck} {
    variable root
    set channel [open [file join $root benches $deck] r]
    set text [read $channel]
    close $channel
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text -> control]} {
        error "benches/$deck has no .control block"
    }
    return $control
}

# Writes a deck from its lines under build/tests and runs ngspice on it.
# Returns {exit_code output}, stdout and stderr together.
proc tests::run_deck {folder lines} {
    variable root
    set folder [file join $root build tests $folder]
    file mkdir $folder
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    set code [catch {exec ngspice -b $path 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set error_code [dict get $options -errorcode]
    if {[lindex $error_code 0] ne "CHILDSTATUS"} {
        error "cannot run ngspice: $output"
    }
    return [list [lindex $error_code 2] $output]
}
