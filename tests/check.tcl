# ---------------------------------------------------------------------------
# check.tcl : stages of make check, timed, with one closing line
# ---------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set cells {
    sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__a21oi_2
    sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__conb_1
}
set corners {fresh_typ cabin_end_hot cabin_end_hot_powerlaw}
set libraries {fresh_typ fresh_hot cabin_end_hot cabin_end_hot_powerlaw}
set wearchar [list tclsh [file join $root bin wearchar]]

# stage name, command
set stages [list \
    "unit tests"        [list tclsh tests/all.tcl] \
    "aged point"        [list tclsh tests/aged_point.tcl] \
    "CET point"         [list tclsh tests/cet_point.tcl] \
    "cells"             [list {*}$wearchar cells {*}$cells] \
    "shift"             [list {*}$wearchar shift -method {powerlaw cet} -mission cabin] \
    "characterisation"  [list {*}$wearchar lib -corner $corners] \
]
proc liberty_of {library} {
    format build/lib/sky130_fd_sc_hd/%s/wearchar_sky130_fd_sc_hd__%s.lib $library $library
}
set sdfs {}
foreach library $libraries {
    lappend stages "mapping $library" [list tclsh synth/map.tcl [liberty_of $library]]
    set mapped build/map/[file rootname [file tail [liberty_of $library]]]
    lappend sdfs -sdf $mapped/mapped.sdf $mapped/mapped.v [liberty_of $library]
}
lappend stages \
    "aged worst path"   [list tclsh sta/aged.tcl [liberty_of fresh_hot] [liberty_of cabin_end_hot] \
                            [liberty_of cabin_end_hot_powerlaw]] \
    "SDF reads"         [list tclsh sta/read_all.tcl {*}$sdfs]
foreach library $libraries {
    lappend stages "unseen points $library" [list {*}$wearchar verify -corner $library]
}
foreach library $libraries {
    lappend stages "timed paths $library" [list {*}$wearchar paths -corner $library]
}
lappend stages \
    "OpenSTA reads"     [list tclsh sta/read_all.tcl {*}[lmap library $libraries {liberty_of $library}]] \
    "pending list"      [list tclsh tests/pending.tcl signoff/pending] \
    "signoff"           [list signoff run signoff/sky130.toml]

set passed 0
set failed 0
set unit ""
set summary {}
foreach {name command} $stages {
    puts "=== $name: [join $command { }]"
    flush stdout
    set start [clock milliseconds]
    set output [file join build check [string map {{ } _} $name].out]
    file mkdir [file dirname $output]
    set status [catch {exec {*}$command |& tee $output >@stdout} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set channel [open $output]
    set text [read $channel]
    close $channel

    # the unit tests' own count joins the total
    if {$name eq "unit tests" && [regexp {(\d+) passed, (\d+) failed} $text -> unit_passed unit_failed]} {
        set unit "$unit_passed passed, $unit_failed failed"
    }

    # signoff passes with PASS or OPEN (every failure pending)
    if {$name eq "signoff"} {
        set last [lindex [split [string trim $text] \n] end]
        set status [expr {![string match "SIGNOFF PASS*" $last] && ![string match "SIGNOFF OPEN*" $last]}]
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
