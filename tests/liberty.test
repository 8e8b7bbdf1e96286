# ---------------------------------------------------------------------------
# liberty.test : Liberty reader and writer
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch_work liberty]
set kit_lib ""
if {[testConstraint pdk]} {
    set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
}
testConstraint sta   [expr {[auto_execok sta] ne ""}]
testConstraint yosys [expr {[auto_execok yosys] ne ""}]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc case {name} {
    file join $::tests_dir cases $name
}

proc same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {abs($a - $b) <= 1e-9 * max(1.0, abs($a), abs($b))}]
    }
    expr {$a eq $b}
}

proc same_list {a b} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {![same $x $y]} {
            return 0
        }
    }
    return 1
}

# differences between a written pin dict and the one read back
proc pin_differences {written read} {
    set found {}
    dict for {key value} $written {
        if {$key in {timing internal_power}} {
            continue
        }
        if {![dict exists $read $key] || ![same $value [dict get $read $key]]} {
            lappend found $key
        }
    }
    foreach group {timing internal_power} {
        set arcs [expr {[dict exists $written $group] ? [dict get $written $group] : {}}]
        if {[llength $arcs] != [llength [dict get $read $group]]} {
            lappend found $group
            continue
        }
        foreach arc $arcs back [dict get $read $group] {
            dict for {key value} $arc {
                if {$key eq "tables"} {
                    continue
                }
                if {![dict exists $back $key] || ![same $value [dict get $back $key]]} {
                    lappend found $group.$key
                }
            }
            dict for {kind table} [dict get $arc tables] {
                if {![dict exists $back tables $kind]} {
                    lappend found $group.$kind
                    continue
                }
                foreach axis {index_1 index_2} {
                    if {[dict exists $table $axis] && ![same_list [dict get $table $axis] \
                            [dict get $back tables $kind $axis]]} {
                        lappend found $group.$kind.$axis
                    }
                }
            }
        }
    }
    return $found
}

# plausible table: grows with both indices
proc ramp {table base slew_gain load_gain} {
    set rows {}
    foreach slew [dict get $table index_1] {
        if {[dict exists $table index_2]} {
            lappend rows [lmap load [dict get $table index_2] {
                expr {$base + $slew_gain * $slew + $load_gain * $load}}]
        } else {
            lappend rows [list [expr {$base + $slew_gain * $slew}]]
        }
    }
    if {![dict exists $table index_2]} {
        set rows [list [concat {*}$rows]]
    }
    dict set table values $rows
    return $table
}

# inv_1 with made-up numbers on the kit's index values
proc inv_library {kit_lib} {
    set header [::wearchar::liberty::read_header $kit_lib]
    set kit [::wearchar::liberty::read_cell $kit_lib sky130_fd_sc_hd__inv_1]
    set arc [lindex [dict get $kit pins Y timing] 0]
    set tables [dict create]
    foreach {kind base} {cell_rise 0.02 cell_fall 0.015 rise_transition 0.01 fall_transition 0.008} {
        dict set tables $kind [ramp [dict get $arc tables $kind] $base 0.4 6.0]
    }
    set power [lindex [dict get $kit pins Y internal_power] 0]
    set power_tables [dict create]
    foreach {kind base} {rise_power 0.007 fall_power -0.002} {
        dict set power_tables $kind [ramp [dict get $power tables $kind] $base 0.003 1.6]
    }
    set pins [dict create \
        A [dict create direction input capacitance 0.00230 rise_capacitance 0.00239 \
              fall_capacitance 0.00221 related_power_pin VPWR related_ground_pin VGND] \
        Y [dict create direction output function (!A) related_power_pin VPWR \
              related_ground_pin VGND max_capacitance 0.1812840000 \
              timing [list [dict create related_pin A timing_sense negative_unate \
                  timing_type combinational tables $tables]] \
              internal_power [list [dict create related_pin A tables $power_tables]]]]
    set cell [dict create name sky130_fd_sc_hd__inv_1 area 3.7536 \
        cell_leakage_power 0.0053 pg_pins [dict get $kit pg_pins] pins $pins \
        leakage {{when A value 0.0105} {when !A value 0.0002}}]
    dict create name wearchar_test_inv comment "liberty.test, made-up numbers" \
        header $header corner {name wc_1v62_25C process 1.0 temperature 25 voltage 1.62} \
        cells [list $cell]
}

# small library on the header of tests/cases/liberty_small.lib
proc small_library {} {
    set header [::wearchar::liberty::read_header [case liberty_small.lib]]
    set delay [ramp {template delay_2x2 index_1 {0.01 1.5} index_2 {0.001 0.1}} 0.05 0.3 4.0]
    set setup [ramp {template setup_2 index_1 {0.01 1.5}} 0.04 0.1 0]
    set dff [dict create name small_dff area 20 \
        ff {variables {IQ IQN} attributes {clocked_on CLK next_state D}} \
        pins [dict create \
            CLK {direction input clock true capacitance 0.0018} \
            D [dict create direction input capacitance 0.0017 timing [list [dict create \
                related_pin CLK timing_type setup_rising tables [dict create \
                rise_constraint $setup fall_constraint $setup]]]] \
            Q [dict create direction output function IQ timing [list [dict create \
                related_pin CLK timing_sense non_unate timing_type rising_edge \
                tables [dict create cell_rise $delay cell_fall $delay \
                rise_transition $delay fall_transition $delay]]]]]]
    dict create name wearchar_test_small comment "liberty.test" header $header \
        corner {name slow process 1 temperature 125 voltage 1.6} cells [list $dff]
}

