# ---------------------------------------------------------------------------
# senses.test : timing senses, several outputs and per-arc decks
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set cases [file join $::tests_dir cases]
set work [scratch_work senses]

# numbers agree to 1e-9 relative, element by element
proc senses_near {expected actual} {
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
customMatch senses_near senses_near

# one measured point with every field, overridden by the arguments
proc senses_point {args} {
    dict merge {
        delay1 20e-12 slew1 30e-12 delay2 25e-12 slew2 35e-12
        supply1 1e-14 supply2 2e-13 charge1 -3e-15 charge2 3e-15
        level0 1.8 level1 0.0 start2 0.0 level2 1.8 span1 1e-9 span2 1e-9
    } $args
}

# zero supply current in every input state of fa_1, fresh
proc fa1_supply {} {
    set supply [dict create]
    for {set code 0} {$code < 8} {incr code} {
        set levels [list A [expr {$code >> 2 & 1}] B [expr {$code >> 1 & 1}] CIN [expr {$code & 1}]]
        dict set supply fresh [::wearchar::measure::state_key $levels] 0.0
    }
    return $supply
}

# fa_1 A to SUM as the kit's function gives it: B and CIN low or both
# high make SUM follow A, one of them high makes SUM invert A
set sum_arc [dict create id A>SUM pin A output SUM others {cout 5e-16} states {
    {side {B 0 CIN 0} rise rise switching SUM}
    {side {B 0 CIN 1} rise fall switching {COUT SUM}}
    {side {B 1 CIN 0} rise fall switching {COUT SUM}}
    {side {B 1 CIN 1} rise rise switching SUM}
}]

# the plans below are read from the kit, on the kit's own index values:
# the kit folder is moved to an empty one, so no committed grid applies
if {[testConstraint pdk]} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    file mkdir [file join $work nogrids]
    dict set kit dir [file join $work nogrids]
    set header [::wearchar::liberty::read_header [lindex [dict get $kit liberty_typical] 0]]
    set fresh_typ [::wearchar::lib::corner fresh_typ $kit]
}

# ---------------------------------------------------------------------------
# Slowest state of each sense
# ---------------------------------------------------------------------------

# Values in senses_fa1.txt, fa_1 A>SUM, output fall (first edge,
# delay1 and slew1), in ps:
#   point    state 0      state 1      state 2      state 3
#   grid 0 0 50 / 20      45 / 60      70 / 25      30 / 40
#   grid 0 1 30 / 45      40 / 20      35 / 30      55 / 25
# At 0 0 the positive group {0 3} takes state 0 (50 > 30) and slew
# max(20, 40) = 40, below state 1's 60; the negative group {1 2} takes
# state 2 (70 > 45) and slew 60. At 0 1 the positive group takes state 3
# (55 > 30) and slew 45; the negative group takes state 1 (40 > 35) and
# slew max(20, 30) = 30, below state 0's 45.
test senses-1.1 {each sense takes its slowest state and its own largest transition, in both orders} -body {
    set results [::wearchar::measure::parse [file join $cases senses_fa1.txt]]
    set picked {}
    foreach j {0 1} {
        foreach group [::wearchar::lib::arc_groups $sum_arc] {
            set view [::wearchar::lib::group_arc $sum_arc $group]
            set worst [::wearchar::tables::worst $results $view fresh grid 0 $j fall 1.8 0.0]
            lappend picked [list [dict get $group name] [dict get $worst state] \
                                [format %.3g [dict get $worst delay]] [format %.3g [dict get $worst slew]]]
        }
    }
    return $picked
} -result {{A>SUM+ 0 5e-11 4e-11} {A>SUM- 2 7e-11 6e-11} {A>SUM+ 3 5.5e-11 4.5e-11} {A>SUM- 1 4e-11 3e-11}}

