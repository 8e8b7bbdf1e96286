# ---------------------------------------------------------------------------
# anchor.test : trap statistics against the thesis anchor, and their search
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
::wearchar::cet::require
set work [scratch_work anchor]

set boltzmann $::wearchar::methods::boltzmann
set ageing_file [file join $::repo_root kits sky130_fd_sc_hd ageing.tcl]
set statistics [::wearchar::methods::read_ageing $ageing_file]
set ten_years [expr {10 * 365.25 * 86400.0}]

# The specification's targets, stated here once more so that a change in
# anchor.tcl shows: both ratios after ten years within 10 % of 8 and 2,
# within half a decade (a factor of sqrt(10)) of them at the earlier
# times, the power-law exponent at 400 K within 0.12 to 0.25, and the
# level at the reference condition 50 mV within 10 %.
set early_times {1 1e4 1e6 1e8}
set ranges [dict create \
    temperature_early {2.529822 25.29822} temperature_ten {7.2 8.8} \
    supply_early      {0.6324555 6.324555} supply_ten    {1.8 2.2} \
    exponent          {0.12 0.25}     level           {0.045 0.055}]

# ---------------------------------------------------------------------------
# Committed statistics
# ---------------------------------------------------------------------------

# Constant-stress shifts of the kit, made afresh: dict label {cool hot low}
proc kit_shifts {ageing} {
    global early_times ten_years
    set times [concat $early_times $ten_years]
    set labels [concat [lmap time $early_times {set time "$time s"}] {{ten years}}]
    set cool [::wearchar::cet::constant $ageing 300.0 1.80 $times]
    set hot [::wearchar::cet::constant $ageing 400.0 1.80 $times]
    set low [::wearchar::cet::constant $ageing 400.0 1.44 $times]
    set result [dict create]
    foreach label $labels c $cool h $hot l $low {
        dict set result $label [list $c $h $l]
    }
    return $result
}

# b of the power law fitted to the 400 K, 1.80 V curve, 1 s to ten years
proc kit_exponent {ageing} {
    set times [::wearchar::fit::log_times $::ten_years]
    dict get [::wearchar::fit::powerlaw $times [::wearchar::cet::constant $ageing 400.0 1.80 $times]] b
}

proc inside {value range} {
    lassign $range low high
    expr {$value >= $low && $value <= $high}
}

test anchor-1.1 {the committed statistics meet both ratios at every time, the exponent and the level} -body {
    set shifts [kit_shifts $statistics]
    set missed {}
    dict for {label entry} $shifts {
        lassign $entry cool hot low
        set when [expr {$label eq "ten years" ? "ten" : "early"}]
        set temperature [expr {$hot / $cool}]
        set supply [expr {$hot / $low}]
        if {![inside $temperature [dict get $ranges temperature_$when]]} {
            lappend missed "400 K / 300 K at $label: $temperature"
        }
        if {![inside $supply [dict get $ranges supply_$when]]} {
            lappend missed "1.80 V / 1.44 V at $label: $supply"
        }
    }
    set level [::wearchar::cet::constant $statistics 398.15 1.80 $ten_years]
    if {![inside $level [dict get $ranges level]]} {
        lappend missed "level $level V"
    }
    set exponent [kit_exponent $statistics]
    if {![inside $exponent [dict get $ranges exponent]]} {
        lappend missed "exponent $exponent"
    }
    set missed
} -result {}

# Rows of the header's target table: name goal low high result
proc header_targets {text} {
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "# Targets under constant stress*" $line]} {
            set inside 1
            continue
        }
        if {!$inside || [string match "#   target *" $line]} continue
        if {$line eq "#"} break
        if {![regexp {^#   (.+?) +(\S+) +(\S+) to (\S+) +(\S+) +(\S+) +(\S+)$} $line -> name goal low high result least greatest]} {
            return -code error "header line '$line' is not a target row"
        }
        lappend rows [list $name $goal $low $high $result $least $greatest]
    }
    return $rows
}

