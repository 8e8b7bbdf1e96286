# ---------------------------------------------------------------------------
# mission.test : mission phases, storage and the default mission
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set work [scratch_work mission]

proc phase_error {text} {
    catch {::wearchar::mission::phase $text} message
    return $message
}

# ---------------------------------------------------------------------------
# Define and load
# ---------------------------------------------------------------------------

test mission-1.1 {define writes the work file and load reads it back} -body {
    set path [wearchar mission define hot -phase {stress 400K duty 0.5 years 3} \
                  -phase {idle 300K years 7} -period 3600]
    set mission [::wearchar::mission::load hot]
    list [expr {$path eq [file join $work missions hot.tcl]}] \
        [dict get $mission name] [dict get $mission period] [dict get $mission years] \
        [dict get $mission seconds] [llength [dict get $mission phases]] \
        [dict get $mission extrapolated]
} -result {1 hot 3600.0 10.0 315576000.0 2 1}

test mission-1.2 {phase keeps kind, given temperature, kelvin, duty and supply} -body {
    ::wearchar::mission::phase {stress 400K duty 0.5 years 3 vdd 1.7}
} -result {kind stress temperature 400K kelvin 400.0 years 3.0 duty 0.5 vdd 1.7 extrapolated 1}

test mission-1.3 {temperatures in K and C} -body {
    lmap text {{idle 300K years 1} {idle 125C years 1} {idle -40C years 1} {idle 0C years 1}} {
        format %.2f [dict get [::wearchar::mission::phase $text] kelvin]
    }
} -result {300.00 398.15 233.15 273.15}

test mission-1.4 {one year is 365.25 days} -body {
    wearchar mission define year -phase {idle 300K years 1}
    dict get [::wearchar::mission::load year] seconds
} -result 31557600.0

# ---------------------------------------------------------------------------
# Phase limits
# ---------------------------------------------------------------------------

test mission-2.1 {a temperature without unit fails naming -phase} -body {
    wearchar mission define nounit -phase {stress 400 duty 0.5 years 3}
} -returnCodes error -match glob -result {wearchar: -phase: temperature '400' needs a unit*}

test mission-2.2 {a lower-case or unknown unit fails naming -phase} -body {
    list [phase_error {idle 400k years 1}] [phase_error {idle 400F years 1}]
} -match glob -result {{wearchar: -phase: temperature '400k' needs a unit*} {wearchar: -phase: temperature '400F' needs a unit*}}

test mission-2.3 {duty 1.2 fails, 1 and 0 pass, just past both ends fails} -body {
    list [phase_error {stress 300K duty 1.2 years 1}] \
        [dict get [::wearchar::mission::phase {stress 300K duty 1 years 1}] duty] \
        [dict get [::wearchar::mission::phase {stress 300K duty 0 years 1}] duty] \
        [phase_error {stress 300K duty 1.001 years 1}] \
        [phase_error {stress 300K duty -0.001 years 1}]
} -result {{wearchar: -phase: duty 1.2 lies outside 0 to 1} 1.0 0.0 {wearchar: -phase: duty 1.001 lies outside 0 to 1} {wearchar: -phase: duty -0.001 lies outside 0 to 1}}

test mission-2.4 {kind active fails} -body {
    wearchar mission define busy -phase {active 400K duty 0.5 years 3}
} -returnCodes error -match glob -result {wearchar: -phase: kind 'active' is not stress or idle*}

test mission-2.5 {years 0 fails, a small positive duration passes} -body {
    list [phase_error {idle 300K years 0}] \
        [dict get [::wearchar::mission::phase {idle 300K years 1e-6}] years]
} -result {{wearchar: -phase: years 0 must be greater than 0} 1e-6}

test mission-2.6 {398.15 K is not extrapolated, 398.2 K is} -body {
    lmap text {{idle 398.15K years 1} {idle 125C years 1} {idle 398.2K years 1}} {
        dict get [::wearchar::mission::phase $text] extrapolated
    }
} -result {0 0 1}

test mission-2.7 {missing years, missing duty and duty on an idle phase fail} -body {
    list [phase_error {idle 300K}] [phase_error {stress 300K years 1}] \
        [phase_error {idle 300K duty 0.5 years 1}]
} -match glob -result {{wearchar: -phase: idle phase 'idle 300K' lacks years*} {wearchar: -phase: stress phase * lacks duty*} {wearchar: -phase: key 'duty' does not apply to idle phases*}}

