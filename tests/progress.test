# ---------------------------------------------------------------------------
# progress.test : progress lines of a library run, read from results files
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

# a plan of one arc, one state, COUNT points and one variant
proc fake_plan {path count} {
    set points {}
    for {set k 0} {$k < $count} {incr k} {
        lappend points [list grid 0 $k 0.1 0.01]
    }
    dict create arcs [list [dict create states {{side {} rise fall}} points $points]] \
        variants {fresh 0} results $path
}

proc results_text {points ended} {
    set lines [list "@begin cell corner"]
    for {set k 0} {$k < $points} {incr k} {
        lappend lines "@m A 0 fresh grid 0 $k ok delay1=1"
    }
    if {$ended} {
        lappend lines "@end"
    }
    join $lines \n
}

test progress-1.1 {points per corner, decks ended and the longest running deck} -setup {
    set work [scratch_work progress1]
} -body {
    ::wearchar::write_file [file join $work a.txt] [results_text 3 0]
    ::wearchar::write_file [file join $work b.txt] [results_text 5 1]
    ::wearchar::write_file [file join $work c.txt] [results_text 1 0]
    set prepared [list \
        [dict create name fresh_typ plans [list \
            cell_a [fake_plan [file join $work a.txt] 5] {} \
            cell_b [fake_plan [file join $work b.txt] 5] {} \
            cell_d [fake_plan [file join $work d.txt] 4] {}]] \
        [dict create name fresh_hot plans [list \
            cell_c [fake_plan [file join $work c.txt] 2] {}]]]
    # a.txt first seen 130 s ago, c.txt 20 s ago
    set started [dict create [file join $work a.txt] 1000 [file join $work c.txt] 1110]
    set status [::wearchar::lib::run_status $prepared $started 1130]
    list [dict get $status lines] [dict get $status ended] [dict keys [dict get $status started]]
} -result [list {{fresh_typ: 8 of 14 points, 1 of 3 decks ended} {fresh_hot: 1 of 2 points, 0 of 1 decks ended} {longest running: fresh_typ/cell_a, 2 min 10 s, 3 of 5 points}} 1 [list [file join [::tcltest::temporaryDirectory] work-progress1-[pid] a.txt] [file join [::tcltest::temporaryDirectory] work-progress1-[pid] c.txt]]]

test progress-1.2 {the longest running deck in the other order} -setup {
    set work [scratch_work progress2]
} -body {
    ::wearchar::write_file [file join $work a.txt] [results_text 3 0]
    ::wearchar::write_file [file join $work c.txt] [results_text 1 0]
    set prepared [list [dict create name fresh_typ plans [list \
            cell_a [fake_plan [file join $work a.txt] 5] {} \
            cell_c [fake_plan [file join $work c.txt] 2] {}]]]
    set started [dict create [file join $work a.txt] 1110 [file join $work c.txt] 1000]
    lindex [dict get [::wearchar::lib::run_status $prepared $started 1130] lines] end
} -result {longest running: fresh_typ/cell_c, 2 min 10 s, 1 of 2 points}

test progress-1.3 {a deck seen running for the first time starts its clock now} -setup {
    set work [scratch_work progress3]
} -body {
    ::wearchar::write_file [file join $work a.txt] [results_text 2 0]
    set prepared [list [dict create name fresh_typ plans [list cell_a [fake_plan [file join $work a.txt] 5] {}]]]
    set status [::wearchar::lib::run_status $prepared {} 500]
    list [lindex [dict get $status lines] end] [dict values [dict get $status started]]
} -result {{longest running: fresh_typ/cell_a, 0 min 00 s, 2 of 5 points} 500}

test progress-1.4 {a results file with @end counts as ended, one without does not} -setup {
    set work [scratch_work progress4]
} -body {
    ::wearchar::write_file [file join $work a.txt] [results_text 2 1]
    ::wearchar::write_file [file join $work b.txt] "[results_text 2 0]\n@endx"
    list [::wearchar::lib::deck_status [file join $work a.txt]] \
         [::wearchar::lib::deck_status [file join $work b.txt]] \
         [::wearchar::lib::deck_status [file join $work none.txt]]
} -result {{exists 1 points 2 ended 1} {exists 1 points 2 ended 0} {exists 0 points 0 ended 0}}

