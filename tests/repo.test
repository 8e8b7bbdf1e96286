# ---------------------------------------------------------------------------
# repo.test : the repository tracks no file written by a broken redirect
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

testConstraint git [expr {[auto_execok git] ne "" && [file exists [file join $::repo_root .git]]}]

# names that a Tcl redirect (>@stdout, 2>@stderr) leaves when a shell runs it
proc redirect_names {names} {
    lsearch -all -inline -regexp $names {(^|/)@|[{}]}
}

test repo-1.1 {a name like a Tcl redirect is found, in any folder} -body {
    redirect_names {README.md @stdout "@stderr\}" doc/@stdout lib/wearchar/deck.tcl}
} -result {@stdout @stderr\} doc/@stdout}

test repo-1.2 {no tracked file is named like a Tcl redirect} -constraints git -body {
    set names [split [exec git -C $::repo_root ls-files] \n]
    list [expr {[llength $names] > 50}] [redirect_names $names]
} -result {1 {}}

cleanupTests
