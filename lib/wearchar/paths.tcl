# ---------------------------------------------------------------------------
# paths.tcl : timed paths, OpenSTA against transistor-level ngspice
# ---------------------------------------------------------------------------

namespace eval ::wearchar::paths {
    variable bound_pct 10.0
    # slews, loads and delays in OpenSTA's command units (s and F per unit)
    variable time_unit 1e-9
    variable load_unit 1e-12
    # output, close result and count of the ngspice runs in flight
    variable output
    variable closed
    variable ended 0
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
# from, to and through name one path; the defaults time the chain's in to out.
proc ::wearchar::paths::sta {liberty verilog top slew load {from in} {to out} {through {}}} {
    set script [file join $::wearchar::root sta paths.tcl]
    set environment [list WEARCHAR_LIB=$liberty WEARCHAR_VERILOG=$verilog WEARCHAR_TOP=$top \
                         WEARCHAR_SLEW=$slew WEARCHAR_LOAD=$load WEARCHAR_FROM=$from \
                         WEARCHAR_TO=$to WEARCHAR_THROUGH=$through]
    lassign [::wearchar::run_tool $verilog sta env {*}$environment sta -no_init -exit $script] status output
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
    if {![::wearchar::synth::in_ns_pf $output]} {
        ::wearchar::fail sta "no report of its units as ns and pF:\n$output"
    }
    return $arrivals
}

# Decks of one chain, one per output sense named in senses (the output
# edge that follows the input rise), with the written netlists of the
# corner, slew in ns and loads in pF. Returns a list of sense and deck path.
proc ::wearchar::paths::decks {kit corner design netlists slew load header rundir {senses {rise fall}}} {
    variable time_unit
    variable load_unit
    set facts [::wearchar::lib::header_facts $header]
    set capacitance $load_unit
    set thresholds [dict get $facts thresholds]
    set vdd [dict get $corner vdd]
    set plan [dict create units [dict get $facts units] thresholds $thresholds \
                  waveform [dict get $header driver_waveform]]

    # the driver waveform is indexed in the header's time unit
    set header_slew [expr {$slew * $time_unit / [dict get $facts units time]}]
    lassign [::wearchar::deck::edge $plan $header_slew] times voltages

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
        set subckt [::wearchar::kit::schematic $kit $cell]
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

    # port loads on nets inside the path
    set number 0
    if {[dict exists $design loads]} {
        foreach {net value} [dict get $design loads] {
            lappend instances [format "cport%d %s 0 %.6e" [incr number] $net [expr {$value * $capacitance}]]
        }
    }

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
    set template [::wearchar::read_file [file join $::wearchar::root decks chain.sp]]
    file mkdir $rundir
    set decks {}
    foreach first $senses {
        set second [expr {$first eq "rise" ? "fall" : "rise"}]
        set deck [file join $rundir chain_$first.sp]
        ::wearchar::write_file $deck [string map [concat $map [list @FIRST@ $first @SECOND@ $second \
            @OUT_FIRST@ [expr {[dict get $thresholds out_$first] / 100.0 * $vdd}] \
            @OUT_SECOND@ [expr {[dict get $thresholds out_$second] / 100.0 * $vdd}]]] $template]
        lappend decks $first $deck
    }
    return $decks
}

# Runs decks in ngspice, WEARCHAR_JOBS at a time; returns dict deck -> log.
# A deck whose ngspice exits with an error fails, whatever it printed.
proc ::wearchar::paths::run {decks} {
    variable output
    variable closed
    variable ended
    array unset output
    array unset closed
    set ended 0
    set jobs [::wearchar::lib::jobs]
    set queue $decks
    set started 0
    while {$ended < [llength $decks]} {
        while {$started - $ended < $jobs && [llength $queue]} {
            set queue [lassign $queue deck]
            set output($deck) ""
            set channel [open |[concat [::wearchar::limited ngspice -b $deck] [list 2>@1]] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::wearchar::paths::drain $channel $deck]
            incr started
        }
        vwait ::wearchar::paths::ended
    }
    set logs [dict create]
    foreach deck $decks {
        lassign $closed($deck) message options
        set status [::wearchar::tool_status $deck ngspice $options $message]
        if {$status} {
            set tail [lrange [split [string trim $output($deck)] \n] end-2 end]
            ::wearchar::fail $deck "ngspice exit status $status; its output ends:\n    [join $tail "\n    "]"
        }
        dict set logs $deck $output($deck)
    }
    return $logs
}

proc ::wearchar::paths::drain {channel deck} {
    variable output
    variable closed
    variable ended
    append output($deck) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        fconfigure $channel -blocking 1
        catch {close $channel} message options
        set closed($deck) [list $message $options]
        incr ended
    }
}

