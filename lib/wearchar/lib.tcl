# ---------------------------------------------------------------------------
# lib.tcl : corners, timing runs and Liberty output
# ---------------------------------------------------------------------------

namespace eval ::wearchar::lib {
    variable temperatures {cold -40 typ 25 hot 125}
    variable built_methods {powerlaw logmsa cet}
    # first input edge, after the operating point
    variable tedge1 10e-12
    variable options "reltol=1e-4 gmin=1e-15"
}

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# MISSION_TIME_TEMP[_METHOD]; fresh_TEMP for the unaged cells. A name
# without METHOD means cet.
proc ::wearchar::lib::corner {name kit} {
    variable temperatures
    variable built_methods
    set temps [join [dict keys $temperatures] |]
    set vdd [dict get $kit vdd]
    if {[regexp "^fresh_($temps)\$" $name -> temp]} {
        return [dict create name $name fresh 1 temp [dict get $temperatures $temp] \
                    temp_name $temp vdd $vdd mission "" method fresh]
    }
    if {![regexp "^(\[A-Za-z0-9\]+)_end_($temps)(?:_(\[a-z\]+))?\$" $name -> mission temp method]} {
        ::wearchar::usage -corner "'$name' is not a corner name; accepted: fresh_TEMP or MISSION_end_TEMP\[_METHOD\], TEMP cold, typ or hot, METHOD powerlaw, logmsa or cet"
    }
    if {$method eq ""} {
        set method cet
    }
    if {$method ni {powerlaw logmsa cet}} {
        ::wearchar::usage -corner "unknown method '$method' in '$name'; accepted: powerlaw, logmsa, cet"
    }
    if {$method ni $built_methods} {
        ::wearchar::not_built $method
    }
    return [dict create name $name fresh 0 temp [dict get $temperatures $temp] \
                temp_name $temp vdd $vdd mission $mission method $method]
}

# ---------------------------------------------------------------------------
# Header facts
# ---------------------------------------------------------------------------

