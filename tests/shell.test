# ---------------------------------------------------------------------------
# shell.test : shell entry, braced words and help
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set script [file join $::repo_root bin wearchar]
set tclsh  [info nameofexecutable]
set base   [file join [::tcltest::temporaryDirectory] shell-[pid]]
testConstraint bash [expr {[auto_execok bash] ne ""}]

# ---------------------------------------------------------------------------
# Runs in a scratch folder
# ---------------------------------------------------------------------------

# The cell set of inv_1 and its extraction, as the cells command writes
# them, made once and copied into each area that needs them
proc cell_set_files {} {
    global cell_set_area
    if {![info exists cell_set_area]} {
        set cell_set_area [file join $::base cell-set]
        set saved $::wearchar::work
        ::wearchar::set_work $cell_set_area
        try {
            wearchar cells sky130_fd_sc_hd__inv_1
        } finally {
            set ::wearchar::work $saved
        }
    }
    list [file join $cell_set_area cells.tcl] [file join $cell_set_area extracted]
}

# A fresh folder with its work area. "cells" holds a cell set of inv_1
# with its extraction.
proc scratch_area {name kind} {
    set dir [file join $::base $name]
    file delete -force $dir
    file mkdir [file join $dir work]
    if {$kind eq "cells"} {
        foreach path [cell_set_files] {
            file copy $path [file join $dir work]
        }
    }
    return $dir
}

