# ---------------------------------------------------------------------------
# cells.tcl : study cell set of one kit
# ---------------------------------------------------------------------------

namespace eval ::wearchar::cells {}

proc ::wearchar::cells::file_of {} {
    file join [::wearchar::work] cells.tcl
}

# A cell must be in the kit's schematic and in exactly one typical
# Liberty file, and be combinational or a flip-flop that the stored-state
# deck can clock. Returns its Liberty file.
proc ::wearchar::cells::check {kit cell} {
    ::wearchar::kit::schematic $kit $cell
    set liberty [::wearchar::kit::liberty_of $kit $cell]
    sequential $kit $cell
    return $liberty
}

# Stored-state facts of a flip-flop from its Liberty ff group, or an empty
# string for a combinational cell: the clock and data pins, the output
# that names the stored state, and every output with its polarity (1 for
# the state, 0 for its inverse). Only a flip-flop clocked on the rising
# edge of one pin, with one data pin and no clear, preset or other input,
# is built.
proc ::wearchar::cells::sequential {kit cell} {
    set liberty [::wearchar::kit::liberty_of $kit $cell]
    set entry [::wearchar::liberty::read_cell $liberty $cell]
    if {[dict exists $entry latch]} {
        ::wearchar::not_built "sequential cell $cell (latch group)"
    }

    # a state table leaves no ff or latch group, only an internal pin
    if {[dict exists $entry attributes clock_gating_integrated_cell]} {
        ::wearchar::not_built "sequential cell $cell (integrated clock gate [dict get $entry attributes clock_gating_integrated_cell])"
    }
    dict for {pin pin_attributes} [dict get $entry pins] {
        if {[dict exists $pin_attributes state_function]
            || ([dict exists $pin_attributes direction] && [dict get $pin_attributes direction] eq "internal")} {
            ::wearchar::not_built "sequential cell $cell (state table, pin $pin)"
        }
    }
    if {![dict exists $entry ff]} {
        return ""
    }
    set group [dict get $entry ff]
    lassign [dict get $group variables] state inverse
    set attributes [dict get $group attributes]
    foreach key {clocked_on next_state} {
        if {![dict exists $attributes $key]} {
            ::wearchar::fail $cell "ff group in [file tail $liberty] lacks $key"
        }
    }
    dict for {key value} $attributes {
        if {$key ni {clocked_on next_state}} {
            ::wearchar::not_built "sequential cell $cell (ff group) with $key \"$value\""
        }
    }

    set inputs {}
    set outputs [dict create]
    dict for {pin pin_attributes} [dict get $entry pins] {
        set direction [expr {[dict exists $pin_attributes direction] ? [dict get $pin_attributes direction] : ""}]
        set function [expr {[dict exists $pin_attributes function] ? [dict get $pin_attributes function] : ""}]
        switch -- $direction {
            input {
                lappend inputs $pin
            }
            output {
                if {$function eq $state} {
                    dict set outputs $pin 1
                } elseif {$function ne "" && $function eq $inverse} {
                    dict set outputs $pin 0
                } else {
                    ::wearchar::not_built "sequential cell $cell (ff group) with output $pin of function \"$function\""
                }
            }
            default {
                ::wearchar::not_built "sequential cell $cell (ff group) with $direction pin $pin"
            }
        }
    }
    set clock [dict get $attributes clocked_on]
    set data [dict get $attributes next_state]
    if {$clock ni $inputs} {
        ::wearchar::not_built "sequential cell $cell (ff group) clocked on \"$clock\""
    }
    if {$data ni $inputs || $data eq $clock} {
        ::wearchar::not_built "sequential cell $cell (ff group) with next_state \"$data\""
    }
    foreach pin $inputs {
        if {$pin ni [list $clock $data]} {
            ::wearchar::not_built "sequential cell $cell (ff group) with input $pin"
        }
    }
    set stored ""
    dict for {pin polarity} $outputs {
        if {$polarity} {
            set stored $pin
            break
        }
    }
    if {$stored eq ""} {
        ::wearchar::not_built "sequential cell $cell (ff group) without an output of $state"
    }
    dict create group ff clock $clock data $data stored $stored outputs $outputs
}

# The cells of a step that handles combinational cells only
proc ::wearchar::cells::refuse_sequential {kit cells what} {
    foreach cell $cells {
        if {[sequential $kit $cell] ne ""} {
            ::wearchar::not_built "sequential cell $cell (ff group): $what"
        }
    }
}