test progress-1.5 {a deck whose log was written since the run began counts as running} -setup {
    set work [scratch_work progress6]
} -body {
    file mkdir [file join $work new] [file join $work old]
    ::wearchar::write_file [file join $work new deck.log] "loading models\n"
    ::wearchar::write_file [file join $work old deck.log] "an earlier run\n"
    file mtime [file join $work old deck.log] 1000
    list [::wearchar::lib::deck_status [file join $work new results.txt] 2000] \
         [::wearchar::lib::deck_status [file join $work old results.txt] 2000]
} -result {{exists 1 points 0 ended 0} {exists 0 points 0 ended 0}}

# A run through make with a stand-in for ngspice that writes a results
# file: the progress lines name both decks ended when make is done.
test progress-2.1 {run prints the corner's progress when its decks end} -setup {
    set work [scratch_work progress5]
    set fake [file join $work fake_ngspice.sh]
    ::wearchar::write_file $fake "#!/bin/sh\nprintf '@begin c k\\n@m A 0 fresh grid 0 0 ok\\n@m A 0 fresh grid 0 1 ok\\n@end\\n' > results.txt\n"
    file attributes $fake -permissions 0755
    set saved_env [array get ::env NGSPICE]
    set ::env(NGSPICE) $fake
    rename ::wearchar::progress ::progress_saved
    set ::messages {}
    proc ::wearchar::progress {message} {lappend ::messages $message}
} -body {
    set plans {}
    foreach cell {cell_a cell_b} {
        file mkdir [file join $work run $cell]
        ::wearchar::write_file [file join $work run $cell deck.sp] "* deck\n"
        ::wearchar::write_file [file join $work run $cell cell.sp] "* cell\n"
        lappend plans $cell [fake_plan [file join $work run $cell results.txt] 2] {}
    }
    ::wearchar::lib::run [list [dict create name fresh_typ rundir [file join $work run] plans $plans]]
    lrange $::messages end-0 end
} -cleanup {
    rename ::wearchar::progress {}
    rename ::progress_saved ::wearchar::progress
    unset ::env(NGSPICE)
    array set ::env $saved_env
} -result {{fresh_typ: 4 of 4 points, 2 of 2 decks ended}}

test progress-2.2 {the makefile starts the deck of most transients first} -setup {
    set work [scratch_work progress7]
    set fake [file join $work fake_ngspice.sh]
    ::wearchar::write_file $fake "#!/bin/sh\nprintf '@begin c k\\n@end\\n' > results.txt\n"
    file attributes $fake -permissions 0755
    set saved_env [array get ::env NGSPICE]
    set ::env(NGSPICE) $fake
    rename ::wearchar::progress ::progress_saved
    proc ::wearchar::progress {message} {}
} -body {
    set plans {}
    foreach {cell count} {cell_a 2 cell_b 5 cell_c 3} {
        file mkdir [file join $work run $cell]
        ::wearchar::write_file [file join $work run $cell deck.sp] "* deck\n"
        ::wearchar::write_file [file join $work run $cell cell.sp] "* cell\n"
        lappend plans $cell [fake_plan [file join $work run $cell results.txt] $count] {}
    }
    ::wearchar::lib::run [list [dict create name fresh_typ rundir [file join $work run] plans $plans]]
    set makefile [::wearchar::read_file [file join $work run Makefile]]
    regexp -line {^all: (.*)$} $makefile -> targets
    lmap target $targets {file tail [file dirname $target]}
} -cleanup {
    rename ::wearchar::progress {}
    rename ::progress_saved ::wearchar::progress
    unset ::env(NGSPICE)
    array set ::env $saved_env
} -result {cell_b cell_c cell_a}

cleanupTests
