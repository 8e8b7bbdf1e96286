# ---------------------------------------------------------------------------
# anchor.tcl : trap statistics searched against the thesis anchor
# ---------------------------------------------------------------------------

namespace eval ::wearchar::anchor {
    # anchor conditions, constant stress
    variable source      {thesis "Abstraction of Aging Models for High Level Degradation Prediction", Section 1.2, Figure 1.2}
    variable hot         400.0
    variable cool        300.0
    variable share       0.8
    variable years       10
    variable early       {1 1e4 1e6 1e8}

    # targets and their tolerances. The ten-year ratios are goals; at the
    # earlier times a ratio must be of the same order as its goal, within
    # half a decade (a factor of sqrt(10)) either way.
    variable temperature 8.0
    variable supply      2.0
    variable close       0.10
    variable order       [expr {sqrt(10.0)}]
    variable level       0.050
    variable level_share 0.10
    variable exponent    {0.17 0.12 0.25}

    # statistics moved by the search: key, lower and upper bound, start and
    # first step of the simplex
    variable moved {
        {{cet_log_tau_c mean}  -3.0  11.0   9.0  0.5}
        {{cet_log_tau_c sigma}  0.5   6.0   4.0  0.25}
        {cet_correlation        0.0   0.99  0.95 0.02}
        {cet_ea_capture         0.1   1.5   0.75 0.05}
        {cet_gamma              0.0  12.0   3.0  0.5}
    }
    # starts of the searches for the least and the greatest CET peak over
    # the mission, in the order of moved; each lies where a search of the
    # design review (Section 10, R1) found a set near that end
    variable brackets {
        least    {10.69 3.9403 0.99  0.5709 1.7835}
        greatest {11.0  4.8688 0.591 1.2392 10.57}
    }
    # statistics the search holds at the values the ageing file states,
    # because no target under constant stress fixes them: the emission
    # times set the recovery of every idle phase
    variable held {{cet_log_tau_e mean} {cet_log_tau_e sigma} cet_ea_emission}
    # scaled after the simplex so that the level meets its goal
    variable scaled      {cet_impact 1e-7 1e-2 5e-6}
    variable limit       1500
    variable digits      5

    # mission and stress fraction at which the two searched sets are
    # compared, with the kit's nominal supply
    variable mission     cabin
    variable stress      0.5

    variable runs        0
    variable facts
    array set facts {}
}

# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------

proc ::wearchar::anchor::seconds {} {
    variable years
    expr {$years * $::wearchar::mission::year}
}

# time labels and seconds, the ten-year point last
proc ::wearchar::anchor::times {} {
    variable early
    set result {}
    foreach time $early {
        lappend result "$time s" [expr {double($time)}]
    }
    lappend result "ten years" [seconds]
}

# 0.8 of the supply, rounded so that it prints as typed
proc ::wearchar::anchor::low_supply {vdd} {
    variable share
    expr {round($share * $vdd * 1e6) / 1e6}
}

proc ::wearchar::anchor::temperature_name {label} {
    variable hot
    variable cool
    format "%g K / %g K at %s" $hot $cool $label
}

proc ::wearchar::anchor::supply_name {vdd label} {
    format "%.2f V / %.2f V at %s" $vdd [low_supply $vdd] $label
}

# the ratios at the other supply and temperature, after ten years
proc ::wearchar::anchor::cross_temperature_name {vdd} {
    variable hot
    variable cool
    format "%g K / %g K at %.2f V, ten years" $hot $cool [low_supply $vdd]
}

proc ::wearchar::anchor::cross_supply_name {vdd} {
    variable cool
    format "%.2f V / %.2f V at %g K, ten years" $vdd [low_supply $vdd] $cool
}

proc ::wearchar::anchor::exponent_name {vdd} {
    variable hot
    format "power-law exponent at %g K, %.2f V, 1 s to ten years" $hot $vdd
}

proc ::wearchar::anchor::level_name {kelvin vdd} {
    format "level at %.2f K, %.2f V after ten years" $kelvin $vdd
}

proc ::wearchar::anchor::ratio {top bottom} {
    expr {$bottom > 0.0 ? $top / $bottom : Inf}
}

