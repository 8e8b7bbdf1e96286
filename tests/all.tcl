# ---------------------------------------------------------------------------
# all.tcl : runs every tcltest file under tests/
#
# The run fails when a test fails or could not run, when a test file
# raises an error outside a test, and when the number of files that
# reached their cleanupTests differs from the number of files matched.
# ---------------------------------------------------------------------------
package require tcltest 2
set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join [file dirname $here] lib]]

::tcltest::configure -testdir $here -singleproc 1 -verbose e {*}$argv

# Totals for the closing line. In one process tcltest keeps running
# totals, so the last file's counts are the sums. Each file that
# reaches its cleanupTests is recorded by name.
namespace eval ::runner {
    variable counts {Passed 0 Failed 0 Skipped 0}
    variable finished {}
}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    if {![string match *.test [info script]]} {
        return
    }
    foreach key {Passed Failed Skipped} {
        dict set ::runner::counts $key $numTests($key)
    }
    set name [file tail [info script]]
    if {$name ni $::runner::finished} {
        lappend ::runner::finished $name
    }
}
set matched [lsort [lmap file [::tcltest::GetMatchingFiles] {file tail $file}]]
set errors [::tcltest::runAllTests]
set passed  [dict get $::runner::counts Passed]
set failed  [dict get $::runner::counts Failed]
set skipped [dict get $::runner::counts Skipped]

# a test that could not run counts as failed
if {$skipped > 0} {
    puts "$skipped tests could not run (missing tool or kit), counted as failed"
    incr failed $skipped
}

# a file that stopped before its cleanupTests fails the run
set unfinished [lmap name $matched {
    if {$name in $::runner::finished} continue
    set name
}]
set files_failed [expr {[llength $unfinished] > 0 || ($errors && $failed == 0)}]
if {[llength $unfinished] > 0} {
    puts "test files that did not finish: [join $unfinished {, }]"
}
puts "[llength $::runner::finished] of [llength $matched] test files finished"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0 || $files_failed || [llength $matched] == 0}]