test mission-2.8 {non-numeric years and supply fail, vdd 0 fails} -body {
    list [phase_error {idle 300K years three}] \
        [phase_error {stress 300K duty 0.5 years 1 vdd high}] \
        [phase_error {stress 300K duty 0.5 years 1 vdd 0}]
} -result {{wearchar: -phase: years 'three' is not a number} {wearchar: -phase: vdd 'high' is not a number} {wearchar: -phase: vdd 0 must be greater than 0}}

test mission-2.9 {a temperature below absolute zero fails} -body {
    phase_error {idle -274C years 1}
} -match glob -result {wearchar: -phase: temperature '-274C' is below absolute zero}

test mission-2.10 {the mission is extrapolated when any phase is} -body {
    wearchar mission define mild -phase {stress 398.15K duty 1 years 1} -phase {idle 300K years 1}
    wearchar mission define hotidle -phase {stress 350K duty 1 years 1} -phase {idle 398.2K years 1}
    list [dict get [::wearchar::mission::load mild] extrapolated] \
        [dict get [::wearchar::mission::load hotidle] extrapolated]
} -result {0 1}

test mission-2.11 {a key given twice in a phase is refused by name, once it passes} -body {
    list [phase_error {stress 400K duty 0.5 years 3 years 4}] \
        [phase_error {stress 400K duty 0.5 years 3 duty 0.5}] \
        [phase_error {idle 300K years 7 years 7}] \
        [dict get [::wearchar::mission::phase {stress 400K duty 0.5 years 3}] years] \
        [dict get [::wearchar::mission::phase {idle 300K years 7}] years]
} -result [list \
    "wearchar: -phase: key 'years' is given twice in 'stress 400K duty 0.5 years 3 years 4'; give each key once, accepted: {stress 400K duty 0.5 years 3 ?vdd 1.7?} or {idle 300K years 7}" \
    "wearchar: -phase: key 'duty' is given twice in 'stress 400K duty 0.5 years 3 duty 0.5'; give each key once, accepted: {stress 400K duty 0.5 years 3 ?vdd 1.7?} or {idle 300K years 7}" \
    "wearchar: -phase: key 'years' is given twice in 'idle 300K years 7 years 7'; give each key once, accepted: {stress 400K duty 0.5 years 3 ?vdd 1.7?} or {idle 300K years 7}" \
    3.0 7.0]

# ---------------------------------------------------------------------------
# Command arguments
# ---------------------------------------------------------------------------

test mission-3.1 {bad input leaves the stored mission unchanged} -body {
    wearchar mission define keep -phase {stress 350K duty 0.5 years 2}
    set before [::wearchar::read_file [file join $work missions keep.tcl]]
    catch {wearchar mission define keep -phase {stress 350 duty 0.5 years 2}}
    catch {wearchar mission define keep -phase {stress 350K duty 0.5 years 2} -period 0}
    expr {[::wearchar::read_file [file join $work missions keep.tcl]] eq $before}
} -result 1

test mission-3.2 {period must be a positive number} -body {
    wearchar mission define slow -phase {idle 300K years 1} -period -5
} -returnCodes error -result {wearchar: -period: '-5' is not a positive number of seconds (86400)}

test mission-3.3 {a phase of one word fails as not a phase} -body {
    phase_error stress
} -match glob -result {wearchar: -phase: 'stress' is not a phase*}

test mission-3.4 {no phase, an unknown option and an unknown subcommand fail} -body {
    list [catch {wearchar mission define empty} one] $one \
        [catch {wearchar mission define x -phase {idle 300K years 1} -length 3} two] $two \
        [catch {wearchar mission show cabin} three] $three
} -match glob -result {1 {wearchar: -phase: a mission needs at least one phase} 1 {wearchar: -length: unknown option*} 1 {wearchar: mission: unknown subcommand 'show'*}}

test mission-3.5 {a name with an underscore fails, since corner names split on it} -body {
    wearchar mission define cabin_hot -phase {idle 300K years 1}
} -returnCodes error -match glob -result {wearchar: mission: name 'cabin_hot' must be*}

test mission-3.6 {shell form exits 1 with the message on a phase without unit} -body {
    set script [file join $::repo_root bin wearchar]
    set status [catch {exec [info nameofexecutable] $script mission define shell \
                          -phase {idle 300 years 1} -work $work} message]
    list $status [string match {*wearchar: -phase: temperature '300' needs a unit*} $message] \
        [file exists [file join $work missions shell.tcl]]
} -result {1 1 0}

