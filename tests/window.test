# ---------------------------------------------------------------------------
# window.test : settling windows that double, and a point that never settles
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

proc one_point {work cell corner_name pin side slew load} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set corner [::wearchar::lib::corner $corner_name $kit]
    wearchar cells $cell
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

test window-1.2 {a point whose output never switches fails by cell and corner after three doublings of each window} -constraints {ngspice pdk} -setup {
    set work [scratch_work window2]
} -body {
    # B1 high holds the output of a21oi_2 low, so A1 never moves it
    lassign [one_point $work sky130_fd_sc_hd__a21oi_2 fresh_typ A1 {A2 1 B1 1} 0.05 0.005] plan results
    # both edges' first transients and three reruns of each, every rerun
    # with its window doubled: the first window is 2 x 50 ps + 4 x 50 ps
    # + ramp + 20 ps, the ramp 0.05 ns / 0.6 = 83.33 ps, so the last
    # span is 83.33 ps + 8 x 403.33 ps = 3.31 ns
    set transients [regexp -all {Initial Transient Solution} [::wearchar::read_file [file join $work deck.log]]]
    regexp {span1=(\S+) span2=(\S+)} [::wearchar::read_file [dict get $plan results]] -> span1 span2
    list [catch {::wearchar::measure::complete $plan $results} message] $message $transients \
         [format %.4g $span1] [format %.4g $span2]
} -result {1 {wearchar: sky130_fd_sc_hd__a21oi_2/fresh_typ: 1 measurements missing: A1 0 fresh grid 0 0} 8 3.31e-09 3.31e-09}

# ---------------------------------------------------------------------------
# Supply-current settle test
# ---------------------------------------------------------------------------

# The settle test as the deck writes it, judged by ngspice itself at a
# window-end current the given share of the limit away from the leakage.
# With peak 100 uA and current_share 1e-3 the limit is 100 nA.
proc settle_verdict {factor sign} {
    set work [file join [::tcltest::temporaryDirectory] settle-[pid]]
    file mkdir $work
    set peak 1e-4
    set leak 5e-12
    set tail [expr {$leak + $sign * $factor * $::wearchar::deck::current_share * $peak}]
    set deck [file join $work settle.sp]
    ::wearchar::write_file $deck [join [list "* settle test" "v1 1 0 1" "r1 1 0 1k" ".control" \
        "let tail = [format %.9e $tail]" "let leak = $leak" "let peak = $peak" \
        "let verdict = [::wearchar::deck::settle_test tail leak peak]" \
        {echo "verdict $&verdict"} "quit" ".endc" ".end"] \n]
    set log [exec ngspice -b $deck 2>@1]
    file delete -force $work
    if {![regexp -line {^verdict (\S+)$} $log -> verdict]} {
        error "no verdict in: $log"
    }
    expr {int($verdict)}
}

test window-2.1 {a window end just inside the current share settles, just past it does not, above and below the leakage} -constraints ngspice -body {
    list [settle_verdict 0.999 1] [settle_verdict 1.001 1] [settle_verdict 0.999 -1] [settle_verdict 1.001 -1]
} -result {1 0 1 0}

test window-2.2 {the settle test compares with the share of the window's peak} -body {
    ::wearchar::deck::settle_test tail1 idle2 peak1
} -result "(abs(tail1 - idle2) le $::wearchar::deck::current_share*peak1)"

# The other output's level test as the deck writes it, judged by ngspice:
# within the 9 mV band of its operating-point level, just inside and just
# past, above and below it.
proc near_verdict {offset} {
    set work [file join [::tcltest::temporaryDirectory] near-[pid]]
    file mkdir $work
    set deck [file join $work near.sp]
    ::wearchar::write_file $deck [join [list "* near test" "v1 1 0 1" "r1 1 0 1k" ".control" \
        "let level = [format %.9e [expr {1.79 + $offset}]]" "let reference = 1.79" \
        "let verdict = [::wearchar::deck::near_test level reference 0.009]" \
        {echo "verdict $&verdict"} "quit" ".endc" ".end"] \n]
    set log [exec ngspice -b $deck 2>@1]
    file delete -force $work
    if {![regexp -line {^verdict (\S+)$} $log -> verdict]} {
        error "no verdict in: $log"
    }
    expr {int($verdict)}
}

test window-2.3 {an other output 8.99 mV from its operating-point level settles, 9.01 mV does not, in both directions} -constraints ngspice -body {
    list [near_verdict 0.00899] [near_verdict 0.00901] [near_verdict -0.00899] [near_verdict -0.00901]
} -result {1 0 1 0}

# ---------------------------------------------------------------------------
# Windows doubled
# ---------------------------------------------------------------------------

