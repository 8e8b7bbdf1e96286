# ---------------------------------------------------------------------------
# sequential.test : flip-flop stored states, weights and refusals
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set work [scratch_work sequential]
set cases [file join $::tests_dir cases]
set dff sky130_fd_sc_hd__dfxtp_1

# the flip-flop alone in this file's own work area
if {[testConstraint pdk]} {
    wearchar cells $dff
}

# The dfxtp_1 deck loads the sky130 models, so it runs once and the tests
# below share its points.
proc dff_points {} {
    global dff_points dff
    if {![info exists dff_points]} {
        set kit [::wearchar::kit::load sky130_fd_sc_hd]
        set flop [::wearchar::cells::sequential $kit $dff]
        set dff_points [::wearchar::stress::stored_points $kit $dff \
            [::wearchar::stress::subckt_text $kit $dff] 25 [dict get $kit vdd] \
            [::wearchar::stress::stored_states $flop] $flop]
    }
    return $dff_points
}

# small flip-flop stand-in and its printed transient ends
set tdff_text [::wearchar::read_file [file join $cases stored_cell.sp]]
set tdff_flop {group ff clock CLK data D stored Q outputs {Q 1}}
set tdff_nodes [::wearchar::stress::nodes_of $tdff_text tdff]
set kit_stub [dict create pmos_models {sky130_fd_pr__pfet_01v8_hvt} nmos_models {sky130_fd_pr__nfet_01v8}]

proc tdff_read {log states} {
    global tdff_text tdff_nodes
    ::wearchar::stress::read_ends tdff $log $tdff_text $tdff_nodes $states
}

# the committed log with one edit, written to a scratch file
proc edited_log {name from to} {
    set text [::wearchar::read_file [file join $::cases stored_ends.log]]
    set at [string first $from $text]
    if {$at < 0} {
        error "stored_ends.log holds no '$from'"
    }
    set path [file join [::tcltest::temporaryDirectory] $name-[pid].log]
    ::wearchar::write_file $path [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    return $path
}

# one settled point of tdff at the given stored level and Q voltage
proc tdff_point {state q} {
    set nodes [dict create CLK [expr {[dict get $state CLK] * 1.8}] D [expr {[dict get $state D] * 1.8}] \
        VGND 0 VNB 0 VPB 1.8 VPWR 1.8 Q $q m [expr {(1 - [dict get $state Q]) * 1.8}]]
    dict create pins $state nodes $nodes supply {} start $nodes span {7.005e-09 8e-09}
}

# ---------------------------------------------------------------------------
# Flip-flop facts from the kit's Liberty
# ---------------------------------------------------------------------------

test sequential-1.1 {dfxtp_1 is a flip-flop clocked on CLK with next_state D and output Q} -constraints pdk -body {
    ::wearchar::cells::sequential [::wearchar::kit::load sky130_fd_sc_hd] $dff
} -result {group ff clock CLK data D stored Q outputs {Q 1}}

test sequential-1.2 {dfxbp_1 shows its state on Q and the inverse on Q_N; inv_1 is combinational} -constraints pdk -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    list [dict get [::wearchar::cells::sequential $kit sky130_fd_sc_hd__dfxbp_1] outputs] \
        [::wearchar::cells::sequential $kit sky130_fd_sc_hd__inv_1]
} -result {{Q 1 Q_N 0} {}}

test sequential-1.3 {a clear, an enable in next_state, a latch and a clock gate are refused by name} -constraints pdk -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    lmap cell {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_1} {
        catch {::wearchar::cells::sequential $kit $cell} message
        set message
    }
} -result {{wearchar: sequential cell sky130_fd_sc_hd__dfrtp_1 (ff group) with clear "!RESET_B": not built yet (listed in signoff/pending)} {wearchar: sequential cell sky130_fd_sc_hd__edfxtp_1 (ff group) with next_state "(D&DE) | (IQ&!DE)": not built yet (listed in signoff/pending)} {wearchar: sequential cell sky130_fd_sc_hd__dlxtp_1 (latch group): not built yet (listed in signoff/pending)} {wearchar: sequential cell sky130_fd_sc_hd__dlclkp_1 (integrated clock gate latch_posedge): not built yet (listed in signoff/pending)}}