# OpenSTA log of reading one library; any warning or error fails the
# test. Returns the number of cells and of timing arc sets it found.
proc run_sta {file library} {
    set script [file join $::work sta_[file rootname [file tail $file]].tcl]
    ::wearchar::write_file $script [join [list \
        "read_liberty $file" \
        "set cells \[get_lib_cells $library/*\]" \
        "puts \"cells read: \[llength \$cells\]\"" \
        "foreach cell \$cells \{ report_lib_cell \[get_full_name \$cell\] \}"] \n]\n
    set log [exec sta -no_init -exit $script 2>@1]
    if {[regexp -nocase {warning|error} $log]} {
        return "sta: $log"
    }
    if {![regexp {cells read: (\d+)} $log -> count]} {
        return "sta: $log"
    }
    list $count [regexp -all -line {^\s+\w+ -> \w+$} $log]
}

# Yosys log of reading one library; returns the cells it defined
proc run_yosys {file} {
    if {[catch {exec yosys -p "read_liberty -lib $file; select -list =*" 2>@1} log]} {
        return "yosys failed: $log"
    }
    if {[regexp {ERROR|Warning} $log]} {
        return "yosys: $log"
    }
    set cells {}
    foreach line [split [lindex [regexp -inline {Imported \d+ cell types.*} $log] 0] \n] {
        if {[regexp {^(\w+)$} $line -> cell]} {
            lappend cells $cell
        }
    }
    return $cells
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    list [lrange [dict get $options -errorcode] 0 1] $message
}

# ---------------------------------------------------------------------------
# Speed on the kit file
# ---------------------------------------------------------------------------

test liberty-speed-1 {header and one cell of the sky130 file in under 3 s, later calls faster} -constraints pdk -body {
    ::wearchar::liberty::forget $kit_lib
    set start [clock milliseconds]
    ::wearchar::liberty::read_header $kit_lib
    ::wearchar::liberty::read_cell $kit_lib sky130_fd_sc_hd__inv_1
    set first [expr {[clock milliseconds] - $start}]
    set start [clock milliseconds]
    ::wearchar::liberty::read_header $kit_lib
    ::wearchar::liberty::read_cell $kit_lib sky130_fd_sc_hd__a21oi_2
    set later [expr {[clock milliseconds] - $start}]
    list [expr {$first < 3000}] [expr {$later * 4 < $first}]
} -result {1 1}

# ---------------------------------------------------------------------------
# Header of the sky130 file
# ---------------------------------------------------------------------------

test liberty-header-1 {units} -constraints pdk -body {
    set header [::wearchar::liberty::read_header $kit_lib]
    set attributes [dict get $header attributes]
    list [dict get $header name] \
        {*}[lmap key {time_unit voltage_unit current_unit pulling_resistance_unit
                      leakage_power_unit delay_model} {dict get $attributes $key}] \
        [expr {[lindex [dict get $header complex capacitive_load_unit] 0] == 1.0}] \
        [lindex [dict get $header complex capacitive_load_unit] 1]
} -result {sky130_fd_sc_hd__tt_025C_1v80 1ns 1V 1mA 1kohm 1nW table_lookup 1 pf}

test liberty-header-2 {thresholds, slew thresholds and derate} -constraints pdk -body {
    set attributes [dict get [::wearchar::liberty::read_header $kit_lib] attributes]
    lmap key {input_threshold_pct_rise input_threshold_pct_fall
              output_threshold_pct_rise output_threshold_pct_fall
              slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
              slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
              slew_derate_from_library} {expr {double([dict get $attributes $key])}}
} -result {50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0 1.0}

test liberty-header-3 {nominal corner and operating conditions} -constraints pdk -body {
    set header [::wearchar::liberty::read_header $kit_lib]
    set attributes [dict get $header attributes]
    list [expr {[dict get $attributes nom_voltage] == 1.8}] \
        [expr {[dict get $attributes nom_temperature] == 25}] \
        [dict get $attributes default_operating_conditions] \
        [dict keys [dict get $header operating_conditions]] \
        [expr {[dict get $header operating_conditions tt_025C_1v80 voltage] == 1.8}]
} -result {1 1 tt_025C_1v80 tt_025C_1v80 1}

test liberty-header-4 {driver waveform read with its values} -constraints pdk -body {
    set waveform [dict get [::wearchar::liberty::read_header $kit_lib] driver_waveform]
    list [dict get $waveform template] [dict get $waveform name] \
        [llength [dict get $waveform index_1]] [llength [dict get $waveform index_2]] \
        [llength [dict get $waveform values]] [llength [lindex [dict get $waveform values] 0]] \
        [expr {[lindex [dict get $waveform index_1] end] == 1.5}] \
        [expr {[lindex [dict get $waveform values] end end] == 2.5}]
} -result {driver_waveform_template ramp 8 3 8 3 1 1}

test liberty-header-5 {voltage map in file order} -constraints pdk -body {
    set map [dict get [::wearchar::liberty::read_header $kit_lib] voltage_map]
    list [dict keys $map] [expr {[dict get $map VPWR] == 1.8}] [expr {[dict get $map VGND] == 0}]
} -result {{VSS KAPWR LOWLVPWR VGND VNB VPB VPWR VPWRIN} 1 1}

test liberty-header-6 {table templates} -constraints pdk -body {
    set templates [dict get [::wearchar::liberty::read_header $kit_lib] templates]
    list [dict keys $templates] [dict get $templates del_1_7_7] \
        [dict get $templates power_inputs_1 group]
} -result {{power_inputs_1 power_outputs_1 constraint_3_0_1 del_1_7_7 driver_waveform_template vio_3_3_1} {group lu_table_template variable_1 input_net_transition variable_2 total_output_net_capacitance index_1 {1 2 3 4 5 6 7} index_2 {1 2 3 4 5 6 7}} power_lut_template}

# ---------------------------------------------------------------------------
# Cells of the sky130 file
# ---------------------------------------------------------------------------

