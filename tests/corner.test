# ---------------------------------------------------------------------------
# corner.test : corner names, header units and committed grids
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set cases [file join $::tests_dir cases]
set work [scratch_work corner]
set kit {name sky130_fd_sc_hd vdd 1.80}

proc corner_of {name} {
    set corner [::wearchar::lib::corner $name $::kit]
    lmap key {name fresh temp temp_name vdd mission method} {dict get $corner $key}
}

# ---------------------------------------------------------------------------
# Corner names
# ---------------------------------------------------------------------------

test corner-1.1 {fresh_typ: 25 C, nominal supply, no mission} -body {
    corner_of fresh_typ
} -result {fresh_typ 1 25 typ 1.80 {} fresh}

test corner-1.2 {fresh_hot: 125 C} -body {
    corner_of fresh_hot
} -result {fresh_hot 1 125 hot 1.80 {} fresh}

test corner-1.3 {fresh_cold: -40 C} -body {
    corner_of fresh_cold
} -result {fresh_cold 1 -40 cold 1.80 {} fresh}

test corner-1.4 {cabin_end_hot_powerlaw: 125 C, power law, mission cabin} -body {
    corner_of cabin_end_hot_powerlaw
} -result {cabin_end_hot_powerlaw 0 125 hot 1.80 cabin powerlaw}

test corner-1.5 {cabin_end_hot means cet} -body {
    corner_of cabin_end_hot
} -result {cabin_end_hot 0 125 hot 1.80 cabin cet}

test corner-1.7 {aged corners of one mission and temperature share one group, in the order asked} -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set groups [::wearchar::lib::group [lmap name {fresh_typ cabin_end_hot_powerlaw cabin_end_hot cabin_end_typ} {
        ::wearchar::lib::corner $name $kit
    }]]
    lmap group $groups {
        list [dict get $group name] [expr {[dict exists $group methods] ? [dict get $group methods] : {}}] \
             [expr {[dict exists $group names] ? [dict get $group names] : {}}]
    }
} -result {{fresh_typ {} {}} {cabin_end_hot {powerlaw cet} {powerlaw cabin_end_hot_powerlaw cet cabin_end_hot}} {cabin_end_typ cet {cet cabin_end_typ}}}

test corner-1.6 {a logmsa corner names its method} -body {
    corner_of cabin_end_typ_logmsa
} -result {cabin_end_typ_logmsa 0 25 typ 1.80 cabin logmsa}

test corner-1.7 {an unknown temperature is a usage error naming -corner} -body {
    list [catch {corner_of cabin_end_warm} message options] $message [dict get $options -errorcode]
} -match glob -result {1 {wearchar: -corner: 'cabin_end_warm' is not a corner name; accepted: *} {WEARCHAR USAGE -corner}}

test corner-1.8 {an unknown time is a usage error naming -corner} -body {
    corner_of cabin_mid_hot
} -returnCodes error -match glob -result {wearchar: -corner: 'cabin_mid_hot' is not a corner name*}

test corner-1.9 {an unknown method is a usage error naming it} -body {
    corner_of cabin_end_hot_fastage
} -returnCodes error -result {wearchar: -corner: unknown method 'fastage' in 'cabin_end_hot_fastage'; accepted: powerlaw, logmsa, cet}

test corner-1.10 {empty and partial names are usage errors} -body {
    list [catch {corner_of ""} one] $one [catch {corner_of fresh} two] $two \
        [catch {corner_of fresh_hot_powerlaw} three] $three
} -match glob -result {1 {wearchar: -corner: '' is not a corner name*} 1 {wearchar: -corner: 'fresh' is not a corner name*} 1 {wearchar: -corner: 'fresh_hot_powerlaw' is not a corner name*}}

test corner-1.11 {the lib command without -corner names the option} -body {
    wearchar lib
} -returnCodes error -match glob -result {wearchar: -corner: needs a corner name*}

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

test corner-2.1 {1ns, 1pf, 1nW and 1mA} -body {
    lmap text {1ns 1pf 1nW 1mA} {format %g [::wearchar::lib::unit_scale $text unit]}
} -result {1e-09 1e-12 1e-09 0.001}

test corner-2.2 {1ps, 1ff, 1kohm, 1V and a number with spaces} -body {
    lmap text {1ps 1ff 1kohm 1V { 10 ps }} {format %g [::wearchar::lib::unit_scale $text unit]}
} -result {1e-12 1e-15 1000 1 1e-11}

