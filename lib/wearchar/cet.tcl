# ---------------------------------------------------------------------------
# cet.tcl : capture-emission time map, missions and shifts
# ---------------------------------------------------------------------------

namespace eval ::wearchar::cet {
    variable bins      128
    variable low       -9.0
    variable high      11.0
    variable maps
    array set maps {}
}

# The C extension is built by 'make ext' into build/ext and loaded on
# first use.
proc ::wearchar::cet::require {} {
    if {[llength [info commands ::wearchar::cet::evolve]]} {
        return
    }
    set path [file join $::wearchar::root build ext wearchar_cet[info sharedlibextension]]
    if {![file exists $path]} {
        ::wearchar::fail $path "C extension not built; run 'make ext'"
    }
    if {[catch {load $path Wearchar_cet} message]} {
        ::wearchar::fail $path "C extension does not load: $message"
    }
}

# ---------------------------------------------------------------------------
# Map
# ---------------------------------------------------------------------------

# log10 tau at the centre of each bin
proc ::wearchar::cet::centres {} {
    variable bins
    variable low
    variable high
    set width [expr {($high - $low) / $bins}]
    set result {}
    for {set index 0} {$index < $bins} {incr index} {
        lappend result [expr {$low + ($index + 0.5) * $width}]
    }
    return $result
}

# Trap list of a kit from its ageing statistics and seed: flat list of
# log10 tau_C, log10 tau_E and impact per trap.
proc ::wearchar::cet::traps {ageing} {
    require
    ::wearchar::cet::generate [dict get $ageing cet_seed] [dict get $ageing cet_traps] \
        [dict get $ageing cet_log_tau_c mean] [dict get $ageing cet_log_tau_c sigma] \
        [dict get $ageing cet_log_tau_e mean] [dict get $ageing cet_log_tau_e sigma] \
        [dict get $ageing cet_correlation] [dict get $ageing cet_impact]
}

# The map of a kit at one stress condition (temperature and supply): each
# trap's times scaled to that condition, its impact weighted by its
# equilibrium occupancy difference there, binned and smoothed. Returns
# dict {bins {tau_C tau_E weight ...} total V traps N kelvin K vdd V},
# the bins with weight only.
proc ::wearchar::cet::map {ageing {kelvin ""} {vdd ""}} {
    variable bins
    variable low
    variable high
    variable maps
    if {$kelvin eq ""} {
        set kelvin [dict get $ageing cet_tref]
        set vdd [dict get $ageing cet_vref]
    }
    set key [::wearchar::digest {*}$ageing $kelvin $vdd]
    if {[info exists maps($key)]} {
        return $maps($key)
    }
    lassign [scales $ageing $kelvin $vdd] scale_c scale_e
    set shift_c [expr {log10($scale_c)}]
    set shift_e [expr {log10($scale_e)}]
    set traps [lmap {log_c log_e impact} [traps $ageing] {
        list [expr {$log_c + $shift_c}] [expr {$log_e + $shift_e}] $impact
    }]
    set grid [::wearchar::cet::smooth [::wearchar::cet::bin [concat {*}$traps] $bins $low $high] $bins]
    set centres [centres]
    set flat {}
    set total 0.0
    set index 0
    foreach log_c $centres {
        set tau_c [expr {10.0 ** $log_c}]
        foreach log_e $centres {
            set weight [lindex $grid $index]
            incr index
            if {$weight == 0.0} continue
            lappend flat $tau_c [expr {10.0 ** $log_e}] $weight
            set total [expr {$total + $weight}]
        }
    }
    set maps($key) [dict create bins $flat total $total traps [llength $traps] \
                        kelvin [expr {double($kelvin)}] vdd [expr {double($vdd)}]]
    return $maps($key)
}

# drops every map kept so far
proc ::wearchar::cet::forget {} {
    variable maps
    array unset maps
}

# Stress condition of a mission's map: its hottest stress phase, at that
# phase's supply or the kit's. A mission without a stress phase takes the
# reference condition.
proc ::wearchar::cet::condition {ageing mission vdd} {
    set hottest ""
    foreach phase [dict get $mission phases] {
        if {[dict get $phase kind] ne "stress"} continue
        if {$hottest eq "" || [dict get $phase kelvin] > [dict get $hottest kelvin]} {
            set hottest $phase
        }
    }
    if {$hottest eq ""} {
        return [list [dict get $ageing cet_tref] [dict get $ageing cet_vref]]
    }
    list [dict get $hottest kelvin] [expr {[dict exists $hottest vdd] ? [dict get $hottest vdd] : $vdd}]
}

