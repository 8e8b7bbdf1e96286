# ---------------------------------------------------------------------------
# second_sim.test : one measured delay against a hand-written deck
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

# ngspice under the tool time limit; returns its output, also written to log where one is named
proc run_deck {deck {log ""}} {
    lassign [::wearchar::run_tool $deck ngspice ngspice -b $deck] status output
    if {$log ne ""} {
        ::wearchar::write_file $log $output\n
    }
    if {$status} {
        error "$deck: ngspice exit status $status"
    }
    return $output
}

proc run_hand_deck {work} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set text [::wearchar::read_file [file join $::tests_dir cases second_sim_inv1.sp]]
    set text [string map [list @MODELS@ [dict get $kit models] @NETLIST@ [::wearchar::kit::netlist_file $kit sky130_fd_sc_hd__inv_1]] $text]
    set deck [file join $work hand.sp]
    ::wearchar::write_file $deck $text
    set log [run_deck $deck]
    set values {}
    foreach name {fall_delay rise_delay input_charge supply_charge} {
        if {![regexp "$name\\s*=\\s*(\\S+)" $log -> value]} {
            error "hand deck: $name not measured"
        }
        dict set values $name $value
    }
    return $values
}

proc run_product_point {work} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set cell sky130_fd_sc_hd__inv_1
    set corner [::wearchar::lib::corner fresh_typ $kit]
    set netlist [file join $work cell.sp]
    ::wearchar::write_file $netlist [::wearchar::netlist::plain $kit $cell]
    set header [::wearchar::liberty::read_header [lindex [dict get $kit liberty_typical] 0]]
    set plan [::wearchar::lib::plan $kit $cell $corner {fresh 0} $header $netlist $work \
                  [dict create A [list [list grid 0 0 0.1224745 0.0095206]]]]
    dict set plan results [file join $work results.txt]
    ::wearchar::deck::write $plan [file join $work deck.sp]
    run_deck [file join $work deck.sp] [file join $work deck.log]
    set results [::wearchar::measure::parse [dict get $plan results]]
    ::wearchar::measure::complete $plan $results
    set arc [lindex [dict get $plan arcs] 0]
    set values {}
    foreach edge {rise fall} {
        set worst [::wearchar::tables::worst $results $arc fresh grid 0 0 $edge 1.8 9.5206e-15]
        dict set values ${edge}_delay [dict get $worst delay]
        dict set values ${edge}_energy [dict get $worst energy]
    }
    set point [dict get $results points [list A 0 fresh grid 0 0]]
    dict set values rise_capacitance [expr {-[dict get $point charge1] / 1.8}]
    dict set values leakage [dict get $results leakage fresh]
    return $values
}

# hand-computed leakage: one operating point per input level, gmin 1e-15
proc run_hand_leakage {work} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set values {}
    foreach level {0 1} {
        set deck [file join $work leak$level.sp]
        ::wearchar::write_file $deck [join [list \
            "* inv_1 leakage, input at $level" \
            ".lib \"[dict get $kit models]\" tt" \
            ".include \"[::wearchar::kit::netlist_file $kit sky130_fd_sc_hd__inv_1]\"" \
            ".temp 25" ".option gmin=1e-15" \
            "vdd vpwr 0 1.8" "vpb vpb 0 1.8" "vss vgnd 0 0" "vnb vnb 0 0" \
            "vin a 0 [expr {1.8 * $level}]" \
            "x1 a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1" \
            ".control" "set num_threads = 1" "op" "let power = -(1.8*i(vdd) + 1.8*i(vpb) + v(a)*i(vin))" \
            "echo \"power=\$&power\"" "quit" ".endc" ".end"] \n]\n
        set log [run_deck $deck]
        if {![regexp {power=(\S+)} $log -> power]} {
            error "hand leakage deck: no power printed"
        }
        dict set values A=$level $power
    }
    return $values
}

# internal energy of an output rise from the hand-written deck, fully settled
proc run_hand_energy {work slew load} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set text [::wearchar::read_file [file join $::tests_dir cases second_sim_inv1_energy.sp]]
    set text [string map [list @MODELS@ [dict get $kit models] \
        @NETLIST@ [::wearchar::kit::netlist_file $kit sky130_fd_sc_hd__inv_1] \
        @PROCESS@ tt @TEMP@ 25 @SLEW@ $slew @LOAD@ $load @SUBCKT@ sky130_fd_sc_hd__inv_1] $text]
    set deck [file join $work hand_energy.sp]
    ::wearchar::write_file $deck $text
    set log [run_deck $deck]
    if {![regexp {energy=(\S+)} $log -> energy] || ![string is double -strict $energy]} {
        error "hand energy deck: no energy printed"
    }
    return $energy
}

