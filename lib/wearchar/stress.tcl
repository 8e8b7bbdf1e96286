# ---------------------------------------------------------------------------
# stress.tcl : operating points and PMOS stress fractions
# ---------------------------------------------------------------------------

namespace eval ::wearchar::stress {
    # stressed when Vgs <= -limit * VDD
    variable limit 0.9
    variable cache
    array set cache {}
}

# kit name or a dict from kit::load
proc ::wearchar::stress::kit_of {kit} {
    if {[llength $kit] == 1} {
        return [::wearchar::kit::load $kit]
    }
    return $kit
}

# ---------------------------------------------------------------------------
# Cell netlist
# ---------------------------------------------------------------------------

# The .subckt ... .ends block of one cell, as written in the kit's netlist
# or in the cell's extraction
proc ::wearchar::stress::subckt_text {kit cell} {
    variable cache
    set kit [kit_of $kit]
    if {[dict get $kit netlist_source] ne "kit"} {
        ::wearchar::kit::subckt $kit $cell
        set path [::wearchar::kit::netlist_file $kit $cell]
        return [dict get [split_blocks [::wearchar::read_file $path]] $cell]
    }
    set path [dict get $kit netlist]
    if {![info exists cache($path)]} {
        set cache($path) [split_blocks [::wearchar::read_file $path]]
    }
    if {![dict exists $cache($path) $cell]} {
        ::wearchar::usage cell "'$cell' is not a cell of kit [dict get $kit name] (no subcircuit in $path)"
    }
    dict get $cache($path) $cell
}

proc ::wearchar::stress::split_blocks {text} {
    set blocks [dict create]
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set name [lindex $words 1]
            set lines {}
        }
        if {$name eq ""} {
            continue
        }
        lappend lines [string trimright $line]
        if {$head eq ".ends"} {
            dict set blocks $name "[join $lines \n]\n"
            set name ""
        }
    }
    return $blocks
}

# Ports on the .subckt line of the cell, continuation lines joined
proc ::wearchar::stress::ports_of {text cell} {
    set joined [regsub -all {\n\+} $text " "]
    foreach line [split $joined \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            return $ports
        }
    }
    ::wearchar::fail $cell "netlist text holds no .subckt $cell"
}

proc ::wearchar::stress::inputs {kit cell} {
    set kit [kit_of $kit]
    input_ports $kit [::wearchar::kit::subckt $kit $cell]
}

# Inputs are the signal ports that reach transistor gates and otherwise
# only capacitors. A port on a diffusion, a bulk or a resistor (as in the
# tie cells) is none.
proc ::wearchar::stress::input_ports {kit subckt} {
    set supplies [concat [dict get $kit power] [dict get $kit ground]]
    set inputs {}
    foreach port [dict get $subckt ports] {
        if {$port in $supplies} {
            continue
        }
        set gate 0
        set other 0
        foreach device [dict get $subckt devices] {
            foreach index [lsearch -all -exact [dict get $device nodes] $port] {
                switch -- [::wearchar::kit::terminal $kit $device $index] {
                    gate      { set gate 1 }
                    capacitor {}
                    default   { set other 1 }
                }
            }
        }
        if {$gate && !$other} {
            lappend inputs $port
        }
    }
    return $inputs
}

# Every input state, the first input as the most significant bit
proc ::wearchar::stress::states {inputs} {
    set count [llength $inputs]
    set states {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set state [dict create]
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set state [lindex $inputs $bit] [expr {($index >> ($count - 1 - $bit)) & 1}]
        }
        lappend states $state
    }
    return $states
}

# ---------------------------------------------------------------------------
# Pin probabilities
# ---------------------------------------------------------------------------

# The -prob list checked against the pins it may name and those whose
# probability is fixed (pin -> reason). Returns pin -> value.
proc ::wearchar::stress::check_prob {prob pins {fixed {}}} {
    if {[catch {llength $prob} count] || $count % 2} {
        ::wearchar::usage -prob "'$prob' is not a list of pin and probability pairs ({A1 0.3 B1 0.8})"
    }
    set result [dict create]
    foreach {pin value} $prob {
        if {[dict exists $fixed $pin]} {
            ::wearchar::usage -prob "$pin [dict get $fixed $pin]"
        }
        if {$pin ni $pins} {
            ::wearchar::usage -prob "'$pin' is not an input of any study cell; accepted: [join [lsort $pins] {, }]"
        }
        if {[dict exists $result $pin]} {
            ::wearchar::usage -prob "pin $pin is named twice"
        }
        if {![::wearchar::is_number $value]} {
            ::wearchar::usage -prob "$pin '$value' is not a number from 0 to 1"
        }
        if {$value < 0 || $value > 1} {
            ::wearchar::usage -prob "$pin $value lies outside 0 to 1"
        }
        dict set result $pin [expr {double($value)}]
    }
    return $result
}

