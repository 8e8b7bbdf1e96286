# ---------------------------------------------------------------------------
# deck.tcl : timing decks from the SPICE template
# ---------------------------------------------------------------------------

namespace eval ::wearchar::deck {
    # retries double the settling window, at most this often
    variable retries 3
    # share of a window's peak supply current within which the current at
    # its end must be back at the new state's leakage
    variable current_share 1e-3
    # missing-value sentinel inside ngspice; no measured figure comes near it
    variable missing 1e99
}

# ---------------------------------------------------------------------------
# Input edge
# ---------------------------------------------------------------------------

# Time offsets (seconds) and normalized voltages of one input edge. The
# library's normalized_driver_waveform is followed where there is one, else
# a straight ramp whose threshold-to-threshold time is slew times derate.
proc ::wearchar::deck::edge {plan slew} {
    set scale [dict get $plan units time]
    set waveform [dict get $plan waveform]
    if {[dict size $waveform]} {
        set slews [dict get $waveform index_1]
        set voltages [dict get $waveform index_2]
        set times {}
        foreach column [lsearch -all -glob $voltages *] {
            set curve {}
            foreach row [dict get $waveform values] {
                lappend curve [lindex $row $column]
            }
            lappend times [expr {[line_at $slews $curve $slew] * $scale}]
        }
        return [list $times $voltages]
    }
    set threshold [dict get $plan thresholds]
    set span [expr {([dict get $threshold upper_rise] - [dict get $threshold lower_rise]) / 100.0}]
    set full [expr {$slew * [dict get $threshold derate] / $span * $scale}]
    return [list [list 0.0 $full] {0.0 1.0}]
}

