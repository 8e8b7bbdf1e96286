# ---------------------------------------------------------------------------
# aged_point.tcl : inv_1 aged against fresh at one table point
# ---------------------------------------------------------------------------
# A PMOS-only shift must leave the fall delay of sky130_fd_sc_hd__inv_1 at
# the smallest slew and largest load within 1 ps of fresh, and must slow
# its rise delay there by at least 1 ps. The aged netlist must pass the
# netlist check. Exit status 1 on any miss.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require wearchar

set cell    sky130_fd_sc_hd__inv_1
set name    cabin_end_hot_powerlaw
set fall_limit_ps 1.0
set rise_least_ps 1.0

set work [file join $root build tests aged_point]
file delete -force $work
::wearchar::set_work [file join $work work]

# inv_1 is simulated from its extraction, as lib simulates it
if {[catch {wearchar cells $cell} message]} {
    puts "aged point: $message"
    exit 1
}

set kit     [::wearchar::kit::load sky130_fd_sc_hd]
set corner  [::wearchar::lib::corner $name $kit]
set mission [::wearchar::mission::load [dict get $corner mission]]
set ageing  [::wearchar::methods::ageing sky130_fd_sc_hd]
set shift   [dict get [::wearchar::methods::shift powerlaw $ageing $mission [dict get $kit vdd] 1.0] peak]

# aged netlist, every PMOS at the power-law shift
set shifts [dict create]
foreach device [dict get [::wearchar::kit::subckt $kit $cell] devices] {
    if {[::wearchar::kit::is_pmos $kit $device]} {
        dict set shifts [dict get $device name] powerlaw $shift
    }
}
set text [::wearchar::netlist::aged $kit $cell $shifts]
set netlist [file join $work cell.sp]
::wearchar::write_file $netlist $text

# one point: smallest slew, largest load
set header [::wearchar::liberty::read_header [lindex [dict get $kit liberty_typical] 0]]
set plan [::wearchar::lib::plan $kit $cell $corner {fresh 0 powerlaw 1} $header $netlist $work {}]
set arc [lindex [dict get $plan arcs] 0]
set slew [lindex [dict get $arc index_1] 0]
set load [lindex [dict get $arc index_2] end]
set plan [::wearchar::lib::plan $kit $cell $corner {fresh 0 powerlaw 1} $header $netlist $work \
              [dict create A [list [list grid 0 0 $slew $load]]]]
dict set plan results [file join $work results.txt]
::wearchar::deck::write $plan [file join $work deck.sp]
if {[catch {exec ngspice -b [file join $work deck.sp] > [file join $work deck.log] 2>@1} message]} {
    puts "aged point: ngspice failed: $message"
    exit 1
}
set results [::wearchar::measure::parse [dict get $plan results]]
::wearchar::measure::complete $plan $results

set arc [lindex [dict get $plan arcs] 0]
set values {}
foreach method {fresh powerlaw} {
    foreach edge {rise fall} {
        set worst [::wearchar::tables::worst $results $arc $method grid 0 0 $edge 1.8 0]
        dict set values $method $edge [expr {[dict get $worst delay] / 1e-12}]
    }
}
set fall_move [expr {[dict get $values powerlaw fall] - [dict get $values fresh fall]}]
set rise_move [expr {[dict get $values powerlaw rise] - [dict get $values fresh rise]}]
puts [format "aged point: %s at slew %g ns, load %g pF, shift %.1f mV" $cell $slew $load [expr {$shift * 1e3}]]
puts [format "aged point: fall delay %.3f ps fresh, %.3f ps aged, moved %.3f ps (limit %.1f ps)" \
          [dict get $values fresh fall] [dict get $values powerlaw fall] $fall_move $fall_limit_ps]
puts [format "aged point: rise delay %.3f ps fresh, %.3f ps aged, moved %.3f ps (least %.1f ps)" \
          [dict get $values fresh rise] [dict get $values powerlaw rise] $rise_move $rise_least_ps]

set failures 0
if {abs($fall_move) > $fall_limit_ps} {
    puts "aged point: FAIL fall delay moved by more than $fall_limit_ps ps"
    incr failures
}
if {$rise_move < $rise_least_ps} {
    puts "aged point: FAIL aged rise delay not slower than fresh by $rise_least_ps ps"
    incr failures
}
if {[catch {::wearchar::netlist::check $kit $text} message]} {
    puts "aged point: FAIL netlist check: $message"
    incr failures
}
if {$failures} {
    exit 1
}
puts "aged point: pass"
