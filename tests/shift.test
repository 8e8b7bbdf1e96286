# ---------------------------------------------------------------------------
# shift.test : ageing parameters, power law, cell set and shift files
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set cases [file join $::tests_dir cases]
set a21oi sky130_fd_sc_hd__a21oi_2

proc mission_of {args} {
    ::wearchar::mission::create test [lmap phase $args {set phase}] 86400
}

set ageing [::wearchar::methods::read_ageing [file join $::repo_root kits sky130_fd_sc_hd ageing.tcl]]

# ---------------------------------------------------------------------------
# Methods
# ---------------------------------------------------------------------------

test shift-1.1 {power law against a hand calculation} -body {
    # t      = 1 x 365.25 x 86400             = 31557600 s
    # t^b    = exp(0.2 x ln 31557600)         = exp(0.2 x 17.267325) = 31.609731
    # shift  = 1e-3 x 31.609731               = 0.0316097 V
    format %.6e [::wearchar::methods::powerlaw {a 1e-3 b 0.2 seconds 31557600.0}]
} -result 3.160973e-02

test shift-1.2 {the power law takes the hottest phase in either order} -body {
    list [::wearchar::methods::hottest [mission_of {stress 350K duty 1 years 1} {idle 400K years 1}] 1.8] \
         [::wearchar::methods::hottest [mission_of {idle 400K years 1} {stress 350K duty 1 years 1}] 1.8]
} -result {{400.0 1.8} {400.0 1.8}}

test shift-1.3 {the hottest phase's own supply is taken when it states one} -body {
    ::wearchar::methods::hottest [mission_of {stress 350K duty 1 years 1} {stress 390K duty 1 years 1 vdd 1.95}] 1.8
} -result {390.0 1.95}

test shift-1.4 {cabin with the kit's assumed values: the fitted law over the whole mission} -body {
    set mission [mission_of {stress 400K duty 0.5 years 3} {idle 300K years 7}]
    set fit [::wearchar::methods::powerlaw_fit $ageing $mission 1.8]
    set volts [dict get [::wearchar::methods::shift powerlaw $ageing $mission 1.8 1.0 $fit] peak]
    list [expr {$volts == [dict get $fit a] * 315576000.0 ** [dict get $fit b]}] \
         [expr {$volts > 0.030 && $volts < 0.120}]
} -result {1 1}

test shift-1.5 {the kit's ageing file says its values are assumed} -body {
    dict get [::wearchar::methods::ageing sky130_fd_sc_hd] status
} -result assumed

test shift-1.6 {a missing ageing file fails naming it} -body {
    ::wearchar::methods::read_ageing [file join $cases ageing_none.tcl]
} -returnCodes error -result "wearchar: [file join $cases ageing_none.tcl]: file not found or not readable"

test shift-1.7 {a garbled ageing file fails naming it} -body {
    ::wearchar::methods::read_ageing [file join $cases ageing_garbled.tcl]
} -returnCodes error -match glob -result "wearchar: [file join $cases ageing_garbled.tcl]: garbled ageing file*"

test shift-1.8 {an ageing file without a key fails naming the file and key} -body {
    ::wearchar::methods::read_ageing [file join $cases ageing_no_count.tcl]
} -returnCodes error -result "wearchar: [file join $cases ageing_no_count.tcl]: ageing file lacks 'cet_traps'"

test shift-1.9 {a word for a number and a status other than assumed fail} -body {
    list [catch {::wearchar::methods::read_ageing [file join $cases ageing_not_number.tcl]} one] $one \
        [catch {::wearchar::methods::read_ageing [file join $cases ageing_fitted.tcl]} two] $two
} -result [list 1 "wearchar: [file join $cases ageing_not_number.tcl]: cet_gamma 'sixth' is not a number" \
               1 "wearchar: [file join $cases ageing_fitted.tcl]: status 'fitted' is not 'assumed'"]

test shift-1.10 {ageing of an unknown kit fails naming the argument} -body {
    ::wearchar::methods::ageing nokit
} -returnCodes error -match glob -result {wearchar: kit: unknown kit 'nokit'*}

test shift-1.11 {every method is built, an unknown method is a usage error} -body {
    list [::wearchar::methods::check {powerlaw logmsa cet}] \
        [::wearchar::methods::check {cet powerlaw}] \
        [catch {::wearchar::methods::check {powerlaw fast}} three] $three \
        [catch {::wearchar::methods::check {}} four] $four
} -result {{cet logmsa powerlaw} {cet powerlaw} 1 {wearchar: -method: unknown method 'fast'; accepted: powerlaw, logmsa, cet} 1 {wearchar: -method: '' names no method; accepted: powerlaw, logmsa, cet}}

test shift-1.12 {power law reports peak and end alike, CET its peak above its end} -body {
    set mission [mission_of {stress 400K duty 0.5 years 3} {idle 300K years 7}]
    set power [::wearchar::methods::shift powerlaw $ageing $mission 1.8 0.5]
    set cet [::wearchar::methods::shift cet $ageing $mission 1.8 0.5]
    list [dict keys $power] [expr {[dict get $power peak] == [dict get $power end]}] \
         [dict keys $cet] [expr {[dict get $cet peak] > [dict get $cet end]}]
} -result {{peak end} 1 {peak end} 1}