# Both delays of one deck in units of scale seconds, or nothing. A delay
# counts only between zero and the spacing of the input edges: a deck of
# the wrong sense measures a crossing before its trigger or after the
# next edge.
proc ::wearchar::paths::delays {log scale} {
    set spacing 4.9e-9
    set delays [dict create]
    foreach name {rise fall} {
        if {[regexp "\\mdelay_$name\\s*=\\s*(\\S+)" $log -> value] && [::wearchar::is_number $value]
                && $value > 0 && $value < $spacing} {
            dict set delays $name [expr {$value / $scale}]
        }
    }
    if {[dict size $delays] == 2} {
        return $delays
    }
    return {}
}

# Delays of each chain in ns, by input edge. With one sense the chain's
# output edge is known; with both, only one deck may measure both delays.
proc ::wearchar::paths::spice {kit corner designs netlists slew load header rundir {senses {rise fall}}} {
    variable time_unit
    set scale $time_unit
    set all {}
    set number 0
    foreach design $designs {
        set dir $rundir
        if {[llength $designs] > 1} {
            set dir [file join $rundir chain[incr number]]
        }
        lappend all $dir [decks $kit $corner $design $netlists $slew $load $header $dir $senses]
    }
    set logs [run [concat {*}[lmap {dir decks} $all {dict values $decks}]]]

    set results {}
    foreach {dir decks} $all design $designs {
        set found {}
        dict for {sense deck} $decks {
            set delays [delays [dict get $logs $deck] $scale]
            if {[dict size $delays]} {
                lappend found $delays
            }
        }
        if {[llength $found] > 1} {
            ::wearchar::fail [dict get $design top] "both output senses measured delays inside the window (decks in $dir)"
        }
        if {![llength $found]} {
            ::wearchar::fail [dict get $design top] "ngspice measured no path delay (decks in $dir)"
        }
        lappend results [lindex $found 0]
    }
    return $results
}

# ---------------------------------------------------------------------------
# Mapped paths
# ---------------------------------------------------------------------------

# SPICE node names of netlist nets: every character other than a letter,
# digit or underscore becomes an underscore, and a name that would clash
# (ngspice ignores case) gets a number.
proc ::wearchar::paths::node_names {nets} {
    set names [dict create]
    set taken [dict create]
    foreach net $nets {
        if {[dict exists $names $net] || $net in {1'b0 1'b1}} continue
        set base [regsub -all {[^A-Za-z0-9_]} $net _]
        if {![regexp {^[A-Za-z]} $base]} {
            set base n$base
        }
        set name $base
        set count 1
        while {[dict exists $taken [string tolower $name]]} {
            set name ${base}_[incr count]
        }
        dict set taken [string tolower $name] 1
        dict set names $net $name
    }
    return $names
}

# Side states that sensitise pin of function so that an input edge gives
# the output edge, in func::arcs order.
proc ::wearchar::paths::side_states {function pin in_edge out_edge what} {
    set arcs [::wearchar::func::arcs $function]
    if {![dict exists $arcs $pin]} {
        ::wearchar::fail $what "pin $pin does not reach the output (function $function)"
    }
    set found {}
    foreach state [dict get $arcs $pin states] {
        set edge [dict get $state rise]
        if {$in_edge eq "fall"} {
            set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
        }
        if {$edge eq $out_edge} {
            lappend found [dict get $state side]
        }
    }
    if {![llength $found]} {
        ::wearchar::fail $what "no side state of $function takes a $in_edge on $pin to a $out_edge"
    }
    return $found
}

