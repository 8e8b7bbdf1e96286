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
    set seen {}
    foreach {key value} $settings {
        if {$key in $seen} {
            ::wearchar::usage -phase "key '$key' is given twice in '$text'; give each key once, accepted: $phase_form"
        }
        lappend seen $key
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
    set path [mission::file_of $name]
    set existed [file exists $path]
    set old ""
    if {$existed && [file readable $path]} {
        set old [read_file $path]
    }
    write_state $path $mission
    if {$existed} {
        mission::replaced $name $path $old [read_file $path]
    }
    return $path
}

# A mission defined again makes every shift file made from the old one
# stale, because its digest covers the mission file; lib refuses those.
proc ::wearchar::mission::replaced {name path old new} {
    if {$old eq $new} {
        ::wearchar::progress "mission $name: defined again unchanged in $path, so its shift files stay current"
        return
    }
    ::wearchar::progress "mission $name: replaces the mission in $path"
    set stale [lsort [glob -nocomplain -directory [file join [::wearchar::work] shift] */*.$name.tcl]]
    if {![llength $stale]} {
        ::wearchar::progress "mission $name: no shift file was made from it"
        return
    }
    set count [expr {[llength $stale] == 1 ? "1 shift file" : "[llength $stale] shift files"}]
    ::wearchar::progress "mission $name: $count made from it now stale, and 'wearchar lib' refuses them until '[shift_command $name $stale]' runs again"
    foreach file $stale {
        ::wearchar::progress "stale: $file"
    }
}

# The shift command that made the files again, with their methods and the
# probabilities given to it. A file that cannot be read adds nothing.
proc ::wearchar::mission::shift_command {name files} {
    set methods {}
    set prob [dict create]
    foreach file $files {
        catch {
            set state [::wearchar::read_state $file]
            foreach method [dict get $state methods] {
                if {$method ni $methods} {
                    lappend methods $method
                }
            }
            dict for {pin entry} [dict get $state prob] {
                if {[dict get $entry source] eq "given"} {
                    dict set prob $pin [dict get $entry value]
                }
            }
            foreach {pin value} [dict get $state not_applied] {
                dict set prob $pin $value
            }
        }
    }
    set words [list shift]
    if {[llength $methods]} {
        lappend words -method $methods
    }
    lappend words -mission $name
    if {[dict size $prob]} {
        lappend words -prob [lsort -stride 2 $prob]
    }
    ::wearchar::command_line {*}$words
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
    check_file $path $name $mission
    return $mission
}

# ---------------------------------------------------------------------------
# Mission files
# ---------------------------------------------------------------------------

# Every key of a key-value list accepted and given once
proc ::wearchar::mission::distinct_keys {path pairs accepted prefix redo} {
    set seen {}
    foreach {key value} $pairs {
        if {$key ni $accepted} {
            ::wearchar::fail $path "${prefix}unknown key '$key'; accepted: [join $accepted {, }]$redo"
        }
        if {$key in $seen} {
            ::wearchar::fail $path "${prefix}key '$key' is given twice$redo"
        }
        lappend seen $key
    }
}

# A mission file as 'mission define' writes it. Every value is checked
# when it is read, so an edited file stops a command before any deck runs.
proc ::wearchar::mission::check_file {path name mission} {
    variable year
    variable phase_form
    set fields {name period phases years seconds extrapolated}
    set redo "; write it again with 'wearchar mission define $name -phase PHASE ...' (PHASE $phase_form)"

    distinct_keys $path $mission $fields "" $redo
    foreach key $fields {
        if {![dict exists $mission $key]} {
            ::wearchar::fail $path "mission file lacks '$key'$redo"
        }
    }
    if {[dict get $mission name] ne $name} {
        ::wearchar::fail $path "name '[dict get $mission name]' is not the file's name '$name'$redo"
    }
    set period [dict get $mission period]
    if {![::wearchar::is_number $period] || $period <= 0} {
        ::wearchar::fail $path "period '$period' is not a positive number of seconds$redo"
    }

    # each phase rebuilt from its own words
    set phases [dict get $mission phases]
    if {[catch {llength $phases} count]} {
        ::wearchar::fail $path "phases is not a list$redo"
    }
    if {!$count} {
        ::wearchar::fail $path "phases holds no phase$redo"
    }
    set keys {kind temperature kelvin years duty vdd extrapolated}
    set years 0.0
    set extrapolated 0
    set number 0
    foreach stored $phases {
        incr number
        if {[catch {llength $stored} size] || $size % 2} {
            ::wearchar::fail $path "phase $number '$stored' is not a list of keys and values$redo"
        }
        distinct_keys $path $stored $keys "phase $number: " $redo
        foreach key {kind temperature kelvin years extrapolated} {
            if {![dict exists $stored $key]} {
                ::wearchar::fail $path "phase $number lacks '$key'$redo"
            }
        }
        set text [list [dict get $stored kind] [dict get $stored temperature]]
        foreach key {years duty vdd} {
            if {[dict exists $stored $key]} {
                lappend text $key [dict get $stored $key]
            }
        }
        if {[catch {phase $text} phase]} {
            regsub {^wearchar: -phase: } $phase {} phase
            ::wearchar::fail $path "phase $number: $phase$redo"
        }
        foreach key {kelvin extrapolated} {
            set value [dict get $stored $key]
            if {![same $value [dict get $phase $key]]} {
                ::wearchar::fail $path "phase $number: $key '$value' does not match its temperature [dict get $phase temperature] ([dict get $phase $key])$redo"
            }
        }
        set years [expr {$years + [dict get $phase years]}]
        set extrapolated [expr {$extrapolated || [dict get $phase extrapolated]}]
    }

    # totals
    foreach {key expected what} [list \
        years        $years                   "the sum of its phases' years" \
        seconds      [expr {$years * $year}]  "its years times 365.25 days" \
        extrapolated $extrapolated            "the extrapolated flag of its phases"] {
        set value [dict get $mission $key]
        if {![same $value $expected]} {
            ::wearchar::fail $path "$key '$value' is not $what ($expected)$redo"
        }
    }
}

# two numbers equal to a part in 1e9
proc ::wearchar::mission::same {value expected} {
    if {![::wearchar::is_number $value]} {
        return 0
    }
    expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}
}

proc ::wearchar::mission::define_from {name args} {
    if {[lrange $args 0 2] ne [list mission define $name]} {
        error "only 'wearchar mission define $name ...' is allowed here"
    }
    ::wearchar::cmd_mission {*}[lrange $args 1 end]
}