test liberty-cell-1 {inv_1 pins and function} -constraints pdk -body {
    set cell [::wearchar::liberty::read_cell $kit_lib sky130_fd_sc_hd__inv_1]
    list [dict get $cell area] [dict keys [dict get $cell pins]] \
        [dict get $cell pins A direction] [dict get $cell pins A capacitance] \
        [dict get $cell pins Y direction] [dict get $cell pins Y function] \
        [dict keys [dict get $cell pg_pins]] [dict get $cell pg_pins VPWR pg_type] \
        [dict get $cell leakage_states] [dict get $cell attributes cell_footprint]
} -result {3.7536000000 {A Y} input 0.0023020000 output (!A) {VGND VNB VPB VPWR} primary_power {A !A} sky130_fd_sc_hd__inv}

test liberty-cell-2 {inv_1 timing group} -constraints pdk -body {
    set timing [dict get [::wearchar::liberty::read_cell $kit_lib sky130_fd_sc_hd__inv_1] pins Y timing]
    set arc [lindex $timing 0]
    list [llength $timing] [dict get $arc related_pin] [dict get $arc timing_sense] \
        [dict get $arc timing_type] [lsort [dict keys [dict get $arc tables]]]
} -result {1 A negative_unate combinational {cell_fall cell_rise fall_transition rise_transition}}

test liberty-cell-3 {inv_1 index values, 7 by 7, first and last} -constraints pdk -body {
    set arc [lindex [dict get [::wearchar::liberty::read_cell $kit_lib sky130_fd_sc_hd__inv_1] pins Y timing] 0]
    set table [dict get $arc tables cell_rise]
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    list [dict get $table template] [llength $index_1] [llength $index_2] \
        [expr {[lindex $index_1 0] == 0.01}] [expr {[lindex $index_1 end] == 1.5}] \
        [expr {[lindex $index_2 0] == 0.0005}] [expr {[lindex $index_2 end] == 0.181284}] \
        [dict exists $table values]
} -result {del_1_7_7 7 7 1 1 1 1 0}

test liberty-cell-4 {a21oi_2 pins, function and three timing groups} -constraints pdk -body {
    set cell [::wearchar::liberty::read_cell $kit_lib sky130_fd_sc_hd__a21oi_2]
    set timing [dict get $cell pins Y timing]
    list [dict keys [dict get $cell pins]] [dict get $cell pins Y function] \
        [lmap arc $timing {dict get $arc related_pin}] \
        [lsort -unique [lmap arc $timing {dict get $arc timing_sense}]] \
        [lmap pin {A1 A2 B1} {dict get $cell pins $pin direction}]
} -result {{A1 A2 B1 Y} {(!A1&!B1) | (!A2&!B1)} {A1 A2 B1} negative_unate {input input input}}

test liberty-cell-5 {a21oi_2 index values, 7 by 7, first and last} -constraints pdk -body {
    set timing [dict get [::wearchar::liberty::read_cell $kit_lib sky130_fd_sc_hd__a21oi_2] pins Y timing]
    set result {}
    foreach arc $timing {
        dict for {kind table} [dict get $arc tables] {
            set index_1 [dict get $table index_1]
            set index_2 [dict get $table index_2]
            lappend result [list [llength $index_1] [llength $index_2] \
                [expr {[lindex $index_1 0] == 0.01 && [lindex $index_1 end] == 1.5}] \
                [expr {[lindex $index_2 0] == 0.0005 && [lindex $index_2 end] == 0.128184}]]
        }
    }
    lsort -unique $result
} -result {{7 7 1 1}}

test liberty-cell-6 {dfxtp_1 ff group and constraint arcs on D} -constraints pdk -body {
    set cell [::wearchar::liberty::read_cell $kit_lib sky130_fd_sc_hd__dfxtp_1]
    set arcs [dict get $cell pins D timing]
    list [dict get $cell ff] [lmap arc $arcs {dict get $arc timing_type}] \
        [dict get [lindex $arcs 0] tables rise_constraint index_1] \
        [dict get $cell pins Q function]
} -result {{variables {IQ IQ_N} attributes {clocked_on CLK next_state D}} {setup_rising hold_rising} {0.0100000000 0.5000000000 1.5000000000} IQ}

test liberty-cell-7 {dlxtp_1 latch group} -constraints pdk -body {
    set cell [::wearchar::liberty::read_cell $kit_lib sky130_fd_sc_hd__dlxtp_1]
    list [dict get $cell latch] [dict exists $cell ff]
} -result {{variables {IQ IQ_N} attributes {data_in D enable GATE}} 0}

test liberty-has-1 {has_cell for a present cell} -constraints pdk -body {
    ::wearchar::liberty::has_cell $kit_lib sky130_fd_sc_hd__a21oi_2
} -result 1

test liberty-has-2 {has_cell for an absent cell} -constraints pdk -body {
    ::wearchar::liberty::has_cell $kit_lib sky130_fd_sc_hd__nocell_1
} -result 0

test liberty-has-3 {a cell inside a comment is not indexed} -body {
    list [::wearchar::liberty::has_cell [case liberty_small.lib] ghost] \
        [::wearchar::liberty::has_cell [case liberty_small.lib] small_inv]
} -result {0 1}

# ---------------------------------------------------------------------------
# Small library
# ---------------------------------------------------------------------------

test liberty-small-1 {unnamed driver waveform preferred over a named one} -body {
    set waveform [dict get [::wearchar::liberty::read_header [case liberty_small.lib]] driver_waveform]
    list [dict get $waveform name] [dict get $waveform index_2] [dict get $waveform values]
} -result {{} {0 0.5 1} {{0 0.00625 0.0125} {0 0.9375 1.875}}}

test liberty-small-2 {unnamed driver waveform chosen when it comes first} -setup {
    set file [file join $work liberty_waveform_first.lib]
    ::wearchar::write_file $file [join {
        "library (w) \{"
        "  normalized_driver_waveform (t) \{ index_1 (\"1\"); index_2 (\"0, 1\"); values (\"0, 1\"); \}"
        "  normalized_driver_waveform (t) \{ driver_waveform_name : late; index_1 (\"2\"); index_2 (\"0, 1\"); values (\"0, 2\"); \}"
        "\}"} \n]\n
} -body {
    set waveform [dict get [::wearchar::liberty::read_header $file] driver_waveform]
    list [dict get $waveform name] [dict get $waveform index_1] [dict get $waveform values]
} -result {{} 1 {{0 1}}}