# The cell chains of one reported path of a mapped netlist, for ngspice.
# Each cell on the path keeps its on-path input and output, and its side
# inputs are tied to a state that sensitises the path. Every other cell
# input on a path net is copied as a load with its other inputs tied low,
# and a path net that is a port gets the port load. A library arc holds the
# slowest of its sensitising states, so there is one chain per combination
# of the path cells' states, at most 27. Returns dict designs (each in the
# form of paths::verilog, plus loads) from to through cells, where through
# holds the on-path input pins as OpenSTA names them.
proc ::wearchar::paths::chain_of {netlist path cells load {limit 27}} {
    set points [dict get $path points]
    set first [lindex $points 0]
    set last [lindex $points end]
    if {[dict get $first cell] ne "in" || [dict get $last cell] ne "out" || [llength $points] % 2} {
        ::wearchar::fail path "not a port-to-port path of cell input and output pairs"
    }

    set instances [dict create]
    foreach instance [dict get $netlist instances] {
        dict set instances [dict get $instance name] $instance
    }
    set outputs {}
    dict for {name port} [dict get $netlist ports] {
        if {[dict get $port direction] ne "output"} continue
        if {[dict get $port msb] eq ""} {
            lappend outputs $name
            continue
        }
        set low [expr {min([dict get $port msb], [dict get $port lsb])}]
        set high [expr {max([dict get $port msb], [dict get $port lsb])}]
        for {set bit $low} {$bit <= $high} {incr bit} {
            lappend outputs "$name\[$bit\]"
        }
    }

    # path cells
    set net [dict get $first pin]
    set path_nets [list $net]
    set stage_output [dict create]
    set stages {}
    foreach {input output} [lrange $points 1 end-1] {
        set name [file dirname [dict get $input pin]]
        set pin [file tail [dict get $input pin]]
        set out_pin [file tail [dict get $output pin]]
        if {$name ne [file dirname [dict get $output pin]] || ![dict exists $instances $name]} {
            ::wearchar::fail path "pins [dict get $input pin] and [dict get $output pin] are not one instance of the netlist"
        }
        set instance [dict get $instances $name]
        set cell [dict get $instance cell]
        if {![dict exists $cells $cell outputs $out_pin] || $pin ni [dict get $cells $cell inputs]} {
            ::wearchar::fail path "$name ($cell) has no input $pin or output $out_pin in the library"
        }
        if {![dict exists $instance pins $pin] || [dict get $instance pins $pin] ne $net} {
            ::wearchar::fail path "$name/$pin is not on net $net"
        }
        if {![dict exists $instance pins $out_pin]} {
            ::wearchar::fail path "$name/$out_pin is not connected"
        }
        set states [side_states [dict get $cells $cell outputs $out_pin] $pin \
                        [dict get $input edge] [dict get $output edge] "$name ($cell)"]
        set net [dict get $instance pins $out_pin]
        lappend path_nets $net
        dict set stage_output $name $net
        lappend stages [dict create name $name cell $cell pin $pin output $out_pin states $states]
    }
    if {$net ne [dict get $last pin]} {
        ::wearchar::fail path "the path ends on net $net, not on port [dict get $last pin]"
    }

    # cell inputs on path nets, other than the on-path pins
    set on_path [dict create]
    foreach stage $stages {
        dict set on_path [dict get $stage name]/[dict get $stage pin] 1
    }
    set sinks {}
    foreach instance [dict get $netlist instances] {
        set cell [dict get $instance cell]
        dict for {pin pin_net} [dict get $instance pins] {
            if {$pin_net in $path_nets && $pin in [dict get $cells $cell inputs]
                    && ![dict exists $on_path [dict get $instance name]/$pin]} {
                lappend sinks [list $instance $pin]
            }
        }
    }

    set names [node_names [concat $path_nets [lmap sink $sinks {
        dict get [lindex $sink 0] pins [lindex $sink 1]}]]]
    # every combination of side states
    set combinations {{}}
    foreach stage $stages {
        set longer {}
        foreach combination $combinations {
            foreach side [dict get $stage states] {
                lappend longer [linsert $combination end $side]
            }
        }
        set combinations $longer
    }
    if {[llength $combinations] > $limit} {
        ::wearchar::fail path "[llength $combinations] combinations of side states; at most $limit are simulated"
    }

    set used [lmap stage $stages {dict get $stage cell}]
    set loaded {}
    set number 0
    foreach sink $sinks {
        lassign $sink instance pin
        set cell [dict get $instance cell]
        set name load[incr number]
        set pins [dict create]
        foreach input [dict get $cells $cell inputs] {
            dict set pins $input 1'b0
        }
        dict set pins $pin [dict get $names [dict get $instance pins $pin]]
        foreach output [dict keys [dict get $cells $cell outputs]] {
            dict set pins $output open_${name}_$output
        }
        lappend loaded [dict create cell $cell name $name pins $pins]
        lappend used $cell
    }

    # port loads inside the path; the end's is the deck's own
    set loads {}
    foreach path_net [lrange $path_nets 0 end-1] {
        if {$path_net in $outputs} {
            lappend loads [dict get $names $path_net] $load
        }
    }

    set start [dict get $first pin]
    set end [dict get $last pin]
    set designs {}
    foreach combination $combinations {
        set chain {}
        foreach stage $stages side $combination {
            set cell [dict get $stage cell]
            set name [dict get $stage name]
            set pins [dict create]
            dict set pins [dict get $stage pin] [dict get $names [dict get $instances $name pins [dict get $stage pin]]]
            dict for {pin value} $side {
                dict set pins $pin [expr {$value ? "1'b1" : "1'b0"}]
            }
            foreach output [dict keys [dict get $cells $cell outputs]] {
                if {$output eq [dict get $stage output]} {
                    dict set pins $output [dict get $names [dict get $stage_output $name]]
                } else {
                    dict set pins $output open_${name}_$output
                }
            }
            lappend chain [dict create cell $cell name $name pins $pins]
        }
        lappend designs [dict create top [dict get $netlist top]_path \
            inputs [list [dict get $names $start]] outputs [list [dict get $names $end]] \
            instances [concat $chain $loaded] loads $loads]
    }
    dict create designs $designs from $start to $end \
        through [lmap stage $stages {string cat [dict get $stage name] / [dict get $stage pin]}] \
        cells [lsort -unique $used]
}

