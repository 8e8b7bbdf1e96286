# ---------------------------------------------------------------------------
# verify.test : unseen-point bound, worst point and the verify command
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set cases [file join $::tests_dir cases]
set corner cabin_end_hot_powerlaw

# ---------------------------------------------------------------------------
# Allowed error
# ---------------------------------------------------------------------------

# 5 % of 1 ns is 50 ps, above the 2 ps floor
test verify-1.1 {at 1 ns measured an error of 49.9 ps passes, 50.1 ps fails} -body {
    set allowed [::wearchar::verify::allowed 1.0 cell_rise 1e-9]
    list [format %.6g $allowed] [expr {0.0499 <= $allowed}] [expr {0.0501 <= $allowed}]
} -result {0.05 1 0}

# 5 % of 10 ps is 0.5 ps, so the 2 ps floor applies
test verify-1.2 {at 10 ps measured the 2 ps floor applies} -body {
    set allowed [::wearchar::verify::allowed 0.010 cell_fall 1e-9]
    list [format %.6g $allowed] [expr {0.00199 <= $allowed}] [expr {0.00201 <= $allowed}]
} -result {0.002 1 0}

test verify-1.3 {the floor follows the time unit, a negative delay uses its size} -body {
    list [format %.6g [::wearchar::verify::allowed 10.0 rise_transition 1e-12]] \
         [format %.6g [::wearchar::verify::allowed -1.0 fall_transition 1e-9]]
} -result {2 0.05}

# internal energy: 10 % or 0.5 fJ, in the library's energy unit (pJ here)
test verify-1.4 {at 10 fJ measured an error of 0.99 fJ passes, 1.01 fJ fails} -body {
    set allowed [::wearchar::verify::allowed 0.010 rise_power 1e-9 1e-12]
    list [format %.6g $allowed] [expr {0.00099 <= $allowed}] [expr {0.00101 <= $allowed}]
} -result {0.001 1 0}

test verify-1.5 {at 2 fJ measured the 0.5 fJ floor applies, also for a negative energy} -body {
    set allowed [::wearchar::verify::allowed 0.002 fall_power 1e-9 1e-12]
    list [format %.6g $allowed] [expr {0.000499 <= $allowed}] [expr {0.000501 <= $allowed}] \
         [format %.6g [::wearchar::verify::allowed -0.002 fall_power 1e-9 1e-12]]
} -result {0.0005 1 0 0.0005}

test verify-1.6 {an energy bound without an energy unit fails} -body {
    ::wearchar::verify::allowed 0.002 fall_power 1e-9
} -returnCodes error -result {wearchar: fall_power: no energy unit to judge it by}

# ---------------------------------------------------------------------------
# Worst unseen point of one table
# ---------------------------------------------------------------------------

# flat tables on a 2 by 2 grid, so every prediction is the flat value
set flat_1 {0.1 0.4}
set flat_2 {0.01 0.04}

proc worst_of {rows {kind cell_rise} {value 1.0}} {
    set table [list [list $value $value] [list $value $value]]
    ::wearchar::verify::worst $::flat_1 $::flat_2 $table $rows $kind 1e-9
}

test verify-2.1 {the same limits through worst: 49.9 ps passes, 50.1 ps fails} -body {
    set measured {{0.2 0.02 cell_rise 1.0}}
    lmap value {1.0499 1.0501 0.9501 0.9499} {
        dict get [worst_of $measured cell_rise $value] pass
    }
} -result {1 0 1 0}

test verify-2.2 {the 2 ps floor through worst: 1.99 ps passes, 2.01 ps fails} -body {
    set measured {{0.2 0.02 cell_rise 0.010}}
    lmap value {0.01199 0.01201 0.00801 0.00799} {
        dict get [worst_of $measured cell_rise $value] pass
    }
} -result {1 0 1 0}

test verify-2.3 {larger ratio taken, larger error first} -body {
    set worst [worst_of {{0.2 0.02 cell_rise 1.04} {0.3 0.03 cell_rise 1.01}}]
    list [dict get $worst x1] [format %.4f [dict get $worst ratio]] [dict get $worst pass]
} -result {0.2 0.7692 1}

test verify-2.4 {larger ratio taken, larger error second} -body {
    set worst [worst_of {{0.3 0.03 cell_rise 1.01} {0.2 0.02 cell_rise 1.04}}]
    list [dict get $worst x1] [format %.4f [dict get $worst ratio]] [dict get $worst pass]
} -result {0.2 0.7692 1}

# 1.1 ns off by 0.1 has ratio 0.1/0.055 = 1.82 and 0.9 ns off by 0.1 has
# 0.1/0.045 = 2.22, so the ratio decides, not the error
test verify-2.5 {equal errors: the smaller measured value has the larger ratio} -body {
    list [dict get [worst_of {{0.2 0.02 cell_rise 1.1} {0.3 0.03 cell_rise 0.9}}] x1] \
         [dict get [worst_of {{0.3 0.03 cell_rise 0.9} {0.2 0.02 cell_rise 1.1}}] x1]
} -result {0.3 0.3}

test verify-2.6 {rows of other kinds are not judged} -body {
    set worst [worst_of {{0.2 0.02 cell_fall 3.0} {0.3 0.03 cell_rise 1.01}} cell_rise]
    list [dict get $worst x1] [dict get $worst pass]
} -result {0.3 1}

test verify-2.7 {no unseen row of the kind fails naming it} -body {
    worst_of {{0.2 0.02 cell_fall 1.0}} rise_transition
} -returnCodes error -result {wearchar: rise_transition: no unseen point measured}

test verify-2.8 {no unseen row at all fails} -body {
    worst_of {} cell_fall
} -returnCodes error -result {wearchar: cell_fall: no unseen point measured}

