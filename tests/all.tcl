# Every tests/test_*.tcl through tcltest, each file in its own tclsh

package require Tcl 8.6
package require tcltest 2

set root [file normalize [file join [file dirname [info script]] ..]]
set log [file join $root build tests all.log]
file mkdir [file dirname $log]

# tcltest appends to its log, so a log left by an earlier run would give its totals.
file delete $log

# runAllTests prints its totals and forgets them, so they are read back from its log.
::tcltest::configure -testdir [file join $root tests] -file test_*.tcl \
    -outfile $log -singleproc 0
::tcltest::runAllTests

set channel [open $log r]
set text [read $channel]
close $channel
puts -nonewline $text

set counts [regexp -inline -line {^all\.tcl:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $text]
if {[llength $counts] != 5} {
    puts "tests: no totals in $log"
    exit 1
}
lassign $counts -> total passed skipped failed

# A file that stops before its totals adds no failures of its own, so it counts here.
set broken [regexp -all -line {^Test file error:} $text]
incr failed $broken
puts "$passed passed, $failed failed"
if {$failed > 0 || $skipped > 0 || $passed == 0} {
    exit 1
}