test liberty-small-3 {first of two named driver waveforms chosen} -setup {
    set file [file join $work liberty_waveform_named.lib]
    ::wearchar::write_file $file [join {
        "library (w) \{"
        "  normalized_driver_waveform (t) \{ driver_waveform_name : early; index_1 (\"1\"); index_2 (\"0, 1\"); values (\"0, 1\"); \}"
        "  normalized_driver_waveform (t) \{ driver_waveform_name : late; index_1 (\"2\"); index_2 (\"0, 1\"); values (\"0, 2\"); \}"
        "\}"} \n]\n
} -body {
    set waveform [dict get [::wearchar::liberty::read_header $file] driver_waveform]
    list [dict get $waveform name] [dict get $waveform index_1] [dict get $waveform values]
} -result {early 1 {{0 1}}}

test liberty-small-4 {table without index takes the template's} -body {
    set arc [lindex [dict get [::wearchar::liberty::read_cell [case liberty_small.lib] small_inv] pins Y timing] 0]
    list [dict get $arc tables cell_rise index_1] [dict get $arc tables cell_fall index_1] \
        [dict get $arc tables cell_fall index_2]
} -result {{0.02 1.0} {0.01 1.5} {0.001 0.1}}

test liberty-small-5 {unquoted names, ff variables and one-dimensional constraint} -body {
    set cell [::wearchar::liberty::read_cell [case liberty_small.lib] small_dff]
    list [dict get $cell ff] [dict get $cell pins CLK clock] \
        [dict get [lindex [dict get $cell pins D timing] 0] tables]
} -result {{variables {IQ IQN} attributes {clocked_on CLK next_state D}} true {rise_constraint {template setup_2 index_1 {0.01 1.5}}}}

test liberty-small-6 {header without cells after it is still read} -setup {
    set file [file join $work liberty_header_only.lib]
    ::wearchar::write_file $file "library (bare) \{\n  time_unit : \"1ns\";\n  voltage_map (VDD, 0.7);\n\}\n"
} -body {
    set header [::wearchar::liberty::read_header $file]
    list [dict get $header name] [dict get $header attributes] [dict get $header voltage_map] \
        [dict get $header driver_waveform] [::wearchar::liberty::has_cell $file bare]
} -result {bare {time_unit 1ns} {VDD 0.7} {} 0}

test liberty-small-7 {index dropped when the file changes size} -setup {
    set file [file join $work liberty_changing.lib]
    ::wearchar::write_file $file "library (a) \{\n  cell (first) \{\n    area : 1;\n  \}\n\}\n"
} -body {
    set before [::wearchar::liberty::has_cell $file first]
    ::wearchar::write_file $file "library (a) \{\n  cell (second_cell) \{\n    area : 1;\n  \}\n\}\n"
    list $before [::wearchar::liberty::has_cell $file first] [::wearchar::liberty::has_cell $file second_cell]
} -result {1 0 1}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test liberty-bad-1 {unbalanced brace} -body {
    failure {::wearchar::liberty::read_cell [case liberty_unbalanced.lib] small_dff}
} -match glob -result {{WEARCHAR FAIL} {*liberty_unbalanced.lib: unbalanced braces*cell small_inv at line 59*}}

test liberty-bad-2 {unbalanced brace also stops the header} -body {
    failure {::wearchar::liberty::read_header [case liberty_unbalanced.lib]}
} -match glob -result {{WEARCHAR FAIL} {*liberty_unbalanced.lib: unbalanced braces*}}

test liberty-bad-3 {truncated file} -body {
    failure {::wearchar::liberty::read_cell [case liberty_truncated.lib] small_inv}
} -match glob -result {{WEARCHAR FAIL} {*liberty_truncated.lib: unbalanced braces*cell small_dff*truncated*}}

test liberty-bad-4 {library group not closed after the last cell} -setup {
    set file [file join $work liberty_unclosed.lib]
    ::wearchar::write_file $file "library (a) \{\n  cell (only) \{\n    area : 1;\n  \}\n"
} -body {
    failure {::wearchar::liberty::read_header $file}
} -match glob -result {{WEARCHAR FAIL} {*liberty_unclosed.lib: *library group is not closed*}}

test liberty-bad-5 {missing file} -body {
    failure {::wearchar::liberty::read_header [case liberty_none.lib]}
} -match glob -result {{WEARCHAR FAIL} {*liberty_none.lib: Liberty file not found}}

test liberty-bad-6 {missing file in has_cell} -body {
    failure {::wearchar::liberty::has_cell [case liberty_none.lib] small_inv}
} -match glob -result {{WEARCHAR FAIL} {*liberty_none.lib: Liberty file not found}}

test liberty-bad-7 {absent cell names the file and the cell} -body {
    failure {::wearchar::liberty::read_cell [case liberty_small.lib] small_nand}
} -match glob -result {{WEARCHAR FAIL} {*liberty_small.lib: cell 'small_nand' is not in this Liberty file}}

test liberty-bad-8 {absent cell in the kit file} -constraints pdk -body {
    failure {::wearchar::liberty::read_cell $kit_lib sky130_fd_sc_hd__nocell_1}
} -match glob -result {{WEARCHAR FAIL} {*sky130_fd_sc_hd__tt_025C_1v80.lib: cell 'sky130_fd_sc_hd__nocell_1'*}}

test liberty-bad-9 {not a Liberty file} -body {
    failure {::wearchar::liberty::read_header [case liberty_notlib.lib]}
} -match glob -result {{WEARCHAR FAIL} {*liberty_notlib.lib: not a Liberty file*}}

