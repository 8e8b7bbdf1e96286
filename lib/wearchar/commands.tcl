# ---------------------------------------------------------------------------
# commands.tcl : command table, help and shell words
# ---------------------------------------------------------------------------

namespace eval ::wearchar::commands {
    variable built        {cells mission shift lib verify paths delays refine help}
    variable not_built    {map grid inversion report}
    variable work_default {$WEARCHAR_WORK, else build/work in the current folder}

    # Per command: the words that bring it to its options call, the operands
    # around the options, and per option a placeholder, its accepted form
    # and what an empty default means. Names and defaults are not kept
    # here; help takes them from the command's own options call.
    variable table {
        cells {
            title    cells
            probe    {}
            before   {}
            after    {cell ...}
            operands {
                cell  {kit cell names, at least one (sky130_fd_sc_hd__inv_1)}
            }
            options {
                -kit  {kit  {kit name, a file kits/KIT.tcl}}
                -work {dir  work work_default}
            }
        }
        mission {
            title    {mission define}
            probe    {define probe}
            before   {name}
            after    {}
            operands {
                name  {a letter followed by letters and digits (cabin)}
            }
            repeated {
                -phase {phase phases}
            }
            options {
                -period {seconds {length of one on and off cycle of a stress phase, above 0}}
                -work   {dir     work work_default}
            }
        }
        shift {
            title    shift
            probe    {}
            before   {}
            after    {}
            options {
                -method  {methods  methods}
                -mission {mission  {mission name, from mission define or missions/NAME.tcl}}
                -prob    {pairs    {pin and signal probability pairs ({A1 0.3 B1 0.8}), each probability 0 to 1} {every input at 0.5}}
                -kit     {kit      {kit name, the kit of the cell set}}
                -work    {dir      work work_default}
            }
        }
        lib {
            title    lib
            probe    {}
            before   {}
            after    {}
            required {-corner}
            options {
                -corner {corners corners}
                -kit    {kit     {kit name} {the kit of the cell set}}
                -out    {dir     {folder of the libraries, written under KIT/CORNER} {WORK/lib when a work area is named, else build/lib}}
                -work   {dir     work work_default}
            }
        }
        verify {
            title    verify
            probe    {}
            before   {}
            after    {}
            required {-corner}
            options {
                -corner  {corner corner}
                -kit     {kit    {kit name}}
                -pending {file   {pending list of the arcs and energy tables left out} {signoff/pending of the repository}}
                -work    {dir    work work_default}
            }
        }
        paths {
            title    paths
            probe    {}
            before   {}
            after    {}
            required {-corner}
            options {
                -corner  {corner  corner}
                -kit     {kit     {kit name}}
                -out     {dir     {folder of the libraries, as given to lib} {WORK/lib when a work area is named, else build/lib}}
                -verilog {file    {Verilog of the cell chain to time}}
                -design  {file    {Verilog of the design whose worst path is timed} {the chain alone}}
                -slew    {ns      {input transition in ns, above 0}}
                -load    {pF      {output load in pF, above 0}}
                -work    {dir     work work_default}
            }
        }
        delays {
            title    delays
            probe    {}
            before   {}
            after    {}
            required {-corner}
            options {
                -corner {corner {aged corner name, MISSION_end_TEMP[_METHOD] (cabin_end_hot_logmsa)}}
                -kit    {kit    {kit name}}
                -work   {dir    work work_default}
            }
        }
        refine {
            title    refine
            probe    {}
            before   {}
            after    {}
            options {
                -corners {corners corners}
                -cells   {cells   {cell names, each in the cell set} {every cell of the cell set}}
                -kit     {kit     {kit name} {the kit of the cell set}}
                -out     {file    {grid file written} {kits/KIT/grids.tcl}}
                -work    {dir     work work_default}
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Forms shared by several options
# ---------------------------------------------------------------------------

proc ::wearchar::commands::shared_form {name} {
    variable work_default
    set temps [join [dict keys $::wearchar::lib::temperatures] {, }]
    set methods [join $::wearchar::methods::known {, }]
    switch -- $name {
        work         { return "work area of the state files" }
        work_default { return $work_default }
        methods      { return "one method or a list of them: $methods" }
        phases       { return "$::wearchar::mission::phase_form; at least one, in mission order" }
        corner       { return "corner name, fresh_TEMP or MISSION_end_TEMP\[_METHOD\] with TEMP $temps and METHOD $methods (cet when left out)" }
        corners      { return "one corner name or a list of them, fresh_TEMP or MISSION_end_TEMP\[_METHOD\] with TEMP $temps and METHOD $methods (cet when left out)" }
    }
    return $name
}

# ---------------------------------------------------------------------------
# Options as the command parses them
# ---------------------------------------------------------------------------

# Runs the command up to its options call, which then stops it (see
# ::wearchar::options). Returns {parsed DEFAULTS SWITCHES} or {refused
# MESSAGE}. A command in the table must therefore read or write nothing
# before that call. The work area is restored, because -work sets it.
proc ::wearchar::commands::probe {name words} {
    set work $::wearchar::work
    set ::wearchar::probing 1
    set failed [catch {::wearchar::cmd_$name {*}$words} message options]
    set ::wearchar::probing 0
    set ::wearchar::work $work
    if {$failed && [lrange [dict get $options -errorcode] 0 1] eq {WEARCHAR PARSED}} {
        return [list parsed {*}$message]
    }
    if {!$failed} {
        ::wearchar::fail $name "command ran past its options call while probed"
    }
    list refused $message
}

proc ::wearchar::commands::parser {name} {
    variable table
    lassign [probe $name [dict get $table $name probe]] outcome defaults switches
    if {$outcome ne "parsed"} {
        ::wearchar::fail $name "options not readable for help: $defaults"
    }
    list $defaults $switches
}

# ---------------------------------------------------------------------------
# Help
# ---------------------------------------------------------------------------

proc ::wearchar::commands::unknown_command {name} {
    variable built
    variable not_built
    ::wearchar::usage $name "unknown command; accepted: [join $built {, }] (not built: [join $not_built {, }])"
}

# ensemble handler for a word that names no command
proc ::wearchar::commands::unknown_handler {ensemble name args} {
    unknown_command $name
}

# option names in table order, then any the table lacks
proc ::wearchar::commands::option_names {name defaults switches} {
    variable table
    set parsed [concat [dict keys $defaults] $switches]
    set names [lmap option [dict keys [dict get $table $name options]] {
        if {$option ni $parsed} continue
        set option
    }]
    foreach option $parsed {
        if {$option ni $names} {
            lappend names $option
        }
    }
    return $names
}

proc ::wearchar::commands::placeholder {name option} {
    variable table
    if {[dict exists $table $name options $option]} {
        return [lindex [dict get $table $name options $option] 0]
    }
    return value
}

proc ::wearchar::commands::synopsis {name} {
    variable table
    variable not_built
    if {$name in $not_built} {
        return "$name (not built)"
    }
    if {$name eq "help"} {
        return {help [command]}
    }
    set entry [dict get $table $name]
    lassign [parser $name] defaults switches
    set required {}
    if {[dict exists $entry required]} {
        set required [dict get $entry required]
    }
    set words [list [dict get $entry title] {*}[dict get $entry before]]
    if {[dict exists $entry repeated]} {
        dict for {option form} [dict get $entry repeated] {
            set word [lindex $form 0]
            lappend words "$option $word" "\[$option $word ...\]"
        }
    }
    foreach option [option_names $name $defaults $switches] {
        if {$option in $switches} {
            lappend words "\[$option\]"
        } elseif {$option in $required} {
            lappend words "$option [placeholder $name $option]"
        } else {
            lappend words "\[$option [placeholder $name $option]\]"
        }
    }
    join [concat $words [dict get $entry after]] " "
}

# Every option with its accepted form and default, in aligned columns
proc ::wearchar::commands::details {name} {
    variable table
    variable not_built
    if {$name in $not_built} {
        return "[synopsis $name]\n  not built yet (listed in signoff/pending)"
    }
    if {$name eq "help"} {
        return "help \[command\]\n  command  a command name; without it every command is listed, as with -h and --help"
    }
    set entry [dict get $table $name]
    lassign [parser $name] defaults switches
    set required {}
    if {[dict exists $entry required]} {
        set required [dict get $entry required]
    }

    # left column and text
    set rows {}
    if {[dict exists $entry operands]} {
        dict for {operand form} [dict get $entry operands] {
            lappend rows $operand $form
        }
    }
    if {[dict exists $entry repeated]} {
        dict for {option form} [dict get $entry repeated] {
            lassign $form word text
            lappend rows "$option $word" [shared_form $text]
        }
    }
    foreach option [option_names $name $defaults $switches] {
        if {$option in $switches} {
            lappend rows $option "switch, off by default"
            continue
        }
        set form {}
        if {[dict exists $entry options $option]} {
            set form [dict get $entry options $option]
        }
        lassign $form word text empty
        if {$text eq ""} {
            set text "(no description)"
        }
        set text [shared_form $text]
        set default [dict get $defaults $option]
        if {$option in $required} {
            append text "; required"
        } elseif {$default ne ""} {
            append text "; default [list $default]"
        } elseif {$empty ne ""} {
            append text "; default: [shared_form $empty]"
        } else {
            append text "; default empty"
        }
        lappend rows "$option [placeholder $name $option]" $text
    }

    set width 0
    foreach {left text} $rows {
        set width [expr {max($width, [string length $left])}]
    }
    set lines [list [synopsis $name]]
    foreach {left text} $rows {
        lappend lines [format "  %-*s  %s" $width $left $text]
    }
    join $lines \n
}

proc ::wearchar::cmd_help {args} {
    variable commands::built
    variable commands::not_built
    if {[llength $args] > 1} {
        usage help "takes at most one command name (wearchar help lib)"
    }
    if {[llength $args] == 1} {
        set name [lindex $args 0]
        if {$name ni $commands::built && $name ni $commands::not_built} {
            commands::unknown_command $name
        }
        return [commands::details $name]
    }
    set lines [lmap name [concat $commands::built $commands::not_built] {
        commands::synopsis $name
    }]
    lappend lines "'wearchar help COMMAND' gives a command's options with their forms and defaults."
    join $lines \n
}

# ---------------------------------------------------------------------------
# Shell words
# ---------------------------------------------------------------------------

# bash splits a braced Tcl list into words: -phase {stress 400K years 3}
# arrives as -phase, {stress, 400K, years, 3}. The words of such a run,
# from a word that opens a brace it does not close up to the word that
# closes it, are joined with spaces and read as one Tcl list element.
# A run holding a word with white space is left alone, because the
# shell has already removed the quotes that made it one word. Returns
# {WORDS OPENING}, WORDS empty when no run could be joined, OPENING the
# first word that opens a brace it does not close.
proc ::wearchar::commands::regroup {words} {
    set result {}
    set opening ""
    set joined 0
    for {set index 0} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {[string index $word 0] ne "\{" || ![catch {llength $word}]} {
            lappend result $word
            continue
        }
        if {$opening eq ""} {
            set opening $word
        }
        set text $word
        set end $index
        while {[catch {llength $text} count]} {
            incr end
            if {$end >= [llength $words] || [regexp {\s} [lindex $words $end]]} {
                return [list {} $opening]
            }
            append text " " [lindex $words $end]
        }
        if {$count != 1} {
            return [list {} $opening]
        }
        lappend result [lindex $text 0]
        set index $end
        set joined 1
    }
    if {!$joined} {
        return [list {} $opening]
    }
    list $result $opening
}

# Words to run for a shell line, and a hint for an error. The words are
# read again only when they fail the command's options, so a line that
# parses keeps its meaning. A line read again that still fails does so in
# its options, before any state is touched, with the message tclsh gives.
proc ::wearchar::commands::shell_words {words} {
    variable table
    set name [lindex $words 0]
    set arguments [lrange $words 1 end]
    if {![dict exists $table $name] || [lindex [probe $name $arguments] 0] eq "parsed"} {
        return [list $words [hint $words ""]]
    }
    lassign [regroup $arguments] regrouped opening
    if {[llength $regrouped]} {
        return [list [list $name {*}$regrouped] ""]
    }
    list $words [hint $words $opening]
}

# A brace left open, or a list quoted with its braces in the shell, which
# then keeps them
proc ::wearchar::commands::hint {words opening} {
    if {$opening ne ""} {
        return "wearchar: the braced argument from '$opening' could not be read as one list;\
            in the shell, quote a list instead of bracing it (-phase 'idle 300K years 7')"
    }
    foreach word [lrange $words 1 end] {
        if {[regexp {^\{(.*)\}$} $word -> inner] && ![catch {llength $word} count] && $count == 1} {
            return "wearchar: in the shell, quote a list without its braces ('$inner', not '$word')"
        }
    }
    return ""
}