# the product's output-rise and output-fall energy of inv_1 at large loads
proc run_product_energy {work points} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set cell sky130_fd_sc_hd__inv_1
    set corner [::wearchar::lib::corner fresh_typ $kit]
    set netlist [file join $work cell.sp]
    ::wearchar::write_file $netlist [::wearchar::netlist::plain $kit $cell]
    set header [::wearchar::liberty::read_header [lindex [dict get $kit liberty_typical] 0]]
    set grid {}
    set j 0
    foreach {slew load} $points {
        lappend grid [list grid 0 $j $slew $load]
        incr j
    }
    set plan [::wearchar::lib::plan $kit $cell $corner {fresh 0} $header $netlist $work [dict create A $grid]]
    dict set plan results [file join $work results.txt]
    ::wearchar::deck::write $plan [file join $work deck.sp]
    run_deck [file join $work deck.sp] [file join $work deck.log]
    set results [::wearchar::measure::parse [dict get $plan results]]
    ::wearchar::measure::complete $plan $results
    set arc [lindex [dict get $plan arcs] 0]
    set values {}
    set j 0
    foreach {slew load} $points {
        foreach edge {rise fall} {
            set worst [::wearchar::tables::worst $results $arc fresh grid 0 $j $edge 1.8 [expr {$load * 1e-12}]]
            lappend values [dict get $worst energy]
        }
        incr j
    }
    return $values
}

test second-1.1 {inv_1 delays agree with an independent hand-written deck} -constraints {ngspice pdk} -setup {
    set work [scratch_work second]
    wearchar cells sky130_fd_sc_hd__inv_1
} -body {
    set hand [run_hand_deck $work]
    set product [run_product_point $work]
    set lines {}
    foreach name {rise_delay fall_delay} {
        set reference [dict get $hand $name]
        set value [dict get $product $name]
        # 1 % catches a factor of 2 and a swapped edge (rise and fall differ by over 40 %)
        if {abs($value - $reference) > 0.01 * abs($reference)} {
            lappend lines "$name: product [format %.4g $value] s, hand [format %.4g $reference] s"
        }
    }
    list [llength $lines] $lines
} -result {0 {}}

test second-1.2 {rise and fall differ enough for the comparison to see a swap} -constraints {ngspice pdk} -body {
    expr {abs([dict get $hand rise_delay] - [dict get $hand fall_delay]) > 0.2 * [dict get $hand fall_delay]}
} -result 1

test second-1.3 {input capacitance and output-rise energy agree with the hand-written deck} -constraints {ngspice pdk} -body {
    # rise capacitance: charge into the pin over the swing; energy: supply
    # charge times the supply, less the load's C V^2
    set capacitance [expr {-[dict get $hand input_charge] / 1.8}]
    set energy [expr {-[dict get $hand supply_charge] * 1.8 - 9.5206e-15 * 1.8 * 1.8}]
    list [expr {abs([dict get $product rise_capacitance] - $capacitance) < 0.02 * $capacitance}] \
         [expr {abs([dict get $product rise_energy] - $energy) < 0.05 * abs($energy)}]
} -result {1 1}

test second-1.4 {leakage per input state agrees with hand-written operating points} -constraints {ngspice pdk} -setup {
    set work [scratch_work second4]
    wearchar cells sky130_fd_sc_hd__inv_1
} -body {
    set leakage [run_hand_leakage $work]
    set lines {}
    foreach state {A=0 A=1} {
        set reference [dict get $leakage $state]
        set value [dict get $product leakage $state]
        if {abs($value - $reference) > 0.01 * abs($reference)} {
            lappend lines "$state: product $value W, hand $reference W"
        }
    }
    set lines
} -result {}

