# ---------------------------------------------------------------------------
# mapped.tcl : worst paths and SDF of a mapped netlist
# ---------------------------------------------------------------------------
# Environment: WEARCHAR_LIB, WEARCHAR_VERILOG, WEARCHAR_TOP, WEARCHAR_SLEW
# (ns), WEARCHAR_LOAD (pF), WEARCHAR_SDF (empty for none).

foreach name {WEARCHAR_LIB WEARCHAR_VERILOG WEARCHAR_TOP WEARCHAR_SLEW WEARCHAR_LOAD WEARCHAR_SDF} {
    if {![info exists ::env($name)]} {
        puts "mapped: $name not set"
        exit 1
    }
}
read_liberty $::env(WEARCHAR_LIB)
read_verilog $::env(WEARCHAR_VERILOG)
link_design $::env(WEARCHAR_TOP)

# Commands and reports in ns and pF whatever the library's units, so that
# libraries of different units are timed alike and compare; the SDF stays
# in the library's time unit.
set_cmd_units -time ns -capacitance pF
report_units

set_input_transition $::env(WEARCHAR_SLEW) [all_inputs]
set_load $::env(WEARCHAR_LOAD) [all_outputs]

# worst path to every endpoint
report_checks -unconstrained -path_delay max -group_path_count 100000 -endpoint_path_count 1 \
    -fields {slew cap input_pins} -digits 6

if {$::env(WEARCHAR_SDF) ne ""} {
    write_sdf -digits 6 -no_timestamp $::env(WEARCHAR_SDF)
    puts "sdf $::env(WEARCHAR_SDF)"
}
exit 0
