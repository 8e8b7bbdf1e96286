# ---------------------------------------------------------------------------
# tables.test : worst state, energy, NLDM tables and pin capacitance
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

# numbers agree to 1e-9 relative, element by element
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got]
            || abs($got - $want) > 1e-9 * max(abs($want), 1e-30)} {
            return 0
        }
    }
    return 1
}
customMatch near near

# one measured point with every field, overridden by the arguments
proc point {args} {
    dict merge {
        delay1 20e-12 slew1 30e-12 delay2 25e-12 slew2 35e-12
        supply1 1e-14 supply2 2e-13 charge1 -3e-15 charge2 3e-15
        level0 1.8 level1 0.0 start2 0.0 level2 1.8 span1 1e-9 span2 1e-9
    } $args
}

# a21oi_2 A1 to Y, sensitised with B1 low and A2 high, then A2 low
set arc [dict create pin A1 output Y \
    states {{side {A2 1 B1 0} rise fall} {side {A2 0 B1 0} rise fall}}]

# results with the given points and a zero supply current in every input
# state of the inverter (A) and of a21oi_2 (A1 A2 B1), fresh
proc results_of {points {supply {}}} {
    if {$supply eq ""} {
        foreach pins {{A} {A1 A2 B1}} {
            set count [llength $pins]
            for {set code 0} {$code < (1 << $count)} {incr code} {
                set levels {}
                set bit [expr {$count - 1}]
                foreach pin $pins {
                    lappend levels $pin [expr {($code >> $bit) & 1}]
                    incr bit -1
                }
                dict set supply fresh [::wearchar::measure::state_key $levels] 0.0
            }
        }
    }
    dict create points $points leakage {} supply $supply failed {}
}

# ---------------------------------------------------------------------------
# Worst state
# ---------------------------------------------------------------------------

test tables-1.1 {state 0 slower: its delay and state are taken} -body {
    set results [results_of [dict create \
        {A1 0 fresh grid 0 0} [point delay1 40e-12 slew1 30e-12] \
        {A1 1 fresh grid 0 0} [point delay1 30e-12 slew1 50e-12]]]
    set worst [::wearchar::tables::worst $results $arc fresh grid 0 0 fall 1.8 0.0]
    list [dict get $worst delay] [dict get $worst state] [dict get $worst slew]
} -result {40e-12 0 50e-12}

test tables-1.2 {state 1 slower: its delay and state are taken} -body {
    set results [results_of [dict create \
        {A1 0 fresh grid 0 0} [point delay1 30e-12 slew1 50e-12] \
        {A1 1 fresh grid 0 0} [point delay1 40e-12 slew1 30e-12]]]
    set worst [::wearchar::tables::worst $results $arc fresh grid 0 0 fall 1.8 0.0]
    list [dict get $worst delay] [dict get $worst state] [dict get $worst slew]
} -result {40e-12 1 50e-12}

test tables-1.3 {output rise reads the second edge of each transient} -body {
    set results [results_of [dict create \
        {A1 0 fresh grid 0 0} [point delay1 90e-12 delay2 45e-12 slew2 60e-12] \
        {A1 1 fresh grid 0 0} [point delay1 10e-12 delay2 55e-12 slew2 70e-12]]]
    set worst [::wearchar::tables::worst $results $arc fresh grid 0 0 rise 1.8 0.0]
    list [dict get $worst delay] [dict get $worst state] [dict get $worst slew]
} -result {55e-12 1 70e-12}

# energy per state 1.8 x supply1 (no leakage, fall): 5.4e-14 and 1.8e-14 J;
# their mean 3.6e-14 J, whichever state is the slower
test tables-1.4 {the energy is the mean over the states, in both orders} -body {
    set slow [point delay1 40e-12 supply1 3e-14]
    set fast [point delay1 30e-12 supply1 1e-14]
    set one [::wearchar::tables::worst [results_of [dict create \
        {A1 0 fresh grid 0 0} $slow {A1 1 fresh grid 0 0} $fast]] $arc fresh grid 0 0 fall 1.8 0.0]
    set two [::wearchar::tables::worst [results_of [dict create \
        {A1 0 fresh grid 0 0} $fast {A1 1 fresh grid 0 0} $slow]] $arc fresh grid 0 0 fall 1.8 0.0]
    list [dict get $one energy] [dict get $one state] [dict get $two energy] [dict get $two state]
} -match near -result {3.6e-14 0 3.6e-14 1}