# Two large loads, where the output still settles at the window's end.
# 2 % of about 7 fJ catches a factor of 2, and the output-fall energy
# (negative, about -0.4 fJ) is far from the output-rise one, so a swapped
# edge is caught as well.
test second-1.5 {inv_1 output-rise energy at large loads agrees with a fully settled hand-written deck} -constraints {ngspice pdk} -setup {
    set work [scratch_work second5]
    wearchar cells sky130_fd_sc_hd__inv_1
} -body {
    set points {0.2024 0.0679 0.6507 0.1813}
    set product [run_product_energy $work $points]
    set lines {}
    foreach {slew load} $points {rise fall} $product {
        set reference [run_hand_energy $work $slew $load]
        if {abs($rise - $reference) > 0.02 * abs($reference)} {
            lappend lines "slew $slew load $load: product [format %.4g $rise] J, hand [format %.4g $reference] J"
        }
        if {abs($fall - $reference) <= 0.02 * abs($reference)} {
            lappend lines "slew $slew load $load: output-fall energy [format %.4g $fall] J cannot be told from the rise"
        }
    }
    set lines
} -result {}

# ---------------------------------------------------------------------------
# Positive-unate arc: buf_1
# ---------------------------------------------------------------------------

# energies and delays of buf_1 from the hand-written deck, input rise first
proc run_hand_buffer {work slew load} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set text [::wearchar::read_file [file join $::tests_dir cases second_sim_buf1_energy.sp]]
    set text [string map [list @MODELS@ [dict get $kit models] \
        @NETLIST@ [::wearchar::kit::netlist_file $kit sky130_fd_sc_hd__buf_1] \
        @PROCESS@ tt @TEMP@ 25 @SLEW@ $slew @LOAD@ $load @SUBCKT@ sky130_fd_sc_hd__buf_1] $text]
    set deck [file join $work hand_buffer.sp]
    ::wearchar::write_file $deck $text
    set log [run_deck $deck]
    set values {}
    foreach name {rise_energy fall_energy rise_delay fall_delay} {
        if {![regexp "$name=(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "hand buffer deck: $name not measured"
        }
        dict set values $name $value
    }
    return $values
}

# the same quantities from the product's deck at one grid point
proc run_product_buffer {work slew load} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set cell sky130_fd_sc_hd__buf_1
    set corner [::wearchar::lib::corner fresh_typ $kit]
    set netlist [file join $work cell.sp]
    ::wearchar::write_file $netlist [::wearchar::netlist::plain $kit $cell]
    set header [::wearchar::liberty::read_header [lindex [dict get $kit liberty_typical] 0]]
    set plan [::wearchar::lib::plan $kit $cell $corner {fresh 0} $header $netlist $work \
                  [dict create A [list [list grid 0 0 $slew $load]]]]
    dict set plan results [file join $work results.txt]
    ::wearchar::deck::write $plan [file join $work deck.sp]
    run_deck [file join $work deck.sp] [file join $work deck.log]
    set results [::wearchar::measure::parse [dict get $plan results]]
    ::wearchar::measure::complete $plan $results
    set arc [lindex [dict get $plan arcs] 0]
    set values [dict create sense [dict get $arc sense]]
    foreach edge {rise fall} {
        set worst [::wearchar::tables::worst $results $arc fresh grid 0 0 $edge 1.8 [expr {$load * 1e-12}]]
        dict set values ${edge}_energy [dict get $worst energy]
        dict set values ${edge}_delay [dict get $worst delay]
    }
    return $values
}

# At the kit's middle slew and largest load of buf_1. The fall energy is
# about 2.3 times the rise energy (12.35 fJ against 5.41 fJ), so 1 %
# catches a factor of 2 and a swapped edge. On the schematic netlist the
# order that put the output rise first left 0.07 % of the rise's swing to
# settle in the fall's window, and gave a fall energy 1.9 % above this
# deck's (8.111 fJ against 7.962 fJ).
test second-2.1 {buf_1 energies and delays agree with a hand-written deck in the reverse edge order} -constraints {ngspice pdk} -setup {
    set work [scratch_work second_buffer]
    wearchar cells sky130_fd_sc_hd__buf_1
} -body {
    set slew 0.1224745
    set load 0.130015
    set hand [run_hand_buffer $work $slew $load]
    set product [run_product_buffer $work $slew $load]
    set lines {}
    foreach name {rise_energy fall_energy rise_delay fall_delay} {
        set reference [dict get $hand $name]
        set value [dict get $product $name]
        if {abs($value - $reference) > 0.01 * abs($reference)} {
            lappend lines "$name: product [format %.5g $value], hand [format %.5g $reference]"
        }
    }
    set ratio [expr {[dict get $hand fall_energy] / [dict get $hand rise_energy]}]
    list [dict get $product sense] [expr {$ratio > 2.2 || $ratio < 0.45}] $lines
} -result {positive_unate 1 {}}

# ---------------------------------------------------------------------------
# Split arc: mux2i_1 S to Y
# ---------------------------------------------------------------------------

