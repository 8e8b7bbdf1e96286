# ---------------------------------------------------------------------------
# stress.test : operating points, pin probabilities and stress fractions
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set work [scratch_work stress]
set cases [file join $::tests_dir cases]
set a21oi sky130_fd_sc_hd__a21oi_2

# the cells' extractions in this file's own work area
if {[testConstraint pdk]} {
    wearchar cells $a21oi sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__conb_1
}

# The a21oi_2 deck loads the sky130 models (about 9 s), so it runs once
# and every test below shares its result.
proc a21oi_points {} {
    global a21oi_points a21oi
    if {![info exists a21oi_points]} {
        set kit [::wearchar::kit::load sky130_fd_sc_hd]
        set states [::wearchar::stress::states [::wearchar::stress::inputs $kit $a21oi]]
        set a21oi_points [::wearchar::stress::operating_points $kit $a21oi \
            [::wearchar::stress::subckt_text $kit $a21oi] 25 [dict get $kit vdd] $states]
    }
    return $a21oi_points
}

# synthetic PMOS, node order drain gate source bulk
set pmos [dict create name XP nodes {d g s b} model sky130_fd_pr__pfet_01v8_hvt params {}]

# ---------------------------------------------------------------------------
# States and weights
# ---------------------------------------------------------------------------

test stress-1.1 {states count in binary, first input most significant} -body {
    ::wearchar::stress::states {A B}
} -result {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}}

test stress-1.2 {a cell without inputs has one empty state} -body {
    ::wearchar::stress::states {}
} -result {{}}

test stress-1.3 {state weight is the product of p or 1-p} -body {
    # 0.7 x 0.5 x 0.2
    format %.6f [::wearchar::stress::weight {A1 0 A2 1 B1 0} {A1 0.3 A2 0.5 B1 0.8}]
} -result 0.070000

test stress-1.4 {a21oi_2 inputs are the ports on gates and capacitors} -constraints pdk -body {
    ::wearchar::stress::inputs sky130_fd_sc_hd $a21oi
} -result {A1 A2 B1}

test stress-1.5 {a port on either end of a resistor is no input, the inverter's gate is} -constraints pdk -body {
    set kit [dict replace [::wearchar::kit::load sky130_fd_sc_hd] netlist_source kit \
        netlist [file join $::tests_dir cases netlist_tie.sp]]
    ::wearchar::stress::inputs $kit tie_inverter
} -result A

test stress-1.6 {conb_1 of the kit has no inputs, its ports being on resistors and capacitors} -constraints pdk -body {
    ::wearchar::stress::inputs sky130_fd_sc_hd sky130_fd_sc_hd__conb_1
} -result {}

# ---------------------------------------------------------------------------
# Pin probabilities
# ---------------------------------------------------------------------------

test stress-2.1 {-prob with A1 1.2 fails naming -prob} -body {
    ::wearchar::stress::check_prob {A1 1.2} {A1 A2 B1}
} -returnCodes error -result {wearchar: -prob: A1 1.2 lies outside 0 to 1}

test stress-2.2 {probabilities 0 and 1 pass, just past either end fails} -body {
    list [::wearchar::stress::check_prob {A1 0 B1 1} {A1 A2 B1}] \
        [catch {::wearchar::stress::check_prob {A1 1.0001} {A1 A2 B1}} high] $high \
        [catch {::wearchar::stress::check_prob {A1 -0.0001} {A1 A2 B1}} low] $low
} -result {{A1 0.0 B1 1.0} 1 {wearchar: -prob: A1 1.0001 lies outside 0 to 1} 1 {wearchar: -prob: A1 -0.0001 lies outside 0 to 1}}

test stress-2.3 {unknown pin Z9 fails naming it} -body {
    ::wearchar::stress::check_prob {A1 0.3 Z9 0.5} {A1 A2 B1}
} -returnCodes error -result {wearchar: -prob: 'Z9' is not an input of any study cell; accepted: A1, A2, B1}

test stress-2.4 {a value that is not a number, an odd list and a repeated pin fail} -body {
    list [catch {::wearchar::stress::check_prob {A1 high} {A1}} one] $one \
        [catch {::wearchar::stress::check_prob {A1 0.3 B1} {A1 B1}} two] $two \
        [catch {::wearchar::stress::check_prob {A1 0.3 A1 0.4} {A1}} three] $three
} -result {1 {wearchar: -prob: A1 'high' is not a number from 0 to 1} 1 {wearchar: -prob: 'A1 0.3 B1' is not a list of pin and probability pairs ({A1 0.3 B1 0.8})} 1 {wearchar: -prob: pin A1 is named twice}}

test stress-2.5 {unnamed pins take 0.5 and are listed as defaulted} -body {
    ::wearchar::stress::pin_prob {A1 A2 B1} {A1 0.3 B1 0.8}
} -result {A1 {value 0.3 source given} A2 {value 0.5 source default} B1 {value 0.8 source given}}

