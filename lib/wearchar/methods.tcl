# ---------------------------------------------------------------------------
# methods.tcl : ageing parameters and threshold shift methods
# ---------------------------------------------------------------------------

namespace eval ::wearchar::methods {
    variable known     {powerlaw logmsa cet}
    variable built     {powerlaw logmsa cet}
    variable boltzmann 8.617333262e-5
    variable numbers   {cet_seed cet_traps cet_correlation cet_impact cet_ea_capture
                        cet_ea_emission cet_gamma cet_tref cet_vref}
    variable spreads   {cet_log_tau_c cet_log_tau_e}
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
    variable spreads
    set text [::wearchar::read_file $path]
    set interp [interp create -safe]
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        ::wearchar::fail $path "garbled ageing file: $message"
    }
    set ageing [dict create]
    foreach key [list status {*}$numbers {*}$spreads] {
        if {![$interp eval [list info exists $key]]} {
            interp delete $interp
            ::wearchar::fail $path "ageing file lacks '$key'"
        }
        dict set ageing $key [$interp eval [list set $key]]
    }
    if {![$interp eval {info exists logmsa}]} {
        interp delete $interp
        ::wearchar::fail $path "ageing file lacks the logmsa block (logmsa {tox NM supplies {V ...}})"
    }
    dict set ageing logmsa [$interp eval {set logmsa}]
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
    foreach key $spreads {
        set value [dict get $ageing $key]
        if {[catch {dict size $value}] || [lsort [dict keys $value]] ne {mean sigma}
            || ![::wearchar::is_number [dict get $value mean]]
            || ![::wearchar::is_number [dict get $value sigma]]} {
            ::wearchar::fail $path "$key '$value' is not {mean M sigma S} in log10 s"
        }
        if {[dict get $value sigma] < 0} {
            ::wearchar::fail $path "$key sigma must not be negative"
        }
    }
    foreach key {cet_seed cet_traps} {
        if {![string is wideinteger -strict [dict get $ageing $key]] || [dict get $ageing $key] < 0} {
            ::wearchar::fail $path "$key '[dict get $ageing $key]' is not a whole number"
        }
    }
    foreach key {cet_traps cet_impact cet_tref cet_vref} {
        if {[dict get $ageing $key] <= 0} {
            ::wearchar::fail $path "$key must be greater than 0"
        }
    }
    foreach key {cet_ea_capture cet_ea_emission cet_gamma} {
        if {[dict get $ageing $key] < 0} {
            ::wearchar::fail $path "$key must not be negative"
        }
    }
    if {abs([dict get $ageing cet_correlation]) > 1} {
        ::wearchar::fail $path "cet_correlation must lie within -1 to 1"
    }

    # logmsa block: oxide thickness and the supplies of the fit
    set block [dict get $ageing logmsa]
    if {[catch {dict size $block}] || [lsort [dict keys $block]] ne {supplies tox}} {
        ::wearchar::fail $path "logmsa block '$block' is not {tox NM supplies {V ...}}"
    }
    if {![::wearchar::is_number [dict get $block tox]] || [dict get $block tox] <= 0} {
        ::wearchar::fail $path "logmsa tox '[dict get $block tox]' is not a positive thickness in nm"
    }
    set supplies [dict get $block supplies]
    if {[catch {llength $supplies} count] || $count < 2} {
        ::wearchar::fail $path "logmsa supplies '$supplies' must name two supplies at least, so that K and B separate"
    }
    foreach supply $supplies {
        if {![::wearchar::is_number $supply] || $supply <= 0} {
            ::wearchar::fail $path "logmsa supply '$supply' is not a positive voltage"
        }
    }
    if {[llength [lsort -unique -real $supplies]] != $count} {
        ::wearchar::fail $path "logmsa supplies '$supplies' repeat a value"
    }
    return $ageing
}

# ---------------------------------------------------------------------------
# Power law
# ---------------------------------------------------------------------------

# Hottest phase of a mission and its supply
proc ::wearchar::methods::hottest {mission vdd} {
    set hottest ""
    foreach phase [dict get $mission phases] {
        if {$hottest eq "" || [dict get $phase kelvin] > [dict get $hottest kelvin]} {
            set hottest $phase
        }
    }
    set supply [expr {[dict exists $hottest vdd] ? [dict get $hottest vdd] : $vdd}]
    list [dict get $hottest kelvin] $supply
}

# a and b of the power law, fitted by least squares in log time to CET
# runs of constant stress at the mission's hottest phase, from 1 s to the
# mission's length. Returns the fit with its temperature and supply.
proc ::wearchar::methods::powerlaw_fit {ageing mission vdd} {
    lassign [hottest $mission $vdd] kelvin supply
    set times [::wearchar::fit::log_times [dict get $mission seconds]]
    set shifts [::wearchar::cet::constant $ageing $kelvin $supply $times]
    dict merge [::wearchar::fit::powerlaw $times $shifts] \
        [dict create kelvin $kelvin vdd $supply seconds [dict get $mission seconds]]
}

# Shift in volts after the whole mission, taken as constant stress (s = 1,
# duty = 1) at the hottest phase, idle phases included. This is the
# worst-case reading of the power law, not a mission-aware model.
proc ::wearchar::methods::powerlaw {fit} {
    expr {[dict get $fit a] * pow([dict get $fit seconds], [dict get $fit b])}
}

# Fits of the reduced methods among those asked, once per command:
# dict {powerlaw FIT logmsa PARAMETERS}
proc ::wearchar::methods::fits {methods ageing mission vdd} {
    set fits [dict create]
    if {"powerlaw" in $methods} {
        dict set fits powerlaw [powerlaw_fit $ageing $mission $vdd]
    }
    if {"logmsa" in $methods} {
        dict set fits logmsa [::wearchar::logmsa::parameters $ageing $mission]
    }
    return $fits
}

# Shift of one method for one PMOS as {peak V end V}, with the fits of
# 'fits' where given. The power law only grows, so its peak over the
# powered time is its end value. logmsa and CET take the largest shift at
# any powered moment as the peak.
proc ::wearchar::methods::shift {method ageing mission vdd stress {fits ""}} {
    if {$method in {powerlaw logmsa} && ![dict exists $fits $method]} {
        set fits [dict merge $fits [fits [list $method] $ageing $mission $vdd]]
    }
    switch -- $method {
        powerlaw {
            set volts [powerlaw [dict get $fits powerlaw]]
            return [dict create peak $volts end $volts]
        }
        logmsa {
            return [::wearchar::logmsa::mission [dict get $fits logmsa] $mission $stress $vdd]
        }
        cet {
            return [::wearchar::cet::shift $ageing $mission $stress $vdd]
        }
        default {
            check [list $method]
        }
    }
}