test mission-3.7 {define with a key given twice writes nothing, and the same mission with it once is written} -body {
    set path [file join $work missions twice.tcl]
    set status [catch {wearchar mission define twice -phase {stress 400K duty 0.5 years 3 years 4}} message]
    set refused [list $status [file exists $path]]
    wearchar mission define twice -phase {stress 400K duty 0.5 years 3}
    list {*}$refused [dict get [::wearchar::mission::load twice] years]
} -result {1 0 3.0}

# ---------------------------------------------------------------------------
# Loading
# ---------------------------------------------------------------------------

test mission-4.1 {the embedded cabin default loads in an empty work area} -body {
    set empty [scratch_work mission-empty]
    set mission [::wearchar::mission::load cabin]
    list [file exists [file join $empty missions cabin.tcl]] [dict get $mission years] \
        [lmap phase [dict get $mission phases] {dict get $phase temperature}] \
        [dict get $mission extrapolated]
} -cleanup {
    ::wearchar::set_work $work
} -result {1 10.0 {400K 300K} 1}

test mission-4.2 {a mission found nowhere fails naming it} -body {
    ::wearchar::mission::load nosuchmission
} -returnCodes error -match glob -result {wearchar: mission: no mission 'nosuchmission' in *}

test mission-4.3 {a garbled mission file fails naming the file} -body {
    ::wearchar::write_file [file join $work missions broken.tcl] "name broken phases \{\n"
    ::wearchar::mission::load broken
} -returnCodes error -match glob -result "wearchar: [file join $work missions broken.tcl]: not a state file*"

test mission-4.4 {a mission file without phases fails naming the file and key} -body {
    ::wearchar::write_file [file join $work missions bare.tcl] "name bare period 86400\n"
    ::wearchar::mission::load bare
} -returnCodes error -result "wearchar: [file join $work missions bare.tcl]: mission file lacks 'phases'; write it again with 'wearchar mission define bare -phase PHASE ...' (PHASE {stress 400K duty 0.5 years 3 ?vdd 1.7?} or {idle 300K years 7})"

test mission-4.5 {a default script may define only the mission it is named for} -body {
    ::wearchar::mission::define_from cabin mission define other -phase {idle 300K years 1}
} -returnCodes error -result {only 'wearchar mission define cabin ...' is allowed here}

# ---------------------------------------------------------------------------
# Mission files
# ---------------------------------------------------------------------------

# The mission file of 'edit', as define writes it, with one change made:
# a script over the dict m, or the file's text t
wearchar mission define edit -phase {stress 400K duty 0.5 years 3} -phase {idle 300K years 7}
set edit_path [file join $work missions edit.tcl]
set edit_text [::wearchar::read_file $edit_path]

proc load_edited {change} {
    set m $::edit_text
    set t $::edit_text
    set changed [eval $change]
    ::wearchar::write_file $::edit_path $changed
    if {[catch {::wearchar::mission::load edit} result]} {
        return [string map [list $::edit_path FILE] $result]
    }
    expr {double([dict get $result seconds])}
}

# phase N of m with one key set or removed
proc phase_set {m number key value} {
    set phases [dict get $m phases]
    lset phases $number-1 [dict replace [lindex $phases $number-1] $key $value]
    dict replace $m phases $phases
}
proc phase_unset {m number key} {
    set phases [dict get $m phases]
    lset phases $number-1 [dict remove [lindex $phases $number-1] $key]
    dict replace $m phases $phases
}
proc as_file {m} {
    set lines {}
    dict for {key value} $m {
        lappend lines [list $key $value]
    }
    return "[join $lines \n]\n"
}

set redo "; write it again with 'wearchar mission define edit -phase PHASE ...' (PHASE {stress 400K duty 0.5 years 3 ?vdd 1.7?} or {idle 300K years 7})"

