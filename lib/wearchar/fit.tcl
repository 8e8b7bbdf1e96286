# ---------------------------------------------------------------------------
# fit.tcl : least-squares fits of the reduced ageing laws
# ---------------------------------------------------------------------------

namespace eval ::wearchar::fit {
    # share of a search range within which a value lies on its bound
    variable bound_share 1e-9
}

# Straight line y = intercept + slope x by least squares. Returns dict
# {slope S intercept I rms R worst W}, with the rms and largest absolute
# residual.
proc ::wearchar::fit::line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        ::wearchar::fail fit "[llength $xs] abscissas for [llength $ys] ordinates"
    }
    if {$count < 2} {
        ::wearchar::fail fit "a line needs two points at least, got $count"
    }
    foreach value [concat $xs $ys] {
        if {![::wearchar::is_number $value]} {
            ::wearchar::fail fit "'$value' is not a number"
        }
    }
    set mean_x [expr {[::tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[::tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        ::wearchar::fail fit "every abscissa is $mean_x, so no slope is defined"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]
    set squares 0.0
    set worst 0.0
    foreach x $xs y $ys {
        set residual [expr {$y - ($intercept + $slope * $x)}]
        set squares [expr {$squares + $residual ** 2}]
        set worst [expr {max($worst, abs($residual))}]
    }
    dict create slope $slope intercept $intercept \
        rms [expr {sqrt($squares / $count)}] worst $worst
}

# Power law shift = a t^b by least squares in log time and log shift.
# Returns dict {a A b B rms R worst W points N at_bound {}}, the residuals
# in log10. a and b are solved for, not searched within bounds, so
# at_bound is always empty.
proc ::wearchar::fit::powerlaw {times shifts} {
    foreach value [concat $times $shifts] {
        if {![::wearchar::is_number $value] || $value <= 0} {
            ::wearchar::fail fit "power law: '$value' is not a positive time or shift"
        }
    }
    set line [line [lmap t $times {expr {log10($t)}}] [lmap v $shifts {expr {log10($v)}}]]
    dict create a [expr {10.0 ** [dict get $line intercept]}] b [dict get $line slope] \
        rms [dict get $line rms] worst [dict get $line worst] points [llength $times] \
        at_bound {}
}

# Times from 1 s to the end, four a decade, the end included
proc ::wearchar::fit::log_times {end} {
    if {![::wearchar::is_number $end] || $end <= 1.0} {
        ::wearchar::fail fit "end time '$end' must exceed 1 s"
    }
    set times {}
    set last [expr {int(floor(4.0 * log10($end) + 1e-9))}]
    for {set step 0} {$step <= $last} {incr step} {
        set t [expr {10.0 ** ($step / 4.0)}]
        if {$t < $end * (1.0 - 1e-9)} {
            lappend times $t
        }
    }
    lappend times [expr {double($end)}]
}

# Least-squares factor k of measured = k model, with the sum of squares
# left. Returns {k squares}.
proc ::wearchar::fit::scale {models measured} {
    if {[llength $models] != [llength $measured] || ![llength $models]} {
        ::wearchar::fail fit "[llength $models] model values for [llength $measured] measured ones"
    }
    set product 0.0
    set norm 0.0
    foreach model $models value $measured {
        set product [expr {$product + $model * $value}]
        set norm [expr {$norm + $model * $model}]
    }
    if {$norm == 0.0} {
        ::wearchar::fail fit "every model value is 0, so no factor is defined"
    }
    set factor [expr {$product / $norm}]
    set squares 0.0
    foreach model $models value $measured {
        set squares [expr {$squares + ($value - $factor * $model) ** 2}]
    }
    list $factor $squares
}

# Abscissa of the least value of a one-argument command within low to
# high: a scan of steps intervals brackets it (none with steps 0), then a
# golden-section search of 60 steps narrows the bracket.
proc ::wearchar::fit::minimum {command low high steps} {
    if {![::wearchar::is_number $low] || ![::wearchar::is_number $high] || $high < $low} {
        ::wearchar::fail fit "search range '$low' to '$high' is not a range"
    }
    if {$steps > 0} {
        set width [expr {($high - $low) / double($steps)}]
        set best_x $low
        set best_y ""
        for {set step 0} {$step <= $steps} {incr step} {
            set x [expr {$low + $step * $width}]
            set y [{*}$command $x]
            if {$best_y eq "" || $y < $best_y} {
                set best_x $x
                set best_y $y
            }
        }
        set low [expr {max($low, $best_x - $width)}]
        set high [expr {min($high, $best_x + $width)}]
    }
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set fa [{*}$command $a]
    set fb [{*}$command $b]
    for {set step 0} {$step < 60} {incr step} {
        if {$fa <= $fb} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $ratio * ($high - $low)}]
            set fa [{*}$command $a]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $ratio * ($high - $low)}]
            set fb [{*}$command $b]
        }
    }
    set x [expr {($low + $high) / 2.0}]
    set ends [list $x [{*}$command $x]]
    foreach edge [list $low $high] {
        set y [{*}$command $edge]
        if {$y < [lindex $ends 1]} {
            set ends [list $edge $y]
        }
    }
    lindex $ends 0
}

# Bound of the search range low to high that a fitted value lies on:
# {lower LOW}, {upper HIGH} or an empty list. A least value held by a
# bound ends within about 1e-11 of the range from it, while one where the
# least squares are flat is located only to about 1e-9 of the range or
# worse; bound_share lies between.
proc ::wearchar::fit::bound {value low high} {
    variable bound_share
    foreach number [list $value $low $high] {
        if {![::wearchar::is_number $number]} {
            ::wearchar::fail fit "bound: '$number' is not a number"
        }
    }
    if {$high < $low || $value < $low || $value > $high} {
        ::wearchar::fail fit "bound: $value does not lie within the range $low to $high"
    }
    set tolerance [expr {$bound_share * ($high - $low)}]
    if {$value - $low <= $tolerance} {
        return [list lower $low]
    }
    if {$high - $value <= $tolerance} {
        return [list upper $high]
    }
    return {}
}
