# ---------------------------------------------------------------------------
# shift.tcl : threshold shifts per cell, PMOS and method
# ---------------------------------------------------------------------------

namespace eval ::wearchar::shift {
    # operating points for the stress fractions
    variable temperature 25
    # parameters of each fit searched within bounds, and their units
    variable bounded {powerlaw {} logmsa {B beta}}
    variable units   {B {eV nm/V}}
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

# fits: those of methods::fits, made here when not given
proc ::wearchar::shift::cell {kit cell mission methods ageing given {fits ""}} {
    variable temperature
    set inputs [::wearchar::stress::inputs $kit $cell]
    set text [::wearchar::stress::subckt_text $kit $cell]
    set flop [::wearchar::cells::sequential $kit $cell]
    if {$flop eq ""} {
        set states [::wearchar::stress::states $inputs]
        set prob [::wearchar::stress::pin_prob $inputs $given]
        set points [::wearchar::stress::operating_points $kit $cell $text \
            $temperature [dict get $kit vdd] $states]
    } else {
        set states [::wearchar::stress::stored_states $flop]
        set prob [::wearchar::stress::stored_prob $flop $given]
        set points [::wearchar::stress::stored_points $kit $cell $text \
            $temperature [dict get $kit vdd] $states $flop]
    }
    set values [dict map {pin entry} $prob {dict get $entry value}]
    set fractions [::wearchar::stress::fractions $kit $cell $points $values]

    # the power law treats every PMOS alike; logmsa and CET take each
    # one's stress fraction, and PMOS of equal fraction share one run
    set vdd [dict get $kit vdd]
    if {$fits eq ""} {
        set fits [::wearchar::methods::fits $methods $ageing $mission $vdd]
    }
    set runs [dict create]
    set devices [dict create]
    dict for {name device} $fractions {
        set stress [dict get $device stress]
        set shifts [dict create]
        foreach method $methods {
            set key [list $method $stress]
            if {![dict exists $runs $key]} {
                dict set runs $key [::wearchar::methods::shift $method $ageing $mission $vdd $stress $fits]
            }
            dict set shifts $method [dict get $runs $key]
        }
        dict set devices $name [dict set device shift $shifts]
    }
    if {[llength $methods]} {
        set map [::wearchar::cet::map $ageing {*}[::wearchar::cet::condition $ageing $mission $vdd]]
        dict set fits cet [dict create traps [dict get $map traps] total [dict get $map total] \
                               seed [dict get $ageing cet_seed] kelvin [dict get $map kelvin] \
                               vdd [dict get $map vdd]]
    }

    set name [dict get $mission name]
    dict create \
        kit            [dict get $kit name] \
        cell           $cell \
        mission        $name \
        methods        $methods \
        inputs         $inputs \
        prob           $prob \
        not_applied    [::wearchar::stress::not_applied $inputs $given] \
        devices        $devices \
        mission_phases [dict get $mission phases] \
        extrapolated   [dict get $mission extrapolated] \
        fits           $fits \
        statistics     "trap statistics assumed, not fitted to silicon" \
        anchor         [::wearchar::anchor::facts $ageing] \
        ageing         [::wearchar::methods::ageing_file [dict get $kit name]] \
        netlist        [::wearchar::cells::netlist_record $kit $cell] \
        digest         [digest $kit $cell $name $prob]
}

# The -prob pairs a shift file records as not applied: pins the cell
# lacks, each with a probability from 0 to 1
proc ::wearchar::shift::check_not_applied {path state} {
    if {[catch {dict keys [dict get $state prob]} own]} {
        ::wearchar::fail $path "prob is not a dict of pins"
    }
    set pairs [dict get $state not_applied]
    if {[catch {llength $pairs} count] || $count % 2} {
        ::wearchar::fail $path "not_applied '$pairs' is not a list of pin and probability pairs"
    }
    set seen {}
    foreach {pin value} $pairs {
        if {$pin in $own} {
            ::wearchar::fail $path "not_applied names $pin, an input of [dict get $state cell]"
        }
        if {$pin in $seen} {
            ::wearchar::fail $path "not_applied names $pin twice"
        }
        if {![::wearchar::is_number $value] || $value < 0 || $value > 1} {
            ::wearchar::fail $path "not_applied $pin '$value' is not a number from 0 to 1"
        }
        lappend seen $pin
    }
}

# The at_bound list of each fit a shift file holds for its methods: each
# parameter searched within bounds at most once, with its side and bound
proc ::wearchar::shift::check_at_bound {path state} {
    variable bounded
    if {[catch {llength [dict get $state methods]}]} {
        ::wearchar::fail $path "methods '[dict get $state methods]' is not a list"
    }
    foreach method [dict get $state methods] {
        if {![dict exists $bounded $method]} continue
        if {[catch {dict exists $state fits $method at_bound} present] || !$present} {
            ::wearchar::fail $path "shift file lacks 'at_bound' in its $method fit"
        }
        set pairs [dict get $state fits $method at_bound]
        if {[catch {llength $pairs} count] || $count % 2} {
            ::wearchar::fail $path "$method at_bound '$pairs' is not a list of parameter and bound pairs"
        }
        set seen {}
        foreach {name entry} $pairs {
            if {$name ni [dict get $bounded $method]} {
                set accepted [expr {[llength [dict get $bounded $method]] ? [join [dict get $bounded $method] {, }] : "none"}]
                ::wearchar::fail $path "$method at_bound names $name, which the fit does not search within bounds; accepted: $accepted"
            }
            if {$name in $seen} {
                ::wearchar::fail $path "$method at_bound names $name twice"
            }
            if {[catch {llength $entry} size] || $size != 2
                || [lindex $entry 0] ni {lower upper} || ![::wearchar::is_number [lindex $entry 1]]} {
                ::wearchar::fail $path "$method at_bound $name '$entry' is not {lower BOUND} or {upper BOUND}"
            }
            lappend seen $name
        }
    }
}

# The anchor a shift file holds: the thesis figure, and the ratios and
# level that the kit's statistics give beside their targets
proc ::wearchar::shift::check_anchor {path state} {
    set anchor [dict get $state anchor]
    set fields {
        temperature {hot cool vdd target ratio}
        supply      {kelvin high low target ratio}
        level       {kelvin vdd target volts}
    }
    if {[catch {dict size $anchor}]} {
        ::wearchar::fail $path "anchor '$anchor' is not a dict"
    }
    if {![dict exists $anchor source] || [dict get $anchor source] eq ""} {
        ::wearchar::fail $path "anchor names no source"
    }
    if {[catch {dict get $anchor seconds} seconds] || ![::wearchar::is_number $seconds] || $seconds <= 0} {
        ::wearchar::fail $path "anchor seconds is missing or not a positive number"
    }
    dict for {part keys} $fields {
        foreach key $keys {
            if {[catch {dict get $anchor $part $key} value] || ![::wearchar::is_number $value] || $value <= 0} {
                ::wearchar::fail $path "anchor $part $key is missing or not a positive number"
            }
        }
    }
}

# Shift file of one cell. It is refused once the mission, the ageing file
# or the cell has changed since it was written, and, with prob given as a
# -prob list, when other probabilities were used for the cell's own pins.
# not_applied is left out of the digest, so a -prob list that differs
# only in pins the cell lacks still loads.
proc ::wearchar::shift::load {kit cell mission {given ""}} {
    set kit [::wearchar::kit::load $kit]
    set path [file_of [dict get $kit name] $cell $mission]
    if {![file exists $path]} {
        ::wearchar::fail $path "no shift file for $cell and mission $mission; run '[::wearchar::command_line shift -mission $mission]' first"
    }
    if {![file exists [::wearchar::mission::file_of $mission]]} {
        ::wearchar::fail $path "its mission '$mission' is no longer in [file dirname [::wearchar::mission::file_of $mission]]; run '[::wearchar::command_line shift -mission $mission]' again"
    }
    set state [::wearchar::read_state $path]
    foreach key {kit cell mission methods prob not_applied devices anchor digest} {
        if {![dict exists $state $key]} {
            ::wearchar::fail $path "shift file lacks '$key'"
        }
    }
    check_not_applied $path $state
    check_at_bound $path $state
    check_anchor $path $state

    set prob [dict get $state prob]
    if {$given ne ""} {
        set values [::wearchar::stress::check_prob $given [dict keys $given]]
        set flop [::wearchar::cells::sequential $kit $cell]
        if {$flop eq ""} {
            set prob [::wearchar::stress::pin_prob [dict keys $prob] $values]
        } else {
            set prob [::wearchar::stress::stored_prob $flop $values]
        }
    }
    if {[digest $kit $cell $mission $prob] ne [dict get $state digest]} {
        ::wearchar::fail $path "stale: the mission '$mission', the ageing file, the probabilities or the cell changed after it was written; run 'wearchar shift' again"
    }
    return $state
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc ::wearchar::shift::extrapolated {kelvin} {
    expr {$kelvin > $::wearchar::mission::qualified + 1e-9 ? " (extrapolated, above 125 C)" : ""}
}

# One line for each parameter of a fit that lies on a bound. B is given
# with its voltage coefficient c, the value searched.
proc ::wearchar::shift::bound_lines {method fit} {
    variable units
    set lines {}
    foreach {name entry} [dict get $fit at_bound] {
        lassign $entry side bound
        set unit [expr {[dict exists $units $name] ? " [dict get $units $name]" : ""}]
        set line [format "%s: %s = %.5g%s lies on its %s bound %.5g%s" \
            $method $name [dict get $fit $name] $unit $side $bound $unit]
        if {$method eq "logmsa" && $name eq "B"} {
            set thermal [expr {$::wearchar::methods::boltzmann * [dict get $fit kelvin]}]
            append line [format " (c = %.5g /V)" [expr {$bound / ([dict get $fit tox] * $thermal)}]]
        }
        lappend lines "$line; the fit is constrained there"
    }
    return $lines
}

# The anchor line: the thesis ratios after ten years beside those the
# kit's statistics give, and the level
proc ::wearchar::shift::anchor_line {anchor} {
    set temperature [dict get $anchor temperature]
    set supply [dict get $anchor supply]
    set level [dict get $anchor level]
    format "anchor: %g K / %g K about %g and %.2f V / %.2f V about %g after ten years of constant stress (%s); the kit's trap statistics give %.2f and %.2f, and %.1f mV at %.2f K, %.2f V" \
        [dict get $temperature hot] [dict get $temperature cool] [dict get $temperature target] \
        [dict get $supply high] [dict get $supply low] [dict get $supply target] \
        [dict get $anchor source] [dict get $temperature ratio] [dict get $supply ratio] \
        [expr {1e3 * [dict get $level volts]}] [dict get $level kelvin] [dict get $level vdd]
}

# Progress lines: the fits with their residuals and the parameters on a
# bound, the map, the anchor, and the phases above 125 C
proc ::wearchar::shift::report {state mission} {
    set fits [dict get $state fits]
    if {[dict exists $fits cet]} {
        set cet [dict get $fits cet]
        ::wearchar::progress [format "CET map of %d traps (seed %s) at %.2f K, %.2f V%s: %.4g V if every trap were charged; %s" \
            [dict get $cet traps] [dict get $cet seed] [dict get $cet kelvin] [dict get $cet vdd] \
            [extrapolated [dict get $cet kelvin]] [dict get $cet total] [dict get $state statistics]]
    }
    ::wearchar::progress [anchor_line [dict get $state anchor]]
    if {[dict exists $fits logmsa]} {
        set fit [dict get $fits logmsa]
        ::wearchar::progress [format "logmsa: tau_C %.4g s and tau_E %.4g s (geometric means of the trap list), E0 %.3g eV, tox %.4g nm; K = %.5g V, B = %.5g eV nm/V, beta = %.5g fitted to CET at %.2f K%s and %s V, 1 s to %.4g s (%d points): rms residual %.3f mV and worst %.3f mV" \
            [dict get $fit tau_c] [dict get $fit tau_e] [dict get $fit e0] [dict get $fit tox] \
            [dict get $fit K] [dict get $fit B] [dict get $fit beta] \
            [dict get $fit kelvin] [extrapolated [dict get $fit kelvin]] [join [dict get $fit supplies] {, }] \
            [dict get $fit seconds] [dict get $fit points] \
            [expr {1e3 * [dict get $fit rms]}] [expr {1e3 * [dict get $fit worst]}]]
        foreach line [bound_lines logmsa $fit] {
            ::wearchar::progress $line
        }
    }
    if {[dict exists $fits powerlaw]} {
        set fit [dict get $fits powerlaw]
        ::wearchar::progress [format "power law fitted to CET at %.2f K%s, %.2f V, 1 s to %.4g s (%d points): a = %.5g V, b = %.5g, rms residual %.4f and worst %.4f in log10 shift" \
            [dict get $fit kelvin] [extrapolated [dict get $fit kelvin]] [dict get $fit vdd] \
            [dict get $fit seconds] [dict get $fit points] \
            [dict get $fit a] [dict get $fit b] [dict get $fit rms] [dict get $fit worst]]
        foreach line [bound_lines powerlaw $fit] {
            ::wearchar::progress $line
        }
    }
    foreach phase [dict get $mission phases] {
        if {[dict get $phase extrapolated]} {
            ::wearchar::progress "extrapolated: mission [dict get $mission name] has a [dict get $phase kind] phase at [dict get $phase temperature], above 125 C"
        }
    }
}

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
    set fixed [dict create]
    foreach cell [dict get $study cells] {
        foreach pin [stress::inputs $kit $cell] {
            if {$pin ni $pins} {
                lappend pins $pin
            }
        }
        set flop [cells::sequential $kit $cell]
        if {$flop ne ""} {
            set fixed [dict merge [stress::fixed_pins $cell $flop] $fixed]
        }
    }
    set given [stress::check_prob [dict get $settings -prob] $pins $fixed]
    set mission [mission::load [dict get $settings -mission]]
    set ageing [methods::ageing [dict get $kit name]]

    # one fit of each reduced method serves every cell
    set fits [methods::fits $methods $ageing $mission [dict get $kit vdd]]
    set results {}
    foreach cell [dict get $study cells] {
        set state [shift::cell $kit $cell $mission $methods $ageing $given $fits]
        set skipped [dict get $state not_applied]
        if {[llength $skipped]} {
            progress "$cell: -prob [join $skipped { }] not applied, no such input (inputs [join [dict get $state inputs] {, }])"
        }
        lappend results $cell $state
    }

    shift::report [lindex $results 1] $mission
    set written {}
    foreach {cell state} $results {
        lappend written [write_state \
            [shift::file_of [dict get $kit name] $cell [dict get $mission name]] $state]
    }
    return $written
}