# ---------------------------------------------------------------------------
# Missions
# ---------------------------------------------------------------------------

# tau_C and tau_E factors at a temperature and stress supply, against the
# reference condition
proc ::wearchar::cet::scales {ageing kelvin vdd} {
    variable ::wearchar::methods::boltzmann
    set inverse [expr {1.0 / $kelvin - 1.0 / [dict get $ageing cet_tref]}]
    set capture [expr {exp([dict get $ageing cet_ea_capture] / $boltzmann * $inverse
                           - [dict get $ageing cet_gamma] * ($vdd - [dict get $ageing cet_vref]))}]
    set emission [expr {exp([dict get $ageing cet_ea_emission] / $boltzmann * $inverse)}]
    list $capture $emission
}

# Segments {count on off stress scale_c scale_e} of a mission for one PMOS
# of stress fraction s, with the tau factors of each phase against the
# map's condition (kelvin, supply; the reference when not given). A stress
# phase is whole periods of on then off time in the ratio duty to 1 - duty,
# then the part period left over. An idle phase is one unpowered stretch.
proc ::wearchar::cet::segments {ageing mission stress vdd {condition ""}} {
    if {$condition eq ""} {
        set condition [list [dict get $ageing cet_tref] [dict get $ageing cet_vref]]
    }
    lassign [scales $ageing {*}$condition] base_c base_e
    set period [dict get $mission period]
    set segments {}
    foreach phase [dict get $mission phases] {
        set seconds [expr {[dict get $phase years] * $::wearchar::mission::year}]
        set supply [expr {[dict exists $phase vdd] ? [dict get $phase vdd] : $vdd}]
        lassign [scales $ageing [dict get $phase kelvin] $supply] scale_c scale_e
        set scale_c [expr {$scale_c / $base_c}]
        set scale_e [expr {$scale_e / $base_e}]
        if {[dict get $phase kind] eq "idle"} {
            lappend segments [list 1 0.0 $seconds 0.0 $scale_c $scale_e]
            continue
        }
        set on [expr {[dict get $phase duty] * $period}]
        set off [expr {$period - $on}]
        set whole [expr {floor($seconds / $period)}]
        set rest [expr {$seconds - $whole * $period}]
        if {$whole >= 1} {
            lappend segments [list [expr {int($whole)}] $on $off $stress $scale_c $scale_e]
        }
        if {$rest > 0} {
            set rest_on [expr {min($rest, $on)}]
            lappend segments [list 1 $rest_on [expr {$rest - $rest_on}] $stress $scale_c $scale_e]
        }
    }
    return $segments
}

# Shift of one PMOS over a mission, on the map at the mission's stress
# condition: {peak V end V}
proc ::wearchar::cet::shift {ageing mission stress vdd} {
    require
    set condition [condition $ageing $mission $vdd]
    set map [map $ageing {*}$condition]
    set result [::wearchar::cet::evolve [dict get $map bins] \
                    [segments $ageing $mission $stress $vdd $condition]]
    dict create peak [dict get $result peak] end [dict get $result end]
}

# Shift after constant stress (s = 1, powered throughout) for each time
# given, at one temperature and supply
proc ::wearchar::cet::constant {ageing kelvin vdd times} {
    require
    set map [map $ageing $kelvin $vdd]
    lmap seconds $times {
        dict get [::wearchar::cet::evolve [dict get $map bins] \
            [list [list 1 $seconds 0.0 1.0 1.0 1.0]]] end
    }
}

# Shift after constant stress for span seconds then relaxation for each
# time given, at one temperature and supply
proc ::wearchar::cet::relaxed {ageing kelvin vdd span times} {
    require
    set map [map $ageing $kelvin $vdd]
    lmap seconds $times {
        dict get [::wearchar::cet::evolve [dict get $map bins] \
            [list [list 1 $span $seconds 1.0 1.0 1.0]]] end
    }
}
