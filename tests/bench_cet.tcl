# ---------------------------------------------------------------------------
# bench_cet.tcl : time of the CET cabin mission over every built PMOS
# ---------------------------------------------------------------------------
# Reads the stress fractions of the shift files in the work area (run
# 'wearchar shift' first) and runs the cabin mission once per PMOS, with
# no sharing between PMOS of equal stress fraction. The map is built
# first and timed apart.

set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join [file dirname $here] lib]]
package require wearchar

set kitname sky130_fd_sc_hd
set ageing  [::wearchar::methods::ageing $kitname]
set mission [::wearchar::mission::load cabin]
set vdd     [dict get [::wearchar::kit::load $kitname] vdd]

set files [lsort [glob -nocomplain -directory [file join [::wearchar::work] shift $kitname] *.cabin.tcl]]
if {![llength $files]} {
    puts "bench: no shift files in [file join [::wearchar::work] shift $kitname]; run 'wearchar shift' first"
    exit 1
}
set fractions {}
foreach path $files {
    dict for {device entry} [dict get [::wearchar::read_state $path] devices] {
        lappend fractions [dict get $entry stress]
    }
}

set start [clock microseconds]
::wearchar::cet::map $ageing
set map_seconds [expr {([clock microseconds] - $start) / 1e6}]

set best ""
foreach round {1 2 3} {
    set start [clock microseconds]
    foreach stress $fractions {
        ::wearchar::cet::shift $ageing $mission $stress $vdd
    }
    set seconds [expr {([clock microseconds] - $start) / 1e6}]
    if {$best eq "" || $seconds < $best} {
        set best $seconds
    }
}
puts [format "bench: map of %d traps built in %.3f s" [dict get [::wearchar::cet::map $ageing] traps] $map_seconds]
puts [format "bench: cabin mission for %d PMOS of %d cells in %.3f s (best of 3 rounds)" \
          [llength $fractions] [llength $files] $best]
