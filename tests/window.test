# ---------------------------------------------------------------------------
# window.test : settling windows that double, and a point that never settles
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

proc one_point {work cell corner_name pin side slew load} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set corner [::wearchar::lib::corner $corner_name $kit]
    set netlist [file join $work cell.sp]
    ::wearchar::write_file $netlist [::wearchar::netlist::plain $kit $cell]
    set header [::wearchar::liberty::read_header [lindex [dict get $kit liberty_typical] 0]]
    set plan [::wearchar::lib::plan $kit $cell $corner {fresh 0} $header $netlist $work \
                  [dict create $pin [list [list grid 0 0 $slew $load]]]]
    if {$side ne ""} {
        set arcs [lmap arc [dict get $plan arcs] {
            dict set arc states [list [dict create side $side rise fall]]
        }]
        dict set plan arcs $arcs
    }
    dict set plan results [file join $work results.txt]
    ::wearchar::deck::write $plan [file join $work deck.sp]
    exec ngspice -b [file join $work deck.sp] > [file join $work deck.log] 2>@1
    list $plan [::wearchar::measure::parse [dict get $plan results]]
}

test window-1.1 {a slow point runs out of its first window, is run again wider and passes} -constraints {ngspice pdk} -setup {
    set work [scratch_work window1]
} -body {
    # inv_1 rising into 0.181284 pF settles in about 9 ns; the first window
    # is 20 kohm times the load plus the ramp, about 3.6 ns. The rise is
    # the second edge, so its window is span2.
    lassign [one_point $work sky130_fd_sc_hd__inv_1 fresh_typ A {} 0.01 0.181284] plan results
    ::wearchar::measure::complete $plan $results
    set values [dict get $results points {A 0 fresh grid 0 0}]
    set first [expr {20e3 * 0.181284e-12 + 0.01e-9 / 0.6}]
    expr {[dict get $values span2] > 1.9 * $first}
} -result 1

test window-1.2 {a point whose output never switches fails by cell and corner after three doublings} -constraints {ngspice pdk} -setup {
    set work [scratch_work window2]
} -body {
    # B1 high holds the output of a21oi_2 low, so A1 never moves it
    lassign [one_point $work sky130_fd_sc_hd__a21oi_2 fresh_typ A1 {A2 1 B1 1} 0.05 0.005] plan results
    # both edges' first transients and three reruns of each, every rerun
    # with its window doubled
    set transients [regexp -all {Initial Transient Solution} [::wearchar::read_file [file join $work deck.log]]]
    list [catch {::wearchar::measure::complete $plan $results} message] $message $transients
} -result {1 {wearchar: sky130_fd_sc_hd__a21oi_2/fresh_typ: 1 measurements missing: A1 0 fresh grid 0 0} 8}

cleanupTests
