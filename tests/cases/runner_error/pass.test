# ---------------------------------------------------------------------------
# pass.test : a case file for the test runner that passes whole
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import -force ::tcltest::*

test runner-pass-1.1 {a test that passes} -body {expr {1 + 1}} -result 2
cleanupTests
