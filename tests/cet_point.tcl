# ---------------------------------------------------------------------------
# cet_point.tcl : cabin CET shifts against a plain Tcl computation
# ---------------------------------------------------------------------------
# The product's CET shift of one PMOS (stress fraction 0.5) under the cabin
# mission, on the map of a committed trap list, is compared with the same
# shift computed here in plain Tcl from that list: scaling to the stress
# condition, weights, bins and smoothing, then the occupancy period by
# period in closed form. The product regenerates the list from the seed and
# statistics named in its first line. Exit status 1 when peak or end differ
# by more than 1e-6 relative at either supply.
# The committed list is spread wide, and its seed was picked, so that
# traps of weight lie beyond and within both the low tau_C edge and the
# high tau_E edge of the map, and some are still filling when the stress
# years end.
# usage: tclsh tests/cet_point.tcl ?TRAP_LIST?

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require wearchar

set list_file [file join $here cases cet_traps_seed18_wide.txt]
if {[llength $argv] > 1} {
    puts "cet point: usage: tclsh tests/cet_point.tcl ?TRAP_LIST?"
    exit 1
}
if {[llength $argv]} {
    set list_file [lindex $argv 0]
}
set stress    0.5
set supplies  {1.80 1.98}
set tolerance 1e-6

# map grid and smoothing kernel
set bins      128
set low       -9.0
set high      11.0
set radius    4
set kb        8.617333262e-5
set year      31557600.0

proc fail {message} {
    puts "cet point: $message"
    puts "cet point: FAIL"
    exit 1
}

# ---------------------------------------------------------------------------
# Trap list
# ---------------------------------------------------------------------------

if {[catch {open $list_file} channel]} {
    fail "cannot read the trap list: $channel"
}
set lines [split [read $channel] \n]
close $channel

set header {::wearchar::cet::generate +([0-9]+) +([0-9]+)((?: +[-+0-9.eE]+){6}) *$}
if {![regexp $header [lindex $lines 0] -> seed count statistics]} {
    fail "$list_file: first line does not name the generator's arguments"
}
lassign $statistics mean_c sigma_c mean_e sigma_e rho impact_mean