test shift-1.13 {a larger stress fraction gives a larger CET shift, in either order of asking} -body {
    set mission [mission_of {stress 400K duty 0.5 years 3} {idle 300K years 7}]
    set low [dict get [::wearchar::methods::shift cet $ageing $mission 1.8 0.17] peak]
    set high [dict get [::wearchar::methods::shift cet $ageing $mission 1.8 0.7] peak]
    set low_again [dict get [::wearchar::methods::shift cet $ageing $mission 1.8 0.17] peak]
    list [expr {$high > $low}] [expr {$low == $low_again}]
} -result {1 1}

# ---------------------------------------------------------------------------
# Cell set
# ---------------------------------------------------------------------------

set work [scratch_work shift]
set cells_file [file join $work cells.tcl]

test shift-2.1 {the cells command is defined once the package is loaded} -body {
    info commands ::wearchar::cmd_cells
} -result ::wearchar::cmd_cells

test shift-2.2 {cells writes the kit, the cell list and each extraction's digest} -constraints pdk -body {
    wearchar cells $a21oi sky130_fd_sc_hd__inv_1
    set state [::wearchar::read_state $cells_file]
    set digests [lmap cell [list $a21oi sky130_fd_sc_hd__inv_1] {
        set text [::wearchar::stress::split_blocks [::wearchar::read_file [file join $work extracted $cell.spice]]]
        expr {[dict get $state netlists $cell] eq [list source extracted digest [::wearchar::digest [dict get $text $cell]]]}
    }]
    list [dict keys $state] [dict get $state kit] [dict get $state cells] $digests
} -result [list {kit cells netlists} sky130_fd_sc_hd [list $a21oi sky130_fd_sc_hd__inv_1] {1 1}]

test shift-2.3 {bad cells leave the cell set unchanged} -constraints pdk -body {
    set before [::wearchar::read_file $cells_file]
    set messages {}
    foreach arguments {
        {sky130_fd_sc_hd__nocell_1}
        {-kit nokit sky130_fd_sc_hd__inv_1}
        {-kit sg13g2_stdcell sky130_fd_sc_hd__inv_1}
        {-kit asap7 sky130_fd_sc_hd__inv_1}
        {sky130_fd_sc_hd__dfrtp_1}
        {sky130_fd_sc_hd__dlxtp_1}
        {}
        {sky130_fd_sc_hd__inv_1 -kit}
    } {
        catch {wearchar cells {*}$arguments} message
        lappend messages $message
    }
    list [expr {[::wearchar::read_file $cells_file] eq $before}] {*}$messages
} -match glob -result {1 {wearchar: cell: 'sky130_fd_sc_hd__nocell_1' is not a cell of kit sky130_fd_sc_hd*} {wearchar: kit: unknown kit 'nokit'*} {wearchar: kit sg13g2_stdcell: not built yet (listed in signoff/pending)} {wearchar: kit asap7: not built yet (listed in signoff/pending)} {wearchar: sequential cell sky130_fd_sc_hd__dfrtp_1 (ff group) with clear "!RESET_B": not built yet*} {wearchar: sequential cell sky130_fd_sc_hd__dlxtp_1 (latch group): not built yet*} {wearchar: cells: name at least one cell*} {wearchar: -kit: needs a value}}

test shift-2.4 {a cell whose layout is not extracted fails by name and changes nothing} -constraints pdk -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $cases stand_in_signoff_no_layout]:$path
    unset -nocomplain ::auto_execs(signoff)
} -body {
    set before [list [::wearchar::read_file $cells_file] [tree_sum [file join $work extracted]]]
    set failed [catch {wearchar cells sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__inv_1} message]
    set after [list [::wearchar::read_file $cells_file] [tree_sum [file join $work extracted]]]
    list $failed $message [expr {$after eq $before}]
} -cleanup {
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(signoff)
} -result {1 {wearchar: sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__inv_1: layouts not extracted by signoff extract: sky130_fd_sc_hd__nand2_1: stand-in for tests: no layout of sky130_fd_sc_hd__nand2_1; sky130_fd_sc_hd__inv_1: stand-in for tests: no layout of sky130_fd_sc_hd__inv_1} 1}

test shift-2.5 {an extraction changed after cells makes the cell set stale} -constraints pdk -setup {
    set extraction [file join $work extracted $a21oi.spice]
    set saved [::wearchar::read_file $extraction]
} -body {
    ::wearchar::write_file $extraction [string map {"Cw0 " "Cw0x "} $saved]
    ::wearchar::cells::load
} -cleanup {
    ::wearchar::write_file $extraction $saved
} -returnCodes error -result "wearchar: $cells_file: stale: the netlist of $a21oi changed after the cell set was written; run 'wearchar cells $a21oi sky130_fd_sc_hd__inv_1 -work $work' again"