test anchor-1.2 {the header states the targets and tolerances and the results computed afresh} -body {
    set shifts [kit_shifts $statistics]
    set fresh [dict create]
    dict for {label entry} $shifts {
        lassign $entry cool hot low
        dict set fresh "400 K / 300 K at $label" [expr {$hot / $cool}]
        dict set fresh "1.80 V / 1.44 V at $label" [expr {$hot / $low}]
    }
    dict set fresh "level at 398.15 K, 1.80 V after ten years" \
        [::wearchar::cet::constant $statistics 398.15 1.80 $ten_years]
    dict set fresh "power-law exponent at 400 K, 1.80 V, 1 s to ten years" [kit_exponent $statistics]
    set differ {}
    set rows [header_targets [::wearchar::read_file $ageing_file]]
    foreach row $rows {
        lassign $row name goal low high result least greatest
        set kind [expr {[string match "400 K*" $name] ? "temperature" : [string match "1.80 V*" $name] ? "supply"
                        : [string match "power-law*" $name] ? "exponent" : "level"}]
        set range [expr {$kind in {level exponent} ? [dict get $ranges $kind] :
                         [dict get $ranges ${kind}_[expr {[string match "*ten years" $name] ? "ten" : "early"}]]}]
        if {abs($low / [lindex $range 0] - 1.0) > 1e-3 || abs($high / [lindex $range 1] - 1.0) > 1e-3} {
            lappend differ "$name accepts $low to $high"
        }
        if {![dict exists $fresh $name] || [format %.4g [dict get $fresh $name]] ne $result} {
            lappend differ "$name header $result"
        }
        foreach other [list $least $greatest] {
            if {!($other >= $low && $other <= $high)} {
                lappend differ "$name other set $other"
            }
        }
    }
    list [llength $rows] $differ
} -result {12 {}}

test anchor-1.3 {the file names its generator and says its values stay assumed} -body {
    set text [::wearchar::read_file $ageing_file]
    list [regexp {Generated by 'make anchor' \(tclsh bin/anchor sky130_fd_sc_hd\)} $text] \
        [regexp {assumed, not fitted to silicon} $text] \
        [regexp {Section 1\.2 and Figure 1\.2} $text] \
        [dict get $statistics status] [dict get $statistics cet_seed] [dict get $statistics cet_traps] \
        [dict get $statistics logmsa]
} -result {1 1 1 assumed 20171130 20000 {tox 4.23 supplies {1.62 1.80 1.98}}}

test anchor-1.6 {the header's ratios at the other condition are those of the committed statistics} -body {
    set text [::wearchar::read_file $ageing_file]
    set cool_low [::wearchar::cet::constant $statistics 300.0 1.44 $ten_years]
    lassign [dict get [kit_shifts $statistics] "ten years"] cool hot low
    set found [regexp {400 K / 300 K at 1\.44 V, ten years = ([0-9.]+)\n# and 1\.80 V / 1\.44 V at 300 K, ten years = ([0-9.]+)\.} \
                   $text -> temperature supply]
    list $found [expr {$found && $temperature eq [format %.3f [expr {$low / $cool_low}]]}] \
        [expr {$found && $supply eq [format %.3f [expr {$cool / $cool_low}]]}]
} -result {1 1 1}

# The emission statistics are held at the values the ageing file stated
# before the search, since constant stress does not fix recovery.
test anchor-1.4 {the search holds the emission statistics, and its start lies within the bounds} -body {
    set starts {}
    foreach parameter [::wearchar::anchor::parameters] {
        lassign $parameter key low high start step
        lappend starts [expr {$start >= $low && $start <= $high && $step != 0}]
    }
    list [dict get $statistics cet_log_tau_e] [dict get $statistics cet_ea_emission] \
        [lsort -unique $starts] \
        [lmap key $::wearchar::anchor::held {expr {$key in [lmap parameter $::wearchar::anchor::moved {lindex $parameter 0}]}}]
} -result {{mean 7.5 sigma 3.5} 0.40 1 {0 0 0}}

# Rows of the header's mission table: method, then peak and end in mV of
# the chosen, least and greatest sets
proc header_mission {text} {
    set rows [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[string match "# The three sets over the mission*" $line]} {
            set inside 1
            continue
        }
        if {!$inside || [string match "#   method *" $line]} continue
        set number {(-?[0-9.]+)}
        if {![regexp "^#   (\\S+) +$number / $number +$number / $number +$number / $number *\$" $line -> method a b c d e f]} break
        dict set rows $method [list $a $b $c $d $e $f]
    }
    return $rows
}

