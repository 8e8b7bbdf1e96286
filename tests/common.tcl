# ---------------------------------------------------------------------------
# common.tcl : shared set-up for the tcltest files
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import -force ::tcltest::*
set ::tests_dir [file dirname [file normalize [info script]]]
set ::repo_root [file dirname $::tests_dir]
if {[lsearch -exact $::auto_path [file join $::repo_root lib]] < 0} {
    set ::auto_path [linsert $::auto_path 0 [file join $::repo_root lib]]
}
package require wearchar

# scratch files stay out of the source tree
if {[::tcltest::temporaryDirectory] eq [pwd]} {
    set scratch [file join $::repo_root build tests]
    file mkdir $scratch
    ::tcltest::temporaryDirectory $scratch
}

# each test file gets its own work area
proc scratch_work {name} {
    set dir [file join [::tcltest::temporaryDirectory] work-$name-[pid]]
    file delete -force $dir
    file mkdir $dir
    ::wearchar::set_work $dir
    return $dir
}

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint pdk     [expr {[info exists ::env(PDK_ROOT)] && [file isdirectory $::env(PDK_ROOT)/sky130A]}]