test shift-2.6 {a cell set without netlists fails naming the file} -constraints pdk -setup {
    set saved [::wearchar::read_file $cells_file]
} -body {
    ::wearchar::write_state $cells_file [dict remove [::wearchar::read_state $cells_file] netlists]
    ::wearchar::cells::load
} -cleanup {
    ::wearchar::write_file $cells_file $saved
} -returnCodes error -result "wearchar: $cells_file: cell set lacks 'netlists'; run 'wearchar cells CELL ...' again"

# ---------------------------------------------------------------------------
# Shift command and shift files
# ---------------------------------------------------------------------------

set shift_file [file join $work shift sky130_fd_sc_hd $a21oi.cabin.tcl]

test shift-3.1 {arguments are checked before any run} -constraints pdk -body {
    set messages {}
    foreach arguments {
        {-method {}}
        {-method {logmsa fast}}
        {-method slow}
        {-prob {A1 0.3 Z9 0.5}}
        {-prob {A1 1.2}}
        {-kit nokit}
        {-kit sg13g2_stdcell}
        {-mission nosuchmission}
        {-speed 3}
    } {
        catch {wearchar shift {*}$arguments} message
        lappend messages $message
    }
    list [file exists [file join $work shift]] {*}$messages
} -match glob -result {0 {wearchar: -method: '' names no method*} {wearchar: -method: unknown method 'fast'*} {wearchar: -method: unknown method 'slow'*} {wearchar: -prob: 'Z9' is not an input of any study cell; accepted: A, A1, A2, B1} {wearchar: -prob: A1 1.2 lies outside 0 to 1} {wearchar: kit: unknown kit 'nokit'*} {wearchar: kit sg13g2_stdcell: not built yet*} {wearchar: mission: no mission 'nosuchmission'*} {wearchar: -speed: unknown option of 'shift'*}}

test shift-3.2 {shift without a cell set fails naming the file} -constraints pdk -body {
    set empty [scratch_work shift-empty]
    wearchar shift -prob {A1 0.3}
} -cleanup {
    ::wearchar::set_work $work
    file delete -force $empty
} -returnCodes error -match glob -result {wearchar: */cells.tcl: no cell set; run 'wearchar cells CELL ...' first}

test shift-3.3 {shift writes the file with stress, shift, fits and digest} -constraints {ngspice pdk} -body {
    wearchar cells $a21oi
    set written [wearchar shift -method {powerlaw logmsa cet} -mission cabin -prob {A1 0.3 B1 0.8}]
    set state [::wearchar::read_state $shift_file]
    list [expr {$written eq [list $shift_file]}] \
        [dict get $state kit] [dict get $state cell] [dict get $state mission] \
        [dict get $state methods] [dict get $state prob] \
        [dict map {name device} [dict get $state devices] {format %.4f [dict get $device stress]}] \
        [format %.6e [dict get $state devices X4 shift powerlaw peak]] \
        [format %.6e [dict get $state devices X4 shift powerlaw end]] \
        [format %.6e [dict get $state devices X4 shift cet peak]] \
        [format %.6e [dict get $state devices X4 shift cet end]] \
        [format %.6e [dict get $state devices X4 shift logmsa peak]] \
        [format %.6e [dict get $state devices X4 shift logmsa end]] \
        [lmap key {a b rms} {format %.5g [dict get $state fits powerlaw $key]}] \
        [lmap key {K B beta rms worst points} {format %.5g [dict get $state fits logmsa $key]}] \
        [dict get $state fits cet traps] [dict get $state statistics] \
        [dict get $state extrapolated] \
        [llength [dict get $state mission_phases]] \
        [file tail [dict get $state ageing]] \
        [regexp {^[0-9a-f]{64}$} [dict get $state digest]]
} -result {1 sky130_fd_sc_hd sky130_fd_sc_hd__a21oi_2 cabin {cet logmsa powerlaw} {A1 {value 0.3 source given} A2 {value 0.5 source default} B1 {value 0.8 source given}} {X4 0.1700 X5 0.7000 X6 0.1700 X7 0.5000 X8 0.5000 X9 0.7000} 6.969285e-02 6.969285e-02 1.368333e-02 2.455470e-03 2.847191e-04 9.857366e-05 {0.0047045 0.13774 0.071208} {22132 0.76851 1 0.022276 0.051459 140} 20000 {trap statistics assumed, not fitted to silicon} 1 2 ageing.tcl 1}

test shift-3.4 {the digest covers version, kit file, mission, ageing file, probabilities and cell} -constraints {ngspice pdk} -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set expected [::wearchar::digest \
        $::wearchar::version \
        [::wearchar::read_file [file join $::repo_root kits sky130_fd_sc_hd.tcl]] \
        [::wearchar::read_file [file join $work missions cabin.tcl]] \
        [::wearchar::read_file [file join $::repo_root kits sky130_fd_sc_hd ageing.tcl]] \
        {A1 0.3 A2 0.5 B1 0.8} \
        [::wearchar::stress::subckt_text $kit $a21oi]]
    expr {[dict get [::wearchar::read_state $shift_file] digest] eq $expected}
} -result 1

test shift-3.14 {the shift file records the extraction it was made from} -constraints {ngspice pdk} -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    list [dict get [::wearchar::read_state $shift_file] netlist] \
        [expr {[dict get [::wearchar::read_state $shift_file] netlist] eq [dict get [::wearchar::read_state $cells_file] netlists $a21oi]}]
} -match glob -result {{source extracted digest *} 1}

