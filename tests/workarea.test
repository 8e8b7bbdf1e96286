# ---------------------------------------------------------------------------
# workarea.test : work areas, their folders and refused commands
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set script [file join $::repo_root bin wearchar]
set place  [file join [::tcltest::temporaryDirectory] workarea-[pid]]
set kit    sky130_fd_sc_hd
set conb   sky130_fd_sc_hd__conb_1
file delete -force $place
file mkdir $place

# bin/wearchar run from a folder as a shell runs it, with WEARCHAR_WORK
# unset unless the environment list sets it. Returns the exit status and
# the output, stderr included.
proc shell {folder environment args} {
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec env -u WEARCHAR_WORK {*}$environment \
                               [info nameofexecutable] $::script {*}$args 2>@1} output options]
    } finally {
        cd $here
    }
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return -options $options $output
    }
    regsub {\n?child process exited abnormally$} $output {} output
    list [lindex $code 2] $output
}

# A command that must be refused: its exit status, its output with the
# scratch folder shown as PLACE, and whether the folders watched are
# unchanged, names and contents
proc refused {folder environment command watched} {
    set before [tree_sum {*}$watched]
    lassign [shell $folder $environment {*}$command] status output
    list $status [string map [list $::place PLACE] $output] [expr {[tree_sum {*}$watched] eq $before}]
}

# A command that must pass; its output is returned
proc passes {folder environment args} {
    lassign [shell $folder $environment {*}$args] status output
    if {$status} {
        error "exit status $status of [join $args]: $output"
    }
    return $output
}

# Files and folders under a folder, relative and sorted, that match one
# of the patterns given folder by folder
proc files_of {top args} {
    set names {}
    foreach path [tree_entries $top] {
        set parts [file split [string range $path [string length $top]+1 end]]
        foreach pattern $args {
            set steps [file split $pattern]
            if {[llength $steps] != [llength $parts]} continue
            set matched 1
            foreach step $steps part $parts {
                set matched [expr {$matched && [string match $step $part]}]
            }
            if {$matched} {
                lappend names [join $parts /]
                break
            }
        }
    }
    lsort $names
}

set phase_form {{stress 400K duty 0.5 years 3 ?vdd 1.7?} or {idle 300K years 7}}

# ---------------------------------------------------------------------------
# Folders
# ---------------------------------------------------------------------------

# One area is named by WEARCHAR_WORK, the other by -work, both relative to
# the one folder they are used from. The second area's commands must leave
# every file of the first as it was, and nothing may land in the folder.
test workarea-1.1 {two work areas used from one folder keep their own decks and libraries} -constraints {ngspice pdk} -body {
    set first [list WEARCHAR_WORK=first]
    passes $place $first cells $conb
    passes $place $first shift -method cet -mission cabin
    set written_first [passes $place $first lib -corner {fresh_hot cabin_end_hot}]
    set sum_first [tree_sum [file join $place first]]

    passes $place {} cells $conb -work second
    passes $place {} mission define bus -phase {stress 350K duty 0.3 years 2} -work second
    passes $place {} shift -method cet -mission bus -work second
    set written_second [passes $place {} lib -corner {fresh_hot bus_end_hot} -work second]

    set patterns [list cells.tcl missions/* shift/*/* lib/*/*/* runs/op/*/op.sp runs/$kit/*/*/deck.sp]
    set aged_first [::wearchar::read_file [file join $place first lib $kit cabin_end_hot wearchar_${kit}__cabin_end_hot.lib]]
    set aged_second [::wearchar::read_file [file join $place second lib $kit bus_end_hot wearchar_${kit}__bus_end_hot.lib]]
    list [expr {[tree_sum [file join $place first]] eq $sum_first}] \
        [file exists [file join $place build]] \
        [string map [list $place PLACE] [list [lindex [split $written_first \n] end] [lindex [split $written_second \n] end]]] \
        [files_of [file join $place first] {*}$patterns] \
        [files_of [file join $place second] {*}$patterns] \
        [regexp {Extrapolated: the mission cabin} $aged_first] [regexp {Extrapolated} $aged_second]
} -match glob -result [list 1 0 \
    [list "PLACE/first/lib/$kit/fresh_hot/wearchar_${kit}__fresh_hot.lib PLACE/first/lib/$kit/cabin_end_hot/wearchar_${kit}__cabin_end_hot.lib" \
          "PLACE/second/lib/$kit/fresh_hot/wearchar_${kit}__fresh_hot.lib PLACE/second/lib/$kit/bus_end_hot/wearchar_${kit}__bus_end_hot.lib"] \
    [list cells.tcl \
        lib/$kit/cabin_end_hot/$conb.sp lib/$kit/cabin_end_hot/$conb.tcl lib/$kit/cabin_end_hot/wearchar_${kit}__cabin_end_hot.lib \
        lib/$kit/fresh_hot/$conb.sp lib/$kit/fresh_hot/$conb.tcl lib/$kit/fresh_hot/wearchar_${kit}__fresh_hot.lib \
        missions/cabin.tcl runs/op/$conb-*/op.sp \
        runs/$kit/cabin_end_hot/$conb/deck.sp runs/$kit/fresh_hot/$conb/deck.sp shift/$kit/$conb.cabin.tcl] \
    [list cells.tcl \
        lib/$kit/bus_end_hot/$conb.sp lib/$kit/bus_end_hot/$conb.tcl lib/$kit/bus_end_hot/wearchar_${kit}__bus_end_hot.lib \
        lib/$kit/fresh_hot/$conb.sp lib/$kit/fresh_hot/$conb.tcl lib/$kit/fresh_hot/wearchar_${kit}__fresh_hot.lib \
        missions/bus.tcl runs/op/$conb-*/op.sp \
        runs/$kit/bus_end_hot/$conb/deck.sp runs/$kit/fresh_hot/$conb/deck.sp shift/$kit/$conb.bus.tcl] \
    1 0]

