# ---------------------------------------------------------------------------
# cells.tcl : study cell set of one kit
# ---------------------------------------------------------------------------

namespace eval ::wearchar::cells {}

proc ::wearchar::cells::file_of {} {
    file join [::wearchar::work] cells.tcl
}

# A cell must be in the kit netlist and in exactly one typical Liberty file,
# be combinational, and have the same inputs in both.
proc ::wearchar::cells::check {kit cell} {
    ::wearchar::kit::subckt $kit $cell
    set liberty [::wearchar::kit::liberty_of $kit $cell]
    set entry [::wearchar::liberty::read_cell $liberty $cell]
    foreach group {ff latch} {
        if {[dict exists $entry $group]} {
            ::wearchar::not_built "sequential cell $cell ($group group)"
        }
    }

    set declared {}
    dict for {pin attributes} [dict get $entry pins] {
        if {[dict exists $attributes direction] && [dict get $attributes direction] eq "input"} {
            lappend declared $pin
        }
    }
    set inputs [::wearchar::stress::inputs $kit $cell]
    if {[lsort $declared] ne [lsort $inputs]} {
        ::wearchar::fail $cell "Liberty inputs ([join [lsort $declared] {, }]) differ from the netlist's gate-only ports ([join [lsort $inputs] {, }])"
    }
    return $liberty
}

proc ::wearchar::cells::load {} {
    set path [file_of]
    if {![file exists $path]} {
        ::wearchar::fail $path "no cell set; run 'wearchar cells CELL ...' first"
    }
    set state [::wearchar::read_state $path]
    foreach key {kit cells} {
        if {![dict exists $state $key]} {
            ::wearchar::fail $path "cell set lacks '$key'"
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
    foreach cell $names {
        cells::check $kit $cell
    }
    write_state [cells::file_of] [dict create kit [dict get $kit name] cells $names]
}