# Output rise at grid 0 0 reads delay2 and slew2 in both senses:
#   state 0 26 / 33, state 1 31 / 44, state 2 29 / 36, state 3 24 / 38
# positive {0 3}: state 0, slew 38; negative {1 2}: state 1, slew 44.
test senses-1.2 {output rise: each sense reads the second edge} -body {
    set results [::wearchar::measure::parse [file join $cases senses_fa1.txt]]
    lmap group [::wearchar::lib::arc_groups $sum_arc] {
        set worst [::wearchar::tables::worst $results [::wearchar::lib::group_arc $sum_arc $group] \
                       fresh grid 0 0 rise 1.8 0.0]
        list [dict get $worst state] [format %.3g [dict get $worst delay]] [format %.3g [dict get $worst slew]]
    }
} -result {{0 2.6e-11 3.8e-11} {1 3.1e-11 4.4e-11}}

# Without members every state counts: state 2 (70 ps) and slew 60 ps.
test senses-1.3 {the arc without a group takes the worst over all four states} -body {
    set results [::wearchar::measure::parse [file join $cases senses_fa1.txt]]
    set worst [::wearchar::tables::worst $results $sum_arc fresh grid 0 0 fall 1.8 0.0]
    list [dict get $worst state] [format %.3g [dict get $worst delay]] [format %.3g [dict get $worst slew]]
} -result {2 7e-11 6e-11}

# ---------------------------------------------------------------------------
# Groups from the kit's functions
# ---------------------------------------------------------------------------

# mux2i_1: Y = (!A0&!S) | (!A1&S). S rising with A0 0, A1 1 takes Y from
# 1 to 0 (state 0, negative); with A0 1, A1 0 from 0 to 1 (state 1,
# positive). A0 rising can only pull Y low.
test senses-2.1 {mux2i_1: S gives S+ and S- with their side states, A0 one negative group} -constraints pdk -body {
    set cell sky130_fd_sc_hd__mux2i_1
    set entry [::wearchar::liberty::read_cell [::wearchar::kit::liberty_of $kit $cell] $cell]
    set function [dict get $entry pins Y function]
    set arcs [::wearchar::func::arcs $function {A0 A1 S}]
    set states [dict get $arcs S states]
    set found [list [dict get $arcs S sense]]
    foreach group [::wearchar::lib::groups S $states] {
        lappend found [dict get $group name] [dict get $group sense] \
            [lmap member [dict get $group members] {dict get [lindex $states $member] side}]
    }
    lappend found [::wearchar::lib::groups A0 [dict get $arcs A0 states]]
} -result {non_unate S+ positive_unate {{A0 1 A1 0}} S- negative_unate {{A0 0 A1 1}} {{name A0 sense negative_unate members {0 1}}}}

test senses-2.2 {a unate function gives one group named by the arc, in either sense} -constraints pdk -body {
    set cell sky130_fd_sc_hd__nand2_1
    set entry [::wearchar::liberty::read_cell [::wearchar::kit::liberty_of $kit $cell] $cell]
    set nand [::wearchar::func::arcs [dict get $entry pins Y function] {A B}]
    set and [::wearchar::func::arcs {A&B} {A B}]
    list [::wearchar::lib::groups A [dict get $nand A states]] \
         [::wearchar::lib::groups A [dict get $and A states]]
} -result {{{name A sense negative_unate members 0}} {{name A sense positive_unate members 0}}}

# ---------------------------------------------------------------------------
# fa_1 arcs before any deck runs
# ---------------------------------------------------------------------------

# fa_1 has COUT and SUM, swept in sorted order. Each COUT arc has two side
# states of one sense (one group), each SUM arc four of both senses (two
# groups): 3 x 2 + 3 x 4 = 18 states, 3 + 3 x 2 = 9 groups. Every arc has
# the kit's 7 x 7 grid and 6 x 6 unseen points, 85 points, so two
# variants give 18 x 85 x 2 = 3060 transients. The other output is held
# at the kit's smallest load, 0.0005 pF = 5e-16 F.
test senses-3.1 {fa_1's plan: six arcs, 18 states, 9 groups and 3060 transients} -constraints pdk -body {
    set corner [::wearchar::lib::corner cabin_end_hot_powerlaw $kit]
    set plan [::wearchar::lib::plan $kit sky130_fd_sc_hd__fa_1 $corner {fresh 0 powerlaw 1} $header \
                  [file join $work fa_1 cell.sp] [file join $work fa_1]]
    set states 0
    set groups 0
    set points {}
    set others {}
    foreach arc [dict get $plan arcs] {
        incr states [llength [dict get $arc states]]
        incr groups [llength [dict get $arc groups]]
        lappend points [llength [dict get $arc points]]
        dict for {node farad} [dict get $arc others] {
            lappend others [dict get $arc id] $node [format %.6g $farad]
        }
    }
    list [dict get $plan outputs] [lmap arc [dict get $plan arcs] {dict get $arc id}] \
        $states $groups [lsort -unique $points] [::wearchar::deck::count $plan] $others
} -result {{COUT SUM} {A>COUT B>COUT CIN>COUT A>SUM B>SUM CIN>SUM} 18 9 85 3060 {A>COUT sum 5e-16 B>COUT sum 5e-16 CIN>COUT sum 5e-16 A>SUM cout 5e-16 B>SUM cout 5e-16 CIN>SUM cout 5e-16}}

