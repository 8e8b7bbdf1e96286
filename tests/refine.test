# ---------------------------------------------------------------------------
# refine.test : midpoint ratios and index insertion
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set kinds $::wearchar::refine::kinds
set axis_7 {0.01 0.02 0.05 0.1 0.2 0.5 1.5}

# Lookup of one variant built from a function of slew and load, at every
# point a refinement pass needs. The same value stands for every kind; in
# pJ its energy bound is looser than the delay bound in ns.
proc lookup_of {index_1 index_2 function} {
    set values [dict create]
    foreach point [::wearchar::refine::needed $index_1 $index_2] {
        lassign $point slew load
        set value [$function $slew $load]
        set kinds {}
        foreach kind $::kinds {
            lappend kinds $kind $value
        }
        dict set values [::wearchar::refine::key $slew $load] $kinds
    }
    list fresh_typ/fresh [dict create time 1e-9 energy 1e-12 values $values]
}

# delays in ns: linear in load, quadratic in slew
proc linear_load {slew load} {
    expr {0.05 + 0.4 * $slew + 3.0 * $load}
}
proc quadratic_slew {slew load} {
    expr {0.05 + 0.4 * $slew * $slew + 3.0 * $load}
}

# ---------------------------------------------------------------------------
# Insertion
# ---------------------------------------------------------------------------

proc inserted {axis ratios} {
    lmap value [::wearchar::refine::insert $axis $ratios] {format %.6g $value}
}

test refine-1.1 {cap 10, axis of 7, five failing: the three worst inserted} -body {
    # intervals 0 to 4 fail, the worst being 4, 3 and 2
    inserted $axis_7 {2.0 3.0 4.0 5.0 6.0 0.5}
} -result {0.01 0.02 0.05 0.075 0.1 0.15 0.2 0.35 0.5 1.5}

test refine-1.2 {the same ratios in the other order pick the other end} -body {
    # intervals 1 to 5 fail, the worst being 1, 2 and 3
    inserted $axis_7 {0.5 6.0 5.0 4.0 3.0 2.0}
} -result {0.01 0.02 0.035 0.05 0.075 0.1 0.15 0.2 0.5 1.5}

test refine-1.3 {unequal ratios in mixed order: ranking decides, not position} -body {
    # the worst are 2, 4 and 0
    inserted $axis_7 {4.0 0.2 6.0 2.0 5.0 3.0}
} -result {0.01 0.015 0.02 0.05 0.075 0.1 0.2 0.35 0.5 1.5}

test refine-1.4 {a ratio of exactly 1 is not inserted, just above is} -body {
    list [inserted $axis_7 {1.0 1.0 1.0 1.0 1.0 1.0}] \
         [inserted $axis_7 {1.0 1.0 1.0 1.0 1.0 1.001}]
} -result {{0.01 0.02 0.05 0.1 0.2 0.5 1.5} {0.01 0.02 0.05 0.1 0.2 0.5 1 1.5}}

test refine-1.5 {a full axis takes no more points} -body {
    set full {1 2 3 4 5 6 7 8 9 10}
    inserted $full {9 9 9 9 9 9 9 9 9}
} -result {1 2 3 4 5 6 7 8 9 10}

# ---------------------------------------------------------------------------
# Midpoint ratio
# ---------------------------------------------------------------------------

# Half the bound at 1 ns measured is 25 ps, at 10 ps measured 1 ps.
test refine-2.1 {a miss of exactly half the bound has ratio 1} -body {
    list [format %.9f [::wearchar::refine::ratio 1.0 1.05 1.0 cell_rise 1e-9 1e-12]] \
         [format %.9f [::wearchar::refine::ratio 0.010 0.014 0.011 cell_rise 1e-9 1e-12]]
} -result {1.000000000 1.000000000}

test refine-2.2 {just inside and just past half the bound} -body {
    # 24.9 ps and 25.1 ps off at 1 ns, then 0.99 ps and 1.01 ps off at 10 ps
    list [expr {[::wearchar::refine::ratio 1.0 1.0498 1.0 cell_rise 1e-9 1e-12] <= 1.0}] \
         [expr {[::wearchar::refine::ratio 1.0 1.0502 1.0 cell_rise 1e-9 1e-12] <= 1.0}] \
         [expr {[::wearchar::refine::ratio 0.01 0.01198 0.01 cell_rise 1e-9 1e-12] <= 1.0}] \
         [expr {[::wearchar::refine::ratio 0.01 0.01202 0.01 cell_rise 1e-9 1e-12] <= 1.0}]
} -result {1 0 1 0}

