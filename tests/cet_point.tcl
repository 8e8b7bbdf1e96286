# ---------------------------------------------------------------------------
# cet_point.tcl : one cabin CET shift against a plain Tcl computation
# ---------------------------------------------------------------------------
# The product's CET shift of one PMOS (stress fraction 0.5) under the cabin
# mission is compared with the same shift computed here in plain Tcl from
# the kit's map, period by period in closed form. Exit status 1 when peak
# or end differ by more than 1e-6 relative.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require wearchar

set stress    0.5
set vdd       1.80
set tolerance 1e-6

set ageing  [::wearchar::methods::ageing sky130_fd_sc_hd]
set mission [::wearchar::mission::load cabin]
set product [::wearchar::cet::shift $ageing $mission $stress $vdd]

# 1 - exp(-x) without cancellation for small x
proc one_minus_exp {x} {
    if {$x < 1e-5} {
        return [expr {$x - $x * $x / 2.0 + $x * $x * $x / 6.0}]
    }
    expr {1.0 - exp(-$x)}
}

# tau factors of a phase against the reference condition
proc factors {ageing kelvin supply} {
    set kb 8.617333262e-5
    set inverse [expr {1.0 / $kelvin - 1.0 / [dict get $ageing cet_tref]}]
    list [expr {exp([dict get $ageing cet_ea_capture] / $kb * $inverse)
                * exp(-[dict get $ageing cet_gamma] * ($supply - [dict get $ageing cet_vref]))}] \
         [expr {exp([dict get $ageing cet_ea_emission] / $kb * $inverse)}]
}

# the cabin mission is one stress phase, then one idle phase
lassign [dict get $mission phases] hot idle
if {[dict get $hot kind] ne "stress" || [dict get $idle kind] ne "idle"} {
    puts "cet point: the cabin mission is not one stress and one idle phase"
    exit 1
}
set year 31557600.0
set period [dict get $mission period]
set on [expr {[dict get $hot duty] * $period}]
set off [expr {$period - $on}]
set seconds [expr {[dict get $hot years] * $year}]
set periods [expr {floor($seconds / $period)}]
set rest [expr {$seconds - $periods * $period}]
set rest_on [expr {min($rest, $on)}]
set rest_off [expr {$rest - $rest_on}]
set idle_seconds [expr {[dict get $idle years] * $year}]

# the map is made at the stress phase's condition, so the idle phase's
# emission times scale by the ratio of the two Arrhenius factors
set map [::wearchar::cet::map $ageing [dict get $hot kelvin] $vdd]
lassign [factors $ageing [dict get $hot kelvin] $vdd] hot_c hot_e
lassign [factors $ageing [dict get $idle kelvin] $vdd] idle_c idle_e
set idle_e [expr {$idle_e / $hot_e}]
set hot_c 1.0
set hot_e 1.0

set peak 0.0
set end 0.0
foreach {tau_c tau_e weight} [dict get $map bins] {
    set tc [expr {$tau_c * $hot_c}]
    set te [expr {$tau_e * $hot_e}]
    set k [expr {$stress / $tc + (1.0 - $stress) / $te}]
    set limit [expr {$stress / ($tc * $k)}]

    # whole periods from a fresh device: P = B (1 - A^N) / (1 - A)
    set loss [expr {$k * $on + $off / $te}]
    set gain [expr {$limit * [one_minus_exp [expr {$k * $on}]] * exp(-$off / $te)}]
    set after [expr {$gain * [one_minus_exp [expr {$periods * $loss}]] / [one_minus_exp $loss]}]

    # the part period left, then the idle years
    set top [expr {$limit + ($after - $limit) * exp(-$k * $rest_on)}]
    set relaxed [expr {$top * exp(-$rest_off / $te) * exp(-$idle_seconds / ($tau_e * $idle_e))}]
    set peak [expr {$peak + $weight * $top}]
    set end [expr {$end + $weight * $relaxed}]
}

set failed 0
foreach name {peak end} {
    set mine [set $name]
    set theirs [dict get $product $name]
    puts [format "cet point: %s %.9f mV product, %.9f mV plain" $name [expr {$theirs * 1e3}] [expr {$mine * 1e3}]]
    if {!(abs($theirs - $mine) <= $tolerance * abs($mine))} {
        puts "cet point: $name shift differs from the plain computation by more than $tolerance relative"
        set failed 1
    }
}
puts [expr {$failed ? "cet point: FAIL" : "cet point: pass"}]
exit $failed
