# ---------------------------------------------------------------------------
# read_all.tcl : OpenSTA reads every written Liberty and SDF file cleanly
# ---------------------------------------------------------------------------

set script [file normalize [info script]]
set root   [file dirname [file dirname $script]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require wearchar

proc complain {message} {
    puts "read_all: $message"
}

# a Tcl list from the environment, or the default
proc environment_list {name default} {
    if {![info exists ::env($name)]} {
        return $default
    }
    if {[catch {llength $::env($name)}]} {
        complain "$name is not a Tcl list of paths: $::env($name)"
        exit 1
    }
    return $::env($name)
}

# Items named, else WEARCHAR_LIBS and WEARCHAR_SDFS, else every library
# under build/lib and every SDF under build/map with the netlist and the
# library copy beside it. Returns {libraries sdfs}, an SDF being a list of
# SDF, netlist and Liberty paths.
proc items {named} {
    global root
    if {[llength $named]} {
        set libraries {}
        set sdfs {}
        while {[llength $named]} {
            set named [lassign $named word]
            if {$word eq "-sdf"} {
                if {[llength $named] < 3} {
                    complain "-sdf needs three paths: SDF NETLIST LIBERTY"
                    exit 1
                }
                set named [lassign $named sdf netlist liberty]
                lappend sdfs [lmap path [list $sdf $netlist $liberty] {file normalize $path}]
            } else {
                lappend libraries [file normalize $word]
            }
        }
        return [list $libraries $sdfs]
    }
    if {[info exists ::env(WEARCHAR_LIBS)] || [info exists ::env(WEARCHAR_SDFS)]} {
        set libraries [lmap path [environment_list WEARCHAR_LIBS {}] {file normalize $path}]
        set sdfs {}
        foreach triple [environment_list WEARCHAR_SDFS {}] {
            if {[catch {llength $triple} count] || $count != 3} {
                complain "WEARCHAR_SDFS item is not SDF, netlist and Liberty: $triple"
                exit 1
            }
            lappend sdfs [lmap path $triple {file normalize $path}]
        }
        return [list $libraries $sdfs]
    }
    set libraries [lsort [glob -nocomplain -directory [file join $root build lib] */*/*.lib]]
    set sdfs [lmap sdf [lsort [glob -nocomplain -directory [file join $root build map] */mapped.sdf]] {
        set dir [file dirname $sdf]
        list $sdf [file join $dir mapped.v] [file join $dir library.lib]
    }]
    list $libraries $sdfs
}

proc trouble_lines {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {\m(Warning|Error)\M} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Inside OpenSTA
# ---------------------------------------------------------------------------

# Runs a command with the report stream captured, because warnings go
# there. Returns the warning and error lines.
proc captured {command} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $command} message]
    set log [sta::redirect_string_end]
    set lines [trouble_lines $log]
    if {$failed} {
        lappend lines $message
    }
    return $lines
}

proc report_lines {path lines {caption "warning or error while reading"}} {
    complain "$path: $caption"
    foreach line $lines {
        puts "    $line"
    }
}

# The project's Liberty reader parses every group that OpenSTA took,
# because OpenSTA reads some faults (a table of nan) without a word.
proc refused {path} {
    if {[catch {::wearchar::liberty::read_library $path} message]} {
        return [lmap line [split [string map [list "wearchar: $path: " ""] $message] \n] {string trim $line}]
    }
    return {}
}

proc read_one {path} {
    set before [get_libs -quiet *]
    set lines [captured [list read_liberty $path]]
    if {[llength $lines]} {
        report_lines $path $lines
        return 0
    }
    set lines [refused $path]
    if {[llength $lines]} {
        report_lines $path $lines "refused by the Liberty reader"
        return 0
    }

    set cells 0
    foreach library [get_libs -quiet *] {
        if {$library ni $before} {
            incr cells [llength [$library find_liberty_cells_matching * 0 0]]
        }
    }
    if {$cells == 0} {
        complain "$path: no cells read"
        return 0
    }
    puts "ok    $path (cells: $cells)"
    return 1
}