test mission-5.1 {a mission file that is a dict with a bad value fails on reading, naming the file and the value} -body {
    set messages {}
    foreach change {
        {string map {"years 3.0 duty" "years 3.0 years 4.0 duty"} $t}
        {string map {"period 86400.0" "period 86400.0\nperiod 3600.0"} $t}
        {as_file [dict replace $m colour blue]}
        {as_file [dict remove $m seconds]}
        {as_file [dict replace $m name other]}
        {as_file [dict replace $m period abc]}
        {as_file [dict replace $m period 0]}
        {as_file [dict replace $m phases "\{kind"]}
        {as_file [dict replace $m phases {}]}
        {as_file [dict replace $m phases {{stress 400K duty 0.5 years 3}}]}
        {as_file [dict replace $m phases {{kind stress temperature 400K kelvin}}]}
        {as_file [phase_set $m 1 hours 5]}
        {as_file [phase_unset $m 1 kelvin]}
        {as_file [phase_set $m 1 kind active]}
        {as_file [phase_set $m 1 temperature 400]}
        {as_file [phase_set $m 1 years x]}
        {as_file [phase_set $m 1 years 0]}
        {as_file [phase_set $m 1 duty 1.5]}
        {as_file [phase_set $m 2 duty 0.5]}
        {as_file [phase_unset $m 1 duty]}
        {as_file [phase_set $m 1 vdd high]}
        {as_file [phase_set $m 1 kelvin 300.0]}
        {as_file [phase_set $m 1 extrapolated 0]}
        {as_file [dict replace $m years 11.0]}
        {as_file [dict replace $m seconds 1.0]}
        {as_file [dict replace $m extrapolated 0]}
        {as_file [dict replace $m extrapolated maybe]}
    } {
        lappend messages [load_edited $change]
    }
    join $messages \n
} -cleanup {
    ::wearchar::write_file $edit_path $edit_text
} -result [join [list \
    "wearchar: FILE: phase 1: key 'years' is given twice$redo" \
    "wearchar: FILE: key 'period' is given twice$redo" \
    "wearchar: FILE: unknown key 'colour'; accepted: name, period, phases, years, seconds, extrapolated$redo" \
    "wearchar: FILE: mission file lacks 'seconds'$redo" \
    "wearchar: FILE: name 'other' is not the file's name 'edit'$redo" \
    "wearchar: FILE: period 'abc' is not a positive number of seconds$redo" \
    "wearchar: FILE: period '0' is not a positive number of seconds$redo" \
    "wearchar: FILE: phases is not a list$redo" \
    "wearchar: FILE: phases holds no phase$redo" \
    "wearchar: FILE: phase 1: unknown key 'stress'; accepted: kind, temperature, kelvin, years, duty, vdd, extrapolated$redo" \
    "wearchar: FILE: phase 1 'kind stress temperature 400K kelvin' is not a list of keys and values$redo" \
    "wearchar: FILE: phase 1: unknown key 'hours'; accepted: kind, temperature, kelvin, years, duty, vdd, extrapolated$redo" \
    "wearchar: FILE: phase 1 lacks 'kelvin'$redo" \
    "wearchar: FILE: phase 1: kind 'active' is not stress or idle; accepted: {stress 400K duty 0.5 years 3 ?vdd 1.7?} or {idle 300K years 7}$redo" \
    "wearchar: FILE: phase 1: temperature '400' needs a unit, K or C (400K, 125C)$redo" \
    "wearchar: FILE: phase 1: years 'x' is not a number$redo" \
    "wearchar: FILE: phase 1: years 0 must be greater than 0$redo" \
    "wearchar: FILE: phase 1: duty 1.5 lies outside 0 to 1$redo" \
    "wearchar: FILE: phase 2: key 'duty' does not apply to idle phases; accepted: {stress 400K duty 0.5 years 3 ?vdd 1.7?} or {idle 300K years 7}$redo" \
    "wearchar: FILE: phase 1: stress phase 'stress 400K years 3.0' lacks duty; accepted: {stress 400K duty 0.5 years 3 ?vdd 1.7?} or {idle 300K years 7}$redo" \
    "wearchar: FILE: phase 1: vdd 'high' is not a number$redo" \
    "wearchar: FILE: phase 1: kelvin '300.0' does not match its temperature 400K (400.0)$redo" \
    "wearchar: FILE: phase 1: extrapolated '0' does not match its temperature 400K (1)$redo" \
    "wearchar: FILE: years '11.0' is not the sum of its phases' years (10.0)$redo" \
    "wearchar: FILE: seconds '1.0' is not its years times 365.25 days (315576000.0)$redo" \
    "wearchar: FILE: extrapolated '0' is not the extrapolated flag of its phases (1)$redo" \
    "wearchar: FILE: extrapolated 'maybe' is not the extrapolated flag of its phases (1)$redo"] \n]

