# ---------------------------------------------------------------------------
# sta.test : reading gate, sta/read_all.tcl
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work   [scratch_work sta]
set reader [file join $::repo_root sta read_all.tcl]
testConstraint sta [expr {[auto_execok sta] ne ""}]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc table {base} {
    dict create template delay_2x2 index_1 {0.01 1.5} index_2 {0.001 0.1} \
        values [list [list $base [expr {$base + 0.4}]] \
                     [list [expr {$base + 0.3}] [expr {$base + 0.7}]]]
}

# one inverter on the header of tests/cases/liberty_small.lib, with the
# timing arc from related and the output pin's attributes merged over
proc inverter {name related output} {
    set header [::wearchar::liberty::read_header [file join $::tests_dir cases liberty_small.lib]]
    set tables [dict create cell_rise [table 0.05] cell_fall [table 0.04] \
        rise_transition [table 0.03] fall_transition [table 0.02]]
    set y [dict merge [dict create direction output function (!A) \
        timing [list [dict create related_pin $related timing_sense negative_unate \
            timing_type combinational tables $tables]]] $output]
    set cell [dict create name sta_inv area 3.75 pins [dict create \
        A {direction input capacitance 0.0023} Y $y]]
    set library [dict create name $name comment "sta.test" header $header \
        corner {name typical process 1 temperature 25 voltage 1.8} cells [list $cell]]
    set path [file join $::work $name.lib]
    ::wearchar::liberty::write $path $library
    return $path
}

# exit status and output of a command, stderr merged
proc run {args} {
    set channel [open |[concat $args [list 2>@1]] r]
    set output [string trimright [read $channel] \n]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    list $status $output
}

proc run_tclsh {args} {
    run [info nameofexecutable] $::reader {*}$args
}

# OpenSTA form with the files in WEARCHAR_LIBS
proc run_sta {files} {
    run env WEARCHAR_LIBS=$files sta -no_init -exit $::reader
}

set good [inverter sta_good A {}]

# ---------------------------------------------------------------------------
# Clean libraries
# ---------------------------------------------------------------------------

test sta-1.1 {a clean written library passes under tclsh} -constraints sta -body {
    lassign [run_tclsh $good] status output
    list $status [split $output \n]
} -result [list 0 [list "ok    $good (cells: 1)" "read_all: 1 Liberty files read without warning or error"]]

test sta-1.2 {a clean written library passes under OpenSTA} -constraints sta -body {
    lassign [run_sta [list $good]] status output
    list $status [lindex [split $output \n] end]
} -result [list 0 "ok    $good (cells: 1)"]

test sta-1.3 {two clean libraries with their own names pass in one OpenSTA session} -constraints sta -body {
    set other [inverter sta_other A {}]
    lassign [run_sta [list $good $other]] status output
    list $status [regexp -all -line {^ok    } $output]
} -result {0 2}

# ---------------------------------------------------------------------------
# Libraries that must fail
# ---------------------------------------------------------------------------

test sta-2.1 {a timing group whose related_pin names no pin fails, naming the file} -constraints sta -body {
    set path [inverter sta_related Z {}]
    lassign [run_tclsh $path] status output
    list $status $output
} -match glob -result [list 1 "read_all: */sta_related.lib: not read cleanly (sta exit status 1)\n    Warning *port Z not found.*read_all: 1 of 1 Liberty files failed"]

test sta-2.2 {the same library fails under OpenSTA} -constraints sta -body {
    lassign [run_sta [list [file join $work sta_related.lib]]] status output
    list $status [lrange [split $output \n] end-3 end]
} -match glob -result {1 {{read_all: */sta_related.lib: warning or error while reading} {    Warning *port Z not found.} {    Warning *} {read_all: 1 of 1 Liberty files failed}}}

test sta-2.3 {an unknown pin direction fails} -constraints sta -body {
    set path [inverter sta_direction A {direction sideways}]
    lassign [run_tclsh $path] status output
    list $status $output
} -match glob -result {1 {read_all: */sta_direction.lib: not read cleanly*Warning *unknown port direction.*}}

test sta-2.4 {a function that names no pin fails, OpenSTA crash included} -constraints sta -body {
    set path [inverter sta_function A {function (!Q)}]
    lassign [run_tclsh $path] status output
    list $status $output
} -match glob -result {1 {read_all: */sta_function.lib: *1 of 1 Liberty files failed}}

test sta-2.5 {a missing file fails naming it} -constraints sta -body {
    set path [file join $work sta_absent.lib]
    file delete $path
    lassign [run_tclsh $path] status output
    list $status [lrange [split $output \n] 0 1]
} -match glob -result {1 {{read_all: */sta_absent.lib: not read cleanly (sta exit status 1)} {    Error: cannot read file */sta_absent.lib.}}}

test sta-2.6 {a garbled file fails naming the file and line} -constraints sta -body {
    lassign [run_tclsh [file join $::tests_dir cases liberty_garbled.lib]] status output
    list $status [lindex [split $output \n] 1]
} -match glob -result {1 {    Error: * */tests/cases/liberty_garbled.lib line 83, syntax error}}

