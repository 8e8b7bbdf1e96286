# ---------------------------------------------------------------------------
# logmsa.tcl : mission-aware logarithmic law
# ---------------------------------------------------------------------------

namespace eval ::wearchar::logmsa {
    # relative accuracy of the transition times
    variable tolerance 1e-12
    variable beta_step 0.05
    # search of the voltage coefficient c in 1/V
    variable voltage_range {0.0 20.0}
    variable voltage_steps 80
}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

# A parameter set is a dict {K V B eV.nm/V beta _ tau_c s tau_e s e0 eV
# tox nm}. beta is held within 0 to 1: above 1 the degradation curve of a
# scenario with relaxation in it falls at long times, and the transitions
# need a curve that can be inverted.
proc ::wearchar::logmsa::check {params} {
    if {[catch {dict size $params}]} {
        ::wearchar::fail logmsa "parameters '$params' are not a dict"
    }
    foreach key {K B beta tau_c tau_e e0 tox} {
        if {![dict exists $params $key]} {
            ::wearchar::fail logmsa "parameter $key is missing"
        }
        set value [dict get $params $key]
        if {![::wearchar::is_number $value]} {
            ::wearchar::fail logmsa "parameter $key '$value' is not a number"
        }
    }
    foreach key {K tau_c tau_e tox} {
        if {[dict get $params $key] <= 0} {
            ::wearchar::fail logmsa "parameter $key [dict get $params $key] must be greater than 0"
        }
    }
    foreach key {B beta e0} {
        if {[dict get $params $key] < 0} {
            ::wearchar::fail logmsa "parameter $key [dict get $params $key] must not be negative"
        }
    }
    if {[dict get $params beta] > 1} {
        ::wearchar::fail logmsa "parameter beta [dict get $params beta] must not exceed 1"
    }
    return $params
}

# Equation 3.5: A(V,T) = K exp(-E0 / kB T) exp(B V / (tox kB T))
proc ::wearchar::logmsa::factor {params kelvin vdd} {
    variable ::wearchar::methods::boltzmann
    set thermal [expr {$boltzmann * $kelvin}]
    expr {[dict get $params K] * exp(-[dict get $params e0] / $thermal)
          * exp([dict get $params B] * $vdd / ([dict get $params tox] * $thermal))}
}

# Argument of the logarithm of Equation 3.4. The exponent beta applies to
# the relaxation factor only: ts / tau_C (1 / (1 + tr / tau_E))^beta.
proc ::wearchar::logmsa::argument {params ts tr} {
    expr {$ts / [dict get $params tau_c]
          * pow(1.0 + $tr / [dict get $params tau_e], -[dict get $params beta])}
}

# Equation 3.4 for one constant scenario of overall stress time ts and
# relaxation time tr: A(V,T) ln(1 + ts / tau_C (1 / (1 + tr / tau_E))^beta)
proc ::wearchar::logmsa::constant {params kelvin vdd ts tr} {
    expr {[factor $params $kelvin $vdd] * [ln1p [argument $params $ts $tr]]}
}

# ln(1 + x) that keeps its precision for small x
proc ::wearchar::logmsa::ln1p {x} {
    if {abs($x) < 1e-4} {
        return [expr {$x - $x * $x / 2.0 + $x * $x * $x / 3.0}]
    }
    expr {log(1.0 + $x)}
}

# ---------------------------------------------------------------------------
# Scenarios and transitions
# ---------------------------------------------------------------------------

# A phase as a scenario: share x = s d of its time under stress, its
# factor A, and its length in s. Idle phases have x = 0.
proc ::wearchar::logmsa::scenario {params phase stress vdd} {
    set seconds [expr {[dict get $phase years] * $::wearchar::mission::year}]
    if {[dict get $phase kind] eq "idle"} {
        return [dict create share 0.0 factor 0.0 seconds $seconds powered 0]
    }
    set supply [expr {[dict exists $phase vdd] ? [dict get $phase vdd] : $vdd}]
    dict create share [expr {$stress * [dict get $phase duty]}] \
        factor [factor $params [dict get $phase kelvin] $supply] \
        seconds $seconds powered [expr {[dict get $phase duty] > 0}]
}