# ---------------------------------------------------------------------------
# Cell state
# ---------------------------------------------------------------------------

# Every measured value is linear in slew and load, so bilinear lookup
# meets it exactly. Arc B has its unseen cell_fall raised by 20 %.
proc linear {slew load offset} {
    expr {($offset + 0.5 * $slew + 2.0 * $load) * 1e-9}
}

proc point_values {slew load scale} {
    dict create \
        delay1 [expr {$scale * [linear $slew $load 0.02]}] \
        slew1  [linear $slew $load 0.04] \
        delay2 [linear $slew $load 0.03] \
        slew2  [linear $slew $load 0.05] \
        supply1 1e-14 supply2 [expr {2e-13 + 1e-14 * $load}] charge1 -3e-15 charge2 3e-15 \
        level0 1.8 level1 0.0 start2 0.0 level2 1.8 span1 1e-9 span2 1e-9
}

set index_1 {0.01 0.1 0.5}
set index_2 {0.001 0.05}
set cell_points [dict create]
set arcs {}
foreach pin {A B} {
    set points [::wearchar::lib::points $index_1 $index_2]
    foreach point $points {
        lassign $point kind i j slew load
        set scale [expr {$pin eq "B" && $kind eq "unseen" ? 1.2 : 1.0}]
        dict set cell_points [list $pin 0 powerlaw $kind $i $j] [point_values $slew $load $scale]
    }
    lappend arcs [dict create pin $pin output Y states {{side {} rise fall}} \
        index_1 $index_1 index_2 $index_2 points $points]
}
set cell_plan [dict create cell sky130_fd_sc_hd__nand2_1 arcs $arcs \
    units {time 1e-9 cap 1e-12 leakage 1e-9} thresholds {derate 1.0} corner {vdd 1.8}]
set cell_results [dict create points $cell_points leakage {} \
    supply {powerlaw {{A=0} 0.0 {A=1} 0.0 {B=0} 0.0 {B=1} 0.0}} failed {}]

test verify-3.1 {an arc that misses is moved into left_out} -body {
    set state [::wearchar::verify::cell_state $cell_plan $cell_results powerlaw $corner]
    list [dict get $state cell] [dict get $state corner] [dict get $state method] \
        [dict keys [dict get $state arcs]] [dict keys [dict get $state left_out]] \
        [dict get $state left_out B worst cell_fall pass] \
        [dict get $state left_out B worst cell_rise pass]
} -result {sky130_fd_sc_hd__nand2_1 cabin_end_hot_powerlaw powerlaw A B 0 1}

test verify-3.2 {kept arc: exact lookup, six unseen rows per unseen point} -body {
    set state [::wearchar::verify::cell_state $cell_plan $cell_results powerlaw $corner]
    set record [dict get $state arcs A]
    list [llength [dict get $record unseen]] \
        [lmap kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            expr {[dict get $record worst $kind ratio] < 1e-6}
        }] [dict get $state energy_unit]
} -result {12 {1 1 1 1 1 1} 1e-12}

test verify-3.3 {the left-out arc keeps its tables and the error found} -body {
    set state [::wearchar::verify::cell_state $cell_plan $cell_results powerlaw $corner]
    set entry [dict get $state left_out B worst cell_fall]
    list [lsort [dict keys [dict get $state left_out B tables]]] \
        [expr {[dict get $entry ratio] > 1.0}] [format %.4g [dict get $entry x1]]
} -result {{cell_fall cell_rise fall_power fall_transition rise_power rise_transition} 1 0.04}

# ---------------------------------------------------------------------------
# Verify command
# ---------------------------------------------------------------------------

# verify reads every cell's function from the kit's Liberty, so each test
# that gets as far as a state's cell needs the PDK

# fresh work area holding the given state files for the corner
proc corner_area {args} {
    set work [scratch_work verify]
    set dir [file join $work lib sky130_fd_sc_hd $::corner]
    file mkdir $dir
    foreach {file cell} $args {
        file copy [file join $::cases $file] [file join $dir $cell.tcl]
    }
    return $work
}

test verify-4.1 {kept tables within the bound pass} -constraints pdk -body {
    set work [corner_area verify_inv_pass.tcl sky130_fd_sc_hd__inv_1]
    set report [wearchar verify -corner $corner -work $work \
                    -pending [file join $cases verify_pending_other.txt]]
    list [llength [lsearch -all [split $report \n] {ok *}]] [lindex [split $report \n] 0]
} -result {6 {unseen-point gate, sky130_fd_sc_hd cabin_end_hot_powerlaw, bound 5.0 % or 2.0 ps (delay, transition), 10.0 % or 0.5 fJ (internal energy)}}

test verify-4.2 {a kept table that misses fails} -constraints pdk -body {
    set work [corner_area verify_inv_pass.tcl sky130_fd_sc_hd__inv_1 \
                          verify_inv_miss.tcl sky130_fd_sc_hd__inv_2]
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]
} -returnCodes error -match glob -result {*MISS  sky130_fd_sc_hd__inv_2 * A->Y * cell_rise *  60.000 ps   15.00 %*wearchar: verify: 1 misses}

# rise_power measured 13.5 fJ, table 12 fJ: 1.5 fJ off, allowed 1.35 fJ.
# The cell keeps its timing arcs; its energy tables are left out and must
# stand in the pending list.
test verify-4.10 {a power table that misses leaves out the energy tables, which must be listed} -constraints pdk -body {
    set work [corner_area verify_inv_pass.tcl sky130_fd_sc_hd__inv_1 \
                          verify_inv_power_miss.tcl sky130_fd_sc_hd__inv_4]
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]
} -returnCodes error -match glob -result "*left out: sky130_fd_sc_hd__inv_4 * A->Y * rise_power *   1.500 fJ   11.11 %*MISS  power:sky130_fd_sc_hd/$corner/sky130_fd_sc_hd__inv_4/A/Y: its energy tables are left out of the library but it is not listed in*wearchar: verify: 1 misses"

