# ---------------------------------------------------------------------------
# lib.test : aged netlists of a corner take each PMOS's peak shift
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

proc write_shift_file {kit cell peak end {others ""}} {
    set prob {A {value 0.5 source default}}
    set shifts [dict create powerlaw [dict create peak $peak end $end]]
    dict for {method volts} $others {
        dict set shifts $method [dict create peak $volts end [expr {$volts / 2.0}]]
    }
    set fits [dict create]
    foreach method {powerlaw logmsa} {
        if {[dict exists $shifts $method]} {
            dict set fits $method at_bound {}
        }
    }
    set state [dict create kit [dict get $kit name] cell $cell mission cabin \
        methods [lsort [dict keys $shifts]] inputs A prob $prob not_applied {} \
        devices [dict create X1 [dict create model sky130_fd_pr__pfet_01v8_hvt stress 1.0 \
                     states {0} shift $shifts]] \
        fits $fits \
        anchor [::wearchar::anchor::facts [::wearchar::methods::ageing [dict get $kit name]]] \
        digest [::wearchar::shift::digest $kit $cell cabin $prob]]
    ::wearchar::write_state [::wearchar::shift::file_of [dict get $kit name] $cell cabin] $state
}

test lib-1.1 {the aged netlists use the peak shift, not the end-of-mission one} -constraints pdk -setup {
    set work [scratch_work lib]
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    wearchar cells sky130_fd_sc_hd__inv_1
    ::wearchar::mission::load cabin
    write_shift_file $kit sky130_fd_sc_hd__inv_1 0.05 0.03
} -body {
    set corner [::wearchar::lib::corner cabin_end_hot_powerlaw $kit]
    set prepared [::wearchar::lib::prepare $kit sky130_fd_sc_hd__inv_1 $corner {} [file join $work runs]]
    lassign [dict get $prepared plans] cell plan signoff
    set stepped [::wearchar::read_file [dict get $plan netlist]]
    set fixed [dict get $signoff cabin_end_hot_powerlaw]
    list [regexp {\.param dvth_powerlaw_X1 = 0\.05\M} $stepped] \
         [regexp {Vage_X1 X1_gate A 0\.05\M} $fixed] \
         [regexp {0\.03} "$stepped $fixed"]
} -result {1 1 0}

test lib-1.2 {a shift file made before the mission changed stops lib} -constraints pdk -setup {
    set work [scratch_work lib2]
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    wearchar cells sky130_fd_sc_hd__inv_1
    ::wearchar::mission::load cabin
    write_shift_file $kit sky130_fd_sc_hd__inv_1 0.05 0.05
    wearchar mission define cabin -phase {stress 400K duty 0.5 years 10} -phase {idle 300K years 7}
} -body {
    set corner [::wearchar::lib::corner cabin_end_hot_powerlaw $kit]
    ::wearchar::lib::prepare $kit sky130_fd_sc_hd__inv_1 $corner {} [file join $work runs]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_1.cabin.tcl: stale*}

