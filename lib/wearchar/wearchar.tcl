# ---------------------------------------------------------------------------
# wearchar.tcl : package root, command dispatch and shared helpers
# ---------------------------------------------------------------------------
package require Tcl 8.6

namespace eval ::wearchar {
    variable version 0.1
    variable libdir  [file dirname [file normalize [info script]]]
    variable root    [file dirname [file dirname $libdir]]
    variable work    ""
    variable probing 0
}

# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------

# usage error: names the bad argument and the accepted form
proc ::wearchar::usage {argument message} {
    return -code error -errorcode [list WEARCHAR USAGE $argument] \
        "wearchar: $argument: $message"
}

# failure of a run, a file or a measurement
proc ::wearchar::fail {what message} {
    return -code error -errorcode [list WEARCHAR FAIL $what] \
        "wearchar: $what: $message"
}

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

proc ::wearchar::read_file {path} {
    if {![file readable $path]} {
        fail $path "file not found or not readable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write through a temporary name and rename, so an interrupted command
# leaves the previous file intact.
proc ::wearchar::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    if {[catch {puts -nonewline $channel $text} message]} {
        close $channel
        file delete -force $temporary
        fail $path $message
    }
    close $channel
    file rename -force $temporary $path
    return $path
}

# state files are Tcl dicts in text form
proc ::wearchar::write_state {path state} {
    set lines {}
    dict for {key value} $state {
        lappend lines [list $key $value]
    }
    write_file $path "[join $lines \n]\n"
}

proc ::wearchar::read_state {path} {
    set text [read_file $path]
    if {[catch {dict size $text}]} {
        fail $path "not a state file (garbled dict)"
    }
    return $text
}

# digest of the inputs a state file was made from
proc ::wearchar::digest {args} {
    package require sha256
    return [::sha2::sha256 -hex [join $args \x1f]]
}

# ---------------------------------------------------------------------------
# Work area
# ---------------------------------------------------------------------------

proc ::wearchar::work {} {
    variable work
    variable root
    if {$work ne ""} {
        return $work
    }
    if {[info exists ::env(WEARCHAR_WORK)] && $::env(WEARCHAR_WORK) ne ""} {
        return [file normalize $::env(WEARCHAR_WORK)]
    }
    return [file join [pwd] build work]
}

proc ::wearchar::set_work {dir} {
    variable work
    set work [file normalize $dir]
}

# 1 when -work or WEARCHAR_WORK names the work area
proc ::wearchar::work_named {} {
    variable work
    expr {$work ne "" || ([info exists ::env(WEARCHAR_WORK)] && $::env(WEARCHAR_WORK) ne "")}
}

# A wearchar command line as it must be typed again in this work area
proc ::wearchar::command_line {args} {
    variable work
    if {$work ne ""} {
        lappend args -work $work
    }
    list wearchar {*}$args
}

# A named work area holds its own run and library folders. The default
# one keeps them beside it, as build/runs and build/lib, where the gates
# and the signoff configuration look for them.
proc ::wearchar::runs {} {
    if {[work_named]} {
        return [file join [work] runs]
    }
    return [file join [pwd] build runs]
}

proc ::wearchar::library_folder {{out ""}} {
    if {$out ne ""} {
        return [file normalize $out]
    }
    if {[work_named]} {
        return [file join [work] lib]
    }
    return [file join [pwd] build lib]
}

# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------

# Parse "-name value" pairs against a dict of defaults. Flags listed in
# $switches take no value. Unknown options are usage errors. While help or
# the shell entry probes a command, a parse that passes stops the command
# here with its defaults and switches, so nothing after it runs.
proc ::wearchar::options {command arguments defaults {switches {}}} {
    variable probing
    set result $defaults
    foreach flag $switches {
        dict set result $flag 0
    }
    set chosen ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {$name in $switches} {
            dict set result $name 1
            continue
        }
        if {![dict exists $defaults $name]} {
            set known [lsort [concat [dict keys $defaults] $switches]]
            usage $name "unknown option of '$command'; accepted: [join $known {, }]"
        }
        if {![llength $arguments]} {
            usage $name "needs a value"
        }
        set arguments [lassign $arguments value]
        if {$name eq "-work"} {
            set chosen $value
        }
        dict set result $name $value
    }
    if {$probing} {
        return -code error -errorcode [list WEARCHAR PARSED $command] [list $defaults $switches]
    }

    # an option list that is refused leaves the session's work area as it was
    if {$chosen ne ""} {
        set_work $chosen
    }
    return $result
}