test anchor-1.5 {the header's mission shifts of the first set are those of the committed statistics} -body {
    set rows [header_mission [::wearchar::read_file $ageing_file]]
    set fresh [::wearchar::anchor::mission_shifts $statistics]
    set differ {}
    foreach method {cet logmsa powerlaw} {
        if {![dict exists $rows $method]} {
            lappend differ "$method missing"
            continue
        }
        lassign [dict get $rows $method] peak end
        foreach key {peak end} header [list $peak $end] {
            set value [format %.3f [expr {1e3 * [dict get $fresh $method $key]}]]
            if {$value ne $header} {
                lappend differ "$method $key header $header, afresh $value"
            }
        }
    }
    list [dict size $rows] $differ
} -result {3 {}}

# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

set goals [::wearchar::anchor::targets 398.15 1.80]
set level_name [lindex $goals end 0]

# Stand-in model with a known answer: shift = impact t^0.2 exp(-ea/kT')
# exp(gamma (V - 1.8)), T' against 398.15 K. Its ratios hold at every
# time, 400 K / 300 K = exp(ea/k (1/300 - 1/400)) and 1.80 V / 1.44 V =
# exp(0.36 gamma), so 8 and 2 need ea = 0.215031 eV and gamma =
# 1.925409 /V, and 50 mV after ten years needs impact = 9.98043e-4 V.
# Its power-law exponent is 0.2 throughout.
proc law {values} {
    global boltzmann
    set result [dict create]
    foreach {label seconds} [::wearchar::anchor::times] {
        lassign [lmap {kelvin vdd} {300.0 1.80 400.0 1.80 400.0 1.44} {
            expr {[dict get $values impact] * $seconds ** 0.2
                  * exp(-[dict get $values ea] / $boltzmann * (1.0 / $kelvin - 1.0 / 398.15)
                        + [dict get $values gamma] * ($vdd - 1.80))}
        }] cool hot low
        dict set result [::wearchar::anchor::temperature_name $label] [expr {$hot / $cool}]
        dict set result [::wearchar::anchor::supply_name 1.80 $label] [expr {$hot / $low}]
    }
    dict set result [::wearchar::anchor::exponent_name 1.80] 0.2
    dict set result share [expr {exp([dict get $values ea])}]
    dict set result $::level_name [expr {[dict get $values impact] * [::wearchar::anchor::seconds] ** 0.2}]
}

set law_parameters {{ea 0.0 1.5 0.5 0.1} {gamma 0.0 10.0 3.0 0.5}}
set law_scale [list impact 1e-7 1e-2 1e-4 $level_name]

test anchor-2.1 {the stand-in's known answer is found within 200 evaluations} -body {
    set result [::wearchar::anchor::search law $law_parameters $goals 200 $law_scale]
    set known [dict create \
        ea     [expr {log(8.0) * $boltzmann / (1.0 / 300.0 - 1.0 / 400.0)}] \
        gamma  [expr {log(2.0) / 0.36}] \
        impact [expr {0.05 / ([::wearchar::anchor::seconds] ** 0.2)}]]
    set off {}
    dict for {key value} $known {
        if {abs([dict get $result values $key] / $value - 1.0) > 1e-4} {
            lappend off "$key [dict get $result values $key] against $value"
        }
    }
    list $off [expr {[dict get $result evaluations] <= 200}] [dict get $result at_bound]
} -result {{} 1 {}}