# Per input of one cell, the probability used and where it came from
proc ::wearchar::stress::pin_prob {inputs given} {
    set result [dict create]
    foreach pin $inputs {
        if {[dict exists $given $pin]} {
            dict set result $pin [dict create value [dict get $given $pin] source given]
        } else {
            dict set result $pin [dict create value 0.5 source default]
        }
    }
    return $result
}

# The -prob pairs of pins that one cell lacks, in the order given
proc ::wearchar::stress::not_applied {inputs given} {
    set result {}
    dict for {pin value} $given {
        if {$pin ni $inputs} {
            lappend result $pin $value
        }
    }
    return $result
}

proc ::wearchar::stress::weight {state prob} {
    set weight 1.0
    dict for {pin level} $state {
        set p [dict get $prob $pin]
        set weight [expr {$weight * ($level ? $p : 1.0 - $p)}]
    }
    return $weight
}

# ---------------------------------------------------------------------------
# Stress of one PMOS
# ---------------------------------------------------------------------------

proc ::wearchar::stress::voltage {nodes node} {
    if {![dict exists $nodes $node]} {
        ::wearchar::fail $node "no operating-point voltage for this node"
    }
    dict get $nodes $node
}

# The source is the diffusion terminal at the higher potential. Node order
# is drain gate source bulk.
proc ::wearchar::stress::source {device nodes} {
    lassign [dict get $device nodes] first gate second
    if {[voltage $nodes $second] >= [voltage $nodes $first]} {
        return $second
    }
    return $first
}

proc ::wearchar::stress::gate_source {device nodes} {
    set gate [lindex [dict get $device nodes] 1]
    expr {[voltage $nodes $gate] - [voltage $nodes [source $device $nodes]]}
}

proc ::wearchar::stress::stressed {device nodes vdd} {
    variable limit
    expr {[gate_source $device $nodes] <= -$limit * $vdd}
}