# A finite number. Tcl reads nan, inf and 1e309 as doubles, and ngspice
# and OpenSTA print them where a value went wrong.
proc ::wearchar::is_number {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value)) < Inf}} finite]} {
        return 0
    }
    return $finite
}

proc ::wearchar::progress {message} {
    puts stderr "wearchar: $message"
    flush stderr
}

# ---------------------------------------------------------------------------
# External tools
# ---------------------------------------------------------------------------

# seconds one run of yosys, sta or ngspice may take
proc ::wearchar::tool_limit {} {
    if {![info exists ::env(WEARCHAR_TOOL_LIMIT)]} {
        return 900
    }
    set limit $::env(WEARCHAR_TOOL_LIMIT)
    if {![string is entier -strict $limit] || $limit <= 0} {
        usage WEARCHAR_TOOL_LIMIT "must be a whole number of seconds above zero, not '$limit'"
    }
    return $limit
}

# A command under the time limit. timeout signals the command's whole
# process group, so the ABC that Yosys starts goes with it, and kills
# what is left 10 s later.
proc ::wearchar::limited {args} {
    if {[auto_execok timeout] eq ""} {
        fail timeout "not found on PATH (GNU coreutils)"
    }
    list timeout -k 10 [tool_limit] {*}$args
}

# Exit status of a limited run from its catch options. A run past the
# limit (timeout's status 124), one ended by a signal and one that did
# not start fail, naming the tool and what it ran on.
proc ::wearchar::tool_status {what tool options {message ""}} {
    if {[dict get $options -code] == 0} {
        return 0
    }
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            set status [lindex $code 2]
        }
        CHILDKILLED {
            fail $what "$tool was killed by [lindex $code 2] ([lindex $code 3])"
        }
        default {
            fail $what "$tool did not run: [lindex [split [string trim $message] \n] end]"
        }
    }
    if {$status == 124} {
        fail $what "$tool did not finish within [tool_limit] s"
    }
    return $status
}

# Runs a command under the limit, stderr merged; returns its exit status and output
proc ::wearchar::run_tool {what tool args} {
    set command [limited {*}$args]
    catch {exec {*}$command 2>@1} output options
    list [tool_status $what $tool $options $output] $output
}

# ---------------------------------------------------------------------------
# Command dispatch
# ---------------------------------------------------------------------------

proc ::wearchar::not_built {name} {
    return -code error -errorcode [list WEARCHAR NOTBUILT $name] \
        "wearchar: $name: not built yet (listed in signoff/pending)"
}

foreach file {
    kit liberty func mission fit cet logmsa methods anchor stress shift cells netlist deck
    measure interp tables lib refine verify paths plot synth commands
} {
    set path [file join $::wearchar::libdir $file.tcl]
    if {![file exists $path]} {
        error "wearchar: $path: package file missing"
    }
    source $path
}
unset file path

namespace eval ::wearchar {
    namespace ensemble create -command ::wearchar \
        -unknown ::wearchar::commands::unknown_handler -map {
        cells     ::wearchar::cmd_cells
        map       ::wearchar::cmd_map
        mission   ::wearchar::cmd_mission
        shift     ::wearchar::cmd_shift
        grid      ::wearchar::cmd_grid
        inversion ::wearchar::cmd_inversion
        lib       ::wearchar::cmd_lib
        verify    ::wearchar::cmd_verify
        delays    ::wearchar::cmd_delays
        paths     ::wearchar::cmd_paths
        refine    ::wearchar::cmd_refine
        report    ::wearchar::cmd_report
        help      ::wearchar::cmd_help
        -h        ::wearchar::cmd_help
        --help    ::wearchar::cmd_help
    }
}

proc ::wearchar::cmd_map {args}       { not_built map }
proc ::wearchar::cmd_grid {args}      { not_built grid }
proc ::wearchar::cmd_inversion {args} { not_built inversion }
proc ::wearchar::cmd_report {args}    { not_built report }

package provide wearchar $::wearchar::version
