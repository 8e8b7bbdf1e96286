# ---------------------------------------------------------------------------
# netlist.test : aged subcircuits and the netlist check
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set cases [file join $::tests_dir cases]
set a21oi sky130_fd_sc_hd__a21oi_2
# device names of a21oi_2 in its extraction
set pmos_devices {X4 X5 X6 X7 X8 X9}
set nmos_devices {X0 X1 X2 X3 X10 X11}

# model lists of the sky130 kit file, so the check cases need no PDK
set models {
    pmos_models {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
    nmos_models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt}
}

proc shifts_of {method base} {
    set shifts [dict create]
    set step 0
    foreach device $::pmos_devices {
        dict set shifts $device $method [expr {$base + 0.001 * [incr step]}]
    }
    return $shifts
}

# lines of one subcircuit in the netlist the cell is simulated from, as
# written there
proc kit_lines {kit cell} {
    set lines {}
    set inside 0
    foreach line [split [::wearchar::read_file [::wearchar::kit::netlist_file $kit $cell]] \n] {
        if {[string match ".subckt $cell *" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[string match .ends* $line]} break
        }
    }
    return $lines
}

proc line_of {text name} {
    lsearch -inline -glob [split $text \n] "$name *"
}

proc check_case {file} {
    ::wearchar::netlist::check $::models [::wearchar::read_file [file join $::cases $file]]
}

# the extraction of a21oi_2 in this file's own work area
set work [scratch_work netlist]
if {[testConstraint pdk]} {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    wearchar cells $a21oi
    set aged [::wearchar::netlist::aged $kit $a21oi [shifts_of powerlaw 0.040]]
}

# ---------------------------------------------------------------------------
# Aged subcircuit
# ---------------------------------------------------------------------------

test netlist-1.1 {ports unchanged and in kit order} -constraints pdk -body {
    list [line_of $aged .subckt] [lindex [kit_lines $kit $a21oi] 0] [line_of $aged .ends] \
        [dict get [::wearchar::kit::schematic $kit $a21oi] ports]
} -result [list ".subckt $a21oi A1 A2 B1 VGND VNB VPB VPWR Y" \
               ".subckt $a21oi A1 A2 B1 VGND VNB VPB VPWR Y" ".ends $a21oi" \
               {A1 A2 B1 VGND VNB VPB VPWR Y}]

test netlist-1.2 {one source per PMOS, positive node on the device gate} -constraints pdk -body {
    set sources [lsearch -all -inline -glob [split $aged \n] V*]
    set result [list [llength $sources]]
    foreach device $pmos_devices {
        set source [line_of $aged Vage_$device]
        set gate [lindex [line_of $aged $device] 2]
        set kit_gate [lindex [line_of [join [kit_lines $kit $a21oi] \n] $device] 2]
        lappend result [expr {[lindex $source 1] eq $gate && $gate eq "${device}_gate"
                              && [lindex $source 2] eq $kit_gate}]
    }
    set result
} -result {6 1 1 1 1 1 1}

test netlist-1.3 {PMOS lines keep drain, source, bulk, model and sizes} -constraints pdk -body {
    set kit_text [join [kit_lines $kit $a21oi] \n]
    lmap device $pmos_devices {
        expr {[lreplace [line_of $aged $device] 2 2] eq [lreplace [line_of $kit_text $device] 2 2]}
    }
} -result {1 1 1 1 1 1}

test netlist-1.4 {NMOS lines are the kit lines unchanged} -constraints pdk -body {
    set kit_text [join [kit_lines $kit $a21oi] \n]
    lmap device $nmos_devices {
        expr {[line_of $aged $device] eq [line_of $kit_text $device]}
    }
} -result {1 1 1 1 1 1}

test netlist-1.14 {the extraction's capacitors stay on the gate nets, none on a source's node} -constraints pdk -body {
    set extracted [lsearch -all -inline -glob [kit_lines $kit $a21oi] C*]
    set kept [lsearch -all -inline -glob [split $aged \n] C*]
    list [expr {[llength $extracted] > 0}] [expr {$kept eq $extracted}] \
        [llength [lsearch -all -inline -regexp $kept {_gate( |$)}]]
} -result {1 1 0}

test netlist-1.5 {shift values as parameters, one per PMOS and method} -constraints pdk -body {
    lsearch -all -inline -glob [split $aged \n] .param*
} -result {{.param dvth_powerlaw_X4 = 0.041} {.param dvth_powerlaw_X5 = 0.042} {.param dvth_powerlaw_X6 = 0.043} {.param dvth_powerlaw_X7 = 0.044} {.param dvth_powerlaw_X8 = 0.045} {.param dvth_powerlaw_X9 = 0.046}}