test sequential-1.4 {cells writes dfxtp_1 into the cell set with its extraction} -constraints pdk -body {
    set state [::wearchar::read_state [file join $work cells.tcl]]
    list [dict get $state cells] [dict get $state netlists $dff source] \
        [::wearchar::stress::inputs sky130_fd_sc_hd $dff]
} -result [list $dff extracted {CLK D}]

test sequential-1.5 {the special NMOS of dfxtp_1's extraction is a transistor whose second terminal is its gate} -constraints pdk -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set text [::wearchar::stress::subckt_text sky130_fd_sc_hd $dff]
    set special {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(x\S+)\s.*\s(sky130_fd_pr__special_nfet_01v8)\s} $line -> name model]} {
            set device [dict create name $name model $model]
            lappend special [list $name [::wearchar::kit::is_nmos $kit $device] [::wearchar::kit::terminal $kit $device 1]]
        }
    }
    list [expr {[llength $special] > 0}] [lsort -unique [lmap entry $special {lrange $entry 1 end}]]
} -result {1 {{1 gate}}}

# ---------------------------------------------------------------------------
# States and probabilities
# ---------------------------------------------------------------------------

test sequential-2.1 {eight states, CLK D Q as bits from the top} -body {
    ::wearchar::stress::stored_states $tdff_flop
} -result {{CLK 0 D 0 Q 0} {CLK 0 D 0 Q 1} {CLK 0 D 1 Q 0} {CLK 0 D 1 Q 1} {CLK 1 D 0 Q 0} {CLK 1 D 0 Q 1} {CLK 1 D 1 Q 0} {CLK 1 D 1 Q 1}}

test sequential-2.2 {CLK takes 0.5 and Q the probability of D, given or defaulted} -body {
    list [::wearchar::stress::stored_prob $tdff_flop {D 0.8 A1 0.3}] \
        [::wearchar::stress::stored_prob $tdff_flop {}]
} -result {{CLK {value 0.5 source clock} D {value 0.8 source given} Q {value 0.8 source stored from D}} {CLK {value 0.5 source clock} D {value 0.5 source default} Q {value 0.5 source stored from D}}}

test sequential-2.3 {-prob naming CLK or Q fails naming the pin and why, D passes} -body {
    set fixed [::wearchar::stress::fixed_pins tdff $tdff_flop]
    list [catch {::wearchar::stress::check_prob {CLK 0.3} {CLK D} $fixed} one] $one \
        [catch {::wearchar::stress::check_prob {D 0.8 Q 0.8} {CLK D} $fixed} two] $two \
        [::wearchar::stress::check_prob {D 0.8} {CLK D} $fixed]
} -result {1 {wearchar: -prob: CLK is the clock of tdff, and its probability is fixed at 0.5} 1 {wearchar: -prob: Q is the stored state of tdff, which takes the probability of D; give D instead} {D 0.8}}

test sequential-2.4 {shift -prob naming CLK or Q fails by name and changes nothing} -constraints pdk -body {
    set before [tree_sum $work]
    set messages [lmap prob {{CLK 0.3} {Q 0.8}} {
        catch {wearchar shift -prob $prob} message
        set message
    }]
    list {*}$messages [expr {[tree_sum $work] eq $before}]
} -result {{wearchar: -prob: CLK is the clock of sky130_fd_sc_hd__dfxtp_1, and its probability is fixed at 0.5} {wearchar: -prob: Q is the stored state of sky130_fd_sc_hd__dfxtp_1, which takes the probability of D; give D instead} 1}

# ---------------------------------------------------------------------------
# Reader of the transient ends
# ---------------------------------------------------------------------------