test sta-2.7 {a library without cells fails} -constraints sta -body {
    set header [::wearchar::liberty::read_header [file join $::tests_dir cases liberty_small.lib]]
    set path [file join $work sta_empty.lib]
    ::wearchar::liberty::write $path [dict create name sta_empty header $header \
        corner {name typical process 1 temperature 25 voltage 1.8} cells {}]
    lassign [run_tclsh $path] status output
    list $status [lrange [split $output \n] 0 1]
} -match glob -result {1 {{read_all: */sta_empty.lib: not read cleanly (sta exit status 1)} {    no cells read}}}

test sta-2.8 {two libraries of one name in one OpenSTA session fail} -constraints sta -body {
    lassign [run_sta [list $good $good]] status output
    list $status $output
} -match glob -result {1 {*Warning *library sta_good already exists.*1 of 2 Liberty files failed}}

# ---------------------------------------------------------------------------
# Numbers that are not finite
# ---------------------------------------------------------------------------

# OpenSTA reads these two without a word and drops inv_1's arcs, so the
# project's reader must refuse them.
set nan_lib [file join $::tests_dir cases liberty_inv_nan.lib]
set inf_lib [file join $::tests_dir cases liberty_inv_inf.lib]

test sta-4.1 {nan in inv_1's delay tables fails under tclsh, naming file, cell and groups} -constraints sta -body {
    run_tclsh $nan_lib
} -result [list 1 "read_all: $nan_lib: not read cleanly (sta exit status 1)
    refused by the Liberty reader
    numbers that are not finite:
    line 177: cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, cell_rise, values: 'nan' in 100 of 100 numbers
    line 205: cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, cell_fall, values: 'nan' in 100 of 100 numbers
read_all: 1 of 1 Liberty files failed"]

test sta-4.2 {inf in inv_1's delay tables fails under OpenSTA} -constraints sta -body {
    lassign [run_sta [list $inf_lib]] status output
    list $status [lrange [split $output \n] end-4 end]
} -result [list 1 [list "read_all: $inf_lib: refused by the Liberty reader" \
    "    numbers that are not finite:" \
    "    line 177: cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, cell_rise, values: 'inf' in 100 of 100 numbers" \
    "    line 205: cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, cell_fall, values: 'inf' in 100 of 100 numbers" \
    "read_all: 1 of 1 Liberty files failed"]]

test sta-4.3 {the library named with an SDF is refused before its netlist is read} -constraints sta -body {
    lassign [run_tclsh -sdf [file join $work absent.sdf] [file join $work absent.v] $nan_lib] status output
    list $status [lrange [split $output \n] 0 3]
} -match glob -result {1 {{read_all: */absent.sdf: not read cleanly (sta exit status 1)} {    refused by the Liberty reader} {    numbers that are not finite:} {    line 177: cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, cell_rise, values: 'nan' in 100 of 100 numbers}}}

test sta-4.4 {the sample and its copy in ps read cleanly} -constraints sta -body {
    lassign [run_tclsh [file join $::repo_root doc samples wearchar_sky130_fd_sc_hd__cabin_end_hot.lib] \
                 [file join $::tests_dir cases sample_cabin_end_hot_ps.lib]] status output
    list $status [lindex [split $output \n] end]
} -result {0 {read_all: 2 Liberty files read without warning or error}}

# ---------------------------------------------------------------------------
# Several files, no files, no OpenSTA
# ---------------------------------------------------------------------------

test sta-3.1 {a bad file fails the run in either order, the clean one still reads} -constraints sta -body {
    set bad [file join $work sta_related.lib]
    set result {}
    foreach files [list [list $good $bad] [list $bad $good]] {
        lassign [run_tclsh {*}$files] status output
        lappend result $status [regexp -all -line "^ok    [string map {. \\.} $good] " $output] \
            [regexp -all -line {not read cleanly} $output] [lindex [split $output \n] end]
    }
    set result
} -result {1 1 1 {read_all: 1 of 2 Liberty files failed} 1 1 1 {read_all: 1 of 2 Liberty files failed}}

test sta-3.2 {an empty WEARCHAR_LIBS fails in both forms} -constraints sta -body {
    concat [run_sta {}] [run env WEARCHAR_LIBS= [info nameofexecutable] $reader]
} -match glob -result {1 {*read_all: no Liberty files to read*} 1 {read_all: no Liberty files to read*}}

test sta-3.3 {a WEARCHAR_LIBS that is not a Tcl list fails naming it, in both forms} -constraints sta -body {
    set result {}
    foreach form [list [list env "WEARCHAR_LIBS=\{$good" sta -no_init -exit $reader] \
                       [list env "WEARCHAR_LIBS=\{$good" [info nameofexecutable] $reader]] {
        lassign [run {*}$form] status output
        lappend result $status [string equal [lindex [split $output \n] end] \
            "read_all: WEARCHAR_LIBS is not a Tcl list of paths: \{$good"]
    }
    set result
} -result {1 1 1 1}

test sta-3.4 {OpenSTA missing from PATH fails naming it} -body {
    set empty [file join $work empty-bin]
    file mkdir $empty
    run env PATH=$empty [info nameofexecutable] $reader $good
} -result {1 {read_all: sta: OpenSTA not found on PATH}}

file delete -force $work
cleanupTests
