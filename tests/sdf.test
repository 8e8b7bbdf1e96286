# ---------------------------------------------------------------------------
# sdf.test : SDF of the mapped adder read back by sta/read_all.tcl
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work   [scratch_work sdf]
set cases  [file join $::tests_dir cases]
set fresh  [file join $cases mapping_fresh_hot.lib]
set aged   [file join $cases mapping_cabin_end_hot.lib]
set reader [file join $::repo_root sta read_all.tcl]
testConstraint tools [expr {[auto_execok yosys] ne "" && [auto_execok sta] ne ""}]

proc text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a copy of the good SDF with one header text replaced
proc garbled {name old new} {
    set text [text_of $::sdf]
    if {[string first $old $text] < 0} {
        error "'$old' not in $::sdf"
    }
    write_text [file join $::work $name.sdf] [string map [list $old $new] $text]
}

proc run {args} {
    set channel [open |[concat $args [list 2>@1]] r]
    set output [string trimright [read $channel] \n]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    list $status $output
}

proc read_sdf {sdf {netlist ""} {liberty ""}} {
    if {$netlist eq ""} {
        set netlist $::netlist
    }
    if {$liberty eq ""} {
        set liberty $::fresh
    }
    run [info nameofexecutable] $::reader -sdf $sdf $netlist $liberty
}

# mapped adder and its SDF, written as the mapping gate writes them
set netlist [file join $work adder4 mapped.v]
set sdf     [file join $work adder4 mapped.sdf]
if {[testConstraint tools]} {
    set mapped [::wearchar::synth::map $fresh [file join $cases adder4.v] [file join $work adder4]]
    ::wearchar::synth::sta $fresh $netlist [dict get $mapped top] $sdf
}

# ---------------------------------------------------------------------------
# Clean SDF
# ---------------------------------------------------------------------------

test sdf-1.1 {the written SDF reads back with every arc annotated} -constraints tools -body {
    lassign [read_sdf $sdf] status output
    list $status [regexp {^ok    \S+mapped.sdf \(design adder4, arcs annotated: (\d+) of \1\)$} \
                      [lindex [split $output \n] 0]] [lindex [split $output \n] end]
} -result {0 1 {read_all: 1 SDF files read without warning or error}}

test sdf-1.2 {libraries and an SDF named together are each read} -constraints tools -body {
    lassign [run [info nameofexecutable] $reader $fresh -sdf $sdf $netlist $fresh $aged] status output
    list $status [regexp -all -line {^ok    } $output] [lindex [split $output \n] end]
} -result {0 3 {read_all: 2 Liberty files and 1 SDF files read without warning or error}}

