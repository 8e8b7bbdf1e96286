# ---------------------------------------------------------------------------
# refine.tcl : index grid refinement run
# ---------------------------------------------------------------------------

namespace eval ::wearchar::refine {
    variable cap 10
    variable kinds {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    variable timing {cell_rise cell_fall rise_transition fall_transition}
    variable power {rise_power fall_power}
}

proc ::wearchar::refine::midpoints {axis} {
    ::wearchar::interp::midpoints $axis
}

# Points a pass needs: the grid, and the midpoint of every interval of
# each axis on every grid line of the other.
proc ::wearchar::refine::needed {index_1 index_2} {
    set points {}
    foreach slew $index_1 {
        foreach load $index_2 {
            lappend points [list $slew $load]
        }
    }
    foreach slew [midpoints $index_1] {
        foreach load $index_2 {
            lappend points [list $slew $load]
        }
    }
    foreach slew $index_1 {
        foreach load [midpoints $index_2] {
            lappend points [list $slew $load]
        }
    }
    return $points
}

proc ::wearchar::refine::key {slew load} {
    format "%.9g %.9g" $slew $load
}

# Worst value over the sensitising states at one cached point, per table
# kind, in library units. load is in library units. Timing takes the
# states of the arc's sense where it names them, energy every state.
proc ::wearchar::refine::values {plan results arc method number column load} {
    set time [dict get $plan units time]
    set cap [dict get $plan units cap]
    set derate [dict get $plan thresholds derate]
    set vdd [dict get $plan corner vdd]
    set values [dict create]
    foreach edge {rise fall} {
        set worst [::wearchar::tables::worst $results $arc $method check $number $column $edge $vdd [expr {$load * $cap}]]
        dict set values cell_$edge [expr {[dict get $worst delay] / $time}]
        dict set values ${edge}_transition [expr {[dict get $worst slew] / $derate / $time}]
        set worst [::wearchar::tables::worst $results [dict remove $arc members] $method check $number $column \
                       $edge $vdd [expr {$load * $cap}]]
        dict set values ${edge}_power [expr {[dict get $worst energy] / $cap}]
    }
    return $values
}

# Miss of linear interpolation at a midpoint, over half the gate's bound
# of the table kind.
proc ::wearchar::refine::ratio {low high measured kind time_unit energy_unit} {
    set predicted [expr {0.5 * ($low + $high)}]
    set allowed [expr {0.5 * [::wearchar::verify::allowed $measured $kind $time_unit $energy_unit]}]
    expr {abs($predicted - $measured) / $allowed}
}

# Worst ratio of each interval of one axis, over corners, variants and
# the table kinds given (all six by default). lookup: list of variant and
# {time T energy E values {key -> kind values}}.
proc ::wearchar::refine::interval_ratios {index_1 index_2 lookup axis {kinds ""}} {
    if {$kinds eq ""} {
        set kinds $::wearchar::refine::kinds
    }
    set ratios {}
    if {$axis == 1} {
        set along $index_1
        set across $index_2
    } else {
        set along $index_2
        set across $index_1
    }
    for {set k 0} {$k < [llength $along] - 1} {incr k} {
        set low [lindex $along $k]
        set high [lindex $along $k+1]
        set middle [expr {0.5 * ($low + $high)}]
        set worst 0.0
        foreach other $across {
            if {$axis == 1} {
                set keys [list [key $low $other] [key $high $other] [key $middle $other]]
            } else {
                set keys [list [key $other $low] [key $other $high] [key $other $middle]]
            }
            foreach {variant entry} $lookup {
                set time [dict get $entry time]
                set energy [dict get $entry energy]
                lassign [lmap name $keys {dict get $entry values $name}] a b m
                foreach kind $kinds {
                    set r [ratio [dict get $a $kind] [dict get $b $kind] [dict get $m $kind] $kind $time $energy]
                    set worst [expr {max($worst, $r)}]
                }
            }
        }
        lappend ratios $worst
    }
    return $ratios
}

# Insert the midpoints of the worst failing intervals, as many as the cap
# allows. Returns the new axis.
proc ::wearchar::refine::insert {axis ratios} {
    variable cap
    set room [expr {$cap - [llength $axis]}]
    set failing {}
    set k 0
    foreach r $ratios {
        if {$r > 1.0} {
            lappend failing [list $k $r]
        }
        incr k
    }
    set chosen [lrange [lsort -real -decreasing -index 1 $failing] 0 [expr {$room - 1}]]
    set result $axis
    foreach item $chosen {
        set k [lindex $item 0]
        lappend result [expr {0.5 * ([lindex $axis $k] + [lindex $axis $k+1])}]
    }
    return [lsort -real $result]
}

proc ::wearchar::cmd_refine {args} {
    set settings [options refine $args \
        {-corners {fresh_typ cabin_end_hot_powerlaw} -cells "" -kit "" -work "" -out ""}]
    set study [cells::load]
    set kitname [dict get $settings -kit]
    if {$kitname eq ""} {
        set kitname [dict get $study kit]
    }
    set kit [kit::load $kitname]
    set cells [refine::chosen [dict get $study cells] [dict get $settings -cells]]
    cells::refuse_sequential $kit $cells "timing arcs"
    # aged corners of one mission and temperature share their decks
    set corners [lib::group [lmap name [dict get $settings -corners] {lib::corner $name $kit}]]
    set header [liberty::read_header [lindex [dict get $kit liberty_typical] 0]]

    # the committed entries are read first, so a garbled file stops the run
    set base [file join [dict get $kit dir] grids.tcl]
    set old ""
    if {[file exists $base]} {
        set old [read_file $base]
        refine::parse_file $base $old
    }

    # start from the kit's own index values
    set grids [dict create]
    foreach cell $cells {
        set entry [liberty::read_cell [kit::liberty_of $kit $cell] $cell]
        set plan [lib::plan $kit $cell [lindex $corners 0] {fresh 0} $header "" build {}]
        if {![llength [dict get $plan arcs]]} {
            if {[dict get $settings -cells] ne ""} {
                usage -cells "$cell has no timing arcs to refine"
            }
            progress "$cell has no timing arcs, so it gets no grid"
            continue
        }
        foreach arc [dict get $plan arcs] {
            set id [deck::arc_id $arc]
            lassign [lib::kit_index $entry [dict get $arc output] [dict get $arc pin]] index_1 index_2
            dict set grids $cell $id [dict create index_1 $index_1 index_2 $index_2 \
                power_1 $index_1 power_2 $index_2 done 0 power_done 0 \
                first [list fresh [dict get [lindex [lib::arc_groups $arc] 0] name]]]
        }
    }

    # cache: corner -> cell -> arc -> {variant group} -> {time T values {key -> kind values}}
    set cache [dict create]
    set pass 0
    while 1 {
        incr pass
        set prepared {}
        set numbers [dict create]
        foreach corner $corners {
            set overrides [dict create]
            dict for {cell pins} $grids {
                dict for {pin grid} $pins {
                    if {[dict get $grid done] && [dict get $grid power_done]} continue
                    set points {}
                    set number 0
                    # by slew, then load, so each transient starts from a close neighbour
                    set wanted [lsort -unique [concat \
                        [refine::needed [dict get $grid index_1] [dict get $grid index_2]] \
                        [refine::needed [dict get $grid power_1] [dict get $grid power_2]]]]
                    set wanted [lsort -real -index 0 [lsort -real -index 1 $wanted]]
                    set row ""
                    foreach point $wanted {
                        lassign $point slew load
                        set name [refine::key $slew $load]
                        if {[dict exists $cache [dict get $corner name] $cell $pin [dict get $grid first] values $name]} continue
                        set column [expr {$slew eq $row ? $column + 1 : 0}]
                        set row $slew
                        lappend points [list check $number $column $slew $load]
                        dict set numbers [dict get $corner name] $cell $pin $number [list $name $column]
                        incr number
                    }
                    if {[llength $points]} {
                        dict set overrides $cell $pin $points
                    }
                }
            }
            if {![dict size $overrides]} continue
            set run [file join [runs] refine $kitname [dict get $corner name] pass$pass]
            lappend prepared [lib::prepare $kit [dict keys $overrides] $corner $overrides $run]
        }
        set active [llength $prepared]
        if {$active} {
            progress "refinement pass $pass"
            lib::run $prepared
        }
        foreach item $prepared {
            set corner_name [dict get $item name]
            foreach {cell plan results signoff} [lib::collect $item] {
                foreach arc [dict get $plan arcs] {
                    set pin [deck::arc_id $arc]
                    if {![dict exists $numbers $corner_name $cell $pin]} continue
                    foreach {method number} [dict get $plan variants] {
                        foreach group [lib::arc_groups $arc] {
                            set variant [list $method [dict get $group name]]
                            set view [lib::group_arc $arc $group]
                            dict set cache $corner_name $cell $pin $variant time [dict get $plan units time]
                            dict set cache $corner_name $cell $pin $variant energy [dict get $plan units cap]
                            dict for {index entry} [dict get $numbers $corner_name $cell $pin] {
                                lassign $entry name column
                                dict set cache $corner_name $cell $pin $variant values $name \
                                    [refine::values $plan $results $view $method $index $column [lindex $name 1]]
                            }
                        }
                    }
                }
            }
        }
        if {!$active && $pass > 1} break

        # insert where interpolation misses: timing tables on their axes,
        # energy tables on theirs
        set changed 0
        dict for {cell pins} $grids {
            dict for {pin grid} $pins {
                set lookup {}
                foreach corner $corners {
                    set name [dict get $corner name]
                    dict for {variant entry} [dict get $cache $name $cell $pin] {
                        lappend lookup $name/[join $variant /] $entry
                    }
                }
                foreach {axes done kinds label} {
                    {index_1 index_2} done timing timing
                    {power_1 power_2} power_done power energy
                } {
                    if {[dict get $grid $done]} continue
                    lassign $axes first second
                    set kind_list [set refine::$kinds]
                    set index_1 [dict get $grid $first]
                    set index_2 [dict get $grid $second]
                    set ratios_1 [refine::interval_ratios $index_1 $index_2 $lookup 1 $kind_list]
                    set ratios_2 [refine::interval_ratios $index_1 $index_2 $lookup 2 $kind_list]
                    set new_1 [refine::insert $index_1 $ratios_1]
                    set new_2 [refine::insert $index_2 $ratios_2]
                    set worst [list [format %.2f [tcl::mathfunc::max {*}$ratios_1]] \
                                    [format %.2f [tcl::mathfunc::max {*}$ratios_2]]]
                    if {$new_1 eq $index_1 && $new_2 eq $index_2} {
                        dict set grid $done 1
                    } else {
                        dict set grid $first $new_1
                        dict set grid $second $new_2
                        set changed 1
                        # both axes full: nothing more can be inserted
                        if {[llength $new_1] >= $refine::cap && [llength $new_2] >= $refine::cap} {
                            dict set grid $done 1
                            set worst [lmap value $worst {format "%s before the last insertion" $value}]
                        }
                    }
                    dict set grid worst_$label $worst
                    progress "$cell $pin $label: [llength $new_1] by [llength $new_2] points, worst midpoint miss [join $worst {, }] of half the bound"
                }
                dict set grids $cell $pin $grid
            }
        }
        if {!$changed} break
    }

    # the new entries replace their cells' old ones; every other entry
    # and its comment lines are copied unchanged
    set entries [dict create]
    dict for {cell pins} $grids {
        dict set entries $cell [refine::entry $cell $pins]
    }
    set command "wearchar refine -corners [list [dict get $settings -corners]]"
    if {[dict get $settings -cells] ne ""} {
        append command " -cells [list [dict get $settings -cells]]"
    }
    set path [dict get $settings -out]
    if {$path eq ""} {
        set path $base
    }
    write_file $path [refine::merge $base $old $command $pass $entries]
    return $path
}

# ---------------------------------------------------------------------------
# Grid file
# ---------------------------------------------------------------------------

# Cells to refine: the cell set, or the cells named, each of which must
# be in the cell set.
proc ::wearchar::refine::chosen {study named} {
    if {$named eq ""} {
        return $study
    }
    if {[catch {llength $named}]} {
        ::wearchar::usage -cells "'$named' is not a list of cell names"
    }
    set chosen {}
    foreach cell $named {
        if {$cell ni $study} {
            ::wearchar::usage -cells "'$cell' is not in the cell set; accepted: [join $study {, }]"
        }
        if {$cell ni $chosen} {
            lappend chosen $cell
        }
    }
    return $chosen
}

# Comment lines and entry line of one refined cell: {misses LINES body LINE}
proc ::wearchar::refine::entry {cell pins} {
    set misses {}
    dict for {pin grid} $pins {
        foreach label {timing energy} {
            lassign [dict get $grid worst_$label] first second
            lappend misses "#   $cell $pin $label axis 1 $first, axis 2 $second"
        }
    }
    set body [dict create]
    dict for {pin grid} $pins {
        set axes [dict create \
            index_1 [lmap value [dict get $grid index_1] {format %.7g $value}] \
            index_2 [lmap value [dict get $grid index_2] {format %.7g $value}]]
        if {[dict get $grid power_1] ne [dict get $grid index_1]
            || [dict get $grid power_2] ne [dict get $grid index_2]} {
            dict set axes power_1 [lmap value [dict get $grid power_1] {format %.7g $value}]
            dict set axes power_2 [lmap value [dict get $grid power_2] {format %.7g $value}]
        }
        dict set body $pin $axes
    }
    dict create misses $misses body [list $cell $body]
}

# A grid file split into its runs ({command passes cells} each), each
# cell's comment lines and each cell's entry line, all kept as written.
# The older header of a single run ("Generated by 'COMMAND'" then "in N
# passes.") is read as one run that made every entry. Any other line
# fails, naming the file and the line.
proc ::wearchar::refine::parse_file {path text} {
    set runs {}
    set misses [dict create]
    set entries [dict create]
    set order {}
    set single ""
    set number 0
    set lines [split $text \n]
    foreach line $lines {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [regexp {^#\s*-+$} $trimmed]
            || $trimmed in {
                "# grids.tcl : refined index values, generated file"
                "# Generated by wearchar refine. Do not edit; run the refinement again instead."
                "# Runs and the cells whose entries they made:"
                "# Worst midpoint miss per arc, as a share of half the unseen-point bound:"
            }} {
            continue
        }
        if {[regexp {^#\s+'(wearchar refine [^']*)' in (\d+) passes: (.+)$} $trimmed -> command passes cells]} {
            lappend runs [list $command $passes [regexp -all -inline {\S+} $cells]]
        } elseif {[regexp {^# Generated by '(wearchar refine [^']*)'$} $trimmed -> command]} {
            set single $command
        } elseif {$single ne "" && [regexp {^# in (\d+) passes\. Do not edit; run the refinement again instead\.$} $trimmed -> passes]} {
            set single [list $single $passes]
        } elseif {[regexp {^#\s+(\S+) \S+ (?:timing|energy) axis 1 } $trimmed -> cell]} {
            dict lappend misses $cell $line
        } elseif {![string match #* $trimmed]} {
            if {[catch {llength $trimmed} count] || $count != 2} {
                ::wearchar::fail $path "line $number is not a cell and its grid: $trimmed"
            }
            set cell [lindex $trimmed 0]
            if {[dict exists $entries $cell]} {
                ::wearchar::fail $path "line $number: $cell has a second entry"
            }
            ::wearchar::lib::check_grids $path $trimmed
            dict set entries $cell $line
            lappend order $cell
        } else {
            ::wearchar::fail $path "line $number not understood: $trimmed"
        }
    }

    # every entry made by exactly one run, every run's cells present
    set claimed {}
    foreach run $runs {
        foreach cell [lindex $run 2] {
            if {$cell in $claimed} {
                ::wearchar::fail $path "$cell is named by two runs"
            }
            if {![dict exists $entries $cell]} {
                ::wearchar::fail $path "a run names $cell, which has no entry"
            }
            lappend claimed $cell
        }
    }
    if {[llength $single] == 2} {
        set rest [lmap cell $order {if {$cell in $claimed} continue; set cell}]
        if {[llength $rest]} {
            lappend runs [list {*}$single $rest]
            lappend claimed {*}$rest
        }
    } elseif {$single ne ""} {
        ::wearchar::fail $path "the header names a run without its passes"
    }
    foreach cell $order {
        if {$cell ni $claimed} {
            ::wearchar::fail $path "no run names the entry of $cell"
        }
    }
    dict for {cell kept} $misses {
        if {![dict exists $entries $cell]} {
            ::wearchar::fail $path "comment lines of $cell, which has no entry"
        }
    }
    dict create runs $runs misses $misses entries $entries order $order
}

# Text of the grid file after one run: old entries of the cells refined
# now are replaced in place, new cells follow, and every other line of an
# entry is copied as it was.
proc ::wearchar::refine::merge {path old command passes entries} {
    set previous [dict create runs {} misses {} entries {} order {}]
    if {$old ne ""} {
        set previous [parse_file $path $old]
    }
    set refined [dict keys $entries]
    set runs {}
    foreach run [dict get $previous runs] {
        lassign $run run_command run_passes run_cells
        set kept [lmap cell $run_cells {if {$cell in $refined} continue; set cell}]
        if {[llength $kept]} {
            lappend runs [list $run_command $run_passes $kept]
        }
    }
    if {[llength $refined]} {
        lappend runs [list $command $passes $refined]
    }
    set order [dict get $previous order]
    foreach cell $refined {
        if {$cell ni $order} {
            lappend order $cell
        }
    }

    set lines [list \
        "# -------------------------------------------------------------------------" \
        "# grids.tcl : refined index values, generated file" \
        "# -------------------------------------------------------------------------" \
        "# Generated by wearchar refine. Do not edit; run the refinement again instead." \
        "# Runs and the cells whose entries they made:"]
    foreach run $runs {
        lassign $run run_command run_passes run_cells
        lappend lines "#   '$run_command' in $run_passes passes: [join $run_cells { }]"
    }
    lappend lines "# Worst midpoint miss per arc, as a share of half the unseen-point bound:"
    foreach cell $order {
        if {[dict exists $entries $cell]} {
            lappend lines {*}[dict get $entries $cell misses]
        } elseif {[dict exists $previous misses $cell]} {
            lappend lines {*}[dict get $previous misses $cell]
        }
    }
    foreach cell $order {
        if {[dict exists $entries $cell]} {
            lappend lines [dict get $entries $cell body]
        } else {
            lappend lines [dict get $previous entries $cell]
        }
    }
    return "[join $lines \n]\n"
}