# Stress fraction of every PMOS: the summed weight of the states in which
# it is stressed. points come from operating_points in the order of states.
proc ::wearchar::stress::fractions {kit cell points prob} {
    set kit [kit_of $kit]
    set vdd [dict get $kit vdd]
    set subckt [::wearchar::kit::subckt $kit $cell]
    set result [dict create]
    foreach device [dict get $subckt devices] {
        if {![::wearchar::kit::is_pmos $kit $device]} {
            continue
        }
        set fraction 0.0
        set indices {}
        set index 0
        foreach point $points {
            if {[stressed $device [dict get $point nodes] $vdd]} {
                set fraction [expr {$fraction + [weight [dict get $point pins] $prob]}]
                lappend indices $index
            }
            incr index
        }
        dict set result [dict get $device name] [dict create \
            model [dict get $device model] stress [format %.10g $fraction] states $indices]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Stored states of a flip-flop
# ---------------------------------------------------------------------------

namespace eval ::wearchar::stress {
    # stored-state transient in ns: clock edge, clock and data set to the
    # state, settle check and end
    variable stored_wave {ramp 0.1 edge 1.0 clock 2.0 data 3.0 settle 7.0 end 8.0}
    # the stored outputs' band about their rails, as a fraction of VDD
    variable rail_band 0.005
}

# Clock, data and stored state as bits from the top
proc ::wearchar::stress::stored_states {flop} {
    states [list [dict get $flop clock] [dict get $flop data] [dict get $flop stored]]
}

# The clock is high half the time and the stored state takes the
# probability of the data pin
proc ::wearchar::stress::stored_prob {flop given} {
    set data [dict get $flop data]
    set result [dict create [dict get $flop clock] [dict create value 0.5 source clock]]
    dict set result $data [dict get [pin_prob [list $data] $given] $data]
    dict set result [dict get $flop stored] \
        [dict create value [dict get $result $data value] source stored from $data]
    return $result
}

# Pins that -prob may not name, each with the reason
proc ::wearchar::stress::fixed_pins {cell flop} {
    dict create \
        [dict get $flop clock] "is the clock of $cell, and its probability is fixed at 0.5" \
        [dict get $flop stored] "is the stored state of $cell, which takes the probability of [dict get $flop data]; give [dict get $flop data] instead"
}

# Every node of a subcircuit, ports first
proc ::wearchar::stress::nodes_of {text cell} {
    set subckt [dict get [::wearchar::kit::split_subckts $text] $cell]
    set nodes [dict get $subckt ports]
    foreach device [dict get $subckt devices] {
        foreach node [dict get $device nodes] {
            if {$node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

# Kit, ports and supplies of a cell's operating-point session, after the
# conditions are checked
proc ::wearchar::stress::session_setup {kit cell text temp vdd params} {
    set kit [kit_of $kit]
    if {![::wearchar::is_number $temp]} {
        ::wearchar::usage temp "'$temp' is not a temperature in C"
    }
    if {![::wearchar::is_number $vdd] || $vdd <= 0} {
        ::wearchar::usage vdd "'$vdd' is not a positive supply in V"
    }
    if {[catch {dict size $params}]} {
        ::wearchar::usage params "'$params' is not a dict of .param values"
    }
    set ports [ports_of $text $cell]
    set supplies {}
    foreach rail [concat [dict get $kit power] [dict get $kit ground]] {
        if {$rail in $ports} {
            lappend supplies $rail
        }
    }
    list $kit $ports $supplies
}

# One ngspice session. Each state is reached by a transient that clocks
# the stored level in and then sets the clock and data pins to the state
# without another rising edge. Returns one dict per state, as
# operating_points does but without supply currents (see read_ends),
# from the transient's end.
proc ::wearchar::stress::stored_points {kit cell text temp vdd states flop {params {}}} {
    lassign [session_setup $kit $cell $text $temp $vdd $params] kit ports supplies

    set names [list [dict get $flop clock] [dict get $flop data] [dict get $flop stored]]
    if {![llength $states]} {
        ::wearchar::usage states "no stored state given for $cell"
    }
    foreach state $states {
        if {[catch {dict keys $state} keys] || [lsort $keys] ne [lsort $names]} {
            ::wearchar::usage states "state '$state' does not set exactly [join $names {, }] of $cell"
        }
        dict for {pin level} $state {
            if {$level ni {0 1}} {
                ::wearchar::usage states "$pin level '$level' is not 0 or 1"
            }
        }
    }
    set nodes [nodes_of $text $cell]
    foreach pin [concat $names [dict keys [dict get $flop outputs]]] {
        if {$pin ni $ports} {
            ::wearchar::fail $cell "netlist text lacks port $pin"
        }
    }
    foreach node $nodes {
        if {![regexp {^[A-Za-z0-9_]+$} $node]} {
            ::wearchar::fail $cell "node '$node' has a name that the stored-state deck cannot print"
        }
    }

    set deck [stored_deck $kit $cell $ports $supplies $nodes $temp $vdd $states $flop $params]
    set dir [run_dir $cell $deck]
    file mkdir $dir
    ::wearchar::write_file [file join $dir cell.sp] $text
    ::wearchar::write_file [file join $dir op.sp] [string map [list @NETLIST@ [file join $dir cell.sp]] $deck]
    set log [run_ngspice $kit $cell $dir]
    set points [read_ends $cell $log $text $nodes $states]
    check_stored $kit $cell $text $log $points $flop $vdd
    return $points
}

proc ::wearchar::stress::stored_deck {kit cell ports supplies nodes temp vdd states flop params} {
    variable stored_wave
    set clock [dict get $flop clock]
    set data [dict get $flop data]
    set stored [dict get $flop stored]
    set ramp [dict get $stored_wave ramp]
    set edge_time [dict get $stored_wave edge]
    set clock_time [dict get $stored_wave clock]
    set data_time [dict get $stored_wave data]
    set end [dict get $stored_wave end]

    # placeholders, altered in every state to as many points as they hold
    set inputs [lmap pin [list $clock $data] {
        string cat "vinput_$pin $pin 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0 5n 0)"
    }]
    set probes [lmap node $nodes {
        expr {$node in $ports ? "v([string tolower $node])" : "v(xcell.[string tolower $node])"}
    }]

    set control {}
    set index 0
    foreach state $states {
        set levels [dict map {pin level} $state {format %g [expr {$level ? $vdd : 0}]}]
        set before [dict get $levels $stored]
        set waves [dict create \
            $clock [list 0 0 ${edge_time}n 0 [expr {$edge_time + $ramp}]n $vdd \
                        ${clock_time}n $vdd [expr {$clock_time + $ramp}]n [dict get $levels $clock] \
                        ${end}n [dict get $levels $clock]] \
            $data  [list 0 $before ${edge_time}n $before [expr {$edge_time + $ramp}]n $before \
                        ${data_time}n $before [expr {$data_time + $ramp}]n [dict get $levels $data] \
                        ${end}n [dict get $levels $data]]]
        dict for {pin wave} $waves {
            lappend control "alter @vinput_$pin\[pwl\] = \[ [join $wave { }] \]"
        }

        # only the settle check's span is kept
        lappend control "tran 10p ${end}n [dict get $stored_wave settle]n" \
            "let wearchar_last = length(time) - 1" \
            "echo wearchar_state $index" \
            "print time\[0\] [join [lmap probe $probes {string cat $probe {[0]}}] { }]" \
            "print time\[wearchar_last\] [join [lmap probe $probes {string cat $probe {[wearchar_last]}}] { }]" \
            "echo wearchar_end $index" "destroy all"
        incr index
    }
    fill_deck $kit $cell $ports [supply_sources $kit $supplies $vdd] $inputs $temp $params $control
}

# Node voltages printed at the start and end of each state's settle
# check. Every line of a state's block must parse and every node must
# appear at both ends. Supply currents 8 ns into a stored state are still
# far from its leakage (3.1 nA against 0.03 nA at 500 ns in one state),
# so the deck prints none.
proc ::wearchar::stress::read_ends {cell log text nodes states} {
    set spelling [spelling $text]

    set blocks [dict create]
    set current ""
    foreach line [split [::wearchar::read_file $log] \n] {
        set line [string trim $line]
        if {[regexp {^wearchar_state (\d+)$} $line -> current]} {
            dict set blocks $current {}
        } elseif {[regexp {^wearchar_end (\d+)$} $line]} {
            set current ""
        } elseif {$current ne "" && $line ne ""} {
            dict lappend blocks $current $line
        }
    }

    set points {}
    set index 0
    foreach state $states {
        if {![dict exists $blocks $index]} {
            ::wearchar::fail $cell "state $index ([state_text $state]): no end of transient printed, see $log"
        }
        set values [dict create start {} end {}]
        foreach line [dict get $blocks $index] {
            if {![regexp {^(\S+)\[(0|wearchar_last)\] = (\S+)$} $line -> name at value]
                || ![::wearchar::is_number $value]} {
                ::wearchar::fail $cell "state $index ([state_text $state]): unreadable line '$line', see $log"
            }
            set at [expr {$at eq "0" ? "start" : "end"}]
            if {[regexp {^v\((?:xcell\.)?([^.()]+)\)$} $name -> node]} {
                if {[dict exists $spelling $node]} {
                    set node [dict get $spelling $node]
                }
                dict set values $at $node $value
            } else {
                dict set values $at $name $value
            }
        }
        foreach at {start end} {
            foreach name [concat time $nodes] {
                if {![dict exists $values $at $name]} {
                    ::wearchar::fail $cell "state $index ([state_text $state]): no value of $name at the $at of the settle check, see $log"
                }
            }
        }
        set start [dict remove [dict get $values start] time]
        set end [dict remove [dict get $values end] time]
        lappend points [dict create pins $state nodes $end start $start \
            span [list [dict get $values start time] [dict get $values end time]]]
        incr index
    }
    return $points
}

proc ::wearchar::stress::state_text {state} {
    join [lmap {pin level} $state {string cat $pin = $level}] " "
}

# Every state must end at its own end time, with each PMOS stressed or
# not alike at both ends of the settle check and the stored outputs
# within the band of their rails. Nodes that two off devices isolate keep
# the charge that the edges coupled onto them far beyond the transient,
# so the check is made on the PMOS verdicts rather than on every node.
proc ::wearchar::stress::check_stored {kit cell text log points flop vdd} {
    variable stored_wave
    variable rail_band
    set devices [dict get [::wearchar::kit::split_subckts $text] $cell devices]
    set index 0
    foreach point $points {
        set state [dict get $point pins]
        set where "state $index ([state_text $state])"
        lassign [dict get $point span] first last
        if {abs($last - [dict get $stored_wave end] * 1e-9) > 1e-12} {
            ::wearchar::fail $cell "$where: transient ended at $last s, not at [dict get $stored_wave end] ns, see $log"
        }
        foreach device $devices {
            if {![::wearchar::kit::is_pmos $kit $device]} continue
            set early [stressed $device [dict get $point start] $vdd]
            set late [stressed $device [dict get $point nodes] $vdd]
            if {$early != $late} {
                set verdicts [lmap verdict [list $early $late] {expr {$verdict ? "stressed" : "not stressed"}}]
                ::wearchar::fail $cell [format "%s: PMOS %s is %s at %.4g ns and %s at %.4g ns, so the nodes have not settled, see %s" \
                    $where [dict get $device name] [lindex $verdicts 0] [expr {$first * 1e9}] \
                    [lindex $verdicts 1] [expr {$last * 1e9}] $log]
            }
        }
        set stored [dict get $state [dict get $flop stored]]
        dict for {pin polarity} [dict get $flop outputs] {
            set rail [expr {$stored == $polarity ? $vdd : 0.0}]
            set volts [dict get $point nodes $pin]
            if {abs($volts - $rail) > $rail_band * $vdd} {
                ::wearchar::fail $cell [format "%s: %s is %.6g V, not within %.4g %% of its %g V rail, see %s" \
                    $where $pin $volts [expr {$rail_band * 100}] $rail $log]
            }
        }
        incr index
    }
}

# ---------------------------------------------------------------------------
# Operating-point runs
# ---------------------------------------------------------------------------

proc ::wearchar::stress::run_dir {cell deck} {
    set tag [string range [::wearchar::digest $deck] 0 11]
    file join [::wearchar::runs] op $cell-$tag
}

# One ngspice session per call. Returns one dict per state:
# {pins {pin 0/1 ...} nodes {node volts ...} supply {rail amps ...}}, with
# supply currents positive when the source delivers current into the cell.
proc ::wearchar::stress::operating_points {kit cell text temp vdd states {params {}}} {
    lassign [session_setup $kit $cell $text $temp $vdd $params] kit ports supplies

    # every input set in every state, so no gate floats
    if {![llength $states]} {
        ::wearchar::usage states "no input state given for $cell"
    }
    set pins [inputs $kit $cell]
    foreach state $states {
        if {[catch {dict keys $state} keys] || [lsort $keys] ne [lsort $pins]} {
            ::wearchar::usage states "state '$state' does not set exactly the inputs of $cell ([join $pins {, }])"
        }
        dict for {pin level} $state {
            if {$level ni {0 1}} {
                ::wearchar::usage states "$pin level '$level' is not 0 or 1"
            }
        }
    }
    foreach pin $pins {
        if {$pin ni $ports} {
            ::wearchar::fail $cell "netlist text lacks input port $pin"
        }
    }

    set deck [op_deck $kit $cell $ports $supplies $pins $temp $vdd $states $params]
    set dir [run_dir $cell $deck]
    file mkdir $dir
    ::wearchar::write_file [file join $dir cell.sp] $text
    ::wearchar::write_file [file join $dir op.sp] [string map [list @NETLIST@ [file join $dir cell.sp]] $deck]
    set log [run_ngspice $kit $cell $dir]
    read_points $cell $log $text $ports $supplies $states
}

proc ::wearchar::stress::supply_sources {kit supplies vdd} {
    lmap rail $supplies {
        string cat "vsupply_$rail $rail 0 " [expr {$rail in [dict get $kit power] ? $vdd : 0}]
    }
}

proc ::wearchar::stress::op_deck {kit cell ports supplies pins temp vdd states params} {
    set sources [supply_sources $kit $supplies $vdd]
    set inputs [lmap pin $pins {string cat "vinput_$pin $pin 0 0"}]

    set control {}
    set index 0
    foreach state $states {
        dict for {pin level} $state {
            lappend control "alter vinput_$pin dc=[expr {$level ? $vdd : 0}]"
        }
        # a failed op must not leave the previous state's vectors to print
        lappend control op "echo wearchar_state $index" "print all" \
            "echo wearchar_end $index" "destroy all"
        incr index
    }

    fill_deck $kit $cell $ports $sources $inputs $temp $params $control
}

proc ::wearchar::stress::fill_deck {kit cell ports sources inputs temp params control} {
    set lines {}
    dict for {name value} $params {
        lappend lines ".param $name = $value"
    }
    set template [::wearchar::read_file [file join $::wearchar::root decks op.sp]]
    string map [list \
        @CELL@     $cell \
        @MODELS@   [dict get $kit models] \
        @PROCESS@  [dict get $kit process] \
        @PARAMS@   [join $lines \n] \
        @TEMP@     $temp \
        @SUPPLIES@ [join $sources \n] \
        @INPUTS@   [join $inputs \n] \
        @PORTS@    [join $ports { }] \
        @STATES@   [join $control \n] \
    ] $template
}

proc ::wearchar::stress::run_ngspice {kit cell dir} {
    if {[auto_execok ngspice] eq ""} {
        ::wearchar::fail ngspice "not found on PATH, needed for the operating points of $cell"
    }
    if {[dict get $kit spiceinit] ne ""} {
        ::wearchar::write_file [file join $dir .spiceinit] [dict get $kit spiceinit]
    }
    set log [file join $dir op.log]
    ::wearchar::progress "$cell: operating points in $dir"

    # ngspice reads .spiceinit from its working folder
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b op.sp >& op.log} message]
    cd $here
    if {$failed} {
        ::wearchar::fail $cell "ngspice failed on the operating-point deck ($message), see $log"
    }
    return $log
}

# Each word of a netlist by its lower-case form, because ngspice prints
# every name in lower case
proc ::wearchar::stress::spelling {text} {
    set result [dict create]
    foreach word [regexp -all -inline {[^\s=()]+} $text] {
        dict set result [string tolower $word] $word
    }
    return $result
}

# Node voltages are returned under the netlist's own spelling.
proc ::wearchar::stress::read_points {cell log text ports supplies states} {
    set spelling [spelling $text]

    set blocks [dict create]
    set current ""
    foreach line [split [::wearchar::read_file $log] \n] {
        set line [string trim $line]
        if {[regexp {^wearchar_state (\d+)$} $line -> current]} {
            dict set blocks $current {}
        } elseif {[regexp {^wearchar_end (\d+)$} $line]} {
            set current ""
        } elseif {$current ne "" && [regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict lappend blocks $current $name $value
        }
    }

    set points {}
    set index 0
    foreach state $states {
        if {![dict exists $blocks $index]} {
            ::wearchar::fail $cell "no operating point printed for state $index ($state), see $log"
        }
        set nodes [dict create]
        set currents [dict create]
        foreach {name value} [dict get $blocks $index] {
            if {[regexp {^(.+)#branch$} $name -> source]} {
                dict set currents $source $value
            } elseif {[regexp {^xcell\.([^.]+)$} $name -> node]
                      || [regexp {^([^.]+)$} $name -> node]} {
                if {[dict exists $spelling $node]} {
                    set node [dict get $spelling $node]
                }
                dict set nodes $node $value
            }
        }

        # a failed op leaves only ngspice's constants in the block
        foreach port $ports {
            if {![dict exists $nodes $port]} {
                ::wearchar::fail $cell "state $index: no voltage of port $port (operating point failed), see $log"
            }
        }
        set supply [dict create]
        foreach rail $supplies {
            set source vsupply_[string tolower $rail]
            if {![dict exists $currents $source]
                || ![::wearchar::is_number [dict get $currents $source]]} {
                ::wearchar::fail $cell "state $index: no current of $source, see $log"
            }
            dict set supply $rail [expr {-[dict get $currents $source]}]
        }
        dict for {node value} $nodes {
            if {![::wearchar::is_number $value]} {
                ::wearchar::fail $cell "state $index: voltage of $node '$value' is not a number, see $log"
            }
        }
        lappend points [dict create pins $state nodes $nodes supply $supply]
        incr index
    }
    return $points
}