# The decks of one arc at the first and last grid point, every state,
# run as written and with every window doubled. Returns the largest
# relative change of a delay or transition and of an edge's energy, each
# with the point where it is.
proc doubled {work cell id} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set corner [::wearchar::lib::corner fresh_typ $kit]
    wearchar cells $cell
    set netlist [file join $work cell.sp]
    ::wearchar::write_file $netlist [::wearchar::netlist::plain $kit $cell]
    set header [::wearchar::liberty::read_header [lindex [dict get $kit liberty_typical] 0]]
    set full [::wearchar::lib::plan $kit $cell $corner {fresh 0} $header $netlist $work]
    foreach arc [dict get $full arcs] {
        if {[dict get $arc id] eq $id} {
            set index_1 [dict get $arc index_1]
            set index_2 [dict get $arc index_2]
        }
    }
    set last_1 [expr {[llength $index_1] - 1}]
    set last_2 [expr {[llength $index_2] - 1}]
    set points [list [list grid 0 0 [lindex $index_1 0] [lindex $index_2 0]] \
                     [list grid $last_1 $last_2 [lindex $index_1 end] [lindex $index_2 end]]]
    set plan [::wearchar::lib::plan $kit $cell $corner {fresh 0} $header $netlist $work \
                  [dict create $id $points]]
    set arc [lindex [dict get $plan arcs] 0]
    set measured {}
    foreach stretch {1 2} {
        dict set plan results [file join $work results$stretch.txt]
        set deck [file join $work deck$stretch.sp]
        ::wearchar::deck::write $plan $deck
        set text [::wearchar::read_file $deck]
        if {[regsub -line {^let stretch = 1$} $text "let stretch = $stretch" text] != 1} {
            error "no window factor line in $deck"
        }
        ::wearchar::write_file $deck $text
        exec ngspice -b $deck > [file join $work deck$stretch.log] 2>@1
        set results [::wearchar::measure::parse [dict get $plan results]]
        ::wearchar::measure::complete $plan $results
        lappend measured $results
    }
    lassign $measured single double
    set worst [dict create timing {0.0 ""} energy {0.0 ""}]
    dict for {key values} [dict get $single points] {
        foreach name {delay1 slew1 delay2 slew2} {
            set a [dict get $values $name]
            set b [dict get $double points $key $name]
            set change [expr {100.0 * abs($b - $a) / abs($a)}]
            if {$change > [lindex [dict get $worst timing] 0]} {
                dict set worst timing [list $change "$key $name"]
            }
        }
    }
    set vdd [dict get $corner vdd]
    foreach point $points {
        lassign $point kind i j slew load
        set farad [expr {$load * [dict get $plan units cap]}]
        foreach edge {rise fall} {
            set a [dict get [::wearchar::tables::worst $single $arc fresh $kind $i $j $edge $vdd $farad] energy]
            set b [dict get [::wearchar::tables::worst $double $arc fresh $kind $i $j $edge $vdd $farad] energy]
            set change [expr {100.0 * abs($b - $a) / abs($a)}]
            if {$change > [lindex [dict get $worst energy] 0]} {
                dict set worst energy [list $change "$id $kind $i $j ${edge}_power"]
            }
        }
    }
    return $worst
}

# runs shared by the timing and the energy tests
set doubled_runs [dict create]
proc doubled_run {cell id} {
    if {![dict exists $::doubled_runs $cell]} {
        dict set ::doubled_runs $cell [doubled [scratch_work window-[string map {sky130_fd_sc_hd__ ""} $cell]] $cell $id]
    }
    dict get $::doubled_runs $cell
}

test window-3.1 {fa_1 A>SUM: doubling every window moves no delay or transition by more than 0.1 %} -constraints {ngspice pdk} -body {
    lassign [dict get [doubled_run sky130_fd_sc_hd__fa_1 A>SUM] timing] worst where
    expr {$worst <= 0.1 ? "within" : "[format %.4f $worst] % at $where"}
} -result within

test window-3.2 {mux2i_1 S: doubling every window moves no delay or transition by more than 0.1 %} -constraints {ngspice pdk} -body {
    lassign [dict get [doubled_run sky130_fd_sc_hd__mux2i_1 S] timing] worst where
    expr {$worst <= 0.1 ? "within" : "[format %.4f $worst] % at $where"}
} -result within

# The charge that internal nodes draw after a window closes is counted in
# no window, so an edge's energy still moves with the window. That miss
# stands in signoff/pending as wearchar:energy:creep_tail, which says
# which nodes and cells; the test passes while the miss is listed and
# fails once the row is stale.
test window-3.3 {fa_1 and mux2i_1: doubling every window moves no energy by more than 0.1 %, or the miss is listed} -constraints {ngspice pdk} -body {
    set lines {}
    foreach {cell id} {sky130_fd_sc_hd__fa_1 A>SUM sky130_fd_sc_hd__mux2i_1 S} {
        lassign [dict get [doubled_run $cell $id] energy] worst where
        if {$worst > 0.1} {
            lappend lines "[string map {sky130_fd_sc_hd__ ""} $cell] $where moves [format %.3f $worst] %"
        }
    }
    set listed [expr {"wearchar:energy:creep_tail" in
                      [::wearchar::verify::pending_rows [file join $::repo_root signoff pending]]}]
    if {[llength $lines] && $listed} {
        puts "window-3.3: listed miss (wearchar:energy:creep_tail): [join $lines {; }]"
        return listed
    }
    if {![llength $lines] && !$listed} {
        return met
    }
    if {$listed} {
        return "every energy within 0.1 %, but wearchar:energy:creep_tail still stands in signoff/pending"
    }
    join $lines "; "
} -match regexp -result {^(met|listed)$}

cleanupTests
