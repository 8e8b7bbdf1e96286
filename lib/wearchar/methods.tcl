# ---------------------------------------------------------------------------
# methods.tcl : ageing parameters and threshold shift methods
# ---------------------------------------------------------------------------

namespace eval ::wearchar::methods {
    variable known     {powerlaw logmsa cet}
    variable built     {powerlaw}
    variable boltzmann 8.617333262e-5
    variable numbers   {powerlaw_a powerlaw_b powerlaw_ea powerlaw_tref}
}

# the -method list of a command: known names, each built
proc ::wearchar::methods::check {methods} {
    variable known
    variable built
    if {[catch {llength $methods} count] || $count == 0} {
        ::wearchar::usage -method "'$methods' names no method; accepted: [join $known {, }]"
    }
    foreach method $methods {
        if {$method ni $known} {
            ::wearchar::usage -method "unknown method '$method'; accepted: [join $known {, }]"
        }
        if {$method ni $built} {
            ::wearchar::not_built $method
        }
    }
    lsort -unique $methods
}

# ---------------------------------------------------------------------------
# Ageing parameters
# ---------------------------------------------------------------------------

proc ::wearchar::methods::ageing_file {kit} {
    if {$kit ni $::wearchar::kit::known} {
        ::wearchar::usage kit "unknown kit '$kit'; accepted: [join $::wearchar::kit::known {, }]"
    }
    file join $::wearchar::root kits $kit ageing.tcl
}

proc ::wearchar::methods::ageing {kit} {
    read_ageing [ageing_file $kit]
}

# Same safe-interpreter reading as the kit files. Every value must be
# present and numeric, and the file must say its values are assumed.
proc ::wearchar::methods::read_ageing {path} {
    variable numbers
    set text [::wearchar::read_file $path]
    set interp [interp create -safe]
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        ::wearchar::fail $path "garbled ageing file: $message"
    }
    set ageing [dict create]
    foreach key [list status {*}$numbers] {
        if {![$interp eval [list info exists $key]]} {
            interp delete $interp
            ::wearchar::fail $path "ageing file lacks '$key'"
        }
        dict set ageing $key [$interp eval [list set $key]]
    }
    interp delete $interp

    if {[dict get $ageing status] ne "assumed"} {
        ::wearchar::fail $path "status '[dict get $ageing status]' is not 'assumed'"
    }
    foreach key $numbers {
        set value [dict get $ageing $key]
        if {![::wearchar::is_number $value]} {
            ::wearchar::fail $path "$key '$value' is not a number"
        }
    }
    foreach key {powerlaw_a powerlaw_b powerlaw_tref} {
        if {[dict get $ageing $key] <= 0} {
            ::wearchar::fail $path "$key must be greater than 0"
        }
    }
    if {[dict get $ageing powerlaw_ea] < 0} {
        ::wearchar::fail $path "powerlaw_ea must not be negative"
    }
    return $ageing
}

# ---------------------------------------------------------------------------
# Power law
# ---------------------------------------------------------------------------

# Shift in volts after the whole mission, taken as constant stress (s = 1,
# duty = 1) at the hottest phase, idle phases included. This is the
# worst-case reading of the power law, not a mission-aware model.
proc ::wearchar::methods::powerlaw {ageing mission} {
    variable boltzmann
    set hottest 0.0
    set years 0.0
    foreach phase [dict get $mission phases] {
        set hottest [expr {max($hottest, [dict get $phase kelvin])}]
        set years [expr {$years + [dict get $phase years]}]
    }
    set seconds [expr {$years * $::wearchar::mission::year}]

    set a [dict get $ageing powerlaw_a]
    set b [dict get $ageing powerlaw_b]
    set energy [dict get $ageing powerlaw_ea]
    set reference [dict get $ageing powerlaw_tref]
    set scaled [expr {$a * exp(-$energy / $boltzmann * (1.0 / $hottest - 1.0 / $reference))}]
    expr {$scaled * pow($seconds, $b)}
}

# Shift of one method as {peak V end V}. The power law only grows, so its
# peak over the powered time is its end value.
proc ::wearchar::methods::shift {method ageing mission} {
    switch -- $method {
        powerlaw {
            set volts [powerlaw $ageing $mission]
            return [dict create peak $volts end $volts]
        }
        default {
            check [list $method]
        }
    }
}
