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
} -returnCodes error -match glob -result "wearchar: [file join $work missions bare.tcl]: mission file lacks 'phases'"

test mission-4.5 {a default script may define only the mission it is named for} -body {
    ::wearchar::mission::define_from cabin mission define other -phase {idle 300K years 1}
} -returnCodes error -result {only 'wearchar mission define cabin ...' is allowed here}

file delete -force $work [file join [::tcltest::temporaryDirectory] work-mission-empty-[pid]]
cleanupTests
