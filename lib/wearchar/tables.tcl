# ---------------------------------------------------------------------------
# tables.tcl : NLDM tables from measured points
# ---------------------------------------------------------------------------

namespace eval ::wearchar::tables {}

# ---------------------------------------------------------------------------
# Edge order
# ---------------------------------------------------------------------------

# Input edge of the first transient of one sensitising state. The first
# edge always makes the output fall, so the output rise is the second edge
# in every arc.
proc ::wearchar::tables::input_first {state} {
    expr {[dict get $state rise] eq "fall" ? "rise" : "fall"}
}

# Whether an output edge of one state is the first edge of its transient
proc ::wearchar::tables::first_edge {state output_edge} {
    set input [expr {$output_edge eq [dict get $state rise] ? "rise" : "fall"}]
    expr {$input eq [input_first $state]}
}

# Value of one state at one point, for the output edge asked
proc ::wearchar::tables::state_value {values state output_edge quantity} {
    set suffix [expr {[first_edge $state $output_edge] ? 1 : 2}]
    switch -- $quantity {
        delay { return [dict get $values delay$suffix] }
        slew  { return [dict get $values slew$suffix] }
        default { return [dict get $values $quantity$suffix] }
    }
}

# Internal energy of one output edge: the supply's energy over the edge's
# window, less the leakage of the settled state after the edge over that
# window, less the charge of every output that rises in that window over
# its actual swing times the supply voltage. leak is the supply current
# of that settled state from its operating point (after_leak gives it).
# others holds the fixed load (F) of every other output by node name.
proc ::wearchar::tables::energy {values state output_edge vdd load leak {others {}}} {
    if {[first_edge $state $output_edge]} {
        set charge [dict get $values supply1]
        set span [dict get $values span1]
        lassign {level0 level1} before after
    } else {
        set charge [dict get $values supply2]
        set span [dict get $values span2]
        lassign {start2 level2} before after
    }
    set value [expr {$vdd * $charge - $vdd * $leak * $span}]
    set swing [expr {[dict get $values $after] - [dict get $values $before]}]
    if {$output_edge eq "rise"} {
        set value [expr {$value - $load * $vdd * $swing}]
    }
    dict for {other farad} $others {
        set swing [expr {[dict get $values ${other}_$after] - [dict get $values ${other}_$before]}]
        if {$swing > 0} {
            set value [expr {$value - $farad * $vdd * $swing}]
        }
    }
    return $value
}

# Supply current of the settled input state after one output edge: the
# switching pin is high after the input rise that makes that edge.
proc ::wearchar::tables::after_leak {results method pin state output_edge} {
    set high [expr {[dict get $state rise] eq $output_edge}]
    set levels [dict merge [dict get $state side] [dict create $pin $high]]
    set key [::wearchar::measure::state_key $levels]
    if {![dict exists $results supply $method $key]} {
        ::wearchar::fail "$pin $method [join $key ,]" "no operating-point supply current for the settled state"
    }
    return [dict get $results supply $method $key]
}

# Worst over the sensitising states at one point: those of one sense
# where the arc names its members, else all. Delay is the slowest state's
# and transition the largest over states. Energy is the mean over the
# states, each transient's energy shared equally by the outputs that
# switch in it, so a power tool that adds every toggling output's table
# counts one input edge once. Returns dict delay slew energy state.
proc ::wearchar::tables::worst {results arc method kind i j output_edge vdd load} {
    set pin [dict get $arc pin]
    set id [::wearchar::deck::arc_id $arc]
    set others [expr {[dict exists $arc others] ? [dict get $arc others] : {}}]
    if {[dict exists $arc alias] && [dict exists $arc alias [list $kind $i $j]]} {
        lassign [dict get $arc alias [list $kind $i $j]] kind i j
    }
    set states [dict get $arc states]
    set members [expr {[dict exists $arc members] ? [dict get $arc members]
                       : [::wearchar::lib::count_to [llength $states]]}]
    if {![llength $members]} {
        ::wearchar::fail "$id $method" "no sensitising state to take the worst of"
    }
    set best ""
    set total 0.0
    foreach index $members {
        set state [lindex $states $index]
        if {$state eq ""} {
            ::wearchar::fail "$id state $index" "the arc has no such state"
        }
        set key [list $id $index $method $kind $i $j]
        if {![dict exists $results points $key]} {
            ::wearchar::fail "$id state $index $method $kind $i $j" "no measured value"
        }
        set values [dict get $results points $key]
        set delay [state_value $values $state $output_edge delay]
        set slew [state_value $values $state $output_edge slew]
        set leak [after_leak $results $method $pin $state $output_edge]
        set shares [expr {[dict exists $state switching] ? max(1, [llength [dict get $state switching]]) : 1}]
        set total [expr {$total + [energy $values $state $output_edge $vdd $load $leak $others] / $shares}]
        if {$best eq ""} {
            set best [dict create delay $delay slew $slew state $index]
        } else {
            if {$delay > [dict get $best delay]} {
                dict set best delay $delay
                dict set best state $index
            }
            if {$slew > [dict get $best slew]} {
                dict set best slew $slew
            }
        }
    }
    dict set best energy [expr {$total / [llength $members]}]
    return $best
}

# Axes of an arc's energy tables and the point kinds measured on them:
# {index_1 index_2 grid_kind unseen_kind}. Without axes of their own they
# share the timing grid.
proc ::wearchar::tables::power_axes {arc} {
    if {[dict exists $arc power_1]
        && ([dict get $arc power_1] ne [dict get $arc index_1]
            || [dict get $arc power_2] ne [dict get $arc index_2])} {
        return [list [dict get $arc power_1] [dict get $arc power_2] pgrid punseen]
    }
    list [dict get $arc index_1] [dict get $arc index_2] grid unseen
}