test netlist-1.6 {-fixed writes the number and no parameters} -constraints pdk -body {
    set fixed [::wearchar::netlist::aged $kit $a21oi [shifts_of powerlaw 0.040] -fixed powerlaw]
    list [line_of $fixed Vage_X4] [line_of $fixed Vage_X9] \
        [llength [lsearch -all -glob [split $fixed \n] .param*]]
} -result {{Vage_X4 X4_gate B1 0.041} {Vage_X9 X9_gate A1 0.046} 0}

# the brace expression is also a Tcl expression once the names are values
proc source_value {line variant values} {
    set expression [string trim [lrange $line 3 end] "{}"]
    set map [list variant $variant]
    dict for {name value} $values {
        lappend map $name $value
    }
    expr [string map $map $expression]
}

test netlist-1.7 {variant 1 selects dvth_powerlaw_X4, variant 0 gives zero} -constraints pdk -body {
    set line [line_of $aged Vage_X4]
    list [lrange $line 3 end] \
        [source_value $line 1 {dvth_powerlaw_X4 0.041}] \
        [source_value $line 0 {dvth_powerlaw_X4 0.041}]
} -result {{{variant==1 ? dvth_powerlaw_X4 : 0}} 0.041 0}

test netlist-1.8 {two methods, each variant selects its own shift} -constraints pdk -body {
    set shifts [shifts_of powerlaw 0.040]
    dict for {device methods} [shifts_of cet 0.030] {
        dict set shifts $device cet [dict get $methods cet]
    }
    set line [line_of [::wearchar::netlist::aged $kit $a21oi $shifts] Vage_X7]
    set values {dvth_powerlaw_X7 0.044 dvth_cet_X7 0.034}
    lmap variant {0 1 2 3} {source_value $line $variant $values}
} -result {0 0.044 0 0.034}

test netlist-1.9 {a PMOS without a shift fails by name} -constraints pdk -body {
    ::wearchar::netlist::aged $kit $a21oi [dict remove [shifts_of powerlaw 0.040] X4]
} -returnCodes error -result "wearchar: $a21oi: no threshold shift for PMOS X4"

test netlist-1.10 {an unknown method fails naming the argument} -constraints pdk -body {
    ::wearchar::netlist::aged $kit $a21oi [shifts_of fastage 0.040]
} -returnCodes error -result {wearchar: method: unknown method 'fastage'; accepted: fresh, powerlaw, logmsa, cet}

test netlist-1.11 {-fixed with a method the shifts lack fails naming the method} -constraints pdk -body {
    ::wearchar::netlist::aged $kit $a21oi [shifts_of powerlaw 0.040] -fixed cet
} -returnCodes error -match glob -result "wearchar: *cet*"

test netlist-1.12 {a misspelt option fails naming it} -constraints pdk -body {
    ::wearchar::netlist::aged $kit $a21oi [shifts_of powerlaw 0.040] -fixd powerlaw
} -returnCodes error -match glob -result {wearchar: -fixd: *}

test netlist-1.13 {the plain subcircuit is the extraction's, with no source} -constraints pdk -body {
    set plain [::wearchar::netlist::plain $kit $a21oi]
    list [expr {[lrange [split $plain \n] 0 end-2] eq [lrange [kit_lines $kit $a21oi] 0 end-1]}] \
        [llength [lsearch -all -glob [split $plain \n] V*]]
} -result {1 0}

# ---------------------------------------------------------------------------
# Netlist check
# ---------------------------------------------------------------------------

test netlist-2.1 {the aged a21oi_2 passes with six sources} -constraints pdk -body {
    list [::wearchar::netlist::check $kit $aged] \
        [::wearchar::netlist::check $kit [::wearchar::netlist::aged $kit $a21oi \
                                               [shifts_of powerlaw 0.040] -fixed powerlaw]]
} -result {6 6}

test netlist-2.2 {a hand-aged nand2_1 passes, a plain one has no source} -body {
    list [check_case netlist_good.sp] \
        [::wearchar::netlist::check $models [::wearchar::read_file [file join $cases inv_cell.sp]]]
} -result {2 0}

test netlist-2.3 {a source on an NMOS gate fails naming source and device} -body {
    check_case netlist_nmos_gate.sp
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__nand2_1: source Vage_X3 drives the gate of X3 (sky130_fd_pr__nfet_01v8), which is not a PMOS}

