# ---------------------------------------------------------------------------
# aged.tcl : aged libraries time the fresh mapping slower
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require wearchar

set out [file join $root build map]
if {[lindex $argv 0] eq "-out"} {
    if {[llength $argv] < 2} {
        puts "aged: -out needs a value"
        exit 1
    }
    set out [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 2} {
    puts "aged: name the fresh library and at least one aged library (tclsh sta/aged.tcl \[-out DIR\] FRESH AGED ...)"
    exit 1
}
set libraries [lmap path $argv {file normalize $path}]
set fresh [lindex $libraries 0]

# The netlist that synth/map.tcl mapped onto the fresh library is timed
# with every library, because ABC may map an aged library differently.
# It must come from this very file.
set dir [file join $out [file rootname [file tail $fresh]]]
set netlist [file join $dir mapped.v]
set copy [file join $dir library.lib]
if {![file exists $netlist] || ![file exists $copy]} {
    puts "aged: $dir: no mapped netlist of $fresh; run 'tclsh synth/map.tcl $fresh' first"
    exit 1
}
if {[catch {
    set same [expr {[::wearchar::read_file $copy] eq [::wearchar::read_file $fresh]}]
} message]} {
    puts "aged: [string map [list "wearchar: " ""] $message]"
    exit 1
}
if {!$same} {
    puts "aged: $netlist was mapped onto another version of $fresh; run 'tclsh synth/map.tcl $fresh' again"
    exit 1
}

# one corner: the same temperature and supply
set corner ""
foreach liberty $libraries {
    if {[catch {
        set attributes [dict get [::wearchar::liberty::read_header $liberty] attributes]
        set conditions [lmap key {nom_temperature nom_voltage} {
            if {![dict exists $attributes $key] || ![::wearchar::is_number [dict get $attributes $key]]} {
                ::wearchar::fail $liberty "no number for $key"
            }
            dict get $attributes $key
        }]
    } message]} {
        puts "aged: [string map [list "wearchar: " ""] $message]"
        exit 1
    }
    if {$corner eq ""} {
        set corner $conditions
    } elseif {[lindex $conditions 0] != [lindex $corner 0] || [lindex $conditions 1] != [lindex $corner 1]} {
        puts "aged: $liberty is at [join $conditions { C, }] V, the fresh library at [join $corner { C, }] V"
        exit 1
    }
}

# worst path of the one netlist with every library
set arrivals {}
foreach liberty $libraries {
    if {[catch {
        set top [dict get [::wearchar::synth::netlist $netlist] top]
        set worst [::wearchar::synth::worst [::wearchar::synth::parse_report \
                       [::wearchar::synth::sta $liberty $netlist $top]]]
    } message]} {
        puts "aged: [string map [list "wearchar: " ""] $message]"
        exit 1
    }
    lappend arrivals [dict get $worst arrival]
    puts [format "%-6s %s\n       worst path %s" [expr {[llength $arrivals] == 1 ? "fresh" : "aged"}] \
              $liberty [::wearchar::synth::describe $worst]]
}

set failed 0
set base [lindex $arrivals 0]
foreach liberty [lrange $libraries 1 end] arrival [lrange $arrivals 1 end] {
    set change [expr {100.0 * ($arrival - $base) / $base}]
    if {[::wearchar::synth::slower $base $arrival]} {
        puts [format "ok     %s: %.5f ns against %.5f ns fresh (%+.2f %%)" [file tail $liberty] $arrival $base $change]
    } else {
        puts [format "aged: %s: worst path %.5f ns is not slower than %.5f ns fresh (%+.2f %%)" \
                  [file tail $liberty] $arrival $base $change]
        incr failed
    }
}
puts "aged: [expr {[llength $libraries] - 1 - $failed}] of [expr {[llength $libraries] - 1}] aged libraries slower than fresh"
exit [expr {$failed > 0}]