# Liberty tables of one arc and variant, in library units. The timing
# tables take the states of the arc's sense (members); the energy tables
# take every state of the arc, since internal power is one group per
# related pin and output.
# plan units: time (s per unit), cap (F per unit); derate divides slews.
proc ::wearchar::tables::arc {plan results arc method} {
    set all [dict remove $arc members]
    set time [dict get $plan units time]
    set cap [dict get $plan units cap]
    set energy_unit [expr {$cap * 1.0}]
    set derate [dict get $plan thresholds derate]
    set vdd [dict get $plan corner vdd]

    set tables [dict create]
    foreach edge {rise fall} {
        set delays {}
        set slews {}
        set index_2 [dict get $arc index_2]
        for {set i 0} {$i < [llength [dict get $arc index_1]]} {incr i} {
            set delay_row {}
            set slew_row {}
            for {set j 0} {$j < [llength $index_2]} {incr j} {
                set load [expr {[lindex $index_2 $j] * $cap}]
                set worst [worst $results $arc $method grid $i $j $edge $vdd $load]
                lappend delay_row [expr {[dict get $worst delay] / $time}]
                lappend slew_row [expr {[dict get $worst slew] / $derate / $time}]
            }
            lappend delays $delay_row
            lappend slews $slew_row
        }
        dict set tables cell_$edge $delays
        dict set tables ${edge}_transition $slews

        lassign [power_axes $arc] power_1 power_2 kind
        set energies {}
        for {set i 0} {$i < [llength $power_1]} {incr i} {
            set energy_row {}
            for {set j 0} {$j < [llength $power_2]} {incr j} {
                set load [expr {[lindex $power_2 $j] * $cap}]
                set worst [worst $results $all $method $kind $i $j $edge $vdd $load]
                lappend energy_row [expr {[dict get $worst energy] / $energy_unit}]
            }
            lappend energies $energy_row
        }
        dict set tables ${edge}_power $energies
    }
    return $tables
}

# Measured values at the unseen points of one arc and variant:
# list of {x1 x2 KIND value} in library units.
proc ::wearchar::tables::unseen {plan results arc method} {
    set all [dict remove $arc members]
    set time [dict get $plan units time]
    set cap [dict get $plan units cap]
    set energy_unit [expr {$cap * 1.0}]
    set derate [dict get $plan thresholds derate]
    set vdd [dict get $plan corner vdd]
    lassign [power_axes $arc] power_1 power_2 power_grid power_unseen

    # energy points of their own come from the axes, since a point that
    # lies on a timing point is not in the plan's list
    set energy_points [dict get $arc points]
    if {$power_unseen ne "unseen"} {
        set energy_points [::wearchar::lib::points $power_1 $power_2 pgrid punseen]
    }
    set rows {}
    foreach point [dict get $arc points] {
        lassign $point kind i j slew load
        if {$kind ne "unseen"} continue
        foreach edge {rise fall} {
            set worst [worst $results $arc $method unseen $i $j $edge $vdd [expr {$load * $cap}]]
            lappend rows [list $slew $load cell_$edge [expr {[dict get $worst delay] / $time}]]
            lappend rows [list $slew $load ${edge}_transition [expr {[dict get $worst slew] / $derate / $time}]]
        }
    }
    foreach point $energy_points {
        lassign $point kind i j slew load
        if {$kind ne $power_unseen} continue
        foreach edge {rise fall} {
            set worst [worst $results $all $method $kind $i $j $edge $vdd [expr {$load * $cap}]]
            lappend rows [list $slew $load ${edge}_power [expr {[dict get $worst energy] / $energy_unit}]]
        }
    }
    return $rows
}

# Input pin capacitance (rise and fall) from the first sensitising state at
# the middle grid point: charge into the pin over its ramp over the swing.
# The input rises on the first edge of a negative-unate state and on the
# second of a positive-unate one. A capacitance that is not positive
# fails, naming the cell, the pin and the charge measured.
proc ::wearchar::tables::capacitance {plan results arc method} {
    set cap [dict get $plan units cap]
    set vdd [dict get $plan corner vdd]
    set i [expr {[llength [dict get $arc index_1]] / 2}]
    set j [expr {[llength [dict get $arc index_2]] / 2}]
    set key [list [::wearchar::deck::arc_id $arc] 0 $method grid $i $j]
    if {![dict exists $results points $key]} {
        ::wearchar::fail "[dict get $arc pin] capacitance" "no measured value at $key"
    }
    set values [dict get $results points $key]
    if {[input_first [lindex [dict get $arc states] 0]] eq "rise"} {
        lassign {charge1 charge2} rise_charge fall_charge
    } else {
        lassign {charge2 charge1} rise_charge fall_charge
    }
    set rise [expr {-[dict get $values $rise_charge] / $vdd / $cap}]
    set fall [expr {[dict get $values $fall_charge] / $vdd / $cap}]
    foreach {edge value charge} [list rise $rise $rise_charge fall $fall $fall_charge] {
        if {!($value > 0)} {
            ::wearchar::fail "[dict get $plan cell] pin [dict get $arc pin]" \
                "${edge}_capacitance [format %.6g $value] is not positive ($charge = [dict get $values $charge] C into the pin)"
        }
    }
    return [dict create rise $rise fall $fall]
}
