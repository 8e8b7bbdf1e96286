# ---------------------------------------------------------------------------
# netlist.tcl : aged cell netlists and their check
# ---------------------------------------------------------------------------

namespace eval ::wearchar::netlist {
    # variant numbers stepped by the timing decks
    variable variants {fresh 0 powerlaw 1 logmsa 2 cet 3}
}

proc ::wearchar::netlist::variant_number {method} {
    variable variants
    if {![dict exists $variants $method]} {
        ::wearchar::usage method "unknown method '$method'; accepted: [join [dict keys $variants] {, }]"
    }
    dict get $variants $method
}

proc ::wearchar::netlist::device_line {device} {
    join [list [dict get $device name] {*}[dict get $device nodes] \
              [dict get $device model] {*}[dict get $device params]] " "
}

# Gate-source value of one PMOS. With "fixed" the corner's shift is written
# as a number; else a parameter expression selected by "variant".
proc ::wearchar::netlist::source_value {name methods fixed} {
    if {$fixed ne ""} {
        return [format %.6g $fixed]
    }
    set expression 0
    foreach method [lreverse $methods] {
        set number [variant_number $method]
        set expression "variant==$number ? dvth_${method}_$name : $expression"
    }
    return "{$expression}"
}

# Aged subcircuit: each PMOS gate is fed through a voltage source with the
# device side positive, so a positive shift lowers the gate overdrive. The
# source sits between the device's gate terminal and its gate net, so the
# net keeps every capacitor of an extraction.
# shifts: dict device -> dict method -> volts. With -fixed METHOD the
# values are written as numbers; otherwise as .param lines per method.
proc ::wearchar::netlist::aged {kit cell shifts args} {
    array set option {-fixed ""}
    foreach {name value} $args {
        if {![info exists option($name)]} {
            ::wearchar::usage $name "unknown option of the aged netlist; accepted: -fixed"
        }
        set option($name) $value
    }
    set subckt [::wearchar::kit::subckt $kit $cell]
    set methods {}
    dict for {device values} $shifts {
        foreach method [dict keys $values] {
            if {$method ni $methods} {
                lappend methods $method
            }
        }
    }

    set params {}
    set lines [list ".subckt $cell [join [dict get $subckt ports] { }]"]
    foreach device [dict get $subckt devices] {
        set name [dict get $device name]
        if {![::wearchar::kit::is_pmos $kit $device]} {
            lappend lines [device_line $device]
            continue
        }
        if {![dict exists $shifts $name]} {
            ::wearchar::fail $cell "no threshold shift for PMOS $name"
        }
        set gate [lindex [dict get $device nodes] 1]
        set inner ${name}_gate
        if {$option(-fixed) ne ""} {
            if {![dict exists $shifts $name $option(-fixed)]} {
                ::wearchar::fail $cell "no $option(-fixed) shift for PMOS $name"
            }
            set value [source_value $name {} [dict get $shifts $name $option(-fixed)]]
        } else {
            set value [source_value $name $methods ""]
            dict for {method volts} [dict get $shifts $name] {
                lappend params ".param dvth_${method}_$name = [format %.6g $volts]"
            }
        }
        lappend lines "Vage_$name $inner $gate $value"
        set nodes [lreplace [dict get $device nodes] 1 1 $inner]
        lappend lines [device_line [dict replace $device nodes $nodes]]
    }
    lappend lines ".ends $cell"
    return "[join [concat $params $lines] \n]\n"
}

# the cell's subcircuit unchanged, the kit's or its extraction, for fresh corners
proc ::wearchar::netlist::plain {kit cell} {
    set subckt [::wearchar::kit::subckt $kit $cell]
    set lines [list ".subckt $cell [join [dict get $subckt ports] { }]"]
    foreach device [dict get $subckt devices] {
        lappend lines [device_line $device]
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------------------
# Netlist check
# ---------------------------------------------------------------------------

# Every source must drive exactly one device gate, that device must be a
# PMOS, and the net must reach nothing else. Returns the number of sources.
proc ::wearchar::netlist::check {kit text} {
    set cells [::wearchar::kit::split_subckts $text]
    if {[dict size $cells] != 1} {
        ::wearchar::fail netlist "expected one subcircuit, found [dict size $cells]"
    }
    set subckt [lindex [dict values $cells] 0]
    set cell [dict get $subckt name]
    set sources {}
    set devices {}
    foreach device [dict get $subckt devices] {
        if {[string match -nocase v* [dict get $device name]]} {
            lappend sources $device
        } else {
            lappend devices $device
        }
    }
    foreach source $sources {
        set name [dict get $source name]
        set positive [lindex [dict get $source nodes] 0]
        if {$positive in [dict get $subckt ports]} {
            ::wearchar::fail $cell "source $name drives port $positive, not a device gate"
        }
        set gates {}
        set others {}
        set elements {}
        foreach device $devices {
            set nodes [dict get $device nodes]
            foreach index [lsearch -all -exact $nodes $positive] {
                switch -- [::wearchar::kit::terminal $kit $device $index] {
                    gate               { lappend gates $device }
                    diffusion - bulk   { lappend others [dict get $device name] }
                    default            { lappend elements [dict get $device name] }
                }
            }
        }
        if {[llength $others]} {
            ::wearchar::fail $cell "source $name reaches a diffusion or bulk of [join $others {, }]"
        }
        if {[llength $elements]} {
            ::wearchar::fail $cell "source $name reaches [join $elements {, }]; its node must reach one PMOS gate only"
        }
        if {[llength $gates] != 1} {
            ::wearchar::fail $cell "source $name drives [llength $gates] gates, expected one"
        }
        set device [lindex $gates 0]
        if {![::wearchar::kit::is_pmos $kit $device]} {
            ::wearchar::fail $cell "source $name drives the gate of [dict get $device name] ([dict get $device model]), which is not a PMOS"
        }
    }
    return [llength $sources]
}