test verify-4.14 {listed, the left-out energy tables pass, and the timing tables are judged as written} -constraints pdk -body {
    set work [corner_area verify_inv_power_miss.tcl sky130_fd_sc_hd__inv_4]
    set pending [file join [::tcltest::temporaryDirectory] pending-power-[pid].txt]
    ::wearchar::write_file $pending "power:sky130_fd_sc_hd/$corner/sky130_fd_sc_hd__inv_4/A/Y  rise_power 1.5 fJ, 11.1 %\n"
    set report [wearchar verify -corner $corner -work $work -pending $pending]
    list [llength [lsearch -all [split $report \n] {ok *}]] [llength [lsearch -all [split $report \n] {left out: *rise_power*}]]
} -result {4 1}

test verify-4.16 {a written power table that misses fails} -constraints pdk -body {
    set work [corner_area verify_inv_power_written_miss.tcl sky130_fd_sc_hd__inv_6]
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]
} -returnCodes error -match glob -result {*MISS  sky130_fd_sc_hd__inv_6 * A->Y * rise_power *   1.500 fJ   11.11 %*wearchar: verify: 1 misses}

test verify-4.15 {a power row for energy tables that are written is stale and fails} -constraints pdk -body {
    set work [corner_area verify_inv_pass.tcl sky130_fd_sc_hd__inv_1]
    set pending [file join [::tcltest::temporaryDirectory] pending-stale-[pid].txt]
    ::wearchar::write_file $pending "power:sky130_fd_sc_hd/$corner/sky130_fd_sc_hd__inv_1/A/Y  misses\n"
    wearchar verify -corner $corner -work $work -pending $pending
} -returnCodes error -match glob -result "*MISS  power:sky130_fd_sc_hd/$corner/sky130_fd_sc_hd__inv_1/A/Y stands in*but the arc is written or gone*"

# The repository's list names clkinv_8's energy tables, which this work
# area lacks, so the run fails on those rows, naming the list it read.
test verify-4.18 {without -pending, the repository's list is read wherever the command is typed} -constraints pdk -body {
    set work [corner_area verify_inv_pass.tcl sky130_fd_sc_hd__inv_1]
    set here [pwd]
    cd [::tcltest::temporaryDirectory]
    try {
        wearchar verify -corner $corner -work $work
    } finally {
        cd $here
    }
} -returnCodes error -match glob -result "*MISS  power:sky130_fd_sc_hd/$corner/sky130_fd_sc_hd__clkinv_8/A/Y stands in [file join $::repo_root signoff pending] but*"

test verify-3.4 {an energy miss keeps the arc, a timing miss does not} -body {
    set points $cell_points
    dict for {key values} $points {
        if {[lindex $key 0] eq "A" && [lindex $key 3] eq "unseen"} {
            dict set points $key supply1 2e-14
        }
    }
    set state [::wearchar::verify::cell_state $cell_plan [dict replace $cell_results points $points] powerlaw $corner]
    list [dict keys [dict get $state arcs]] [dict get $state arcs A power_pass] \
         [dict get $state arcs A worst fall_power pass] [dict keys [dict get $state left_out]]
} -result {A 0 0 B}

# rise_power 0.5 fJ off at 12.5 fJ (ratio 0.4, cell inv_2) against none
# (cell inv_1): the report's worst rise_power line names inv_2 whether its
# state file is read first or second
test verify-4.13 {the worst line of each table kind names the larger error, in both orders} -constraints pdk -body {
    set lines {}
    foreach {first second} {verify_inv_power_near.tcl verify_inv_pass.tcl verify_inv_pass.tcl verify_inv_power_near.tcl} {
        set work [corner_area $first sky130_fd_sc_hd__inv_1 $second sky130_fd_sc_hd__inv_2]
        set report [wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]]
        lappend lines [lindex [regexp -inline -line {^worst: (\S+) .* rise_power .*$} $report] 1]
    }
    set lines
} -result {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_2}

test verify-4.11 {a state without its energy unit fails naming the file} -constraints pdk -body {
    set work [corner_area verify_inv_no_energy.tcl sky130_fd_sc_hd__inv_1]
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]
} -returnCodes error -match glob -result {wearchar: */sky130_fd_sc_hd__inv_1.tcl: no energy_unit; *}

test verify-4.12 {a kept arc without a power table fails naming it} -constraints pdk -body {
    set work [corner_area verify_inv_pass.tcl sky130_fd_sc_hd__inv_1]
    set path [file join $work lib sky130_fd_sc_hd $corner sky130_fd_sc_hd__inv_1.tcl]
    set state [::wearchar::read_state $path]
    dict unset state arcs A tables fall_power
    ::wearchar::write_state $path $state
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]
} -returnCodes error -match glob -result {wearchar: */sky130_fd_sc_hd__inv_1.tcl: sky130_fd_sc_hd__inv_1 A: no fall_power table}

test verify-4.3 {a left-out arc without a pending row fails naming it} -constraints pdk -body {
    set work [corner_area verify_nand2_left_out.tcl sky130_fd_sc_hd__nand2_1]
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]
} -returnCodes error -match glob -result "*MISS  arc:sky130_fd_sc_hd/$corner/sky130_fd_sc_hd__nand2_1/B/Y is left out of the library but not listed in [file join $cases verify_pending_other.txt]*wearchar: verify: 1 misses*"

