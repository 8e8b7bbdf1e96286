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

# Digest of the names of every file and folder under the folders given,
# hidden ones included, and of every file's contents. A folder that does
# not exist counts as such.
proc tree_sum {args} {
    package require sha256
    set lines {}
    foreach top $args {
        lappend lines [list top $top [file exists $top]]
        foreach path [lsort [tree_entries $top]] {
            set name [string range $path [string length $top] end]
            if {[file isdirectory $path]} {
                lappend lines [list folder $name]
            } else {
                lappend lines [list file $name [::sha2::sha256 -hex -filename $path]]
            }
        }
    }
    ::sha2::sha256 -hex [join $lines \n]
}

proc tree_entries {dir} {
    set found {}
    foreach path [concat [glob -nocomplain -directory $dir *] \
                         [glob -nocomplain -directory $dir -types hidden *]] {
        if {[file tail $path] in {. ..}} continue
        lappend found $path
        if {[file isdirectory $path] && [file type $path] ne "link"} {
            lappend found {*}[tree_entries $path]
        }
    }
    return $found
}

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint pdk     [expr {[info exists ::env(PDK_ROOT)] && [file isdirectory $::env(PDK_ROOT)/sky130A]}]