test mission-5.2 {the nearest accepted forms of those files load} -body {
    lmap change {
        {set t}
        {as_file [dict replace $m period 3600]}
        {as_file [phase_set $m 1 years 3]}
        {as_file [phase_set $m 1 kelvin 400]}
        {as_file [phase_set $m 1 kelvin 400.0000000001]}
        {as_file [phase_set $m 1 duty 1]}
        {as_file [phase_set $m 1 vdd 1.7]}
        {as_file [phase_set $m 1 extrapolated 1.0]}
        {as_file [dict replace $m years 10]}
        {as_file [dict replace $m seconds 315576000]}
        {as_file [dict replace [phase_set [phase_set [phase_set $m 1 temperature 125C] 1 kelvin 398.15] 1 extrapolated 0] extrapolated 0]}
    } {
        load_edited $change
    }
} -cleanup {
    ::wearchar::write_file $edit_path $edit_text
} -result [lrepeat 11 315576000.0]

test mission-5.3 {the phase of 125 C read back from a define is not extrapolated} -body {
    wearchar mission define warm -phase {stress 125C duty 1 years 1}
    dict get [::wearchar::mission::load warm] extrapolated
} -result 0

# ---------------------------------------------------------------------------
# Defined again
# ---------------------------------------------------------------------------

proc define_lines {args} {
    set ::define_lines {}
    rename ::wearchar::progress ::wearchar::progress_printed
    proc ::wearchar::progress {message} {lappend ::define_lines $message}
    try {
        wearchar mission define {*}$args
    } finally {
        rename ::wearchar::progress {}
        rename ::wearchar::progress_printed ::wearchar::progress
    }
    string map [list $::work WORK] $::define_lines
}

test mission-6.1 {a new name is defined without a note} -body {
    define_lines fresh -phase {idle 300K years 1}
} -result {}

test mission-6.2 {an existing name defined again unchanged keeps its shift files current} -body {
    define_lines fresh -phase {idle 300K years 1}
} -result {{mission fresh: defined again unchanged in WORK/missions/fresh.tcl, so its shift files stay current}}

test mission-6.3 {an existing name defined anew is replaced, with no shift file made from it} -body {
    define_lines fresh -phase {idle 300K years 2}
} -result {{mission fresh: replaces the mission in WORK/missions/fresh.tcl} {mission fresh: no shift file was made from it}}

test mission-6.4 {replaced, it lists the shift files made from it, and no other} -setup {
    foreach name {inv_1.fresh a21oi_2.fresh inv_1.freshair inv_1.cabin} {
        ::wearchar::write_file [file join $work shift kit sky130_fd_sc_hd__$name.tcl] "kit kit\n"
    }
} -body {
    define_lines fresh -phase {idle 300K years 3}
} -cleanup {
    file delete -force [file join $work shift]
} -result [list \
    {mission fresh: replaces the mission in WORK/missions/fresh.tcl} \
    "mission fresh: 2 shift files made from it now stale, and 'wearchar lib' refuses them until 'wearchar shift -mission fresh -work WORK' runs again" \
    {stale: WORK/shift/kit/sky130_fd_sc_hd__a21oi_2.fresh.tcl} \
    {stale: WORK/shift/kit/sky130_fd_sc_hd__inv_1.fresh.tcl}]

test mission-6.5 {one stale shift file is named in the singular} -setup {
    ::wearchar::write_file [file join $work shift kit sky130_fd_sc_hd__inv_1.fresh.tcl] "kit kit\n"
} -body {
    lindex [define_lines fresh -phase {idle 300K years 4}] 1
} -cleanup {
    file delete -force [file join $work shift]
} -result "mission fresh: 1 shift file made from it now stale, and 'wearchar lib' refuses them until 'wearchar shift -mission fresh -work WORK' runs again"

test mission-6.6 {a refused definition of an existing name leaves it and prints nothing} -body {
    set before [::wearchar::read_file [file join $work missions fresh.tcl]]
    set status [catch {define_lines fresh -phase {idle 300K years 5 years 6}}]
    list $status $::define_lines [expr {[::wearchar::read_file [file join $work missions fresh.tcl]] eq $before}]
} -result {1 {} 1}

file delete -force $work [file join [::tcltest::temporaryDirectory] work-mission-empty-[pid]]
cleanupTests