# The same for the work area's cell set, read where there is one, because
# verify and delays read library states and not the cell set
proc ::wearchar::cells::refuse_study {kit what} {
    set path [file_of]
    if {![file exists $path]} {
        return
    }
    set state [::wearchar::read_state $path]
    if {![dict exists $state cells]} {
        ::wearchar::fail $path "cell set lacks 'cells'; run 'wearchar cells CELL ...' again"
    }
    if {[dict exists $state kit] && [dict get $state kit] eq [dict get $kit name]} {
        refuse_sequential $kit [dict get $state cells] $what
    }
}

# The netlist simulated, given as its subcircuit, must give the cell the
# same inputs as Liberty
proc ::wearchar::cells::check_inputs {kit cell subckt liberty} {
    set entry [::wearchar::liberty::read_cell $liberty $cell]
    set declared {}
    dict for {pin attributes} [dict get $entry pins] {
        if {[dict exists $attributes direction] && [dict get $attributes direction] eq "input"} {
            lappend declared $pin
        }
    }
    set inputs [::wearchar::stress::input_ports $kit $subckt]
    if {[lsort $declared] ne [lsort $inputs]} {
        ::wearchar::fail $cell "Liberty inputs ([join [lsort $declared] {, }]) differ from the netlist's input ports ([join [lsort $inputs] {, }])"
    }
}

# Source and digest of the subcircuit that a cell is simulated from
proc ::wearchar::cells::netlist_record {kit cell} {
    dict create source [dict get $kit netlist_source] \
        digest [::wearchar::digest [::wearchar::stress::subckt_text $kit $cell]]
}

# The cell set, refused once a cell's netlist differs from the one it
# recorded
proc ::wearchar::cells::load {} {
    set path [file_of]
    if {![file exists $path]} {
        ::wearchar::fail $path "no cell set; run 'wearchar cells CELL ...' first"
    }
    set state [::wearchar::read_state $path]
    foreach key {kit cells netlists} {
        if {![dict exists $state $key]} {
            ::wearchar::fail $path "cell set lacks '$key'; run 'wearchar cells CELL ...' again"
        }
    }
    set kit [::wearchar::kit::load [dict get $state kit]]
    foreach cell [dict get $state cells] {
        if {[catch {dict get $state netlists $cell} recorded]} {
            ::wearchar::fail $path "cell set records no netlist of $cell"
        }
        if {$recorded ne [netlist_record $kit $cell]} {
            ::wearchar::fail $path "stale: the netlist of $cell changed after the cell set was written; run '[::wearchar::command_line cells {*}[dict get $state cells]]' again"
        }
    }
    return $state
}

proc ::wearchar::cmd_cells {args} {
    set pairs {}
    set names {}
    while {[llength $args]} {
        set args [lassign $args word]
        if {[string match -* $word]} {
            if {![llength $args]} {
                usage $word "needs a value"
            }
            set args [lassign $args value]
            lappend pairs $word $value
        } elseif {$word ni $names} {
            lappend names $word
        }
    }
    set settings [options cells $pairs {-kit sky130_fd_sc_hd -work ""}]
    if {![llength $names]} {
        usage cells "name at least one cell (wearchar cells sky130_fd_sc_hd__inv_1 ...)"
    }

    set kit [kit::load [dict get $settings -kit]]
    set libraries [dict create]
    foreach cell $names {
        dict set libraries $cell [cells::check $kit $cell]
    }

    # one extraction run serves every cell, and its netlists replace those
    # of the work area only once every cell has passed
    set texts [dict create]
    if {[dict get $kit netlist_source] eq "extracted"} {
        set texts [kit::extract $kit $names]
    }
    foreach cell $names {
        if {[dict exists $texts $cell]} {
            set subckt [dict get [kit::split_subckts [dict get $texts $cell]] $cell]
        } else {
            set subckt [kit::subckt $kit $cell]
        }
        cells::check_inputs $kit $cell $subckt [dict get $libraries $cell]
    }
    dict for {cell text} $texts {
        write_file [kit::netlist_file $kit $cell] $text
    }
    set netlists [dict create]
    foreach cell $names {
        dict set netlists $cell [cells::netlist_record $kit $cell]
    }
    write_state [cells::file_of] [dict create kit [dict get $kit name] cells $names netlists $netlists]
}
