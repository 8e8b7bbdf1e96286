# ---------------------------------------------------------------------------
# runner.test : the test runner fails on a test file that errors
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

# exit status and last two lines of the runner on a case folder
proc run_runner {args} {
    set folder [file join $::tests_dir cases runner_error]
    set status [catch {exec tclsh [file join $::tests_dir all.tcl] -testdir $folder {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} [string trim $output] {} output
    list $status {*}[lrange [split $output \n] end-1 end]
}

test runner-1.1 {a file that raises an error between two tests fails the run} -body {
    run_runner
} -result {1 {1 of 2 test files finished} {2 passed, 0 failed}}

test runner-1.2 {the same folder without the erring file passes} -body {
    run_runner -file pass.test
} -result {0 {1 of 1 test files finished} {1 passed, 0 failed}}

test runner-1.3 {the erring file alone fails} -body {
    lindex [run_runner -file error.test] 0
} -result 1

cleanupTests