# Output Q of a small entry: the smallest first index_2 value of its tables,
# 0.001, whichever table holds it and whichever timing group.
test senses-3.2 {fixed load: the smallest first load index, in both orders and across timing groups} -body {
    set small {index_1 {0.01 0.5} index_2 {0.001 0.02}}
    set large {index_1 {0.01 0.5} index_2 {0.002 0.01}}
    lmap timing [list \
        [list [dict create related_pin A tables [dict create cell_rise $small cell_fall $large]]] \
        [list [dict create related_pin A tables [dict create cell_rise $large cell_fall $small]]] \
        [list [dict create related_pin A tables [dict create cell_rise $large]] \
              [dict create related_pin B tables [dict create cell_fall $small]]]] {
        ::wearchar::lib::fixed_load [dict create name q_cell pins [dict create Q [dict create timing $timing]]] Q
    }
} -result {0.001 0.001 0.001}

# a kit table whose load index is not in rising order: the smallest value
# anywhere in it, 0.0005, not its first
test senses-3.4 {fixed load: the smallest load of an index out of order} -body {
    set table {index_1 {0.01 0.5} index_2 {0.002 0.0005 0.01}}
    ::wearchar::lib::fixed_load [dict create name q_cell pins [dict create Q [dict create timing \
        [list [dict create related_pin A tables [dict create cell_rise $table]]]]]] Q
} -result 0.0005

test senses-3.3 {fixed load: an output without a load index fails naming cell and pin} -body {
    ::wearchar::lib::fixed_load {name q_cell pins {Q {timing {}}}} Q
} -returnCodes error -result {wearchar: q_cell Q: the kit has no load index for this output}

# ---------------------------------------------------------------------------
# Completeness of a two-output cell
# ---------------------------------------------------------------------------

# Results text of a plan: one ok line per arc, state, variant and point
# with the other outputs' levels, then every leakage state. skip leaves
# out one key; drop is a key and a field left out of that key's line.
proc senses_results {plan {skip ""} {drop ""}} {
    set base "delay1=2.1e-11 slew1=3.1e-11 delay2=2.6e-11 slew2=4.1e-11 supply1=1.2e-14 supply2=2.3e-13\
              charge1=-3.1e-15 charge2=2.9e-15 level0=1.799 level1=0.001 start2=0.001 level2=1.798 span1=1.5e-10 span2=1.6e-10"
    set lines [list "@begin [dict get $plan cell] [dict get $plan corner name]"]
    foreach arc [dict get $plan arcs] {
        set id [dict get $arc id]
        for {set state 0} {$state < [llength [dict get $arc states]]} {incr state} {
            foreach {method number} [dict get $plan variants] {
                foreach point [dict get $arc points] {
                    lassign $point kind i j
                    set key [list $id $state $method $kind $i $j]
                    if {$key eq $skip} continue
                    set fields $base
                    foreach node [dict keys [dict get $arc others]] {
                        foreach name {level0 level1 start2 level2} {
                            if {[list {*}$key ${node}_$name] ne $drop} {
                                append fields " ${node}_$name=0.001"
                            }
                        }
                    }
                    lappend lines "@m $key ok [join $fields]"
                }
            }
        }
    }
    foreach {method number} [dict get $plan variants] {
        for {set code 0} {$code < 8} {incr code} {
            lappend lines "@leak $method A=[expr {$code >> 2 & 1}],B=[expr {$code >> 1 & 1}],CIN=[expr {$code & 1}] leakage=1e-11 supply=5e-12"
        }
    }
    lappend lines @end
    join $lines \n
}