test anchor-2.2 {a temperature ratio that no ea within its bounds reaches fails by name} -body {
    ::wearchar::anchor::search law {{ea 0.0 0.1 0.05 0.01} {gamma 0.0 10.0 3.0 0.5}} $goals 200 $law_scale
} -returnCodes error -match glob -result {wearchar: anchor: targets not met within the bounds after * evaluations, with ea on a bound: 400 K / 300 K at ten years 2.63016 (accepted 7.2 to 8.8)}

test anchor-2.3 {a level that no impact within its bounds reaches fails by name} -body {
    ::wearchar::anchor::search law $law_parameters $goals 200 [list impact 1e-7 1e-4 1e-5 $level_name]
} -returnCodes error -match glob -result {wearchar: anchor: targets not met within the bounds after * evaluations, with impact on a bound: level at 398.15 K, 1.80 V after ten years 0.0050098 (accepted 0.045 to 0.055)}

# A limit of 12 leaves 10 runs for the simplex, which stops at 7 because
# one more step may take 4, then 2 runs for the scale and the last values.
test anchor-2.4 {a search cut short by its evaluation limit fails naming the targets it missed} -body {
    ::wearchar::anchor::search law $law_parameters $goals 12 $law_scale
} -returnCodes error -result {wearchar: anchor: targets not met within the bounds after 9 evaluations: 400 K / 300 K at ten years 6.91772 (accepted 7.2 to 8.8); 1.80 V / 1.44 V at ten years 3.08022 (accepted 1.8 to 2.2)}

# With an objective the targets weigh only past 0.8 of their range, so the
# least and greatest ea of the stand-in sit where the ten-year temperature
# ratio is 8 (7.2/8)^0.8 and 8 (8.8/8)^0.8.
test anchor-2.8 {the least and greatest of a measure among values that meet the targets} -body {
    set span [expr {(1.0 / 300.0 - 1.0 / 400.0) / $boltzmann}]
    set results {}
    foreach {sense ratio} [list 1 [expr {8.0 * 0.9 ** 0.8}] -1 [expr {8.0 * 1.1 ** 0.8}]] {
        set result [::wearchar::anchor::search law $law_parameters $goals 400 $law_scale [list share $sense]]
        set known [expr {log($ratio) / $span}]
        lappend results [expr {abs([dict get $result values ea] / $known - 1.0) < 1e-3}] \
            [expr {[dict get $result evaluations] <= 400}]
    }
    set results
} -result {1 1 1 1}

test anchor-2.9 {a garbled objective, or one the model does not give, fails by name} -body {
    set messages {}
    foreach objective {{share 2} {share} {nosuch 1}} {
        catch {::wearchar::anchor::search law $law_parameters $goals 100 $law_scale $objective} message
        lappend messages $message
    }
    join $messages \n
} -result [join {
    {wearchar: anchor: objective 'share 2' is not {measure 1} or {measure -1}}
    {wearchar: anchor: objective 'share' is not {measure 1} or {measure -1}}
    {wearchar: anchor: the model gave no value for the target 'nosuch'}} \n]

# a model that gives one value for every target, whatever the parameters
proc fixed_model {values_by_kind parameters} {
    set result [dict create]
    foreach target $::goals {
        set name [lindex $target 0]
        set kind [expr {[string match "400 K*" $name] ? "temperature" : [string match "1.80 V*" $name] ? "supply"
                        : [string match "power-law*" $name] ? "exponent" : "level"}]
        dict set result $name [dict get $values_by_kind $kind]
    }
    return $result
}