# Internal energy: half the bound at 10 fJ measured is 0.5 fJ, and the
# 0.5 fJ floor halves to 0.25 fJ at 2 fJ measured.
test refine-2.3 {energy: 0.5 fJ off at 10 fJ has ratio 1, the floor applies at 2 fJ} -body {
    list [format %.9f [::wearchar::refine::ratio 0.010 0.011 0.010 rise_power 1e-9 1e-12]] \
         [format %.9f [::wearchar::refine::ratio 0.002 0.0025 0.002 fall_power 1e-9 1e-12]] \
         [expr {[::wearchar::refine::ratio 0.002 0.00249 0.002 fall_power 1e-9 1e-12] <= 1.0}] \
         [expr {[::wearchar::refine::ratio 0.002 0.00251 0.002 fall_power 1e-9 1e-12] <= 1.0}]
} -result {1.000000000 1.000000000 1 0}

# ---------------------------------------------------------------------------
# Interval ratios
# ---------------------------------------------------------------------------

set slews {0.01 0.1 0.5 1.5}
set loads {0.0005 0.01 0.1}

test refine-3.1 {needed points: grid plus midpoints on every grid line} -body {
    # 4 x 3 grid, 3 slew midpoints x 3 loads, 4 slews x 2 load midpoints
    llength [::wearchar::refine::needed $slews $loads]
} -result 29

test refine-3.2 {linear in load: nothing to insert along axis 2} -body {
    set lookup [lookup_of $slews $loads linear_load]
    lmap ratio [::wearchar::refine::interval_ratios $slews $loads $lookup 2] {
        expr {$ratio < 1e-9}
    }
} -result {1 1}

test refine-3.3 {linear in slew too: nothing along axis 1 either} -body {
    set lookup [lookup_of $slews $loads linear_load]
    lmap ratio [::wearchar::refine::interval_ratios $slews $loads $lookup 1] {
        expr {$ratio < 1e-9}
    }
} -result {1 1 1}

# Quadratic in slew misses by 0.4 x h^2 / 4 at an interval's midpoint,
# and the smallest load gives the smallest measured value, so the largest
# share of the bound:
#   0.01 to 0.1   miss 0.00081 ns  measured 0.05271 ns  half bound 1.31775 ps  0.6147
#   0.1  to 0.5   miss 0.016 ns    measured 0.0875 ns   half bound 2.1875 ps   7.3143
#   0.5  to 1.5   miss 0.1 ns      measured 0.4515 ns   half bound 11.2875 ps  8.8594
test refine-3.4 {quadratic in slew misses along axis 1, zero along axis 2} -body {
    set lookup [lookup_of $slews $loads quadratic_slew]
    set along_1 [::wearchar::refine::interval_ratios $slews $loads $lookup 1]
    set along_2 [::wearchar::refine::interval_ratios $slews $loads $lookup 2]
    list [lmap ratio $along_1 {format %.4f $ratio}] [lmap ratio $along_2 {expr {$ratio < 1e-9}}]
} -result {{0.6147 7.3143 8.8594} {1 1}}

test refine-3.5 {the worst variant counts} -body {
    set calm [lindex [lookup_of $slews $loads linear_load] 1]
    set bent [lindex [lookup_of $slews $loads quadratic_slew] 1]
    list [lmap ratio [::wearchar::refine::interval_ratios $slews $loads \
                          [list hot/fresh $calm hot/powerlaw $bent] 1] {format %.4f $ratio}] \
         [lmap ratio [::wearchar::refine::interval_ratios $slews $loads \
                          [list hot/fresh $bent hot/powerlaw $calm] 1] {format %.4f $ratio}]
} -result {{0.6147 7.3143 8.8594} {0.6147 7.3143 8.8594}}

test refine-3.6 {a point missing from the lookup fails} -body {
    set entry [lindex [lookup_of $slews $loads linear_load] 1]
    dict unset entry values [::wearchar::refine::key 1.0 0.0005]
    ::wearchar::refine::interval_ratios $slews $loads [list typ/fresh $entry] 1
} -returnCodes error -match glob -result {*1 0.0005*}

# ---------------------------------------------------------------------------
# Refinement loop
# ---------------------------------------------------------------------------