# Greatest delay of each input edge over several chains
proc ::wearchar::paths::slowest {results} {
    if {![llength $results]} {
        ::wearchar::fail paths "no chain delays to take the slowest of"
    }
    set slowest [lindex $results 0]
    foreach delays [lrange $results 1 end] {
        foreach edge {rise fall} {
            if {[dict get $delays $edge] > [dict get $slowest $edge]} {
                dict set slowest $edge [dict get $delays $edge]
            }
        }
    }
    return $slowest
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

# Report lines of both input edges; returns {lines misses}
proc ::wearchar::paths::judge {arrivals spice} {
    set lines {}
    set misses 0
    foreach edge {rise fall} {
        set result [compare [dict get $arrivals $edge] [dict get $spice $edge]]
        set verdict [expr {[dict get $result pass] ? "ok  " : "MISS"}]
        if {![dict get $result pass]} {
            incr misses
        }
        lappend lines [format "%s input %s: OpenSTA %.5f, ngspice %.5f, error %.2f %%" $verdict $edge \
            [dict get $arrivals $edge] [dict get $spice $edge] [dict get $result error_pct]]
    }
    list $lines $misses
}

# Worst path of a design mapped onto the library, timed in the whole
# netlist by OpenSTA and as side-state chains in ngspice. Returns
# {lines misses}.
proc ::wearchar::paths::mapped {kit corner liberty design dir rundir slew load header} {
    set mapped [::wearchar::synth::map $liberty $design [file join $rundir map]]
    set netlist [dict get $mapped netlist]
    set top [dict get $mapped top]
    set worst [::wearchar::synth::worst [::wearchar::synth::parse_report [::wearchar::synth::sta $liberty $netlist $top "" $slew $load]]]
    set chain [::wearchar::paths::chain_of [::wearchar::synth::netlist $netlist] $worst [::wearchar::synth::library_cells $liberty] $load]
    set arrivals [::wearchar::paths::sta $liberty $netlist $top $slew $load \
                      [dict get $chain from] [dict get $chain to] [dict get $chain through]]
    set edge [dict get [lindex [dict get $worst points] 0] edge]
    if {abs([dict get $arrivals $edge] - [dict get $worst arrival]) > 1e-5} {
        ::wearchar::fail $netlist "OpenSTA times the path through [join [dict get $chain through] {, }] at [dict get $arrivals $edge], not at its worst arrival [dict get $worst arrival]"
    }
    set netlists [dict create]
    foreach cell [dict get $chain cells] {
        dict set netlists $cell [file join $dir $cell.sp]
    }
    # the slowest side states, as the library's arcs hold them
    set points [dict get $worst points]
    set sense [dict get [lindex $points end] edge]
    if {[dict get [lindex $points 0] edge] eq "fall"} {
        set sense [expr {$sense eq "rise" ? "fall" : "rise"}]
    }
    set spice [::wearchar::paths::slowest [::wearchar::paths::spice $kit $corner [dict get $chain designs] $netlists $slew $load \
                                   $header [file join $rundir mapped] $sense]]
    set title [format "timed path %s, worst path of the mapped %s, %s to %s through %d cells (side-state chains: %d, the slowest taken)" \
        [dict get [lindex [dict get $chain designs] 0] top] $top [dict get $chain from] [dict get $chain to] \
        [llength [dict get $chain through]] [llength [dict get $chain designs]]]
    lassign [::wearchar::paths::judge $arrivals $spice] judged missed
    return [list [linsert $judged 0 $title] $missed]
}

proc ::wearchar::cmd_paths {args} {
    set settings [options paths $args {-corner "" -kit sky130_fd_sc_hd -out ""
        -verilog tests/cases/chain.v -design tests/cases/adder4.v -slew 0.05 -load 0.01 -work ""}]
    set name [dict get $settings -corner]
    if {$name eq ""} {
        usage -corner "needs a corner name"
    }
    set kit [kit::load [dict get $settings -kit]]
    set kitname [dict get $kit name]
    set corner [lib::corner $name $kit]
    set dir [file join [library_folder [dict get $settings -out]] $kitname $name]
    set liberty [file join $dir wearchar_${kitname}__$name.lib]
    if {![file exists $liberty]} {
        fail $liberty "no library for corner $name; run 'wearchar lib' first"
    }
    foreach {option} {-slew -load} {
        if {![is_number [dict get $settings $option]] || [dict get $settings $option] <= 0} {
            usage $option "needs a positive number"
        }
    }
    set slew [dict get $settings -slew]
    set load [dict get $settings -load]
    set header [liberty::read_header [lindex [dict get $kit liberty_typical] 0]]
    set rundir [file join [runs] paths $kitname $name]
    set lines {}
    set misses 0

    # cell chain
    set design [paths::verilog [dict get $settings -verilog]]
    set netlists [dict create]
    foreach instance [dict get $design instances] {
        dict set netlists [dict get $instance cell] [file join $dir [dict get $instance cell].sp]
    }
    set arrivals [paths::sta $liberty [file normalize [dict get $settings -verilog]] \
                      [dict get $design top] $slew $load]
    set spice [lindex [paths::spice $kit $corner [list $design] $netlists $slew $load $header \
                           [file join $rundir [dict get $design top]]] 0]
    lappend lines "timed path [dict get $design top], $kitname $name, bound $paths::bound_pct %"
    lassign [paths::judge $arrivals $spice] judged missed
    lappend lines {*}$judged
    incr misses $missed

    # worst path of the mapped design; an empty -design times the chain alone
    if {[dict get $settings -design] eq ""} {
        lappend lines "no mapped design timed (-design is empty)"
    } else {
        lassign [paths::mapped $kit $corner $liberty [dict get $settings -design] $dir $rundir \
                     $slew $load $header] judged missed
        lappend lines {*}$judged
        incr misses $missed
    }

    set report [join $lines \n]
    if {$misses} {
        return -code error -errorcode {WEARCHAR FAIL paths} "$report\nwearchar: paths: $misses edges miss the bound"
    }
    return $report
}