test sequential-3.1 {the reader gives eight points in the netlist's spelling, without supply currents} -body {
    set points [tdff_read [file join $cases stored_ends.log] [::wearchar::stress::stored_states $tdff_flop]]
    set point [lindex $points 5]
    list [llength $points] [dict get $point pins] [dict keys [dict get $point nodes]] \
        [dict get $point nodes Q] [dict get $point nodes m] [dict exists $point supply] [dict get $point span]
} -result {8 {CLK 1 D 0 Q 1} {CLK D VGND VNB VPB VPWR Q m} 1.800000e+00 0.000000e+00 0 {7.005000e-09 8.000000e-09}}

test sequential-3.2 {a missing end-of-transient line fails by cell and state} -body {
    set log [edited_log missing "v(q)\[wearchar_last\] = 1.800000e+00\nv(xcell.m)\[wearchar_last\] = 0.000000e+00" \
                 "v(xcell.m)\[wearchar_last\] = 0.000000e+00"]
    tdff_read $log [::wearchar::stress::stored_states $tdff_flop]
} -cleanup {
    file delete $log
} -returnCodes error -match glob -result {wearchar: tdff: state 1 (CLK=0 D=0 Q=1): no value of Q at the end of the settle check, see *}

test sequential-3.3 {a garbled end-of-transient line fails by cell and state} -body {
    set log [edited_log garbled "v(xcell.m)\[wearchar_last\] = 1.800000e+00" "v(xcell.m)\[wearchar_last\] = 1.8000#0e+00"]
    tdff_read $log [::wearchar::stress::stored_states $tdff_flop]
} -cleanup {
    file delete $log
} -returnCodes error -match glob -result {wearchar: tdff: state 0 (CLK=0 D=0 Q=0): unreadable line 'v(xcell.m)\[wearchar_last\] = 1.8000#0e+00', see *}

test sequential-3.4 {a state whose block is missing fails by cell and state} -body {
    set log [edited_log no_block "wearchar_state 7" "wearchar_stat 7"]
    tdff_read $log [::wearchar::stress::stored_states $tdff_flop]
} -cleanup {
    file delete $log
} -returnCodes error -match glob -result {wearchar: tdff: state 7 (CLK=1 D=1 Q=1): no end of transient printed, see *}

test sequential-3.5 {an ngspice line inside a block fails as unreadable} -body {
    set log [edited_log error_line "wearchar_end 3" "Error: no such vector v(xcell.m)\nwearchar_end 3"]
    tdff_read $log [::wearchar::stress::stored_states $tdff_flop]
} -cleanup {
    file delete $log
} -returnCodes error -match glob -result {wearchar: tdff: state 3 (CLK=0 D=1 Q=1): unreadable line 'Error: no such vector v(xcell.m)', see *}

# ---------------------------------------------------------------------------
# Checks on the transient ends
# ---------------------------------------------------------------------------

# The band is 0.5 % of 1.8 V, 9 mV; each case lies 0.1 mV inside or past it.
test sequential-4.1 {a stored 1 at 1.7911 V passes and at 1.7909 V fails naming the state} -body {
    set state {CLK 0 D 1 Q 1}
    list [::wearchar::stress::check_stored $kit_stub tdff $tdff_text op.log [list [tdff_point $state 1.7911]] $tdff_flop 1.8] \
        [catch {::wearchar::stress::check_stored $kit_stub tdff $tdff_text op.log [list [tdff_point $state 1.7909]] $tdff_flop 1.8} message] $message
} -result {{} 1 {wearchar: tdff: state 0 (CLK=0 D=1 Q=1): Q is 1.7909 V, not within 0.5 % of its 1.8 V rail, see op.log}}

test sequential-4.2 {a stored 0 at 8.9 mV passes and at 9.1 mV fails naming the state} -body {
    set state {CLK 1 D 1 Q 0}
    list [::wearchar::stress::check_stored $kit_stub tdff $tdff_text op.log [list [tdff_point $state 0.0089]] $tdff_flop 1.8] \
        [catch {::wearchar::stress::check_stored $kit_stub tdff $tdff_text op.log [list [tdff_point $state 0.0091]] $tdff_flop 1.8} message] $message
} -result {{} 1 {wearchar: tdff: state 0 (CLK=1 D=1 Q=0): Q is 0.0091 V, not within 0.5 % of its 0 V rail, see op.log}}