if {[testConstraint pdk]} {
    set one_point {}
    foreach id {A>COUT B>COUT CIN>COUT A>SUM B>SUM CIN>SUM} {
        dict set one_point $id {{grid 0 0 0.01 0.0005}}
    }
    set fa1_plan [::wearchar::lib::plan $kit sky130_fd_sc_hd__fa_1 $fresh_typ {fresh 0} $header \
                      [file join $work fa1 cell.sp] [file join $work fa1] $one_point]
}

# one point per arc: 18 lines, all present
test senses-4.1 {fa_1 with every state and level present is complete} -constraints pdk -body {
    set path [file join $work fa1_complete.txt]
    ::wearchar::write_file $path [senses_results $fa1_plan]
    ::wearchar::measure::complete $fa1_plan [::wearchar::measure::parse $path]
} -result 1

test senses-4.2 {one state's line missing fails by cell and corner} -constraints pdk -body {
    set path [file join $work fa1_no_state.txt]
    ::wearchar::write_file $path [senses_results $fa1_plan {A>SUM 2 fresh grid 0 0}]
    ::wearchar::measure::complete $fa1_plan [::wearchar::measure::parse $path]
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__fa_1/fresh_typ: 1 measurements missing: A>SUM 2 fresh grid 0 0}

test senses-4.3 {a line without the other output's cout_level1 fails by cell and corner} -constraints pdk -body {
    set path [file join $work fa1_no_level.txt]
    ::wearchar::write_file $path [senses_results $fa1_plan "" {B>SUM 1 fresh grid 0 0 cout_level1}]
    ::wearchar::measure::complete $fa1_plan [::wearchar::measure::parse $path]
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__fa_1/fresh_typ: 1 measurements missing: B>SUM 1 fresh grid 0 0 cout_level1}

# ---------------------------------------------------------------------------
# Energy with two outputs
# ---------------------------------------------------------------------------

# fa_1 A>SUM, B low and CIN high: A rises first, SUM falls and COUT rises
# (first edge), then A falls, SUM rises and COUT falls (second edge).
# vdd 1.8 V, leakage current 1 nA, SUM load 5 fF, COUT fixed at 5e-16 F.
#   SUM fall, COUT rises 0.001 V to 1.79 V:
#     supply   1.8 x 5e-14                          = 9.0e-14 J
#     leakage  1.8 x 1 nA x 1 ns                    = 1.8e-18 J
#     COUT     5e-16 x 1.8 x (1.79 - 0.001)         = 1.6101e-15 J
#     energy   9.0e-14 - 1.8e-18 - 1.6101e-15       = 8.83881e-14 J
#     without the COUT term                         = 8.99982e-14 J
#   SUM rise, COUT falls 1.79 V to 0.001 V:
#     supply   1.8 x 2e-13                          = 3.6e-13 J
#     load     5e-15 x 1.8 x (1.8 - 0.0)            = 1.62e-14 J
#     energy   3.6e-13 - 1.8e-18 - 1.62e-14         = 3.437982e-13 J, COUT adds nothing
set two_state {side {B 0 CIN 1} rise fall switching {COUT SUM}}
set two_values [senses_point supply1 5e-14 supply2 2e-13 level0 1.8 level1 0.0 start2 0.0 level2 1.8 \
                    cout_level0 0.001 cout_level1 1.79 cout_start2 1.79 cout_level2 0.001]

test senses-5.1 {the other output rising in the window: its fixed load's charge is taken off} -body {
    list [::wearchar::tables::energy $two_values $two_state fall 1.8 5e-15 1e-9 {cout 5e-16}] \
         [::wearchar::tables::energy $two_values $two_state fall 1.8 5e-15 1e-9]
} -match senses_near -result {8.83881e-14 8.99982e-14}

test senses-5.2 {the other output falling in the window: nothing is taken off} -body {
    list [::wearchar::tables::energy $two_values $two_state rise 1.8 5e-15 1e-9 {cout 5e-16}] \
         [::wearchar::tables::energy $two_values $two_state rise 1.8 5e-15 1e-9]
} -match senses_near -result {3.437982e-13 3.437982e-13}

