# ---------------------------------------------------------------------------
# map.tcl : Yosys mapping gate, worst path and SDF per library
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require wearchar

set design [file join $root tests cases adder4.v]
set out    [file join $root build map]
set libraries {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -- $word {
        -design - -out {
            if {![llength $argv]} {
                puts "map: $word needs a value"
                exit 1
            }
            set argv [lassign $argv value]
            set [string range $word 1 end] $value
        }
        default {
            if {[string match -* $word]} {
                puts "map: unknown option $word; accepted: -design, -out"
                exit 1
            }
            lappend libraries [file normalize $word]
        }
    }
}
set out [file normalize $out]
if {![llength $libraries]} {
    puts "map: name at least one Liberty file (tclsh synth/map.tcl \[-design FILE.v\] \[-out DIR\] LIBERTY ...)"
    exit 1
}

# one folder per library file name
set folders [dict create]
foreach liberty $libraries {
    set name [file rootname [file tail $liberty]]
    if {[dict exists $folders $name]} {
        puts "map: two libraries named $name ([dict get $folders $name], $liberty)"
        exit 1
    }
    dict set folders $name $liberty
}

set failed 0
foreach liberty $libraries {
    set dir [file join $out [file rootname [file tail $liberty]]]
    if {[catch {
        set mapped [::wearchar::synth::map $liberty $design $dir]
        set sdf [file join $dir mapped.sdf]
        set report [::wearchar::synth::sta $liberty [dict get $mapped netlist] [dict get $mapped top] $sdf]
        set worst [::wearchar::synth::worst [::wearchar::synth::parse_report $report]]
    } message]} {
        puts "map: [string map [list "wearchar: " ""] $message]"
        incr failed
        continue
    }

    set counts [lmap {cell count} [dict get $mapped counts] {string cat $cell " " $count}]
    puts "ok    $liberty"
    puts "      [dict get $mapped total] cells: [join $counts {, }]"
    puts "      worst path [::wearchar::synth::describe $worst]"
    puts "      netlist [dict get $mapped netlist], SDF $sdf"
}
puts "map: [expr {[llength $libraries] - $failed}] of [llength $libraries] libraries mapped without warning or error"
exit [expr {$failed > 0}]