# piecewise-linear lookup with linear extension past both ends
proc ::wearchar::deck::line_at {xs ys x} {
    set count [llength $xs]
    if {$count < 2} {
        ::wearchar::fail driver_waveform "needs two slews at least"
    }
    set last [expr {$count - 2}]
    for {set k 0} {$k < $last} {incr k} {
        if {$x < [lindex $xs $k+1]} break
    }
    set x0 [lindex $xs $k]
    set x1 [lindex $xs $k+1]
    set y0 [lindex $ys $k]
    set y1 [lindex $ys $k+1]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

proc ::wearchar::deck::node {pin} {
    return [string tolower $pin]
}

# Name of an arc in results files and grids: its input pin,
# or PIN>OUTPUT in a cell with several outputs
proc ::wearchar::deck::arc_id {arc} {
    if {[dict exists $arc id]} {
        return [dict get $arc id]
    }
    dict get $arc pin
}

# Swept outputs of a plan; a tie cell has none
proc ::wearchar::deck::outputs {plan} {
    if {[dict exists $plan outputs]} {
        return [dict get $plan outputs]
    }
    set output [dict get $plan output]
    expr {$output eq "" ? {} : [list $output]}
}

proc ::wearchar::deck::write {plan path} {
    set kit [dict get $plan kit]
    set template [::wearchar::read_file [file join $::wearchar::root decks timing.sp]]
    set count [llength [dict get [dict get $plan waveform_points] voltages]]

    # waveform time parameters
    set wave {}
    for {set k 0} {$k < $count} {incr k} {
        lappend wave ".param wave$k = 0"
    }

    # input levels before and after the first edge, and sources
    set levels {}
    set inputs {}
    set voltages [dict get [dict get $plan waveform_points] voltages]
    foreach pin [dict get $plan inputs] {
        set before before_$pin
        set after after_$pin
        lappend levels ".param $before = 0 $after = 0"
        set points [list 0 "{$before*vdd}"]
        for {set k 0} {$k < $count} {incr k} {
            set v [lindex $voltages $k]
            lappend points "{tedge1+wave$k}" "{($before+($after-$before)*$v)*vdd}"
        }
        for {set k 0} {$k < $count} {incr k} {
            set v [lindex $voltages $k]
            lappend points "{tedge2+wave$k}" "{($after+($before-$after)*$v)*vdd}"
        }
        lappend inputs "vin_$pin [node $pin] 0 pwl([join $points { }])"
    }

    # supplies: power rails at vdd, ground rails at 0
    set supplies {}
    foreach rail [dict get $kit power] {
        lappend supplies "vsupply_$rail [node $rail] 0 {vdd}"
    }
    foreach rail [dict get $kit ground] {
        lappend supplies "vsupply_$rail [node $rail] 0 0"
    }

    set ports [lmap port [dict get $plan ports] {node $port}]
    set corner [dict get $plan corner]
    set map [list \
        @CELL@         [dict get $plan cell] \
        @CORNER@       [dict get $corner name] \
        @MODELS@       [dict get $kit models] \
        @PROCESS@      [dict get $kit process] \
        @NETLIST@      [dict get $plan netlist] \
        @VDD@          [dict get $corner vdd] \
        @TEDGE1@       [format %.6g [dict get $plan tedge1]] \
        @WAVE_PARAMS@  [join $wave \n] \
        @LEVEL_PARAMS@ [join $levels \n] \
        @TEMP@         [dict get $corner temp] \
        @OPTIONS@      [dict get $plan options] \
        @SUPPLIES@     [join $supplies \n] \
        @INPUTS@       [join $inputs \n] \
        @PORTS@        [join $ports { }] \
        @LOAD@         [load_line $plan] \
        @CONTROL@      [control $plan] \
    ]
    ::wearchar::write_file $path [string map $map $template]
    return $path
}

# A tie cell has no swept output, so no load. With several outputs each
# has a load of its own: the swept one takes the point's load, the others
# a fixed one.
proc ::wearchar::deck::load_line {plan} {
    set outputs [outputs $plan]
    if {![llength $outputs]} {
        return "* no swept output, no load"
    }
    if {[llength $outputs] == 1} {
        return "cload [node [lindex $outputs 0]] 0 {cload}"
    }
    set lines {}
    foreach output $outputs {
        set name [node $output]
        lappend lines ".param cload_$name = 1f" "cload_$name $name 0 {cload_$name}"
    }
    join $lines \n
}

# ---------------------------------------------------------------------------
# Control section
# ---------------------------------------------------------------------------

proc ::wearchar::deck::count {plan} {
    set total 0
    foreach arc [dict get $plan arcs] {
        incr total [expr {[llength [dict get $arc states]] * [llength [dict get $arc points]]
                          * [dict size [dict get $plan variants]]}]
    }
    return $total
}

proc ::wearchar::deck::control {plan} {
    set results [dict get $plan results]
    set power [lmap rail [dict get $plan kit power] {string tolower "vsupply_$rail"}]
    set several [expr {[llength [outputs $plan]] > 1}]

    set lines {}
    lappend lines "echo \"points: [count $plan]\""
    lappend lines "echo \"@begin [dict get $plan cell] [dict get $plan corner name]\" > $results"
    lappend lines "let prev_delay = 50p" "let prev_slew = 50p" "let prev_fast = 50p"
    # window factor, 1 in every library build
    lappend lines "let stretch = 1"

    set arc_number 0
    set arc_total [llength [dict get $plan arcs]]
    foreach arc [dict get $plan arcs] {
        incr arc_number
        set pin [dict get $arc pin]
        set id [arc_id $arc]
        set output [node [dict get $arc output]]
        set others [expr {[dict exists $arc others] ? [dict get $arc others] : {}}]
        set state_number 0
        foreach state [dict get $arc states] {
            set input_edge [::wearchar::tables::input_first $state]
            set edge [dict get $state rise]
            if {$input_edge eq "fall"} {
                set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
            }
            set back [expr {$edge eq "rise" ? "fall" : "rise"}]
            lappend lines "echo \"progress: arc $arc_number of $arc_total, $pin to [dict get $arc output], state $state_number ([::wearchar::func::when [dict get $state side]])\""

            # each row of loads starts from the first point of the row before
            foreach {method number} [dict get $plan variants] {
                lappend lines "alterparam variant=$number" "reset"
                lappend lines "let row_delay = 50p" "let row_slew = 50p" "let row_fast = 50p"
                foreach point [dict get $arc points] {
                    lassign $point kind i j slew load
                    if {$j == 0} {
                        lappend lines "let prev_delay = row_delay" "let prev_slew = row_slew" "let prev_fast = row_fast"
                    }
                    lappend lines {*}[point_lines $plan $pin $input_edge $edge $back $state_number \
                        [dict get $state side] $method $kind $i $j $slew $load $output $power $id $several $others]
                    if {$j == 0} {
                        lappend lines "let row_delay = prev_delay" "let row_slew = prev_slew" "let row_fast = prev_fast"
                    }
                }
            }
            incr state_number
        }
    }
    if {![dict exists $plan leakage] || [dict get $plan leakage]} {
        lappend lines {*}[leakage_lines $plan]
    }
    lappend lines "echo \"@end\" >> $results"
    return [join $lines \n]
}

# One point: each input edge in a transient of its own that starts from
# the operating point of its input state, the first edge being input_edge
# and the output's edge, the second one back. Internal nodes that an NMOS
# pulls high (fa_1's carry stacks) creep for microseconds, so an edge that
# followed the first one in the same transient moved with the window.
#
# An edge's window starts from the previous point's delay and slew. It
# closes when the output is at its rail and the supply current has come
# back to the leakage of the new state within current_share of the
# window's peak, the leakage being the other transient's starting current
# and the current at the end the mean over the window's last tenth.
# A missed crossing or an unsettled edge doubles that edge's window, and
# a step coarser than a twelfth of the output transition is refined, at
# most three times in all.
#
# In a cell with several outputs the swept output's load is cload_OUT and
# every other output keeps its fixed load (others: node -> farad). Those
# outputs' levels are kept too, so the energy can take off the charge of
# every output that rises, and each must end its windows at a rail and at
# its level in the new state's operating point, so one that has not yet
# left its old rail does not pass.
proc ::wearchar::deck::point_lines {plan pin input_edge edge back state side method kind i j slew load output power
                                    {id ""} {several 0} {others {}}} {
    if {$id eq ""} {
        set id $pin
    }
    variable retries
    variable missing
    set vdd [dict get $plan corner vdd]
    set threshold [dict get $plan thresholds]
    set results [dict get $plan results]
    set input [node $pin]
    lassign [edge $plan $slew] times voltages
    set ramp [lindex $times end]
    set tedge1 [dict get $plan tedge1]
    set farad [expr {$load * [dict get $plan units cap]}]

    set in_rise  [expr {[dict get $threshold in_rise] / 100.0 * $vdd}]
    set in_fall  [expr {[dict get $threshold in_fall] / 100.0 * $vdd}]
    set out_rise [expr {[dict get $threshold out_rise] / 100.0 * $vdd}]
    set out_fall [expr {[dict get $threshold out_fall] / 100.0 * $vdd}]
    set lower_rise [expr {[dict get $threshold lower_rise] / 100.0 * $vdd}]
    set upper_rise [expr {[dict get $threshold upper_rise] / 100.0 * $vdd}]
    set lower_fall [expr {[dict get $threshold lower_fall] / 100.0 * $vdd}]
    set upper_fall [expr {[dict get $threshold upper_fall] / 100.0 * $vdd}]
    set input_back [expr {$input_edge eq "rise" ? "fall" : "rise"}]
    set settle_low [expr {0.005 * $vdd}]
    set settle_high [expr {0.995 * $vdd}]

    # input levels of the state before and after the first edge
    set start [expr {$input_edge eq "rise" ? 0 : 1}]
    set before [dict create]
    set after [dict create]
    foreach name [dict get $plan inputs] {
        if {$name eq $pin} {
            dict set before $name $start
            dict set after $name [expr {1 - $start}]
        } else {
            set level [dict get $side $name]
            dict set before $name $level
            dict set after $name $level
        }
    }

    # loads, set once for both edges
    set lines {}
    if {$several} {
        lappend lines "alter cload_$output = [format %.6e $farad]"
        dict for {other value} $others {
            lappend lines "alter cload_$other = [format %.6e $value]"
        }
    } else {
        lappend lines "alter cload = [format %.6e $farad]"
    }

    # first windows and steps from the previous point
    lappend lines "let ramp = [format %.6e $ramp]"
    lappend lines "let window = 2*abs(prev_delay) + 4*prev_slew + ramp + 20p"
    # floor for a point with no close neighbour run before it: 20 kohm into the load
    lappend lines "let floor = 20k*[format %.6e $farad] + ramp"
    lappend lines "if window lt floor" "let window = floor" "end"
    lappend lines "let window1 = stretch*window" "let window2 = stretch*window"
    lappend lines "let step1 = prev_fast/20"
    lappend lines "if step1 lt 0.1p" "let step1 = 0.1p" "end"
    lappend lines "let step2 = step1"
    lappend lines "let t1 = [format %.6e $tedge1]"
    lappend lines "let need1 = 1" "let need2 = 1" "let tries = 0" "let done = 0"
    set other_names {}
    foreach other [dict keys $others] {
        lappend other_names ${other}_level0 ${other}_level1 ${other}_start2 ${other}_level2
    }
    set names1 [list delay1 slew1 supply1 charge1 level0 level1 idle1 peak1 tail1]
    set names2 [list delay2 slew2 supply2 charge2 start2 level2 idle2 peak2 tail2]
    foreach name [list {*}$names1 {*}$names2 {*}$other_names span1 span2] {
        lappend lines "let $name = $missing"
    }

    lappend lines "while done lt 1"
    foreach number {1 2} {
        if {$number == 1} {
            set from $before
            set to $after
            set out_edge $edge
            set in_edge $input_edge
            set in_level [expr {$input_edge eq "rise" ? $in_rise : $in_fall}]
            set first level0
            set names $names1
        } else {
            set from $after
            set to $before
            set out_edge $back
            set in_edge $input_back
            set in_level [expr {$input_back eq "rise" ? $in_rise : $in_fall}]
            set first start2
            set names $names2
        }
        set out_level [expr {$out_edge eq "rise" ? $out_rise : $out_fall}]
        set edge_others [lmap other [dict keys $others] {
            list ${other}_$first ${other}_level$number
        }]
        lappend lines "if need$number gt 0"
        foreach name [list {*}$names {*}[concat {*}$edge_others]] {
            lappend lines "let $name = $missing"
        }
        foreach name [dict get $plan inputs] {
            lappend lines [pwl_line $name [dict get $from $name] [dict get $to $name] \
                               $times $voltages $tedge1 $vdd]
        }
        lappend lines "let tstop = t1 + ramp + window$number"
        lappend lines "tran \$&step$number \$&tstop"

        # delay, transition, levels, supply and input charge
        lappend lines "meas tran delay$number trig v($input) val=$in_level $in_edge=1 targ v($output) val=$out_level $out_edge=1"
        lappend lines {*}[slew_lines slew$number $output $out_edge 0 $lower_rise $upper_rise $lower_fall $upper_fall]
        lappend lines "let probe = tstop - 1p"
        lappend lines "meas tran $first find v($output) at=\$&t1"
        lappend lines "meas tran level$number find v($output) at=\$&probe"
        foreach other [dict keys $others] {
            lappend lines "meas tran ${other}_$first find v($other) at=\$&t1"
            lappend lines "meas tran ${other}_level$number find v($other) at=\$&probe"
        }
        set supply [join [lmap source $power {format "i(%s)" $source}] +]
        lappend lines "let supply_current = -($supply)"
        lappend lines "let supply_size = abs(supply_current)"
        lappend lines "meas tran supply$number integ supply_current from=\$&t1 to=\$&tstop"
        lappend lines "meas tran charge$number integ i(vin_$pin) from=\$&t1 to=\$&tstop"
        lappend lines "meas tran idle$number find supply_current at=\$&t1"
        lappend lines "meas tran peak$number max supply_size from=\$&t1 to=\$&tstop"
        # the mean over the window's last tenth, because trapezoidal steps
        # of tens of ps make the current ring about its value
        lappend lines "let quiet = tstop - window$number/10"
        lappend lines "meas tran tail$number avg supply_current from=\$&quiet to=\$&tstop"

        # Every transient's plot is dropped at once, because ngspice slows as
        # plots pile up, and a vector made in a dropped plot is gone with it.
        # The values live on in the constants plot, where every later let
        # of the point lands.
        set kept [list {*}$names {*}[concat {*}$edge_others]]
        foreach name $kept {
            lappend lines "set keep_$name = \"\$&$name\""
        }
        lappend lines "set keep_span = \"\$&window$number\""
        lappend lines "destroy all"
        foreach name $kept {
            lappend lines "let $name = \$keep_$name"
        }
        lappend lines "let span$number = ramp + \$keep_span"
        lappend lines "end"
    }

    # judge both edges: crossings found, output at its rail, other outputs at
    # a rail and within 0.5 % of their level in the new state's operating
    # point (the other transient's start), supply current back at the new
    # state's leakage, step fine enough
    set band [format %.6g [expr {0.005 * $vdd}]]
    foreach number {1 2} out_edge [list $edge $back] first {level0 start2} other_idle {idle2 idle1} \
            other_start {start2 level0} {
        set names [expr {$number == 1 ? $names1 : $names2}]
        set checks [lmap name $names {format "(%s lt 1e98)" $name}]
        foreach other [dict keys $others] {
            lappend checks "(${other}_$first lt 1e98)" "(${other}_level$number lt 1e98)"
        }
        lappend lines "let found$number = [join $checks { and }]"
        set rail [expr {$out_edge eq "rise" ? "level$number gt $settle_high" : "level$number lt $settle_low"}]
        set rails {}
        foreach other [dict keys $others] {
            set name ${other}_level$number
            lappend rails "(($name lt $settle_low) or ($name gt $settle_high))" \
                [near_test $name ${other}_$other_start $band]
        }
        lappend lines "let settled$number = 0"
        lappend lines "if found$number"
        lappend lines "let settled$number = ($rail)[join [lmap rail $rails {format " and %s" $rail}] {}] and [settle_test tail$number $other_idle peak$number]"
        lappend lines "end"
        lappend lines "let coarse$number = 0"
        lappend lines "if found$number" "if step$number gt slew$number/12" "let coarse$number = 1" "end" "end"
        lappend lines "let need$number = 1"
        lappend lines "if found$number and settled$number and (coarse$number eq 0)" "let need$number = 0" "end"
    }
    lappend lines "if (need1 eq 0) and (need2 eq 0)" "let done = 1" "else"
    lappend lines "let tries = tries + 1"
    lappend lines "if tries gt $retries" "let done = 1" "else"
    foreach number {1 2} {
        lappend lines "if need$number gt 0"
        lappend lines "if coarse$number" "let step$number = slew$number/20" "if step$number lt 0.1p" "let step$number = 0.1p" "end"
        lappend lines "else" "let window$number = 2*window$number" "end"
        lappend lines "end"
    }
    lappend lines "end"
    lappend lines "end"
    lappend lines "end"

    # one line per point, failed values included
    set fields [list delay1 slew1 delay2 slew2 supply1 supply2 charge1 charge2 level0 level1 start2 level2 \
                    span1 span2 {*}$other_names]
    set values {}
    foreach name $fields {
        lappend values "$name=\$&$name"
    }
    lappend lines "if (need1 eq 0) and (need2 eq 0)"
    lappend lines "echo \"@m $id $state $method $kind $i $j ok [join $values { }]\" >> $results"
    lappend lines "let prev_delay = max(abs(delay1), abs(delay2))"
    lappend lines "let prev_slew = max(slew1, slew2)"
    lappend lines "let prev_fast = min(slew1, slew2)"
    lappend lines "else"
    set currents [lmap name {idle1 peak1 tail1 idle2 peak2 tail2} {format "%s=\$&%s" $name $name}]
    lappend lines "echo \"@m $id $state $method $kind $i $j failed [join $values { }] [join $currents { }] settled=\$&settled1,\$&settled2\" >> $results"
    lappend lines "end"
    return $lines
}

# The settle test of one window in ngspice's syntax: the supply current at
# the window's end within current_share of the window's peak from the
# leakage of the state it settles to.
proc ::wearchar::deck::settle_test {tail leak peak} {
    variable current_share
    format "(abs(%s - %s) le %s*%s)" $tail $leak $current_share $peak
}

# A level within band (V) of a reference level, in ngspice's syntax
proc ::wearchar::deck::near_test {value reference band} {
    format "(abs(%s - %s) le %s)" $value $reference $band
}

# Source of one input for one edge, from the operating point of its
# starting level, the edge at tedge1 following the plan's waveform
proc ::wearchar::deck::pwl_line {pin from to times voltages tedge1 vdd} {
    set values [list 0 [format %.6e [expr {$from * $vdd}]]]
    foreach time $times voltage $voltages {
        lappend values [format %.6e [expr {$tedge1 + $time}]] \
            [format %.6e [expr {($from + ($to - $from) * $voltage) * $vdd}]]
    }
    return "alter @vin_$pin\[pwl\] = \[ [join $values { }] \]"
}

proc ::wearchar::deck::slew_lines {name output edge start lower_rise upper_rise lower_fall upper_fall} {
    set delay [expr {$start eq "0" ? "" : "td=\$&$start"}]
    if {$edge eq "rise"} {
        return [list "meas tran $name trig v($output) val=$lower_rise rise=1 $delay targ v($output) val=$upper_rise rise=1 $delay"]
    }
    return [list "meas tran $name trig v($output) val=$upper_fall fall=1 $delay targ v($output) val=$lower_fall fall=1 $delay"]
}

# Leakage: one operating point per input state and variant, the power
# delivered by the supplies and the input sources, and the supplies' own
# current, which the internal energy subtracts over its window. The deck
# runs with gmin 1e-15, so the figure is not masked by the solver's shunts.
proc ::wearchar::deck::leakage_lines {plan} {
    set results [dict get $plan results]
    set power [lmap rail [dict get $plan kit power] {string tolower "i(vsupply_$rail)"}]
    set inputs [dict get $plan inputs]
    set count [llength $inputs]
    set lines {}
    lappend lines "echo \"progress: leakage, [expr {1 << $count}] states\""
    foreach {method number} [dict get $plan variants] {
        lappend lines "alterparam variant=$number"
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set state {}
            set bit [expr {$count - 1}]
            foreach input $inputs {
                set level [expr {($code >> $bit) & 1}]
                lappend lines "alterparam before_$input=$level" "alterparam after_$input=$level"
                lappend state $input=$level
                incr bit -1
            }
            # a cell without inputs has the one state "none"
            if {![llength $state]} {
                lappend state none
            }
            lappend lines "reset" "op"
            set terms [lmap current $power {format "%s*%s" [dict get $plan corner vdd] $current}]
            foreach input $inputs {
                lappend terms "v([node $input])*i(vin_$input)"
            }
            lappend lines "let leakage = -([join $terms +])"
            lappend lines "let leak_supply = -([join $power +])"
            lappend lines "echo \"@leak $method [join $state ,] leakage=\$&leakage supply=\$&leak_supply\" >> $results"
        }
    }
    return $lines
}