# At the limit: COUT held (swing 0) gives 8.99982e-14 J; just past it,
# a 0.01 V rise takes off 5e-16 x 1.8 x 0.01 = 9e-18 J, 8.99892e-14 J.
test senses-5.3 {a held other output takes nothing off, one rising by 0.01 V its charge} -body {
    set held [dict replace $two_values cout_level0 0.001 cout_level1 0.001]
    set crept [dict replace $two_values cout_level0 0.001 cout_level1 0.011]
    list [::wearchar::tables::energy $held $two_state fall 1.8 5e-15 1e-9 {cout 5e-16}] \
         [::wearchar::tables::energy $crept $two_state fall 1.8 5e-15 1e-9 {cout 5e-16}]
} -match senses_near -result {8.99982e-14 8.99892e-14}

# Output fall (first edge) at one point, no leakage current:
#   state 0 (switching SUM):       1.8 x 2e-14 = 3.6e-14 J, one share
#   state 1 (switching COUT SUM):  1.8 x 6e-14 - 5e-16 x 1.8 x 1.8
#                                  = 1.08e-13 - 1.62e-15 = 1.0638e-13 J, halved 5.319e-14 J
#   mean (3.6e-14 + 5.319e-14) / 2 = 4.4595e-14 J
test senses-5.4 {energy: the mean over states of each state's energy over its switching outputs} -body {
    set arc [dict create id A>SUM pin A output SUM others {cout 5e-16} states [list \
        {side {B 0 CIN 0} rise rise switching SUM} $two_state]]
    set points [dict create \
        {A>SUM 0 fresh grid 0 0} [senses_point supply1 2e-14 cout_level0 0.0 cout_level1 0.0 cout_start2 0.0 cout_level2 0.0] \
        {A>SUM 1 fresh grid 0 0} [senses_point supply1 6e-14 cout_level0 0.0 cout_level1 1.8 cout_start2 1.8 cout_level2 0.0]]
    set results [dict create points $points leakage {} supply [fa1_supply] failed {}]
    dict get [::wearchar::tables::worst $results $arc fresh grid 0 0 fall 1.8 5e-15] energy
} -match senses_near -result 4.4595e-14

# ---------------------------------------------------------------------------
# One deck per arc
# ---------------------------------------------------------------------------

# Transients per arc, fresh and powerlaw:
#   nand2_1 A       1 state  x 2 points x 2 =  4
#   fa_1 A>COUT     2 states x 1 point  x 2 =  4
#   fa_1 A>SUM      4 states x 2 points x 2 = 16
#   fa_1 B>SUM      4 states x 3 points x 2 = 24, 44 in all
set nand_plan [dict create cell sky130_fd_sc_hd__nand2_1 variants {fresh 0 powerlaw 1} arcs [list \
    [dict create id A pin A states {{side {B 1} rise fall}} \
         points {{grid 0 0 0.01 0.0005} {unseen 0 0 0.17 0.017}}]]]
set three_plan [dict create cell sky130_fd_sc_hd__fa_1 variants {fresh 0 powerlaw 1} arcs [list \
    [dict create id A>COUT pin A states {{side {B 0 CIN 1} rise rise} {side {B 1 CIN 0} rise rise}} \
         points {{grid 0 0 0.01 0.0005}}] \
    [dict create id A>SUM pin A states [dict get $sum_arc states] \
         points {{grid 0 0 0.01 0.0005} {grid 0 1 0.01 0.05}}] \
    [dict create id B>SUM pin B states [dict get $sum_arc states] \
         points {{grid 0 0 0.01 0.0005} {grid 0 1 0.01 0.05} {unseen 0 0 0.17 0.017}}]]]

test senses-6.1 {one arc: one deck in the cell folder, with the leakage} -body {
    set celldir [file join $work nand2]
    set split [::wearchar::lib::split_jobs $nand_plan $celldir]
    list [expr {[dict get $split results] eq [file join $celldir results.txt]}] \
         [lmap job [dict get $split jobs] {dict remove $job results}] \
         [lmap job [dict get $split jobs] {expr {[dict get $job results] eq [file join $celldir results.txt]}}]
} -result {1 {{name sky130_fd_sc_hd__nand2_1 arcs A leakage 1 count 4}} 1}