# The passes of cmd_refine without ngspice: every pass rebuilds the lookup
# from the function and inserts where the midpoints miss.
# Returns passes, axis lengths and whether axis 1 still misses at the end.
proc refine_loop {index_1 index_2 function} {
    set passes 0
    while 1 {
        incr passes
        set lookup [lookup_of $index_1 $index_2 $function]
        set ratios_1 [::wearchar::refine::interval_ratios $index_1 $index_2 $lookup 1]
        set ratios_2 [::wearchar::refine::interval_ratios $index_1 $index_2 $lookup 2]
        set new_1 [::wearchar::refine::insert $index_1 $ratios_1]
        set new_2 [::wearchar::refine::insert $index_2 $ratios_2]
        if {$new_1 eq $index_1 && $new_2 eq $index_2} break
        set index_1 $new_1
        set index_2 $new_2
    }
    list $passes [llength $index_1] [llength $index_2] \
        [expr {[tcl::mathfunc::max {*}$ratios_1] > 1.0}]
}

proc steep {slew load} {
    expr {0.05 + 4.0 * $slew * $slew + 3.0 * $load}
}

test refine-4.1 {a synthetic refinement stops at the cap} -body {
    refine_loop $axis_7 {0.0005 0.002 0.005 0.01 0.02 0.05 0.1} steep
} -result {2 10 7 1}

test refine-4.2 {a linear table stops after one pass with nothing inserted} -body {
    refine_loop $axis_7 {0.0005 0.002 0.005 0.01 0.02 0.05 0.1} linear_load
} -result {1 7 7 0}

# ---------------------------------------------------------------------------
# Grid file
# ---------------------------------------------------------------------------

set cases [file join $::tests_dir cases]
set single [::wearchar::read_file [file join $cases refine_grids_single.tcl]]
set runs [::wearchar::read_file [file join $cases refine_grids_runs.tcl]]

# one refined cell with timing and energy axes of its own
proc nor2_entry {} {
    set grid [dict create index_1 {0.01 0.2 1.5} index_2 {0.0005 0.05} \
                  power_1 {0.01 1.5} power_2 {0.0005 0.05} \
                  worst_timing {0.80 0.70} worst_energy {0.60 0.50}]
    ::wearchar::refine::entry sky130_fd_sc_hd__nor2_1 [dict create A $grid B $grid]
}

# lines of one cell: its comment lines and its entry
proc cell_lines {text cell} {
    lmap line [split $text \n] {
        if {![regexp "^(#   )?$cell " $line]} continue
        set line
    }
}

