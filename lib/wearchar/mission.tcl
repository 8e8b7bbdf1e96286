# ---------------------------------------------------------------------------
# mission.tcl : mission phases, their check and storage
# ---------------------------------------------------------------------------

namespace eval ::wearchar::mission {
    variable kinds       {stress idle}
    variable year        [expr {365.25 * 86400.0}]
    variable qualified   398.15
    variable phase_form  {{stress 400K duty 0.5 years 3 ?vdd 1.7?} or {idle 300K years 7}}
}

# ---------------------------------------------------------------------------
# Phases
# ---------------------------------------------------------------------------

# Temperatures carry their unit (400K, 125C). A bare number is refused
# because 125 could be meant in either unit.
proc ::wearchar::mission::kelvin {text} {
    if {![regexp {^(.+?)([KC])$} $text -> number unit]
        || ![::wearchar::is_number $number]} {
        ::wearchar::usage -phase "temperature '$text' needs a unit, K or C (400K, 125C)"
    }
    set kelvin [expr {$unit eq "C" ? $number + 273.15 : double($number)}]
    if {$kelvin <= 0} {
        ::wearchar::usage -phase "temperature '$text' is below absolute zero"
    }
    return $kelvin
}

proc ::wearchar::mission::phase {text} {
    variable kinds
    variable qualified
    variable phase_form

    if {[catch {llength $text} count] || $count < 2} {
        ::wearchar::usage -phase "'$text' is not a phase; accepted: $phase_form"
    }
    set settings [lassign $text kind temperature]
    if {$kind ni $kinds} {
        ::wearchar::usage -phase "kind '$kind' is not stress or idle; accepted: $phase_form"
    }
    set kelvin [kelvin $temperature]
    if {[llength $settings] % 2} {
        ::wearchar::usage -phase "'$text' has a key without a value; accepted: $phase_form"
    }

    # keys per kind
    set allowed [expr {$kind eq "stress" ? {years duty vdd} : {years}}]
    set required [expr {$kind eq "stress" ? {years duty} : {years}}]
    foreach {key value} $settings {
        if {$key ni $allowed} {
            ::wearchar::usage -phase "key '$key' does not apply to $kind phases; accepted: $phase_form"
        }
        if {![::wearchar::is_number $value]} {
            ::wearchar::usage -phase "$key '$value' is not a number"
        }
    }
    foreach key $required {
        if {![dict exists $settings $key]} {
            ::wearchar::usage -phase "$kind phase '$text' lacks $key; accepted: $phase_form"
        }
    }

    # ranges
    set years [dict get $settings years]
    if {$years <= 0} {
        ::wearchar::usage -phase "years $years must be greater than 0"
    }
    set result [dict create kind $kind temperature $temperature kelvin $kelvin \
                    years [expr {double($years)}]]
    if {$kind eq "stress"} {
        set duty [dict get $settings duty]
        if {$duty < 0 || $duty > 1} {
            ::wearchar::usage -phase "duty $duty lies outside 0 to 1"
        }
        dict set result duty [expr {double($duty)}]
        if {[dict exists $settings vdd]} {
            set vdd [dict get $settings vdd]
            if {$vdd <= 0} {
                ::wearchar::usage -phase "vdd $vdd must be greater than 0"
            }
            dict set result vdd [expr {double($vdd)}]
        }
    }

    # 125C converts to 398.15 with a rounding error, so allow a nanokelvin
    dict set result extrapolated [expr {$kelvin > $qualified + 1e-9}]
    return $result
}

# ---------------------------------------------------------------------------
# Missions
# ---------------------------------------------------------------------------

proc ::wearchar::mission::check_name {name} {
    # corner names split on underscores, so mission names have none
    if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $name]} {
        ::wearchar::usage mission "name '$name' must be a letter followed by letters and digits (cabin)"
    }
}

proc ::wearchar::mission::file_of {name} {
    file join [::wearchar::work] missions $name.tcl
}

proc ::wearchar::mission::create {name phases period} {
    variable year
    check_name $name
    if {![llength $phases]} {
        ::wearchar::usage -phase "a mission needs at least one phase"
    }
    if {![::wearchar::is_number $period] || $period <= 0} {
        ::wearchar::usage -period "'$period' is not a positive number of seconds (86400)"
    }

    set parsed {}
    set years 0.0
    set extrapolated 0
    foreach text $phases {
        set phase [phase $text]
        lappend parsed $phase
        set years [expr {$years + [dict get $phase years]}]
        set extrapolated [expr {$extrapolated || [dict get $phase extrapolated]}]
    }
    dict create name $name period [expr {double($period)}] phases $parsed \
        years $years seconds [expr {$years * $year}] extrapolated $extrapolated
}

proc ::wearchar::cmd_mission {args} {
    set arguments [lassign $args subcommand name]
    if {$subcommand ne "define"} {
        usage mission "unknown subcommand '$subcommand'; accepted: mission define NAME -phase {...} ?-phase {...}? ?-period 86400?"
    }
    if {$name eq ""} {
        usage mission "define needs a mission name (cabin)"
    }

    # -phase repeats, so it is collected here and the rest goes to options
    set phases {}
    set rest {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {![llength $arguments]} {
            usage $option "needs a value"
        }
        set arguments [lassign $arguments value]
        if {$option eq "-phase"} {
            lappend phases $value
        } else {
            lappend rest $option $value
        }
    }
    set settings [options "mission define" $rest {-period 86400 -work ""}]

    set mission [mission::create $name $phases [dict get $settings -period]]
    write_state [mission::file_of $name] $mission
}

# Mission from the work area, else from the repository's missions/ script,
# which defines it in the work area. The script runs in a safe interpreter
# that knows only "wearchar mission define" for the requested name.
proc ::wearchar::mission::load {name} {
    check_name $name
    set path [file_of $name]
    if {![file exists $path]} {
        set script [file join $::wearchar::root missions $name.tcl]
        if {![file exists $script]} {
            ::wearchar::usage mission "no mission '$name' in [file dirname $path] or in the repository's missions folder"
        }
        set interp [interp create -safe]
        interp alias $interp wearchar {} ::wearchar::mission::define_from $name
        set failed [catch {$interp eval [::wearchar::read_file $script]} message]
        interp delete $interp
        if {$failed} {
            ::wearchar::fail $script "default mission not defined: $message"
        }
    }
    set mission [::wearchar::read_state $path]
    foreach key {name period phases years seconds extrapolated} {
        if {![dict exists $mission $key]} {
            ::wearchar::fail $path "mission file lacks '$key'"
        }
    }
    return $mission
}

proc ::wearchar::mission::define_from {name args} {
    if {[lrange $args 0 2] ne [list mission define $name]} {
        error "only 'wearchar mission define $name ...' is allowed here"
    }
    ::wearchar::cmd_mission {*}[lrange $args 1 end]
}