test netlist-2.4 {a source whose positive node is a port fails} -body {
    check_case netlist_port.sp
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__nand2_1: source Vage_X1 drives port B, not a device gate}

test netlist-2.5 {a source whose node also reaches a drain fails naming the device} -body {
    check_case netlist_drain.sp
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__nand2_1: source Vage_X0 reaches a diffusion or bulk of X1}

test netlist-2.6 {a source driving two gates fails naming the source} -body {
    check_case netlist_two_gates.sp
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__nand2_1: source Vage_X0 drives 2 gates, expected one}

test netlist-2.7 {a source that drives no gate fails} -body {
    set text [string map {"X1 VPWR X1_gate" "X1 VPWR B"} \
                  [::wearchar::read_file [file join $cases netlist_good.sp]]]
    ::wearchar::netlist::check $models $text
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__nand2_1: source Vage_X1 drives 0 gates, expected one}

test netlist-2.8 {two subcircuits in one text fail} -body {
    set text [::wearchar::read_file [file join $cases netlist_good.sp]]
    ::wearchar::netlist::check $models "$text[string map {nand2_1 nand2_2} $text]"
} -returnCodes error -result {wearchar: netlist: expected one subcircuit, found 2}

test netlist-2.10 {an extracted nand2_1 with both PMOS gates behind sources passes} -body {
    check_case netlist_extracted_aged.sp
} -result 2

test netlist-2.11 {a source on an NMOS gate of an extracted netlist fails naming source and device} -body {
    check_case netlist_extracted_nmos_gate.sp
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__nand2_1: source Vage_X1 drives the gate of X1 (sky130_fd_pr__nfet_01v8), which is not a PMOS}

test netlist-2.12 {a capacitor on a source's node fails naming it} -body {
    check_case netlist_extracted_source_cap.sp
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__nand2_1: source Vage_X3 reaches Cw10; its node must reach one PMOS gate only}

test netlist-2.9 {variant numbers, unknown method named} -body {
    list [lmap method {fresh powerlaw logmsa cet} {::wearchar::netlist::variant_number $method}] \
        [catch {::wearchar::netlist::variant_number nbti} message] $message
} -result {{0 1 2 3} 1 {wearchar: method: unknown method 'nbti'; accepted: fresh, powerlaw, logmsa, cet}}

# ---------------------------------------------------------------------------
# Extracted netlists
# ---------------------------------------------------------------------------

# a kit whose netlist is the hand-written extraction, so no PDK is needed
set extracted_kit [dict merge $models [dict create name sky130_fd_sc_hd netlist_source kit \
    netlist [file join $cases extracted_nand2.sp] power {VPWR VPB} ground {VGND VNB}]]

test netlist-3.1 {a port on gates and capacitors is an input, one on a diffusion is not} -body {
    list [::wearchar::stress::inputs $extracted_kit sky130_fd_sc_hd__nand2_1] \
        [::wearchar::stress::inputs $extracted_kit rule_cell]
} -result {{A B} {A G}}

test netlist-3.2 {each terminal of an extracted netlist by kind} -body {
    set devices [dict get [::wearchar::kit::subckt $extracted_kit sky130_fd_sc_hd__nand2_1] devices]
    lmap index {0 4 10} {
        set device [lindex $devices $index]
        list [dict get $device name] [dict get $device nodes] \
            [lmap at {0 1 2 3} {::wearchar::kit::terminal $extracted_kit $device $at}]
    }
} -result {{X0 {VPWR A Y VPB} {diffusion gate diffusion bulk}} {Cw0 {A B} {capacitor capacitor capacitor capacitor}} {Cw6 {B Y} {capacitor capacitor capacitor capacitor}}}

test netlist-3.3 {the aged extraction places each source at its PMOS's gate and keeps the rest} -body {
    set shifts {X0 {powerlaw 0.04} X3 {powerlaw 0.05}}
    set aged [::wearchar::netlist::aged $extracted_kit sky130_fd_sc_hd__nand2_1 $shifts -fixed powerlaw]
    set expected [::wearchar::read_file [file join $cases netlist_extracted_aged.sp]]
    list [expr {[::wearchar::kit::split_subckts $aged] eq [::wearchar::kit::split_subckts $expected]}] \
        [line_of $aged Vage_X3] [line_of $aged X3] [::wearchar::netlist::check $extracted_kit $aged]
} -result {1 {Vage_X3 X3_gate B 0.05} {X3 Y X3_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15} 2}

file delete -force $work
cleanupTests
