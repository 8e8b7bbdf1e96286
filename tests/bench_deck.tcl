# ---------------------------------------------------------------------------
# bench_deck.tcl : seconds per point and per transient of timing decks
# ---------------------------------------------------------------------------
# tclsh tests/bench_deck.tcl [LIBDIR]
# LIBDIR is the wearchar package folder to time (default this tree's lib),
# so one run can time two versions on the same core.

set here [file dirname [file normalize [info script]]]
set library [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join [file dirname $here] lib]}]
set auto_path [linsert $auto_path 0 $library]
package require wearchar

# First arc of each cell, every state, every grid point.
# The same deck without points gives ngspice's start and the model load,
# which are taken off.
set cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__o211ai_4}
set work [file join [pwd] build bench_deck]
file delete -force $work

# the cells' extractions in the bench's own work area
::wearchar::set_work [file join $work work]
wearchar cells {*}$cells

set kit [::wearchar::kit::load sky130_fd_sc_hd]
set corner [::wearchar::lib::corner fresh_typ $kit]
set header [::wearchar::liberty::read_header [lindex [dict get $kit liberty_typical] 0]]

# seconds, points and transients of one deck
proc run_deck {kit corner header cell dir points} {
    file mkdir $dir
    set netlist [file join $dir cell.sp]
    ::wearchar::write_file $netlist [::wearchar::netlist::plain $kit $cell]
    set plan [::wearchar::lib::plan $kit $cell $corner {fresh 0} $header $netlist $dir $points]
    dict set plan leakage 0
    dict set plan results [file join $dir results.txt]
    set deck [::wearchar::deck::write $plan [file join $dir deck.sp]]
    set started [clock milliseconds]
    exec ngspice -b $deck > [file join $dir deck.log] 2>@1
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set results [::wearchar::measure::parse [dict get $plan results]]
    if {[llength [dict get $results failed]]} {
        puts stderr "bench_deck: $cell: [llength [dict get $results failed]] points failed"
        exit 1
    }
    set transients [regexp -all {Initial Transient Solution} [::wearchar::read_file [file join $dir deck.log]]]
    list $seconds [dict size [dict get $results points]] $transients
}

puts [format "%-26s %6s %10s %10s %12s" cell points transients "s/point" "s/transient"]
foreach cell $cells {
    set dir [file join $work $cell]
    set netlist [file join $dir cell.sp]
    file mkdir $dir
    ::wearchar::write_file $netlist [::wearchar::netlist::plain $kit $cell]
    set full [::wearchar::lib::plan $kit $cell $corner {fresh 0} $header $netlist $dir]
    set arc [lindex [dict get $full arcs] 0]
    set id [::wearchar::deck::arc_id $arc]
    set index_1 [dict get $arc index_1]
    set index_2 [dict get $arc index_2]
    set points {}
    set i 0
    foreach slew $index_1 {
        set j 0
        foreach load $index_2 {
            lappend points [list grid $i $j $slew $load]
            incr j
        }
        incr i
    }
    lassign [run_deck $kit $corner $header $cell [file join $dir none] [dict create $id {}]] \
        base_seconds base_points base_transients
    lassign [run_deck $kit $corner $header $cell [file join $dir all] [dict create $id $points]] \
        seconds count transients
    set extra [expr {$seconds - $base_seconds}]
    puts stderr [format "%s: %.2f s with points, %.2f s without" $cell $seconds $base_seconds]
    puts [format "%-26s %6d %10d %10.3f %12.3f" $cell [expr {$count - $base_points}] \
              [expr {$transients - $base_transients}] [expr {$extra / ($count - $base_points)}] \
              [expr {$extra / ($transients - $base_transients)}]]
}
