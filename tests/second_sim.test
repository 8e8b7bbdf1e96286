# ---------------------------------------------------------------------------
# second_sim.test : one measured delay against a hand-written deck
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

proc run_hand_deck {work} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set text [::wearchar::read_file [file join $::tests_dir cases second_sim_inv1.sp]]
    set text [string map [list @MODELS@ [dict get $kit models] @NETLIST@ [dict get $kit netlist]] $text]
    set deck [file join $work hand.sp]
    ::wearchar::write_file $deck $text
    set log [exec ngspice -b $deck 2>@1]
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
    exec ngspice -b [file join $work deck.sp] > [file join $work deck.log] 2>@1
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
            ".include \"[dict get $kit netlist]\"" \
            ".temp 25" ".option gmin=1e-15" \
            "vdd vpwr 0 1.8" "vpb vpb 0 1.8" "vss vgnd 0 0" "vnb vnb 0 0" \
            "vin a 0 [expr {1.8 * $level}]" \
            "x1 a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1" \
            ".control" "op" "let power = -(1.8*i(vdd) + 1.8*i(vpb) + v(a)*i(vin))" \
            "echo \"power=\$&power\"" "quit" ".endc" ".end"] \n]\n
        set log [exec ngspice -b $deck 2>@1]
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
    set text [string map [list @MODELS@ [dict get $kit models] @NETLIST@ [dict get $kit netlist] \
        @PROCESS@ tt @TEMP@ 25 @SLEW@ $slew @LOAD@ $load @SUBCKT@ sky130_fd_sc_hd__inv_1] $text]
    set deck [file join $work hand_energy.sp]
    ::wearchar::write_file $deck $text
    set log [exec ngspice -b $deck 2>@1]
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
    exec ngspice -b [file join $work deck.sp] > [file join $work deck.log] 2>@1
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
# 2 % of about 5 fJ catches a factor of 2, and the output-fall energy
# (negative, about -1.4 fJ) is far from the output-rise one, so a swapped
# edge is caught as well.
test second-1.5 {inv_1 output-rise energy at large loads agrees with a fully settled hand-written deck} -constraints {ngspice pdk} -setup {
    set work [scratch_work second5]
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
    set text [string map [list @MODELS@ [dict get $kit models] @NETLIST@ [dict get $kit netlist] \
        @PROCESS@ tt @TEMP@ 25 @SLEW@ $slew @LOAD@ $load @SUBCKT@ sky130_fd_sc_hd__buf_1] $text]
    set deck [file join $work hand_buffer.sp]
    ::wearchar::write_file $deck $text
    set log [exec ngspice -b $deck 2>@1]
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
    exec ngspice -b [file join $work deck.sp] > [file join $work deck.log] 2>@1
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
# about three times the rise energy, so 1 % catches a factor of 2 and a
# swapped edge. The order that put the output rise first left 0.07 % of
# the rise's swing to settle in the fall's window, and gave a fall energy
# 1.9 % above this deck's (8.111 fJ against 7.962 fJ).
test second-2.1 {buf_1 energies and delays agree with a hand-written deck in the reverse edge order} -constraints {ngspice pdk} -setup {
    set work [scratch_work second_buffer]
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

cleanupTests