test senses-6.2 {three arcs: arc1 to arc3, the leakage in arc1 only, counts adding up to the plan's} -body {
    set celldir [file join $work fa_1]
    set split [::wearchar::lib::split_jobs $three_plan $celldir]
    set total 0
    set rows {}
    foreach job [dict get $split jobs] {
        incr total [dict get $job count]
        lappend rows [list [dict get $job name] \
            [file tail [file dirname [dict get $job results]]] [dict get $job leakage] [dict get $job count]]
    }
    list $rows $total [::wearchar::deck::count $three_plan] \
         [expr {[dict get $split results] eq [file join $celldir arc1 results.txt]}]
} -result {{{{arc A>COUT} arc1 1 4} {{arc A>SUM} arc2 0 16} {{arc B>SUM} arc3 0 24}} 44 44 1}

test senses-6.3 {a job's plan keeps its own arcs, results and leakage} -body {
    set celldir [file join $work fa_1]
    set split [::wearchar::lib::split_jobs $three_plan $celldir]
    set job [lindex [dict get $split jobs] 1]
    set part [::wearchar::lib::job_plan $split $job]
    list [lmap arc [dict get $part arcs] {dict get $arc id}] [dict get $part leakage] \
         [expr {[dict get $part results] eq [file join $celldir arc2 results.txt]}] \
         [::wearchar::deck::count $part] [llength [dict get $split arcs]]
} -result {A>SUM 0 1 16 3}

# arc1 holds A>COUT's two states and the eight leakage states, arc2
# B>COUT's two states
test senses-6.4 {two decks of one run merge: points of both, the leakage of one} -body {
    set parts [lmap name {senses_merge_arc1.txt senses_merge_arc2.txt} {
        ::wearchar::measure::parse [file join $cases $name]
    }]
    set merged [::wearchar::measure::merge $parts]
    list [lsort [dict keys [dict get $merged points]]] [dict size [dict get $merged leakage fresh]] \
         [dict size [dict get $merged supply fresh]] [dict get $merged begin] [dict get $merged failed]
} -result {{{A>COUT 0 fresh grid 0 0} {A>COUT 1 fresh grid 0 0} {B>COUT 0 fresh grid 0 0} {B>COUT 1 fresh grid 0 0}} 8 8 {sky130_fd_sc_hd__fa_1 fresh_typ} {}}

test senses-6.5 {decks of different runs do not merge, in either order} -body {
    set first [::wearchar::measure::parse [file join $cases senses_merge_arc1.txt]]
    set other [::wearchar::measure::parse [file join $cases senses_merge_other.txt]]
    lmap parts [list [list $first $other] [list $other $first]] {
        catch {::wearchar::measure::merge $parts} message
        set message
    }
} -result {{wearchar: sky130_fd_sc_hd__fa_1/cabin_end_hot: results of one cell's decks name different runs: sky130_fd_sc_hd__fa_1/fresh_typ and sky130_fd_sc_hd__fa_1/cabin_end_hot} {wearchar: sky130_fd_sc_hd__fa_1/fresh_typ: results of one cell's decks name different runs: sky130_fd_sc_hd__fa_1/cabin_end_hot and sky130_fd_sc_hd__fa_1/fresh_typ}}

# a deck left over from a plan with other arcs holds a point of another
test senses-6.6 {two decks holding one point do not merge} -body {
    set first [::wearchar::measure::parse [file join $cases senses_merge_arc1.txt]]
    ::wearchar::measure::merge [list $first [dict replace $first leakage {} supply {}]]
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__fa_1/fresh_typ: two decks of one cell hold the point A>COUT 0 fresh grid 0 0}

# the leakage is run by one deck only; a second deck with it is a leftover
test senses-6.7 {two decks holding the leakage of one state do not merge} -body {
    set first [::wearchar::measure::parse [file join $cases senses_merge_arc1.txt]]
    set second [::wearchar::measure::parse [file join $cases senses_merge_arc2.txt]]
    ::wearchar::measure::merge [list $first [dict replace $second leakage [dict get $first leakage]]]
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__fa_1/fresh_typ: two decks of one cell hold the leakage of fresh A=0,B=0,CIN=0}