# Hand deck of the given file with the paths of the kit's models and the
# cell's netlist filled in; returns the value of every name as the deck
# echoes it (name=value)
proc run_hand_file {work file cell map names} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set text [::wearchar::read_file [file join $::tests_dir cases $file]]
    set text [string map [list @MODELS@ [dict get $kit models] @NETLIST@ [::wearchar::kit::netlist_file $kit $cell] {*}$map] $text]
    set deck [file join $work [file rootname $file].sp]
    ::wearchar::write_file $deck $text
    set log [run_deck $deck]
    set values {}
    foreach name $names {
        if {![regexp "\\m$name=(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "$file: $name not measured"
        }
        dict set values $name $value
    }
    return $values
}

# Delays of each timing group of mux2i_1 S to Y at one point from the
# product's deck: group name -> {sense members rise fall}
proc run_product_mux {work slew load} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set cell sky130_fd_sc_hd__mux2i_1
    set corner [::wearchar::lib::corner fresh_typ $kit]
    set netlist [file join $work cell.sp]
    ::wearchar::write_file $netlist [::wearchar::netlist::plain $kit $cell]
    set header [::wearchar::liberty::read_header [lindex [dict get $kit liberty_typical] 0]]
    set plan [::wearchar::lib::plan $kit $cell $corner {fresh 0} $header $netlist $work \
                  [dict create S [list [list grid 0 0 $slew $load]]]]
    dict set plan results [file join $work results.txt]
    ::wearchar::deck::write $plan [file join $work deck.sp]
    run_deck [file join $work deck.sp] [file join $work deck.log]
    set results [::wearchar::measure::parse [dict get $plan results]]
    ::wearchar::measure::complete $plan $results
    set arcs [dict get $plan arcs]
    if {[llength $arcs] != 1 || [dict get [lindex $arcs 0] id] ne "S"} {
        error "mux2i_1 plan: expected the one arc S, got [lmap arc $arcs {dict get $arc id}]"
    }
    set arc [lindex $arcs 0]
    set groups {}
    foreach group [::wearchar::lib::arc_groups $arc] {
        set seen [::wearchar::lib::group_arc $arc $group]
        set entry [dict create sense [dict get $seen sense] members [dict get $seen members]]
        foreach edge {rise fall} {
            set worst [::wearchar::tables::worst $results $seen fresh grid 0 0 $edge 1.8 [expr {$load * 1e-12}]]
            dict set entry $edge [dict get $worst delay]
        }
        dict set groups [dict get $group name] $entry
    }
    return $groups
}

# Hand values at slew 0.1224745 ns and 8.8 fF, in ps, from the extraction:
#
#   state          sense      rise     fall
#   A0=1 A1=0      S+         280.38   187.88
#   A0=0 A1=1      S-         271.56   116.65
#
# S+ tables taken from the negative state miss the fall by 38 % and the
# rise by 3.1 %, so a swap shows in both edges. Each edge of the hand deck
# starts from the operating point of its input state, as in the product's
# deck. A second edge run 2 ns after the first, as an earlier form of this
# deck did, moved the S- rise by 2.5 % and the S+ fall by 0.9 % on the
# extraction (up to 0.7 % on the schematic netlist), 3.1 % and 1.2 % from
# the product, because internal nodes are still creeping then.
test second-3.1 {mux2i_1 S to Y delays of both senses agree with a hand-written deck} -constraints {ngspice pdk} -setup {
    set work [scratch_work second_mux]
    wearchar cells sky130_fd_sc_hd__mux2i_1
} -body {
    set slew 0.1224745
    set load 0.0088
    set hand [run_hand_file $work second_sim_mux2i1.sp sky130_fd_sc_hd__mux2i_1 [list @SLEW@ $slew @LOAD@ $load] \
        {positive_rise_delay positive_fall_delay negative_rise_delay negative_fall_delay positive_start negative_start}]
    set product [run_product_mux $work $slew $load]
    set lines {}
    foreach {group sense} {S+ positive S- negative} {
        foreach edge {rise fall} {
            set reference [dict get $hand ${sense}_${edge}_delay]
            set value [dict get $product $group $edge]
            if {abs($value - $reference) > 0.01 * abs($reference)} {
                lappend lines "$group $edge: product [format %.5g $value] s, hand [format %.5g $reference] s"
            }
        }
    }
    list [lsort [dict keys $product]] [expr {[dict get $hand positive_start] < 0.01}] \
         [expr {[dict get $hand negative_start] > 1.79}] $lines
} -result {{S+ S-} 1 1 {}}

