# ---------------------------------------------------------------------------
# verify.tcl : unseen-point accuracy gate
# ---------------------------------------------------------------------------

namespace eval ::wearchar::verify {
    # delays and transitions: 5 % or 2 ps, whichever is larger
    variable bound_pct 5.0
    variable bound_ps  2.0
    # internal energy: 10 % or 0.5 fJ, whichever is larger
    variable power_pct 10.0
    variable power_fj  0.5
    variable timing    {cell_rise cell_fall rise_transition fall_transition}
    variable judged    {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
}

# Allowed error at one measured value of one table kind. time_unit is the
# library's time unit in s; energy_unit its energy unit in J.
proc ::wearchar::verify::allowed {measured kind time_unit {energy_unit ""}} {
    variable bound_pct
    variable bound_ps
    variable power_pct
    variable power_fj
    if {[string match *_power $kind]} {
        if {![string is double -strict $energy_unit] || $energy_unit <= 0} {
            ::wearchar::fail $kind "no energy unit to judge it by"
        }
        set absolute [expr {$power_fj * 1e-15 / $energy_unit}]
        set relative [expr {$power_pct / 100.0 * abs($measured)}]
    } else {
        set absolute [expr {$bound_ps * 1e-12 / $time_unit}]
        set relative [expr {$bound_pct / 100.0 * abs($measured)}]
    }
    expr {max($absolute, $relative)}
}

# Worst point of one table against its unseen measurements. Returns dict
# {ratio R error E measured M table T x1 X x2 Y pass 0/1}, where ratio is
# the error over its allowance (above 1 misses).
proc ::wearchar::verify::worst {index_1 index_2 values rows kind time_unit {energy_unit ""}} {
    set worst ""
    foreach row $rows {
        lassign $row x1 x2 table_kind measured
        if {$table_kind ne $kind} continue
        set predicted [::wearchar::interp::bilinear $index_1 $index_2 $values $x1 $x2]
        set error [expr {abs($predicted - $measured)}]
        set ratio [expr {$error / [allowed $measured $kind $time_unit $energy_unit]}]
        if {$worst eq "" || $ratio > [dict get $worst ratio]} {
            set worst [dict create ratio $ratio error $error measured $measured \
                           table $predicted x1 $x1 x2 $x2]
        }
    }
    if {$worst eq ""} {
        ::wearchar::fail $kind "no unseen point measured"
    }
    dict set worst pass [expr {[dict get $worst ratio] <= 1.0}]
    return $worst
}

# Axes of one table kind: the energy tables may have their own
proc ::wearchar::verify::axes_of {kind index_1 index_2 power_1 power_2} {
    if {[string match *_power $kind]} {
        return [list $power_1 $power_2]
    }
    list $index_1 $index_2
}

# ---------------------------------------------------------------------------
# Arcs and unseen points of a state
# ---------------------------------------------------------------------------

# Timing groups that a cell's function asks for, keyed as lib names them
# (PIN, PIN>OUTPUT in a cell with several outputs, + and - where a pin
# drives the output in both senses): name -> {pin output sense split}.
# A pin that never changes an output has no arc to it, and a cell without
# inputs has none at all.
proc ::wearchar::verify::required {entry} {
    set cell [dict get $entry name]
    lassign [::wearchar::lib::directions $entry] inputs outputs others
    dict for {pin direction} $others {
        ::wearchar::fail "$cell pin $pin" "direction '$direction' has no arcs to judge"
    }
    set outputs [lsort $outputs]
    set required [dict create]
    foreach output $outputs {
        if {![dict exists $entry pins $output function]} {
            ::wearchar::fail "$cell pin $output" "output without a function"
        }
        dict for {pin arc} [::wearchar::func::arcs [dict get $entry pins $output function] $inputs] {
            set id [expr {[llength $outputs] > 1 ? "$pin>$output" : $pin}]
            set groups [::wearchar::lib::groups $id [dict get $arc states]]
            foreach group $groups {
                dict set required [dict get $group name] [dict create pin $pin output $output \
                    sense [dict get $group sense] split [expr {[llength $groups] > 1}]]
            }
        }
    }
    return $required
}

# Every unseen row must read {slew load kind value}, with a judged table
# kind and finite numbers; the first that does not fails.
proc ::wearchar::verify::check_rows {what rows} {
    variable judged
    if {[catch {llength $rows}]} {
        ::wearchar::fail $what "unseen points are not a list"
    }
    foreach row $rows {
        if {[catch {llength $row} count] || $count != 4} {
            ::wearchar::fail $what "unseen point '$row' is not {slew load kind value}"
        }
        lassign $row x1 x2 kind value
        if {$kind ni $judged} {
            ::wearchar::fail $what "unseen point '$row' names no table kind of [join $judged {, }]"
        }
        foreach name {slew load value} number [list $x1 $x2 $value] {
            if {![::wearchar::is_number $number]} {
                ::wearchar::fail $what "unseen point '$row': $name '$number' is not a finite number"
            }
        }
    }
}

# interval of the axis that holds value strictly inside, or -1
proc ::wearchar::verify::interval {axis value} {
    set last [expr {[llength $axis] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        if {$value > [lindex $axis $k] && $value < [lindex $axis $k+1]} {
            return $k
        }
    }
    return -1
}

# Intervals {i j} of a table's grid that hold no unseen point of its kind.
# Every interval of index_1 is crossed with every interval of index_2, the
# last ones included, and a point on a grid line counts for neither side
# because the table meets it without interpolating.
proc ::wearchar::verify::uncovered {what index_1 index_2 rows kind} {
    set axis_1 [::wearchar::interp::axis "$what index_1" $index_1]
    set axis_2 [::wearchar::interp::axis "$what index_2" $index_2]
    set seen [dict create]
    foreach row $rows {
        lassign $row x1 x2 row_kind
        if {$row_kind ne $kind} continue
        set i [interval $axis_1 $x1]
        set j [interval $axis_2 $x2]
        if {$i >= 0 && $j >= 0} {
            dict set seen [list $i $j] 1
        }
    }
    set missing {}
    for {set i 0} {$i < [llength $axis_1] - 1} {incr i} {
        for {set j 0} {$j < [llength $axis_2] - 1} {incr j} {
            if {![dict exists $seen [list $i $j]]} {
                lappend missing [list $i $j]
            }
        }
    }
    return $missing
}

# Report line of a table whose unseen points miss intervals: the first
# four named by index pair and bounds
proc ::wearchar::verify::describe_uncovered {cell label kind index_1 index_2 missing} {
    set total [expr {([llength $index_1] - 1) * ([llength $index_2] - 1)}]
    set named {}
    foreach pair [lrange $missing 0 3] {
        lassign $pair i j
        lappend named [format "%d %d (slew %.5g to %.5g, load %.5g to %.5g)" $i $j \
            [lindex $index_1 $i] [lindex $index_1 $i+1] [lindex $index_2 $j] [lindex $index_2 $j+1]]
    }
    set text [join $named ", "]
    if {[llength $missing] > 4} {
        append text ", and [expr {[llength $missing] - 4}] more"
    }
    format "%-28s %-8s %-16s no unseen point in %d of %d intervals: %s" \
        $cell $label $kind [llength $missing] $total $text
}

# Verify state of one cell and variant: kept arcs with their tables and
# worst unseen errors, and arcs left out with theirs.
proc ::wearchar::verify::cell_state {plan results method library_corner} {
    variable judged
    set time [dict get $plan units time]
    set energy_unit [expr {[dict get $plan units cap] * 1.0}]
    set arcs [dict create]
    set left_out [dict create]
    foreach arc [dict get $plan arcs] {
        set groups [::wearchar::lib::arc_groups $arc]
        foreach group $groups {
            set name [dict get $group name]
            set view [::wearchar::lib::group_arc $arc $group]
            set tables [::wearchar::tables::arc $plan $results $view $method]
            set rows [::wearchar::tables::unseen $plan $results $view $method]
            set index_1 [dict get $arc index_1]
            set index_2 [dict get $arc index_2]
            lassign [::wearchar::tables::power_axes $arc] power_1 power_2
            set worst [dict create]
            set pass 1
            set power_pass 1
            foreach kind $judged {
                lassign [axes_of $kind $index_1 $index_2 $power_1 $power_2] axis_1 axis_2
                set entry [worst $axis_1 $axis_2 [dict get $tables $kind] $rows $kind $time $energy_unit]
                dict set worst $kind $entry
                if {![dict get $entry pass]} {
                    if {[string match *_power $kind]} {
                        set power_pass 0
                    } else {
                        set pass 0
                    }
                }
            }
            set record [dict create pin [dict get $arc pin] output [dict get $arc output] \
                            arc [::wearchar::deck::arc_id $arc] sense [dict get $group sense] \
                            split [expr {[llength $groups] > 1}] \
                            index_1 $index_1 index_2 $index_2 power_1 $power_1 power_2 $power_2 \
                            tables $tables unseen $rows worst $worst power_pass $power_pass]
            if {$pass} {
                dict set arcs $name $record
            } else {
                dict set left_out $name $record
            }
        }
    }
    return [dict create cell [dict get $plan cell] corner $library_corner method $method \
                time_unit $time energy_unit $energy_unit arcs $arcs left_out $left_out]
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# Arc as reports name it: PIN->OUTPUT, with the sense where a pin has a
# timing group per sense
proc ::wearchar::verify::arc_label {name record} {
    if {![dict exists $record pin]} {
        return "$name->[dict get $record output]"
    }
    set label "[dict get $record pin]->[dict get $record output]"
    if {[dict exists $record split] && [dict get $record split]} {
        append label " [string map {_unate ""} [dict get $record sense]]"
    }
    return $label
}

proc ::wearchar::verify::describe {cell label kind entry time_unit {energy_unit ""}} {
    if {[string match *_power $kind]} {
        set size [format "%8.3f fJ" [expr {[dict get $entry error] * $energy_unit / 1e-15}]]
    } else {
        set size [format "%8.3f ps" [expr {[dict get $entry error] * $time_unit / 1e-12}]]
    }
    set pct [expr {[dict get $entry measured] == 0 ? 0.0
                   : 100.0 * [dict get $entry error] / abs([dict get $entry measured])}]
    format "%-28s %-8s %-16s %s %7.2f %%  at slew %.5g load %.5g" \
        $cell $label $kind $size $pct [dict get $entry x1] [dict get $entry x2]
}

# A cell with any timing arc that misses is left out of the library whole,
# so no input of a written cell is without its arcs. Each missing arc
# stands in the pending list as arc:KIT/CORNER/CELL/PIN/OUTPUT, with
# /SENSE after it where the pin has a timing group per sense. An energy
# table that misses leaves out only that arc's internal_power group, which
# stands there as power:KIT/CORNER/CELL/PIN/OUTPUT.
proc ::wearchar::verify::arc_key {kit corner cell pin output {prefix arc} {sense ""}} {
    set key $prefix:$kit/$corner/$cell/$pin/$output
    if {$sense ne ""} {
        append key /$sense
    }
    return $key
}

# pending key of one record
proc ::wearchar::verify::record_key {kit corner cell name record {prefix arc}} {
    set pin [expr {[dict exists $record pin] ? [dict get $record pin] : $name}]
    set sense ""
    if {$prefix eq "arc" && [dict exists $record split] && [dict get $record split]} {
        set sense [dict get $record sense]
    }
    arc_key $kit $corner $cell $pin [dict get $record output] $prefix $sense
}

proc ::wearchar::verify::power_written {record} {
    expr {![dict exists $record power_pass] || [dict get $record power_pass]}
}

proc ::wearchar::verify::written {state} {
    expr {[dict size [dict get $state left_out]] == 0}
}

proc ::wearchar::verify::pending_rows {path} {
    set rows {}
    if {![file exists $path]} {
        ::wearchar::fail $path "pending list not found"
    }
    foreach line [split [::wearchar::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        lappend rows [lindex [regexp -inline {^\S+} $line] 0]
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Delay shift of an aged corner
# ---------------------------------------------------------------------------

# Mean of the rise and fall delay over a cell's arcs at one point per arc
# (pin -> {slew load}), fresh and aged, in ps, with the change. Every arc
# of the aged state must be in the fresh one and have a point.
proc ::wearchar::verify::delay_shift {fresh aged points} {
    set time [dict get $aged time_unit]
    if {[dict get $fresh time_unit] != $time} {
        ::wearchar::fail [dict get $aged cell] "fresh and aged states differ in time unit"
    }
    set sums {0.0 0.0}
    set count 0
    dict for {pin record} [dict get $aged arcs] {
        if {![dict exists $fresh arcs $pin]} {
            ::wearchar::fail [dict get $aged cell] "arc $pin is in the aged state but not in the fresh one"
        }
        if {![dict exists $points $pin]} {
            ::wearchar::fail [dict get $aged cell] "no point given for arc $pin"
        }
        lassign [dict get $points $pin] slew load
        set index 0
        foreach state [list $fresh $aged] {
            set entry [dict get $state arcs $pin]
            foreach kind {cell_rise cell_fall} {
                set value [::wearchar::interp::bilinear [dict get $entry index_1] [dict get $entry index_2] \
                               [dict get $entry tables $kind] $slew $load]
                lset sums $index [expr {[lindex $sums $index] + $value * $time / 1e-12}]
            }
            incr index
        }
        incr count 2
    }
    if {!$count} {
        ::wearchar::fail [dict get $aged cell] "no arc written, so no delay shift"
    }
    lassign [lmap sum $sums {expr {$sum / $count}}] before after
    dict create fresh $before aged $after change [expr {$after - $before}] \
        percent [expr {$before != 0.0 ? 100.0 * ($after - $before) / abs($before) : 0.0}]
}

# The kit's middle slew and load of every arc of a cell: the middle entry
# of the kit's own index values
# pins: arc name -> output, or arc name -> {pin output}
proc ::wearchar::verify::kit_middles {kit cell pins} {
    set entry [::wearchar::liberty::read_cell [::wearchar::kit::liberty_of $kit $cell] $cell]
    set points [dict create]
    dict for {name target} $pins {
        if {[llength $target] == 2} {
            lassign $target pin output
        } else {
            lassign [list $name $target] pin output
        }
        lassign [::wearchar::lib::kit_index $entry $output $pin] index_1 index_2
        dict set points $name [list [lindex $index_1 [expr {[llength $index_1] / 2}]] \
                                   [lindex $index_2 [expr {[llength $index_2] / 2}]]]
    }
    return $points
}

proc ::wearchar::cmd_verify {args} {
    set settings [options verify $args {-corner "" -kit sky130_fd_sc_hd -work "" -pending ""}]
    # the repository's own list, wherever the command is typed
    if {[dict get $settings -pending] eq ""} {
        dict set settings -pending [file join $::wearchar::root signoff pending]
    }
    set corner [dict get $settings -corner]
    set kitname [dict get $settings -kit]
    if {$corner eq ""} {
        usage -corner "needs a corner name"
    }
    set kit [kit::load $kitname]
    cells::refuse_study $kit "timing arcs"
    set dir [file join [work] lib $kitname $corner]
    set files [lsort [glob -nocomplain -directory $dir *.tcl]]
    if {![llength $files]} {
        fail $dir "no library state for corner $corner; run 'wearchar lib -corner ...' first"
    }
    set pending [verify::pending_rows [dict get $settings -pending]]

    set lines [list "unseen-point gate, $kitname $corner, bound $verify::bound_pct % or $verify::bound_ps ps\
        (delay, transition), $verify::power_pct % or $verify::power_fj fJ (internal energy)"]
    set misses 0
    set worst_ratio [dict create]
    set worst_line [dict create]
    set expected {}
    foreach path $files {
        set state [read_state $path]
        set cell [dict get $state cell]
        set time [dict get $state time_unit]
        if {![dict exists $state energy_unit]} {
            fail $path "no energy_unit; the state was written before the power gate, run 'wearchar lib' again"
        }
        set energy_unit [dict get $state energy_unit]
        set written [verify::written $state]

        # every arc of the cell's function, kept or left out
        set liberty [kit::liberty_of $kit $cell]
        set required [verify::required [liberty::read_cell $liberty $cell]]
        dict for {name need} $required {
            if {![dict exists $state arcs $name] && ![dict exists $state left_out $name]} {
                lappend lines "MISS  $cell pin [dict get $need pin]: no [verify::arc_label $name $need] arc in the state, kept or left out"
                incr misses
            }
        }
        foreach name [concat [dict keys [dict get $state arcs]] [dict keys [dict get $state left_out]]] {
            if {![dict exists $required $name]} {
                lappend lines "MISS  $cell arc $name: not an arc of the cell's function in [file tail $liberty]"
                incr misses
            }
        }

        dict for {pin record} [dict get $state arcs] {
            set label [verify::arc_label $pin $record]
            if {![dict exists $record unseen]} {
                fail $path "$cell $label: no unseen points"
            }
            verify::check_rows "$path: $cell $label" [dict get $record unseen]
            foreach kind $verify::judged {
                if {![dict exists $record tables $kind]} {
                    fail $path "$cell $pin: no $kind table"
                }
                set power_1 [expr {[dict exists $record power_1] ? [dict get $record power_1] : [dict get $record index_1]}]
                set power_2 [expr {[dict exists $record power_2] ? [dict get $record power_2] : [dict get $record index_2]}]
                lassign [verify::axes_of $kind [dict get $record index_1] [dict get $record index_2] \
                             $power_1 $power_2] axis_1 axis_2
                # a table judged on part of its grid gets no ok line
                set missing [verify::uncovered "$path: $cell $label $kind" $axis_1 $axis_2 [dict get $record unseen] $kind]
                set short [llength $missing]
                if {$short} {
                    lappend lines "MISS  [verify::describe_uncovered $cell $label $kind $axis_1 $axis_2 $missing]"
                    incr misses
                    if {![llength [lsearch -all -exact -index 2 [dict get $record unseen] $kind]]} continue
                }
                set entry [verify::worst $axis_1 $axis_2 \
                    [dict get $record tables $kind] [dict get $record unseen] $kind $time $energy_unit]
                set line [verify::describe $cell $label $kind $entry $time $energy_unit]
                if {!$written} {
                    if {!$short} {
                        lappend lines "cell left out, arc passes: $line"
                    }
                    continue
                }
                if {[string match *_power $kind] && ![verify::power_written $record]} {
                    if {![dict get $entry pass]} {
                        lappend lines "left out: $line"
                    }
                    continue
                }
                if {![dict get $entry pass]} {
                    lappend lines "MISS  $line"
                    incr misses
                } elseif {!$short} {
                    lappend lines "ok    $line"
                }
                if {![dict exists $worst_ratio $kind] || [dict get $entry ratio] > [dict get $worst_ratio $kind]} {
                    dict set worst_ratio $kind [dict get $entry ratio]
                    dict set worst_line $kind $line
                }
            }
        }
        dict for {pin record} [dict get $state arcs] {
            if {!$written || [verify::power_written $record]} continue
            set key [verify::record_key $kitname $corner $cell $pin $record power]
            if {$key in $expected} continue
            lappend expected $key
            if {$key ni $pending} {
                lappend lines "MISS  $key: its energy tables are left out of the library but it is not listed in [dict get $settings -pending]"
                incr misses
            }
        }
        dict for {pin record} [dict get $state left_out] {
            set key [verify::record_key $kitname $corner $cell $pin $record]
            lappend expected $key
            foreach kind $verify::judged {
                set entry [dict get $record worst $kind]
                if {![dict get $entry pass]} {
                    lappend lines "left out: [verify::describe $cell [verify::arc_label $pin $record] $kind $entry $time $energy_unit]"
                }
            }
            if {$key ni $pending} {
                lappend lines "MISS  $key is left out of the library but not listed in [dict get $settings -pending]"
                incr misses
            }
        }
    }

    # a row for an arc that is now written is stale
    foreach key $pending {
        if {([string match "arc:$kitname/$corner/*" $key] || [string match "power:$kitname/$corner/*" $key])
            && $key ni $expected} {
            lappend lines "MISS  $key stands in [dict get $settings -pending] but the arc is written or gone"
            incr misses
        }
    }
    foreach kind $verify::judged {
        if {[dict exists $worst_line $kind]} {
            lappend lines "worst: [dict get $worst_line $kind]"
        }
    }

    set report [join $lines \n]
    if {$misses} {
        return -code error -errorcode {WEARCHAR FAIL verify} "$report\nwearchar: verify: $misses misses"
    }
    return $report
}

# Mean delay change of every written cell of an aged corner against the
# fresh corner at its temperature, at the kit's middle slew and load
# A library state must record the netlist its cell was simulated from,
# and that netlist must be the cell's current one
proc ::wearchar::verify::check_netlist {path state current} {
    if {![dict exists $state netlist]} {
        ::wearchar::fail $path "no netlist record; the state was written before netlists were recorded, run 'wearchar lib' again"
    }
    if {[dict get $state netlist] ne $current} {
        ::wearchar::fail $path "stale: the netlist of [dict get $state cell] changed after the state was written; run 'wearchar lib -corner [dict get $state corner]' again"
    }
}

proc ::wearchar::cmd_delays {args} {
    set settings [options delays $args {-corner "" -kit sky130_fd_sc_hd -work ""}]
    set corner [dict get $settings -corner]
    set kitname [dict get $settings -kit]
    if {$corner eq ""} {
        usage -corner "needs an aged corner name"
    }
    set kit [kit::load $kitname]
    set parsed [lib::corner $corner $kit]
    if {[dict get $parsed fresh]} {
        usage -corner "'$corner' is a fresh corner; name an aged one"
    }
    cells::refuse_study $kit "timing arcs"
    set fresh_corner fresh_[dict get $parsed temp_name]
    set dir [file join [work] lib $kitname $corner]
    set files [lsort [glob -nocomplain -directory $dir *.tcl]]
    if {![llength $files]} {
        fail $dir "no library state for corner $corner; run 'wearchar lib -corner ...' first"
    }
    set lines [list "delay shift, $kitname $corner against $fresh_corner: mean of rise and fall delay over each cell's arcs at the kit's middle slew and load"]
    foreach path $files {
        set aged [read_state $path]
        set cell [dict get $aged cell]
        if {![dict size [dict get $aged arcs]] && ![dict size [dict get $aged left_out]]} {
            lappend lines "$cell: no timing arcs, no shift"
            continue
        }
        if {![verify::written $aged]} {
            lappend lines "$cell: left out of the library, no shift"
            continue
        }
        set fresh_path [file join [work] lib $kitname $fresh_corner $cell.tcl]
        set fresh [read_state $fresh_path]
        set current [cells::netlist_record $kit $cell]
        foreach {file state} [list $path $aged $fresh_path $fresh] {
            verify::check_netlist $file $state $current
        }
        set pins [dict map {name record} [dict get $aged arcs] {
            list [expr {[dict exists $record pin] ? [dict get $record pin] : $name}] [dict get $record output]
        }]
        set shift [verify::delay_shift $fresh $aged [verify::kit_middles $kit $cell $pins]]
        lappend lines [format "%-28s %9.3f ps fresh %9.3f ps aged %+8.3f ps %+7.2f %%" \
            $cell [dict get $shift fresh] [dict get $shift aged] [dict get $shift change] [dict get $shift percent]]
    }
    join $lines \n
}
