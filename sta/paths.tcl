# ---------------------------------------------------------------------------
# paths.tcl : OpenSTA arrival times of one path, both input edges
# ---------------------------------------------------------------------------
# Environment: WEARCHAR_LIB (Liberty), WEARCHAR_VERILOG, WEARCHAR_TOP,
# WEARCHAR_SLEW (input transition, ns), WEARCHAR_LOAD (output load, pF),
# and optionally WEARCHAR_FROM and WEARCHAR_TO (ports, default in and out)
# and WEARCHAR_THROUGH (a Tcl list of pins the path passes). Prints the
# units and one line per input edge: "arrival rise|fall VALUE" in ns.

foreach name {WEARCHAR_LIB WEARCHAR_VERILOG WEARCHAR_TOP WEARCHAR_SLEW WEARCHAR_LOAD} {
    if {![info exists ::env($name)]} {
        puts "paths: $name not set"
        exit 1
    }
}
read_liberty $::env(WEARCHAR_LIB)
read_verilog $::env(WEARCHAR_VERILOG)
link_design $::env(WEARCHAR_TOP)

# ns and pF whatever the library's units
set_cmd_units -time ns -capacitance pF
report_units

set_input_transition $::env(WEARCHAR_SLEW) [all_inputs]
set_load $::env(WEARCHAR_LOAD) [all_outputs]

set from in
set to out
set through {}
if {[info exists ::env(WEARCHAR_FROM)]} {
    set from $::env(WEARCHAR_FROM)
}
if {[info exists ::env(WEARCHAR_TO)]} {
    set to $::env(WEARCHAR_TO)
}
if {[info exists ::env(WEARCHAR_THROUGH)]} {
    foreach pin $::env(WEARCHAR_THROUGH) {
        lappend through -through [get_pins $pin]
    }
}

foreach edge {rise fall} {
    set paths [find_timing_paths -unconstrained -${edge}_from [get_ports $from] {*}$through \
                   -to [get_ports $to] -path_delay max]
    if {[llength $paths] != 1} {
        puts "paths: [llength $paths] paths for input $edge"
        exit 1
    }
    set points [get_property [lindex $paths 0] points]
    puts "arrival $edge [get_property [lindex $points end] arrival]"
}
exit 0