test shift-3.15 {a changed extraction makes the shift file stale, the same one current again} -constraints {ngspice pdk} -setup {
    set extraction [file join $work extracted $a21oi.spice]
    set saved [::wearchar::read_file $extraction]
} -body {
    ::wearchar::write_file $extraction [regsub {(\nCw0 \S+ \S+ )\S+} $saved {\11e-16}]
    set changed [catch {::wearchar::shift::load sky130_fd_sc_hd $a21oi cabin} message]
    ::wearchar::write_file $extraction $saved
    list $changed $message [dict get [::wearchar::shift::load sky130_fd_sc_hd $a21oi cabin] cell]
} -cleanup {
    ::wearchar::write_file $extraction $saved
} -result [list 1 "wearchar: $shift_file: stale: the mission 'cabin', the ageing file, the probabilities or the cell changed after it was written; run 'wearchar shift' again" $a21oi]

test shift-3.5 {load accepts a current file, with and without the -prob list} -constraints {ngspice pdk} -body {
    list [dict get [::wearchar::shift::load sky130_fd_sc_hd $a21oi cabin] cell] \
        [dict get [::wearchar::shift::load sky130_fd_sc_hd $a21oi cabin {A1 0.3 B1 0.8}] cell]
} -result {sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__a21oi_2}

test shift-3.6 {load refuses other probabilities as stale} -constraints {ngspice pdk} -body {
    ::wearchar::shift::load sky130_fd_sc_hd $a21oi cabin {A1 0.4 B1 0.8}
} -returnCodes error -match glob -result "wearchar: $shift_file: stale:*"

test shift-3.7 {bad input to shift leaves the shift file unchanged} -constraints {ngspice pdk} -body {
    set before [::wearchar::read_file $shift_file]
    catch {wearchar shift -prob {A1 1.2}}
    catch {wearchar shift -prob {Z9 0.5}}
    catch {wearchar shift -method slow}
    expr {[::wearchar::read_file $shift_file] eq $before}
} -result 1

test shift-3.8 {a write that fails midway leaves the previous file} -constraints {ngspice pdk} -body {
    # a folder in place of write_file's temporary name makes its open fail
    set before [::wearchar::read_file $shift_file]
    set blocker $shift_file.tmp[pid]
    file mkdir $blocker
    set status [catch {wearchar shift -prob {A1 0.4 B1 0.8}}]
    list $status [expr {[::wearchar::read_file $shift_file] eq $before}] \
        [dict get [::wearchar::shift::load sky130_fd_sc_hd $a21oi cabin] prob A1 value]
} -cleanup {
    file delete -force $blocker
} -result {1 1 0.3}

test shift-3.9 {redefining the same mission keeps the file current} -constraints {ngspice pdk} -body {
    wearchar mission define cabin -phase {stress 400K duty 0.5 years 3} -phase {idle 300K years 7}
    dict get [::wearchar::shift::load sky130_fd_sc_hd $a21oi cabin] mission
} -result cabin

test shift-3.10 {redefining the mission after shift makes load fail naming the file} -constraints {ngspice pdk} -body {
    wearchar mission define cabin -phase {stress 400K duty 0.5 years 4} -phase {idle 300K years 6}
    ::wearchar::shift::load sky130_fd_sc_hd $a21oi cabin
} -returnCodes error -match glob -result "wearchar: $shift_file: stale: the mission 'cabin'*"

test shift-3.11 {a garbled mission file stops shift and names the file} -constraints {ngspice pdk} -body {
    set before [::wearchar::read_file $shift_file]
    ::wearchar::write_file [file join $work missions cabin.tcl] "name cabin phases \{\n"
    list [catch {wearchar shift -prob {A1 0.3 B1 0.8}} message] \
        [string match "wearchar: [file join $work missions cabin.tcl]: not a state file*" $message] \
        [expr {[::wearchar::read_file $shift_file] eq $before}]
} -result {1 1 1}

test shift-3.12 {a missing shift file fails naming it and the shift to run} -constraints pdk -body {
    ::wearchar::shift::load sky130_fd_sc_hd sky130_fd_sc_hd__inv_1 cabin
} -returnCodes error -result "wearchar: [file join $work shift sky130_fd_sc_hd sky130_fd_sc_hd__inv_1.cabin.tcl]: no shift file for sky130_fd_sc_hd__inv_1 and mission cabin; run 'wearchar shift -mission cabin -work $work' first"

test shift-3.13 {a shift file whose mission file is gone fails naming the shift to run} -constraints {ngspice pdk} -setup {
    set saved [::wearchar::read_file [file join $work missions cabin.tcl]]
    file delete [file join $work missions cabin.tcl]
} -body {
    ::wearchar::shift::load sky130_fd_sc_hd $a21oi cabin
} -cleanup {
    ::wearchar::write_file [file join $work missions cabin.tcl] $saved
} -returnCodes error -result "wearchar: $shift_file: its mission 'cabin' is no longer in [file join $work missions]; run 'wearchar shift -mission cabin -work $work' again"