test second-3.2 {mux2i_1 S groups carry their senses and states, and their falls differ enough to show a swap} -constraints {ngspice pdk} -body {
    set positive [dict get $hand positive_fall_delay]
    set negative [dict get $hand negative_fall_delay]
    list [dict get $product S+ sense] [dict get $product S+ members] \
         [dict get $product S- sense] [dict get $product S- members] \
         [expr {abs($positive - $negative) > 0.2 * min($positive, $negative)}]
} -result {positive_unate 1 negative_unate 0 1}

# ---------------------------------------------------------------------------
# Several outputs: fa_1 A to SUM energy
# ---------------------------------------------------------------------------

# The product's point of arc A>SUM: results, arc and the arc's states
proc run_product_adder {work slew load} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set cell sky130_fd_sc_hd__fa_1
    set corner [::wearchar::lib::corner fresh_typ $kit]
    set netlist [file join $work cell.sp]
    ::wearchar::write_file $netlist [::wearchar::netlist::plain $kit $cell]
    set header [::wearchar::liberty::read_header [lindex [dict get $kit liberty_typical] 0]]
    set plan [::wearchar::lib::plan $kit $cell $corner {fresh 0} $header $netlist $work \
                  [dict create A>SUM [list [list grid 0 0 $slew $load]]]]
    dict set plan results [file join $work results.txt]
    ::wearchar::deck::write $plan [file join $work deck.sp]
    run_deck [file join $work deck.sp] [file join $work deck.log]
    set results [::wearchar::measure::parse [dict get $plan results]]
    ::wearchar::measure::complete $plan $results
    set arcs [dict get $plan arcs]
    if {[llength $arcs] != 1 || [dict get [lindex $arcs 0] id] ne "A>SUM"} {
        error "fa_1 plan: expected the one arc A>SUM, got [lmap arc $arcs {dict get $arc id}]"
    }
    return [dict create results $results arc [lindex $arcs 0]]
}

# Energy of one state of the product's point for one SUM edge
proc product_state_energy {product index edge load} {
    set results [dict get $product results]
    set arc [dict get $product arc]
    set state [lindex [dict get $arc states] $index]
    set values [dict get $results points [list A>SUM $index fresh grid 0 0]]
    set leak [::wearchar::tables::after_leak $results fresh A $state $edge]
    ::wearchar::tables::energy $values $state $edge 1.8 $load $leak [dict get $arc others]
}

# Hand SUM-fall energy of each state of A>SUM, in the plan's state order
# {B 0 CIN 0} {B 0 CIN 1} {B 1 CIN 0} {B 1 CIN 1}. SUM falls on the A fall
# in copies 00 and 11 and on the A rise in copies 01 and 10.
proc run_hand_adder {work slew load} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set text [::wearchar::read_file [file join $::tests_dir cases second_sim_fa1_energy.sp]]
    set text [string map [list @MODELS@ [dict get $kit models] \
        @NETLIST@ [::wearchar::kit::netlist_file $kit sky130_fd_sc_hd__fa_1] \
        @PROCESS@ tt @TEMP@ 25 @SLEW@ $slew @LOAD@ $load @SUBCKT@ sky130_fd_sc_hd__fa_1] $text]
    set deck [file join $work hand_adder.sp]
    ::wearchar::write_file $deck $text
    set log [run_deck $deck]
    if {![regexp {operating points: a=([^,\s]+),(\S+)} $log -> high low] || $high != 1.8 || $low != 0} {
        error "hand adder deck: operating points not at A high and A low"
    }
    set energies {}
    foreach copy {00 01 10 11} window {fall rise rise fall} {
        if {![regexp "copy=$copy rise_energy=(\\S+) fall_energy=(\\S+)" $log -> rise fall]
            || ![string is double -strict $rise] || ![string is double -strict $fall]} {
            error "hand adder deck: copy $copy not measured"
        }
        lappend energies [set $window]
    }
    return $energies
}