test liberty-bad-10 {statement without a colon, with its line number} -body {
    failure {::wearchar::liberty::read_cell [case liberty_garbled.lib] small_inv}
} -match glob -result {{WEARCHAR FAIL} {*liberty_garbled.lib: line 83: expected ':' or '(' after 'direction'}}

test liberty-bad-11 {bus group rejected} -body {
    failure {::wearchar::liberty::read_cell [case liberty_bus.lib] small_dff}
} -match glob -result {{WEARCHAR FAIL} {*liberty_bus.lib: line 123: cell 'small_dff': bus groups are not supported (bus Q)}}

test liberty-bad-12 {string not closed} -setup {
    set file [file join $work liberty_open_string.lib]
    ::wearchar::write_file $file "library (a) \{\n  cell (only) \{\n    area : 1;\n    pin (A) \{ direction : \"input; \}\n  \}\n\}\n"
} -body {
    failure {::wearchar::liberty::read_cell $file only}
} -match glob -result {{WEARCHAR FAIL} {*liberty_open_string.lib: line 4: string not closed}}

test liberty-bad-13 {cell without area} -setup {
    set file [file join $work liberty_no_area.lib]
    ::wearchar::write_file $file "library (a) \{\n  cell (only) \{\n    pin (A) \{ direction : input; \}\n  \}\n\}\n"
} -body {
    failure {::wearchar::liberty::read_cell $file only}
} -match glob -result {{WEARCHAR FAIL} {*liberty_no_area.lib: cell 'only' has no area}}

# ---------------------------------------------------------------------------
# Non-finite numbers
# ---------------------------------------------------------------------------

# a copy of tests/cases/liberty_small.lib with one text replaced
proc small_with {name old new} {
    set text [::wearchar::read_file [case liberty_small.lib]]
    if {[string first $old $text] < 0} {
        error "'$old' not in liberty_small.lib"
    }
    ::wearchar::write_file [file join $::work $name] [string map [list $old $new] $text]
}

test liberty-finite-1 {nan in inv_1's delay tables refuses the file, naming the file, cell and groups} -body {
    failure {::wearchar::liberty::read_header [case liberty_inv_nan.lib]}
} -match glob -result {{WEARCHAR FAIL} {wearchar: */tests/cases/liberty_inv_nan.lib: numbers that are not finite:
    line 177: cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, cell_rise, values: 'nan' in 100 of 100 numbers
    line 205: cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, cell_fall, values: 'nan' in 100 of 100 numbers}}

test liberty-finite-2 {inf in inv_1's delay tables refuses every cell of the file, buf_1 included} -body {
    list [failure {::wearchar::liberty::read_cell [case liberty_inv_inf.lib] sky130_fd_sc_hd__buf_1}] \
         [failure {::wearchar::liberty::has_cell [case liberty_inv_inf.lib] sky130_fd_sc_hd__buf_1}]
} -match glob -result [lrepeat 2 {{WEARCHAR FAIL} {wearchar: */tests/cases/liberty_inv_inf.lib: numbers that are not finite:
    line 177: cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, cell_rise, values: 'inf' in 100 of 100 numbers
    line 205: cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, cell_fall, values: 'inf' in 100 of 100 numbers}}]

test liberty-finite-3 {every spelling and place of a non-finite number is refused by its group} -body {
    set result {}
    foreach {old new} {
        {values ("0.1, 0.2", "0.3, 0.4");}  {values ("0.1, -inf", "0.3, 0.4");}
        {index_2 ("0.002, 0.2");}           {index_2 ("0.002, Infinity");}
        {capacitance : 0.0023;}             {capacitance : NaN;}
        {index_2 ("0.001, 0.1");}           {index_2 ("0.001, +INF");}
        {nom_voltage : 1.8;}                {nom_voltage : -Infinity;}
        {values ("0.1, 0.2", "0.3, 0.4");}  {values ("0.1, 0.2", "0.3, 1e309");}
    } {
        set path [small_with liberty_nonfinite.lib $old $new]
        ::wearchar::liberty::forget $path
        lappend result [lindex [split [lindex [failure {::wearchar::liberty::read_header $path}] 1] \n] 1]
    }
    join $result \n
} -result {    line 95: cell small_inv, pin Y, timing from A, cell_fall, values: '-inf' in 1 of 4 numbers
    line 90: cell small_inv, pin Y, timing from A, cell_rise, index_2: 'Infinity' in 1 of 2 numbers
    line 80: cell small_inv, pin A, capacitance: 'NaN'
    line 35: library, lu_table_template delay_2x2, index_2: '+INF' in 1 of 2 numbers
    line 22: library, nom_voltage: '-Infinity'
    line 95: cell small_inv, pin Y, timing from A, cell_fall, values: '1e309' in 1 of 4 numbers}

test liberty-finite-4 {the greatest double and names that spell nan or inf are read} -body {
    set path [small_with liberty_finite.lib {values ("0.1, 0.2", "0.3, 0.4");} \
                  {values ("0.1, 0.2", "0.3, 1.7976931348623157e308");}]
    set text [string map {"pin (A)" "pin (inf)" {related_pin : "A"} {related_pin : "inf"}
                          {function : "!A"} {function : "!inf"} {cell_footprint : "inv"} {cell_footprint : "nan"}} \
                  [::wearchar::read_file $path]]
    ::wearchar::write_file $path "/* nan inf */\n$text"
    ::wearchar::liberty::forget $path
    set cell [::wearchar::liberty::read_cell $path small_inv]
    list [::wearchar::liberty::read_library $path] [dict get $cell pins Y function] \
         [dict get [lindex [dict get $cell pins Y timing] 0] related_pin]
} -result {{small_inv small_dff} !inf inf}

test liberty-finite-6 {ten findings: the first eight are listed and the rest counted} -body {
    set path [file join $work liberty_ten_nan.lib]
    set text "library (ten) \{\n"
    for {set i 1} {$i <= 10} {incr i} {
        append text "  cell (c$i) \{\n    area : nan;\n  \}\n"
    }
    ::wearchar::write_file $path "$text\}\n"
    set lines [split [lindex [failure {::wearchar::liberty::read_header $path}] 1] \n]
    list [llength $lines] [lindex $lines 1] [lindex $lines end]
} -result {10 {    line 3: cell c1, area: 'nan'} {    and 2 more}}