test verify-4.4 {a left-out arc with its pending row passes, and its cell's other arcs are not judged as written} -constraints pdk -body {
    set work [corner_area verify_nand2_left_out.tcl sky130_fd_sc_hd__nand2_1]
    set report [wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending.txt]]
    list [llength [lsearch -all [split $report \n] {ok *}]] \
        [llength [lsearch -all [split $report \n] {cell left out, arc passes: *A->Y*}]] \
        [llength [lsearch -all [split $report \n] {left out: *B->Y*cell_rise*}]]
} -result {0 6 1}

test verify-4.9 {a pending row for an arc that is written is stale and fails} -constraints pdk -body {
    set work [corner_area verify_inv_pass.tcl sky130_fd_sc_hd__inv_1]
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending.txt]
} -returnCodes error -match glob -result "*MISS  arc:sky130_fd_sc_hd/$corner/sky130_fd_sc_hd__nand2_1/B/Y stands in*but the arc is written or gone*"

test verify-4.5 {no state files fails naming the folder} -constraints pdk -body {
    set work [corner_area]
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending.txt]
} -returnCodes error -result "wearchar: [file join [file normalize [file join [::tcltest::temporaryDirectory] work-verify-[pid]]] lib sky130_fd_sc_hd $corner]: no library state for corner $corner; run 'wearchar lib -corner ...' first"

test verify-4.6 {no corner is a usage error} -body {
    wearchar verify -work [corner_area]
} -returnCodes error -result {wearchar: -corner: needs a corner name}

test verify-4.7 {a garbled state file fails naming it} -constraints pdk -body {
    set work [corner_area verify_garbled.tcl sky130_fd_sc_hd__inv_1]
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending.txt]
} -returnCodes error -result "wearchar: [file join $work lib sky130_fd_sc_hd $corner sky130_fd_sc_hd__inv_1.tcl]: not a state file (garbled dict)"

test verify-4.8 {a pending file that does not exist fails naming it} -constraints pdk -body {
    set work [corner_area verify_inv_pass.tcl sky130_fd_sc_hd__inv_1]
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_no_pending.txt]
} -returnCodes error -match glob -result "wearchar: [file join $cases verify_no_pending.txt]: *"

test verify-4.17 {an unknown kit fails naming it} -body {
    set work [corner_area verify_inv_pass.tcl sky130_fd_sc_hd__inv_1]
    wearchar verify -corner $corner -kit nokit -work $work -pending [file join $cases verify_pending_other.txt]
} -returnCodes error -match glob -result {wearchar: kit: unknown kit 'nokit'; *}

# ---------------------------------------------------------------------------
# Arcs of the cell's function
# ---------------------------------------------------------------------------

proc kit_required {cell} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    ::wearchar::verify::required [::wearchar::liberty::read_cell [::wearchar::kit::liberty_of $kit $cell] $cell]
}

# state of one cell whose arcs all copy inv_1's passing A record, each
# renamed to its pin, output and sense
proc copied_state {cell names} {
    set state [::wearchar::read_state [file join $::cases verify_inv_pass.tcl]]
    set template [dict get $state arcs A]
    set arcs [dict create]
    foreach name $names {
        set need [dict create pin [lindex [split $name >+-] 0] output Y sense negative_unate split 0]
        if {[regexp {^(\w+)>(\w+)} $name -> pin output]} {
            dict set need pin $pin
            dict set need output $output
        }
        if {[string index $name end] in {+ -}} {
            dict set need split 1
            dict set need sense [expr {[string index $name end] eq "+" ? "positive_unate" : "negative_unate"}]
        }
        dict set arcs $name [dict merge $template $need]
    }
    dict replace $state cell $cell arcs $arcs
}

proc state_area {cell state} {
    set work [corner_area]
    ::wearchar::write_state [file join $work lib sky130_fd_sc_hd $::corner $cell.tcl] $state
    return $work
}

test verify-6.1 {the arcs a cell's function asks for, named as lib names them} -constraints pdk -body {
    lmap cell {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__conb_1} {
        dict keys [kit_required $cell]
    }
} -result {{A B} {A0 A1 S+ S-} {A>COUT B>COUT CIN>COUT A>SUM+ A>SUM- B>SUM+ B>SUM- CIN>SUM+ CIN>SUM-} {}}

test verify-6.2 {the same names as the timing groups of lib's plan} -constraints pdk -body {
    set work [scratch_work verify-plan]
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set header [::wearchar::liberty::read_header [lindex [dict get $kit liberty_typical] 0]]
    set fresh_typ [::wearchar::lib::corner fresh_typ $kit]
    lmap cell {sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__a21oi_2} {
        set plan [::wearchar::lib::plan $kit $cell $fresh_typ {fresh 0} $header \
                      [file join $work $cell cell.sp] [file join $work $cell]]
        set names {}
        foreach arc [dict get $plan arcs] {
            foreach group [::wearchar::lib::arc_groups $arc] {
                lappend names [dict get $group name]
            }
        }
        expr {[lsort $names] eq [lsort [dict keys [kit_required $cell]]]}
    }
} -cleanup {
    file delete -force $work
} -result {1 1 1}

test verify-6.3 {a state without arcs fails naming the pin} -constraints pdk -body {
    set work [corner_area verify_no_arcs.tcl sky130_fd_sc_hd__inv_1]
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]
} -returnCodes error -result {unseen-point gate, sky130_fd_sc_hd cabin_end_hot_powerlaw, bound 5.0 % or 2.0 ps (delay, transition), 10.0 % or 0.5 fJ (internal energy)
MISS  sky130_fd_sc_hd__inv_1 pin A: no A->Y arc in the state, kept or left out
wearchar: verify: 1 misses}