test corner-2.3 {an unknown prefix fails naming the attribute} -body {
    ::wearchar::lib::unit_scale 1xs time_unit
} -returnCodes error -result {wearchar: time_unit: unit '1xs' not understood}

test corner-2.4 {an unknown unit fails naming the attribute} -body {
    ::wearchar::lib::unit_scale 1parsec time_unit
} -returnCodes error -result {wearchar: time_unit: unit '1parsec' not understood}

test corner-2.5 {a unit without a number fails} -body {
    ::wearchar::lib::unit_scale ns time_unit
} -returnCodes error -result {wearchar: time_unit: unit 'ns' not understood}

test corner-2.6 {a garbled number fails naming the attribute} -body {
    ::wearchar::lib::unit_scale 1.2.3ns time_unit
} -returnCodes error -result {wearchar: time_unit: unit '1.2.3ns' not understood}

# ---------------------------------------------------------------------------
# Header facts
# ---------------------------------------------------------------------------

test corner-3.1 {the sky130 tt header gives thresholds and units} -constraints pdk -body {
    set typical [lindex [dict get [::wearchar::kit::load sky130_fd_sc_hd] liberty_typical] 0]
    set facts [::wearchar::lib::header_facts [::wearchar::liberty::read_header $typical]]
    list [lmap key {in_rise out_fall lower_rise upper_rise derate} {
              expr {double([dict get $facts thresholds $key])}
          }] [dict map {key value} [dict get $facts units] {format %g $value}]
} -result {{50.0 50.0 20.0 80.0 1.0} {time 1e-09 cap 1e-12 leakage 1e-09}}

test corner-3.2 {a header without a threshold fails naming it} -body {
    set header {attributes {time_unit 1ns leakage_power_unit 1nW} complex {capacitive_load_unit {1 pf}}}
    ::wearchar::lib::header_facts $header
} -returnCodes error -result {wearchar: input_threshold_pct_rise: missing from the kit header}

# ---------------------------------------------------------------------------
# Committed grids
# ---------------------------------------------------------------------------

proc kit_with_grids {file} {
    set dir [file join $::work kit-[file rootname $file]]
    file mkdir $dir
    if {$file ne ""} {
        file copy -force [file join $::cases $file] [file join $dir grids.tcl]
    }
    dict create name sky130_fd_sc_hd dir $dir
}

test corner-4.1 {no grid file: no committed grids} -body {
    ::wearchar::lib::grids [kit_with_grids ""]
} -result {}

test corner-4.2 {a grid file gives index values by cell and pin} -body {
    dict get [::wearchar::lib::grids [kit_with_grids corner_grids.tcl]] sky130_fd_sc_hd__inv_1 A index_1
} -result {0.01 0.1 0.5 1.5}

test corner-4.3 {a garbled grid file fails naming it} -body {
    set kit [kit_with_grids corner_grids_garbled.tcl]
    ::wearchar::lib::grids $kit
} -returnCodes error -result "wearchar: [file join $work kit-corner_grids_garbled grids.tcl]: garbled grid file"

test corner-4.4 {energy axes of their own are read beside the timing axes} -body {
    set grids [::wearchar::lib::grids [kit_with_grids corner_grids_power.tcl]]
    list [dict get $grids sky130_fd_sc_hd__inv_1 A power_1] [dict get $grids sky130_fd_sc_hd__inv_1 A power_2]
} -result {{0.01 0.3 0.9 1.5} {0.0005 0.05 0.1}}

test corner-4.5 {energy axes for one axis only, and an axis that does not rise, fail} -body {
    list [catch {::wearchar::lib::grids [kit_with_grids corner_grids_half_power.tcl]} one] $one \
         [catch {::wearchar::lib::grids [kit_with_grids corner_grids_falling.tcl]} two] $two
} -match glob -result {1 {*grids.tcl: sky130_fd_sc_hd__inv_1 A needs index_1 and index_2, and power_1 with power_2*} 1 {*grids.tcl: sky130_fd_sc_hd__inv_1 A index_1 is not a rising list of two values or more}}

# the energy tables get points of their own, kinds pgrid and punseen
test corner-4.6 {energy axes of their own add their grid and unseen points} -body {
    set points [::wearchar::lib::points {0.01 0.3 0.9 1.5} {0.0005 0.05 0.1} pgrid punseen]
    list [llength [lsearch -all -index 0 $points pgrid]] [llength [lsearch -all -index 0 $points punseen]] \
         [lindex $points end]
} -result {12 6 {pgrid 3 2 1.5 0.1}}

file delete -force $work
cleanupTests