# ---------------------------------------------------------------------------
# Probabilities of pins a cell lacks
# ---------------------------------------------------------------------------

set mux2i sky130_fd_sc_hd__mux2i_1
set fa sky130_fd_sc_hd__fa_1
set prob_work [scratch_work shift-prob]
set mux2i_file [file join $prob_work shift sky130_fd_sc_hd $mux2i.cabin.tcl]
set fa_file [file join $prob_work shift sky130_fd_sc_hd $fa.cabin.tcl]

# progress lines of one command, kept instead of printed
proc progress_of {script} {
    set ::progress_lines {}
    rename ::wearchar::progress ::wearchar::progress_printed
    proc ::wearchar::progress {message} {lappend ::progress_lines $message}
    set failed [catch {uplevel 1 $script} result options]
    rename ::wearchar::progress {}
    rename ::wearchar::progress_printed ::wearchar::progress
    if {$failed} {
        return -options $options $result
    }
    return $::progress_lines
}

test shift-4.1 {B1 is an input of neither mux2i_1 nor fa_1, so -prob refuses it} -constraints pdk -body {
    wearchar cells $mux2i $fa
    list [catch {wearchar shift -method powerlaw -prob {A1 0.3 B1 0.8}} message] $message \
        [file exists [file join $prob_work shift]]
} -result {1 {wearchar: -prob: 'B1' is not an input of any study cell; accepted: A, A0, A1, B, CIN, S} 0}

test shift-4.2 {fa_1 records A1 0.3 as not applied, mux2i_1 applies it} -constraints {ngspice pdk} -body {
    set lines [progress_of {wearchar shift -method powerlaw -prob {A1 0.3}}]
    set mux2i_state [::wearchar::read_state $mux2i_file]
    set fa_state [::wearchar::read_state $fa_file]
    list [lsearch -all -inline -glob $lines {*not applied*}] \
        [dict get $mux2i_state prob] [dict get $mux2i_state not_applied] \
        [dict get $fa_state prob] [dict get $fa_state not_applied]
} -result [list \
    {{sky130_fd_sc_hd__fa_1: -prob A1 0.3 not applied, no such input (inputs A, B, CIN)}} \
    {A0 {value 0.5 source default} A1 {value 0.3 source given} S {value 0.5 source default}} {} \
    {A {value 0.5 source default} B {value 0.5 source default} CIN {value 0.5 source default}} {A1 0.3}]

# mux2i_1 is Y = !(S ? A1 : A0), inputs A0 A1 S, state index A0 A1 S in
# binary. In its extraction X2 (gate A1) is stressed when A1 = 0 and its
# source sits at VPWR: through X5 when S = 1, or at Y = 1 when S = 0 and
# A0 = 0. That is
# states 0 (000), 1 (001) and 5 (101), not state 4 (100), where Y = 0.
# Each of them weighs 0.5 x (1 - pA1) x 0.5:
#   pA1 0.3   3 x 0.5 x 0.7 x 0.5 = 0.525
#   pA1 0.5   3 x 0.5 x 0.5 x 0.5 = 0.375
test shift-4.3 {mux2i_1 X2 under A1 0.3 against a hand calculation} -constraints {ngspice pdk} -body {
    set device [dict get [::wearchar::read_state $mux2i_file] devices X2]
    set inputs [dict get [::wearchar::read_state $mux2i_file] inputs]
    set states [::wearchar::stress::states $inputs]
    set half 0.0
    foreach index [dict get $device states] {
        set half [expr {$half + [::wearchar::stress::weight [lindex $states $index] {A0 0.5 A1 0.5 S 0.5}]}]
    }
    list $inputs [dict get $device states] [dict get $device stress] [format %.4f $half]
} -result {{A0 A1 S} {0 1 5} 0.525 0.3750}

test shift-4.4 {load takes a -prob list that differs only in pins the cell lacks} -constraints {ngspice pdk} -body {
    list [dict get [::wearchar::shift::load sky130_fd_sc_hd $fa cabin {A1 0.3}] cell] \
        [dict get [::wearchar::shift::load sky130_fd_sc_hd $fa cabin {A1 0.9}] cell] \
        [dict get [::wearchar::shift::load sky130_fd_sc_hd $fa cabin {A1 0.9 S 0.1}] cell] \
        [dict get [::wearchar::shift::load sky130_fd_sc_hd $mux2i cabin {A1 0.3 B1 0.8}] cell] \
        [dict get [::wearchar::shift::load sky130_fd_sc_hd $mux2i cabin {A1 0.3 CIN 0.1}] cell]
} -result [list $fa $fa $fa $mux2i $mux2i]

test shift-4.5 {load refuses a -prob list that differs in the cell's own pins, each cell} -constraints {ngspice pdk} -body {
    list [catch {::wearchar::shift::load sky130_fd_sc_hd $mux2i cabin {A1 0.4}} one] $one \
        [catch {::wearchar::shift::load sky130_fd_sc_hd $mux2i cabin {A1 0.3 S 0.6}} two] $two \
        [catch {::wearchar::shift::load sky130_fd_sc_hd $fa cabin {A1 0.3 CIN 0.4}} three] $three
} -match glob -result [list 1 "wearchar: $mux2i_file: stale:*" 1 "wearchar: $mux2i_file: stale:*" 1 "wearchar: $fa_file: stale:*"]