proc ::wearchar::lib::unit_scale {text what} {
    if {![regexp -nocase {^\s*([0-9.eE+-]+)\s*([a-z]*)\s*$} $text -> number unit]
        || ![string is double -strict $number]} {
        ::wearchar::fail $what "unit '$text' not understood"
    }
    set prefixes {"" 1 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set unit [string tolower $unit]
    foreach base {s f v a w ohm} {
        if {[string match *$base $unit]} {
            set prefix [string range $unit 0 end-[string length $base]]
            if {[dict exists $prefixes $prefix]} {
                return [expr {$number * [dict get $prefixes $prefix]}]
            }
        }
    }
    ::wearchar::fail $what "unit '$text' not understood"
}

proc ::wearchar::lib::header_facts {header} {
    set attributes [dict get $header attributes]
    set need {
        in_rise    input_threshold_pct_rise
        in_fall    input_threshold_pct_fall
        out_rise   output_threshold_pct_rise
        out_fall   output_threshold_pct_fall
        lower_rise slew_lower_threshold_pct_rise
        upper_rise slew_upper_threshold_pct_rise
        lower_fall slew_lower_threshold_pct_fall
        upper_fall slew_upper_threshold_pct_fall
        derate     slew_derate_from_library
    }
    set thresholds [dict create]
    foreach {key attribute} $need {
        if {![dict exists $attributes $attribute]} {
            ::wearchar::fail $attribute "missing from the kit header"
        }
        dict set thresholds $key [dict get $attributes $attribute]
    }
    set time [unit_scale [dict get $attributes time_unit] time_unit]
    set load [dict get $header complex capacitive_load_unit]
    set cap [expr {[lindex $load 0] * [unit_scale 1[lindex $load 1] capacitive_load_unit]}]
    set leakage [unit_scale [dict get $attributes leakage_power_unit] leakage_power_unit]
    return [dict create thresholds $thresholds \
                units [dict create time $time cap $cap leakage $leakage]]
}

# ---------------------------------------------------------------------------
# Grids
# ---------------------------------------------------------------------------

# Index values of one arc: the committed refined grid where there is one,
# else the kit's own index values for that cell and pin.
proc ::wearchar::lib::grids {kit} {
    set path [file join [dict get $kit dir] grids.tcl]
    if {![file exists $path]} {
        return {}
    }
    set text {}
    foreach line [split [::wearchar::read_file $path] \n] {
        if {![string match #* [string trim $line]]} {
            append text $line \n
        }
    }
    check_grids $path $text
}

# Entries of a grid file without its comment lines; path names the file
# in errors.
proc ::wearchar::lib::check_grids {path text} {
    if {[catch {dict size $text}]} {
        ::wearchar::fail $path "garbled grid file"
    }
    dict for {cell pins} $text {
        if {[catch {dict size $pins}]} {
            ::wearchar::fail $path "garbled grid file at $cell"
        }
        dict for {pin axes} $pins {
            if {[catch {dict keys $axes} keys]
                || [lsort $keys] ni {{index_1 index_2} {index_1 index_2 power_1 power_2}}} {
                ::wearchar::fail $path "$cell $pin needs index_1 and index_2, and power_1 with power_2 where the energy tables have axes of their own"
            }
            dict for {name values} $axes {
                if {[llength $values] < 2 || [lsort -real $values] ne $values
                    || [llength [lsort -unique -real $values]] != [llength $values]} {
                    ::wearchar::fail $path "$cell $pin $name is not a rising list of two values or more"
                }
            }
        }
    }
    return $text
}

proc ::wearchar::lib::kit_index {entry output pin} {
    foreach timing [dict get $entry pins $output timing] {
        if {[dict get $timing related_pin] ne $pin} continue
        dict for {kind table} [dict get $timing tables] {
            if {$kind in {cell_rise cell_fall}} {
                return [list [dict get $table index_1] [dict get $table index_2] [dict get $table template]]
            }
        }
    }
    ::wearchar::fail "[dict get $entry name] $pin" "the kit has no timing table for $pin to $output"
}

# Grid rows and unseen rows interleaved by slew, so each transient's step
# and window start from a close neighbour.
proc ::wearchar::lib::points {index_1 index_2 {grid grid} {unseen unseen}} {
    set thirds_1 [::wearchar::interp::one_third $index_1]
    set thirds_2 [::wearchar::interp::one_third $index_2]
    set points {}
    set i 0
    foreach slew $index_1 {
        set j 0
        foreach load $index_2 {
            lappend points [list $grid $i $j $slew $load]
            incr j
        }
        if {$i < [llength $thirds_1]} {
            set j 0
            foreach load $thirds_2 {
                lappend points [list $unseen $i $j [lindex $thirds_1 $i] $load]
                incr j
            }
        }
        incr i
    }
    return $points
}

# Points of energy axes of their own (kinds pgrid and punseen). One that
# lies on a timing point is not run again: the alias maps its kind and
# indices to that point's. Returns {points alias}.
proc ::wearchar::lib::energy_points {timing power_1 power_2} {
    set at [dict create]
    foreach point $timing {
        lassign $point kind i j slew load
        dict set at [format "%.9g %.9g" $slew $load] [list $kind $i $j]
    }
    set points {}
    set alias [dict create]
    foreach point [points $power_1 $power_2 pgrid punseen] {
        lassign $point kind i j slew load
        set where [format "%.9g %.9g" $slew $load]
        if {[dict exists $at $where]} {
            dict set alias [list $kind $i $j] [dict get $at $where]
        } else {
            lappend points $point
        }
    }
    list $points $alias
}

# ---------------------------------------------------------------------------
# Plans
# ---------------------------------------------------------------------------

# Pins of a cell entry by direction: {inputs outputs others}, others
# being pin -> direction for every pin that is neither
proc ::wearchar::lib::directions {entry} {
    set inputs {}
    set outputs {}
    set others [dict create]
    dict for {pin attributes} [dict get $entry pins] {
        switch -- [dict get $attributes direction] {
            input   { lappend inputs $pin }
            output  { lappend outputs $pin }
            default { dict set others $pin [dict get $attributes direction] }
        }
    }
    list $inputs $outputs $others
}

proc ::wearchar::lib::plan {kit cell corner variants header netlist rundir {override ""}} {
    variable tedge1
    variable options
    set liberty [::wearchar::kit::liberty_of $kit $cell]
    set entry [::wearchar::liberty::read_cell $liberty $cell]
    set subckt [::wearchar::kit::schematic $kit $cell]
    set facts [header_facts $header]
    set grids [grids $kit]

    lassign [directions $entry] inputs outputs others
    dict for {pin direction} $others {
        ::wearchar::not_built "$direction pin $pin of $cell"
    }
    set functions [dict create]
    foreach pin $outputs {
        if {![dict exists $entry pins $pin function]} {
            ::wearchar::fail "$cell pin $pin" "output without a function in [file tail $liberty]"
        }
        dict set functions $pin [dict get $entry pins $pin function]
    }

    # A tie cell has no inputs and only constant outputs, so it has no arc
    # and its deck runs the leakage alone.
    set swept [lsort $outputs]
    if {![llength $inputs]} {
        tie_functions $cell $functions
        set swept {}
    }
    set output [expr {[llength $swept] == 1 ? [lindex $swept 0] : ""}]
    set function [expr {$output eq "" ? "" : [dict get $functions $output]}]

    set arcs {}
    foreach output_pin $swept {
        set found [::wearchar::func::arcs [dict get $functions $output_pin] $inputs]
        set others [dict create]
        foreach other $swept {
            if {$other ne $output_pin} {
                dict set others [::wearchar::deck::node $other] \
                    [expr {[fixed_load $entry $other] * [dict get $facts units cap]}]
            }
        }
        dict for {pin arc} $found {
            set id [expr {[llength $swept] > 1 ? "$pin>$output_pin" : $pin}]
            set states [lmap state [dict get $arc states] {
                dict set state switching [switching $functions $swept $pin [dict get $state side]]
            }]
            dict set arc states $states
            lassign [kit_index $entry $output_pin $pin] index_1 index_2 template
            if {[dict exists $grids $cell $id]} {
                set index_1 [dict get $grids $cell $id index_1]
                set index_2 [dict get $grids $cell $id index_2]
            }

            # energy tables on their own axes where refinement chose them
            set power_1 $index_1
            set power_2 $index_2
            if {[dict exists $grids $cell $id power_1]} {
                set power_1 [dict get $grids $cell $id power_1]
                set power_2 [dict get $grids $cell $id power_2]
            }
            set points [points $index_1 $index_2]
            set alias [dict create]
            if {$power_1 ne $index_1 || $power_2 ne $index_2} {
                lassign [energy_points $points $power_1 $power_2] extra alias
                lappend points {*}$extra
            }
            if {$override ne ""} {
                if {![dict exists $override $id]} continue
                set points [dict get $override $id]
            }
            lappend arcs [dict create id $id pin $pin output $output_pin sense [dict get $arc sense] \
                states [dict get $arc states] groups [groups $id [dict get $arc states]] \
                others $others index_1 $index_1 index_2 $index_2 \
                power_1 $power_1 power_2 $power_2 template $template points $points alias $alias]
        }
    }

    set waveform [dict get $header driver_waveform]
    set voltages {0.0 1.0}
    if {[dict size $waveform]} {
        set voltages [dict get $waveform index_2]
    }
    return [dict create kit $kit cell $cell corner $corner netlist $netlist \
        variants $variants thresholds [dict get $facts thresholds] \
        units [dict get $facts units] waveform $waveform \
        waveform_points [dict create voltages $voltages] tedge1 $tedge1 \
        options $options results [file join $rundir results.txt] \
        ports [dict get $subckt ports] inputs [lsort $inputs] output $output outputs $swept \
        function $function functions $functions arcs $arcs entry $entry liberty $liberty \
        header_templates [dict get $header templates]]
}

# Timing groups of one arc, {name sense members} each, members being the
# indices of its states. A pin that drives the output one way in some
# side states and the other way in others gets one group per sense,
# named ARC+ and ARC-, as the kit writes such arcs.
proc ::wearchar::lib::groups {id states} {
    set positive {}
    set negative {}
    set index 0
    foreach state $states {
        if {[dict get $state rise] eq "rise"} {
            lappend positive $index
        } else {
            lappend negative $index
        }
        incr index
    }
    if {![llength $negative]} {
        return [list [dict create name $id sense positive_unate members $positive]]
    }
    if {![llength $positive]} {
        return [list [dict create name $id sense negative_unate members $negative]]
    }
    list [dict create name $id+ sense positive_unate members $positive] \
         [dict create name $id- sense negative_unate members $negative]
}

# Outputs whose function changes when pin toggles in one side state
proc ::wearchar::lib::switching {functions outputs pin side} {
    set found {}
    foreach output $outputs {
        set function [dict get $functions $output]
        set inputs [::wearchar::func::inputs $function]
        if {$pin ni $inputs} continue
        set levels [dict create]
        foreach input $inputs {
            if {$input ne $pin} {
                dict set levels $input [dict get $side $input]
            }
        }
        if {[::wearchar::func::eval $function [dict replace $levels $pin 0]]
            != [::wearchar::func::eval $function [dict replace $levels $pin 1]]} {
            lappend found $output
        }
    }
    return $found
}

# 0 1 ... count-1
proc ::wearchar::lib::count_to {count} {
    set numbers {}
    for {set k 0} {$k < $count} {incr k} {
        lappend numbers $k
    }
    return $numbers
}

# Groups of an arc; an arc made without them takes them from its states
proc ::wearchar::lib::arc_groups {arc} {
    if {[dict exists $arc groups]} {
        return [dict get $arc groups]
    }
    groups [::wearchar::deck::arc_id $arc] [dict get $arc states]
}

# Arc of the plan as one timing group sees it
proc ::wearchar::lib::group_arc {arc group} {
    dict replace $arc members [dict get $group members] sense [dict get $group sense] \
        group [dict get $group name]
}

# Load kept on an output while another one is swept: the smallest load of
# the kit's own tables for it, in library units
proc ::wearchar::lib::fixed_load {entry output} {
    set least ""
    foreach timing [dict get $entry pins $output timing] {
        dict for {kind table} [dict get $timing tables] {
            if {[dict exists $table index_2]} {
                foreach value [dict get $table index_2] {
                    if {$least eq "" || $value < $least} {
                        set least $value
                    }
                }
            }
        }
    }
    if {$least eq ""} {
        ::wearchar::fail "[dict get $entry name] $output" "the kit has no load index for this output"
    }
    return $least
}

# Outputs of a cell without inputs: at least one, each the constant 0 or 1
proc ::wearchar::lib::tie_functions {cell functions} {
    if {![dict size $functions]} {
        ::wearchar::not_built "cell $cell without inputs or outputs"
    }
    dict for {pin function} $functions {
        if {[llength [::wearchar::func::inputs $function]]} {
            ::wearchar::fail "$cell pin $pin" "function '$function' names pins, but the cell has no inputs"
        }
        if {[string trim $function "() "] ni {0 1}} {
            ::wearchar::fail "$cell pin $pin" "function '$function' is not the constant 0 or 1"
        }
    }
    return $functions
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# ngspice's name and version as it prints them (ngspice-45); output that
# does not name one fails.
proc ::wearchar::lib::ngspice_version {{text ""}} {
    if {$text eq "" && [catch {exec ngspice -v 2>@1} text]} {
        ::wearchar::fail ngspice "'ngspice -v' failed: $text"
    }
    if {![regexp {\mngspice-(\d+)\M} $text name]} {
        ::wearchar::fail ngspice "'ngspice -v' names no version"
    }
    return $name
}

proc ::wearchar::lib::jobs {} {
    if {[info exists ::env(WEARCHAR_JOBS)] && [string is integer -strict $::env(WEARCHAR_JOBS)]} {
        return $::env(WEARCHAR_JOBS)
    }
    if {![catch {exec nproc} count]} {
        return $count
    }
    return 2
}

# Decks run through make on one generated makefile, one ngspice thread each.
# While make runs, the run folders' results files are read every few
# seconds, and a progress line per corner is printed when a deck ends and
# at least once a minute.
proc ::wearchar::lib::run {prepared_list} {
    variable make_done
    set lines [list "# generated by wearchar lib" "NGSPICE ?= ngspice" ""]
    set targets {}
    set rules {}
    foreach prepared $prepared_list {
        set rundir [file normalize [dict get $prepared rundir]]
        foreach {cell plan signoff} [dict get $prepared plans] {
            set celldir [file join $rundir $cell]
            foreach job [jobs_of $plan] {
                set dir [file dirname [dict get $job results]]
                lappend targets [list $dir/results.txt [dict get $job count]]
                lappend rules "$dir/results.txt: $dir/deck.sp $celldir/cell.sp"
                lappend rules "\trm -f $dir/results.txt"
                lappend rules "\tcd $dir && \$(NGSPICE) -b deck.sp > deck.log 2>&1"
                lappend rules ""
            }
        }
    }

    # longest decks first, so that the last deck started is a short one
    set targets [lmap target [lsort -integer -decreasing -index 1 $targets] {lindex $target 0}]
    lappend lines "all: [join $targets { }]" "" {*}$rules
    set makefile [file join [dict get [lindex $prepared_list 0] rundir] Makefile]
    ::wearchar::write_file $makefile [join $lines \n]
    set jobs [jobs]
    ::wearchar::progress "running [llength $targets] decks with make -j $jobs ($makefile)"

    set pipe [open |[list make -k -j $jobs -f $makefile 2>@1] r]
    fconfigure $pipe -blocking 0
    set make_done 0
    fileevent $pipe readable [list ::wearchar::lib::drain $pipe]
    set started [dict create]
    set ended -1
    set printed [clock seconds]
    set since $printed
    while {!$make_done} {
        set timer [after 5000 {set ::wearchar::lib::make_done $::wearchar::lib::make_done}]
        vwait ::wearchar::lib::make_done
        after cancel $timer
        set now [clock seconds]
        set status [run_status $prepared_list $started $now $since]
        set started [dict get $status started]
        if {[dict get $status ended] != $ended || $now - $printed >= 55 || $make_done} {
            set ended [dict get $status ended]
            set printed $now
            foreach line [dict get $status lines] {
                ::wearchar::progress $line
            }
        }
    }
    catch {close $pipe}
    return
}

# make's own output is read and dropped: each deck's log is in its folder
proc ::wearchar::lib::drain {pipe} {
    variable make_done
    read $pipe
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        set make_done 1
    }
}

# Points finished of the total per corner, decks ended, and the deck that
# has run longest, read from the run folders' results files. started maps
# each results file to the time its deck was first seen running (a deck
# log written since the run began, or results without @end). Returns dict
# {lines {...} ended N started {...}}.
proc ::wearchar::lib::run_status {prepared_list started now {since ""}} {
    set lines {}
    set ended_all 0
    set longest ""
    foreach prepared $prepared_list {
        set done 0
        set total 0
        set ended 0
        set decks 0
        foreach {cell plan signoff} [dict get $prepared plans] {
            set several [expr {[llength [jobs_of $plan]] > 1}]
            foreach job [jobs_of $plan] {
                incr decks
                set count [dict get $job count]
                incr total $count
                set path [dict get $job results]
                set status [deck_status $path $since]
                incr done [expr {min([dict get $status points], $count)}]
                if {[dict get $status ended]} {
                    incr ended
                    dict unset started $path
                } elseif {[dict get $status exists]} {
                    if {![dict exists $started $path]} {
                        dict set started $path $now
                    }
                    set seconds [expr {$now - [dict get $started $path]}]
                    if {$longest eq "" || $seconds > [lindex $longest 0]} {
                        set name [dict get $prepared name]/$cell
                        if {$several} {
                            append name " [dict get $job name]"
                        }
                        set longest [list $seconds $name [dict get $status points] $count]
                    }
                }
            }
        }
        incr ended_all $ended
        lappend lines [format "%s: %d of %d points, %d of %d decks ended" \
                           [dict get $prepared name] $done $total $ended $decks]
    }
    if {$longest ne ""} {
        lassign $longest seconds name points count
        lappend lines [format "longest running: %s, %d min %02d s, %d of %d points" \
                           $name [expr {$seconds / 60}] [expr {$seconds % 60}] $points $count]
    }
    return [dict create lines $lines ended $ended_all started $started]
}

# Decks of one cell and corner: {name results count} each. A plan made
# without jobs is one deck.
proc ::wearchar::lib::jobs_of {plan} {
    if {[dict exists $plan jobs]} {
        return [dict get $plan jobs]
    }
    list [dict create name deck results [dict get $plan results] \
              count [::wearchar::deck::count $plan] arcs {} leakage 1]
}

# One deck of a plan: its arcs and whether it runs the leakage
proc ::wearchar::lib::job_plan {plan job} {
    set ids [dict get $job arcs]
    dict replace $plan results [dict get $job results] leakage [dict get $job leakage] \
        arcs [lmap arc [dict get $plan arcs] {
            if {[::wearchar::deck::arc_id $arc] ni $ids} continue
            set arc
        }]
}

# Points finished in one results file, and whether its deck has ended. A
# deck whose log beside it was written at or after since counts as
# running before its first result.
proc ::wearchar::lib::deck_status {path {since ""}} {
    set log [file join [file dirname $path] deck.log]
    if {![file exists $path] && $since ne "" && [file exists $log] && [file mtime $log] >= $since} {
        return [dict create exists 1 points 0 ended 0]
    }
    if {![file exists $path] || [catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
    }]} {
        return [dict create exists 0 points 0 ended 0]
    }
    set points [llength [regexp -all -inline -line {^@m } $text]]
    set ended [regexp -line {^@end\s*$} $text]
    return [dict create exists 1 points $points ended $ended]
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc ::wearchar::cmd_lib {args} {
    set settings [options lib $args {-corner "" -out "" -kit "" -work ""}]
    set names [dict get $settings -corner]
    if {![llength $names]} {
        usage -corner "needs a corner name, e.g. fresh_typ or cabin_end_hot_powerlaw"
    }
    set study [cells::load]
    set kitname [dict get $settings -kit]
    if {$kitname eq ""} {
        set kitname [dict get $study kit]
    }
    set kit [kit::load $kitname]
    set corners [lmap name $names {lib::corner $name $kit}]
    lib::build $kit [dict get $study cells] $corners [library_folder [dict get $settings -out]]
}

# Methods of an aged corner or corner group, and the library corner each
# one writes
proc ::wearchar::lib::methods_of {corner} {
    if {[dict exists $corner methods]} {
        return [list [dict get $corner methods] [dict get $corner names]]
    }
    set method [dict get $corner method]
    list [list $method] [dict create $method [dict get $corner name]]
}

# Aged corners of one mission and temperature share their decks, which
# step the fresh and every aged variant in one ngspice session.
proc ::wearchar::lib::group {corners} {
    set groups {}
    set order {}
    foreach corner $corners {
        if {[dict get $corner fresh]} {
            lappend order [dict get $corner name]
            dict set groups [dict get $corner name] $corner
            continue
        }
        set key [dict get $corner mission]_end_[dict get $corner temp_name]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict replace $corner name $key methods {} names {}]
        }
        set method [dict get $corner method]
        if {$method ni [dict get $groups $key methods]} {
            dict set groups $key methods [linsert [dict get $groups $key methods] end $method]
            dict set groups $key names $method [dict get $corner name]
        }
    }
    lmap key $order {dict get $groups $key}
}