test tables-1.5 {a missing state fails naming the point} -body {
    set results [results_of [dict create {A1 0 fresh grid 0 0} [point]]]
    ::wearchar::tables::worst $results $arc fresh grid 0 0 fall 1.8 0.0
} -returnCodes error -result {wearchar: A1 state 1 fresh grid 0 0: no measured value}

# ---------------------------------------------------------------------------
# Internal energy
# ---------------------------------------------------------------------------

# Output rise is the second edge of an inverting arc; the output swings
# from its starting 0.001 V to 1.79 V, not the full rail:
#   supply   1.8 V x 2e-13 C                    = 3.6e-13 J
#   leakage  1.8 V x 1 nA x 1 ns                = 1.8e-18 J
#   load     5 fF x 1.8 V x (1.79 - 0.001) V    = 1.61010e-14 J
#   energy   3.6e-13 - 1.8e-18 - 1.6101e-14     = 3.438972e-13 J
test tables-2.1 {output-rise energy subtracts the load's actual swing and the leakage} -body {
    set values [point supply2 2e-13 level1 0.003 start2 0.001 level2 1.79 span2 1e-9]
    ::wearchar::tables::energy $values {side {} rise fall} rise 1.8 5e-15 1e-9
} -match near -result 3.438972e-13

# Output fall is the first edge:
#   energy   1.8 x 5e-14 - 1.8 x 2 nA x 1 ns = 8.99964e-14 J, load ignored
test tables-2.2 {output-fall energy does not subtract the load} -body {
    set values [point supply1 5e-14 span1 1e-9]
    list [::wearchar::tables::energy $values {side {} rise fall} fall 1.8 5e-15 2e-9] \
         [::wearchar::tables::energy $values {side {} rise fall} fall 1.8 0.0 2e-9]
} -match near -result {8.99964e-14 8.99964e-14}

# A positive-unate arc starts with its input high, so its output falls
# on the first edge and rises on the second, as in an inverting arc:
#   rise  1.8 x 2e-13 - 1.8 x 1 nA x 1 ns - 5 fF x 1.8 x (1.8 - 0.0) = 3.437982e-13 J
#   fall  1.8 x 5e-14 - 1.8 x 2 nA x 1 ns                            = 8.99964e-14 J
test tables-2.3 {positive unate arc: output rise is the second edge, its swing level2 - start2} -body {
    set values [point supply1 5e-14 supply2 2e-13 level0 1.8 level1 0.0 start2 0.0 level2 1.8 span1 1e-9 span2 1e-9]
    list [::wearchar::tables::energy $values {side {} rise rise} rise 1.8 5e-15 1e-9] \
         [::wearchar::tables::energy $values {side {} rise rise} fall 1.8 5e-15 2e-9]
} -match near -result {3.437982e-13 8.99964e-14}

test tables-2.7 {positive unate arc: the output fall reads the first edge, the rise the second} -body {
    set buffer_arc [dict create pin A output X states {{side {} rise rise}}]
    set results [results_of [dict create {A 0 fresh grid 0 0} \
        [point delay1 21e-12 slew1 31e-12 delay2 42e-12 slew2 52e-12]]]
    set fall [::wearchar::tables::worst $results $buffer_arc fresh grid 0 0 fall 1.8 0.0]
    set rise [::wearchar::tables::worst $results $buffer_arc fresh grid 0 0 rise 1.8 0.0]
    list [dict get $fall delay] [dict get $fall slew] [dict get $rise delay] [dict get $rise slew]
} -result {21e-12 31e-12 42e-12 52e-12}

test tables-2.8 {edge order: the first edge makes the output fall, in every sense} -body {
    lmap state {{side {} rise fall} {side {} rise rise} {side {B 0} rise rise} {side {B 1} rise fall}} {
        list [::wearchar::tables::input_first $state] \
             [::wearchar::tables::first_edge $state fall] [::wearchar::tables::first_edge $state rise]
    }
} -result {{rise 1 0} {fall 1 0} {fall 1 0} {rise 1 0}}

# After a positive arc's output rise the input is high, after its fall low.
test tables-2.9 {positive unate arc: the settled state after each edge gives the leakage} -body {
    set results [results_of {} [dict create fresh [dict create {A=0} 1e-9 {A=1} 3e-9]]]
    set state {side {} rise rise}
    list [::wearchar::tables::after_leak $results fresh A $state rise] \
         [::wearchar::tables::after_leak $results fresh A $state fall]
} -result {3e-9 1e-9}

