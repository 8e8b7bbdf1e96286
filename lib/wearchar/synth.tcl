# ---------------------------------------------------------------------------
# synth.tcl : Yosys mapping gate and OpenSTA of mapped netlists
# ---------------------------------------------------------------------------

namespace eval ::wearchar::synth {
    variable script [file join $::wearchar::root synth map.ys]
    # input transition (ns) and output load (pF) of the mapped design
    variable slew   0.05
    variable load   0.01
}

# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

# Cells of a Liberty file: name -> dict inputs {PIN ...} outputs {PIN FUNCTION ...}
proc ::wearchar::synth::library_cells {liberty} {
    set cells [dict create]
    foreach name [dict keys [dict get [::wearchar::liberty::index_of $liberty] cells]] {
        set entry [::wearchar::liberty::read_cell $liberty $name]
        set inputs {}
        set outputs [dict create]
        dict for {pin attributes} [dict get $entry pins] {
            set direction [expr {[dict exists $attributes direction] ? [dict get $attributes direction] : ""}]
            switch -- $direction {
                input {
                    lappend inputs $pin
                }
                output {
                    set function [expr {[dict exists $attributes function] ? [dict get $attributes function] : ""}]
                    dict set outputs $pin $function
                }
            }
        }
        dict set cells $name [dict create inputs $inputs outputs $outputs]
    }
    if {![dict size $cells]} {
        ::wearchar::fail $liberty "no cells in the library"
    }
    return $cells
}

# Cells that the Yosys script instantiates by name, as {role cell output input}:
# the insbuf buffer and the hilomap tie cells.
proc ::wearchar::synth::named_cells {text} {
    set named {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        switch -- [lindex $words 0] {
            insbuf {
                set at [lsearch -exact $words -buf]
                if {$at >= 0} {
                    lassign [lrange $words $at+1 $at+3] cell input output
                    lappend named [list buffer $cell $output $input]
                }
            }
            hilomap {
                foreach {flag role} {-hicell tie_high -locell tie_low} {
                    set at [lsearch -exact $words $flag]
                    if {$at >= 0} {
                        lassign [lrange $words $at+1 $at+2] cell output
                        lappend named [list $role $cell $output ""]
                    }
                }
            }
        }
    }
    return $named
}

# Every cell the script names must be in the library with the function its
# role needs. A library without the buffer fails here, because ABC itself
# maps without one and only insbuf would miss it.
proc ::wearchar::synth::support {liberty cells text} {
    set named [named_cells $text]
    set roles [lsort -unique [lmap item $named {lindex $item 0}]]
    if {$roles ne {buffer tie_high tie_low}} {
        ::wearchar::fail synth/map.ys "names cells for [join $roles {, }]; a buffer (insbuf -buf) and both tie cells (hilomap -hicell, -locell) are needed"
    }
    set missing {}
    foreach item $named {
        lassign $item role cell output input
        if {![dict exists $cells $cell]} {
            lappend missing "$role $cell is not in the library"
            continue
        }
        if {![dict exists $cells $cell outputs $output]} {
            lappend missing "$role $cell has no output $output"
            continue
        }
        set function [dict get $cells $cell outputs $output]
        if {[catch {::wearchar::func::inputs $function} used]} {
            lappend missing "$role $cell $output has no usable function ('$function')"
            continue
        }
        switch -- $role {
            buffer {
                set good [expr {$used eq [list $input] && $input in [dict get $cells $cell inputs]
                    && [::wearchar::func::eval $function [list $input 0]] == 0
                    && [::wearchar::func::eval $function [list $input 1]] == 1}]
            }
            tie_high {
                set good [expr {![llength $used] && [::wearchar::func::eval $function {}] == 1}]
            }
            tie_low {
                set good [expr {![llength $used] && [::wearchar::func::eval $function {}] == 0}]
            }
        }
        if {!$good} {
            lappend missing "$role $cell $output has function '$function'"
        }
    }
    if {[llength $missing]} {
        ::wearchar::fail $liberty "cells that synth/map.ys needs: [join $missing {; }]"
    }
}

# ---------------------------------------------------------------------------
# Yosys
# ---------------------------------------------------------------------------

