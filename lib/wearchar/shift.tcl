# ---------------------------------------------------------------------------
# shift.tcl : threshold shifts per cell, PMOS and method
# ---------------------------------------------------------------------------

namespace eval ::wearchar::shift {
    # operating points for the stress fractions
    variable temperature 25
}

proc ::wearchar::shift::file_of {kit cell mission} {
    file join [::wearchar::work] shift $kit $cell.$mission.tcl
}

# flat pin-value list of the probabilities used, for the digest
proc ::wearchar::shift::prob_list {prob} {
    set result {}
    dict for {pin entry} $prob {
        lappend result $pin [dict get $entry value]
    }
    return $result
}

proc ::wearchar::shift::digest {kit cell mission prob} {
    ::wearchar::digest \
        $::wearchar::version \
        [::wearchar::read_file [::wearchar::kit::file_of [dict get $kit name]]] \
        [::wearchar::read_file [::wearchar::mission::file_of $mission]] \
        [::wearchar::read_file [::wearchar::methods::ageing_file [dict get $kit name]]] \
        [prob_list $prob] \
        [::wearchar::stress::subckt_text $kit $cell]
}

# ---------------------------------------------------------------------------
# One cell
# ---------------------------------------------------------------------------

proc ::wearchar::shift::cell {kit cell mission methods ageing given} {
    variable temperature
    set inputs [::wearchar::stress::inputs $kit $cell]
    set states [::wearchar::stress::states $inputs]
    set prob [::wearchar::stress::pin_prob $inputs $given]
    set values [dict map {pin entry} $prob {dict get $entry value}]

    set points [::wearchar::stress::operating_points $kit $cell \
        [::wearchar::stress::subckt_text $kit $cell] $temperature [dict get $kit vdd] $states]
    set fractions [::wearchar::stress::fractions $kit $cell $points $values]

    # every method here treats all PMOS alike, so one value serves each
    set shifts [dict create]
    foreach method $methods {
        dict set shifts $method [::wearchar::methods::shift $method $ageing $mission]
    }
    set devices [dict map {name device} $fractions {
        dict set device shift $shifts
    }]

    set name [dict get $mission name]
    dict create \
        kit            [dict get $kit name] \
        cell           $cell \
        mission        $name \
        methods        $methods \
        inputs         $inputs \
        prob           $prob \
        devices        $devices \
        mission_phases [dict get $mission phases] \
        extrapolated   [dict get $mission extrapolated] \
        ageing         [::wearchar::methods::ageing_file [dict get $kit name]] \
        digest         [digest $kit $cell $name $prob]
}

# Shift file of one cell. It is refused once the mission, the ageing file
# or the cell has changed since it was written, and, with prob given as a
# -prob list, when other probabilities were used.
proc ::wearchar::shift::load {kit cell mission {given ""}} {
    set kit [::wearchar::kit::load $kit]
    set path [file_of [dict get $kit name] $cell $mission]
    set state [::wearchar::read_state $path]
    foreach key {kit cell mission methods prob devices digest} {
        if {![dict exists $state $key]} {
            ::wearchar::fail $path "shift file lacks '$key'"
        }
    }

    set prob [dict get $state prob]
    if {$given ne ""} {
        set values [::wearchar::stress::check_prob $given [dict keys $given]]
        set prob [::wearchar::stress::pin_prob [dict keys $prob] $values]
    }
    if {[digest $kit $cell $mission $prob] ne [dict get $state digest]} {
        ::wearchar::fail $path "stale: the mission '$mission', the ageing file, the probabilities or the cell changed after it was written; run 'wearchar shift' again"
    }
    return $state
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc ::wearchar::cmd_shift {args} {
    set settings [options shift $args \
        {-method powerlaw -mission cabin -prob {} -kit sky130_fd_sc_hd -work ""}]

    # inputs, all checked before any run
    set methods [methods::check [dict get $settings -method]]
    set kit [kit::load [dict get $settings -kit]]
    set study [cells::load]
    if {[dict get $study kit] ne [dict get $kit name]} {
        not_built "pin map from [dict get $study kit] to [dict get $kit name]"
    }
    set pins {}
    foreach cell [dict get $study cells] {
        foreach pin [stress::inputs $kit $cell] {
            if {$pin ni $pins} {
                lappend pins $pin
            }
        }
    }
    set given [stress::check_prob [dict get $settings -prob] $pins]
    set mission [mission::load [dict get $settings -mission]]
    set ageing [methods::ageing [dict get $kit name]]

    set results {}
    foreach cell [dict get $study cells] {
        lappend results $cell [shift::cell $kit $cell $mission $methods $ageing $given]
    }

    set written {}
    foreach {cell state} $results {
        lappend written [write_state \
            [shift::file_of [dict get $kit name] $cell [dict get $mission name]] $state]
    }
    return $written
}