test liberty-finite-5 {the check of a number's spelling} -body {
    lmap value {nan NaN -nan inf -inf +Inf Infinity -INFINITY 1e309 -1e309 1e308 1e-400 0 1.5 inf_1 nand A ""} {
        ::wearchar::liberty::nonfinite $value
    }
} -result {1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0}

# ---------------------------------------------------------------------------
# Compressed Liberty
# ---------------------------------------------------------------------------

test liberty-gzip-1 {.lib.gz read like the plain file} -setup {
    set file [file join [::tcltest::temporaryDirectory] liberty_small-[pid].lib.gz]
    set channel [open $file wb]
    puts -nonewline $channel [zlib gzip [::wearchar::read_file [case liberty_small.lib]]]
    close $channel
} -body {
    list [expr {[::wearchar::liberty::read_header $file] eq [::wearchar::liberty::read_header [case liberty_small.lib]]}] \
        [expr {[::wearchar::liberty::read_cell $file small_dff] eq [::wearchar::liberty::read_cell [case liberty_small.lib] small_dff]}] \
        [::wearchar::liberty::has_cell $file small_inv]
} -cleanup {
    file delete $file
} -result {1 1 1}

test liberty-gzip-2 {.lib.gz that is not gzip data} -setup {
    set file [file join $work liberty_plain.lib.gz]
    file copy -force [case liberty_small.lib] $file
} -body {
    failure {::wearchar::liberty::read_header $file}
} -match glob -result {{WEARCHAR FAIL} {*liberty_plain.lib.gz: cannot read*}}

