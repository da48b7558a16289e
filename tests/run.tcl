# Runs the test_* procs of every tests/test_*.tcl

package require Tcl 8.6

namespace eval tests {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable passed 0
    variable failed 0
}

# Assertions

namespace eval assert {}

proc assert::true {condition {message "condition is false"}} {
    if {![uplevel 1 [list expr $condition]]} {
        error "$message: $condition"
    }
}

proc assert::equal {actual expected} {
    if {$actual ne $expected} {
        error "expected \"$expected\", got \"$actual\""
    }
}

# Fails unless actual is within reltol of expected, or within abstol of it
proc assert::near {actual expected reltol {abstol 0.0}} {
    if {![string is double -strict $actual]} {
        error "expected a number near $expected, got \"$actual\""
    }
    set limit [expr {max($abstol, $reltol * abs($expected))}]
    if {!(abs($actual - $expected) <= $limit)} {
        error "expected $expected within $limit, got $actual"
    }
}

# Runs script in the caller and fails unless it raises an error matching pattern
proc assert::fails {script {pattern *}} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected an error, script returned \"$message\""
    }
    if {![string match -nocase $pattern $message]} {
        error "error \"$message\" does not match \"$pattern\""
    }
    return $message
}

# Runs a tclsh script in a subprocess with extra environment settings.
# Returns {exit_code output}, stdout and stderr together.
proc tests::run_script {script environment} {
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
    set code [catch {exec [info nameofexecutable] [file join $root $script] 2>@1} output options]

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

# Run

proc tests::report {status name {message {}}} {
    variable passed
    variable failed
    if {$status eq "ok"} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name: [string map {\n " | "} $message]"
    }
}

proc tests::main {} {
    variable root
    variable passed
    variable failed

    cd $root
    foreach path [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]] {
        set suite [file rootname [file tail $path]]
        set space ::tests::suite::$suite
        namespace eval $space {}
        if {[catch {namespace eval $space [list source $path]} message]} {
            report fail "$suite (loading)" $message
            continue
        }
        set names [lsort [info procs ${space}::test_*]]
        if {[llength $names] == 0} {
            report fail "$suite (loading)" "no test_* procs defined"
            continue
        }
        foreach name $names {
            set test [namespace tail $name]
            if {[catch {$name} message]} {
                report fail "$suite $test" $message
            } else {
                report ok "$suite $test"
            }
        }
    }

    puts "$passed passed, $failed failed"
    if {$failed > 0 || $passed == 0} {
        exit 1
    }
    exit 0
}

tests::main