test sequential-4.3 {an inverted output is held to the other rail} -body {
    set flop {group ff clock CLK data D stored Q outputs {Q 1 m 0}}
    set point [tdff_point {CLK 0 D 0 Q 1} 1.8]
    dict set point nodes m 0.05
    dict set point start m 0.05
    ::wearchar::stress::check_stored $kit_stub tdff $tdff_text op.log [list $point] $flop 1.8
} -returnCodes error -result {wearchar: tdff: state 0 (CLK=0 D=0 Q=1): m is 0.05 V, not within 0.5 % of its 0 V rail, see op.log}

# X2 (gate CLK, diffusions m and D) is stressed with CLK low, m high
test sequential-4.4 {a PMOS that changes its verdict over the settle check fails, in either order} -body {
    set messages {}
    foreach {early late} {1.8 1.0 1.0 1.8} {
        set point [tdff_point {CLK 0 D 0 Q 0} 0]
        dict set point start m $early
        dict set point nodes m $late
        catch {::wearchar::stress::check_stored $kit_stub tdff $tdff_text op.log [list $point] $tdff_flop 1.8} message
        lappend messages $message
    }
    set messages
} -result {{wearchar: tdff: state 0 (CLK=0 D=0 Q=0): PMOS X2 is stressed at 7.005 ns and not stressed at 8 ns, so the nodes have not settled, see op.log} {wearchar: tdff: state 0 (CLK=0 D=0 Q=0): PMOS X2 is not stressed at 7.005 ns and stressed at 8 ns, so the nodes have not settled, see op.log}}

test sequential-4.5 {a transient that ends early fails by state} -body {
    set point [tdff_point {CLK 0 D 0 Q 0} 0]
    dict set point span {7.005e-09 7.5e-09}
    ::wearchar::stress::check_stored $kit_stub tdff $tdff_text op.log [list $point] $tdff_flop 1.8
} -returnCodes error -result {wearchar: tdff: state 0 (CLK=0 D=0 Q=0): transient ended at 7.5e-09 s, not at 8.0 ns, see op.log}

# ---------------------------------------------------------------------------
# Stored states of dfxtp_1 from ngspice
# ---------------------------------------------------------------------------

test sequential-5.1 {every one of the eight states holds Q at its stored level} -constraints {ngspice pdk} -body {
    lmap point [dff_points] {
        set q [dict get $point nodes Q]
        set rail [expr {[dict get $point pins Q] ? 1.8 : 0.0}]
        list [dict get $point pins] [expr {abs($q - $rail) <= 0.009}]
    }
} -result {{{CLK 0 D 0 Q 0} 1} {{CLK 0 D 0 Q 1} 1} {{CLK 0 D 1 Q 0} 1} {{CLK 0 D 1 Q 1} 1} {{CLK 1 D 0 Q 0} 1} {{CLK 1 D 0 Q 1} 1} {{CLK 1 D 1 Q 0} 1} {{CLK 1 D 1 Q 1} 1}}

# X4 (VPWR a_1059_315 Q) is the output stage's pull-up, so without it Q
# cannot reach a stored 1
test sequential-5.2 {an extraction without the Q pull-up fails at the first stored 1} -constraints {ngspice pdk} -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set flop [::wearchar::cells::sequential $kit $dff]
    set text [::wearchar::stress::subckt_text $kit $dff]
    if {![regsub -line {^X4 Q a_1059_315 VPWR VPB .*\n} $text {} text]} {
        error "no X4 pull-up in the extraction"
    }
    ::wearchar::stress::stored_points $kit $dff $text 25 [dict get $kit vdd] \
        [::wearchar::stress::stored_states $flop] $flop
} -returnCodes error -match glob -result {wearchar: sky130_fd_sc_hd__dfxtp_1: state 1 (CLK=0 D=0 Q=1): Q is * V, not within 0.5 % of its 1.8 V rail, see *}