# A results file of inv_1 output rise at 67.9 fF whose output is still
# settling at the window's end (1.793 V, within 0.5 % of the rail) while
# the supply current there is far above the settled state's 25 pA:
#   supply   1.8 V x 1.247627e-13 C                  = 2.2457286e-13 J
#   leakage  1.8 V x 25 pA x 9 ns (state A=0)        = 4.05e-19 J
#   load     67.9 fF x 1.8 V x (1.793 - 0.0004) V    = 2.1909157e-13 J
#   energy   2.2457286e-13 - 4.05e-19 - 2.1909157e-13 = 5.480883e-15 J
test tables-2.4 {a settling tail: the energy from the settled state's leakage and the actual swing} -body {
    set results [::wearchar::measure::parse [file join $::tests_dir cases energy_tail.txt]]
    set inverter_arc [dict create pin A output Y states {{side {} rise fall}}]
    dict get [::wearchar::tables::worst $results $inverter_arc fresh grid 0 0 rise 1.8 67.9e-15] energy
} -match near -result 5.480883e-15

test tables-2.5 {the settled state after each edge gives the leakage, in both edges} -body {
    set results [results_of {} [dict create fresh [dict create {A=0} 1e-9 {A=1} 3e-9]]]
    set state {side {} rise fall}
    list [::wearchar::tables::after_leak $results fresh A $state fall] \
         [::wearchar::tables::after_leak $results fresh A $state rise]
} -result {3e-9 1e-9}

test tables-2.6 {no supply current for the settled state fails naming it} -body {
    set results [results_of {} [dict create fresh [dict create {A=0} 1e-9]]]
    ::wearchar::tables::after_leak $results fresh A {side {} rise fall} fall
} -returnCodes error -result {wearchar: A fresh A=1: no operating-point supply current for the settled state}

# ---------------------------------------------------------------------------
# Tables of one arc
# ---------------------------------------------------------------------------

# inverter A to Y on a 2 by 3 grid, every value different:
# delay1 = (10 (i+1) + (j+1)) ps, delay2 = that + 100 ps,
# slew1 = delay1 + 200 ps, slew2 = delay1 + 300 ps
set inverter [dict create pin A output Y states {{side {} rise fall}} \
    index_1 {0.01 0.5} index_2 {0.0005 0.01 0.1}]
set grid_points [dict create]
foreach i {0 1} {
    foreach j {0 1 2} {
        set base [expr {(10 * ($i + 1) + $j + 1) * 1e-12}]
        dict set grid_points [list A 0 fresh grid $i $j] [point \
            delay1 $base delay2 [expr {$base + 100e-12}] \
            slew1 [expr {$base + 200e-12}] slew2 [expr {$base + 300e-12}] \
            supply1 [expr {$base * 1e-3}] supply2 [expr {$base * 1e-2}]]
    }
}
set table_plan [dict create cell sky130_fd_sc_hd__inv_1 units {time 1e-9 cap 1e-12 leakage 1e-9} \
    thresholds {derate 0.5} corner {vdd 1.8}]

proc rounded {table} {
    lmap row $table {lmap value $row {format %.6g $value}}
}

test tables-3.1 {cell_fall: index_1 on rows, index_2 on columns} -body {
    rounded [dict get [::wearchar::tables::arc $table_plan [results_of $grid_points] $inverter fresh] cell_fall]
} -result {{0.011 0.012 0.013} {0.021 0.022 0.023}}

test tables-3.2 {cell_rise from the second edge} -body {
    rounded [dict get [::wearchar::tables::arc $table_plan [results_of $grid_points] $inverter fresh] cell_rise]
} -result {{0.111 0.112 0.113} {0.121 0.122 0.123}}

test tables-3.3 {transitions are divided by the derate} -body {
    set tables [::wearchar::tables::arc $table_plan [results_of $grid_points] $inverter fresh]
    list [rounded [dict get $tables fall_transition]] [rounded [dict get $tables rise_transition]]
} -result {{{0.422 0.424 0.426} {0.442 0.444 0.446}} {{0.622 0.624 0.626} {0.642 0.644 0.646}}}

# supply1 = delay1 x 1e-3 and supply2 = delay1 x 1e-2, leakage zero:
#   fall_power (1, 2)  1.8 x 23e-15                   = 0.0414 pJ
#   rise_power (1, 2)  1.8 x 230e-15 - 0.1 pF x 3.24  = 0.414 - 0.324  = 0.09 pJ
#   rise_power (0, 0)  1.8 x 110e-15 - 0.5 fF x 3.24  = 0.198 - 0.00162 = 0.19638 pJ
test tables-3.4 {energies in pJ, load charge taken off rise only} -body {
    set tables [::wearchar::tables::arc $table_plan [results_of $grid_points] $inverter fresh]
    list [format %.6g [lindex [dict get $tables fall_power] 1 2]] \
         [format %.6g [lindex [dict get $tables rise_power] 1 2]] \
         [format %.6g [lindex [dict get $tables rise_power] 0 0]]
} -result {0.0414 0.09 0.19638}

