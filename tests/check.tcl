# ---------------------------------------------------------------------------
# check.tcl : stages of make check, timed, with one closing line
# ---------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here stage.tcl]
cd $root

# The CI sample runs on every landing. The study set adds the power-law
# and logmsa corners, whose decks step fresh, powerlaw, logmsa and cet in
# one ngspice session, and the study cells with binate arcs, two outputs
# and a large drive. Its shifts take the study's input probabilities.
set set [expr {$argc ? [lindex $argv 0] : "ci"}]
switch -- $set {
    ci {
        set corners   {fresh_typ cabin_end_hot}
        set libraries {fresh_typ fresh_hot cabin_end_hot}
        set methods   {cet}
        set prob      {}
        set config    signoff/sky130.toml
        set cells {
            sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__a21oi_2
            sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__conb_1
        }
    }
    study {
        set corners   {fresh_typ cabin_end_hot cabin_end_hot_powerlaw cabin_end_hot_logmsa}
        set libraries {fresh_typ fresh_hot cabin_end_hot cabin_end_hot_powerlaw cabin_end_hot_logmsa}
        set methods   {powerlaw logmsa cet}
        set prob      {A1 0.3 B1 0.8}
        set config    signoff/sky130_study.toml
        set cells {
            sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__a21oi_2
            sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__conb_1
            sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__o211ai_4
        }
    }
    default {
        puts stderr "check.tcl: unknown set '$set'; accepted: ci, study"
        exit 2
    }
}
set wearchar [list tclsh [file join $root bin wearchar]]

# stage name, command
proc liberty_of {library} {
    format build/lib/sky130_fd_sc_hd/%s/wearchar_sky130_fd_sc_hd__%s.lib $library $library
}
set stages {}
if {$set eq "ci"} {
    lappend stages \
        "unit tests"        [list tclsh tests/all.tcl] \
        "aged point"        [list tclsh tests/aged_point.tcl] \
        "CET point"         [list tclsh tests/cet_point.tcl]
}
lappend stages \
    "cells"             [list {*}$wearchar cells {*}$cells] \
    "shift"             [list {*}$wearchar shift -method $methods -mission cabin -prob $prob] \
    "characterisation"  [list {*}$wearchar lib -corner $corners]

# Yosys mapping and SDF of every library; the aged libraries time the
# fresh mapping at the same temperature
set sdfs {}
foreach library $libraries {
    lappend stages "mapping $library" [list tclsh synth/map.tcl [liberty_of $library]]
    set mapped build/map/[file rootname [file tail [liberty_of $library]]]
    lappend sdfs -sdf $mapped/mapped.sdf $mapped/mapped.v [liberty_of $library]
}
set aged [lmap library $libraries {
    if {![string match cabin_end_hot* $library]} continue
    liberty_of $library
}]
lappend stages \
    "aged worst path"   [list tclsh sta/aged.tcl [liberty_of fresh_hot] {*}$aged] \
    "SDF reads"         [list tclsh sta/read_all.tcl {*}$sdfs]

foreach library $libraries {
    lappend stages "unseen points $library" [list {*}$wearchar verify -corner $library]
}
foreach library $libraries {
    lappend stages "timed paths $library" [list {*}$wearchar paths -corner $library]
}

# the study cells' own chain: both senses of a select, two outputs
if {$set eq "study"} {
    foreach library $libraries {
        lappend stages "study chain $library" \
            [list {*}$wearchar paths -corner $library -verilog tests/cases/chain_study.v -design ""]
    }
}
lappend stages \
    "OpenSTA reads"     [list tclsh sta/read_all.tcl {*}[lmap library $libraries {liberty_of $library}]]
if {$set eq "study"} {
    foreach library [lrange $corners 1 end] {
        lappend stages "delay shifts $library" [list {*}$wearchar delays -corner $library]
    }
}
lappend stages \
    "pending list"      [list tclsh tests/pending.tcl signoff/pending] \
    "signoff"           [list signoff run $config]

set passed 0
set failed 0
set unit ""
set summary {}
foreach {name command} $stages {
    puts "=== $name: [join $command { }]"
    flush stdout
    set start [clock milliseconds]
    set output [file join build check [string map {{ } _} $name].out]
    lassign [run_stage $name $command $output] status text
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # the unit tests' own count joins the total
    if {$name eq "unit tests" && [regexp {(\d+) passed, (\d+) failed} $text -> unit_passed unit_failed]} {
        set unit "$unit_passed passed, $unit_failed failed"
    }
    set verdict [expr {$status ? "FAIL" : "pass"}]
    if {$status} {
        incr failed
    } else {
        incr passed
    }
    lappend summary [format "%-34s %-4s %8.1f s" $name $verdict $seconds]
}

puts "\n=== pending list (signoff/pending)"
puts [string trim [read [set channel [open signoff/pending]]]]
close $channel

puts "\n=== stages"
puts [join $summary \n]
if {$unit ne ""} {
    puts "unit tests: $unit"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
