# ---------------------------------------------------------------------------
# paths.test : timed-path comparison and its inputs
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
testConstraint sta [expr {[auto_execok sta] ne ""}]

test paths-1.1 {an error of 9.99 % passes and 10.01 % fails} -body {
    list [dict get [::wearchar::paths::compare 1.0999 1.0] pass] \
         [dict get [::wearchar::paths::compare 1.1001 1.0] pass] \
         [dict get [::wearchar::paths::compare 0.9001 1.0] pass] \
         [dict get [::wearchar::paths::compare 0.8999 1.0] pass]
} -result {1 0 1 0}

test paths-1.2 {a zero ngspice delay cannot be judged} -body {
    ::wearchar::paths::compare 0.1 0.0
} -returnCodes error -match glob -result {*ngspice delay is zero*}

set units " time 1ns\n capacitance 1pF\n resistance 1kohm\n"

test paths-2.1 {OpenSTA output with its units and both arrivals} -body {
    ::wearchar::paths::parse_sta "OpenSTA 3.1.0\n$units\narrival rise 0.271488\narrival fall 0.189145\n" 0
} -result {rise 0.271488 fall 0.189145}

test paths-2.2 {an OpenSTA warning fails} -body {
    ::wearchar::paths::parse_sta "Warning: x.lib line 3, unknown attribute\narrival rise 0.2\narrival fall 0.1\n" 0
} -returnCodes error -match glob -result {*Warning: x.lib line 3*}

test paths-2.3 {a missing arrival fails} -body {
    ::wearchar::paths::parse_sta "arrival rise 0.2\n" 0
} -returnCodes error -match glob -result {*no arrival for both input edges*}

test paths-2.4 {a garbled arrival fails} -body {
    ::wearchar::paths::parse_sta "arrival rise 0.2x\narrival fall 0.1\n" 0
} -returnCodes error -match glob -result {*arrival not a number*}

test paths-2.5 {a failed OpenSTA run fails even with arrivals printed} -body {
    ::wearchar::paths::parse_sta "arrival rise 0.2\narrival fall 0.1\n" 1
} -returnCodes error -match glob -result {*no arrival*}

test paths-2.6 {arrivals without the units report fail} -body {
    ::wearchar::paths::parse_sta "arrival rise 0.2\narrival fall 0.1\n" 0
} -returnCodes error -match glob -result {wearchar: sta: no report of its units as ns and pF:*}

test paths-2.7 {arrivals reported in ps fail} -body {
    ::wearchar::paths::parse_sta " time 1ps\n capacitance 1pF\narrival rise 200\narrival fall 100\n" 0
} -returnCodes error -match glob -result {wearchar: sta: no report of its units as ns and pF:*}

test paths-2.8 {the chain timed with the sample and with its ps copy: the same arrivals in ns} -constraints sta -body {
    lassign [lmap liberty [list [file join $::repo_root doc samples wearchar_sky130_fd_sc_hd__cabin_end_hot.lib] \
                                [file join $::tests_dir cases sample_cabin_end_hot_ps.lib]] {
        ::wearchar::paths::sta $liberty [file join $::tests_dir cases chain.v] chain 0.05 0.01
    }] ns ps
    list [expr {$ns eq $ps}] [dict keys $ns] [expr {[dict get $ns rise] > 0.1 && [dict get $ns rise] < 1.0}] \
         [expr {[dict get $ns fall] > 0.1 && [dict get $ns fall] < 1.0}]
} -result {1 {rise fall} 1 1}

test paths-3.1 {the committed chain parses with constants and a tie cell} -body {
    set design [::wearchar::paths::verilog [file join $::tests_dir cases chain.v]]
    list [dict get $design top] [dict get $design inputs] [dict get $design outputs] \
         [dict get [lindex [dict get $design instances] 0] pins] \
         [dict get [lindex [dict get $design instances] 5] pins]
} -result {chain in out {HI one LO zero} {A1 n4 A2 1'b1 B1 1'b0 Y n5}}

test paths-3.2 {a file with no module fails} -setup {
    set path [file join [::tcltest::temporaryDirectory] paths_nomodule.v]
    set channel [open $path w]
    puts $channel "wire a;"
    close $channel
} -body {
    ::wearchar::paths::verilog $path
} -returnCodes error -match glob -result {*no module header*}