# Warning and error lines of a Yosys log, ABC's included
proc ::wearchar::synth::log_problems {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(ABC:\s*)?(\S+:\d+:\s*)?(Warning|Warnings|ERROR|Error)\M} $line]
                || [regexp -nocase {^ABC:.*\mcmd error\M} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Yosys in its own folder. Its Liberty-to-SCL cache is keyed by path and a
# one-second mtime, so TMPDIR points into the folder to keep a stale cache
# of another library with the same name out.
proc ::wearchar::synth::yosys {dir} {
    set dir [file normalize $dir]
    if {[auto_execok yosys] eq ""} {
        ::wearchar::fail yosys "not found on PATH"
    }
    set tmp [file join $dir tmp]
    file delete -force $tmp
    file mkdir $tmp
    set here [pwd]
    cd $dir
    try {
        lassign [::wearchar::run_tool $dir yosys env TMPDIR=$tmp yosys -q -l yosys.log -s map.ys] status output
    } finally {
        cd $here
        file delete -force $tmp
    }
    set log ""
    if {[file exists [file join $dir yosys.log]]} {
        set log [::wearchar::read_file [file join $dir yosys.log]]
    }
    return [list $status "$log\n$output"]
}

# ---------------------------------------------------------------------------
# Mapped netlist
# ---------------------------------------------------------------------------

# Structural Verilog as Yosys writes it: dict top, ports {NAME {direction
# D msb M lsb L}}, instances {{cell C name N pins {PIN NET}} ...}. Nets are
# bit names such as a[3], constants 1'b0 and 1'b1.
proc ::wearchar::synth::netlist {path} {
    set text [::wearchar::read_file $path]
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    set identifier {\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*}

    if {![regexp {\mmodule\s+(\S+?)\s*\(} $text -> top]} {
        ::wearchar::fail $path "no module header"
    }
    if {[regexp -all {\mmodule\M} $text] != 1} {
        ::wearchar::fail $path "more than one module; the mapped netlist must be flat"
    }
    set body [string range $text [string first \; $text]+1 end]
    set body [string range $body 0 [string last endmodule $body]-1]

    set ports [dict create]
    set instances {}
    foreach statement [split $body \;] {
        set statement [string trim $statement]
        if {$statement eq ""} continue
        set keyword [lindex [regexp -inline {^\S+} $statement] 0]
        switch -- $keyword {
            input - output - inout {
                if {![regexp {^\S+\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)$} $statement -> msb lsb names]} {
                    ::wearchar::fail $path "declaration not understood: $statement"
                }
                foreach name [split $names ,] {
                    dict set ports [string trim $name] [dict create direction $keyword msb $msb lsb $lsb]
                }
            }
            wire - reg {}
            assign {
                ::wearchar::fail $path "assign statement ($statement); every net of a mapped netlist must have one name"
            }
            default {
                if {![regexp "^($identifier)\\s*($identifier)\\s*\\((.*)\\)\$" $statement -> cell name connections]} {
                    ::wearchar::fail $path "statement not understood: $statement"
                }
                set pins [dict create]
                set rest [string trim $connections]
                while {$rest ne ""} {
                    if {![regexp {^\.(\w+)\s*\(\s*([^()]*?)\s*\)\s*,?\s*(.*)$} $rest -> pin net rest]} {
                        ::wearchar::fail $path "instance [string trim $name]: connection not understood: $rest"
                    }
                    if {[string match \{* $net]} {
                        ::wearchar::fail $path "instance [string trim $name]: concatenation on pin $pin"
                    }
                    if {$net ne ""} {
                        dict set pins $pin $net
                    }
                }
                lappend instances [dict create cell [string trim $cell] name [string trim $name] pins $pins]
            }
        }
    }
    return [dict create top $top ports $ports instances $instances]
}

# Cell counts of a mapped netlist; an unmapped Yosys cell or a cell the
# library lacks fails, naming them all.
proc ::wearchar::synth::check_netlist {path design cells} {
    set counts [dict create]
    set unmapped {}
    set unknown {}
    foreach instance [dict get $design instances] {
        set cell [dict get $instance cell]
        dict incr counts $cell
        if {[string match {\\$*} $cell] || [string match {$*} $cell]} {
            lappend unmapped "[dict get $instance name] ($cell)"
        } elseif {![dict exists $cells $cell]} {
            lappend unknown "[dict get $instance name] ($cell)"
        }
    }
    set problems {}
    if {[llength $unmapped]} {
        lappend problems "unmapped cells: [join $unmapped {, }]"
    }
    if {[llength $unknown]} {
        lappend problems "cells the library lacks: [join $unknown {, }]"
    }
    if {![dict size $counts]} {
        lappend problems "no cell instances"
    }
    if {[llength $problems]} {
        ::wearchar::fail $path [join $problems {; }]
    }
    return $counts
}

# ABC maps single-output cells only and warns about any other, so every
# cell with several outputs (fa_1) is kept from it with -dont_use on each
# abc line of the script.
proc ::wearchar::synth::dont_use {text cells} {
    set names {}
    dict for {name cell} $cells {
        if {[dict size [dict get $cell outputs]] > 1} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        return $text
    }
    set options [join [lmap name [lsort $names] {format "-dont_use %s" $name}] { }]
    set count [regsub -all -line {^(\s*abc\M)} $text "\\1 $options" text]
    if {!$count} {
        ::wearchar::fail synth/map.ys "has no abc line to keep [join [lsort $names] {, }] from"
    }
    return $text
}

# Yosys drives one long-lived ABC over pipes when abc -exe is spelled as
# its own yosys-abc path, and finishes each run on ABC's prompt after the
# echoed source line. With TERM unset, ABC's line editing echoes a long
# line so that the prompt never comes, and both wait for ever. Any other
# spelling makes Yosys start ABC afresh on its script file, so every abc
# line names the yosys-abc beside the yosys on PATH with ./ before it.
proc ::wearchar::synth::abc_exe {text} {
    set yosys [auto_execok yosys]
    if {$yosys eq ""} {
        ::wearchar::fail yosys "not found on PATH"
    }
    set yosys [file normalize [lindex $yosys 0]]
    for {set hops 0} {$hops < 40 && [file type $yosys] eq "link"} {incr hops} {
        set yosys [file normalize [file join [file dirname $yosys] [file readlink $yosys]]]
    }
    set folder [file dirname $yosys]
    if {![file executable [file join $folder yosys-abc]]} {
        ::wearchar::fail yosys-abc "not found beside $yosys"
    }
    set exe $folder/./yosys-abc
    if {[regexp {[\s"'$`\\;#&]} $exe]} {
        ::wearchar::fail yosys-abc "$exe has a character that a Yosys script line cannot carry"
    }
    regsub -all -line {^(\s*abc\M)} $text "\\1 -exe $exe" text
    return $text
}

# Maps a design onto one library in dir. Returns dict netlist top counts total.
proc ::wearchar::synth::map {liberty design dir} {
    variable script
    set liberty [file normalize $liberty]
    set dir [file normalize $dir]
    set cells [library_cells $liberty]
    set text [::wearchar::read_file $script]
    support $liberty $cells $text

    set text [dont_use $text $cells]
    set text [abc_exe $text]

    file delete -force $dir
    file mkdir $dir
    file copy $liberty [file join $dir library.lib]
    file copy [file normalize $design] [file join $dir design.v]
    ::wearchar::write_file [file join $dir map.ys] $text

    lassign [yosys $dir] status log
    set problems [log_problems $log]
    if {$status && ![llength $problems]} {
        set problems [list "yosys failed; its output ends:" {*}[lrange [split [string trim $log] \n] end-4 end]]
    }
    if {[llength $problems]} {
        ::wearchar::fail $liberty "Yosys ([file join $dir yosys.log]):\n    [join $problems "\n    "]"
    }

    set netlist [file join $dir mapped.v]
    if {![file exists $netlist]} {
        ::wearchar::fail $liberty "Yosys wrote no netlist ($netlist)"
    }
    set parsed [netlist $netlist]
    set counts [check_netlist $netlist $parsed $cells]
    set total 0
    dict for {cell count} $counts {
        incr total $count
    }
    return [dict create netlist $netlist top [dict get $parsed top] counts $counts total $total]
}

# ---------------------------------------------------------------------------
# OpenSTA of a mapped netlist
# ---------------------------------------------------------------------------

# Worst path per endpoint as report_checks prints it, in ns, and the SDF
# where one is asked for. Slew is in ns and load in pF. Any warning or
# error fails.
proc ::wearchar::synth::sta {liberty netlist top {sdf ""} {slew ""} {load ""}} {
    if {$slew eq ""} {
        set slew $::wearchar::synth::slew
    }
    if {$load eq ""} {
        set load $::wearchar::synth::load
    }
    if {[auto_execok sta] eq ""} {
        ::wearchar::fail sta "OpenSTA not found on PATH"
    }
    set script [file join $::wearchar::root sta mapped.tcl]
    set environment [list WEARCHAR_LIB [file normalize $liberty] WEARCHAR_VERILOG [file normalize $netlist] \
                         WEARCHAR_TOP $top WEARCHAR_SLEW $slew WEARCHAR_LOAD $load \
                         WEARCHAR_SDF [expr {$sdf eq "" ? "" : [file normalize $sdf]}]]
    lassign [::wearchar::run_tool $netlist sta env {*}[lmap {name value} $environment {string cat $name = $value}] \
                 sta -no_init -exit $script] status output
    set trouble {}
    foreach line [split $output \n] {
        if {[regexp {^(Warning|Error)\M} $line] || [string match "mapped: *" $line]} {
            lappend trouble $line
        }
    }
    if {$status || [llength $trouble]} {
        if {![llength $trouble]} {
            set trouble [lrange [split [string trim $output] \n] end-4 end]
        }
        ::wearchar::fail $netlist "OpenSTA with [file tail $liberty]:\n    [join $trouble "\n    "]"
    }
    if {![in_ns_pf $output]} {
        ::wearchar::fail $netlist "OpenSTA with [file tail $liberty]: no report of its units as ns and pF"
    }
    if {$sdf ne "" && ![file exists $sdf]} {
        ::wearchar::fail $sdf "OpenSTA wrote no SDF"
    }
    return $output
}

# The units that report_units prints after sta/mapped.tcl and sta/paths.tcl
# set them; a report in the library's own units would compare bare numbers.
proc ::wearchar::synth::in_ns_pf {output} {
    expr {[regexp -line {^\s*time 1ns\s*$} $output] && [regexp -line {^\s*capacitance 1pF\s*$} $output]}
}

# Paths of a report_checks text with fields slew and cap: a list of dicts
# start end arrival points, each point {pin P edge rise|fall arrival A
# slew S cap C cell C}, cap empty on input pins.
proc ::wearchar::synth::parse_report {text} {
    set paths {}
    set points {}
    set start ""
    set end ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^Startpoint:\s+(\S+)} $line -> start]} {
            set points {}
            set end ""
            continue
        }
        if {[regexp {^Endpoint:\s+(\S+)} $line -> end]} {
            continue
        }
        if {[regexp {^\s*((?:-?[0-9.]+\s+){3,4})([v^])\s+(\S+)\s+\((\S+)\)\s*$} $line -> numbers edge pin cell]} {
            set values [regexp -all -inline {\S+} $numbers]
            foreach value $values {
                if {![::wearchar::is_number $value]} {
                    ::wearchar::fail report "line $number: '$value' is not a number"
                }
            }
            if {[llength $values] == 4} {
                lassign $values cap slew delay time
            } else {
                set cap ""
                lassign $values slew delay time
            }
            lappend points [dict create pin $pin edge [expr {$edge eq "^" ? "rise" : "fall"}] \
                                arrival $time slew $slew cap $cap cell $cell]
            continue
        }
        if {[regexp {^\s*(\S+)\s+data arrival time\s*$} $line -> arrival]} {
            if {$start eq "" || $end eq "" || ![llength $points]} {
                ::wearchar::fail report "line $number: arrival time without a start, an end and points"
            }
            if {![::wearchar::is_number $arrival]} {
                ::wearchar::fail report "line $number: arrival '$arrival' is not a number"
            }
            lappend paths [dict create start $start end $end arrival $arrival points $points]
            set start ""
            set end ""
            set points {}
        }
    }
    return $paths
}

# The path of greatest arrival
proc ::wearchar::synth::worst {paths} {
    if {![llength $paths]} {
        ::wearchar::fail report "no path reported"
    }
    set worst [lindex $paths 0]
    foreach path [lrange $paths 1 end] {
        if {[dict get $path arrival] > [dict get $worst arrival]} {
            set worst $path
        }
    }
    return $worst
}

# One line naming the path's ends, edges and arrival
proc ::wearchar::synth::describe {path} {
    set points [dict get $path points]
    format "%.5f ns, %s %s to %s %s through %d cells" [dict get $path arrival] \
        [dict get [lindex $points 0] pin] [dict get [lindex $points 0] edge] \
        [dict get [lindex $points end] pin] [dict get [lindex $points end] edge] \
        [expr {([llength $points] - 2) / 2}]
}

# An aged library must time the same netlist slower than the fresh one
proc ::wearchar::synth::slower {fresh aged} {
    foreach value [list $fresh $aged] {
        if {![::wearchar::is_number $value]} {
            ::wearchar::fail slower "'$value' is not an arrival time"
        }
    }
    expr {$aged > $fresh}
}