test verify-6.4 {a written nand2_1 without the arcs of B fails naming B} -constraints pdk -body {
    set state [::wearchar::read_state [file join $cases verify_nand2_left_out.tcl]]
    set work [state_area sky130_fd_sc_hd__nand2_1 [dict replace $state left_out {}]]
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]
} -returnCodes error -match glob -result {*MISS  sky130_fd_sc_hd__nand2_1 pin B: no B->Y arc in the state, kept or left out
*wearchar: verify: 1 misses}

test verify-6.5 {a mux2i_1 with S+ but not S- fails naming S and the sense} -constraints pdk -body {
    set work [state_area sky130_fd_sc_hd__mux2i_1 [copied_state sky130_fd_sc_hd__mux2i_1 {A0 A1 S+}]]
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]
} -returnCodes error -match glob -result {*MISS  sky130_fd_sc_hd__mux2i_1 pin S: no S->Y negative arc in the state, kept or left out
*wearchar: verify: 1 misses}

test verify-6.6 {fa_1 with every arc passes; one SUM arc without its senses fails} -constraints pdk -body {
    set names [dict keys [kit_required sky130_fd_sc_hd__fa_1]]
    set work [state_area sky130_fd_sc_hd__fa_1 [copied_state sky130_fd_sc_hd__fa_1 $names]]
    set report [wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]]
    set merged [lsearch -all -inline -not -glob $names A>SUM?]
    set work [state_area sky130_fd_sc_hd__fa_1 [copied_state sky130_fd_sc_hd__fa_1 [linsert $merged 0 A>SUM]]]
    catch {wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]} failed
    list [llength [lsearch -all [split $report \n] {ok *}]] [lsearch -all -inline [split $failed \n] {MISS *}] \
        [lindex [split $failed \n] end]
} -result {54 {{MISS  sky130_fd_sc_hd__fa_1 pin A: no A->SUM positive arc in the state, kept or left out} {MISS  sky130_fd_sc_hd__fa_1 pin A: no A->SUM negative arc in the state, kept or left out} {MISS  sky130_fd_sc_hd__fa_1 arc A>SUM: not an arc of the cell's function in sky130_fd_sc_hd__tt_025C_1v80.lib}} {wearchar: verify: 3 misses}}

test verify-6.7 {an arc that the function does not have fails naming it} -constraints pdk -body {
    set work [state_area sky130_fd_sc_hd__inv_1 [copied_state sky130_fd_sc_hd__inv_1 {A B}]]
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]
} -returnCodes error -match glob -result {*MISS  sky130_fd_sc_hd__inv_1 arc B: not an arc of the cell's function in sky130_fd_sc_hd__tt_025C_1v80.lib
*wearchar: verify: 1 misses}

test verify-6.8 {a tie cell without arcs passes} -constraints pdk -body {
    set work [state_area sky130_fd_sc_hd__conb_1 {cell sky130_fd_sc_hd__conb_1 corner cabin_end_hot_powerlaw
        method powerlaw time_unit 1e-09 energy_unit 1e-12 arcs {} left_out {}}]
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]
} -result {unseen-point gate, sky130_fd_sc_hd cabin_end_hot_powerlaw, bound 5.0 % or 2.0 ps (delay, transition), 10.0 % or 0.5 fJ (internal energy)}

# ---------------------------------------------------------------------------
# Unseen points over every interval
# ---------------------------------------------------------------------------

set grid_1 {0.1 0.4 1.0}
set grid_2 {0.01 0.04 0.1}

proc rows_at {points {kind cell_rise}} {
    lmap point $points {list {*}$point $kind 1.0}
}

test verify-7.1 {intervals without a point: first only, all, all but the last} -body {
    lmap points {{{0.2 0.02}} {{0.2 0.02} {0.2 0.06} {0.6 0.02} {0.6 0.06}} {{0.2 0.02} {0.2 0.06} {0.6 0.02}}} {
        ::wearchar::verify::uncovered grid $grid_1 $grid_2 [rows_at $points] cell_rise
    }
} -result {{{0 1} {1 0} {1 1}} {} {{1 1}}}

# the last interval's upper corner is (1.0, 0.1)
test verify-7.2 {a point on a grid line covers nothing, one just inside covers its interval} -body {
    set covered {{0.2 0.02} {0.2 0.06} {0.6 0.02}}
    lmap last {{1.0 0.06} {0.6 0.1} {0.4 0.06} {0.9999999 0.0999999} {0.4000001 0.0400001}} {
        ::wearchar::verify::uncovered grid $grid_1 $grid_2 [rows_at [linsert $covered end $last]] cell_rise
    }
} -result {{{1 1}} {{1 1}} {{1 1}} {} {}}

test verify-7.3 {points of another table kind do not count} -body {
    set rows [rows_at {{0.2 0.02} {0.2 0.06} {0.6 0.02} {0.6 0.06}} rise_power]
    list [::wearchar::verify::uncovered grid $grid_1 $grid_2 $rows cell_rise] \
         [::wearchar::verify::uncovered grid $grid_1 $grid_2 $rows rise_power]
} -result {{{0 0} {0 1} {1 0} {1 1}} {}}

test verify-7.4 {an axis of one point or out of order fails naming it} -body {
    list [catch {::wearchar::verify::uncovered "inv_1 A->Y cell_rise" {0.1} $grid_2 {} cell_rise} one] $one \
         [catch {::wearchar::verify::uncovered "inv_1 A->Y cell_rise" $grid_1 {0.04 0.01 0.1} {} cell_rise} two] $two
} -result {1 {wearchar: inv_1 A->Y cell_rise index_1: needs at least 2 points, has 1} 1 {wearchar: inv_1 A->Y cell_rise index_2: not strictly increasing at point 2 (0.01 after 0.04)}}

test verify-7.5 {the report names four missing intervals and counts the rest} -body {
    set axis {0 1 2 3 4 5 6}
    set missing [::wearchar::verify::uncovered grid $axis $axis {} cell_fall]
    ::wearchar::verify::describe_uncovered sky130_fd_sc_hd__inv_1 A->Y cell_fall $axis $axis $missing
} -result {sky130_fd_sc_hd__inv_1       A->Y     cell_fall        no unseen point in 36 of 36 intervals: 0 0 (slew 0 to 1, load 0 to 1), 0 1 (slew 0 to 1, load 1 to 2), 0 2 (slew 0 to 1, load 2 to 3), 0 3 (slew 0 to 1, load 3 to 4), and 32 more}

# 3 by 3 tables on the pattern a + b slew + c load, except cell_rise at
# the last corner, 1.6 ns where the pattern gives 0.8 ns. Only the last
# interval's points see that corner: at (0.6, 0.06) it adds 0.8 / 9 ns.
test verify-7.6 {unseen points in the first interval only fail naming each table and interval} -constraints pdk -body {
    set work [corner_area verify_grid_first.tcl sky130_fd_sc_hd__inv_1]
    catch {wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]} report
    list [lsearch -all -inline [split $report \n] {MISS *}] [lindex [split $report \n] end]
} -result {{{MISS  sky130_fd_sc_hd__inv_1       A->Y     cell_rise        no unseen point in 3 of 4 intervals: 0 1 (slew 0.1 to 0.4, load 0.04 to 0.1), 1 0 (slew 0.4 to 1, load 0.01 to 0.04), 1 1 (slew 0.4 to 1, load 0.04 to 0.1)} {MISS  sky130_fd_sc_hd__inv_1       A->Y     cell_fall        no unseen point in 3 of 4 intervals: 0 1 (slew 0.1 to 0.4, load 0.04 to 0.1), 1 0 (slew 0.4 to 1, load 0.01 to 0.04), 1 1 (slew 0.4 to 1, load 0.04 to 0.1)} {MISS  sky130_fd_sc_hd__inv_1       A->Y     rise_transition  no unseen point in 3 of 4 intervals: 0 1 (slew 0.1 to 0.4, load 0.04 to 0.1), 1 0 (slew 0.4 to 1, load 0.01 to 0.04), 1 1 (slew 0.4 to 1, load 0.04 to 0.1)} {MISS  sky130_fd_sc_hd__inv_1       A->Y     fall_transition  no unseen point in 3 of 4 intervals: 0 1 (slew 0.1 to 0.4, load 0.04 to 0.1), 1 0 (slew 0.4 to 1, load 0.01 to 0.04), 1 1 (slew 0.4 to 1, load 0.04 to 0.1)} {MISS  sky130_fd_sc_hd__inv_1       A->Y     rise_power       no unseen point in 3 of 4 intervals: 0 1 (slew 0.1 to 0.4, load 0.04 to 0.1), 1 0 (slew 0.4 to 1, load 0.01 to 0.04), 1 1 (slew 0.4 to 1, load 0.04 to 0.1)} {MISS  sky130_fd_sc_hd__inv_1       A->Y     fall_power       no unseen point in 3 of 4 intervals: 0 1 (slew 0.1 to 0.4, load 0.04 to 0.1), 1 0 (slew 0.4 to 1, load 0.01 to 0.04), 1 1 (slew 0.4 to 1, load 0.04 to 0.1)}} {wearchar: verify: 6 misses}}