test anchor-2.5 {ten-year ratios, the level and the exponent just past each end of their ranges fail, just inside pass} -body {
    set results {}
    foreach {kind value} {
        temperature 7.19999  temperature 7.20001  temperature 8.79999  temperature 8.80001
        supply      1.79999  supply      1.80001  supply      2.19999  supply      2.20001
        level       0.04499  level       0.04501  level       0.05499  level       0.05501
        exponent    0.11999  exponent    0.12001  exponent    0.24999  exponent    0.25001
    } {
        set values [dict create temperature 8.0 supply 2.0 exponent 0.17 level 0.05]
        dict set values $kind $value
        # the early ratios are held at their goals, so only the ten-year one can miss
        set model [list apply {{values parameters} {
            set result [fixed_model $values $parameters]
            foreach name [dict keys $result] {
                if {![string match "*ten years" $name] && ![string match "level*" $name]} {
                    dict set result $name [expr {[string match "400 K*" $name] ? 8.0 : 2.0}]
                }
            }
            return $result
        }} $values]
        lappend results [catch {::wearchar::anchor::search $model {{x 0.0 1.0 0.5 0.1}} $::goals 20} message] \
            [expr {[string match "*targets not met*" $message] ? [lindex [split $message :] end] : "pass"}]
    }
    join $results \n
} -result [join {
    1 { 400 K / 300 K at ten years 7.19999 (accepted 7.2 to 8.8)} 0 pass 0 pass
    1 { 400 K / 300 K at ten years 8.80001 (accepted 7.2 to 8.8)}
    1 { 1.80 V / 1.44 V at ten years 1.79999 (accepted 1.8 to 2.2)} 0 pass 0 pass
    1 { 1.80 V / 1.44 V at ten years 2.20001 (accepted 1.8 to 2.2)}
    1 { level at 398.15 K, 1.80 V after ten years 0.04499 (accepted 0.045 to 0.055)} 0 pass 0 pass
    1 { level at 398.15 K, 1.80 V after ten years 0.05501 (accepted 0.045 to 0.055)}
    1 { power-law exponent at 400 K, 1.80 V, 1 s to ten years 0.11999 (accepted 0.12 to 0.25)} 0 pass 0 pass
    1 { power-law exponent at 400 K, 1.80 V, 1 s to ten years 0.25001 (accepted 0.12 to 0.25)}} \n]

test anchor-2.6 {early ratios just past half a decade from the goal fail, just inside pass} -body {
    set results {}
    foreach {temperature supply} {2.52981 2.0  2.52983 2.0  25.2981 2.0  25.2983 2.0
                                  8.0 0.632454  8.0 0.632457  8.0 6.32454  8.0 6.32457} {
        set model [list apply {{temperature supply parameters} {
            set result [fixed_model [dict create temperature $temperature supply $supply exponent 0.17 level 0.05] $parameters]
            dict set result {400 K / 300 K at ten years} 8.0
            dict set result {1.80 V / 1.44 V at ten years} 2.0
            return $result
        }} $temperature $supply]
        lappend results [catch {::wearchar::anchor::search $model {{x 0.0 1.0 0.5 0.1}} $::goals 20} message]
    }
    set results
} -result {1 0 0 1 1 0 0 1}

test anchor-2.7 {garbled parameters, targets, limits, scales and model values fail by name} -body {
    set messages {}
    foreach {model parameters goals limit scale} [list \
        law {{ea 0.0 1.5 1.6 0.1}} $goals 50 {} \
        law {{ea 0.0 1.5 0.5 0.0}} $goals 50 {} \
        law {{ea 1.5 0.0 0.5 0.1}} $goals 50 {} \
        law {{ea 0.0 1.5 0.5}} $goals 50 {} \
        law $law_parameters {{ratio 8.0 8.0 9.0}} 50 {} \
        law $law_parameters {{ratio 8.0 0.0 9.0}} 50 {} \
        law $law_parameters $goals ten {} \
        law $law_parameters $goals 4 $law_scale \
        law $law_parameters $goals 50 {impact 1e-7 1e-2 1e-4 {no such target}} \
        law $law_parameters $goals 50 {impact 1e-7 1e-2 1.0 {level at 398.15 K, 1.80 V after ten years}} \
        {apply {{values} {dict create ratio 8.0}}} $law_parameters {{{no such target} 8.0 7.0 9.0}} 50 {} \
        {apply {{values} {dict create ratio eight}}} $law_parameters {{ratio 8.0 7.0 9.0}} 50 {} \
    ] {
        catch {::wearchar::anchor::search $model $parameters $goals $limit $scale} message
        lappend messages $message
    }
    join $messages \n
} -result [join {
    {wearchar: anchor: parameter 'ea 0.0 1.5 1.6 0.1' is not {key low high start step} with the start within the bounds}
    {wearchar: anchor: parameter 'ea 0.0 1.5 0.5 0.0' is not {key low high start step} with the start within the bounds}
    {wearchar: anchor: parameter 'ea 1.5 0.0 0.5 0.1' is not {key low high start step} with the start within the bounds}
    {wearchar: anchor: parameter 'ea 0.0 1.5 0.5' is not {key low high start step} with the start within the bounds}
    {wearchar: anchor: target 'ratio 8.0 8.0 9.0' is not {name goal low high} with 0 < low < goal < high}
    {wearchar: anchor: target 'ratio 8.0 0.0 9.0' is not {name goal low high} with 0 < low < goal < high}
    {wearchar: anchor: evaluation limit 'ten' is not a whole number of at least 1}
    {wearchar: anchor: evaluation limit 4 is below the 5 runs of the first simplex and the last values}
    {wearchar: anchor: scale 'impact 1e-7 1e-2 1e-4 {no such target}' is not {key low high start target} of a named target with 0 < low <= start <= high}
    {wearchar: anchor: scale 'impact 1e-7 1e-2 1.0 {level at 398.15 K, 1.80 V after ten years}' is not {key low high start target} of a named target with 0 < low <= start <= high}
    {wearchar: anchor: the model gave no value for the target 'no such target'}
    {wearchar: anchor: the model gave 'eight' for the target 'ratio', not a number}} \n]