test tables-3.5 {six tables per arc} -body {
    lsort [dict keys [::wearchar::tables::arc $table_plan [results_of $grid_points] $inverter fresh]]
} -result {cell_fall cell_rise fall_power fall_transition rise_power rise_transition}

# energy axes of their own: 2 by 2 pgrid points whose supply2 is
# (i + 1) (j + 1) x 1e-13 C; rise_power (1, 1) = 1.8 x 4e-13 - 0.2 pF x 3.24
# = 0.72 - 0.648 = 0.072 pJ, and the timing tables keep their 2 by 3 grid
test tables-3.7 {energy tables on axes of their own read the pgrid points} -body {
    set arc [dict replace $inverter power_1 {0.01 0.5} power_2 {0.0005 0.2}]
    set points $grid_points
    foreach i {0 1} {
        foreach j {0 1} {
            dict set points [list A 0 fresh pgrid $i $j] [point supply2 [expr {($i + 1) * ($j + 1) * 1e-13}]]
        }
    }
    set tables [::wearchar::tables::arc $table_plan [results_of $points] $arc fresh]
    list [llength [dict get $tables rise_power]] [llength [lindex [dict get $tables rise_power] 0]] \
         [format %.6g [lindex [dict get $tables rise_power] 1 1]] \
         [llength [lindex [dict get $tables cell_rise] 0]] [::wearchar::tables::power_axes $arc]
} -result {2 2 0.072 3 {{0.01 0.5} {0.0005 0.2} pgrid punseen}}

test tables-3.8 {energy axes equal to the timing axes share the grid points} -body {
    ::wearchar::tables::power_axes [dict replace $inverter power_1 {0.01 0.5} power_2 {0.0005 0.01 0.1}]
} -result {{0.01 0.5} {0.0005 0.01 0.1} grid unseen}

# timing grid 2 by 3 and energy axes {0.01 0.5} x {0.0005 0.05 0.1}: four
# energy grid points lie on timing grid points and are aliased, two (load
# 0.05) are run; the energy table reads both kinds. Row 1:
#   (1, 0) grid 1 0   1.8 x 2.1e-13 - 0.5 fF x 3.24 = 0.37638 pJ
#   (1, 1) pgrid 1 1  1.8 x 7e-13 - 50 fF x 3.24    = 1.098 pJ
#   (1, 2) grid 1 2   1.8 x 2.3e-13 - 0.1 pF x 3.24 = 0.09 pJ
test tables-3.9 {energy points on timing points are not run again, and the tables read them through the alias} -body {
    lassign [::wearchar::lib::energy_points [::wearchar::lib::points {0.01 0.5} {0.0005 0.01 0.1}] \
                 {0.01 0.5} {0.0005 0.05 0.1}] extra alias
    set arc [dict replace $inverter power_1 {0.01 0.5} power_2 {0.0005 0.05 0.1} alias $alias]
    set points $grid_points
    foreach point $extra {
        lassign $point kind i j
        dict set points [list A 0 fresh $kind $i $j] [point supply2 7e-13]
    }
    set tables [::wearchar::tables::arc $table_plan [results_of $points] $arc fresh]
    list [lmap point $extra {lrange $point 0 2}] [dict get $alias {pgrid 1 2}] \
         [lmap value [lindex [dict get $tables rise_power] 1] {format %.6g $value}]
} -result {{{pgrid 0 1} {punseen 0 0} {punseen 0 1} {pgrid 1 1}} {grid 1 2} {0.37638 1.098 0.09}}

test tables-3.6 {a grid point missing fails naming it} -body {
    ::wearchar::tables::arc $table_plan [results_of [dict remove $grid_points {A 0 fresh grid 1 1}]] $inverter fresh
} -returnCodes error -result {wearchar: A state 0 fresh grid 1 1: no measured value}

# ---------------------------------------------------------------------------
# Unseen rows
# ---------------------------------------------------------------------------