test paths-3.3 {a missing Verilog file fails} -body {
    ::wearchar::paths::verilog [file join $::tests_dir cases no_such_chain.v]
} -returnCodes error -match glob -result {*not readable*}

# ---------------------------------------------------------------------------
# Mapped paths
# ---------------------------------------------------------------------------

set mapping [file join $::tests_dir cases mapping_fresh_hot.lib]

test paths-4.1 {node names lose brackets, clash by case only with a number, constants stay out} -body {
    ::wearchar::paths::node_names {a[0] A[0] _0_ 1'b0 sum[3] a[0]}
} -result {{a[0]} a_0_ {A[0]} A_0__2 _0_ n_0_ {sum[3]} sum_3_}

test paths-4.2 {side states that sensitise a pin for the edges asked, all of them in order} -body {
    list [::wearchar::paths::side_states {!(A&B)} A fall rise u1] \
         [::wearchar::paths::side_states {!((A1&A2)|B1)} B1 fall rise u2] \
         [::wearchar::paths::side_states {(A&!B)|(!A&B)} A rise fall u3] \
         [::wearchar::paths::side_states {(A&!B)|(!A&B)} A rise rise u3]
} -result {{{B 1}} {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}} {{B 1}} {{B 0}}}

test paths-4.3 {an edge the function cannot give fails, naming the instance} -body {
    ::wearchar::paths::side_states {(A)} A rise fall {u4 (sky130_fd_sc_hd__buf_1)}
} -returnCodes error -result {wearchar: u4 (sky130_fd_sc_hd__buf_1): no side state of (A) takes a rise on A to a fall}

test paths-4.4 {a pin outside the function fails} -body {
    ::wearchar::paths::side_states {!A} B rise fall u5
} -returnCodes error -result {wearchar: u5: pin B does not reach the output (function !A)}

# a rising a through _1_, _2_ and _3_ to y
proc reconvergent_path {{second _2_}} {
    set points {}
    foreach {pin edge cell} [list a rise in _1_/A rise inv _1_/Y fall inv ${second}/A fall nand \
                                 ${second}/Y rise nand _3_/A rise inv _3_/Y fall inv y fall out] {
        set cell [dict get {in in out out inv sky130_fd_sc_hd__inv_1 nand sky130_fd_sc_hd__nand2_1} $cell]
        lappend points [dict create pin $pin edge $edge arrival 0 slew 0.05 cap 0.001 cell $cell]
    }
    dict create start a end y arrival 0.2 points $points
}