test shift-4.6 {a missing or garbled not_applied stops load naming the file} -constraints {ngspice pdk} -body {
    set good [::wearchar::read_state $fa_file]
    set messages {}
    foreach change {
        {dict remove $good not_applied}
        {dict replace $good not_applied {A1}}
        {dict replace $good not_applied "A1 \{0.3"}
        {dict replace $good not_applied {CIN 0.3}}
        {dict replace $good not_applied {A1 0.3 A1 0.4}}
        {dict replace $good not_applied {A1 1.0001}}
        {dict replace $good not_applied {A1 -0.0001}}
        {dict replace $good not_applied {A1 high}}
        {dict replace $good prob {A}}
        {dict replace $good not_applied {A1 1 S 0}}
    } {
        ::wearchar::write_state $fa_file [eval $change]
        catch {dict get [::wearchar::shift::load sky130_fd_sc_hd $fa cabin] not_applied} message
        lappend messages [string map [list $fa_file FILE] $message]
    }
    join $messages \n
} -cleanup {
    ::wearchar::write_state $fa_file $good
} -result [join [list \
    "wearchar: FILE: shift file lacks 'not_applied'" \
    "wearchar: FILE: not_applied 'A1' is not a list of pin and probability pairs" \
    "wearchar: FILE: not_applied 'A1 \{0.3' is not a list of pin and probability pairs" \
    "wearchar: FILE: not_applied names CIN, an input of $fa" \
    "wearchar: FILE: not_applied names A1 twice" \
    "wearchar: FILE: not_applied A1 '1.0001' is not a number from 0 to 1" \
    "wearchar: FILE: not_applied A1 '-0.0001' is not a number from 0 to 1" \
    "wearchar: FILE: not_applied A1 'high' is not a number from 0 to 1" \
    "wearchar: FILE: prob is not a dict of pins" \
    "A1 1 S 0"] \n]

::wearchar::set_work $work
file delete -force $prob_work

# ---------------------------------------------------------------------------
# Fit parameters on a bound
# ---------------------------------------------------------------------------

set inv sky130_fd_sc_hd__inv_1
set bound_work [scratch_work shift-bound]
set inv_file [file join $bound_work shift sky130_fd_sc_hd $inv.cabin.tcl]

# logmsa fit of curves made at 398.15 K with voltage coefficient c in 1/V
# and the given beta, K set so that the factor at 1.8 V is that of K 5000
# and B 0.1. Values past a bound make the fit stop on it.
proc law_fit {c beta} {
    set fixed {tau_c 1e6 tau_e 3e7 e0 0.5 tox 4.23}
    set scale [expr {4.23 * 8.617333262e-5 * 398.15}]
    set B [expr {$c * $scale}]
    set params [dict merge $fixed [dict create K [expr {5000.0 * exp((0.1 - $B) * 1.8 / $scale)}] \
                                       B $B beta $beta]]
    set times [::wearchar::fit::log_times 3e8]
    set runs {}
    foreach supply {1.62 1.8 1.98} {
        foreach seconds $times {
            lappend runs 398.15 $supply $seconds 0.0 \
                [::wearchar::logmsa::constant $params 398.15 $supply $seconds 0.0]
        }
    }
    foreach seconds $times {
        lappend runs 398.15 1.8 3e8 $seconds [::wearchar::logmsa::constant $params 398.15 1.8 3e8 $seconds]
    }
    dict merge [::wearchar::logmsa::fit $runs $fixed] {kelvin 398.15 supplies {1.62 1.8 1.98} seconds 3e8}
}

# shift -method {powerlaw logmsa} with the logmsa fit given in place of
# the kit's. Returns the lines that name a bound, the at_bound of both
# fits in the shift file, and the cell that load reads back.
proc shift_with {fit} {
    set ::given_fit $fit
    rename ::wearchar::methods::fits ::wearchar::methods::fits_of_kit
    proc ::wearchar::methods::fits {methods ageing mission vdd} {
        set fits [::wearchar::methods::fits_of_kit [lsearch -all -inline -not $methods logmsa] \
                      $ageing $mission $vdd]
        dict set fits logmsa $::given_fit
    }
    set failed [catch {progress_of {wearchar shift -method {powerlaw logmsa}}} lines options]
    rename ::wearchar::methods::fits {}
    rename ::wearchar::methods::fits_of_kit ::wearchar::methods::fits
    if {$failed} {
        return -options $options $lines
    }
    set state [::wearchar::read_state $::inv_file]
    list [lsearch -all -inline -glob $lines {*lies on its*}] \
        [dict get $state fits logmsa at_bound] [dict get $state fits powerlaw at_bound] \
        [dict get [::wearchar::shift::load sky130_fd_sc_hd $::inv cabin] cell]
}