# ---------------------------------------------------------------------------
# Deck text with two outputs
# ---------------------------------------------------------------------------

# A>COUT and A>SUM at one point, slew 0.01 ns and load 0.0123 pF: the
# swept output takes 1.23e-14 F and the other 5e-16 F. The rails of the
# settling check are 0.5 % and 99.5 % of 1.8 V, 0.009 V and 1.791 V.
if {[testConstraint pdk]} {
    set deck_plan [::wearchar::lib::plan $kit sky130_fd_sc_hd__fa_1 $fresh_typ {fresh 0} $header \
                       [file join $work deck cell.sp] [file join $work deck] \
                       {A>COUT {{grid 0 0 0.01 0.0123}} A>SUM {{grid 0 0 0.01 0.0123}}}]
    set deck_text [::wearchar::read_file [::wearchar::deck::write $deck_plan [file join $work deck deck.sp]]]
}

test senses-7.1 {each output has a load of its own, no single cload element} -constraints pdk -body {
    list [regexp -all -line {^\.param cload_(cout|sum) = 1f$} $deck_text] \
         [regexp -all -line {^cload_cout cout 0 \{cload_cout\}$} $deck_text] \
         [regexp -all -line {^cload_sum sum 0 \{cload_sum\}$} $deck_text] \
         [regexp -all -line {^cload } $deck_text] [regexp -all -line {^alter cload = } $deck_text]
} -result {2 1 1 0 0}

# A>COUT: 2 states, A>SUM: 4 states, one point each
test senses-7.2 {a point sets the swept load and the other's fixed load} -constraints pdk -body {
    list [regexp -all -line {^alter cload_cout = 1\.230000e-14\nalter cload_sum = 5\.000000e-16$} $deck_text] \
         [regexp -all -line {^alter cload_sum = 1\.230000e-14\nalter cload_cout = 5\.000000e-16$} $deck_text]
} -result {2 4}

test senses-7.3 {the other output's levels are measured and printed} -constraints pdk -body {
    list [regexp -all -line {^meas tran cout_level1 find v\(cout\) at=\$&probe$} $deck_text] \
         [regexp -all -line {^meas tran sum_level2 find v\(sum\) at=\$&probe$} $deck_text] \
         [regexp -all -line {^echo "@m A>SUM \d fresh grid 0 0 ok .* cout_level0=\$&cout_level0 cout_level1=\$&cout_level1 cout_start2=\$&cout_start2 cout_level2=\$&cout_level2" >> } $deck_text]
} -result {4 2 4}

test senses-7.4 {the settling check holds the other output at a rail at both window ends} -constraints pdk -body {
    set rails {}
    foreach line [regexp -all -inline -line {^let settled[12] = .*$} $deck_text] {
        foreach name {cout_level1 cout_level2 sum_level1 sum_level2} {
            if {[regexp "\\(\\($name lt (\[0-9.e+-\]+)\\) or \\($name gt (\[0-9.e+-\]+)\\)\\)" $line -> low high]} {
                lappend rails $name [format %.6g $low] [format %.6g $high]
            }
        }
    }
    lsort -unique -stride 3 $rails
} -result {cout_level1 0.009 1.791 cout_level2 0.009 1.791 sum_level1 0.009 1.791 sum_level2 0.009 1.791}

test senses-7.5 {the settling check holds the other output within 9 mV of its level in the new state's operating point} -constraints pdk -body {
    set found {}
    foreach line [regexp -all -inline -line {^let settled[12] = .*$} $deck_text] {
        lappend found {*}[regexp -all -inline {\(abs\((?:cout|sum)_level[12] - (?:cout|sum)_(?:start2|level0)\) le [0-9.e+-]+\)} $line]
    }
    lsort -unique $found
} -result {{(abs(cout_level1 - cout_start2) le 0.009)} {(abs(cout_level2 - cout_level0) le 0.009)} {(abs(sum_level1 - sum_start2) le 0.009)} {(abs(sum_level2 - sum_level0) le 0.009)}}