# Every corner's decks run in one make, so the cores stay busy. The
# inputs of every corner are read before the first run folder is made.
proc ::wearchar::lib::build {kit cells corners out} {
    ::wearchar::cells::refuse_sequential $kit $cells "timing arcs"
    set groups [group $corners]
    set prepared [lmap corner $groups {layout $kit $cells $corner}]
    foreach item $prepared {
        write_decks $item
    }
    run $prepared

    # read all before writing any, so nothing is half-written
    set measured [lmap item $prepared {collect $item}]

    # one library per variant
    set written {}
    set fresh_written {}
    set header [::wearchar::liberty::read_header [lindex [dict get $kit liberty_typical] 0]]
    foreach corner $groups item $prepared results $measured {
        set names [dict create]
        if {![dict get $corner fresh]} {
            set names [lindex [methods_of $corner] 1]
        }
        foreach {method number} [dict get $item variants] {
            if {$method eq "fresh"} {
                set library_corner fresh_[dict get $corner temp_name]
                # two groups at one temperature both step the fresh variant
                if {$library_corner in $fresh_written} continue
                lappend fresh_written $library_corner
            } else {
                set library_corner [dict get $names $method]
            }
            lappend written {*}[write_corner $kit $header $corner $library_corner $method $results \
                                    [file join $out [dict get $kit name]]]
        }
        dict for {method name} $names {
            plot_shifts $kit [dict replace $corner name $name] $results \
                [file join $out [dict get $kit name] $name]
        }
    }
    return $written
}