# Ratios and level of a set of statistics under constant stress, by
# target name, with the shifts {label {cool hot low} ...} in V
proc ::wearchar::anchor::measure {ageing} {
    variable hot
    variable cool
    set vdd [dict get $ageing cet_vref]
    set kelvin [dict get $ageing cet_tref]
    set seconds [dict values [times]]
    set hot_shifts [::wearchar::cet::constant $ageing $hot $vdd $seconds]
    set cool_shifts [::wearchar::cet::constant $ageing $cool $vdd $seconds]
    set low_shifts [::wearchar::cet::constant $ageing $hot [low_supply $vdd] $seconds]
    set cool_low [lindex [::wearchar::cet::constant $ageing $cool [low_supply $vdd] [lindex $seconds end]] 0]
    set volts [lindex [::wearchar::cet::constant $ageing $kelvin $vdd [lindex $seconds end]] 0]
    set fit_times [::wearchar::fit::log_times [seconds]]
    set curve [::wearchar::cet::constant $ageing $hot $vdd $fit_times]

    set result [dict create]
    set shifts [dict create]
    foreach label [dict keys [times]] top $hot_shifts bottom $cool_shifts low $low_shifts {
        dict set result [temperature_name $label] [ratio $top $bottom]
        dict set result [supply_name $vdd $label] [ratio $top $low]
        dict set shifts $label [list $bottom $top $low]
    }
    dict set result [cross_temperature_name $vdd] [ratio [lindex $low_shifts end] $cool_low]
    dict set result [cross_supply_name $vdd] [ratio [lindex $cool_shifts end] $cool_low]
    set exponent Inf
    if {[::tcl::mathfunc::min {*}$curve] > 0.0} {
        set exponent [dict get [::wearchar::fit::powerlaw $fit_times $curve] b]
    }
    dict set result [exponent_name $vdd] $exponent
    dict set result [level_name $kelvin $vdd] $volts
    dict set result shifts $shifts
    return $result
}

# {name goal low high} of every target, the level last
proc ::wearchar::anchor::targets {kelvin vdd} {
    variable temperature
    variable supply
    variable close
    variable order
    variable level
    variable level_share
    variable exponent
    set result {}
    foreach label [dict keys [times]] {
        if {$label eq "ten years"} {
            set low [expr {1.0 - $close}]
            set high [expr {1.0 + $close}]
        } else {
            set low [expr {1.0 / $order}]
            set high $order
        }
        lappend result [list [temperature_name $label] $temperature \
                            [expr {$temperature * $low}] [expr {$temperature * $high}]]
        lappend result [list [supply_name $vdd $label] $supply \
                            [expr {$supply * $low}] [expr {$supply * $high}]]
    }
    lappend result [list [exponent_name $vdd] {*}$exponent]
    lappend result [list [level_name $kelvin $vdd] $level \
                        [expr {$level * (1.0 - $level_share)}] [expr {$level * (1.0 + $level_share)}]]
}

# The kit's ratios and level after ten years beside the anchor, once per
# set of statistics: dict {source S seconds T temperature {...} supply
# {...} level {...}}
proc ::wearchar::anchor::facts {ageing} {
    variable facts
    variable source
    variable hot
    variable cool
    variable temperature
    variable supply
    variable level
    set key [::wearchar::digest {*}$ageing]
    if {[info exists facts($key)]} {
        return $facts($key)
    }
    set vdd [dict get $ageing cet_vref]
    set kelvin [dict get $ageing cet_tref]
    set measures [measure $ageing]
    foreach name [list [temperature_name "ten years"] [supply_name $vdd "ten years"] [level_name $kelvin $vdd]] {
        if {![::wearchar::is_number [dict get $measures $name]] || [dict get $measures $name] <= 0} {
            ::wearchar::fail anchor "the kit's statistics give no $name ([dict get $measures $name])"
        }
    }
    set facts($key) [dict create \
        source      $source \
        seconds     [seconds] \
        temperature [dict create hot $hot cool $cool vdd $vdd target $temperature \
                         ratio [dict get $measures [temperature_name "ten years"]]] \
        supply      [dict create kelvin $hot high $vdd low [low_supply $vdd] target $supply \
                         ratio [dict get $measures [supply_name $vdd "ten years"]]] \
        level       [dict create kelvin $kelvin vdd $vdd target $level \
                         volts [dict get $measures [level_name $kelvin $vdd]]]]
    return $facts($key)
}

# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

# a target's value among a model's measures
proc ::wearchar::anchor::measured {measures name} {
    if {[catch {dict get $measures $name} value]} {
        ::wearchar::fail anchor "the model gave no value for the target '$name'"
    }
    if {![string is double -strict $value]} {
        ::wearchar::fail anchor "the model gave '$value' for the target '$name', not a number"
    }
    return $value
}