test lib-1.3 {a fresh corner writes the extraction unchanged for signoff, under a title naming it} -constraints pdk -setup {
    set work [scratch_work lib3]
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    wearchar cells sky130_fd_sc_hd__inv_1
} -body {
    set corner [::wearchar::lib::corner fresh_typ $kit]
    set prepared [::wearchar::lib::prepare $kit sky130_fd_sc_hd__inv_1 $corner {} [file join $work runs]]
    lassign [dict get $prepared plans] cell plan signoff
    set text [dict get $signoff fresh_typ]
    set extraction [::wearchar::read_file [file join $work extracted sky130_fd_sc_hd__inv_1.spice]]
    list [dict keys $signoff] [regexp {Vage} $text] [dict get $prepared variants] \
        [lindex [split $text \n] 0] \
        [expr {[::wearchar::kit::split_subckts $text] eq [::wearchar::kit::split_subckts $extraction]}] \
        [expr {[llength [lsearch -all -glob [split $text \n] Cw*]] > 0}]
} -match glob -result {fresh_typ 0 {fresh 0} {* sky130_fd_sc_hd__inv_1 from the C-only extraction of the kit's layout by signoff extract, sha256 *} 1 1}

# The aged corners of one mission and temperature share one deck, which
# steps the four variants in one ngspice session. Output-rise delays at one
# point must differ and follow the size of the shift.
test lib-1.4 {one deck steps fresh, powerlaw, logmsa and cet, four rise delays of inv_1} -constraints {ngspice pdk} -setup {
    set work [scratch_work lib4]
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    wearchar cells sky130_fd_sc_hd__inv_1
    ::wearchar::mission::load cabin
    write_shift_file $kit sky130_fd_sc_hd__inv_1 0.0795 0.0795 {logmsa 0.0313 cet 0.0524}
} -body {
    set corners [lmap name {cabin_end_hot cabin_end_hot_powerlaw cabin_end_hot_logmsa} {
        ::wearchar::lib::corner $name $kit
    }]
    set groups [::wearchar::lib::group $corners]
    set override [dict create sky130_fd_sc_hd__inv_1 [dict create A [list [list grid 0 0 0.1 0.01]]]]
    set prepared [::wearchar::lib::prepare $kit sky130_fd_sc_hd__inv_1 [lindex $groups 0] $override \
                      [file join $work runs]]
    lassign [dict get $prepared plans] cell plan signoff
    set deck [file join [file dirname [dict get $plan results]] deck.sp]
    exec ngspice -b $deck > [file join $work deck.log] 2>@1
    set results [::wearchar::measure::parse [dict get $plan results]]
    ::wearchar::measure::complete $plan $results
    set delays [lmap method {fresh logmsa cet powerlaw} {
        dict get $results points [list A 0 $method grid 0 0] delay2
    }]
    list [llength $groups] [dict get $prepared variants] [llength [lsort -unique -real $delays]] \
         [expr {$delays eq [lsort -real $delays]}] [lsort [dict keys $signoff]]
} -result {1 {fresh 0 cet 3 powerlaw 1 logmsa 2} 4 1 {cabin_end_hot cabin_end_hot_logmsa cabin_end_hot_powerlaw fresh_hot}}

test lib-1.5 {a shift file whose logmsa fit lacks at_bound stops lib naming the file} -constraints pdk -setup {
    set work [scratch_work lib5]
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    wearchar cells sky130_fd_sc_hd__inv_1
    ::wearchar::mission::load cabin
    write_shift_file $kit sky130_fd_sc_hd__inv_1 0.05 0.05 {logmsa 0.03}
    set path [::wearchar::shift::file_of sky130_fd_sc_hd sky130_fd_sc_hd__inv_1 cabin]
    set state [::wearchar::read_state $path]
    dict set state fits logmsa [dict remove [dict get $state fits logmsa] at_bound]
    ::wearchar::write_state $path $state
} -body {
    set corner [::wearchar::lib::corner cabin_end_hot_logmsa $kit]
    list [catch {::wearchar::lib::prepare $kit sky130_fd_sc_hd__inv_1 $corner {} [file join $work runs]} message] \
        [string map [list $path FILE] $message]
} -result {1 {wearchar: FILE: shift file lacks 'at_bound' in its logmsa fit}}

test lib-1.10 {a shift file without the anchor stops lib naming the file} -constraints pdk -setup {
    set work [scratch_work lib10]
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    wearchar cells sky130_fd_sc_hd__inv_1
    ::wearchar::mission::load cabin
    write_shift_file $kit sky130_fd_sc_hd__inv_1 0.05 0.05
    set path [::wearchar::shift::file_of sky130_fd_sc_hd sky130_fd_sc_hd__inv_1 cabin]
    ::wearchar::write_state $path [dict remove [::wearchar::read_state $path] anchor]
} -body {
    set corner [::wearchar::lib::corner cabin_end_hot_powerlaw $kit]
    list [catch {::wearchar::lib::prepare $kit sky130_fd_sc_hd__inv_1 $corner {} [file join $work runs]} message] \
        [string map [list $path FILE] $message]
} -result {1 {wearchar: FILE: shift file lacks 'anchor'}}

# ---------------------------------------------------------------------------
# Inputs checked first
# ---------------------------------------------------------------------------

test lib-1.6 {lib before shift names the shift to run and leaves the work area as it was} -constraints pdk -setup {
    set work [scratch_work lib6]
    wearchar cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1
} -body {
    set before [tree_sum $work]
    set messages {}
    foreach corners {cabin_end_hot {fresh_typ cabin_end_hot} {cabin_end_hot_powerlaw cabin_end_hot}} {
        catch {wearchar lib -corner $corners} message
        lappend messages [string map [list $work WORK] $message]
    }
    list [expr {[tree_sum $work] eq $before}] [file exists [file join $work runs sky130_fd_sc_hd]] {*}$messages
} -cleanup {
    file delete -force $work
} -result [list 1 0 \
    "wearchar: WORK/shift/sky130_fd_sc_hd/sky130_fd_sc_hd__inv_1.cabin.tcl: no shift file for sky130_fd_sc_hd__inv_1 and mission cabin; run 'wearchar shift -method cet -mission cabin -work WORK' first" \
    "wearchar: WORK/shift/sky130_fd_sc_hd/sky130_fd_sc_hd__inv_1.cabin.tcl: no shift file for sky130_fd_sc_hd__inv_1 and mission cabin; run 'wearchar shift -method cet -mission cabin -work WORK' first" \
    "wearchar: WORK/shift/sky130_fd_sc_hd/sky130_fd_sc_hd__inv_1.cabin.tcl: no shift file for sky130_fd_sc_hd__inv_1 and mission cabin; run 'wearchar shift -method {powerlaw cet} -mission cabin -work WORK' first"]

test lib-1.7 {a shift file of one cell of two, or without the corner's method, is refused before any run folder} -constraints pdk -setup {
    set work [scratch_work lib7]
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    wearchar cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1
    ::wearchar::mission::load cabin
    write_shift_file $kit sky130_fd_sc_hd__inv_1 0.05 0.05
} -body {
    set sums [list [tree_sum $work]]
    catch {wearchar lib -corner {fresh_typ cabin_end_hot_powerlaw}} one
    lappend sums [tree_sum $work]
    wearchar cells sky130_fd_sc_hd__inv_1
    lappend sums [tree_sum $work]
    catch {wearchar lib -corner cabin_end_hot} two
    lappend sums [tree_sum $work]
    list [expr {[lindex $sums 0] eq [lindex $sums 1]}] [expr {[lindex $sums 2] eq [lindex $sums 3]}] \
        {*}[string map [list $work WORK] [list $one $two]]
} -cleanup {
    file delete -force $work
} -result [list 1 1 \
    "wearchar: WORK/shift/sky130_fd_sc_hd/sky130_fd_sc_hd__buf_1.cabin.tcl: no shift file for sky130_fd_sc_hd__buf_1 and mission cabin; run 'wearchar shift -method powerlaw -mission cabin -work WORK' first" \
    "wearchar: WORK/shift/sky130_fd_sc_hd/sky130_fd_sc_hd__inv_1.cabin.tcl: no cet shift for X1; run 'wearchar shift -method cet -mission cabin -work WORK' again"]

test lib-1.8 {with the shift files in place the corner is laid out, and nothing is written before its decks} -constraints pdk -setup {
    set work [scratch_work lib8]
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    wearchar cells sky130_fd_sc_hd__inv_1
    ::wearchar::mission::load cabin
    write_shift_file $kit sky130_fd_sc_hd__inv_1 0.05 0.05 {cet 0.04}
} -body {
    set before [tree_sum $work]
    set corner [::wearchar::lib::corner cabin_end_hot $kit]
    set item [::wearchar::lib::layout $kit sky130_fd_sc_hd__inv_1 $corner]
    set laid_out [list [expr {[tree_sum $work] eq $before}] [dict keys [dict get $item texts]] \
                      [expr {[dict get $item rundir] eq [file join $work runs sky130_fd_sc_hd cabin_end_hot]}]]
    ::wearchar::lib::write_decks $item
    set decks [lmap path [lsort [glob -directory [dict get $item rundir] */deck.sp]] {
        string range $path [string length [dict get $item rundir]] end
    }]
    list {*}$laid_out $decks
} -cleanup {
    file delete -force $work
} -result {1 sky130_fd_sc_hd__inv_1 1 /sky130_fd_sc_hd__inv_1/deck.sp}

test lib-1.9 {shift files whose mission file is gone are refused, and the default mission is not written again} -constraints pdk -setup {
    set work [scratch_work lib9]
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    wearchar cells sky130_fd_sc_hd__inv_1
    ::wearchar::mission::load cabin
    write_shift_file $kit sky130_fd_sc_hd__inv_1 0.05 0.05
    file delete [file join $work missions cabin.tcl]
} -body {
    set before [tree_sum $work]
    catch {wearchar lib -corner cabin_end_hot_powerlaw} message
    list [expr {[tree_sum $work] eq $before}] [string map [list $work WORK] $message]
} -cleanup {
    file delete -force $work
} -result {1 {wearchar: WORK/missions/cabin.tcl: no mission cabin in the work area, though its shift files are there; run 'wearchar shift -method powerlaw -mission cabin -work WORK' again}}

# ---------------------------------------------------------------------------
# Tie cell
# ---------------------------------------------------------------------------

test lib-2.1 {tie outputs: the constants 0 and 1 pass, in parentheses too} -body {
    ::wearchar::lib::tie_functions tie {HI 1 LO (0)}
} -result {HI 1 LO (0)}

test lib-2.2 {a tie output naming a pin, or an expression of constants, fails naming cell and pin} -body {
    list [catch {::wearchar::lib::tie_functions tie {HI 1 LO A}} one] $one \
         [catch {::wearchar::lib::tie_functions tie {HI 1&1 LO 0}} two] $two \
         [catch {::wearchar::lib::tie_functions tie {HI 1 LO 0&}} three] $three
} -match glob -result {1 {wearchar: tie pin LO: function 'A' names pins, but the cell has no inputs} 1 {wearchar: tie pin HI: function '1&1' is not the constant 0 or 1} 1 {*'0&'*operator '&' at column 2 has no operand after it}}

test lib-2.3 {a cell without inputs or outputs is not built} -body {
    ::wearchar::lib::tie_functions tie {}
} -returnCodes error -result {wearchar: cell tie without inputs or outputs: not built yet (listed in signoff/pending)}

# writer input of a tie cell from its one leakage state per variant
proc tie_entry {leakage} {
    set entry [dict create area 3.7536 pg_pins {VPWR {pg_type primary_power}} pins [dict create \
        HI {direction output function 1 related_power_pin VPWR related_ground_pin VGND max_capacitance 1.9} \
        LO {direction output function 0 related_power_pin VPWR related_ground_pin VGND max_capacitance 2.0}]]
    set plan [dict create cell sky130_fd_sc_hd__conb_1 entry $entry units {leakage 1e-9} \
        output "" function "" functions {HI 1 LO 0} arcs {} kit {}]
    ::wearchar::lib::cell_entry $plan [dict create leakage $leakage] cet \
        {arcs {} left_out {}}
}

test lib-2.4 {tie cell entry: constant outputs without any kit figure, and the cell leakage alone} -body {
    set cell [tie_entry {cet {none 2.5e-13}}]
    list [dict get $cell pins] [dict get $cell leakage] [format %.6g [dict get $cell cell_leakage_power]]
} -result {{HI {direction output function 1 related_power_pin VPWR related_ground_pin VGND} LO {direction output function 0 related_power_pin VPWR related_ground_pin VGND}} {} 0.00025}

test lib-2.5 {tie cell entry without a leakage state for its variant fails naming the cell} -body {
    tie_entry {cet {}}
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__conb_1: no leakage measured for cet}

test lib-2.6 {conb_1's plan: no inputs, no arcs, HI and LO with the kit's constants} -constraints pdk -setup {
    set work [scratch_work lib4]
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    wearchar cells sky130_fd_sc_hd__conb_1
} -body {
    set header [::wearchar::liberty::read_header [lindex [dict get $kit liberty_typical] 0]]
    set plan [::wearchar::lib::plan $kit sky130_fd_sc_hd__conb_1 [::wearchar::lib::corner fresh_typ $kit] \
                  {fresh 0} $header "" $work]
    list [dict get $plan inputs] [dict get $plan arcs] [dict get $plan output] [dict get $plan functions]
} -result {{} {} {} {HI 1 LO 0}}

# conb_1 through the library build at fresh_typ: one operating point, a
# cell with its leakage and constant outputs, read by OpenSTA and Yosys
test lib-2.7 {conb_1 library: leakage only, read by OpenSTA and Yosys, its state naming the extraction} -constraints {ngspice pdk} -setup {
    set work [scratch_work lib5]
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    wearchar cells sky130_fd_sc_hd__conb_1
} -body {
    set out [file join $work lib]
    set saved [pwd]
    cd $work
    try {
        set written [::wearchar::lib::build $kit sky130_fd_sc_hd__conb_1 \
                         [list [::wearchar::lib::corner fresh_typ $kit]] $out]
    } finally {
        cd $saved
    }
    set path [lindex $written 0]
    set text [::wearchar::read_file $path]
    set sta [exec tclsh [file join $::repo_root sta read_all.tcl] $path 2>@1]
    set yosys [exec yosys -p "read_liberty -lib $path" 2>@1]
    list [regexp -all {function : "1";} $text] [regexp -all {function : "0";} $text] \
         [regexp {cell_leakage_power : [-0-9.e]+;} $text] \
         [regexp {capacitance :|timing \(|internal_power \(|max_capacitance} $text] \
         [regexp {without warning or error} $sta] [regexp -nocase {warning|error} $yosys] \
         [expr {[dict get [::wearchar::read_state [file join $work lib sky130_fd_sc_hd fresh_typ sky130_fd_sc_hd__conb_1.tcl]] netlist]
                eq [dict get [::wearchar::read_state [file join $work cells.tcl]] netlists sky130_fd_sc_hd__conb_1]}]
} -result {1 1 1 0 1 0 1}

cleanupTests