test sdf-1.3 {the SDF names the design, the library's time unit and temperature} -constraints tools -body {
    set head [string range [text_of $sdf] 0 [string first (CELL [text_of $sdf]]]
    list [regexp {\(DESIGN "adder4"\)} $head] [regexp {\(TIMESCALE 1ns\)} $head] \
         [regexp {\(TEMPERATURE 125} $head]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# SDF files that must fail
# ---------------------------------------------------------------------------

test sdf-2.1 {a garbled header fails, naming the file and line} -constraints tools -body {
    read_sdf [garbled version_keyword (SDFVERSION (SDFVERSON]
} -match glob -result {1 {read_all: */version_keyword.sdf: not read cleanly (sta exit status 1)
    Error: * */version_keyword.sdf line 2, syntax error
read_all: 1 of 1 SDF files failed}}

test sdf-2.2 {a DESIGN other than the netlist's module fails} -constraints tools -body {
    read_sdf [garbled design {(DESIGN "adder4")} {(DESIGN "adder5")}]
} -match glob -result {1 {read_all: */design.sdf: not read cleanly (sta exit status 1)
    SDF header does not match its netlist and library
    DESIGN "adder5", but the netlist's module is adder4
read_all: 1 of 1 SDF files failed}}

test sdf-2.3 {a TIMESCALE other than the library's time unit fails} -constraints tools -body {
    read_sdf [garbled timescale {(TIMESCALE 1ns)} {(TIMESCALE 1ps)}]
} -match glob -result {1 {*    TIMESCALE 1ps, but the library's time_unit is '1ns'*}}

test sdf-2.4 {a TIMESCALE unit OpenSTA does not know fails} -constraints tools -body {
    read_sdf [garbled unit {(TIMESCALE 1ns)} {(TIMESCALE 1xs)}]
} -match glob -result {1 {*Error: * */unit.sdf line *, TIMESCALE units not us, ns, or ps.*}}

test sdf-2.5 {an unknown SDF version fails} -constraints tools -body {
    read_sdf [garbled version {(SDFVERSION "3.0")} {(SDFVERSION "9.9")}]
} -match glob -result {1 {*    SDFVERSION "9.9", expected "3.0" or "2.1"*}}

test sdf-2.6 {an SDF read with the library of another temperature fails} -constraints tools -body {
    set cold [write_text [file join $work cold.lib] [string map {"nom_temperature : 125;" "nom_temperature : -40;"} [text_of $fresh]]]
    read_sdf $sdf $netlist $cold
} -match glob -result {1 {*    TEMPERATURE 125*, but the library's nom_temperature is '-40'*}}

test sdf-2.7 {an SDF whose one cell has no delays annotates nothing and fails} -constraints tools -body {
    set text [text_of $sdf]
    set path [write_text [file join $work empty.sdf] "[string range $text 0 [string first " (CELL" $text]-1] (CELL\n  (CELLTYPE \"adder4\")\n  (INSTANCE)\n )\n)\n"]
    read_sdf $path
} -match glob -result {1 {read_all: */empty.sdf: not read cleanly (sta exit status 1)
    delays not annotated (report_annotated_delay: total '*', annotated '0')
read_all: 1 of 1 SDF files failed}}

test sdf-2.8 {a missing SDF fails naming it} -constraints tools -body {
    read_sdf [file join $work absent.sdf]
} -match glob -result {1 {read_all: */absent.sdf: not read cleanly (sta exit status 1)
    Error: * */absent.sdf*}}

test sdf-2.9 {an SDF with a library that lacks one of its cells fails} -constraints tools -body {
    set text [text_of $fresh]
    set start [string first {cell ("sky130_fd_sc_hd__nand2_1")} $text]
    set stop [string first "\n    cell (" $text $start]
    set path [write_text [file join $work no_nand.lib] "[string range $text 0 $start-1][string range $text $stop+5 end]"]
    read_sdf $sdf $netlist $path
} -match glob -result {1 {read_all: */mapped.sdf: not read cleanly (sta exit status 1)
    *sky130_fd_sc_hd__nand2_1*}}

test sdf-2.10 {-sdf without its netlist and library fails} -body {
    run [info nameofexecutable] $reader -sdf $sdf $netlist
} -result {1 {read_all: -sdf needs three paths: SDF NETLIST LIBERTY}}

test sdf-2.11 {a bad SDF and a good one fail in either order, the good one reads} -constraints tools -body {
    set bad [file join $work design.sdf]
    set result {}
    foreach order [list [list $sdf $bad] [list $bad $sdf]] {
        set arguments {}
        foreach path $order {
            lappend arguments -sdf $path $netlist $fresh
        }
        lassign [run [info nameofexecutable] $reader {*}$arguments] status output
        lappend result $status [regexp -all -line {^ok    } $output] [lindex [split $output \n] end]
    }
    set result
} -result {1 1 {read_all: 1 of 2 SDF files failed} 1 1 {read_all: 1 of 2 SDF files failed}}

test sdf-2.12 {two SDF files in one OpenSTA session fail} -constraints tools -body {
    run env WEARCHAR_LIBS= WEARCHAR_SDFS=[list [list $sdf $netlist $fresh] [list $sdf $netlist $fresh]] \
        sta -no_init -exit $reader
} -match glob -result {1 {*read_all: 2 SDF files named; one SDF per OpenSTA session}}

test sdf-2.13 {a WEARCHAR_SDFS item that is not three paths fails} -constraints tools -body {
    run env WEARCHAR_SDFS=[list [list $sdf $netlist]] sta -no_init -exit $reader
} -match glob -result {1 {*read_all: WEARCHAR_SDFS item is not SDF, netlist and Liberty: *}}

file delete -force $work
cleanupTests
