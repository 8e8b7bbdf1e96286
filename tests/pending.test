# ---------------------------------------------------------------------------
# pending.test : the pending list holds no accuracy gate
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

proc check_pending {text} {
    set path [file join [::tcltest::temporaryDirectory] pending-[pid].txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {exec tclsh [file join $::tests_dir pending.tcl] $path 2>@1} output]
    file delete $path
    set lines [lsearch -all -inline [split $output \n] {pending: * rows, *}]
    list $status [lindex $lines end]
}

test pending-1.1 {the committed list passes} -body {
    lindex [check_pending [::wearchar::read_file [file join $::repo_root signoff pending]]] 0
} -result 0

test pending-1.2 {a row waiving signoff's arcs check fails} -body {
    check_pending "sky130:arcs  misses at 125 C\n"
} -result {1 {pending: 1 rows, 1 not allowed}}

test pending-1.3 {a row waiving one arcs item fails} -body {
    lindex [check_pending "sky130:arcs:sky130_fd_sc_hd__inv_1/fresh_typ/delay  misses\n"] 0
} -result 1

test pending-1.4 {a row waiving the kit median fails, in either spelling} -body {
    list [lindex [check_pending "sky130:reference  median 30 %\n"] 0] \
         [lindex [check_pending "wearchar:gate:kit_median  30 %\n"] 0]
} -result {1 1}

test pending-1.5 {rows naming the unseen points or timed paths fail} -body {
    list [lindex [check_pending "wearchar:gate:unseen_points  6 %\n"] 0] \
         [lindex [check_pending "wearchar:gate:timed_paths  12 %\n"] 0]
} -result {1 1}

test pending-1.6 {a left-out arc with its error is allowed} -body {
    check_pending "arc:sky130_fd_sc_hd/fresh_typ/sky130_fd_sc_hd__inv_1/A/Y  cell_fall misses by 6.1 %\n"
} -result {0 {pending: 1 rows, 0 not allowed}}

test pending-1.7 {a row without a reason fails} -body {
    lindex [check_pending "wearchar:command:map\n"] 0
} -result 1

test pending-1.8 {a missing list fails} -body {
    catch {exec tclsh [file join $::tests_dir pending.tcl] [file join $::tests_dir cases no_such_pending]}
} -result 1

cleanupTests
