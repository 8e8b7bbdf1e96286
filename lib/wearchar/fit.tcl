# ---------------------------------------------------------------------------
# fit.tcl : least-squares fits of the reduced ageing laws
# ---------------------------------------------------------------------------

namespace eval ::wearchar::fit {}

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
# Returns dict {a A b B rms R worst W points N}, the residuals in log10.
proc ::wearchar::fit::powerlaw {times shifts} {
    foreach value [concat $times $shifts] {
        if {![::wearchar::is_number $value] || $value <= 0} {
            ::wearchar::fail fit "power law: '$value' is not a positive time or shift"
        }
    }
    set line [line [lmap t $times {expr {log10($t)}}] [lmap v $shifts {expr {log10($v)}}]]
    dict create a [expr {10.0 ** [dict get $line intercept]}] b [dict get $line slope] \
        rms [dict get $line rms] worst [dict get $line worst] points [llength $times]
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