# ---------------------------------------------------------------------------
# Ratio against a plain computation from the trap list
# ---------------------------------------------------------------------------

# Shift after constant stress from the kit's trap list, trap by trap: each
# tau scaled by its own Arrhenius factor (capture also by the supply),
# occupancy 1 - exp(-t/tau_C'), weighted by tau_E'/(tau_C'+tau_E'). No
# bins, no smoothing.
proc plain_shifts {ageing traps kelvin vdd times} {
    global boltzmann
    set inverse [expr {1.0 / $kelvin - 1.0 / [dict get $ageing cet_tref]}]
    set capture [expr {exp([dict get $ageing cet_ea_capture] / $boltzmann * $inverse
                           - [dict get $ageing cet_gamma] * ($vdd - [dict get $ageing cet_vref]))}]
    set emission [expr {exp([dict get $ageing cet_ea_emission] / $boltzmann * $inverse)}]
    set sums [lrepeat [llength $times] 0.0]
    foreach {log_c log_e impact} $traps {
        set tau_c [expr {10.0 ** $log_c * $capture}]
        set tau_e [expr {10.0 ** $log_e * $emission}]
        set weight [expr {$impact * $tau_e / ($tau_c + $tau_e)}]
        set sums [lmap sum $sums seconds $times {expr {$sum + $weight * [occupied [expr {$seconds / $tau_c}]]}}]
    }
    return $sums
}

# 1 - exp(-x) without cancellation for small x
proc occupied {x} {
    expr {$x < 1e-5 ? $x - $x * $x / 2.0 + $x * $x * $x / 6.0 : 1.0 - exp(-$x)}
}

# The product bins and smooths the map (0.16 decade bins), and at 1 s, where
# few traps have been captured, that moves a ratio by several per cent, so
# 1 s is left out. At 1e4 s on the kit's statistics it moves the
# temperature ratio by 0.42 %, past the 0.2 % that holds from 1e6 s on;
# that miss stands in signoff/pending as wearchar:cet:map_binning, and the
# test passes while it is listed and fails once the row is stale. The
# listing covers 1e4 s only, so a miss at a later time always fails. An
# exchange of the two activation energies moves the 400 K / 300 K ratio
# after ten years many times further (anchor-3.2).
set plain_times [list 1e4 1e6 1e8 $ten_years]
set plain_tolerance 2e-3

