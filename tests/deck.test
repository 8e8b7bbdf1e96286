# ---------------------------------------------------------------------------
# deck.test : input edges, transient count and timing deck text
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set work [scratch_work deck]

# numbers agree within an absolute tolerance, element by element
proc within {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
proc femto {expected actual} { within 1e-15 $expected $actual }
customMatch femto femto

set sky130_thresholds {
    in_rise 50.0 in_fall 50.0 out_rise 50.0 out_fall 50.0
    lower_rise 20.0 upper_rise 80.0 lower_fall 20.0 upper_fall 80.0 derate 1.0
}

proc ramp_plan {thresholds} {
    dict create units {time 1e-9 cap 1e-12 leakage 1e-9} waveform {} thresholds $thresholds
}

# Shape of a lib::plan for a nand2_1 at an aged corner: one arc (A, side
# B high) with one grid point and one unseen point, fresh and powerlaw.
proc small_plan {results} {
    set kit [dict create name sky130_fd_sc_hd \
        models {${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice} process tt \
        power {VPWR VPB} ground {VGND VNB} vdd 1.80]
    set corner [dict create name cabin_end_hot_powerlaw fresh 0 temp 125 \
        temp_name hot vdd 1.80 mission cabin method powerlaw]
    set arc [dict create pin A output Y sense negative_unate \
        states [list [dict create side {B 1} rise fall]] \
        index_1 {0.01 0.5} index_2 {0.0005 0.05} template del_1_7_7 \
        points {{grid 0 0 0.01 0.0005} {unseen 0 0 0.1733333 0.0170000}}]
    dict create kit $kit cell sky130_fd_sc_hd__nand2_1 corner $corner \
        netlist [file join [file dirname $results] cell.sp] variants {fresh 0 powerlaw 1} \
        thresholds $::sky130_thresholds units {time 1e-9 cap 1e-12 leakage 1e-9} \
        waveform {} waveform_points {voltages {0.0 1.0}} \
        tedge1 $::wearchar::lib::tedge1 options $::wearchar::lib::options \
        results $results ports {A B VGND VNB VPB VPWR Y} inputs {A B} output Y \
        function (!A)|(!B) arcs [list $arc]
}

# ---------------------------------------------------------------------------
# Input edge from the kit's driver waveform
# ---------------------------------------------------------------------------

if {[testConstraint pdk]} {
    set typical [lindex [dict get [::wearchar::kit::load sky130_fd_sc_hd] liberty_typical] 0]
    set header [::wearchar::liberty::read_header $typical]
    set facts [::wearchar::lib::header_facts $header]
    set waveform_plan [dict create units [dict get $facts units] \
        thresholds [dict get $facts thresholds] waveform [dict get $header driver_waveform]]
}

test deck-1.1 {waveform slew on the grid gives the tabulated times} -constraints pdk -body {
    lindex [::wearchar::deck::edge $waveform_plan 0.1224745] 0
} -match femto -result {0 0.1020621e-9 0.2041242e-9}

test deck-1.2 {waveform voltages are the index_2 levels} -constraints pdk -body {
    lmap value [lindex [::wearchar::deck::edge $waveform_plan 0.1224745] 1] {expr {double($value)}}
} -result {0.0 0.5 1.0}

# The kit rows are all slew/0.6 at the end and half that in the middle,
# so a slew between rows 0.1224745 and 0.2823108 lands on slew/0.6 too.
test deck-1.3 {waveform slew off the grid is interpolated between rows} -constraints pdk -body {
    lindex [::wearchar::deck::edge $waveform_plan 0.2] 0
} -match femto -result [list 0 [expr {0.2 / 0.6 * 0.5e-9}] [expr {0.2 / 0.6 * 1e-9}]]

test deck-1.4 {waveform slew past the last row is extended} -constraints pdk -body {
    lindex [::wearchar::deck::edge $waveform_plan 2.0] 0
} -match femto -result [list 0 [expr {2.0 / 0.6 * 0.5e-9}] [expr {2.0 / 0.6 * 1e-9}]]

# ---------------------------------------------------------------------------
# Straight ramp
# ---------------------------------------------------------------------------

test deck-2.1 {ramp without a waveform: full ramp is slew/0.6} -body {
    lassign [::wearchar::deck::edge [ramp_plan $sky130_thresholds] 0.12] times voltages
    concat $times $voltages
} -match femto -result {0 0.2e-9 0 1}

test deck-2.2 {ramp 20 to 80 % time equals the slew} -body {
    lassign [::wearchar::deck::edge [ramp_plan $sky130_thresholds] 0.12] times
    set full [lindex $times end]
    expr {0.8 * $full - 0.2 * $full}
} -match femto -result 0.12e-9

test deck-2.3 {ramp with derate 0.5 and 10 to 90 % thresholds} -body {
    # threshold time 0.12 ns x 0.5 = 60 ps over 80 % of the swing
    set thresholds [dict merge $sky130_thresholds {lower_rise 10.0 upper_rise 90.0 derate 0.5}]
    lindex [::wearchar::deck::edge [ramp_plan $thresholds] 0.12] 0
} -match femto -result {0 75e-12}

# ---------------------------------------------------------------------------
# Piecewise-linear lookup
# ---------------------------------------------------------------------------

test deck-3.1 {line_at inside, on a point and past both ends} -body {
    set xs {1.0 2.0 4.0}
    set ys {10.0 20.0 60.0}
    lmap x {1.5 2.0 3.0 0.0 6.0} {::wearchar::deck::line_at $xs $ys $x}
} -result {15.0 20.0 40.0 0.0 100.0}

test deck-3.2 {line_at with one point fails naming the waveform} -body {
    ::wearchar::deck::line_at {1.0} {10.0} 2.0
} -returnCodes error -result {wearchar: driver_waveform: needs two slews at least}

# ---------------------------------------------------------------------------
# Transient count
# ---------------------------------------------------------------------------

test deck-4.1 {count is states x points x variants over the arcs} -body {
    set plan [small_plan [file join $work results.txt]]
    set second [dict create pin B output Y states {{side {A 1} rise fall} {side {A 0} rise fall}} \
                    points {{grid 0 0 0.01 0.0005} {grid 0 1 0.01 0.05} {grid 1 0 0.5 0.0005}}]
    set one [::wearchar::deck::count $plan]
    dict lappend plan arcs $second
    set two [::wearchar::deck::count $plan]
    dict set plan variants {fresh 0}
    list $one $two [::wearchar::deck::count $plan]
} -result {4 16 8}

# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

set results [file join $work cell results.txt]
set deck_path [file join $work cell deck.sp]

test deck-5.1 {deck is written and returns its path} -body {
    ::wearchar::deck::write [small_plan $results] $deck_path
} -result $deck_path

set deck_lines [expr {[file exists $deck_path] ? [split [::wearchar::read_file $deck_path] \n] : {}}]

test deck-5.2 {first line is the title naming cell and corner} -body {
    lindex $deck_lines 0
} -result {* wearchar timing deck sky130_fd_sc_hd__nand2_1 cabin_end_hot_powerlaw}

test deck-5.3 {the point count is the first line echoed} -body {
    lindex [lsearch -all -inline -glob $deck_lines echo*] 0
} -result {echo "points: 4"}

test deck-5.4 {one ok and one failed result line per point and variant} -body {
    set found {}
    foreach line $deck_lines {
        if {[regexp {^echo "@m (\S+ \S+ \S+ \S+ \S+ \S+) (ok|failed) } $line -> key status]} {
            lappend found "$key $status"
        }
    }
    set found
} -result {{A 0 fresh grid 0 0 ok} {A 0 fresh grid 0 0 failed} {A 0 fresh unseen 0 0 ok} {A 0 fresh unseen 0 0 failed} {A 0 powerlaw grid 0 0 ok} {A 0 powerlaw grid 0 0 failed} {A 0 powerlaw unseen 0 0 ok} {A 0 powerlaw unseen 0 0 failed}}

test deck-5.5 {every result line appends to the results file} -body {
    set lines [lsearch -all -inline -glob $deck_lines {echo "@*}]
    list [llength $lines] [llength [lsearch -all -glob $lines "*\" >> $results"]] \
        [llength [lsearch -all -glob $lines "echo \"@begin *\" > $results"]]
} -result {18 17 1}

test deck-5.6 {option line sets gmin 1e-15} -body {
    lsearch -inline -glob $deck_lines .option*
} -result {.option reltol=1e-4 gmin=1e-15}

test deck-5.7 {one ngspice thread, no template field left over} -body {
    list [expr {[lsearch -exact $deck_lines {set num_threads = 1}] >= 0}] \
        [regexp {@[A-Z_0-9]+@} [join $deck_lines \n]]
} -result {1 0}

test deck-5.8 {supplies, input source and load on the cell's nodes} -body {
    list [lsearch -all -inline -glob $deck_lines vsupply_*] \
        [lsearch -inline -glob $deck_lines {xdut *}] \
        [lsearch -inline -glob $deck_lines {cload *}] \
        [llength [lsearch -all -glob $deck_lines {vin_* pwl(*}]]
} -result {{{vsupply_VPWR vpwr 0 {vdd}} {vsupply_VPB vpb 0 {vdd}} {vsupply_VGND vgnd 0 0} {vsupply_VNB vnb 0 0}} {xdut a b vgnd vnb vpb vpwr y sky130_fd_sc_hd__nand2_1} {cload y 0 {cload}} 2}

test deck-5.9 {side input B is held high for the A arc, in both edges' sources} -body {
    set end [lsearch -glob $deck_lines {echo "progress: leakage*}]
    set levels {}
    foreach line [lsearch -all -inline -glob [lrange $deck_lines 0 $end] {alter @vin_B\[pwl\] = *}] {
        regexp {\[ (.*) \]$} $line -> values
        foreach {time value} $values {
            lappend levels [format %g $value]
        }
    }
    list [llength [lsearch -all -glob [lrange $deck_lines 0 $end] {alter @vin_B*}]] [lsort -unique $levels]
} -result {8 1.8}

test deck-5.10 {leakage: one operating point per input state and variant} -body {
    lsearch -all -inline -regexp $deck_lines {^echo "@leak}
} -match glob -result {{echo "@leak fresh A=0,B=0 *} {echo "@leak fresh A=0,B=1 *} {echo "@leak fresh A=1,B=0 *} {echo "@leak fresh A=1,B=1 *} {echo "@leak powerlaw A=0,B=0 *} {echo "@leak powerlaw A=0,B=1 *} {echo "@leak powerlaw A=1,B=0 *} {echo "@leak powerlaw A=1,B=1 *}}

test deck-5.11 {a deck without its template fails naming the file} -body {
    set saved $::wearchar::root
    set ::wearchar::root [file join $work noroot]
    ::wearchar::deck::write [small_plan $results] [file join $work other deck.sp]
} -cleanup {
    set ::wearchar::root $saved
} -returnCodes error -result "wearchar: [file join $work noroot decks timing.sp]: file not found or not readable"

# ---------------------------------------------------------------------------
# Edge order
# ---------------------------------------------------------------------------

# The first edge of every transient makes the output fall: a negative
# arc starts with the input low and rising, a positive one with it high
# and falling, and a binate pin chooses per state.
proc edge_plan {results function states} {
    set plan [small_plan $results]
    dict set plan cell sky130_fd_sc_hd__buf_1
    dict set plan function $function
    dict set plan inputs {A B}
    dict set plan arcs [list [dict create pin A output Y sense positive_unate states $states \
        index_1 {0.01 0.5} index_2 {0.0005 0.05} template del_1_7_7 \
        points {{grid 0 0 0.01 0.0005}}]]
    dict set plan variants {fresh 0}
    return $plan
}

# per state: the switching pin's start and end level in each edge's
# source, and the two delay measurements
proc edge_lines {plan} {
    set path [file join $::work edges deck.sp]
    ::wearchar::deck::write $plan $path
    set lines [split [::wearchar::read_file $path] \n]
    set end [lsearch -glob $lines {echo "progress: leakage*}]
    set found {}
    foreach line [lrange $lines 0 $end] {
        if {[regexp {^alter @vin_A\[pwl\] = \[ (.*) \]$} $line -> values]} {
            lappend found "A [format %g [lindex $values 1]] to [format %g [lindex $values end]]"
        } elseif {[regexp {^meas tran delay[12] } $line]} {
            lappend found $line
        }
    }
    return $found
}

test deck-6.1 {positive unate: the input falls first and the output falls with it} -body {
    edge_lines [edge_plan [file join $work edges results.txt] A&B [list [dict create side {B 1} rise rise]]]
} -result {{A 1.8 to 0} {meas tran delay1 trig v(a) val=0.9 fall=1 targ v(y) val=0.9 fall=1} {A 0 to 1.8} {meas tran delay2 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1}}

test deck-6.2 {negative unate: the input rises first, the output falls} -body {
    edge_lines [edge_plan [file join $work edges results.txt] !(A&B) [list [dict create side {B 1} rise fall]]]
} -result {{A 0 to 1.8} {meas tran delay1 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1} {A 1.8 to 0} {meas tran delay2 trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1}}

test deck-6.3 {binate, in both orders of its states: each state starts where its output falls first} -body {
    set rising [dict create side {B 0} rise rise]
    set falling [dict create side {B 1} rise fall]
    list [lmap line [edge_lines [edge_plan [file join $work edges results.txt] A^B [list $rising $falling]]] {
             if {![string match {A *} $line]} continue; set line}] \
         [lmap line [edge_lines [edge_plan [file join $work edges results.txt] A^B [list $falling $rising]]] {
             if {![string match *delay1* $line]} continue; set line}]
} -result {{{A 1.8 to 0} {A 0 to 1.8} {A 0 to 1.8} {A 1.8 to 0}} {{meas tran delay1 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1} {meas tran delay1 trig v(a) val=0.9 fall=1 targ v(y) val=0.9 fall=1}}}

# Thresholds of 40 % on input rise and 60 % on input fall show which edge
# each trigger takes.
test deck-6.4 {each trigger takes the threshold of its own input edge} -body {
    set plan [edge_plan [file join $work edges results.txt] A&B [list [dict create side {B 1} rise rise]]]
    dict set plan thresholds in_rise 40.0
    dict set plan thresholds in_fall 60.0
    lmap line [edge_lines $plan] {
        if {![string match meas* $line]} continue
        format %.6g [string range [lindex $line 5] 4 end]
    }
} -result {1.08 0.72}

# ---------------------------------------------------------------------------
# Cell without inputs
# ---------------------------------------------------------------------------

proc tie_plan {results} {
    set plan [small_plan $results]
    dict set plan cell sky130_fd_sc_hd__conb_1
    dict set plan ports {VGND VNB VPB VPWR HI LO}
    dict set plan inputs {}
    dict set plan output ""
    dict set plan function ""
    dict set plan arcs {}
    return $plan
}

test deck-7.1 {a tie cell's deck: no input source, no load, no transient, one operating point per variant} -body {
    set path [file join $work tie deck.sp]
    ::wearchar::deck::write [tie_plan [file join $work tie results.txt]] $path
    set lines [split [::wearchar::read_file $path] \n]
    list [llength [lsearch -all -glob $lines {vin_*}]] [llength [lsearch -all -glob $lines {cload *}]] \
         [lsearch -inline -glob $lines {echo "points*}] [llength [lsearch -all -exact $lines tran*]] \
         [llength [lsearch -all -exact $lines op]] \
         [lsearch -all -inline -regexp $lines {^echo "@leak}] \
         [regexp {@[A-Z_0-9]+@} [join $lines \n]]
} -match glob -result {0 0 {echo "points: 0"} 0 2 {{echo "@leak fresh none leakage=*} {echo "@leak powerlaw none leakage=*}} 0}

file delete -force $work
cleanupTests