test stress-2.6 {pins a cell lacks are kept in the order given, none gives an empty list} -body {
    list [::wearchar::stress::not_applied {A B CIN} {A1 0.3 B 0.8 S 0.1}] \
        [::wearchar::stress::not_applied {A B CIN} {S 0.1 B 0.8 A1 0.3}] \
        [::wearchar::stress::not_applied {A0 A1 S} {A1 0.3 S 0.1}] \
        [::wearchar::stress::not_applied {A0 A1 S} {}]
} -result {{A1 0.3 S 0.1} {S 0.1 A1 0.3} {} {}}

# ---------------------------------------------------------------------------
# Source and gate-source limit
# ---------------------------------------------------------------------------

test stress-3.1 {the source is the higher diffusion terminal, drain first} -body {
    set nodes {d 1.8 g 0 s 0.4 b 1.8}
    list [::wearchar::stress::source $pmos $nodes] \
        [format %.3f [::wearchar::stress::gate_source $pmos $nodes]]
} -result {d -1.800}

test stress-3.2 {the source is the higher diffusion terminal, source first} -body {
    set nodes {d 0.4 g 0 s 1.8 b 1.8}
    list [::wearchar::stress::source $pmos $nodes] \
        [format %.3f [::wearchar::stress::gate_source $pmos $nodes]]
} -result {s -1.800}

test stress-3.3 {Vgs 1 mV past -0.9 VDD is stressed, 1 mV short is not} -body {
    # VDD 1.8 V puts the limit at -1.620 V
    list [::wearchar::stress::stressed $pmos {d 0.9 g 0.179 s 1.8 b 1.8} 1.8] \
        [::wearchar::stress::stressed $pmos {d 0.9 g 0.181 s 1.8 b 1.8} 1.8]
} -result {1 0}

test stress-3.4 {a node without a voltage fails naming the node} -body {
    ::wearchar::stress::stressed $pmos {d 0.9 g 0 b 1.8} 1.8
} -returnCodes error -result {wearchar: s: no operating-point voltage for this node}

# ---------------------------------------------------------------------------
# Operating-point log reader
# ---------------------------------------------------------------------------

test stress-4.1 {a state missing from the log fails naming the cell} -body {
    set text [::wearchar::read_file [file join $cases inv_cell.sp]]
    ::wearchar::stress::read_points tinv [file join $cases op_missing_state.log] $text \
        {A VGND VNB VPB VPWR Y} {VPWR VPB VGND VNB} {{A 0} {A 1}}
} -returnCodes error -match glob -result {wearchar: tinv: no operating point printed for state 1 (A 1)*}

test stress-4.2 {a state whose op failed fails naming the cell} -body {
    set text [::wearchar::read_file [file join $cases inv_cell.sp]]
    ::wearchar::stress::read_points tinv [file join $cases op_failed_state.log] $text \
        {A VGND VNB VPB VPWR Y} {VPWR VPB VGND VNB} {{A 0} {A 1}}
} -returnCodes error -match glob -result {wearchar: tinv: state 1: no voltage of port A (operating point failed)*}

test stress-4.3 {log reader restores node spelling and signs supply currents} -body {
    set text [::wearchar::read_file [file join $cases inv_cell.sp]]
    set point [lindex [::wearchar::stress::read_points tinv \
        [file join $cases op_missing_state.log] $text \
        {A VGND VNB VPB VPWR Y} {VPWR VPB VGND VNB} {{A 0}}] 0]
    list [dict keys [dict get $point nodes]] [dict get $point supply VPWR] \
        [dict get $point supply VGND]
} -result {{A VGND VNB VPB VPWR Y} 1.24985e-13 -1.131063e-13}

test stress-4.4 {bad states are refused before any run} -constraints pdk -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set text [::wearchar::stress::subckt_text $kit $a21oi]
    list [catch {::wearchar::stress::operating_points $kit $a21oi $text 25 1.8 {{A1 2 A2 0 B1 0}}} one] $one \
        [catch {::wearchar::stress::operating_points $kit $a21oi $text 25 1.8 {{A1 0 Y 0}}} two] $two \
        [catch {::wearchar::stress::operating_points $kit $a21oi $text 25 1.8 {{A1 0} {A2 0}}} three] $three
} -match glob -result {1 {wearchar: states: A1 level '2' is not 0 or 1} 1 {wearchar: states: state 'A1 0 Y 0' does not set exactly the inputs of sky130_fd_sc_hd__a21oi_2 (A1, A2, B1)} 1 {wearchar: states: state 'A1 0' does not set*}}

test stress-4.5 {a missing ngspice fails naming it} -constraints pdk -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set text [::wearchar::stress::subckt_text $kit $a21oi]
    set path $::env(PATH)
    set ::env(PATH) [file join $work nobin]
    unset -nocomplain ::auto_execs(ngspice)
    ::wearchar::stress::operating_points $kit $a21oi $text 25 1.8 {{A1 0 A2 0 B1 0}}
} -cleanup {
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(ngspice)
} -returnCodes error -match glob -result {wearchar: ngspice: not found on PATH*}