test paths-4.5 {the chain of a path ties side inputs, copies the other pins on its nets, loads its port nets} -body {
    set netlist [::wearchar::synth::netlist [file join $::tests_dir cases mapped_reconvergent.v]]
    set chain [::wearchar::paths::chain_of $netlist [reconvergent_path] \
                   [::wearchar::synth::library_cells $mapping] 0.01]
    list [dict get $chain from] [dict get $chain to] [dict get $chain through] [dict get $chain cells] \
         {*}[dict get $chain designs]
} -result {a y {_1_/A _2_/A _3_/A} {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1} {top reconvergent_path inputs a outputs y instances {{cell sky130_fd_sc_hd__inv_1 name _1_ pins {A a Y w}} {cell sky130_fd_sc_hd__nand2_1 name _2_ pins {A w B 1'b1 Y n_0_}} {cell sky130_fd_sc_hd__inv_1 name _3_ pins {A n_0_ Y y}} {cell sky130_fd_sc_hd__nand2_1 name load1 pins {A 1'b0 B a Y open_load1_Y}} {cell sky130_fd_sc_hd__nor2_1 name load2 pins {A w B 1'b0 Y open_load2_Y}}} loads {w 0.01}}}

test paths-4.6 {a path whose pins do not follow the netlist fails, naming the pin} -body {
    set netlist [::wearchar::synth::netlist [file join $::tests_dir cases mapped_reconvergent.v]]
    ::wearchar::paths::chain_of $netlist [reconvergent_path _4_] [::wearchar::synth::library_cells $mapping] 0.01
} -returnCodes error -result {wearchar: path: _3_/A is not on net z}

test paths-4.7 {a path that does not start at a port fails} -body {
    set path [reconvergent_path]
    dict set path points [lrange [dict get $path points] 1 end]
    ::wearchar::paths::chain_of {} $path {} 0.01
} -returnCodes error -result {wearchar: path: not a port-to-port path of cell input and output pairs}

test paths-4.8 {a path through a pin the library cell lacks fails, naming the instance} -body {
    set netlist [::wearchar::synth::netlist [file join $::tests_dir cases mapped_reconvergent.v]]
    set path [reconvergent_path]
    set points [dict get $path points]
    lset points 1 [dict replace [lindex $points 1] pin _1_/B]
    dict set path points $points
    ::wearchar::paths::chain_of $netlist $path [::wearchar::synth::library_cells $mapping] 0.01
} -returnCodes error -result {wearchar: path: _1_ (sky130_fd_sc_hd__inv_1) has no input B or output Y in the library}

# three states of the a21oi B1 arc, each with its own chain
proc a21oi_path {} {
    set points {}
    foreach {pin edge cell} {b fall in _1_/B1 fall aoi _1_/Y rise aoi y rise out} {
        set cell [dict get {in in out out aoi sky130_fd_sc_hd__a21oi_2} $cell]
        lappend points [dict create pin $pin edge $edge arrival 0 slew 0.05 cap 0.001 cell $cell]
    }
    dict create start b end y arrival 0.1 points $points
}
set a21oi_netlist [dict create top one ports {a {direction input msb {} lsb {}} b {direction input msb {} lsb {}} \
    y {direction output msb {} lsb {}}} instances {{cell sky130_fd_sc_hd__a21oi_2 name _1_ pins {A1 a A2 a B1 b Y y}}}]
set a21oi_cells {sky130_fd_sc_hd__a21oi_2 {inputs {A1 A2 B1} outputs {Y {(!A1&!B1) | (!A2&!B1)}}}}

test paths-4.9 {a path cell with three sensitising states gives three chains} -body {
    set chain [::wearchar::paths::chain_of $a21oi_netlist [a21oi_path] $a21oi_cells 0.01]
    lmap design [dict get $chain designs] {
        dict get [lindex [dict get $design instances] 0] pins
    }
} -result {{B1 b A1 1'b0 A2 1'b0 Y y} {B1 b A1 1'b0 A2 1'b1 Y y} {B1 b A1 1'b1 A2 1'b0 Y y}}

test paths-4.10 {more combinations than the limit fail, naming the count} -body {
    ::wearchar::paths::chain_of $a21oi_netlist [a21oi_path] $a21oi_cells 0.01 2
} -returnCodes error -result {wearchar: path: 3 combinations of side states; at most 2 are simulated}

test paths-4.11 {delays count only between zero and the edge spacing of 4.9 ns} -body {
    list [dict map {edge value} [::wearchar::paths::delays "delay_rise = 1.5e-10\ndelay_fall = 4.899e-09\n" 1e-9] {
              format %.6g $value}] \
         [::wearchar::paths::delays "delay_rise = 1.5e-10\ndelay_fall = 4.901e-09\n" 1e-9] \
         [::wearchar::paths::delays "delay_rise = -1.0e-12\ndelay_fall = 2.0e-10\n" 1e-9] \
         [::wearchar::paths::delays "delay_rise = failed\ndelay_fall = 2.0e-10\n" 1e-9] \
         [::wearchar::paths::delays "delay_fall = 2.0e-10\n" 1e-9]
} -result {{rise 0.15 fall 4.899} {} {} {} {}}

test paths-4.12 {the slowest of each edge is taken over the chains, in either order} -body {
    list [::wearchar::paths::slowest {{rise 0.31 fall 0.20} {rise 0.30 fall 0.21}}] \
         [::wearchar::paths::slowest {{rise 0.30 fall 0.21} {rise 0.31 fall 0.20}}] \
         [::wearchar::paths::slowest {{rise 0.30 fall 0.21}}]
} -result {{rise 0.31 fall 0.21} {rise 0.31 fall 0.21} {rise 0.30 fall 0.21}}

test paths-4.13 {no chain fails} -body {
    ::wearchar::paths::slowest {}
} -returnCodes error -result {wearchar: paths: no chain delays to take the slowest of}

# Two inverters do not invert: only the deck whose output rises after the
# input rise measures both delays between the edges. inv_1 is simulated
# from its extraction in this file's own work area.
set kit [::wearchar::kit::load sky130_fd_sc_hd]
set work [scratch_work paths]
if {[testConstraint pdk]} {
    wearchar cells sky130_fd_sc_hd__inv_1
}
set twice {top twice inputs in outputs out instances {
    {cell sky130_fd_sc_hd__inv_1 name u1 pins {A in Y mid}}
    {cell sky130_fd_sc_hd__inv_1 name u2 pins {A mid Y out}}}}
set sense_dir [file join [::tcltest::temporaryDirectory] paths-sense]

proc two_inverters {senses} {
    set kit $::kit
    file mkdir $::sense_dir
    set netlist [::wearchar::write_file [file join $::sense_dir inv_1.sp] [::wearchar::netlist::plain $kit sky130_fd_sc_hd__inv_1]]
    set header [::wearchar::liberty::read_header [lindex [dict get $kit liberty_typical] 0]]
    ::wearchar::paths::spice $kit [::wearchar::lib::corner fresh_typ $kit] [list $::twice] \
        [dict create sky130_fd_sc_hd__inv_1 $netlist] 0.05 0.01 $header $::sense_dir $senses
}

test paths-5.1 {a chain that does not invert is measured in its own sense} -constraints {ngspice pdk} -body {
    set delays [lindex [two_inverters {rise fall}] 0]
    list [dict keys $delays] [expr {[dict get $delays rise] > 0.02 && [dict get $delays rise] < 0.5}] \
         [expr {[dict get $delays fall] > 0.02 && [dict get $delays fall] < 0.5}]
} -result {{rise fall} 1 1}

test paths-5.2 {the sense given, the same delays from its deck alone} -constraints {ngspice pdk} -body {
    expr {[lindex [two_inverters rise] 0] eq $delays}
} -result 1

test paths-5.3 {the wrong sense given measures no delay and fails} -constraints {ngspice pdk} -body {
    two_inverters fall
} -returnCodes error -match glob -result {wearchar: twice: ngspice measured no path delay (decks in *paths-sense)}

test paths-5.4 {an ngspice that prints both delays and exits 1 fails the chain, naming its status} -constraints pdk -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $::tests_dir cases stand_in_ngspice_exit1]:$path
} -body {
    two_inverters rise
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -match glob -result {wearchar: */paths-sense/chain_rise.sp: ngspice exit status 1; its output ends:
    Circuit: stand-in for tests (-b */paths-sense/chain_rise.sp)
    delay_rise          =  1.052340e-10 *
    delay_fall          =  8.913200e-11 *}

test paths-5.5 {decks from a header in ps are those from the header in ns} -constraints pdk -body {
    set texts {}
    foreach liberty [list [file join $::repo_root doc samples wearchar_sky130_fd_sc_hd__cabin_end_hot.lib] \
                         [file join $::tests_dir cases sample_cabin_end_hot_ps.lib]] {
        set dir [file join $::sense_dir [file rootname [file tail $liberty]]]
        set decks [::wearchar::paths::decks $kit [::wearchar::lib::corner fresh_typ $kit] $twice \
                       [dict create sky130_fd_sc_hd__inv_1 [file join $::sense_dir inv_1.sp]] 0.05 0.01 \
                       [::wearchar::liberty::read_header $liberty] $dir]
        lappend texts [lmap {sense deck} $decks {string map [list $dir DIR] [::wearchar::read_file $deck]}]
    }
    list [llength [lindex $texts 0]] [expr {[lindex $texts 0] eq [lindex $texts 1]}] \
         [regexp -inline {pwl\([^)]*\)} [lindex $texts 0 0]]
} -result {2 1 {{pwl(0 0 1.000000e-10 0 1.416667e-10 0.9 1.833334e-10 1.8 5.000000e-09 1.8 5.041667e-09 0.9 5.083333e-09 0)}}}

file delete -force $sense_dir $work

cleanupTests