# Degradation curve of a scenario at degradation time theta:
# ts = x theta, tr = (1 - x) theta
proc ::wearchar::logmsa::degradation {params scenario theta} {
    set share [dict get $scenario share]
    if {$share == 0.0 || $theta <= 0.0} {
        return 0.0
    }
    expr {[dict get $scenario factor]
          * [ln1p [argument $params [expr {$share * $theta}] [expr {(1.0 - $share) * $theta}]]]}
}

# Degradation time at which a scenario's curve reaches a shift, searched
# within 0 to theta, where the curve is known to reach it
proc ::wearchar::logmsa::equivalent {params scenario volts theta} {
    variable tolerance
    if {$volts <= 0.0 || [dict get $scenario share] == 0.0} {
        return 0.0
    }
    set low 0.0
    set high $theta
    while {$high - $low > $tolerance * $high} {
        set middle [expr {($low + $high) / 2.0}]
        if {[degradation $params $scenario $middle] < $volts} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# Relaxation curve held from a stress state {ts tr scale}: Equation 3.4
# with the stress time fixed and the relaxation time grown by tau, scaled
# so that it starts from the shift at the change
proc ::wearchar::logmsa::relaxation {params held tau} {
    lassign $held ts tr scale
    expr {$scale * [ln1p [argument $params $ts [expr {$tr + $tau}]]]}
}

# Shift of one PMOS of stress fraction s over a mission, through the
# transitions between the phases' degradation and relaxation curves
# (thesis Section 3.1.5, Figure 3.9). At a change to a scenario whose
# curve lies below the present shift, the device relaxes on the held
# relaxation curve until that curve meets the new degradation curve at
# the same degradation time, then follows the degradation curve. At a
# change to a scenario whose curve lies at or above the shift, it
# degrades on the new curve from the time at which that curve reaches the
# shift. Returns {peak V end V phases {V ...}}: the peak over every
# powered moment, the shift at the mission's end and at each phase's end.
proc ::wearchar::logmsa::mission {params mission stress vdd} {
    variable tolerance
    check $params
    if {![::wearchar::is_number $stress] || $stress < 0 || $stress > 1} {
        ::wearchar::fail logmsa "stress fraction '$stress' is not within 0 to 1"
    }

    set volts 0.0
    set theta 0.0
    set peak 0.0
    set held ""
    set following ""
    set ends {}
    foreach phase [dict get $mission phases] {
        set scenario [scenario $params $phase $stress $vdd]
        set seconds [dict get $scenario seconds]
        set start $volts

        if {$volts > [degradation $params $scenario $theta]} {
            # down: relax on the held curve until it meets the new one
            if {$held eq ""} {
                set share [dict get $following share]
                set ts [expr {$share * $theta}]
                set tr [expr {(1.0 - $share) * $theta}]
                set held [list $ts $tr [expr {$volts / [ln1p [argument $params $ts $tr]]}] 0.0]
            }
            lassign $held ts tr scale elapsed
            set curve [list $ts [expr {$tr + $elapsed}] $scale]
            set relaxed [relaxation $params $curve $seconds]
            if {$relaxed > [degradation $params $scenario [expr {$theta + $seconds}]]} {
                set volts $relaxed
                set theta [expr {$theta + $seconds}]
                lset held 3 [expr {$elapsed + $seconds}]
            } else {
                set low 0.0
                set high $seconds
                while {$high - $low > $tolerance * $seconds} {
                    set middle [expr {($low + $high) / 2.0}]
                    if {[relaxation $params $curve $middle]
                        > [degradation $params $scenario [expr {$theta + $middle}]]} {
                        set low $middle
                    } else {
                        set high $middle
                    }
                }
                set theta [expr {$theta + $seconds}]
                set volts [degradation $params $scenario $theta]
                set held ""
                set following $scenario
            }
        } else {
            # up or level: degrade on the new curve from the shift at the change
            set theta [expr {[equivalent $params $scenario $volts $theta] + $seconds}]
            set volts [degradation $params $scenario $theta]
            set held ""
            set following $scenario
        }

        # relaxation falls and degradation rises, so a powered phase peaks
        # at its start or its end
        if {[dict get $scenario powered]} {
            set peak [expr {max($peak, $start, $volts)}]
        }
        lappend ends $volts
    }
    dict create peak $peak end $volts phases $ends
}

# ---------------------------------------------------------------------------
# Parameters from the trap list and the CET runs
# ---------------------------------------------------------------------------

# tau_C and tau_E are the geometric means over the kit's trap list (the
# mean of log10 tau, since the times are log-normal) at the reference
# condition. Every trap of the list has the capture activation energy of
# the ageing file, so that is E0.
proc ::wearchar::logmsa::averages {ageing} {
    set sum_c 0.0
    set sum_e 0.0
    set count 0
    foreach {log_c log_e impact} [::wearchar::cet::traps $ageing] {
        set sum_c [expr {$sum_c + $log_c}]
        set sum_e [expr {$sum_e + $log_e}]
        incr count
    }
    if {$count == 0} {
        ::wearchar::fail logmsa "the trap list is empty"
    }
    dict create tau_c [expr {10.0 ** ($sum_c / $count)}] tau_e [expr {10.0 ** ($sum_e / $count)}] \
        e0 [dict get $ageing cet_ea_capture] tox [dict get $ageing logmsa tox]
}

# Runs the fit is made to, at the reference temperature: constant stress
# at each supply of the logmsa block, and stress for the whole span then
# relaxation at the reference supply, each sampled at four times a decade
# from 1 s to the span. Returns a flat list {kelvin vdd ts tr volts ...}.
proc ::wearchar::logmsa::runs {ageing span} {
    set kelvin [dict get $ageing cet_tref]
    set reference [dict get $ageing cet_vref]
    set times [::wearchar::fit::log_times $span]
    set runs {}
    foreach supply [dict get $ageing logmsa supplies] {
        foreach seconds $times volts [::wearchar::cet::constant $ageing $kelvin $supply $times] {
            lappend runs $kelvin $supply $seconds 0.0 $volts
        }
    }
    foreach seconds $times volts [::wearchar::cet::relaxed $ageing $kelvin $reference $span $times] {
        lappend runs $kelvin $reference $span $seconds $volts
    }
    return $runs
}

# K, B and beta by least squares in volts, with tau_C, tau_E, E0 and tox
# given. K enters linearly and is solved for. B is searched for each beta
# as the voltage coefficient c = B / (tox kB T) in 1/V, and beta over 0 to
# 1, each by a scan and then a golden-section search. Returns the
# parameters with the rms and largest absolute residual in V, the point
# count, and at_bound: each of beta and B that lies on a bound of its
# search, with the side and the bound ({beta {upper 1.0}}, B in eV nm/V),
# judged by fit::bound.
proc ::wearchar::logmsa::fit {runs fixed} {
    variable beta_step
    variable voltage_range
    variable voltage_steps
    variable ::wearchar::methods::boltzmann
    if {[llength $runs] == 0 || [llength $runs] % 5} {
        ::wearchar::fail fit "logmsa: runs must be {kelvin vdd ts tr volts} groups, got [llength $runs] values"
    }
    foreach value $runs {
        if {![::wearchar::is_number $value] || $value < 0} {
            ::wearchar::fail fit "logmsa: '$value' is not a non-negative number"
        }
    }
    set kelvins [lsort -unique -real [lmap {kelvin vdd ts tr volts} $runs {set kelvin}]]
    if {[llength $kelvins] != 1} {
        ::wearchar::fail fit "logmsa: runs must share one temperature, got [join $kelvins {, }] K"
    }
    set supplies [lsort -unique -real [lmap {kelvin vdd ts tr volts} $runs {set vdd}]]
    if {[llength $supplies] < 2} {
        ::wearchar::fail fit "logmsa: K and B need runs at two supplies at least, got [join $supplies {, }] V"
    }
    set scale [expr {[dict get $fixed tox] * $boltzmann * [lindex $kelvins 0]}]

    set best_error ""
    for {set step 0} {$step <= round(1.0 / $beta_step)} {incr step} {
        set beta [expr {min(1.0, $step * $beta_step)}]
        set error [lindex [best_voltage $runs $fixed $beta] 1]
        if {$best_error eq "" || $error < $best_error} {
            set best_error $error
            set best_beta $beta
        }
    }
    set beta [::wearchar::fit::minimum \
        [list apply {{runs fixed beta} {lindex [::wearchar::logmsa::best_voltage $runs $fixed $beta] 1}} \
             $runs $fixed] \
        [expr {max(0.0, $best_beta - $beta_step)}] [expr {min(1.0, $best_beta + $beta_step)}] 0]
    set c [lindex [best_voltage $runs $fixed $beta] 0]
    set B [expr {$c * $scale}]
    set K [lindex [solve $runs $fixed $beta $B] 0]
    set params [dict merge $fixed [dict create K $K B $B beta $beta]]

    # parameters held by a bound
    set at_bound {}
    set side [::wearchar::fit::bound $beta 0.0 1.0]
    if {[llength $side]} {
        lappend at_bound beta $side
    }
    set side [::wearchar::fit::bound $c {*}$voltage_range]
    if {[llength $side]} {
        lappend at_bound B [list [lindex $side 0] [expr {[lindex $side 1] * $scale}]]
    }

    set squares 0.0
    set worst 0.0
    set count 0
    foreach {kelvin vdd ts tr volts} $runs {
        set residual [expr {$volts - [constant $params $kelvin $vdd $ts $tr]}]
        set squares [expr {$squares + $residual ** 2}]
        set worst [expr {max($worst, abs($residual))}]
        incr count
    }
    dict merge $params [dict create rms [expr {sqrt($squares / $count)}] worst $worst points $count \
                            at_bound $at_bound]
}

# Voltage coefficient c (1/V) of least squares for one beta, with its sum
# of squares. The model of a run is K' exp(c V) L, with L the logarithm of
# Equation 3.4, so for each supply only the sums of y L and L^2 are needed.
proc ::wearchar::logmsa::best_voltage {runs fixed beta} {
    variable voltage_range
    variable voltage_steps
    set params [dict merge $fixed [dict create beta $beta]]
    set sums [dict create]
    set total 0.0
    foreach {kelvin vdd ts tr volts} $runs {
        set log [ln1p [argument $params $ts $tr]]
        if {![dict exists $sums $vdd]} {
            dict set sums $vdd {0.0 0.0}
        }
        lassign [dict get $sums $vdd] yl ll
        dict set sums $vdd [list [expr {$yl + $volts * $log}] [expr {$ll + $log * $log}]]
        set total [expr {$total + $volts * $volts}]
    }
    set error_of_c [list apply {{sums total c} {
        set product 0.0
        set norm 0.0
        dict for {vdd pair} $sums {
            lassign $pair yl ll
            set weight [expr {exp($c * $vdd)}]
            set product [expr {$product + $weight * $yl}]
            set norm [expr {$norm + $weight * $weight * $ll}]
        }
        expr {$norm > 0.0 ? $total - $product * $product / $norm : $total}
    }} $sums $total]
    set c [::wearchar::fit::minimum $error_of_c {*}$voltage_range $voltage_steps]
    list $c [{*}$error_of_c $c]
}

# K by least squares for given beta and B, and the sum of squares
proc ::wearchar::logmsa::solve {runs fixed beta B} {
    set params [dict merge $fixed [dict create K 1.0 B $B beta $beta]]
    set models {}
    set measured {}
    foreach {kelvin vdd ts tr volts} $runs {
        lappend models [constant $params $kelvin $vdd $ts $tr]
        lappend measured $volts
    }
    ::wearchar::fit::scale $models $measured
}

# The parameters of a kit: averages from the trap list, then K, B and beta
# fitted to CET runs from 1 s to the mission's length
proc ::wearchar::logmsa::parameters {ageing mission} {
    set fixed [averages $ageing]
    set span [dict get $mission seconds]
    set fit [fit [runs $ageing $span] $fixed]
    check $fit
    dict merge $fit [dict create kelvin [dict get $ageing cet_tref] \
        supplies [dict get $ageing logmsa supplies] seconds $span]
}