test stress-4.6 {the extraction's subcircuit text runs from .subckt to .ends} -constraints pdk -body {
    set text [string trim [::wearchar::stress::subckt_text sky130_fd_sc_hd $a21oi]]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines end] [llength [lsearch -all -glob $lines X*]] \
        [expr {[llength [lsearch -all -glob $lines Cw*]] + 14 == [llength $lines]}]
} -result {{.subckt sky130_fd_sc_hd__a21oi_2 A1 A2 B1 VGND VNB VPB VPWR Y} {.ends sky130_fd_sc_hd__a21oi_2} 12 1}

test stress-4.7 {a cell with no extraction in the work area fails naming it and the command to run} -constraints pdk -body {
    ::wearchar::stress::subckt_text sky130_fd_sc_hd sky130_fd_sc_hd__nand2_1
} -returnCodes error -result "wearchar: sky130_fd_sc_hd__nand2_1: no extraction in [file join $work extracted]; run 'wearchar cells sky130_fd_sc_hd__nand2_1 -work $work' first"

# ---------------------------------------------------------------------------
# Operating points and stress fractions from ngspice
# ---------------------------------------------------------------------------

test stress-5.1 {a21oi_2 gives one point per state with every node and supply} -constraints {ngspice pdk} -body {
    set points [a21oi_points]
    set point [lindex $points 6]
    list [llength $points] [dict get $point pins] \
        [lsort [dict keys [dict get $point nodes]]] [lsort [dict keys [dict get $point supply]]]
} -result {8 {A1 1 A2 1 B1 0} {A1 A2 B1 VGND VNB VPB VPWR Y a_27_297 net_0_57_0_235 net_1_425_0_235} {VGND VNB VPB VPWR}}

# Stack of sky130_fd_sc_hd__a21oi_2 in its extraction (node order drain
# gate source bulk):
#   X5, X9  A1  between VPWR and a_27_297
#   X7, X8  A2  between a_27_297 and VPWR
#   X4, X6  B1  between Y and a_27_297
# The A1 and A2 pairs sit in parallel at VPWR, and the B1 pair below them
# drives Y. By Equation 3.6 a PMOS is stressed when its gate is low and
# every device between it and VPWR conducts:
#   A1 PMOS  P(A1=0)                         = 1 - 0.3             = 0.7
#   A2 PMOS  P(A2=0)                         = 1 - 0.5             = 0.5
#   B1 PMOS  P(B1=0) x P(A1=0 or A2=0)       = 0.2 x (1 - 0.3 x 0.5)
#                                            = 0.2 x 0.85          = 0.17
# With A1 = A2 = 1 and B1 = 0 the output is low and a_27_297 follows it
# down to about a threshold, so the B1 pair is not stressed in state 6.
test stress-5.2 {a21oi_2 stress fractions match Equation 3.6 by hand} -constraints {ngspice pdk} -body {
    set fractions [::wearchar::stress::fractions sky130_fd_sc_hd $a21oi [a21oi_points] \
        {A1 0.3 A2 0.5 B1 0.8}]
    dict map {name device} $fractions {format %.4f [dict get $device stress]}
} -result {X4 0.1700 X5 0.7000 X6 0.1700 X7 0.5000 X8 0.5000 X9 0.7000}

test stress-5.3 {a21oi_2 stressed states, A1 A2 B1 as bits from the top} -constraints {ngspice pdk} -body {
    set fractions [::wearchar::stress::fractions sky130_fd_sc_hd $a21oi [a21oi_points] \
        {A1 0.3 A2 0.5 B1 0.8}]
    dict map {name device} $fractions {dict get $device states}
} -result {X4 {0 2 4} X5 {0 1 2 3} X6 {0 2 4} X7 {0 1 4 5} X8 {0 1 4 5} X9 {0 1 2 3}}

test stress-5.4 {a21oi_2 in state 6 has B1 PMOS Vgs well short of the limit} -constraints {ngspice pdk} -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set device [lindex [dict get [::wearchar::kit::subckt $kit $a21oi] devices] 4]
    set vgs [::wearchar::stress::gate_source $device [dict get [lindex [a21oi_points] 6] nodes]]
    list [dict get $device name] [expr {$vgs > -1.0 && $vgs < 0}]
} -result {X4 1}

test stress-5.5 {inv_1 with p 0.3 gives 0.7} -constraints {ngspice pdk} -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set cell sky130_fd_sc_hd__inv_1
    set points [::wearchar::stress::operating_points $kit $cell \
        [::wearchar::stress::subckt_text $kit $cell] 25 [dict get $kit vdd] {{A 0} {A 1}}]
    set fractions [::wearchar::stress::fractions $kit $cell $points {A 0.3}]
    dict map {name device} $fractions {format %.4f [dict get $device stress]}
} -result {X1 0.7000}

file delete -force $work
cleanupTests