test workarea-1.2 {the default area is build/work beside build/runs and build/lib, and -out moves the libraries only} -constraints {ngspice pdk} -setup {
    set folder [file join $place plain]
    file mkdir $folder
} -body {
    passes $folder {} cells $conb
    passes $folder {} lib -corner fresh_typ
    set written [passes $folder {} lib -corner fresh_typ -out other]
    list [string map [list $folder FOLDER] [lindex [split $written \n] end]] \
        [files_of $folder build/work/* build/work/lib/*/*/* build/lib/*/*/* build/runs/*/*/*/deck.sp other/*/*/*]
} -result [list FOLDER/other/$kit/fresh_typ/wearchar_${kit}__fresh_typ.lib \
    [list build/lib/$kit/fresh_typ/$conb.sp build/lib/$kit/fresh_typ/wearchar_${kit}__fresh_typ.lib \
        build/runs/$kit/fresh_typ/$conb/deck.sp build/work/cells.tcl build/work/extracted build/work/lib \
        build/work/lib/$kit/fresh_typ/$conb.tcl \
        other/$kit/fresh_typ/$conb.sp other/$kit/fresh_typ/wearchar_${kit}__fresh_typ.lib]]

test workarea-1.3 {paths and verify look in the named area's library folder, or in -out} -constraints pdk -setup {
    set folder [file join $place look]
    file mkdir $folder
} -body {
    set watched [list $folder]
    list [refused $folder {} {paths -corner fresh_typ -work area} $watched] \
        [refused $folder {WEARCHAR_WORK=area} {paths -corner fresh_typ -out shelf} $watched] \
        [refused $folder {} {verify -corner fresh_typ -work area} $watched]
} -result [list \
    [list 1 "wearchar: PLACE/look/area/lib/$kit/fresh_typ/wearchar_${kit}__fresh_typ.lib: no library for corner fresh_typ; run 'wearchar lib' first" 1] \
    [list 1 "wearchar: PLACE/look/shelf/$kit/fresh_typ/wearchar_${kit}__fresh_typ.lib: no library for corner fresh_typ; run 'wearchar lib' first" 1] \
    [list 1 "wearchar: PLACE/look/area/lib/$kit/fresh_typ: no library state for corner fresh_typ; run 'wearchar lib -corner ...' first" 1]]

# ---------------------------------------------------------------------------
# A key given twice
# ---------------------------------------------------------------------------

set twice [file join $place twice]

test workarea-2.1 {mission define with a key given twice is refused, and changes nothing} -body {
    passes $place {} mission define cabin -phase {stress 400K duty 0.5 years 3} -phase {idle 300K years 7} -work twice
    list [refused $place {} {mission define new -phase {stress 400K duty 0.5 years 3 years 4} -work twice} [list $twice]] \
        [refused $place {} {mission define cabin -phase {stress 400K duty 0.5 years 3 years 4} -phase {idle 300K years 7} -work twice} [list $twice]]
} -result [list \
    [list 1 "wearchar: -phase: key 'years' is given twice in 'stress 400K duty 0.5 years 3 years 4'; give each key once, accepted: $phase_form" 1] \
    [list 1 "wearchar: -phase: key 'years' is given twice in 'stress 400K duty 0.5 years 3 years 4'; give each key once, accepted: $phase_form" 1]]

test workarea-2.2 {the same definitions with the key once are written} -body {
    list [passes $place {} mission define new -phase {stress 400K duty 0.5 years 3} -work twice] \
        [passes $place {} mission define cabin -phase {stress 400K duty 0.5 years 3} -phase {idle 300K years 7} -work twice]
} -result [list [file join $twice missions new.tcl] \
    "wearchar: mission cabin: defined again unchanged in [file join $twice missions cabin.tcl], so its shift files stay current\n[file join $twice missions cabin.tcl]"]

# ---------------------------------------------------------------------------
# Mission files read by shift and lib
# ---------------------------------------------------------------------------

set edited [file join $place edited]
set edited_mission [file join $edited missions hot.tcl]

test workarea-3.1 {shift refuses a mission file with a key given twice before any deck} -constraints pdk -setup {
    passes $place {} cells $conb -work edited
    passes $place {} mission define hot -phase {stress 400K duty 0.5 years 3} -work edited
    set good [::wearchar::read_file $edited_mission]
    ::wearchar::write_file $edited_mission [string map {"years 3.0 duty" "years 3.0 years 4.0 duty"} $good]
} -body {
    refused $place {} {shift -method cet -mission hot -work edited} [list $edited]
} -result [list 1 "wearchar: PLACE/edited/missions/hot.tcl: phase 1: key 'years' is given twice; write it again with 'wearchar mission define hot -phase PHASE ...' (PHASE $phase_form)" 1]

test workarea-3.2 {shift refuses a mission file of garbage values before any deck} -constraints pdk -body {
    set results {}
    foreach {from to} {
        "temperature 400K kelvin"      "temperature 400 kelvin"
        "period 86400.0"               "period soon"
        "duty 0.5 extrapolated 1"      "duty 0.5 extrapolated yes"
    } {
        ::wearchar::write_file $edited_mission [string map [list $from $to] $good]
        lappend results [refused $place {} {shift -method cet -mission hot -work edited} [list $edited]]
    }
    join $results \n
} -cleanup {
    ::wearchar::write_file $edited_mission $good
} -result [join [list \
    [list 1 "wearchar: PLACE/edited/missions/hot.tcl: phase 1: temperature '400' needs a unit, K or C (400K, 125C); write it again with 'wearchar mission define hot -phase PHASE ...' (PHASE $phase_form)" 1] \
    [list 1 "wearchar: PLACE/edited/missions/hot.tcl: period 'soon' is not a positive number of seconds; write it again with 'wearchar mission define hot -phase PHASE ...' (PHASE $phase_form)" 1] \
    [list 1 "wearchar: PLACE/edited/missions/hot.tcl: phase 1: extrapolated 'yes' does not match its temperature 400K (1); write it again with 'wearchar mission define hot -phase PHASE ...' (PHASE $phase_form)" 1]] \n]

test workarea-3.3 {with the mission file as define wrote it, shift runs and writes its shift file} -constraints {ngspice pdk} -body {
    passes $place {} shift -method cet -mission hot -work edited
    files_of $edited shift/*/* runs/op/*/op.sp
} -match glob -result [list runs/op/$conb-*/op.sp shift/$kit/$conb.hot.tcl]

test workarea-3.4 {lib refuses the edited mission file of its aged corner before any run folder} -constraints {ngspice pdk} -body {
    ::wearchar::write_file $edited_mission [string map {"years 3.0 duty" "years 3.0 years 4.0 duty"} $good]
    refused $place {} {lib -corner {fresh_hot hot_end_hot} -work edited} [list $edited]
} -cleanup {
    ::wearchar::write_file $edited_mission $good
} -result [list 1 "wearchar: PLACE/edited/missions/hot.tcl: phase 1: key 'years' is given twice; write it again with 'wearchar mission define hot -phase PHASE ...' (PHASE $phase_form)" 1]

test workarea-3.5 {with the mission file restored, lib writes the aged corner} -constraints {ngspice pdk} -body {
    set written [passes $place {} lib -corner {fresh_hot hot_end_hot} -work edited]
    string map [list $edited EDITED] [lindex [split $written \n] end]
} -result "EDITED/lib/$kit/fresh_hot/wearchar_${kit}__fresh_hot.lib EDITED/lib/$kit/hot_end_hot/wearchar_${kit}__hot_end_hot.lib"

# ---------------------------------------------------------------------------
# lib before shift
# ---------------------------------------------------------------------------

set early [file join $place early]

test workarea-4.1 {lib before shift names the shift to run and creates nothing} -constraints pdk -setup {
    passes $place {WEARCHAR_WORK=early} cells $conb
} -body {
    list [refused $place {WEARCHAR_WORK=early} {lib -corner cabin_end_hot} [list $early]] \
        [refused $place {WEARCHAR_WORK=early} {lib -corner {fresh_typ cabin_end_hot}} [list $early]] \
        [refused $place {} {lib -corner {fresh_typ cabin_end_hot_powerlaw cabin_end_hot} -work early} [list $early]] \
        [files_of $early *]
} -result [list \
    [list 1 "wearchar: PLACE/early/shift/$kit/$conb.cabin.tcl: no shift file for $conb and mission cabin; run 'wearchar shift -method cet -mission cabin' first" 1] \
    [list 1 "wearchar: PLACE/early/shift/$kit/$conb.cabin.tcl: no shift file for $conb and mission cabin; run 'wearchar shift -method cet -mission cabin' first" 1] \
    [list 1 "wearchar: PLACE/early/shift/$kit/$conb.cabin.tcl: no shift file for $conb and mission cabin; run 'wearchar shift -method {powerlaw cet} -mission cabin -work PLACE/early' first" 1] \
    {cells.tcl extracted runs}]

test workarea-4.2 {after the shift it names, lib writes the aged library} -constraints {ngspice pdk} -body {
    passes $place {WEARCHAR_WORK=early} shift -method cet -mission cabin
    set written [passes $place {WEARCHAR_WORK=early} lib -corner cabin_end_hot]
    string map [list $early EARLY] [lindex [split $written \n] end]
} -result "EARLY/lib/$kit/fresh_hot/wearchar_${kit}__fresh_hot.lib EARLY/lib/$kit/cabin_end_hot/wearchar_${kit}__cabin_end_hot.lib"

# ---------------------------------------------------------------------------
# A mission defined again
# ---------------------------------------------------------------------------

test workarea-5.1 {the mission defined again unchanged keeps its shift file current} -constraints {ngspice pdk} -body {
    set note [passes $place {WEARCHAR_WORK=early} mission define cabin -phase {stress 400K duty 0.5 years 3} -phase {idle 300K years 7}]
    set written [passes $place {WEARCHAR_WORK=early} lib -corner cabin_end_hot]
    string map [list $early EARLY] [list [lindex [split $note \n] 0] [lindex [split $written \n] end]]
} -result [list "wearchar: mission cabin: defined again unchanged in EARLY/missions/cabin.tcl, so its shift files stay current" \
    "EARLY/lib/$kit/fresh_hot/wearchar_${kit}__fresh_hot.lib EARLY/lib/$kit/cabin_end_hot/wearchar_${kit}__cabin_end_hot.lib"]

test workarea-5.2 {the mission defined anew says that it replaces it and names the stale shift file, which lib then refuses} -constraints {ngspice pdk} -body {
    set note [passes $place {WEARCHAR_WORK=early} mission define cabin -phase {stress 400K duty 0.5 years 4} -phase {idle 300K years 6}]
    list [string map [list $early EARLY] [split $note \n]] \
        [refused $place {WEARCHAR_WORK=early} {lib -corner cabin_end_hot} [list $early]]
} -result [list [list \
        "wearchar: mission cabin: replaces the mission in EARLY/missions/cabin.tcl" \
        "wearchar: mission cabin: 1 shift file made from it now stale, and 'wearchar lib' refuses them until 'wearchar shift -method cet -mission cabin' runs again" \
        "wearchar: stale: EARLY/shift/$kit/$conb.cabin.tcl" \
        EARLY/missions/cabin.tcl] \
    [list 1 "wearchar: PLACE/early/shift/$kit/$conb.cabin.tcl: stale: the mission 'cabin', the ageing file, the probabilities or the cell changed after it was written; run 'wearchar shift' again" 1]]

test workarea-5.3 {the shift named makes the file current again} -constraints {ngspice pdk} -body {
    passes $place {WEARCHAR_WORK=early} shift -method cet -mission cabin
    set written [passes $place {WEARCHAR_WORK=early} lib -corner cabin_end_hot]
    string map [list $early EARLY] [lindex [split $written \n] end]
} -result "EARLY/lib/$kit/fresh_hot/wearchar_${kit}__fresh_hot.lib EARLY/lib/$kit/cabin_end_hot/wearchar_${kit}__cabin_end_hot.lib"

file delete -force $place
cleanupTests