test tables-4.1 {unseen rows carry slew, load, kind and value} -body {
    set arc [dict replace $inverter points {{grid 0 0 0.01 0.0005} {unseen 0 1 0.17 0.04}}]
    set results [results_of [dict create {A 0 fresh unseen 0 1} [point delay1 30e-12 delay2 40e-12 slew1 50e-12 slew2 60e-12]]]
    lmap row [::wearchar::tables::unseen $table_plan $results $arc fresh] {
        lreplace $row 3 3 [format %.6g [lindex $row 3]]
    }
} -result {{0.17 0.04 cell_rise 0.04} {0.17 0.04 rise_transition 0.12} {0.17 0.04 cell_fall 0.03} {0.17 0.04 fall_transition 0.1} {0.17 0.04 rise_power 0.2304} {0.17 0.04 fall_power 0.018}}

# ---------------------------------------------------------------------------
# Pin capacitance
# ---------------------------------------------------------------------------

# middle point of the 2 by 3 grid is (1, 1), and 3.6 fC over 1.8 V is 2 fF
test tables-5.1 {negative charge1 gives a positive rise capacitance} -body {
    set points $grid_points
    dict set points {A 0 fresh grid 1 1} charge1 -3.6e-15
    dict set points {A 0 fresh grid 1 1} charge2 3.24e-15
    dict set points {A 0 fresh grid 0 0} charge1 -9e-15
    set capacitance [::wearchar::tables::capacitance $table_plan [results_of $points] $inverter fresh]
    list [format %.6g [dict get $capacitance rise]] [format %.6g [dict get $capacitance fall]]
} -result {0.002 0.0018}

test tables-5.2 {a positive charge1 gives a negative rise capacitance, which fails naming cell, pin and charge} -body {
    set points $grid_points
    dict set points {A 0 fresh grid 1 1} charge1 3.6e-15
    set capacitance [::wearchar::tables::capacitance $table_plan [results_of $points] $inverter fresh]
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__inv_1 pin A: rise_capacitance -0.002 is not positive (charge1 = 3.6e-15 C into the pin)}

test tables-5.4 {a negative charge2 gives a negative fall capacitance, which fails} -body {
    set points $grid_points
    dict set points {A 0 fresh grid 1 1} charge1 -3.6e-15
    dict set points {A 0 fresh grid 1 1} charge2 -3.6e-15
    ::wearchar::tables::capacitance $table_plan [results_of $points] $inverter fresh
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__inv_1 pin A: fall_capacitance -0.002 is not positive (charge2 = -3.6e-15 C into the pin)}

test tables-5.5 {a zero charge fails: zero is not positive} -body {
    set points $grid_points
    dict set points {A 0 fresh grid 1 1} charge1 -3.6e-15
    dict set points {A 0 fresh grid 1 1} charge2 0.0
    ::wearchar::tables::capacitance $table_plan [results_of $points] $inverter fresh
} -returnCodes error -match glob -result {wearchar: sky130_fd_sc_hd__inv_1 pin A: fall_capacitance 0 is not positive*}

# A positive-unate arc's input falls on the first edge and rises on the
# second: 3.6 fC into the pin on the rise and 3.24 fC out on the fall.
test tables-5.6 {positive unate arc: rise capacitance from the second edge, fall from the first} -body {
    set buffer [dict replace $inverter states {{side {} rise rise}}]
    set points $grid_points
    dict set points {A 0 fresh grid 1 1} charge1 3.24e-15
    dict set points {A 0 fresh grid 1 1} charge2 -3.6e-15
    set capacitance [::wearchar::tables::capacitance $table_plan [results_of $points] $buffer fresh]
    list [format %.6g [dict get $capacitance rise]] [format %.6g [dict get $capacitance fall]]
} -result {0.002 0.0018}

test tables-5.7 {positive unate arc read as a negative one would give negative capacitances, which fail} -body {
    set buffer [dict replace $inverter states {{side {} rise rise}}]
    set points $grid_points
    dict set points {A 0 fresh grid 1 1} charge1 -3.6e-15
    dict set points {A 0 fresh grid 1 1} charge2 3.24e-15
    ::wearchar::tables::capacitance $table_plan [results_of $points] $buffer fresh
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__inv_1 pin A: rise_capacitance -0.0018 is not positive (charge2 = 3.24e-15 C into the pin)}

test tables-5.3 {capacitance without the middle point fails naming the pin} -body {
    ::wearchar::tables::capacitance $table_plan [results_of [dict remove $grid_points {A 0 fresh grid 1 1}]] $inverter fresh
} -returnCodes error -result {wearchar: A capacitance: no measured value at A 0 fresh grid 1 1}

cleanupTests
