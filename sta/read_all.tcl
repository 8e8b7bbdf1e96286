# ---------------------------------------------------------------------------
# read_all.tcl : OpenSTA reads every written Liberty file cleanly
# ---------------------------------------------------------------------------

set script [file normalize [info script]]
set root   [file dirname [file dirname $script]]

proc complain {message} {
    puts "read_all: $message"
}

# files named, else WEARCHAR_LIBS, else every written library
proc liberty_files {named} {
    global root
    if {[llength $named]} {
        return [lmap path $named {file normalize $path}]
    }
    if {[info exists ::env(WEARCHAR_LIBS)]} {
        if {[catch {llength $::env(WEARCHAR_LIBS)}]} {
            complain "WEARCHAR_LIBS is not a Tcl list of paths: $::env(WEARCHAR_LIBS)"
            exit 1
        }
        return [lmap path $::env(WEARCHAR_LIBS) {file normalize $path}]
    }
    lsort [glob -nocomplain -directory [file join $root build lib] */*/*.lib]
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

proc read_one {path} {
    set before [get_libs -quiet *]

    # Warnings go to the report stream, so it is captured around the read.
    sta::redirect_string_begin
    set failed [catch {read_liberty $path} message]
    set log [sta::redirect_string_end]

    set lines [trouble_lines $log]
    if {$failed} {
        lappend lines $message
    }
    if {[llength $lines]} {
        complain "$path: warning or error while reading"
        foreach line $lines {
            puts "    $line"
        }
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

# reads each file with the given reader; returns the number that failed
proc failures {files reader} {
    set bad 0
    foreach path $files {
        if {![$reader $path]} {
            incr bad
        }
    }
    if {$bad} {
        complain "$bad of [llength $files] Liberty files failed"
    }
    return $bad
}

proc read_in_sta {} {
    set files [liberty_files {}]
    if {![llength $files]} {
        complain "no Liberty files to read (WEARCHAR_LIBS empty, or nothing under build/lib)"
        exit 1
    }
    if {[failures $files read_one]} {
        exit 1
    }
    exit 0
}

# ---------------------------------------------------------------------------
# Under tclsh
# ---------------------------------------------------------------------------

# The whole session output is scanned as well, so a message that OpenSTA
# prints outside its report stream still fails the file.
proc read_with_sta {path} {
    global script
    set ::env(WEARCHAR_LIBS) [list $path]
    set failed [catch {exec sta -no_init -exit $script 2>@1} log options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set status [lindex $code 2]
            }
            CHILDKILLED {
                complain "$path: sta was killed by [lindex $code 2] ([lindex $code 3]) while reading it"
                return 0
            }
            default {
                complain "$path: sta did not run: [lindex [split [string trim $log] \n] end]"
                return 0
            }
        }
    }

    set passed ""
    set details {}
    set own "read_all: $path: "
    foreach line [split $log \n] {
        if {[string first "ok    $path (" $line] == 0} {
            set passed $line
        } elseif {[string first $own $line] == 0} {
            lappend details [string range $line [string length $own] end]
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
    if {[auto_execok sta] eq ""} {
        complain "sta: OpenSTA not found on PATH"
        exit 1
    }
    set files [liberty_files $named]
    if {![llength $files]} {
        complain "no Liberty files to read (none named, WEARCHAR_LIBS empty, or nothing under build/lib)"
        exit 1
    }
    if {[failures $files read_with_sta]} {
        exit 1
    }
    puts "read_all: [llength $files] Liberty files read without warning or error"
    exit 0
}

# Under OpenSTA the files are read here. Under tclsh each file gets its own
# OpenSTA session, so one library cannot hide a message about another.
if {[llength [info commands read_liberty]]} {
    read_in_sta
} else {
    read_in_tclsh $argv
}