# ---------------------------------------------------------------------------
# Pending keys and labels
# ---------------------------------------------------------------------------

set split_record {pin S output Y arc S sense positive_unate split 1}
set unate_record {pin A output Y arc A sense negative_unate split 0}

test senses-8.1 {a split record: the sense in its key and label} -body {
    list [::wearchar::verify::record_key sky130_fd_sc_hd fresh_typ sky130_fd_sc_hd__mux2i_1 S+ $split_record] \
         [::wearchar::verify::arc_label S+ $split_record]
} -result {arc:sky130_fd_sc_hd/fresh_typ/sky130_fd_sc_hd__mux2i_1/S/Y/positive_unate {S->Y positive}}

test senses-8.2 {a unate record keeps arc:KIT/CORNER/CELL/PIN/OUTPUT} -body {
    list [::wearchar::verify::record_key sky130_fd_sc_hd fresh_typ sky130_fd_sc_hd__nand2_1 A $unate_record] \
         [::wearchar::verify::arc_label A $unate_record]
} -result {arc:sky130_fd_sc_hd/fresh_typ/sky130_fd_sc_hd__nand2_1/A/Y A->Y}

test senses-8.3 {a power key never carries a sense} -body {
    list [::wearchar::verify::record_key sky130_fd_sc_hd fresh_typ sky130_fd_sc_hd__mux2i_1 S- \
              [dict replace $split_record sense negative_unate] power] \
         [::wearchar::verify::record_key sky130_fd_sc_hd fresh_typ sky130_fd_sc_hd__nand2_1 A $unate_record power]
} -result {power:sky130_fd_sc_hd/fresh_typ/sky130_fd_sc_hd__mux2i_1/S/Y power:sky130_fd_sc_hd/fresh_typ/sky130_fd_sc_hd__nand2_1/A/Y}

# ---------------------------------------------------------------------------
# Cell entry of a split arc
# ---------------------------------------------------------------------------

# A verify state of mux2i_1 with one record per timing group, each table
# filled with its own value (A0 0.1, A1 0.2, S+ 0.3, S- 0.4), and results
# holding only what cell_entry reads: the middle grid point (3 3) of each
# arc's state 0 for the pin capacitance and the eight leakage states.
proc senses_mux_entry {plan} {
    set points [dict create]
    foreach id {A0 A1 S} {
        dict set points [list $id 0 fresh grid 3 3] {charge1 -3e-15 charge2 3e-15}
    }
    set leakage [dict create]
    for {set code 0} {$code < 8} {incr code} {
        dict set leakage "A0=[expr {$code >> 2 & 1}],A1=[expr {$code >> 1 & 1}],S=[expr {$code & 1}]" 1e-11
    }
    set results [dict create points $points leakage [dict create fresh $leakage] supply {} failed {}]
    set records [dict create]
    foreach name {A0 A1 S+ S-} value {0.1 0.2 0.3 0.4} {
        set tables [dict create]
        foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            dict set tables $kind [lrepeat 7 [lrepeat 7 $value]]
        }
        dict set records $name [dict create tables $tables power_pass 1]
    }
    ::wearchar::lib::cell_entry $plan $results fresh [dict create arcs $records left_out {}]
}

test senses-9.1 {mux2i_1 entry: Y has a timing group per sense of S and one internal_power from S} -constraints pdk -body {
    set plan [::wearchar::lib::plan $kit sky130_fd_sc_hd__mux2i_1 $fresh_typ {fresh 0} $header \
                  [file join $work mux cell.sp] [file join $work mux]]
    set entry [senses_mux_entry $plan]
    set timing [lmap group [dict get $entry pins Y timing] {
        list [dict get $group related_pin] [dict get $group timing_sense] \
             [lindex [dict get $group tables cell_rise values] 0 0]
    }]
    set power [lmap group [dict get $entry pins Y internal_power] {
        list [dict get $group related_pin] [lindex [dict get $group tables rise_power values] 0 0]
    }]
    list $timing $power
} -result {{{A0 negative_unate 0.1} {A1 negative_unate 0.2} {S positive_unate 0.3} {S negative_unate 0.4}} {{A0 0.1} {A1 0.2} {S 0.3}}}

file delete -force $work
cleanupTests