# Relative path and text of every file under a folder. Files of run
# folders are listed by name only, because signoff's logs name the folder
# they ran in.
proc area_files {dir} {
    set result {}
    set pending [list $dir]
    while {[llength $pending]} {
        set pending [lassign $pending folder]
        foreach path [lsort [glob -nocomplain -directory $folder *]] {
            set name [string range $path [string length $dir] end]
            if {[file isdirectory $path]} {
                lappend pending $path
            } elseif {[string match /work/runs/* $name]} {
                lappend result $name {}
            } else {
                lappend result $name [::wearchar::read_file $path]
            }
        }
    }
    return $result
}

# Exit status and output lines of one line typed in bash (the words as
# bash splits them) or in tclsh (the line as one Tcl command), run in the
# folder with its work area. The folder's path reads SCRATCH.
proc run_line {how line dir} {
    set saved [pwd]
    set had [info exists ::env(WEARCHAR_WORK)]
    if {$had} {
        set old $::env(WEARCHAR_WORK)
    }
    set ::env(WEARCHAR_WORK) [file join $dir work]
    cd $dir
    if {$how eq "bash"} {
        set words [regsub {^wearchar } $line {}]
        set status [catch {exec bash -c "exec \"\$0\" \"\$1\" $words" $::tclsh $::script 2>@1} output options]
    } else {
        set driver [file join $dir typed.tcl]
        ::wearchar::write_file $driver [string map [list LIBRARY [list [file join $::repo_root lib]] LINE $line] {
            set auto_path [linsert $auto_path 0 LIBRARY]
            package require wearchar
            if {[catch {LINE} result]} {
                puts stderr $result
                exit 1
            }
            if {$result ne ""} {
                puts $result
            }
            exit 0
        }]
        set status [catch {exec $::tclsh $driver 2>@1} output options]
        file delete $driver
    }
    regsub {\n?child process exited abnormally$} $output {} output
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "($code)"}]
    }
    cd $saved
    if {$had} {
        set ::env(WEARCHAR_WORK) $old
    } else {
        unset ::env(WEARCHAR_WORK)
    }
    list $status [split [string map [list $dir SCRATCH] $output] \n]
}

# bin/wearchar with the given words, no shell in between
proc run_words {args} {
    set status [catch {exec $::tclsh $::script {*}$args 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

# ---------------------------------------------------------------------------
# Promised lines
# ---------------------------------------------------------------------------

# example lines of the command table in the README's Commands section
proc promised_lines {} {
    set text [::wearchar::read_file [file join $::repo_root README.md]]
    if {![regexp {\n## 3 Commands\n(.*?)\n## 4 } $text -> section]} {
        error "README.md: no Commands section"
    }
    set lines {}
    foreach row [split $section \n] {
        if {[regexp {^\|[^|]*\|\s*`(wearchar [^`]*)`} $row -> line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Where each promised line stops short of ngspice: its work area, exit
# status and first line. A cell set of inv_1 takes shift to its -prob
# check and refine to its -cells check, past the reading of every list.
set stops {
    cells   {empty 0 {wearchar: extracting the layout of sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__a21oi_2 with signoff extract in SCRATCH/work/runs/extract}}
    mission {empty 0 {SCRATCH/work/missions/cabin.tcl}}
    shift   {cells 1 {wearchar: -prob: 'A1' is not an input of any study cell; accepted: A}}
    lib     {empty 1 {wearchar: SCRATCH/work/cells.tcl: no cell set*}}
    verify  {empty 1 {wearchar: SCRATCH/work/lib/sky130_fd_sc_hd/fresh_hot: no library state*}}
    paths   {empty 1 {wearchar: SCRATCH/work/lib/sky130_fd_sc_hd/cabin_end_hot_powerlaw/*: no library for corner*}}
    delays  {empty 1 {wearchar: SCRATCH/work/lib/sky130_fd_sc_hd/cabin_end_hot_logmsa: no library state*}}
    refine  {cells 1 {wearchar: -cells: 'CELL' is not in the cell set; accepted: sky130_fd_sc_hd__inv_1}}
    help    {empty 0 {lib -corner corners *}}
}

test shell-1.0 {the Commands section lists a line for every built command} -body {
    lsort -unique [lmap line [promised_lines] {lindex $line 1}]
} -result {cells delays help lib mission paths refine shift verify}

# Same exit status, output and files in bash and in tclsh, and the
# expected stop. A refused line leaves its work area as it was.
set number 0
foreach line [promised_lines] {
    incr number
    test shell-1.$number "promised line as bash splits it: $line" -constraints {bash pdk} -body {
        set command [lindex $line 1]
        if {![dict exists $stops $command]} {
            error "no stop known for '$command'"
        }
        lassign [dict get $stops $command] kind status pattern
        set results {}
        foreach how {bash tclsh} {
            set dir [scratch_area $how-$number $kind]
            set before [area_files $dir]
            lassign [run_line $how $line $dir] code lines
            set after [area_files $dir]
            if {$code != 0 && $after ne $before} {
                set after "changed by a refused line"
            }
            lappend results [list $code [lindex $lines 0] $after]
        }
        lassign $results shell typed
        if {$shell eq $typed && [lindex $shell 0] eq $status
            && [string match $pattern [lindex $shell 1]]} {
            set outcome [list $status same]
        } else {
            set outcome [list shell [lrange $shell 0 1] typed [lrange $typed 0 1] \
                             files [expr {[lindex $shell 2] eq [lindex $typed 2]}]]
        }
    } -result [list [lindex [dict get $stops [lindex $line 1]] 1] same]
}

# ---------------------------------------------------------------------------
# Shell words
# ---------------------------------------------------------------------------

test shell-2.1 {a quoted path with spaces is one word, as before} -constraints {bash pdk} -body {
    set dir [scratch_area spaces empty]
    lassign [run_line bash "wearchar verify -corner fresh_hot -work \"$dir/my work\"" $dir] code lines
    list $code [lindex $lines 0]
} -result {1 {wearchar: SCRATCH/my work/lib/sky130_fd_sc_hd/fresh_hot: no library state for corner fresh_hot; run 'wearchar lib -corner ...' first}}

test shell-2.2 {a split brace beside a quoted path with spaces} -constraints bash -body {
    set dir [scratch_area mixed empty]
    lassign [run_line bash "wearchar mission define mixed -phase {idle 300K years 1} -work \"$dir/my work\"" $dir] code lines
    list $code $lines [dict get [::wearchar::read_state [file join $dir "my work" missions mixed.tcl]] years]
} -result {0 {{SCRATCH/my work/missions/mixed.tcl}} 1.0}

test shell-2.3 {a line whose words parse is run as given, braces and all} -constraints bash -body {
    set dir [scratch_area given empty]
    lassign [run_line bash "wearchar mission define given -phase 'idle 300K years 1' -work '{odd' -period '5}'" $dir] code lines
    list $code $lines [area_files $dir]
} -result [list 1 [list "wearchar: -period: '5\}' is not a positive number of seconds (86400)"] {}]

test shell-2.4 {a brace that never closes gets the message and the hint} -constraints bash -body {
    set dir [scratch_area open empty]
    lassign [run_line bash "wearchar mission define open -phase \{idle 300K years 1" $dir] code lines
    list $code $lines [area_files $dir]
} -result [list 1 [list {wearchar: 1: needs a value} "wearchar: the braced argument from '\{idle' could not be read as one list; in the shell, quote a list instead of bracing it (-phase 'idle 300K years 7')"] {}]

test shell-2.5 {quotes inside braces are gone in the shell, so the words are not joined} -constraints bash -body {
    set dir [scratch_area quoted empty]
    lassign [run_line bash {wearchar mission define quoted -phase {idle "300K years" 1}} $dir] code lines
    list $code [lindex $lines 1] [area_files $dir]
} -result [list 1 "wearchar: the braced argument from '\{idle' could not be read as one list; in the shell, quote a list instead of bracing it (-phase 'idle 300K years 7')" {}]

test shell-2.6 {a list quoted with its braces keeps them and gets a hint} -constraints bash -body {
    set dir [scratch_area kept empty]
    lassign [run_line bash "wearchar mission define kept -phase '{idle 300K years 1}'" $dir] code lines
    list $code [lindex $lines 1] [area_files $dir]
} -result {1 {wearchar: in the shell, quote a list without its braces ('idle 300K years 1', not '{idle 300K years 1}')} {}}

test shell-2.7 {a line read again that still fails gives the message tclsh gives} -constraints bash -body {
    set line {wearchar mission define bogus -phase {idle 300K years 1} -bogus 1}
    set dir [scratch_area bogus empty]
    set shell [run_line bash $line $dir]
    set typed [run_line tclsh $line $dir]
    list [expr {$shell eq $typed}] $shell [area_files $dir]
} -result {1 {1 {{wearchar: -bogus: unknown option of 'mission define'; accepted: -period, -work}}} {}}

# words as bash gives them, split on single spaces
test shell-2.8 {runs of words are joined, nested braces kept} -body {
    ::wearchar::commands::regroup [split {-x {a {b c} d} -y {e} -z {f g}}]
} -result [list [list -x {a {b c} d} -y "{e}" -z {f g}] "{a"]

test shell-2.9 {a run that never closes joins nothing} -body {
    ::wearchar::commands::regroup [split "-x \{a b -y c"]
} -result [list {} "{a"]

test shell-2.10 {a run with text after its closing brace joins nothing} -body {
    ::wearchar::commands::regroup [split {-x {a b}c -y d}]
} -result [list {} "{a"]

test shell-2.11 {a run holding a word with a space joins nothing} -body {
    ::wearchar::commands::regroup [list -x "{a" "b c}"]
} -result [list {} "{a"]

test shell-2.12 {words without a split brace join nothing} -body {
    ::wearchar::commands::regroup [split "-x \{a\} -y b\} -z c\{"]
} -result {{} {}}

test shell-2.13 {probing a line leaves the work area as it was} -body {
    set saved $::wearchar::work
    ::wearchar::set_work [file join $base probe]
    set words [lindex [::wearchar::commands::shell_words \
                           [list verify -work [file join $base elsewhere] -corner fresh_hot]] 0]
    list [expr {$::wearchar::work eq [file join $base probe]}] [lindex $words 2]
} -cleanup {
    set ::wearchar::work $saved
} -result [list 1 [file join $base elsewhere]]

# ---------------------------------------------------------------------------
# Help
# ---------------------------------------------------------------------------

set built     {cells mission shift lib verify paths delays refine help}
set not_built {map grid inversion report}

test shell-3.1 {help, -h and --help list every command once, the not built marked} -body {
    set outputs [lmap word {help -h --help} {run_words $word}]
    lassign [lindex $outputs 0] code text
    set lines [split $text \n]
    list $code [llength [lsort -unique $outputs]] \
        [lmap line [lrange $lines 0 end-1] {lindex $line 0}] \
        [lmap line $lines {if {![string match {* (not built)} $line]} continue; lindex $line 0}]
} -result [list 0 1 [concat $built $not_built] $not_built]

test shell-3.2 {help in tclsh gives the text of the shell entry} -body {
    expr {[wearchar help] eq [lindex [run_words help] 1]}
} -result 1

test shell-3.3 {help lines are the command name then its options in brackets} -body {
    lrange [split [wearchar help] \n] 0 3
} -result {{cells [-kit kit] [-work dir] cell ...} {mission define name -phase phase [-phase phase ...] [-period seconds] [-work dir]} {shift [-method methods] [-mission mission] [-prob pairs] [-kit kit] [-work dir]} {lib -corner corners [-kit kit] [-out dir] [-work dir]}}

# Every option that a command parses appears in help CMD with the
# default of its options call, and the form table names no other.
set number 0
foreach name [concat $built $not_built] {
    incr number
    test shell-3.4.$number "help $name gives its line and every option it parses" -body {
        lassign [run_words help $name] code text
        set lines [split $text \n]
        set line [lsearch -inline -glob [split [wearchar help] \n] "$name *"]
        set missing {}
        if {$name ni $not_built && $name ne "help"} {
            lassign [::wearchar::commands::parser $name] defaults switches
            set table [dict get $::wearchar::commands::table $name options]
            dict for {option default} $defaults {
                set row [lsearch -inline -glob $lines "  $option *"]
                if {$row eq "" || [string match "*(no description)*" $row]
                    || ($default ne "" && ![string match "*; default [list $default]" $row]
                        && ![string match "*; required" $row])} {
                    lappend missing $option
                }
            }
            foreach option [dict keys $table] {
                if {![dict exists $defaults $option] && $option ni $switches} {
                    lappend missing "$option (not parsed)"
                }
            }
        }
        list $code [expr {[lindex $lines 0] eq $line}] $missing
    } -result {0 1 {}}
}

test shell-3.5 {help of a command not built says so} -body {
    wearchar help grid
} -result "grid (not built)\n  not built yet (listed in signoff/pending)"

test shell-3.6 {help of an unknown command fails naming it and listing the commands} -body {
    run_words help nokit
} -result {1 {wearchar: nokit: unknown command; accepted: cells, mission, shift, lib, verify, paths, delays, refine, help (not built: map, grid, inversion, report)}}

test shell-3.7 {an unknown command fails with the same list, in the shell and in tclsh} -body {
    list [run_words nokit] [catch {wearchar nokit} message] $message
} -result {{1 {wearchar: nokit: unknown command; accepted: cells, mission, shift, lib, verify, paths, delays, refine, help (not built: map, grid, inversion, report)}} 1 {wearchar: nokit: unknown command; accepted: cells, mission, shift, lib, verify, paths, delays, refine, help (not built: map, grid, inversion, report)}}

test shell-3.8 {the shell entry without a command prints the command list} -body {
    run_words
} -result {1 {usage: wearchar COMMAND ?-option value ...?; commands: cells, mission, shift, lib, verify, paths, delays, refine, help (not built: map, grid, inversion, report); 'wearchar help' lists their options}}

test shell-3.9 {help takes at most one command} -body {
    wearchar help lib verify
} -returnCodes error -result {wearchar: help: takes at most one command name (wearchar help lib)}

test shell-3.10 {help of mission gives the phase form of the phase parser} -body {
    lindex [split [wearchar help mission] \n] 2
} -result "  -phase phase     $::wearchar::mission::phase_form; at least one, in mission order"

file delete -force $base
cleanupTests