# The kit's logmsa fit puts beta on its upper bound, a miss that stands in
# signoff/pending as wearchar:logmsa:beta_bound; the test passes while it
# is listed and fails once the row is stale.
test shift-5.1 {the kit's own fit lies on no bound: no line, and at_bound empty in the shift file, or the miss is listed} -constraints {ngspice pdk} -body {
    wearchar cells $inv
    set lines [progress_of {wearchar shift -method {powerlaw logmsa}}]
    set state [::wearchar::read_state $inv_file]
    set bound [lsearch -all -inline -glob $lines {*lies on its*}]
    set listed [expr {"wearchar:logmsa:beta_bound" in
                      [::wearchar::verify::pending_rows [file join $::repo_root signoff pending]]}]
    set logmsa [dict get $state fits logmsa at_bound]
    set powerlaw [dict get $state fits powerlaw at_bound]
    if {[llength $powerlaw]} {
        return "power law on a bound: $powerlaw"
    }
    if {[llength $logmsa] && $listed && [llength $bound] == 1 && [dict keys $logmsa] eq "beta"} {
        puts "shift-5.1: listed miss (wearchar:logmsa:beta_bound): [lindex $bound 0]"
        return listed
    }
    if {![llength $logmsa] && ![llength $bound] && !$listed} {
        return met
    }
    if {$listed && ![llength $logmsa]} {
        return "no bound, but wearchar:logmsa:beta_bound still stands in signoff/pending"
    }
    list $bound $logmsa
} -match regexp -result {^(met|listed)$}

test shift-5.2 {a logmsa fit on each bound is printed and written to the shift file} -constraints {ngspice pdk} -body {
    set results {}
    foreach {c beta} {0.689 1.5  0.689 -0.5  -1.0 0.7  20.2 0.7} {
        lappend results [shift_with [law_fit $c $beta]]
    }
    join $results \n
} -result [join [list \
    [list {{logmsa: beta = 1 lies on its upper bound 1; the fit is constrained there}} {beta {upper 1.0}} {} $inv] \
    [list {{logmsa: beta = 0 lies on its lower bound 0; the fit is constrained there}} {beta {lower 0.0}} {} $inv] \
    [list {{logmsa: B = 0 eV nm/V lies on its lower bound 0 eV nm/V (c = 0 /V); the fit is constrained there}} {B {lower 0.0}} {} $inv] \
    [list {{logmsa: B = 2.9026 eV nm/V lies on its upper bound 2.9026 eV nm/V (c = 20 /V); the fit is constrained there}} {B {upper 2.9026185875724444}} {} $inv]] \n]

test shift-5.3 {a logmsa fit just inside each bound names none} -constraints {ngspice pdk} -body {
    set results {}
    foreach {c beta} {0.689 0.999  0.689 0.001  0.01 0.7  19.99 0.7} {
        lappend results [shift_with [law_fit $c $beta]]
    }
    join $results \n
} -result [join [lrepeat 4 [list {} {} {} $inv]] \n]

test shift-5.4 {a missing or garbled at_bound stops load naming the file and fit} -constraints {ngspice pdk} -body {
    set good [::wearchar::read_state $inv_file]
    set messages {}
    foreach change {
        {dict set good fits logmsa [dict remove [dict get $good fits logmsa] at_bound]}
        {dict set good fits powerlaw [dict remove [dict get $good fits powerlaw] at_bound]}
        {dict remove $good fits}
        {dict set good fits logmsa at_bound {beta}}
        {dict set good fits logmsa at_bound "beta \{upper"}
        {dict set good fits logmsa at_bound {K {lower 0.0}}}
        {dict set good fits powerlaw at_bound {b {upper 1.0}}}
        {dict set good fits logmsa at_bound {beta {upper 1.0} beta {lower 0.0}}}
        {dict set good fits logmsa at_bound {beta {top 1.0}}}
        {dict set good fits logmsa at_bound {beta {upper one}}}
        {dict set good fits logmsa at_bound {beta upper}}
        {dict set good methods "logmsa \{"}
        {dict set good fits logmsa at_bound {beta {upper 1.0} B {lower 0.0}}}
        {dict replace [dict remove $good fits] methods cet}
    } {
        set copy $good
        ::wearchar::write_state $inv_file [apply [list good $change] $copy]
        catch {dict get [::wearchar::shift::load sky130_fd_sc_hd $inv cabin] methods} message
        lappend messages [string map [list $inv_file FILE] $message]
    }
    join $messages \n
} -cleanup {
    ::wearchar::write_state $inv_file $good
} -result [join [list \
    "wearchar: FILE: shift file lacks 'at_bound' in its logmsa fit" \
    "wearchar: FILE: shift file lacks 'at_bound' in its powerlaw fit" \
    "wearchar: FILE: shift file lacks 'at_bound' in its logmsa fit" \
    "wearchar: FILE: logmsa at_bound 'beta' is not a list of parameter and bound pairs" \
    "wearchar: FILE: logmsa at_bound 'beta \{upper' is not a list of parameter and bound pairs" \
    "wearchar: FILE: logmsa at_bound names K, which the fit does not search within bounds; accepted: B, beta" \
    "wearchar: FILE: powerlaw at_bound names b, which the fit does not search within bounds; accepted: none" \
    "wearchar: FILE: logmsa at_bound names beta twice" \
    "wearchar: FILE: logmsa at_bound beta 'top 1.0' is not {lower BOUND} or {upper BOUND}" \
    "wearchar: FILE: logmsa at_bound beta 'upper one' is not {lower BOUND} or {upper BOUND}" \
    "wearchar: FILE: logmsa at_bound beta 'upper' is not {lower BOUND} or {upper BOUND}" \
    "wearchar: FILE: methods 'logmsa \{' is not a list" \
    "logmsa powerlaw" \
    "cet"] \n]