# delay shift plots of an aged corner, from the states just written
proc ::wearchar::lib::plot_shifts {kit corner measured dir} {
    set kitname [dict get $kit name]
    set fresh_name fresh_[dict get $corner temp_name]
    foreach {cell plan results signoff} $measured {
        set fresh [::wearchar::read_state [file join [::wearchar::work] lib $kitname $fresh_name $cell.tcl]]
        set aged [::wearchar::read_state [file join [::wearchar::work] lib $kitname [dict get $corner name] $cell.tcl]]
        set load_unit [lindex [dict get [::wearchar::liberty::read_header [dict get $plan liberty]] complex capacitive_load_unit] 1]
        set png [::wearchar::plot::shift $dir [dict get $corner name] $cell $fresh $aged \
                     [dict get $aged time_unit] $load_unit]
        if {$png ne ""} {
            ::wearchar::progress "plotted $png"
        }
    }
}

# Title line of a netlist written for signoff, naming where it comes from
proc ::wearchar::lib::netlist_title {kit cell} {
    set digest [dict get [::wearchar::cells::netlist_record $kit $cell] digest]
    return "* $cell from [::wearchar::kit::netlist_phrase $kit], sha256 [string range $digest 0 15]\n"
}

# Netlist of every cell of one corner, and those that signoff simulates:
# cell -> {text signoff}. An aged corner reads its mission and every
# cell's shift file here, and writes nothing.
proc ::wearchar::lib::netlists {kit cells corner} {
    set kitname [dict get $kit name]
    set name [dict get $corner name]
    set result [dict create]
    if {[dict get $corner fresh]} {
        foreach cell $cells {
            set text [::wearchar::netlist::plain $kit $cell]
            ::wearchar::netlist::check $kit $text
            dict set result $cell [list $text [list $name [netlist_title $kit $cell]$text]]
        }
        return $result
    }

    lassign [methods_of $corner] methods names
    set mission [dict get $corner mission]
    set command [::wearchar::command_line shift -method $methods -mission $mission]
    foreach cell $cells {
        set path [::wearchar::shift::file_of $kitname $cell $mission]
        if {![file exists $path]} {
            ::wearchar::fail $path "no shift file for $cell and mission $mission; run '$command' first"
        }
    }

    # the mission is read from the work area only, never defined here
    set path [::wearchar::mission::file_of $mission]
    if {![file exists $path]} {
        ::wearchar::fail $path "no mission $mission in the work area, though its shift files are there; run '$command' again"
    }
    ::wearchar::mission::load $mission
    foreach cell $cells {
        set shift [::wearchar::shift::load $kitname $cell $mission]
        set shifts [dict create]
        dict for {device entry} [dict get $shift devices] {
            foreach method $methods {
                if {![dict exists $entry shift $method peak]} {
                    ::wearchar::fail [::wearchar::shift::file_of $kitname $cell $mission] \
                        "no $method shift for $device; run '$command' again"
                }
                dict set shifts $device $method [dict get $entry shift $method peak]
            }
        }
        set text [::wearchar::netlist::aged $kit $cell $shifts]
        ::wearchar::netlist::check $kit $text
        set title [netlist_title $kit $cell]
        set signoff [list fresh_[dict get $corner temp_name] $title[::wearchar::netlist::plain $kit $cell]]
        foreach method $methods {
            set fixed [::wearchar::netlist::aged $kit $cell $shifts -fixed $method]
            ::wearchar::netlist::check $kit $fixed
            lappend signoff [dict get $names $method] $title$fixed
        }
        dict set result $cell [list $text $signoff]
    }
    return $result
}