# Normalised miss of one value: 0 at the goal, 1 at either end of the
# accepted range, in log
proc ::wearchar::anchor::miss {value goal low high} {
    if {!($value > 0.0) || $value == Inf} {
        return Inf
    }
    if {$value >= $goal} {
        return [expr {log($value / $goal) / log($high / $goal)}]
    }
    expr {log($goal / $value) / log($goal / $low)}
}

proc ::wearchar::anchor::round {value} {
    variable digits
    expr {double([format %.*g $digits $value])}
}

# Nelder-Mead minimum of command over points, from start with the first
# simplex spread by steps, within a budget of evaluations. It stops when
# the values of the simplex agree to 1e-9 plus 1e-6 of the least, or when
# the budget cannot pay one more step. Returns {point value evaluations}.
proc ::wearchar::anchor::simplex {command start steps budget} {
    set size [llength $start]
    if {$budget < $size + 1} {
        ::wearchar::fail anchor "a budget of $budget evaluations cannot pay the first simplex of [expr {$size + 1}] points"
    }
    set points [list [list $start [{*}$command $start]]]
    for {set index 0} {$index < $size} {incr index} {
        set point $start
        lset point $index [expr {[lindex $point $index] + [lindex $steps $index]}]
        lappend points [list $point [{*}$command $point]]
    }
    set count [expr {$size + 1}]

    while {$count + $size + 2 <= $budget} {
        set points [lsort -real -index 1 $points]
        set best [lindex $points 0 1]
        lassign [lindex $points end] worst worst_value
        set second [lindex $points end-1 1]
        if {$worst_value - $best <= 1e-9 + 1e-6 * abs($best)} {
            break
        }

        # centroid of all but the worst
        set centre [lrepeat $size 0.0]
        foreach entry [lrange $points 0 end-1] {
            set centre [lmap sum $centre value [lindex $entry 0] {expr {$sum + $value / $size}}]
        }
        set reflected [lmap c $centre w $worst {expr {2.0 * $c - $w}}]
        set reflected_value [{*}$command $reflected]
        incr count

        if {$reflected_value < $best} {
            set expanded [lmap c $centre w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set expanded_value [{*}$command $expanded]
            incr count
            if {$expanded_value < $reflected_value} {
                lset points end [list $expanded $expanded_value]
            } else {
                lset points end [list $reflected $reflected_value]
            }
            continue
        }
        if {$reflected_value < $second} {
            lset points end [list $reflected $reflected_value]
            continue
        }

        # contraction, outside or inside, else shrink towards the best
        if {$reflected_value < $worst_value} {
            set contracted [lmap c $centre r $reflected {expr {0.5 * ($c + $r)}}]
            set limit $reflected_value
        } else {
            set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
            set limit $worst_value
        }
        set contracted_value [{*}$command $contracted]
        incr count
        if {$contracted_value < $limit} {
            lset points end [list $contracted $contracted_value]
            continue
        }
        set base [lindex $points 0 0]
        set shrunk [list [lindex $points 0]]
        foreach entry [lrange $points 1 end] {
            set point [lmap a $base p [lindex $entry 0] {expr {0.5 * ($a + $p)}}]
            lappend shrunk [list $point [{*}$command $point]]
            incr count
        }
        set points $shrunk
    }
    set points [lsort -real -index 1 $points]
    list {*}[lindex $points 0] $count
}

# parameter values of a simplex point, each held within its bounds
proc ::wearchar::anchor::values {parameters point fixed} {
    set values $fixed
    foreach parameter $parameters value $point {
        lassign $parameter key low high
        dict set values $key [expr {min($high, max($low, $value))}]
    }
    return $values
}

# Sum of squared misses of the targets a model run gives. With an
# objective {name sense}, the targets only weigh once a miss passes 0.8
# of its range, and sense times the log of the named measure is added, so
# that the simplex finds the least (sense 1) or greatest (sense -1) value
# of that measure among statistics that meet the targets.
proc ::wearchar::anchor::cost {model parameters fixed targets objective point} {
    set measures [{*}$model [values $parameters $point $fixed]]
    set sum 0.0
    foreach target $targets {
        lassign $target name goal low high
        set miss [miss [measured $measures $name] $goal $low $high]
        if {$objective eq ""} {
            set sum [expr {$sum + $miss ** 2}]
        } elseif {abs($miss) > 0.8} {
            set sum [expr {$sum + 100.0 * (abs($miss) - 0.8) ** 2}]
        }
    }
    if {$objective ne ""} {
        lassign $objective name sense
        set value [measured $measures $name]
        if {!($value > 0.0) || $value == Inf} {
            return Inf
        }
        set sum [expr {$sum + $sense * log($value)}]
    }
    return $sum
}

# Search of parameters {key low high start step} within their bounds for
# targets {name goal low high}, at most limit runs of model, which takes a
# dict of values by key and gives a dict of measures by target name. With
# scale {key low high start target}, that parameter is held at its start
# during the simplex and then set, within its bounds, to bring the named
# target, which must be proportional to it, to its goal. The values are
# rounded to a stated count of digits before the last run, which every
# target must pass within its range. With objective {measure sense} the
# simplex seeks the least or greatest value of that measure among
# statistics that meet the targets (see cost). Returns dict {values measures
# evaluations at_bound}; fails naming each target missed and its value.
proc ::wearchar::anchor::search {model parameters targets limit {scale ""} {objective ""}} {
    variable digits
    foreach parameter $parameters {
        lassign $parameter key low high start step
        if {[llength $parameter] != 5 || ![::wearchar::is_number $low] || ![::wearchar::is_number $high]
            || ![::wearchar::is_number $start] || ![::wearchar::is_number $step]
            || $high <= $low || $start < $low || $start > $high || $step == 0} {
            ::wearchar::fail anchor "parameter '$parameter' is not {key low high start step} with the start within the bounds"
        }
    }
    if {![string is integer -strict $limit] || $limit < 1} {
        ::wearchar::fail anchor "evaluation limit '$limit' is not a whole number of at least 1"
    }
    set names {}
    foreach target $targets {
        lassign $target name goal low high
        if {[llength $target] != 4 || ![::wearchar::is_number $goal] || ![::wearchar::is_number $low]
            || ![::wearchar::is_number $high] || !($low > 0.0) || !($low < $goal) || !($goal < $high)} {
            ::wearchar::fail anchor "target '$target' is not {name goal low high} with 0 < low < goal < high"
        }
        lappend names $name
    }

    set fixed [dict create]
    set searched $targets
    if {$scale ne ""} {
        lassign $scale key low high start name
        if {[llength $scale] != 5 || $name ni $names || ![::wearchar::is_number $start]
            || ![::wearchar::is_number $low] || ![::wearchar::is_number $high]
            || !($low > 0.0) || !($low <= $start) || !($start <= $high)} {
            ::wearchar::fail anchor "scale '$scale' is not {key low high start target} of a named target with 0 < low <= start <= high"
        }
        dict set fixed $key $start
        set searched [lsearch -all -inline -not -index 0 $targets $name]
    }

    # simplex, leaving the runs for the scale and the rounded values
    set start [lmap parameter $parameters {lindex $parameter 3}]
    set steps [lmap parameter $parameters {lindex $parameter 4}]
    set runs [expr {$scale eq "" ? 1 : 2}]
    if {$limit < [llength $parameters] + 1 + $runs} {
        ::wearchar::fail anchor "evaluation limit $limit is below the [expr {[llength $parameters] + 1 + $runs}] runs of the first simplex and the last values"
    }
    if {$objective ne "" && ([llength $objective] != 2 || [lindex $objective 1] ni {1 -1})} {
        ::wearchar::fail anchor "objective '$objective' is not {measure 1} or {measure -1}"
    }
    lassign [simplex [list ::wearchar::anchor::cost $model $parameters $fixed $searched $objective] \
                 $start $steps [expr {$limit - $runs}]] point value count
    set values [dict map {key value} [values $parameters $point $fixed] {round $value}]

    if {$scale ne ""} {
        lassign $scale key low high start name
        set measures [{*}$model $values]
        incr count
        set goal [lindex [lsearch -inline -index 0 $targets $name] 1]
        set measured [measured $measures $name]
        if {$measured > 0.0 && $measured < Inf} {
            set scaled [expr {min($high, max($low, $start * $goal / $measured))}]
            dict set values $key [round $scaled]
        }
    }
    set measures [{*}$model $values]
    incr count

    set at_bound {}
    foreach parameter [concat $parameters [expr {$scale eq "" ? {} : [list [lrange $scale 0 3]]}]] {
        lassign $parameter key low high
        if {[dict get $values $key] <= $low} {
            lappend at_bound $key [list lower $low]
        } elseif {[dict get $values $key] >= $high} {
            lappend at_bound $key [list upper $high]
        }
    }
    set missed {}
    foreach target $targets {
        lassign $target name goal low high
        set measured [measured $measures $name]
        if {!($measured >= $low && $measured <= $high)} {
            lappend missed [format "%s %.6g (accepted %.6g to %.6g)" $name $measured $low $high]
        }
    }
    if {[llength $missed]} {
        set bounds [expr {[llength $at_bound] ? ", with [join [dict keys $at_bound] {, }] on a bound" : ""}]
        ::wearchar::fail anchor "targets not met within the bounds after $count evaluations$bounds: [join $missed {; }]"
    }
    dict create values $values measures $measures evaluations $count at_bound $at_bound
}

# ---------------------------------------------------------------------------
# Generated ageing file
# ---------------------------------------------------------------------------

# Model of the search: the kit's statistics with the given values. The
# maps are dropped after each run, or a search would keep thousands.
proc ::wearchar::anchor::kit_model {ageing values} {
    variable runs
    dict for {key value} $values {
        dict set ageing {*}$key $value
    }
    set measures [measure $ageing]
    dict set measures [share_name] [mission_share $ageing $measures]
    ::wearchar::cet::forget
    if {[incr runs] % 100 == 0} {
        ::wearchar::progress "anchor: $runs evaluations"
    }
    return $measures
}

proc ::wearchar::anchor::share_name {} {
    variable mission
    variable stress
    format "CET peak over %s at stress %g, as a share of the level" $mission $stress
}

# CET peak over the compared mission as a share of the ten-year level, so
# that it does not depend on the impact mean
proc ::wearchar::anchor::mission_share {ageing measures} {
    variable mission
    variable stress
    set loaded [::wearchar::mission::load $mission]
    set vdd [dict get $ageing cet_vref]
    set peak [dict get [::wearchar::cet::shift $ageing $loaded $stress $vdd] peak]
    set level [dict get $measures [level_name [dict get $ageing cet_tref] $vdd]]
    expr {$level > 0.0 ? $peak / $level : Inf}
}

# The moved statistics as {key low high start step}, from the stated
# start or from the values given
proc ::wearchar::anchor::parameters {{from ""}} {
    variable moved
    lmap parameter $moved {
        lassign $parameter key low high start step
        if {$from ne ""} {
            set start [dict get $from $key]
        }
        list $key $low $high $start $step
    }
}

# Peak and end shift by method of one PMOS at the compared stress fraction
# over the compared mission, at the kit's reference supply: dict {method
# {peak V end V} ...}
proc ::wearchar::anchor::mission_shifts {ageing} {
    variable mission
    variable stress
    set loaded [::wearchar::mission::load $mission]
    set vdd [dict get $ageing cet_vref]
    set methods {cet logmsa powerlaw}
    set fits [::wearchar::methods::fits $methods $ageing $loaded $vdd]
    set result [dict create]
    foreach method $methods {
        dict set result $method [::wearchar::methods::shift $method $ageing $loaded $vdd $stress $fits]
    }
    ::wearchar::cet::forget
    return $result
}

# Runs the search on a kit's statistics from the stated start, then two
# more from their own starts for the least and the greatest CET peak over
# the compared mission among statistics that meet every target, and writes
# the kit's ageing file with the first set, keeping every value the search
# does not move. Every search must meet every target. Returns the path.
proc ::wearchar::anchor::run {kit} {
    variable moved
    variable brackets
    variable scaled
    variable limit
    variable runs
    set path [::wearchar::methods::ageing_file $kit]
    set ageing [::wearchar::methods::ageing $kit]
    set targets [targets [dict get $ageing cet_tref] [dict get $ageing cet_vref]]
    set scale [list {*}$scaled [lindex $targets end 0]]
    set results {}
    foreach {label objective} [list chosen "" least [list [share_name] 1] greatest [list [share_name] -1]] {
        set runs 0
        ::wearchar::progress "anchor: search for the $label set"
        set from ""
        if {$label ne "chosen"} {
            foreach parameter $moved start [dict get $brackets $label] {
                dict set from [lindex $parameter 0] $start
            }
        }
        set result [search [list ::wearchar::anchor::kit_model $ageing] [parameters $from] $targets $limit \
                        $scale $objective]
        set found $ageing
        dict for {key value} [dict get $result values] {
            dict set found {*}$key $value
        }
        dict set result ageing $found
        dict set result mission [mission_shifts $found]
        lappend results $result
    }
    ::wearchar::write_file $path [text $kit [dict get [lindex $results 0] ageing] $results $targets]
}

proc ::wearchar::anchor::text {kit ageing results targets} {
    variable moved
    variable brackets
    variable held
    variable scaled
    variable limit
    variable digits
    variable mission
    variable stress
    variable order
    set vdd [dict get $ageing cet_vref]
    set chosen [lindex $results 0]
    set rule [string repeat - 75]
    set lines [list "# $rule" "# ageing.tcl : assumed NBTI trap statistics, generated file" "# $rule"]
    lappend lines \
        "# Generated by 'make anchor' (tclsh bin/anchor $kit). Do not edit; run the search again instead." \
        "# The values are assumed, not fitted to silicon. They were searched against the" \
        "# thesis \"Abstraction of Aging Models for High Level Degradation Prediction\"," \
        "# Section 1.2 and Figure 1.2: after ten years of constant stress, the shift at" \
        "# 400 K is up to 8 times that at 300 K, and the shift at -1 V up to 2 times" \
        "# that at -0.8 V, which stand in the proportion of the nominal supply to 0.8" \
        "# of it. Both ratios after ten years are goals within 10 %, the temperature" \
        "# ratio at the nominal supply and the supply ratio at 400 K; the ratios at" \
        "# the other condition are printed below, not searched for. At 1 s, 1e4 s," \
        "# 1e6 s and 1e8 s each ratio must be" \
        [format "# within a factor of %.4g of its goal either way, so the temperature ratio" $order] \
        "# can exceed the thesis's 8 at short times. The power-law exponent of the" \
        "# 400 K curve from 1 s to ten years, as the power-law method fits it, is" \
        "# held to 0.12 to 0.25, the range usual for NBTI. The level, some tens of mV" \
        "# after ten years at 125 C and the nominal supply, is this file's own" \
        "# assumption for a 130 nm PMOS, not the thesis's." \
        "#" \
        "# Constant stress says nothing of recovery, so the emission statistics" \
        "# ([join $held {, }]) are held at the" \
        "# values the file states and the search moves capture only. A Nelder-Mead" \
        "# search from the start below gives the chosen set. Two more searches, from" \
        "# the starts in brackets, look for the least and the greatest CET peak over" \
        "# the mission $mission among statistics that meet every target, to show how" \
        "# far the targets leave that result open. They are local searches, so the" \
        "# true range is at least as wide. Each statistic is held within its" \
        "# bounds, cet_impact is then scaled to bring the level to its goal, and" \
        "# every value is rounded to $digits significant digits before the last" \
        "# evaluation, which every target must pass. The other values are kept from" \
        "# the file as it was." \
        "#" \
        [format "#   %-22s %8s %8s %8s %11s %19s %19s" statistic lower upper start chosen "least (start)" "greatest (start)"]
    set index 0
    foreach parameter [concat $moved [list [lrange $scaled 0 3]]] {
        lassign $parameter key low high start
        set cells {}
        foreach result $results label {chosen least greatest} {
            set mark [expr {[dict exists [dict get $result at_bound] $key] ? "*" : " "}]
            set from ""
            if {$label ne "chosen" && $index < [llength $moved]} {
                set from [format "(%.4g)" [lindex [dict get $brackets $label] $index]]
            }
            lappend cells [format "%10.5g%s%-8s" [dict get $result values $key] $mark $from]
        }
        lappend lines [format "#   %-22s %8.4g %8.4g %8.4g %s" $key $low $high $start [join $cells " "]]
        incr index
    }
    foreach key $held {
        set value [format "%10.5g%-9s" [dict get $ageing {*}$key] ""]
        lappend lines [format "#   %-22s %8s %8s %8s %s" $key held - - [join [lrepeat [llength $results] $value] " "]]
    }
    set counts [join [lmap result $results {dict get $result evaluations}] ", "]
    lappend lines "#   (* on a bound)" "#" \
        "# Targets under constant stress, met after $counts evaluations, each of at most $limit:" \
        [format "#   %-54s %6s %16s %9s %9s %9s" target goal accepted chosen least greatest]
    foreach target $targets {
        lassign $target name goal low high
        lappend lines [format "#   %-54s %6.4g %7.4g to %-5.4g %s" $name $goal $low $high \
                           [join [lmap result $results {format %9.4g [dict get $result measures $name]}] " "]]
    }
    set low_vdd [low_supply $vdd]
    lappend lines "#" "# Shifts of the chosen set under constant stress in mV:" \
        [format "#   %-10s %13s %13s %13s %10s %12s" time \
             [format "300 K %.2f V" $vdd] [format "400 K %.2f V" $vdd] [format "400 K %.2f V" $low_vdd] \
             "400/300 K" [format "%.2f/%.2f V" $vdd $low_vdd]]
    dict for {label shifts} [dict get $chosen measures shifts] {
        lassign $shifts cool hot low
        lappend lines [format "#   %-10s %13.3f %13.3f %13.3f %10.3f %12.3f" $label \
                           [expr {$cool * 1e3}] [expr {$hot * 1e3}] [expr {$low * 1e3}] \
                           [ratio $hot $cool] [ratio $hot $low]]
    }
    lassign [dict get $chosen measures shifts "1e8 s"] - late_hot
    lassign [dict get $chosen measures shifts "ten years"] - ten_hot
    set span [expr {[seconds] / 1e8}]
    lappend lines "#" \
        [format "# At the other condition after ten years the chosen set gives %s = %.3f" \
             [cross_temperature_name $vdd] [dict get $chosen measures [cross_temperature_name $vdd]]] \
        [format "# and %s = %.3f. The 400 K curve grows with a" \
             [cross_supply_name $vdd] [dict get $chosen measures [cross_supply_name $vdd]]] \
        [format "# local exponent of %.3f from 1e8 s to ten years, below the fitted one." \
             [expr {log($ten_hot / $late_hot) / log($span)}]]
    lappend lines "#" \
        [format "# The three sets over the mission %s, one PMOS of stress fraction %g at %.2f V, peak / end in mV:" $mission $stress $vdd] \
        [format "#   %-10s %17s %17s %17s" method chosen least greatest]
    foreach method {cet logmsa powerlaw} {
        set cells [lmap result $results {
            format "%8.3f / %-6.3f" [expr {1e3 * [dict get $result mission $method peak]}] \
                [expr {1e3 * [dict get $result mission $method end]}]
        }]
        lappend lines [format "#   %-10s %s" $method [join $cells " "]]
    }
    lappend lines "" \
        [format "set %-15s %s" status [dict get $ageing status]] \
        "" \
        "# trap list" \
        [format "set %-15s %s" cet_seed [dict get $ageing cet_seed]] \
        [format "set %-15s %s" cet_traps [dict get $ageing cet_traps]] \
        "" \
        "# log10 of tau_C and tau_E in s at the reference condition, correlated" \
        [format "set %-15s {mean %s sigma %s}" cet_log_tau_c \
             [dict get $ageing cet_log_tau_c mean] [dict get $ageing cet_log_tau_c sigma]] \
        [format "set %-15s {mean %s sigma %s}" cet_log_tau_e \
             [dict get $ageing cet_log_tau_e mean] [dict get $ageing cet_log_tau_e sigma]] \
        [format "set %-15s %s" cet_correlation [dict get $ageing cet_correlation]] \
        "" \
        "# threshold impact per trap, exponential, mean in V" \
        [format "set %-15s %s" cet_impact [dict get $ageing cet_impact]] \
        "" \
        "# Arrhenius activation energies (eV) and voltage acceleration of capture" \
        "# (per V of stress supply), at the reference condition" \
        [format "set %-15s %s" cet_ea_capture [dict get $ageing cet_ea_capture]] \
        [format "set %-15s %s" cet_ea_emission [dict get $ageing cet_ea_emission]] \
        [format "set %-15s %s" cet_gamma [dict get $ageing cet_gamma]] \
        [format "set %-15s %-9s ;# K" cet_tref [dict get $ageing cet_tref]] \
        [format "set %-15s %-9s ;# V" cet_vref [dict get $ageing cet_vref]] \
        "" \
        "# mission-aware log law: PMOS oxide thickness in nm (toxe of the kit's PMOS" \
        "# tt model card) and the supplies of the CET runs its K, B and beta are" \
        "# fitted to, at the reference temperature. K and B separate only over more" \
        "# than one supply." \
        [list set logmsa [dict get $ageing logmsa]]
    return "[join $lines \n]\n"
}