test refine-5.1 {an entry keeps power axes only where they differ from the timing axes} -body {
    set same [dict create index_1 {0.01 0.1} index_2 {0.0005 0.01} power_1 {0.01 0.1} \
                  power_2 {0.0005 0.01} worst_timing {0.50 0.40} worst_energy {0.30 0.20}]
    list [dict get [::wearchar::refine::entry sky130_fd_sc_hd__buf_1 [dict create A $same]] body] \
         [dict get [nor2_entry] misses]
} -result {{sky130_fd_sc_hd__buf_1 {A {index_1 {0.01 0.1} index_2 {0.0005 0.01}}}} {{#   sky130_fd_sc_hd__nor2_1 A timing axis 1 0.80, axis 2 0.70} {#   sky130_fd_sc_hd__nor2_1 A energy axis 1 0.60, axis 2 0.50} {#   sky130_fd_sc_hd__nor2_1 B timing axis 1 0.80, axis 2 0.70} {#   sky130_fd_sc_hd__nor2_1 B energy axis 1 0.60, axis 2 0.50}}}

test refine-5.2 {a new cell joins a file of the older header; the other entries and comment lines stay as written} -body {
    set text [::wearchar::refine::merge grids.tcl $single "wearchar refine -corners fresh_typ -cells sky130_fd_sc_hd__nor2_1" 4 \
                  [dict create sky130_fd_sc_hd__nor2_1 [nor2_entry]]]
    list [expr {[cell_lines $text sky130_fd_sc_hd__inv_1] eq [cell_lines $single sky130_fd_sc_hd__inv_1]}] \
         [expr {[cell_lines $text sky130_fd_sc_hd__a21oi_2] eq [cell_lines $single sky130_fd_sc_hd__a21oi_2]}] \
         [llength [cell_lines $text sky130_fd_sc_hd__nor2_1]] \
         [lmap line [split $text \n] {if {![string match "*' in *" $line]} continue; set line}] \
         [lindex [split [string trim $text] \n] end]
} -result {1 1 5 {{#   'wearchar refine -corners {fresh_typ cabin_end_hot}' in 3 passes: sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__a21oi_2} {#   'wearchar refine -corners fresh_typ -cells sky130_fd_sc_hd__nor2_1' in 4 passes: sky130_fd_sc_hd__nor2_1}} {sky130_fd_sc_hd__nor2_1 {A {index_1 {0.01 0.2 1.5} index_2 {0.0005 0.05} power_1 {0.01 1.5} power_2 {0.0005 0.05}} B {index_1 {0.01 0.2 1.5} index_2 {0.0005 0.05} power_1 {0.01 1.5} power_2 {0.0005 0.05}}}}}

test refine-5.3 {the merged file reads as grids, and merging nothing only rewrites the older header} -body {
    set text [::wearchar::refine::merge grids.tcl $single "wearchar refine -corners fresh_typ -cells sky130_fd_sc_hd__nor2_1" 4 \
                  [dict create sky130_fd_sc_hd__nor2_1 [nor2_entry]]]
    set body [join [lmap line [split $text \n] {if {[string match #* $line]} continue; set line}] \n]
    set same [::wearchar::refine::merge grids.tcl $single "wearchar refine -corners x" 1 {}]
    list [dict keys [::wearchar::lib::check_grids grids.tcl $body]] \
         [expr {[lrange [split $same \n] 6 end] eq [lrange [split $single \n] 5 end]}]
} -result {{sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__nor2_1} 1}

test refine-5.4 {a cell refined again is replaced in place, and a run left without cells is dropped} -body {
    set entry [dict create misses {{#   sky130_fd_sc_hd__nand2_1 A timing axis 1 0.10, axis 2 0.10}} \
                   body {sky130_fd_sc_hd__nand2_1 {A {index_1 {0.01 1.5} index_2 {0.0005 0.1}}}}]
    set text [::wearchar::refine::merge grids.tcl $runs "wearchar refine -corners fresh_hot -cells sky130_fd_sc_hd__nand2_1" 5 \
                  [dict create sky130_fd_sc_hd__nand2_1 $entry]]
    list [expr {[cell_lines $text sky130_fd_sc_hd__inv_1] eq [cell_lines $runs sky130_fd_sc_hd__inv_1]}] \
         [expr {[cell_lines $text sky130_fd_sc_hd__a21oi_2] eq [cell_lines $runs sky130_fd_sc_hd__a21oi_2]}] \
         [cell_lines $text sky130_fd_sc_hd__nand2_1] \
         [llength [lsearch -all [split $text \n] "*' in *"]] [string match "*fresh_hot*in 5 passes*" $text]
} -result {1 1 {{#   sky130_fd_sc_hd__nand2_1 A timing axis 1 0.10, axis 2 0.10} {sky130_fd_sc_hd__nand2_1 {A {index_1 {0.01 1.5} index_2 {0.0005 0.1}}}}} 2 1}

test refine-5.5 {refining one cell of a run of two keeps the other under its own run} -body {
    set entry [dict create misses {} body {sky130_fd_sc_hd__inv_1 {A {index_1 {0.01 1.5} index_2 {0.0005 0.1}}}}]
    set text [::wearchar::refine::merge grids.tcl $runs "wearchar refine -corners fresh_typ -cells sky130_fd_sc_hd__inv_1" 2 \
                  [dict create sky130_fd_sc_hd__inv_1 $entry]]
    list [lmap line [split $text \n] {if {![string match "*' in *" $line]} continue; lindex [split $line :] end}] \
         [lindex [split [string trim $text] \n] end-2]
} -result {{{ sky130_fd_sc_hd__a21oi_2} { sky130_fd_sc_hd__nand2_1} { sky130_fd_sc_hd__inv_1}} {sky130_fd_sc_hd__inv_1 {A {index_1 {0.01 1.5} index_2 {0.0005 0.1}}}}}

test refine-5.6 {no grid file yet: only the new entries} -body {
    set text [::wearchar::refine::merge grids.tcl "" "wearchar refine -corners fresh_typ" 1 \
                  [dict create sky130_fd_sc_hd__nor2_1 [nor2_entry]]]
    dict get [::wearchar::refine::parse_file grids.tcl $text] order
} -result sky130_fd_sc_hd__nor2_1

# garbled files: each fails naming the file and the fault
test refine-5.7 {a line that is neither comment nor entry fails naming its number} -body {
    ::wearchar::refine::merge grids.tcl [string map [list "sky130_fd_sc_hd__nand2_1 \{A" "sky130_fd_sc_hd__nand2_1 extra \{A"] $runs] x 1 {}
} -returnCodes error -match glob -result {wearchar: grids.tcl: line 17 is not a cell and its grid: sky130_fd_sc_hd__nand2_1 extra *}

test refine-5.8 {an unknown comment line fails naming its number} -body {
    ::wearchar::refine::parse_file grids.tcl [string map {"# Worst midpoint" "# Best midpoint"} $runs]
} -returnCodes error -result {wearchar: grids.tcl: line 8 not understood: # Best midpoint miss per arc, as a share of half the unseen-point bound:}

test refine-5.9 {a second entry of one cell fails} -body {
    ::wearchar::refine::parse_file grids.tcl "$runs[lindex [split $runs \n] end-1]\n"
} -returnCodes error -result {wearchar: grids.tcl: line 18: sky130_fd_sc_hd__nand2_1 has a second entry}

test refine-5.10 {a run naming a cell without an entry, or two runs naming one cell, fail} -body {
    list [catch {::wearchar::refine::parse_file grids.tcl [string map {"passes: sky130_fd_sc_hd__nand2_1" "passes: sky130_fd_sc_hd__nor2_1"} $runs]} one] $one \
         [catch {::wearchar::refine::parse_file grids.tcl [string map {"passes: sky130_fd_sc_hd__nand2_1" "passes: sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__inv_1"} $runs]} two] $two
} -result {1 {wearchar: grids.tcl: a run names sky130_fd_sc_hd__nor2_1, which has no entry} 1 {wearchar: grids.tcl: sky130_fd_sc_hd__inv_1 is named by two runs}}

test refine-5.11 {an entry that no run names, and comment lines of a cell without an entry, fail} -body {
    list [catch {::wearchar::refine::parse_file grids.tcl [string map {" sky130_fd_sc_hd__a21oi_2\n" "\n"} $runs]} one] $one \
         [catch {::wearchar::refine::parse_file grids.tcl [string map {"#   sky130_fd_sc_hd__inv_1 A energy" "#   sky130_fd_sc_hd__buf_1 A energy"} $runs]} two] $two
} -result {1 {wearchar: grids.tcl: no run names the entry of sky130_fd_sc_hd__a21oi_2} 1 {wearchar: grids.tcl: comment lines of sky130_fd_sc_hd__buf_1, which has no entry}}

test refine-5.12 {the older header without its passes line fails} -body {
    ::wearchar::refine::parse_file grids.tcl [string map {"# in 3 passes. Do not edit; run the refinement again instead.\n" ""} $single]
} -returnCodes error -result {wearchar: grids.tcl: the header names a run without its passes}

test refine-5.13 {an entry with a falling axis fails as in the library build} -body {
    ::wearchar::refine::parse_file grids.tcl [string map {"index_1 {0.01 0.5 1.5}" "index_1 {0.01 1.5 0.5}"} $runs]
} -returnCodes error -result {wearchar: grids.tcl: sky130_fd_sc_hd__nand2_1 A index_1 is not a rising list of two values or more}

# ---------------------------------------------------------------------------
# Cells to refine
# ---------------------------------------------------------------------------

set study {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nor2_1}

test refine-6.1 {no -cells: the whole cell set; named cells once each, in the order given} -body {
    list [::wearchar::refine::chosen $study ""] \
         [::wearchar::refine::chosen $study {sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nor2_1}]
} -result {{sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nor2_1} {sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__buf_1}}

test refine-6.2 {a cell outside the cell set fails naming it} -body {
    ::wearchar::refine::chosen $study {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1}
} -returnCodes error -result {wearchar: -cells: 'sky130_fd_sc_hd__nand2_1' is not in the cell set; accepted: sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__nor2_1}

test refine-6.3 {a garbled list fails} -body {
    ::wearchar::refine::chosen $study "\{sky130_fd_sc_hd__buf_1"
} -returnCodes error -match glob -result {wearchar: -cells: '?sky130_fd_sc_hd__buf_1' is not a list of cell names}

test refine-6.4 {the command refuses a cell outside the cell set before any run} -constraints pdk -setup {
    set work [scratch_work refine6]
    wearchar cells {*}$study
} -body {
    wearchar refine -corners fresh_typ -cells sky130_fd_sc_hd__a21oi_2
} -returnCodes error -match glob -result {wearchar: -cells: 'sky130_fd_sc_hd__a21oi_2' is not in the cell set*}

test refine-6.5 {a named cell without timing arcs is refused before any run} -constraints pdk -setup {
    set work [scratch_work refine7]
    wearchar cells sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__conb_1
} -body {
    wearchar refine -corners fresh_typ -cells sky130_fd_sc_hd__conb_1
} -returnCodes error -result {wearchar: -cells: sky130_fd_sc_hd__conb_1 has no timing arcs to refine}

cleanupTests
