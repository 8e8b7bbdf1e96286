# ---------------------------------------------------------------------------
# lib.test : aged netlists of a corner take each PMOS's peak shift
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

proc write_shift_file {kit cell peak end} {
    set prob {A {value 0.5 source default}}
    set state [dict create kit [dict get $kit name] cell $cell mission cabin methods powerlaw \
        inputs A prob $prob \
        devices [dict create X1 [dict create model sky130_fd_pr__pfet_01v8_hvt stress 1.0 \
                     states {0} shift [dict create powerlaw [dict create peak $peak end $end]]]] \
        digest [::wearchar::shift::digest $kit $cell cabin $prob]]
    ::wearchar::write_state [::wearchar::shift::file_of [dict get $kit name] $cell cabin] $state
}

test lib-1.1 {the aged netlists use the peak shift, not the end-of-mission one} -constraints pdk -setup {
    set work [scratch_work lib]
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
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
    ::wearchar::mission::load cabin
    write_shift_file $kit sky130_fd_sc_hd__inv_1 0.05 0.05
    wearchar mission define cabin -phase {stress 400K duty 0.5 years 10} -phase {idle 300K years 7}
} -body {
    set corner [::wearchar::lib::corner cabin_end_hot_powerlaw $kit]
    ::wearchar::lib::prepare $kit sky130_fd_sc_hd__inv_1 $corner {} [file join $work runs]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_1.cabin.tcl: stale*}

test lib-1.3 {a fresh corner writes the unchanged kit subcircuit for signoff} -constraints pdk -setup {
    set work [scratch_work lib3]
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
} -body {
    set corner [::wearchar::lib::corner fresh_typ $kit]
    set prepared [::wearchar::lib::prepare $kit sky130_fd_sc_hd__inv_1 $corner {} [file join $work runs]]
    lassign [dict get $prepared plans] cell plan signoff
    list [dict keys $signoff] [regexp {Vage} [dict get $signoff fresh_typ]] [dict get $prepared variants]
} -result {fresh_typ 0 {fresh 0}}

cleanupTests
