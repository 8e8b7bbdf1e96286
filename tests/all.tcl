# ---------------------------------------------------------------------------
# all.tcl : runs every tcltest file under tests/
# ---------------------------------------------------------------------------
package require tcltest 2
set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join [file dirname $here] lib]]

::tcltest::configure -testdir $here -singleproc 1 -verbose e {*}$argv

# Totals for the closing line. In one process tcltest keeps running
# totals, so the last file's counts are the sums.
namespace eval ::runner {
    variable counts {Passed 0 Failed 0 Skipped 0}
}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    if {![string match *.test [info script]]} {
        return
    }
    foreach key {Passed Failed Skipped} {
        dict set ::runner::counts $key $numTests($key)
    }
}
::tcltest::runAllTests
set passed  [dict get $::runner::counts Passed]
set failed  [dict get $::runner::counts Failed]
set skipped [dict get $::runner::counts Skipped]

# a test that could not run counts as failed
if {$skipped > 0} {
    puts "$skipped tests could not run (missing tool or kit), counted as failed"
    incr failed $skipped
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