set traps {}
set number 0
foreach line $lines {
    incr number
    if {[string trim $line] eq "" || [string match #* $line]} continue
    if {[catch {llength $line} length] || $length != 3} {
        fail "$list_file line $number: '$line' is not log10 tau_C, log10 tau_E and impact"
    }
    foreach value $line {
        if {![string is double -strict $value] || [catch {expr {abs($value) <= 1e300}} finite] || !$finite} {
            fail "$list_file line $number: '$value' is not a finite number"
        }
    }
    lappend traps $line
}
if {[llength $traps] != $count} {
    fail "$list_file holds [llength $traps] traps, its first line $count"
}

# The list must reach into the smoothing's edge bins of both axes, or a
# lost total at the edges would go unseen.
set width [expr {($high - $low) / $bins}]
set edge_c 0
set edge_e 0
foreach trap $traps {
    lassign $trap log_c log_e
    if {$log_c < $low + $radius * $width} {incr edge_c}
    if {$log_e > $high - $radius * $width} {incr edge_e}
}
if {!$edge_c || !$edge_e} {
    fail "$list_file has no trap within $radius bins of the low tau_C edge or the high tau_E edge"
}

# ---------------------------------------------------------------------------
# Mission
# ---------------------------------------------------------------------------

set kit [::wearchar::methods::ageing sky130_fd_sc_hd]
set mission [::wearchar::mission::load cabin]

# the cabin mission is one stress phase, then one idle phase
lassign [dict get $mission phases] hot idle
if {[dict get $hot kind] ne "stress" || [dict get $idle kind] ne "idle"} {
    fail "the cabin mission is not one stress and one idle phase"
}
set period [dict get $mission period]
set on [expr {[dict get $hot duty] * $period}]
set off [expr {$period - $on}]
set seconds [expr {[dict get $hot years] * $year}]
set periods [expr {floor($seconds / $period)}]
set rest [expr {$seconds - $periods * $period}]
set rest_on [expr {min($rest, $on)}]
set rest_off [expr {$rest - $rest_on}]
set idle_seconds [expr {[dict get $idle years] * $year}]

# ---------------------------------------------------------------------------
# Plain map
# ---------------------------------------------------------------------------

# tau factors of a phase against the kit's reference condition
proc factors {kit kelvin supply} {
    global kb
    set inverse [expr {1.0 / $kelvin - 1.0 / [dict get $kit cet_tref]}]
    list [expr {exp([dict get $kit cet_ea_capture] / $kb * $inverse)
                * exp(-[dict get $kit cet_gamma] * ($supply - [dict get $kit cet_vref]))}] \
         [expr {exp([dict get $kit cet_ea_emission] / $kb * $inverse)}]
}

proc bin_index {log_tau} {
    global bins low width
    set index [expr {int(floor(($log_tau - $low) / $width))}]
    expr {max(0, min($bins - 1, $index))}
}

# Gaussian shares of one bin's weight over its neighbours along one axis,
# {index share ...}, renormalised over the bins that exist
proc shares {index} {
    global bins radius
    set kept {}
    set sum 0.0
    for {set offset -$radius} {$offset <= $radius} {incr offset} {
        set there [expr {$index + $offset}]
        if {$there < 0 || $there >= $bins} continue
        set gauss [expr {exp(-0.5 * $offset * $offset)}]
        lappend kept $there $gauss
        set sum [expr {$sum + $gauss}]
    }
    set result {}
    foreach {there gauss} $kept {
        lappend result $there [expr {$gauss / $sum}]
    }
    return $result
}

# Each trap's weight goes straight to every bin its Gaussian reaches, the
# product of the two axes' shares. Returns {tau_C tau_E weight ...} at the
# bin centres.
proc plain_map {traps scale_c scale_e} {
    global low width
    set grid [dict create]
    foreach trap $traps {
        lassign $trap log_c log_e impact
        set tau_c [expr {10.0 ** $log_c * $scale_c}]
        set tau_e [expr {10.0 ** $log_e * $scale_e}]
        set weight [expr {$impact * $tau_e / ($tau_c + $tau_e)}]
        set rows [shares [bin_index [expr {log10($tau_c)}]]]
        set columns [shares [bin_index [expr {log10($tau_e)}]]]
        foreach {row row_share} $rows {
            foreach {column column_share} $columns {
                set key "$row $column"
                set sum [expr {[dict exists $grid $key] ? [dict get $grid $key] : 0.0}]
                dict set grid $key [expr {$sum + $weight * $row_share * $column_share}]
            }
        }
    }
    set flat {}
    dict for {key weight} $grid {
        lassign $key row column
        lappend flat [expr {10.0 ** ($low + ($row + 0.5) * $width)}] \
                     [expr {10.0 ** ($low + ($column + 0.5) * $width)}] $weight
    }
    return $flat
}

# ---------------------------------------------------------------------------
# Plain occupancy
# ---------------------------------------------------------------------------

# 1 - exp(-x) without cancellation for small x
proc one_minus_exp {x} {
    if {$x < 1e-5} {
        return [expr {$x - $x * $x / 2.0 + $x * $x * $x / 6.0}]
    }
    expr {1.0 - exp(-$x)}
}

# The map is made at the stress phase's condition, so only the idle
# phase's emission times scale, by the ratio of the two Arrhenius factors.
proc plain_shift {map idle_e} {
    global stress on off periods rest_on rest_off idle_seconds
    set peak 0.0
    set end 0.0
    foreach {tau_c tau_e weight} $map {
        set k [expr {$stress / $tau_c + (1.0 - $stress) / $tau_e}]
        set limit [expr {$stress / ($tau_c * $k)}]

        # whole periods from a fresh device: P = B (1 - A^N) / (1 - A)
        set loss [expr {$k * $on + $off / $tau_e}]
        set gain [expr {$limit * [one_minus_exp [expr {$k * $on}]] * exp(-$off / $tau_e)}]
        set after [expr {$gain * [one_minus_exp [expr {$periods * $loss}]] / [one_minus_exp $loss]}]

        # the part period left, then the idle years
        set top [expr {$limit + ($after - $limit) * exp(-$k * $rest_on)}]
        set relaxed [expr {$top * exp(-$rest_off / $tau_e) * exp(-$idle_seconds / ($tau_e * $idle_e))}]
        set peak [expr {$peak + $weight * $top}]
        set end [expr {$end + $weight * $relaxed}]
    }
    dict create peak $peak end $end
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

set ageing [dict replace $kit cet_seed $seed cet_traps $count \
                cet_log_tau_c [list mean $mean_c sigma $sigma_c] \
                cet_log_tau_e [list mean $mean_e sigma $sigma_e] \
                cet_correlation $rho cet_impact $impact_mean]

set failed 0
foreach vdd $supplies {
    if {[catch {::wearchar::cet::shift $ageing $mission $stress $vdd} product]} {
        fail "product shift at $vdd V: $product"
    }
    lassign [factors $kit [dict get $hot kelvin] $vdd] hot_c hot_e
    lassign [factors $kit [dict get $idle kelvin] $vdd] idle_c idle_e
    set plain [plain_shift [plain_map $traps $hot_c $hot_e] [expr {$idle_e / $hot_e}]]

    foreach name {peak end} {
        set mine [dict get $plain $name]
        set theirs [dict get $product $name]
        puts [format "cet point: %.2f V %s %.9f mV product, %.9f mV plain" \
                  $vdd $name [expr {$theirs * 1e3}] [expr {$mine * 1e3}]]
        if {!(abs($theirs - $mine) <= $tolerance * abs($mine))} {
            puts "cet point: $vdd V $name shift differs from the plain computation by more than $tolerance relative"
            set failed 1
        }
    }
}
puts [expr {$failed ? "cet point: FAIL" : "cet point: pass"}]
exit $failed