# a time such as 1ns or 100ps, in seconds
proc seconds {text} {
    set scales {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
    if {![regexp {^\s*([0-9.eE+-]+)\s*([a-z]+)\s*$} [string tolower $text] -> number unit]
            || ![string is double -strict $number] || ![dict exists $scales $unit]} {
        return ""
    }
    expr {$number * [dict get $scales $unit]}
}

# First group of a file's text up to its first CELL or library cell
proc file_head {path pattern} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set end [regexp -indices -- $pattern $text where]
    if {$end} {
        return [string range $text 0 [lindex $where 0]]
    }
    return $text
}

# The SDF header against the design and its library. OpenSTA takes a
# wrong DESIGN or a TIMESCALE other than the library's without a word,
# so these are compared here.
proc header_problems {sdf top liberty} {
    set head [file_head $sdf {\(CELL\M}]
    set library [file_head $liberty {\mcell\s*\(}]
    set problems {}
    if {![regexp {^\s*\(DELAYFILE\M} $head]} {
        lappend problems "no DELAYFILE group at the start"
    }
    if {![regexp {\(SDFVERSION\s+"([^"]*)"\s*\)} $head -> version]} {
        lappend problems "no SDFVERSION"
    } elseif {$version ni {2.1 3.0}} {
        lappend problems "SDFVERSION \"$version\", expected \"3.0\" or \"2.1\""
    }
    if {![regexp {\(DESIGN\s+"([^"]*)"\s*\)} $head -> design]} {
        lappend problems "no DESIGN"
    } elseif {$design ne $top} {
        lappend problems "DESIGN \"$design\", but the netlist's module is $top"
    }
    set unit ""
    regexp {\mtime_unit\s*:\s*"?([^";]+)"?\s*;} $library -> unit
    if {![regexp {\(TIMESCALE\s+([^)]*)\)} $head -> timescale]} {
        lappend problems "no TIMESCALE"
    } elseif {[seconds $timescale] eq "" || [seconds $unit] eq ""
              || abs([seconds $timescale] - [seconds $unit]) > 1e-6 * [seconds $unit]} {
        lappend problems "TIMESCALE $timescale, but the library's time_unit is '$unit'"
    }
    set temperature ""
    regexp {\mnom_temperature\s*:\s*([^;\s]+)\s*;} $library -> temperature
    if {![regexp {\(TEMPERATURE\s+([^:)\s]+)} $head -> sdf_temperature]} {
        lappend problems "no TEMPERATURE"
    } elseif {![string is double -strict $sdf_temperature] || ![string is double -strict $temperature]
              || abs($sdf_temperature - $temperature) > 1e-3} {
        lappend problems "TEMPERATURE $sdf_temperature, but the library's nom_temperature is '$temperature'"
    }
    return $problems
}

# Annotated and total arcs from report_annotated_delay's closing row
proc annotation {} {
    sta::redirect_string_begin
    report_annotated_delay
    set text [sta::redirect_string_end]
    set rows [regexp -all -inline -line {^\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $text]
    if {![llength $rows]} {
        return ""
    }
    lrange $rows end-2 end
}

proc read_sdf_one {sdf netlist liberty} {
    set prefix "$sdf ([file tail $netlist], [file tail $liberty])"
    if {[llength [get_libs -quiet *]]} {
        complain "$prefix: one SDF per OpenSTA session, and no Liberty file before it"
        return 0
    }
    set lines [captured [list read_liberty $liberty]]
    if {![llength $lines]} {
        set lines [refused $liberty]
        if {[llength $lines]} {
            report_lines $prefix $lines "refused by the Liberty reader"
            return 0
        }
    }
    if {![llength $lines]} {
        set lines [captured [list read_verilog $netlist]]
    }
    set top ""
    if {![llength $lines]} {
        set channel [open $netlist]
        regexp {\mmodule\s+(\S+?)\s*\(} [read $channel] -> top
        close $channel
        if {$top eq ""} {
            set lines [list "no module in $netlist"]
        } else {
            set lines [captured [list link_design $top]]
        }
    }
    if {![llength $lines]} {
        set lines [captured [list read_sdf $sdf]]
    }
    if {[llength $lines]} {
        report_lines $prefix $lines
        return 0
    }
    set lines [header_problems $sdf $top $liberty]
    if {[llength $lines]} {
        report_lines $prefix $lines "SDF header does not match its netlist and library"
        return 0
    }

    lassign [annotation] total annotated missing
    if {$total eq "" || $total == 0 || $missing != 0} {
        complain "$prefix: delays not annotated (report_annotated_delay: total '$total', annotated '$annotated')"
        return 0
    }
    puts "ok    $sdf (design $top, arcs annotated: $annotated of $total)"
    return 1
}

# reads each item with the given reader; returns the number that failed
proc failures {items reader kind} {
    set bad 0
    foreach item $items {
        if {![$reader {*}$item]} {
            incr bad
        }
    }
    if {$bad} {
        complain "$bad of [llength $items] $kind files failed"
    }
    return $bad
}

proc read_in_sta {} {
    lassign [items {}] libraries sdfs
    if {![llength $libraries] && ![llength $sdfs]} {
        complain "no Liberty files to read (WEARCHAR_LIBS empty, or nothing under build/lib)"
        exit 1
    }
    set bad [failures $libraries read_one Liberty]
    if {[llength $sdfs] > 1} {
        complain "[llength $sdfs] SDF files named; one SDF per OpenSTA session"
        exit 1
    }
    incr bad [failures $sdfs read_sdf_one SDF]
    exit [expr {$bad > 0}]
}

# ---------------------------------------------------------------------------
# Under tclsh
# ---------------------------------------------------------------------------

# The whole session output is scanned as well, so a message that OpenSTA
# prints outside its report stream still fails the item.
proc read_with_sta {kind path args} {
    global script
    if {$kind eq "sdf"} {
        set environment [list WEARCHAR_LIBS= WEARCHAR_SDFS=[list [list $path {*}$args]]]
    } else {
        set environment [list WEARCHAR_LIBS=[list $path] WEARCHAR_SDFS=]
    }
    if {[catch {::wearchar::run_tool $path sta env {*}$environment sta -no_init -exit $script} result]} {
        complain [regsub {^wearchar: } $result {}]
        return 0
    }
    lassign $result status log

    # own complaints about the item, each with its indented lines
    set passed ""
    set details {}
    set inside 0
    foreach line [split $log \n] {
        if {[string first "ok    $path (" $line] == 0} {
            set passed $line
        } elseif {[string first "read_all: $path" $line] == 0} {
            lappend details [regsub {^read_all: [^:]*: } $line {}]
            set inside 1
        } elseif {$inside && [string match "    *" $line]} {
            lappend details [string trim $line]
        } else {
            set inside 0
        }
    }
    set trouble [trouble_lines $log]
    if {$status == 0 && $passed ne "" && ![llength $trouble]} {
        puts $passed
        return 1
    }

    complain "$path: not read cleanly (sta exit status $status)"
    if {[llength $trouble]} {
        set details $trouble
    } elseif {![llength $details]} {
        set details [list "no result line from sta; its output ends:" \
                         {*}[lrange [split [string trim $log] \n] end-4 end]]
    }
    foreach line $details {
        puts "    $line"
    }
    return 0
}

proc read_in_tclsh {named} {
    global root
    set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
    package require wearchar
    if {[auto_execok sta] eq ""} {
        complain "sta: OpenSTA not found on PATH"
        exit 1
    }
    lassign [items $named] libraries sdfs
    if {![llength $libraries] && ![llength $sdfs]} {
        complain "no Liberty files to read (none named, WEARCHAR_LIBS empty, or nothing under build/lib)"
        exit 1
    }
    set bad [failures [lmap path $libraries {list liberty $path}] read_with_sta Liberty]
    incr bad [failures [lmap triple $sdfs {list sdf {*}$triple}] read_with_sta SDF]
    if {$bad} {
        exit 1
    }
    set parts {}
    if {[llength $libraries] || ![llength $sdfs]} {
        lappend parts "[llength $libraries] Liberty files"
    }
    if {[llength $sdfs]} {
        lappend parts "[llength $sdfs] SDF files"
    }
    puts "read_all: [join $parts { and }] read without warning or error"
    exit 0
}

# Under OpenSTA the files are read here. Under tclsh each item gets its own
# OpenSTA session, so one file cannot hide a message about another.
if {[llength [info commands read_liberty]]} {
    read_in_sta
} else {
    read_in_tclsh $argv
}