# Netlists and decks of one corner. With overrides (cell -> pin -> points)
# only those points are run, in the run folder given.
proc ::wearchar::lib::prepare {kit cells corner {overrides ""} {rundir ""}} {
    set item [layout $kit $cells $corner $overrides $rundir]
    write_decks $item
    return $item
}

# Plans of one corner and the paths of their run folders, made without
# writing anything
proc ::wearchar::lib::layout {kit cells corner {overrides ""} {rundir ""}} {
    set kitname [dict get $kit name]
    set name [dict get $corner name]
    set header [::wearchar::liberty::read_header [lindex [dict get $kit liberty_typical] 0]]
    if {$rundir eq ""} {
        set rundir [file join [::wearchar::runs] $kitname $name]
    }
    set netlists [netlists $kit $cells $corner]

    # variants; a group of aged corners steps every method
    set variants {fresh 0}
    if {![dict get $corner fresh]} {
        foreach method [lindex [methods_of $corner] 0] {
            lappend variants $method [::wearchar::netlist::variant_number $method]
        }
    }

    set plans {}
    set texts {}
    set total 0
    foreach cell $cells {
        set celldir [file normalize [file join $rundir $cell]]
        lassign [dict get $netlists $cell] text signoff
        set netlist [file join $celldir cell.sp]
        set override [expr {[dict exists $overrides $cell] ? [dict get $overrides $cell] : ""}]
        set plan [plan $kit $cell $corner $variants $header $netlist $celldir $override]
        set plan [split_jobs $plan $celldir]
        incr total [::wearchar::deck::count $plan]
        lappend plans $cell $plan $signoff
        lappend texts $cell $text
    }
    dict create kit $kitname name $name rundir $rundir plans $plans variants $variants \
        texts $texts total $total
}

