# ---------------------------------------------------------------------------
# error.test : a case file for the test runner. It raises an error
# between two passing tests, so the runner must fail.
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import -force ::tcltest::*

test runner-error-1.1 {a test that passes} -body {expr {1 + 1}} -result 2
error "a case file error between two tests"
test runner-error-1.2 {a test that is never reached} -body {expr {2 + 2}} -result 4
cleanupTests