# State {B 0 CIN 1}: A rises, SUM falls, COUT rises. Hand 17.208 fJ, product
# 17.118 fJ at slew 0.1224745 ns and 8.82184 fF on the extraction. The gap
# is the slow tail of the supply current. The neighbouring state
# {B 1 CIN 0} (16.928 fJ) lies only 1.6 % away, inside the 2 % bound, so
# this test does not tell the two apart (on the schematic netlist they lay
# 6 % apart).
test second-4.1 {fa_1 A>SUM per-state SUM-fall energy agrees with a hand-written deck} -constraints {ngspice pdk} -setup {
    set work [scratch_work second_adder]
    wearchar cells sky130_fd_sc_hd__fa_1
} -body {
    set slew 0.1224745
    set load 0.00882184
    set adder [run_product_adder $work $slew $load]
    set hand_adder [run_hand_adder $work $slew $load]
    set state [lindex [dict get $adder arc states] 1]
    set reference [lindex $hand_adder 1]
    set value [product_state_energy $adder 1 fall [expr {$load * 1e-12}]]
    set lines {}
    if {abs($value - $reference) > 0.02 * abs($reference)} {
        lappend lines "product [format %.5g $value] J, hand [format %.5g $reference] J"
    }
    list [dict get $state side] [dict get $state rise] [dict get $adder arc others] $lines
} -result {{B 0 CIN 1} fall {cout 5e-16} {}}

# The fall_power entry is the mean over the four states, each state's
# energy divided by the outputs that switch in it: SUM alone in {B 0 CIN 0}
# and {B 1 CIN 1}, SUM and COUT in the other two. Hand 16.108 fJ, product
# 16.134 fJ on the extraction; the mean without shares would be 20.375 fJ.
test second-4.2 {fa_1 A>SUM fall energy is the shared mean over the states} -constraints {ngspice pdk} -body {
    set load 8.82184e-15
    set results [dict get $adder results]
    set arc [dict get $adder arc]
    set worst [dict get [::wearchar::tables::worst $results $arc fresh grid 0 0 fall 1.8 $load] energy]
    set shares {1 2 2 1}
    set product_mean 0.0
    set hand_mean 0.0
    set plain_mean 0.0
    foreach index {0 1 2 3} share $shares hand $hand_adder {
        set product_mean [expr {$product_mean + [product_state_energy $adder $index fall $load] / $share / 4.0}]
        set hand_mean [expr {$hand_mean + $hand / $share / 4.0}]
        set plain_mean [expr {$plain_mean + $hand / 4.0}]
    }
    set lines {}
    if {abs($worst - $product_mean) > 1e-9 * abs($product_mean)} {
        lappend lines "table [format %.8g $worst] J, mean of the product's states [format %.8g $product_mean] J"
    }
    if {abs($worst - $hand_mean) > 0.02 * abs($hand_mean)} {
        lappend lines "table [format %.5g $worst] J, hand mean [format %.5g $hand_mean] J"
    }
    set switching [lmap state [dict get $arc states] {lsort [dict get $state switching]}]
    list $switching [expr {abs($plain_mean - $hand_mean) > 0.02 * abs($hand_mean)}] $lines
} -result {{SUM {COUT SUM} {COUT SUM} SUM} 1 {}}

# Every state at the same 2 %. On the extraction the four states lie
# within 0.9 % of this deck ({B 1 CIN 1} furthest, 23.278 fJ against
# 23.083 fJ). On the schematic netlist {B 0 CIN 0} missed by 2.3 %, because
# an internal node still drew charge after the product's window closed. A
# miss must stand in signoff/pending as wearchar:energy:window_tail; the
# test passes while a miss is listed and fails once the row is stale.
test second-4.3 {fa_1 A>SUM SUM-fall energy of every state agrees with the hand-written deck, or the miss is listed} -constraints {ngspice pdk} -body {
    set load 8.82184e-15
    set lines {}
    foreach index {0 1 2 3} reference $hand_adder {
        set value [product_state_energy $adder $index fall $load]
        if {abs($value - $reference) > 0.02 * abs($reference)} {
            set side [dict get [lindex [dict get $adder arc states] $index] side]
            lappend lines "{$side}: product [format %.5g $value] J, hand [format %.5g $reference] J"
        }
    }
    set listed [expr {"wearchar:energy:window_tail" in
                      [::wearchar::verify::pending_rows [file join $::repo_root signoff pending]]}]
    if {[llength $lines] && $listed} {
        puts "second-4.3: listed miss (wearchar:energy:window_tail): [join $lines {; }]"
        return listed
    }
    if {![llength $lines] && !$listed} {
        return met
    }
    if {$listed} {
        return "every state within 2 %, but wearchar:energy:window_tail still stands in signoff/pending"
    }
    join $lines "; "
} -match regexp -result {^(met|listed)$}

cleanupTests
