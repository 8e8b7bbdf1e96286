# ---------------------------------------------------------------------------
# paths.tcl : timed paths, OpenSTA against transistor-level ngspice
# ---------------------------------------------------------------------------

namespace eval ::wearchar::paths {
    variable bound_pct 10.0
}

# Structural Verilog: module name, ports, and instances {cell name pins}
# with pins a dict pin -> net, constants as 1'b0 and 1'b1.
proc ::wearchar::paths::verilog {path} {
    set text [::wearchar::read_file $path]
    regsub -all {//[^\n]*} $text {} text
    if {![regexp {module\s+(\w+)\s*\(([^)]*)\)\s*;} $text -> top ports]} {
        ::wearchar::fail $path "no module header"
    }
    set inputs {}
    set outputs {}
    foreach {-> direction names} [regexp -all -inline {(input|output)\s+([^;]+);} $text] {
        foreach name [split $names ,] {
            lappend [expr {$direction eq "input" ? "inputs" : "outputs"}] [string trim $name]
        }
    }
    set instances {}
    foreach {-> cell name body} [regexp -all -inline {(\w+)\s+(\w+)\s*\(\s*(\.[^;]*)\)\s*;} $text] {
        set pins [dict create]
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)\s]+)\s*\)} $body] {
            dict set pins $pin $net
        }
        lappend instances [dict create cell $cell name $name pins $pins]
    }
    if {![llength $instances]} {
        ::wearchar::fail $path "no cell instances"
    }
    return [dict create top $top inputs $inputs outputs $outputs instances $instances]
}

# Arrival times from OpenSTA; any warning or error while reading fails.
proc ::wearchar::paths::sta {liberty verilog top slew load} {
    set script [file join $::wearchar::root sta paths.tcl]
    set environment [list WEARCHAR_LIB $liberty WEARCHAR_VERILOG $verilog \
                         WEARCHAR_TOP $top WEARCHAR_SLEW $slew WEARCHAR_LOAD $load]
    foreach {name value} $environment {
        set ::env($name) $value
    }
    set status [catch {exec sta -no_init -exit $script 2>@1} output]
    return [parse_sta $output $status]
}

proc ::wearchar::paths::parse_sta {output status} {
    set arrivals [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(Warning|Error)} $line]} {
            ::wearchar::fail sta "$line"
        }
        if {[regexp {^arrival (rise|fall) (\S+)$} $line -> edge value]} {
            if {![::wearchar::is_number $value]} {
                ::wearchar::fail sta "arrival not a number: $line"
            }
            dict set arrivals $edge $value
        }
    }
    if {$status || [dict size $arrivals] != 2} {
        ::wearchar::fail sta "no arrival for both input edges:\n$output"
    }
    return $arrivals
}

# The chain in ngspice, with the written netlists of the corner.
proc ::wearchar::paths::spice {kit corner design netlists slew load header rundir} {
    set facts [::wearchar::lib::header_facts $header]
    set scale [dict get $facts units time]
    set capacitance [dict get $facts units cap]
    set thresholds [dict get $facts thresholds]
    set vdd [dict get $corner vdd]
    set plan [dict create units [dict get $facts units] thresholds $thresholds \
                  waveform [dict get $header driver_waveform]]
    lassign [::wearchar::deck::edge $plan $slew] times voltages

    # input edges: rise at 0.1 ns, fall at 5 ns
    set edges [list 0 0]
    foreach start {0.1e-9 5e-9} level {rise fall} {
        foreach time $times voltage $voltages {
            set value [expr {$level eq "rise" ? $voltage : 1.0 - $voltage}]
            lappend edges [format %.6e [expr {$start + $time}]] [format %.6g [expr {$value * $vdd}]]
        }
    }

    # instances, constants on the rails
    set instances {}
    set cells {}
    foreach instance [dict get $design instances] {
        set cell [dict get $instance cell]
        if {$cell ni $cells} {
            lappend cells $cell
        }
        set subckt [::wearchar::kit::subckt $kit $cell]
        set nodes {}
        foreach port [dict get $subckt ports] {
            if {$port in [dict get $kit power]} {
                lappend nodes [string tolower $port]
            } elseif {$port in [dict get $kit ground]} {
                lappend nodes [string tolower $port]
            } elseif {[dict exists $instance pins $port]} {
                set net [dict get $instance pins $port]
                switch -- $net {
                    1'b1 { set net [string tolower [lindex [dict get $kit power] 0]] }
                    1'b0 { set net [string tolower [lindex [dict get $kit ground] 0]] }
                }
                lappend nodes $net
            } else {
                ::wearchar::fail [dict get $instance name] "port $port of $cell not connected"
            }
        }
        lappend instances "x[dict get $instance name] [join $nodes { }] $cell"
    }
    set includes [lmap cell $cells {
        if {![dict exists $netlists $cell]} {
            ::wearchar::fail $cell "no written netlist for corner [dict get $corner name]"
        }
        format ".include \"%s\"" [file normalize [dict get $netlists $cell]]
    }]
    set supplies {}
    foreach rail [dict get $kit power] {
        lappend supplies "vsupply_$rail [string tolower $rail] 0 {vdd}"
    }
    foreach rail [dict get $kit ground] {
        lappend supplies "vsupply_$rail [string tolower $rail] 0 0"
    }

    # output edge after the input rise, from the chain's inversions
    set input [lindex [dict get $design inputs] 0]
    set output [lindex [dict get $design outputs] 0]
    set map [list @TOP@ [dict get $design top] @CORNER@ [dict get $corner name] \
        @MODELS@ [dict get $kit models] @PROCESS@ [dict get $kit process] \
        @INCLUDES@ [join $includes \n] @VDD@ $vdd @TEMP@ [dict get $corner temp] \
        @SUPPLIES@ [join $supplies \n] @INPUT@ $input @EDGES@ [join $edges { }] \
        @INSTANCES@ [join $instances \n] @OUTPUT@ $output \
        @LOAD@ [format %.6e [expr {$load * $capacitance}]] @STOP@ 10n \
        @IN_RISE@ [expr {[dict get $thresholds in_rise] / 100.0 * $vdd}] \
        @IN_FALL@ [expr {[dict get $thresholds in_fall] / 100.0 * $vdd}]]
    set results [dict create]
    foreach first {rise fall} second {fall rise} {
        set out_first [expr {[dict get $thresholds out_$first] / 100.0 * $vdd}]
        set out_second [expr {[dict get $thresholds out_$second] / 100.0 * $vdd}]
        set deck [file join $rundir chain_$first.sp]
        file mkdir $rundir
        ::wearchar::write_file $deck [string map [concat $map [list @FIRST@ $first @SECOND@ $second \
            @OUT_FIRST@ $out_first @OUT_SECOND@ $out_second]] \
            [::wearchar::read_file [file join $::wearchar::root decks chain.sp]]]
        catch {exec ngspice -b $deck 2>@1} log
        set found 1
        foreach name {delay_rise delay_fall} {
            if {![regexp "\\m$name\\s*=\\s*(\\S+)" $log -> value] || ![::wearchar::is_number $value]} {
                set found 0
            }
        }
        if {$found} {
            regexp {\mdelay_rise\s*=\s*(\S+)} $log -> rise
            regexp {\mdelay_fall\s*=\s*(\S+)} $log -> fall
            dict set results $first [dict create rise [expr {$rise / $scale}] fall [expr {$fall / $scale}]]
        }
    }
    # the sense of the chain is the one whose output crosses after each edge
    foreach sense {fall rise} {
        if {[dict exists $results $sense]} {
            return [dict get $results $sense]
        }
    }
    ::wearchar::fail [dict get $design top] "ngspice measured no path delay (decks in $rundir)"
}