test verify-7.7 {with every interval covered the far corner misses its bound} -constraints pdk -body {
    set work [corner_area verify_grid_full.tcl sky130_fd_sc_hd__inv_1]
    catch {wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]} report
    list [lsearch -all -inline [split $report \n] {MISS *}] [lindex [split $report \n] end]
} -result {{{MISS  sky130_fd_sc_hd__inv_1       A->Y     cell_rise          88.889 ps   17.09 %  at slew 0.6 load 0.06}} {wearchar: verify: 1 misses}}

test verify-7.8 {points in every interval but the last fail naming it} -constraints pdk -body {
    set work [corner_area verify_grid_last.tcl sky130_fd_sc_hd__inv_1]
    catch {wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]} report
    list [llength [lsearch -all [split $report \n] {MISS *no unseen point in 1 of 4 intervals: 1 1 (slew 0.4 to 1, load 0.04 to 0.1)}]] \
        [llength [lsearch -all [split $report \n] {ok *}]] [lindex [split $report \n] end]
} -result {6 0 {wearchar: verify: 6 misses}}

test verify-7.9 {every interval covered and the corner on the pattern passes} -constraints pdk -body {
    set state [::wearchar::read_state [file join $cases verify_grid_full.tcl]]
    dict set state arcs A tables cell_rise {{0.17 0.23 0.35} {0.32 0.38 0.5} {0.62 0.68 0.8}}
    set work [state_area sky130_fd_sc_hd__inv_1 $state]
    set report [wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]]
    llength [lsearch -all [split $report \n] {ok *}]
} -result 6

# energy axes of their own: slew 0.2 is a grid point there, so the points
# at one third of the timing axis leave the first slew interval empty
test verify-7.10 {energy tables are judged on their own axes} -constraints pdk -body {
    set state [::wearchar::read_state [file join $cases verify_grid_full.tcl]]
    dict set state arcs A tables cell_rise {{0.17 0.23 0.35} {0.32 0.38 0.5} {0.62 0.68 0.8}}
    dict set state arcs A power_1 {0.1 0.2 1.0}
    dict set state arcs A power_2 {0.01 0.04 0.1}
    set work [state_area sky130_fd_sc_hd__inv_1 $state]
    catch {wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]} report
    list [lsearch -all -inline [split $report \n] {MISS *no unseen point*}] \
        [llength [lsearch -all [split $report \n] {ok *_transition *}]]
} -result {{{MISS  sky130_fd_sc_hd__inv_1       A->Y     rise_power       no unseen point in 2 of 4 intervals: 0 0 (slew 0.1 to 0.2, load 0.01 to 0.04), 0 1 (slew 0.1 to 0.2, load 0.04 to 0.1)} {MISS  sky130_fd_sc_hd__inv_1       A->Y     fall_power       no unseen point in 2 of 4 intervals: 0 0 (slew 0.1 to 0.2, load 0.01 to 0.04), 0 1 (slew 0.1 to 0.2, load 0.04 to 0.1)}} 2}