# cell netlists and decks of a corner laid out
proc ::wearchar::lib::write_decks {item} {
    foreach {cell plan signoff} [dict get $item plans] {
        ::wearchar::write_file [dict get $plan netlist] [dict get $item texts $cell]
        foreach job [dict get $plan jobs] {
            ::wearchar::deck::write [job_plan $plan $job] \
                [file join [file dirname [dict get $job results]] deck.sp]
        }
    }
    ::wearchar::progress "[dict get $item name]: [expr {[llength [dict get $item plans]] / 3}] cells,\
        [dict get $item total] points"
}

# One deck per arc, each stepping every variant, so a cell with many
# side states runs on several cores. The first deck also runs the
# leakage; a cell with one arc or none keeps one deck in its own folder.
proc ::wearchar::lib::split_jobs {plan celldir} {
    set arcs [dict get $plan arcs]
    if {[llength $arcs] <= 1} {
        set results [file join $celldir results.txt]
        set ids [lmap arc $arcs {::wearchar::deck::arc_id $arc}]
        set job [dict create name [dict get $plan cell] results $results arcs $ids leakage 1]
        dict set job count [::wearchar::deck::count [job_plan $plan $job]]
        return [dict replace $plan results $results jobs [list $job]]
    }
    set jobs {}
    set number 0
    foreach arc $arcs {
        incr number
        set id [::wearchar::deck::arc_id $arc]
        set job [dict create name "arc $id" results [file join $celldir arc$number results.txt] \
                     arcs [list $id] leakage [expr {$number == 1}]]
        dict set job count [::wearchar::deck::count [job_plan $plan $job]]
        lappend jobs $job
    }
    dict replace $plan results [dict get [lindex $jobs 0] results] jobs $jobs
}

