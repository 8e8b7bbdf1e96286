# ---------------------------------------------------------------------------
# all.tcl : runs every tcltest file under tests/
# ---------------------------------------------------------------------------
package require tcltest 2
set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join [file dirname $here] lib]]

::tcltest::configure -testdir $here -singleproc 1 -verbose e {*}$argv

# totals across files, for the closing line
set passed 0
set failed 0
set skipped 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    if {![string match *.test [info script]]} {
        return
    }
    set ::passed  [expr {$::passed + $numTests(Passed)}]
    set ::failed  [expr {$::failed + $numTests(Failed)}]
    set ::skipped [expr {$::skipped + $numTests(Skipped)}]
}
::tcltest::runAllTests

# a test that could not run counts as failed
if {$skipped > 0} {
    puts "$skipped tests could not run (missing tool or kit), counted as failed"
    incr failed $skipped
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