test verify-7.11 {an unseen point without its load fails naming the file, arc and point} -constraints pdk -body {
    set work [corner_area verify_unseen_garbled.tcl sky130_fd_sc_hd__inv_1]
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]
} -returnCodes error -result "wearchar: [file join $work lib sky130_fd_sc_hd $corner sky130_fd_sc_hd__inv_1.tcl]: sky130_fd_sc_hd__inv_1 A->Y: unseen point '0.02 cell_rise 0.34' is not {slew load kind value}"

test verify-7.12 {unseen points with a word, NaN, Inf or an unknown kind fail} -body {
    lmap row {{0.2 0.02 cell_rise slow} {0.2 NaN cell_rise 0.34} {Inf 0.02 cell_rise 0.34} {0.2 0.02 cell_delay 0.34}} {
        catch {::wearchar::verify::check_rows "inv_1 A->Y" [list {0.2 0.02 cell_fall 0.17} $row]} message
        set message
    }
} -result {{wearchar: inv_1 A->Y: unseen point '0.2 0.02 cell_rise slow': value 'slow' is not a finite number} {wearchar: inv_1 A->Y: unseen point '0.2 NaN cell_rise 0.34': load 'NaN' is not a finite number} {wearchar: inv_1 A->Y: unseen point 'Inf 0.02 cell_rise 0.34': slew 'Inf' is not a finite number} {wearchar: inv_1 A->Y: unseen point '0.2 0.02 cell_delay 0.34' names no table kind of cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power}}

test verify-7.13 {a kept arc without unseen points fails naming it} -constraints pdk -body {
    set state [::wearchar::read_state [file join $cases verify_inv_pass.tcl]]
    dict unset state arcs A unseen
    set work [state_area sky130_fd_sc_hd__inv_1 $state]
    wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]
} -returnCodes error -match glob -result {wearchar: */sky130_fd_sc_hd__inv_1.tcl: sky130_fd_sc_hd__inv_1 A->Y: no unseen points}

test verify-7.14 {a table without any unseen point of its kind fails naming it} -constraints pdk -body {
    set state [::wearchar::read_state [file join $cases verify_inv_pass.tcl]]
    dict set state arcs A unseen [lsearch -all -inline -not -index 2 [dict get $state arcs A unseen] fall_power]
    set work [state_area sky130_fd_sc_hd__inv_1 $state]
    catch {wearchar verify -corner $corner -work $work -pending [file join $cases verify_pending_other.txt]} report
    list [lsearch -all -inline [split $report \n] {MISS *}] [lindex [split $report \n] end]
} -result {{{MISS  sky130_fd_sc_hd__inv_1       A->Y     fall_power       no unseen point in 1 of 1 intervals: 0 0 (slew 0.1 to 0.4, load 0.01 to 0.04)}} {wearchar: verify: 1 misses}}

file delete -force [file join [::tcltest::temporaryDirectory] work-verify-[pid]]
# ---------------------------------------------------------------------------
# Delay shift
# ---------------------------------------------------------------------------

proc shift_state {rise_a fall_a rise_b fall_b {time 1e-9}} {
    set axes {index_1 {0.1 0.2 0.4} index_2 {0.01 0.02 0.05}}
    dict create cell sky130_fd_sc_hd__nand2_1 time_unit $time arcs [dict create \
        A [dict merge $axes [dict create output Y tables [dict create cell_rise $rise_a cell_fall $fall_a]]] \
        B [dict merge $axes [dict create output Y tables [dict create cell_rise $rise_b cell_fall $fall_b]]]]
}
set flat2 {{2 2 2} {2 2 2} {2 2 2}}
set flat3 {{3 3 3} {3 3 3} {3 3 3}}
set flat4 {{4 4 4} {4 4 4} {4 4 4}}
set shift_fresh [shift_state {{1 2 4} {3 5 8} {6 9 13}} {{2 3 5} {4 6 9} {7 10 15}} $flat2 $flat4]
set shift_aged  [shift_state {{1 2 4} {3 6 10} {6 11 17}} {{2 3 5} {4 6 9} {7 10 15}} $flat3 $flat4]

# A at slew 0.3, load 0.035: halfway into the last interval of both axes.
# Fresh rise (5 + 8 + 9 + 13) / 4 = 8.75 ns, fall (6 + 9 + 10 + 15) / 4 =
# 10 ns; aged rise (6 + 10 + 11 + 17) / 4 = 11 ns. B at a grid point: 2
# and 4 ns fresh, 3 and 4 ns aged. Means 6.1875 ns and 7 ns, change
# 812.5 ps, 13.13 %.
test verify-5.1 {mean delay shift by hand, off the grid in the last interval of both axes} -body {
    set shift [::wearchar::verify::delay_shift $shift_fresh $shift_aged {A {0.3 0.035} B {0.1 0.01}}]
    dict map {key value} $shift {format %.4f $value}
} -result {fresh 6187.5000 aged 7000.0000 change 812.5000 percent 13.1313}

test verify-5.2 {fresh and aged given the other way round give the opposite change} -body {
    set shift [::wearchar::verify::delay_shift $shift_aged $shift_fresh {A {0.3 0.035} B {0.1 0.01}}]
    format %.4f [dict get $shift change]
} -result -812.5000