# Read every deck of a prepared corner; a missing value fails the cell
# and corner by name, and nothing is returned for any of them.
proc ::wearchar::lib::collect {prepared} {
    set measured {}
    set errors {}
    set plans [dict get $prepared plans]
    foreach {cell plan signoff} $plans {
        set logs [lmap job [jobs_of $plan] {file join [file dirname [dict get $job results]] deck.log}]
        if {[catch {
            set parts [lmap job [jobs_of $plan] {::wearchar::measure::parse [dict get $job results]}]
            set results [::wearchar::measure::merge $parts]
            ::wearchar::measure::complete $plan $results
        } message]} {
            lappend errors "$message (log: [join $logs {, }])"
            continue
        }
        lappend measured $cell $plan $results $signoff
    }
    if {[llength $errors]} {
        ::wearchar::fail "[dict get $prepared kit]/[dict get $prepared name]" \
            "[llength $errors] of [expr {[llength $plans] / 3}] cells failed:\n  [join $errors "\n  "]"
    }
    return $measured
}

# Tables of every cell for one variant. A cell with an arc that misses the
# unseen-point bound is left out whole, and its errors are recorded.
proc ::wearchar::lib::write_corner {kit header corner library_corner method measured outdir} {
    set kitname [dict get $kit name]
    set dir [file join $outdir $library_corner]
    set cells {}
    set states {}
    foreach {cell plan results signoff} $measured {
        set state [::wearchar::verify::cell_state $plan $results $method $library_corner]
        dict set state netlist [::wearchar::cells::netlist_record $kit $cell]
        lappend states $cell $state
        if {[::wearchar::verify::written $state]} {
            lappend cells [cell_entry $plan $results $method $state]
        } else {
            ::wearchar::progress "$cell left out of $library_corner: arcs [join [dict keys [dict get $state left_out]] {, }] miss the unseen-point bound"
        }
        set told {}
        dict for {name record} [dict get $state arcs] {
            set label $name
            if {[dict exists $record arc]} {
                set label [dict get $record arc]
            }
            if {![::wearchar::verify::power_written $record] && $label ni $told} {
                lappend told $label
                ::wearchar::progress "$cell $label: energy tables left out of $library_corner, they miss the unseen-point bound"
            }
        }
        if {[dict exists $signoff $library_corner]} {
            ::wearchar::write_file [file join $dir $cell.sp] [dict get $signoff $library_corner]
        }
    }

    set library [dict create \
        name    [dict get $kit library_name]__$library_corner \
        comment "Generated by wearchar lib -corner $library_corner from [ngspice_version] runs of [::wearchar::kit::netlist_phrase $kit], [::wearchar::kit::provenance [dict get $kit pdk_info] [dict get $kit pdk_parts]].[extrapolation $corner $method] Do not edit." \
        header  $header \
        corner  [dict create name $library_corner process 1.0 \
                     temperature [dict get $corner temp] voltage [dict get $corner vdd]] \
        cells   $cells]
    set path [file join $dir wearchar_${kitname}__$library_corner.lib]
    ::wearchar::liberty::write $path $library

    set statedir [file join [::wearchar::work] lib $kitname $library_corner]
    foreach old [glob -nocomplain -directory $statedir *.tcl] {
        file delete $old
    }
    foreach {cell state} $states {
        ::wearchar::write_state [file join [::wearchar::work] lib $kitname $library_corner $cell.tcl] $state
    }
    ::wearchar::progress "wrote $path"
    return [list $path]
}

# Note on an aged library whose mission has a phase above 125 C
proc ::wearchar::lib::extrapolation {corner method} {
    if {$method eq "fresh"} {
        return ""
    }
    set mission [::wearchar::mission::load [dict get $corner mission]]
    if {![dict get $mission extrapolated]} {
        return ""
    }
    return " Extrapolated: the mission [dict get $mission name] has a phase above 125 C."
}