# X9 in the extraction of dfxtp_1 (node order drain gate source bulk) is
# VPWR a_634_159 a_561_413 VPB: the pull-up of the master's feedback,
# gated by the master's stored node a_634_159. That node follows D while
# CLK is low and holds the level clocked in (Q) while CLK is high, so X9
# is stressed where D = 0 with CLK low and where Q = 0 with CLK high:
# states 0, 1, 4 and 6. With -prob {D 0.8}, CLK takes 0.5 and Q 0.8:
#   state 0  CLK 0 D 0 Q 0   0.5 x 0.2 x 0.2 = 0.02
#   state 1  CLK 0 D 0 Q 1   0.5 x 0.2 x 0.8 = 0.08
#   state 4  CLK 1 D 0 Q 0   0.5 x 0.2 x 0.2 = 0.02
#   state 6  CLK 1 D 1 Q 0   0.5 x 0.8 x 0.2 = 0.08
#   stress fraction                          = 0.20
test sequential-5.3 {X9 is stressed in states 0, 1, 4 and 6 of the operating points} -constraints {ngspice pdk} -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set device [lsearch -inline -index 1 [dict get [::wearchar::kit::subckt $kit $dff] devices] X9]
    set stressed {}
    set index 0
    foreach point [dff_points] {
        if {[::wearchar::stress::stressed $device [dict get $point nodes] [dict get $kit vdd]]} {
            lappend stressed $index
        }
        incr index
    }
    list [dict get $device nodes] $stressed
} -result {{VPWR a_634_159 a_561_413 VPB} {0 1 4 6}}

test sequential-5.4 {shift -prob {D 0.8} gives X9 the hand sum and lists each pin's probability} -constraints {ngspice pdk} -body {
    wearchar shift -prob {D 0.8}
    set state [::wearchar::read_state [::wearchar::shift::file_of sky130_fd_sc_hd $dff cabin]]
    set hand [expr {0.5 * 0.2 * 0.2 + 0.5 * 0.2 * 0.8 + 0.5 * 0.2 * 0.2 + 0.5 * 0.8 * 0.2}]
    list [expr {abs([dict get $state devices X9 stress] - $hand) < 1e-9}] \
        [dict get $state devices X9 states] [dict get $state prob] [dict get $state inputs]
} -result {1 {0 1 4 6} {CLK {value 0.5 source clock} D {value 0.8 source given} Q {value 0.8 source stored from D}} {CLK D}}

test sequential-5.5 {the shift file loads with the -prob it was made with and is stale under another} -constraints {ngspice pdk} -body {
    list [dict get [::wearchar::shift::load sky130_fd_sc_hd $dff cabin {D 0.8}] cell] \
        [catch {::wearchar::shift::load sky130_fd_sc_hd $dff cabin {D 0.7}} message] $message
} -match glob -result [list $dff 1 {wearchar: *: stale: *}]

# ---------------------------------------------------------------------------
# Steps not built for a flip-flop
# ---------------------------------------------------------------------------

test sequential-6.1 {lib -corner fresh_typ refuses dfxtp_1 by name and writes nothing} -constraints pdk -body {
    set before [tree_sum $work]
    catch {wearchar lib -corner fresh_typ} message
    list $message [expr {[tree_sum $work] eq $before}]
} -result {{wearchar: sequential cell sky130_fd_sc_hd__dfxtp_1 (ff group): timing arcs: not built yet (listed in signoff/pending)} 1}

test sequential-6.2 {refine, verify and delays refuse dfxtp_1 by name} -constraints pdk -body {
    lmap command {
        {refine -corners fresh_typ}
        {verify -corner fresh_typ}
        {delays -corner cabin_end_hot}
    } {
        catch {wearchar {*}$command} message
        set message
    }
} -result [lrepeat 3 {wearchar: sequential cell sky130_fd_sc_hd__dfxtp_1 (ff group): timing arcs: not built yet (listed in signoff/pending)}]

file delete -force $work
cleanupTests