test liberty-gzip-3 {.lib.gz cut short} -setup {
    set file [file join $work liberty_cut.lib.gz]
    set data [zlib gzip [::wearchar::read_file [case liberty_small.lib]]]
    set channel [open $file wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
} -body {
    failure {::wearchar::liberty::read_header $file}
} -match glob -result {{WEARCHAR FAIL} {*liberty_cut.lib.gz: *}}

# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

test liberty-write-1 {inv_1 header round trip} -constraints pdk -body {
    set file [file join $work wearchar_test_inv.lib]
    ::wearchar::liberty::write $file [inv_library $kit_lib]
    set kit [::wearchar::liberty::read_header $kit_lib]
    set back [::wearchar::liberty::read_header $file]
    set result {}
    foreach key {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit
                 delay_model input_threshold_pct_rise output_threshold_pct_fall
                 slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall
                 slew_derate_from_library} {
        if {![same [dict get $kit attributes $key] [dict get $back attributes $key]]} {
            lappend result $key
        }
    }
    set waveform [dict get $back driver_waveform]
    foreach key {index_1 index_2} {
        if {![same_list [dict get $kit driver_waveform $key] [dict get $waveform $key]]} {
            lappend result waveform.$key
        }
    }
    if {![same_list [concat {*}[dict get $kit driver_waveform values]] [concat {*}[dict get $waveform values]]]} {
        lappend result waveform.values
    }
    lappend result [dict get $back name] [dict get $back attributes nom_voltage] \
        [dict get $back attributes default_operating_conditions] \
        [dict get $back voltage_map VPWR] [dict get $back voltage_map VPB] \
        [dict get $back voltage_map VGND] [dict keys [dict get $back templates]] \
        [dict get $back complex capacitive_load_unit]
} -result {wearchar_test_inv 1.62 wc_1v62_25C 1.62 1.62 0.0000000000 {power_outputs_1 del_1_7_7 driver_waveform_template} {1.0000000000 pf}}

test liberty-write-2 {inv_1 cell round trip} -constraints pdk -body {
    set file [file join $work wearchar_test_inv.lib]
    set library [inv_library $kit_lib]
    ::wearchar::liberty::write $file $library
    set written [lindex [dict get $library cells] 0]
    set back [::wearchar::liberty::read_cell $file sky130_fd_sc_hd__inv_1]
    set result [list [same [dict get $written area] [dict get $back area]] \
        [expr {[dict get $written pg_pins] eq [dict get $back pg_pins]}] \
        [dict keys [dict get $back pins]] [dict get $back leakage_states]]
    dict for {pin attributes} [dict get $written pins] {
        lappend result $pin [pin_differences $attributes [dict get $back pins $pin]]
    }
    set result
} -result {1 1 {A Y} {A !A} A {} Y {}}

test liberty-write-3 {OpenSTA reads the written inv_1 library without a warning} -constraints {pdk sta} -body {
    set file [file join $work wearchar_test_inv.lib]
    ::wearchar::liberty::write $file [inv_library $kit_lib]
    run_sta $file wearchar_test_inv
} -result {1 1}

test liberty-write-4 {Yosys reads the written inv_1 library} -constraints {pdk yosys} -body {
    set file [file join $work wearchar_test_inv.lib]
    ::wearchar::liberty::write $file [inv_library $kit_lib]
    run_yosys $file
} -result sky130_fd_sc_hd__inv_1

test liberty-write-5 {a 10 by 9 table gets the template TEMPLATE_10x9} -constraints pdk -body {
    set library [inv_library $kit_lib]
    set index_1 {0.01 0.02 0.04 0.08 0.16 0.32 0.5 0.75 1.0 1.5}
    set index_2 {0.0005 0.001 0.002 0.004 0.008 0.016 0.04 0.1 0.181284}
    set table [ramp [dict create template del_1_7_7 index_1 $index_1 index_2 $index_2] 0.02 0.4 6.0]
    set cell [lindex [dict get $library cells] 0]
    dict set cell pins Y timing [list [dict replace [lindex [dict get $cell pins Y timing] 0] \
        tables [dict replace [dict get [lindex [dict get $cell pins Y timing] 0] tables] cell_rise $table]]]
    dict set library cells [list $cell]
    set file [file join $work wearchar_test_resized.lib]
    ::wearchar::liberty::write $file $library
    set header [::wearchar::liberty::read_header $file]
    set tables [dict get [lindex [dict get [::wearchar::liberty::read_cell $file sky130_fd_sc_hd__inv_1] pins Y timing] 0] tables]
    list [dict keys [dict get $header templates]] \
        [dict get $tables cell_rise template] [dict get $tables cell_fall template] \
        [same_list [dict get $header templates del_1_7_7_10x9 index_1] $index_1] \
        [same_list [dict get $header templates del_1_7_7_10x9 index_2] $index_2] \
        [same_list [dict get $tables cell_rise index_1] $index_1]
} -result {{power_outputs_1 del_1_7_7 driver_waveform_template del_1_7_7_10x9} del_1_7_7_10x9 del_1_7_7 1 1 1}

test liberty-write-6 {OpenSTA and Yosys read the resized library} -constraints {pdk sta yosys} -body {
    set file [file join $work wearchar_test_resized.lib]
    list [run_sta $file wearchar_test_inv] [run_yosys $file]
} -result {{1 1} sky130_fd_sc_hd__inv_1}

test liberty-write-7 {table values keep 0.01 ps steps at 1.5 ns} -constraints pdk -body {
    set library [inv_library $kit_lib]
    set cell [lindex [dict get $library cells] 0]
    set arc [lindex [dict get $cell pins Y timing] 0]
    set table [dict get $arc tables cell_rise]
    lset table end end end 1.50001
    lset table end end end-1 1.49999
    dict set arc tables cell_rise $table
    dict set cell pins Y timing [list $arc]
    dict set library cells [list $cell]
    set file [file join $work wearchar_test_digits.lib]
    ::wearchar::liberty::write $file $library
    regexp -inline {"[^"]*1\.49999, 1\.50001"} [::wearchar::read_file $file]
} -match glob -result {*1.49999, 1.50001*}

test liberty-write-8 {one row too many fails naming cell, pin and table} -constraints pdk -setup {
    set file [file join $work wearchar_test_rows.lib]
    file delete $file
} -body {
    set library [inv_library $kit_lib]
    set cell [lindex [dict get $library cells] 0]
    set arc [lindex [dict get $cell pins Y timing] 0]
    set table [dict get $arc tables cell_fall]
    dict lappend table values [lindex [dict get $table values] end]
    dict set arc tables cell_fall $table
    dict set cell pins Y timing [list $arc]
    dict set library cells [list $cell]
    list [failure {::wearchar::liberty::write $file $library}] [file exists $file]
} -match glob -result {{{WEARCHAR FAIL} {*wearchar_test_rows.lib: cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, cell_fall: 8 rows of values, index_1 has 7}} 0}

test liberty-write-9 {one value short in a row fails} -constraints pdk -body {
    set library [inv_library $kit_lib]
    set cell [lindex [dict get $library cells] 0]
    set arc [lindex [dict get $cell pins Y timing] 0]
    set table [dict get $arc tables rise_transition]
    dict set table values [lreplace [dict get $table values] 3 3 [lrange [lindex [dict get $table values] 3] 1 end]]
    dict set arc tables rise_transition $table
    dict set cell pins Y timing [list $arc]
    dict set library cells [list $cell]
    failure {::wearchar::liberty::write [file join $work wearchar_test_short.lib] $library}
} -match glob -result {{WEARCHAR FAIL} {*cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, rise_transition: a row of 6 values, index_2 has 7}}

test liberty-write-10 {one-dimensional table, one value too many and one too few} -body {
    set result {}
    foreach values {{{0.04 0.05 0.06}} {{0.04}}} {
        set library [small_library]
        set cell [lindex [dict get $library cells] 0]
        set arc [lindex [dict get $cell pins D timing] 0]
        dict set arc tables rise_constraint values $values
        dict set cell pins D timing [list $arc]
        dict set library cells [list $cell]
        lappend result [lindex [failure {::wearchar::liberty::write [file join $work wearchar_test_1d.lib] $library}] 1]
    }
    set result
} -match glob -result {{*cell small_dff, pin D, timing from CLK, rise_constraint: 3 values for an index of 2} {*rise_constraint: 1 values for an index of 2}}

test liberty-write-11 {template not in the kit header} -body {
    set library [small_library]
    set cell [lindex [dict get $library cells] 0]
    set arc [lindex [dict get $cell pins Q timing] 0]
    dict set arc tables cell_rise template delay_9x9
    dict set cell pins Q timing [list $arc]
    dict set library cells [list $cell]
    failure {::wearchar::liberty::write [file join $work wearchar_test_template.lib] $library}
} -match glob -result {{WEARCHAR FAIL} {*pin Q, timing from CLK, cell_rise: template 'delay_9x9' is not in the kit header}}

test liberty-write-12 {value that is not a number} -body {
    set library [small_library]
    set cell [lindex [dict get $library cells] 0]
    set arc [lindex [dict get $cell pins Q timing] 0]
    dict set arc tables cell_fall values {{0.1 0.2} {0.3 nan}}
    dict set cell pins Q timing [list $arc]
    dict set library cells [list $cell]
    failure {::wearchar::liberty::write [file join $work wearchar_test_nan.lib] $library}
} -match glob -result {{WEARCHAR FAIL} {*pin Q, timing from CLK, cell_fall: 'nan' is not a finite number}}

test liberty-write-13 {corner without a voltage} -body {
    set library [small_library]
    dict unset library corner voltage
    failure {::wearchar::liberty::write [file join $work wearchar_test_corner.lib] $library}
} -result {{WEARCHAR USAGE} {wearchar: library: corner lacks 'voltage'}}

test liberty-write-14 {corner voltage that is not a number} -body {
    set library [small_library]
    dict set library corner voltage 1.6V
    failure {::wearchar::liberty::write [file join $work wearchar_test_corner.lib] $library}
} -result {{WEARCHAR USAGE} {wearchar: corner: voltage '1.6V' is not a number}}

test liberty-write-15 {sequential library round trip} -body {
    set file [file join $work wearchar_test_small.lib]
    set library [small_library]
    ::wearchar::liberty::write $file $library
    set back [::wearchar::liberty::read_cell $file small_dff]
    set header [::wearchar::liberty::read_header $file]
    set written [lindex [dict get $library cells] 0]
    set result [list [dict get $back ff] [dict get $header voltage_map] \
        [dict get $header operating_conditions]]
    dict for {pin attributes} [dict get $written pins] {
        lappend result $pin [pin_differences $attributes [dict get $back pins $pin]]
    }
    set result
} -result {{variables {IQ IQN} attributes {clocked_on CLK next_state D}} {VPWR 1.6 VGND 0} {slow {process 1 temperature 125 voltage 1.6 tree_type balanced_tree}} CLK {} D {} Q {}}

test liberty-write-16 {OpenSTA and Yosys read the sequential library} -constraints {sta yosys} -body {
    set file [file join $work wearchar_test_small.lib]
    ::wearchar::liberty::write $file [small_library]
    list [run_sta $file wearchar_test_small] [run_yosys $file]
} -result {{1 2} small_dff}

test liberty-write-19 {a non-finite attribute, index or leakage fails naming cell and group, and nothing is written} -body {
    set file [file join $work wearchar_test_nonfinite.lib]
    set result {}
    foreach {where value} {capacitance inf index_1 -Infinity leakage NaN max_capacitance 1e309} {
        set library [small_library]
        set cell [lindex [dict get $library cells] 0]
        switch -- $where {
            capacitance {
                dict set cell pins D capacitance $value
            }
            index_1 {
                set arc [lindex [dict get $cell pins Q timing] 0]
                dict set arc tables rise_transition index_1 [list 0.01 $value]
                dict set cell pins Q timing [list $arc]
            }
            leakage {
                dict set cell leakage [list [dict create when D value $value]]
            }
            max_capacitance {
                dict set cell pins Q max_capacitance $value
            }
        }
        dict set library cells [list $cell]
        file delete $file
        lappend result [lindex [failure {::wearchar::liberty::write $file $library}] 1] [file exists $file]
    }
    set result
} -match glob -result {{*wearchar_test_nonfinite.lib: cell small_dff, pin D, capacitance: 'inf' is not a finite number} 0 {*: cell small_dff, pin Q, timing from CLK, rise_transition: '-Infinity' is not a finite number} 0 {*: cell small_dff leakage: 'NaN' is not a finite number} 0 {*: cell small_dff, pin Q, max_capacitance: '1e309' is not a finite number} 0}

test liberty-read-1 {a whole library is read cell by cell, and one without cells has none} -body {
    set file [file join $work wearchar_test_empty.lib]
    set library [small_library]
    dict set library cells {}
    ::wearchar::liberty::write $file $library
    list [::wearchar::liberty::read_library [case liberty_small.lib]] [::wearchar::liberty::read_library $file] \
         [dict get [::wearchar::liberty::index_of $file] cells]
} -result {{small_inv small_dff} {} {}}

test liberty-write-20 {a non-finite corner voltage fails as a usage error} -body {
    set library [small_library]
    dict set library corner voltage nan
    failure {::wearchar::liberty::write [file join $work wearchar_test_corner.lib] $library}
} -result {{WEARCHAR USAGE} {wearchar: corner: voltage 'nan' is not a finite number}}

# ---------------------------------------------------------------------------
# Tie cell
# ---------------------------------------------------------------------------

# conb_1 as lib writes it: constant outputs and the cell's leakage, and
# nothing that was not measured
proc tie_library {} {
    set header [::wearchar::liberty::read_header [case liberty_small.lib]]
    set pins [dict create \
        HI {direction output function 1 related_power_pin VPWR related_ground_pin VGND} \
        LO {direction output function 0 related_power_pin VPWR related_ground_pin VGND}]
    set tie [dict create name small_tie area 3.7536 pins $pins leakage {} \
        cell_leakage_power 0.00025]
    dict create name wearchar_test_tie comment "liberty.test" header $header \
        corner {name slow process 1 temperature 125 voltage 1.6} cells [list $tie]
}

test liberty-quote-1 {an expression is quoted even where it reads as a number, a value is not} -body {
    list [::wearchar::liberty::quote 1 function] [::wearchar::liberty::quote 0 when] \
         [::wearchar::liberty::quote 1 value] [::wearchar::liberty::quote 0.0017 capacitance] \
         [::wearchar::liberty::quote !A function] [::wearchar::liberty::quote input direction]
} -result {{"1"} {"0"} 1 0.0017 {"!A"} {"input"}}

test liberty-write-17 {a tie cell: its constant functions quoted, its leakage, and no table or capacitance} -body {
    set file [file join $work wearchar_test_tie.lib]
    ::wearchar::liberty::write $file [tie_library]
    set text [::wearchar::read_file $file]
    set back [::wearchar::liberty::read_cell $file small_tie]
    list [regexp -all {function : "1";} $text] [regexp -all {function : "0";} $text] \
         [regexp -all {cell_leakage_power : 0.00025;} $text] \
         [regexp {capacitance|timing|internal_power|leakage_power \(} $text] \
         [dict get $back pins HI function] [dict get $back pins LO function]
} -result {1 1 1 0 1 0}

test liberty-write-18 {OpenSTA and Yosys read the tie library} -constraints {sta yosys} -body {
    set file [file join $work wearchar_test_tie.lib]
    ::wearchar::liberty::write $file [tie_library]
    list [run_sta $file wearchar_test_tie] [run_yosys $file]
} -result {{1 0} small_tie}

file delete -force $work
cleanupTests