# Writer input of one cell, from the arcs kept in the verify state: per
# output one timing group per related pin and sense, and one
# internal_power group per related pin.
proc ::wearchar::lib::cell_entry {plan results method state} {
    set entry [dict get $plan entry]
    set units [dict get $plan units]
    set kit [dict get $plan kit]

    # input pins, their capacitance from the first arc that each drives
    set pins [dict create]
    foreach arc [dict get $plan arcs] {
        set pin [dict get $arc pin]
        if {[dict exists $pins $pin]} continue
        set capacitance [::wearchar::tables::capacitance $plan $results $arc $method]
        set attributes [dict get $entry pins $pin]
        dict set pins $pin [dict create \
            direction input \
            capacitance [expr {0.5 * ([dict get $capacitance rise] + [dict get $capacitance fall])}] \
            rise_capacitance [dict get $capacitance rise] \
            fall_capacitance [dict get $capacitance fall] \
            max_transition [lindex [dict get $arc index_1] end] \
            related_power_pin [dict get $attributes related_power_pin] \
            related_ground_pin [dict get $attributes related_ground_pin]]
    }

    set timing [dict create]
    set power [dict create]
    set max_load [dict create]
    foreach arc [dict get $plan arcs] {
        set pin [dict get $arc pin]
        set output [dict get $arc output]
        set index_1 [dict get $arc index_1]
        set index_2 [dict get $arc index_2]
        set template [dict get $arc template]
        set power_record ""
        foreach group [arc_groups $arc] {
            set name [dict get $group name]
            if {![dict exists $state arcs $name]} continue
            set record [dict get $state arcs $name]
            set tables [dict get $record tables]
            set least [expr {[dict exists $max_load $output] ? [dict get $max_load $output] : 0}]
            dict set max_load $output [expr {max($least, [lindex $index_2 end])}]
            set timing_tables [dict create]
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                dict set timing_tables $kind [dict create template $template \
                    index_1 $index_1 index_2 $index_2 values [dict get $tables $kind]]
            }
            dict lappend timing $output [dict create related_pin $pin timing_sense [dict get $group sense] \
                timing_type combinational tables $timing_tables]
            if {$power_record eq ""} {
                set power_record $record
            }
        }

        # an arc whose energy tables miss the gate keeps its timing only
        if {$power_record eq "" || ![::wearchar::verify::power_written $power_record]} continue
        set tables [dict get $power_record tables]
        set power_template [power_template [dict get $plan header_templates]]
        lassign [::wearchar::tables::power_axes $arc] power_1 power_2
        set power_tables [dict create]
        foreach kind {rise_power fall_power} {
            dict set power_tables $kind [dict create template $power_template \
                index_1 $power_1 index_2 $power_2 values [dict get $tables $kind]]
        }
        dict lappend power $output [dict create related_pin $pin tables $power_tables]
    }

    # A tie cell's outputs carry their constants only: nothing was
    # measured on them, so they get no capacitance, load limit or table.
    set swept [::wearchar::deck::outputs $plan]
    if {![llength $swept]} {
        dict for {pin function} [dict get $plan functions] {
            set attributes [dict get $entry pins $pin]
            dict set pins $pin [dict create direction output function $function \
                related_power_pin [dict get $attributes related_power_pin] \
                related_ground_pin [dict get $attributes related_ground_pin]]
        }
    }
    foreach output $swept {
        set attributes [dict get $entry pins $output]
        set output_entry [dict create direction output function [dict get $plan functions $output] \
            related_power_pin [dict get $attributes related_power_pin] \
            related_ground_pin [dict get $attributes related_ground_pin] \
            timing [expr {[dict exists $timing $output] ? [dict get $timing $output] : {}}] \
            internal_power [expr {[dict exists $power $output] ? [dict get $power $output] : {}}]]
        if {[dict exists $max_load $output] && [dict get $max_load $output] > 0} {
            dict set output_entry max_capacitance [dict get $max_load $output]
        }
        dict set pins $output $output_entry
    }

    # leakage per input state; a cell without inputs has its total only
    set leakage {}
    set total 0.0
    set count 0
    dict for {code watts} [dict get $results leakage $method] {
        set value [expr {$watts / [dict get $units leakage]}]
        set total [expr {$total + $value}]
        incr count
        if {$code eq "none"} continue
        set side {}
        foreach pair [split $code ,] {
            lassign [split $pair =] pin level
            lappend side $pin $level
        }
        lappend leakage [dict create when [::wearchar::func::when $side] value $value]
    }
    if {!$count} {
        ::wearchar::fail [dict get $plan cell] "no leakage measured for $method"
    }

    return [dict create name [dict get $plan cell] area [dict get $entry area] \
        pg_pins [dict get $entry pg_pins] pins $pins leakage $leakage \
        cell_leakage_power [expr {$total / $count}]]
}

# the kit's power template over input slew and output load
proc ::wearchar::lib::power_template {templates} {
    dict for {name template} $templates {
        if {[dict exists $template variable_2]
            && [dict get $template variable_1] eq "input_transition_time"
            && [dict get $template variable_2] eq "total_output_net_capacitance"} {
            return $name
        }
    }
    ::wearchar::fail power_lut_template "the kit header has none over input_transition_time and total_output_net_capacitance"
}