# Error of one edge against its bound; returns dict error_pct pass.
proc ::wearchar::paths::compare {sta spice} {
    variable bound_pct
    if {$spice == 0} {
        ::wearchar::fail paths "ngspice delay is zero"
    }
    set error [expr {100.0 * abs($sta - $spice) / abs($spice)}]
    dict create error_pct $error pass [expr {$error <= $bound_pct}]
}

proc ::wearchar::cmd_paths {args} {
    set settings [options paths $args {-corner "" -kit sky130_fd_sc_hd -out build/lib
        -verilog tests/cases/chain.v -slew 0.05 -load 0.01 -work ""}]
    set name [dict get $settings -corner]
    if {$name eq ""} {
        usage -corner "needs a corner name"
    }
    set kit [kit::load [dict get $settings -kit]]
    set kitname [dict get $kit name]
    set corner [lib::corner $name $kit]
    set dir [file join [dict get $settings -out] $kitname $name]
    set liberty [file join $dir wearchar_${kitname}__$name.lib]
    if {![file exists $liberty]} {
        fail $liberty "no library for corner $name; run 'wearchar lib' first"
    }
    set design [paths::verilog [dict get $settings -verilog]]
    set netlists [dict create]
    foreach instance [dict get $design instances] {
        dict set netlists [dict get $instance cell] [file join $dir [dict get $instance cell].sp]
    }
    foreach {option} {-slew -load} {
        if {![is_number [dict get $settings $option]] || [dict get $settings $option] <= 0} {
            usage $option "needs a positive number"
        }
    }
    set header [liberty::read_header [lindex [dict get $kit liberty_typical] 0]]
    set arrivals [paths::sta $liberty [file normalize [dict get $settings -verilog]] \
                      [dict get $design top] [dict get $settings -slew] [dict get $settings -load]]
    set spice [paths::spice $kit $corner $design $netlists [dict get $settings -slew] \
                   [dict get $settings -load] $header [file join build runs paths $kitname $name]]

    set lines [list "timed path [dict get $design top], $kitname $name, bound $paths::bound_pct %"]
    set misses 0
    foreach edge {rise fall} {
        set result [paths::compare [dict get $arrivals $edge] [dict get $spice $edge]]
        set verdict [expr {[dict get $result pass] ? "ok  " : "MISS"}]
        if {![dict get $result pass]} {
            incr misses
        }
        lappend lines [format "%s input %s: OpenSTA %.5f, ngspice %.5f, error %.2f %%" $verdict $edge \
            [dict get $arrivals $edge] [dict get $spice $edge] [dict get $result error_pct]]
    }
    set report [join $lines \n]
    if {$misses} {
        return -code error -errorcode {WEARCHAR FAIL paths} "$report\nwearchar: paths: $misses edges miss the bound"
    }
    return $report
}