test verify-5.3 {an arc missing fresh, a missing point or unequal time units fail} -body {
    set lone [dict replace $shift_fresh arcs [dict remove [dict get $shift_fresh arcs] B]]
    list [catch {::wearchar::verify::delay_shift $lone $shift_aged {A {0.3 0.035} B {0.1 0.01}}} one] $one \
         [catch {::wearchar::verify::delay_shift $shift_fresh $shift_aged {A {0.3 0.035}}} two] $two \
         [catch {::wearchar::verify::delay_shift [dict replace $shift_fresh time_unit 1e-12] $shift_aged \
                     {A {0.3 0.035} B {0.1 0.01}}} three] $three
} -result {1 {wearchar: sky130_fd_sc_hd__nand2_1: arc B is in the aged state but not in the fresh one} 1 {wearchar: sky130_fd_sc_hd__nand2_1: no point given for arc B} 1 {wearchar: sky130_fd_sc_hd__nand2_1: fresh and aged states differ in time unit}}

test verify-5.4 {delays of a fresh corner or of no corner are usage errors} -body {
    list [catch {wearchar delays -corner fresh_hot} one] $one [catch {wearchar delays} two] $two
} -result {1 {wearchar: -corner: 'fresh_hot' is a fresh corner; name an aged one} 1 {wearchar: -corner: needs an aged corner name}}

test verify-5.5 {the kit's middle slew and load of a21oi_2's arcs} -constraints pdk -body {
    ::wearchar::verify::kit_middles [::wearchar::kit::load sky130_fd_sc_hd] sky130_fd_sc_hd__a21oi_2 {A1 Y B1 Y}
} -result {A1 {0.1224740000 0.0080057400} B1 {0.1224740000 0.0080057400}}

# a tie cell has no arcs, so it has no shift and needs no fresh state
test verify-5.6 {delays names a cell without timing arcs and reads no fresh state for it} -body {
    set work [scratch_work delays]
    set dir [file join $work lib sky130_fd_sc_hd cabin_end_hot]
    file mkdir $dir
    ::wearchar::write_state [file join $dir sky130_fd_sc_hd__conb_1.tcl] \
        {cell sky130_fd_sc_hd__conb_1 corner cabin_end_hot method cet time_unit 1e-9 arcs {} left_out {}}
    lindex [split [wearchar delays -corner cabin_end_hot -work $work] \n] end
} -result {sky130_fd_sc_hd__conb_1: no timing arcs, no shift}

test verify-5.7 {delays of a written cell without its fresh state fails naming the file} -body {
    set work [scratch_work delays]
    set dir [file join $work lib sky130_fd_sc_hd cabin_end_hot]
    file mkdir $dir
    ::wearchar::write_state [file join $dir sky130_fd_sc_hd__nand2_1.tcl] [dict replace $shift_aged left_out {}]
    wearchar delays -corner cabin_end_hot -work $work
} -returnCodes error -match glob -result {wearchar: */lib/sky130_fd_sc_hd/fresh_hot/sky130_fd_sc_hd__nand2_1.tcl: *}

# Work area with nand2_1's extraction, the hand-written one of the cases,
# and its aged and fresh states, each with the netlist record given
proc netlist_area {aged_record fresh_record} {
    set work [scratch_work delays-netlist]
    ::wearchar::write_file [file join $work extracted sky130_fd_sc_hd__nand2_1.spice] \
        [::wearchar::read_file [file join $::cases extracted_nand2.sp]]
    foreach corner {cabin_end_hot fresh_hot} state [list $::shift_aged $::shift_fresh] record [list $aged_record $fresh_record] {
        dict set state corner $corner
        dict set state left_out {}
        if {$record ne "none"} {
            dict set state netlist $record
        }
        ::wearchar::write_state [file join $work lib sky130_fd_sc_hd $corner sky130_fd_sc_hd__nand2_1.tcl] $state
    }
    return $work
}

test verify-5.8 {delays takes states made from the cell's netlist, and refuses another netlist or none} -constraints pdk -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set work [netlist_area none none]
    set current [::wearchar::cells::netlist_record $kit sky130_fd_sc_hd__nand2_1]
    set other [dict replace $current digest [string repeat 0 64]]
    set results {}
    foreach {aged fresh} [list $current $current $other $current $current $other $current none] {
        set work [netlist_area $aged $fresh]
        if {[catch {wearchar delays -corner cabin_end_hot -work $work} report]} {
            lappend results [string map [list $work WORK] $report]
        } else {
            lappend results [lindex [split $report \n] end]
        }
    }
    join $results \n
} -cleanup {
    file delete -force [file join [::tcltest::temporaryDirectory] work-delays-netlist-[pid]]
} -match glob -result [join [list \
    "sky130_fd_sc_hd__nand2_1 *" \
    "wearchar: WORK/lib/sky130_fd_sc_hd/cabin_end_hot/sky130_fd_sc_hd__nand2_1.tcl: stale: the netlist of sky130_fd_sc_hd__nand2_1 changed after the state was written; run 'wearchar lib -corner cabin_end_hot' again" \
    "wearchar: WORK/lib/sky130_fd_sc_hd/fresh_hot/sky130_fd_sc_hd__nand2_1.tcl: stale: the netlist of sky130_fd_sc_hd__nand2_1 changed after the state was written; run 'wearchar lib -corner fresh_hot' again" \
    "wearchar: WORK/lib/sky130_fd_sc_hd/fresh_hot/sky130_fd_sc_hd__nand2_1.tcl: no netlist record; the state was written before netlists were recorded, run 'wearchar lib' again"] \n]

cleanupTests