test anchor-3.1 {the product's ratios match the trap list worked out by hand, to 0.2 %, or the miss is listed} -body {
    set traps [::wearchar::cet::traps $statistics]
    set differ {}
    foreach {name top bottom} {
        temperature {400.0 1.80} {300.0 1.80}
        supply      {400.0 1.80} {400.0 1.44}
    } {
        set plain_top [plain_shifts $statistics $traps {*}$top $plain_times]
        set plain_bottom [plain_shifts $statistics $traps {*}$bottom $plain_times]
        set product_top [::wearchar::cet::constant $statistics {*}$top $plain_times]
        set product_bottom [::wearchar::cet::constant $statistics {*}$bottom $plain_times]
        foreach seconds $plain_times pt $plain_top pb $plain_bottom qt $product_top qb $product_bottom {
            set plain [expr {$pt / $pb}]
            set product [expr {$qt / $qb}]
            if {!(abs($product / $plain - 1.0) <= $plain_tolerance)} {
                lappend differ [format "%s at %g s: product %.5g, plain %.5g" $name $seconds $product $plain]
            }
        }
    }
    set listed [expr {"wearchar:cet:map_binning" in
                      [::wearchar::verify::pending_rows [file join $::repo_root signoff pending]]}]
    set later [lsearch -all -inline -not -glob $differ "* at 10000 s: *"]
    if {[llength $later]} {
        return [join $later "; "]
    }
    if {[llength $differ] && $listed} {
        puts "anchor-3.1: listed miss (wearchar:cet:map_binning): [join $differ {; }]"
        return listed
    }
    if {![llength $differ] && !$listed} {
        return met
    }
    if {$listed} {
        return "every ratio within 0.2 %, but wearchar:cet:map_binning still stands in signoff/pending"
    }
    join $differ "; "
} -match regexp -result {^(met|listed)$}

test anchor-3.2 {the hand computation tells the activation energies apart at these statistics} -body {
    set traps [::wearchar::cet::traps $statistics]
    set swapped [dict replace $statistics cet_ea_capture [dict get $statistics cet_ea_emission] \
                     cet_ea_emission [dict get $statistics cet_ea_capture]]
    set right [lmap hot [plain_shifts $statistics $traps 400.0 1.80 $ten_years] \
                   cool [plain_shifts $statistics $traps 300.0 1.80 $ten_years] {expr {$hot / $cool}}]
    set wrong [lmap hot [plain_shifts $swapped $traps 400.0 1.80 $ten_years] \
                   cool [plain_shifts $swapped $traps 300.0 1.80 $ten_years] {expr {$hot / $cool}}]
    expr {abs([lindex $wrong 0] / [lindex $right 0] - 1.0) > 100 * $plain_tolerance}
} -result 1

# ---------------------------------------------------------------------------
# Facts of a shift file
# ---------------------------------------------------------------------------

# facts with the kit's measures, the level replaced
proc facts_with_level {volts} {
    set ::stub_level $volts
    rename ::wearchar::anchor::measure ::wearchar::anchor::measure_of_kit
    proc ::wearchar::anchor::measure {ageing} {
        set measures [::wearchar::anchor::measure_of_kit $ageing]
        dict set measures [::wearchar::anchor::level_name 398.15 1.80] $::stub_level
    }
    set failed [catch {::wearchar::anchor::facts [dict replace $::statistics cet_seed [incr ::stub_seed]]} result]
    rename ::wearchar::anchor::measure {}
    rename ::wearchar::anchor::measure_of_kit ::wearchar::anchor::measure
    list $failed $result
}
set stub_seed 0

test anchor-4.1 {facts of statistics that give no level fail by name, a tiny level passes} -body {
    set results {}
    foreach volts {0.0 -1e-3 Inf 1e-12} {
        lassign [facts_with_level $volts] failed result
        lappend results [expr {$failed ? $result : [dict get $result level volts]}]
    }
    join $results \n
} -result [join {
    {wearchar: anchor: the kit's statistics give no level at 398.15 K, 1.80 V after ten years (0.0)}
    {wearchar: anchor: the kit's statistics give no level at 398.15 K, 1.80 V after ten years (-1e-3)}
    {wearchar: anchor: the kit's statistics give no level at 398.15 K, 1.80 V after ten years (Inf)}
    1e-12} \n]

cleanupTests