::wearchar::set_work $work
file delete -force $bound_work

# ---------------------------------------------------------------------------
# Anchor
# ---------------------------------------------------------------------------

set anchor_work [scratch_work shift-anchor]
set anchor_file [file join $anchor_work shift sky130_fd_sc_hd $inv.cabin.tcl]

test shift-6.1 {shift prints the anchor beside the kit's ratios and level, and the shift file holds them} -constraints {ngspice pdk} -body {
    wearchar cells $inv
    set lines [progress_of {wearchar shift -method cet}]
    set anchor [dict get [::wearchar::read_state $anchor_file] anchor]

    # the ratios and level made afresh from the kit's statistics
    set ten_years [expr {10 * 365.25 * 86400.0}]
    set cool [::wearchar::cet::constant $ageing 300.0 1.80 $ten_years]
    set hot [::wearchar::cet::constant $ageing 400.0 1.80 $ten_years]
    set low [::wearchar::cet::constant $ageing 400.0 1.44 $ten_years]
    set level [::wearchar::cet::constant $ageing 398.15 1.80 $ten_years]
    set differ {}
    foreach {key expected} [list {temperature ratio} [expr {$hot / $cool}] {supply ratio} [expr {$hot / $low}] \
                                 {level volts} $level] {
        if {abs([dict get $anchor {*}$key] / $expected - 1.0) > 1e-12} {
            lappend differ "$key [dict get $anchor {*}$key] against $expected"
        }
    }
    list [lsearch -all -inline -glob $lines {anchor:*}] $differ \
        [dict get $anchor source] [dict get $anchor seconds] \
        [dict remove [dict get $anchor temperature] ratio] [dict remove [dict get $anchor supply] ratio] \
        [dict remove [dict get $anchor level] volts] \
        [dict get [::wearchar::shift::load sky130_fd_sc_hd $inv cabin] cell]
} -result [list \
    {{anchor: 400 K / 300 K about 8 and 1.80 V / 1.44 V about 2 after ten years of constant stress (thesis "Abstraction of Aging Models for High Level Degradation Prediction", Section 1.2, Figure 1.2); the kit's trap statistics give 7.88 and 1.99, and 50.0 mV at 398.15 K, 1.80 V}} \
    {} {thesis "Abstraction of Aging Models for High Level Degradation Prediction", Section 1.2, Figure 1.2} \
    315576000.0 {hot 400.0 cool 300.0 vdd 1.80 target 8.0} {kelvin 400.0 high 1.80 low 1.44 target 2.0} \
    {kelvin 398.15 vdd 1.80 target 0.050} $inv]

test shift-6.2 {a missing or garbled anchor stops load naming the file, a tiny positive value passes} -constraints {ngspice pdk} -body {
    set good [::wearchar::read_state $anchor_file]
    set messages {}
    foreach change {
        {dict remove $good anchor}
        {dict set good anchor "source \{"}
        {dict set good anchor [dict remove [dict get $good anchor] source]}
        {dict set good anchor source {}}
        {dict set good anchor seconds 0}
        {dict set good anchor [dict remove [dict get $good anchor] temperature]}
        {dict set good anchor temperature [dict remove [dict get $good anchor temperature] ratio]}
        {dict set good anchor supply ratio two}
        {dict set good anchor supply low -1.44}
        {dict set good anchor level volts 0}
        {dict set good anchor level volts 1e-12}
    } {
        set copy $good
        ::wearchar::write_state $anchor_file [apply [list good $change] $copy]
        catch {dict get [::wearchar::shift::load sky130_fd_sc_hd $inv cabin] cell} message
        lappend messages [string map [list $anchor_file FILE] $message]
    }
    join $messages \n
} -cleanup {
    ::wearchar::write_state $anchor_file $good
} -result [join [list \
    "wearchar: FILE: shift file lacks 'anchor'" \
    "wearchar: FILE: anchor 'source \{' is not a dict" \
    "wearchar: FILE: anchor names no source" \
    "wearchar: FILE: anchor names no source" \
    "wearchar: FILE: anchor seconds is missing or not a positive number" \
    "wearchar: FILE: anchor temperature hot is missing or not a positive number" \
    "wearchar: FILE: anchor temperature ratio is missing or not a positive number" \
    "wearchar: FILE: anchor supply ratio is missing or not a positive number" \
    "wearchar: FILE: anchor supply low is missing or not a positive number" \
    "wearchar: FILE: anchor level volts is missing or not a positive number" \
    $inv] \n]

::wearchar::set_work $work
file delete -force $anchor_work

file delete -force $work
cleanupTests
