# ---------------------------------------------------------------------------
# liberty.tcl : Liberty reader and writer
# ---------------------------------------------------------------------------

namespace eval ::wearchar::liberty {
    # per-file caches, keyed by path and checked against mtime and size
    variable index
    variable headers
    variable cells
    array set index   {}
    array set headers {}
    array set cells   {}

    # last decompressed .lib.gz, because a gzip stream cannot be seeked
    variable recent {}

    # scanner state of the span being parsed
    variable path   ""
    variable text   ""
    variable base   0
    variable tokens {}
    variable cursor 0

    # groups whose values(...) are read; every other values(...) is skipped,
    # unless all_values is set
    variable keep_values {normalized_driver_waveform}
    variable all_values  0

    # words that may spell a number that is not finite: nan, inf, infinity
    # in any case, or an exponent beyond a double's range
    variable nonfinite_re {\m(?:[nN][aA][nN]|[iI][nN][fF](?:[iI][nN][iI][tT][yY])?)\M|\d[eE]\+?\d{3}}

    # attributes that hold a Boolean expression, written quoted
    variable expressions {function when three_state next_state clocked_on
                          clear preset enable data_in}

    # strings, comments, words, line continuations, punctuation; the last
    # alternative catches an unclosed string or comment and stray characters
    variable token_re {"(?:[^"\\]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|(?:[^\s:;(){},"\\/]|/(?!\*))+|\\[ \t]*\r?\n|[:;(){},]|\S}
    variable cell_re  {\mcell\s*\(\s*("[^"]*"|[^\s)",]+)\s*\)\s*\{}
}

# ---------------------------------------------------------------------------
# File access
# ---------------------------------------------------------------------------

proc ::wearchar::liberty::is_gzip {file} {
    string match -nocase *.gz $file
}

proc ::wearchar::liberty::stamp {file} {
    if {![file exists $file]} {
        ::wearchar::fail $file "Liberty file not found"
    }
    if {![file isfile $file] || ![file readable $file]} {
        ::wearchar::fail $file "Liberty file not readable"
    }
    list [file mtime $file] [file size $file]
}

# Whole file as bytes, so that string offsets are byte offsets and a
# plain file can later be read from an offset with seek.
proc ::wearchar::liberty::load {file} {
    variable recent
    set stamp [stamp $file]
    if {[llength $recent] && [lindex $recent 0] eq $file
            && [lindex $recent 1] eq $stamp} {
        return [lindex $recent 2]
    }
    set channel [open $file rb]
    try {
        if {[is_gzip $file]} {
            zlib push gunzip $channel
        }
        set data [read $channel]
    } on error message {
        ::wearchar::fail $file "cannot read: $message"
    } finally {
        close $channel
    }
    if {[is_gzip $file]} {
        set recent [list $file $stamp $data]
    }
    return $data
}

proc ::wearchar::liberty::slice {file first last} {
    if {[is_gzip $file]} {
        return [string range [load $file] $first $last]
    }
    set channel [open $file rb]
    seek $channel $first
    set data [read $channel [expr {$last - $first + 1}]]
    close $channel
    return $data
}

proc ::wearchar::liberty::forget {file} {
    variable index
    variable headers
    variable cells
    variable recent
    array unset index   $file
    array unset headers $file
    array unset cells   [string map {* \\* ? \\? [ \\[ ] \\]} $file],*
    if {[lindex $recent 0] eq $file} {
        set recent {}
    }
}

# ---------------------------------------------------------------------------
# Cell index
# ---------------------------------------------------------------------------

proc ::wearchar::liberty::count {data char} {
    expr {[string length $data] - [string length [string map [list $char {}] $data]]}
}

# comment ranges as a flat list of first and last offsets
proc ::wearchar::liberty::comments {file data} {
    set ranges {}
    set from 0
    while {[set first [string first /* $data $from]] >= 0} {
        set last [string first */ $data [expr {$first + 2}]]
        if {$last < 0} {
            ::wearchar::fail $file "line [line_in $data $first]: comment not closed"
        }
        lappend ranges $first [incr last]
        set from [incr last]
    }
    return $ranges
}

proc ::wearchar::liberty::line_in {data offset} {
    expr {[count [string range $data 0 [expr {$offset - 1}]] \n] + 1}
}

# Cell offsets from one regexp pass over the whole file. The index is
# built once per file and dropped when its mtime or size changes.
proc ::wearchar::liberty::index_of {file} {
    variable index
    variable cell_re
    variable nonfinite_re
    set stamp [stamp $file]
    if {[info exists index($file)]} {
        if {[dict get $index($file) stamp] eq $stamp} {
            return $index($file)
        }
        forget $file
    }
    set data [load $file]

    if {![regexp {\A(?:\s|/\*(?:[^*]|\*+[^*/])*\*+/)*library\s*\(} $data]} {
        ::wearchar::fail $file "not a Liberty file (no library group at the start)"
    }
    set comments [comments $file $data]

    # cell groups outside comments
    set starts {}
    set names {}
    set skip 0
    foreach {whole name} [regexp -all -inline -indices $cell_re $data] {
        set first [lindex $whole 0]
        while {$skip < [llength $comments] && [lindex $comments $skip+1] < $first} {
            incr skip 2
        }
        if {$skip < [llength $comments] && [lindex $comments $skip] <= $first} {
            continue
        }
        lappend starts $first
        lappend names [string trim [string range $data {*}$name] \"]
    }
    set size [string length $data]
    set ends [lrange [list {*}$starts $size] 1 end]
    set cell_spans [dict create]
    foreach name $names first $starts end $ends {
        dict lappend cell_spans $name [list $first [expr {$end - 1}]]
    }
    set header_end [expr {[llength $starts] ? [lindex $starts 0] : $size}]

    if {[count $data \{] != [count $data \}]} {
        unbalanced $file $data $starts $names
    }

    # OpenSTA drops an arc whose table holds nan without a word, so any
    # non-finite number refuses the whole file
    if {[regexp $nonfinite_re $data]} {
        refuse_nonfinite $file $data $starts $names
    }

    set index($file) [dict create stamp $stamp size $size \
        header_end $header_end cells $cell_spans]
    return $index($file)
}

# Braces counted outside strings and comments, per span, to name the
# first span that does not close.
proc ::wearchar::liberty::unbalanced {file data starts names} {
    set strip {"[^"]*"|/\*(?:[^*]|\*+[^*/])*\*+/}
    set clean [regsub -all $strip $data {}]
    set opens [count $clean \{]
    set closes [count $clean \}]
    if {$opens == $closes} {
        return
    }
    set bounds [list 0 {*}$starts [string length $data]]
    set spans [expr {[llength $bounds] - 1}]
    for {set i 0} {$i < $spans} {incr i} {
        set first [lindex $bounds $i]
        set span [regsub -all $strip [string range $data $first [expr {[lindex $bounds $i+1] - 1}]] {}]
        set excess [expr {[count $span \{] - [count $span \}]}]
        set expected [expr {$i == 0 ? 1 : 0}]
        if {$i == $spans - 1} {
            incr expected -1
        }
        if {$i == $spans - 1 && $excess == 0} {
            break
        }
        if {$excess != $expected} {
            set where [expr {$i == 0 ? "the library header" : "cell [lindex $names $i-1]"}]
            ::wearchar::fail $file "unbalanced braces ($opens '\{' and $closes '\}'),\
                first in $where at line [line_in $data $first] (garbled or truncated file)"
        }
    }
    ::wearchar::fail $file "unbalanced braces ($opens '\{' and $closes '\}'),\
        the library group is not closed (truncated file)"
}

# ---------------------------------------------------------------------------
# Tokenizer
# ---------------------------------------------------------------------------

# The span is cut into tokens by regexp, keeping offsets only. With
# skip_values set, each values(...) list is cut out before the regexp
# runs, because in a cell group those lists are nearly all of the text
# and their numbers are never used.
proc ::wearchar::liberty::begin {file span offset {skip_values 0}} {
    variable path $file
    variable text [encoding convertfrom utf-8 $span]
    variable base $offset
    variable tokens {}
    variable cursor 0
    set from 0
    set search 0
    while {$skip_values && [set at [string first values $text $search]] >= 0} {
        set search [expr {$at + 6}]
        set before [string index $text $at-1]
        if {($at > 0 && ![string is space $before] && $before ni {; \{ \}})
                || ![regexp -start $search -indices {\A\s*\(} $text open]} {
            continue
        }
        set close [string first ) $text [lindex $open 1]]
        if {$close < 0} {
            error_at $at "values list not closed"
        }
        cut $from [expr {$at - 1}]
        set from [set search [expr {$close + 1}]]
    }
    cut $from [string length $text]
}

proc ::wearchar::liberty::cut {first last} {
    variable text
    variable tokens
    variable token_re
    if {$first == 0 && $last >= [string length $text]} {
        set tokens [regexp -all -inline -indices $token_re $text]
        return
    }
    foreach pair [regexp -all -inline -indices $token_re [string range $text $first $last]] {
        lappend tokens [list [expr {[lindex $pair 0] + $first}] [expr {[lindex $pair 1] + $first}]]
    }
}

proc ::wearchar::liberty::line_at {at} {
    variable path
    variable text
    variable base
    set line [line_in $text $at]
    if {$base > 0} {
        incr line [count [slice $path 0 [expr {$base - 1}]] \n]
    }
    return $line
}

proc ::wearchar::liberty::error_at {at message} {
    variable path
    ::wearchar::fail $path "line [line_at $at]: $message"
}

# next token as {type value offset}; type is str, word, end or the
# punctuation character itself
proc ::wearchar::liberty::token {} {
    variable text
    variable tokens
    variable cursor
    while {$cursor < [llength $tokens]} {
        lassign [lindex $tokens $cursor] first last
        incr cursor
        set char [string index $text $first]
        if {[string first $char ":;()\{\},"] >= 0} {
            return [list $char $char $first]
        }
        if {$char eq "\""} {
            if {$last == $first} {
                error_at $first "string not closed"
            }
            return [list str [string range $text $first+1 $last-1] $first]
        }
        if {$char eq "/" && [string index $text $first+1] eq "*"} {
            if {$last == $first} {
                error_at $first "comment not closed"
            }
            continue
        }
        if {$char eq "\\"} {
            if {$last > $first} {
                continue
            }
            error_at $first "stray '\\' (not at the end of a line)"
        }
        return [list word [string range $text $first $last] $first]
    }
    return [list end "" [string length $text]]
}

proc ::wearchar::liberty::optional {char} {
    variable cursor
    set before $cursor
    if {[lindex [token] 0] ne $char} {
        set cursor $before
        return 0
    }
    return 1
}

proc ::wearchar::liberty::expect {char context} {
    lassign [token] type value at
    if {$type ne $char} {
        set seen [expr {$type eq "end" ? "end of file" : "'$value'"}]
        error_at $at "expected '$char' $context, found $seen"
    }
    return $at
}

# step over a values(...) list, looking at the first character only
proc ::wearchar::liberty::skip_arguments {at} {
    variable text
    variable tokens
    variable cursor
    while {$cursor < [llength $tokens]} {
        set first [lindex $tokens $cursor 0]
        incr cursor
        if {[string index $text $first] eq ")"} {
            return
        }
    }
    error_at $at "values list not closed"
}

proc ::wearchar::liberty::arguments {name at} {
    set result {}
    lassign [token] type value where
    if {$type eq ")"} {
        return $result
    }
    while 1 {
        if {$type ni {word str}} {
            error_at $where "bad argument of '$name' (opened at line [line_at $at])"
        }
        lappend result $value
        lassign [token] type value where
        if {$type eq ")"} {
            return $result
        }
        if {$type ne ","} {
            error_at $where "expected ',' or ')' in the arguments of '$name'"
        }
        lassign [token] type value where
    }
}

# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

# Statements of one group body as a list of {attr NAME VALUE {} OFFSET},
# {complex NAME ARGS {} OFFSET} and {group NAME ARGS BODY OFFSET}. Returns
# {closed STATEMENTS}, closed being 0 when the span ended first, which
# is allowed only for an open-ended body.
proc ::wearchar::liberty::body {group at open_ended} {
    variable keep_values
    variable all_values
    set statements {}
    while 1 {
        lassign [token] type name where
        switch -- $type {
            end {
                if {$open_ended} {
                    return [list 0 $statements]
                }
                error_at $where "end of file inside group '$group' opened at line [line_at $at] (truncated file or missing '\}')"
            }
            \} {
                optional \;
                return [list 1 $statements]
            }
            \; {
                continue
            }
            word {}
            default {
                error_at $where "unexpected '$name' in group '$group'"
            }
        }
        lassign [token] type value next
        if {$type eq ":"} {
            lassign [token] type value next
            if {$type ni {word str}} {
                error_at $next "attribute '$name' has no value"
            }
            lappend statements [list attr $name $value {} $where]
            optional \;
        } elseif {$type eq "("} {
            if {$name eq "values" && !$all_values && $group ni $keep_values} {
                skip_arguments $where
                optional \;
                continue
            }
            set values [arguments $name $where]
            if {[optional \{]} {
                lassign [body $name $where 0] closed inner
                lappend statements [list group $name $values $inner $where]
            } else {
                lappend statements [list complex $name $values {} $where]
                optional \;
            }
        } else {
            error_at $next "expected ':' or '(' after '$name'"
        }
    }
}

# numbers of an index_N or values string: "1, 2, 3" -> {1 2 3}
proc ::wearchar::liberty::numbers {arguments} {
    regexp -all -inline {[^\s,]+} [join $arguments " "]
}

proc ::wearchar::liberty::simple {statements} {
    set result [dict create]
    foreach statement $statements {
        if {[lindex $statement 0] eq "attr"} {
            dict set result [lindex $statement 1] [lindex $statement 2]
        }
    }
    return $result
}

# template name and index_N lists of a table group; values are skipped
proc ::wearchar::liberty::table {arguments statements} {
    set result [dict create template [lindex $arguments 0]]
    foreach statement $statements {
        lassign $statement kind name values
        if {$kind eq "complex" && [regexp {^index_[123]$} $name]} {
            dict set result $name [numbers $values]
        } elseif {$kind eq "complex" && $name eq "values"} {
            dict set result values [lmap row $values {numbers [list $row]}]
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------

proc ::wearchar::liberty::read_header {file} {
    variable headers
    set entry [index_of $file]
    if {[info exists headers($file)]} {
        return $headers($file)
    }
    set end [dict get $entry header_end]
    begin $file [slice $file 0 [expr {$end - 1}]] 0

    lassign [token] type value at
    if {$type ne "word" || $value ne "library"} {
        error_at $at "not a Liberty file (expected 'library', found '$value')"
    }
    expect ( "after 'library'"
    set name [lindex [arguments library $at] 0]
    expect \{ "to open the library group"
    set open_ended [expr {$end < [dict get $entry size]}]
    lassign [body library $at $open_ended] closed statements
    if {$closed && [lindex [token] 0] ne "end"} {
        error_at $at "text after the end of the library group"
    }

    set attributes [dict create]
    set complex [dict create]
    set voltage_map [dict create]
    set templates [dict create]
    set waveforms {}
    set conditions [dict create]
    foreach statement $statements {
        lassign $statement kind key arguments inner
        switch -- $kind {
            attr {
                dict set attributes $key $arguments
            }
            complex {
                if {$key eq "voltage_map"} {
                    dict set voltage_map {*}[lrange $arguments 0 1]
                } elseif {$key ne "define"} {
                    dict set complex $key $arguments
                }
            }
            group {
                switch -- $key {
                    lu_table_template - power_lut_template {
                        set template [dict create group $key]
                        foreach {variable value} [simple $inner] {
                            if {[string match variable_? $variable]} {
                                dict set template $variable $value
                            }
                        }
                        set indices [table $arguments $inner]
                        dict unset indices template
                        dict set templates [lindex $arguments 0] \
                            [dict merge $template $indices]
                    }
                    normalized_driver_waveform {
                        set waveform [table $arguments $inner]
                        set attrs [simple $inner]
                        set label [expr {[dict exists $attrs driver_waveform_name]
                            ? [dict get $attrs driver_waveform_name] : ""}]
                        lappend waveforms [dict merge \
                            [dict create template [lindex $arguments 0] name $label] $waveform]
                    }
                    operating_conditions {
                        dict set conditions [lindex $arguments 0] [simple $inner]
                    }
                }
            }
        }
    }

    # The unnamed waveform is the library default. A named one is taken
    # only when no unnamed one exists.
    set driver_waveform [dict create]
    foreach waveform $waveforms {
        if {[dict get $waveform name] eq ""} {
            set driver_waveform $waveform
            break
        }
    }
    if {![dict size $driver_waveform] && [llength $waveforms]} {
        set driver_waveform [lindex $waveforms 0]
    }

    set headers($file) [dict create name $name attributes $attributes \
        complex $complex voltage_map $voltage_map templates $templates \
        driver_waveform $driver_waveform operating_conditions $conditions]
    return $headers($file)
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

proc ::wearchar::liberty::has_cell {file cell} {
    dict exists [dict get [index_of $file] cells] $cell
}

proc ::wearchar::liberty::read_cell {file cell} {
    variable cells
    set entry [index_of $file]
    if {[info exists cells($file,$cell)]} {
        return $cells($file,$cell)
    }
    if {![dict exists $entry cells $cell]} {
        ::wearchar::fail $file "cell '$cell' is not in this Liberty file"
    }
    set spans [dict get $entry cells $cell]
    if {[llength $spans] > 1} {
        ::wearchar::fail $file "cell '$cell' is defined [llength $spans] times"
    }
    lassign [lindex $spans 0] first last
    begin $file [slice $file $first $last] $first 1

    lassign [token] type value at
    expect ( "after 'cell'"
    arguments cell $at
    expect \{ "to open cell '$cell'"
    lassign [body cell $at 0] closed statements

    # the rest of the span: library statements or the library's closing brace
    lassign [body library $at 1] closed
    if {$closed && [lindex [token] 0] ne "end"} {
        error_at $at "text after the end of the library group"
    }

    set result [dict create name $cell area "" attributes [dict create] \
        pg_pins [dict create] pins [dict create] leakage_states {}]
    set filled 0
    foreach statement $statements {
        lassign $statement kind key arguments inner where
        switch -- $kind {
            attr {
                if {$key eq "area"} {
                    dict set result area $arguments
                } else {
                    dict set result attributes $key $arguments
                }
            }
            group {
                switch -- $key {
                    pg_pin {
                        foreach pin $arguments {
                            dict set result pg_pins $pin [simple $inner]
                        }
                    }
                    pin {
                        set pin [pin $inner]
                        foreach name $arguments {
                            dict set result pins $name $pin
                        }
                    }
                    bus - bundle {
                        error_at $where "cell '$cell': $key groups are not supported ($key [lindex $arguments 0])"
                    }
                    ff - latch {
                        dict set result $key [dict create variables $arguments \
                            attributes [simple $inner]]
                    }
                    leakage_power {
                        set attrs [simple $inner]
                        dict lappend result leakage_states [expr {
                            [dict exists $attrs when] ? [dict get $attrs when] : ""}]
                    }
                }
            }
        }
    }
    if {[dict get $result area] eq ""} {
        ::wearchar::fail $file "cell '$cell' has no area"
    }

    set result [fill_indices $file $result]
    set cells($file,$cell) $result
    return $result
}

# Header and every cell, as a gate reads a whole library; returns the
# cell names
proc ::wearchar::liberty::read_library {file} {
    read_header $file
    set names [dict keys [dict get [index_of $file] cells]]
    foreach name $names {
        read_cell $file $name
    }
    return $names
}

proc ::wearchar::liberty::pin {statements} {
    set result [simple $statements]
    dict set result timing {}
    dict set result internal_power {}
    foreach statement $statements {
        lassign $statement kind key arguments inner
        if {$kind ne "group" || $key ni {timing internal_power}} {
            continue
        }
        set arc [simple $inner]
        set tables [dict create]
        foreach child $inner {
            lassign $child kind table_kind table_arguments table_body
            if {$kind eq "group"} {
                dict set tables $table_kind [table $table_arguments $table_body]
            }
        }
        dict set arc tables $tables
        dict lappend result $key $arc
    }
    return $result
}

# A table without its own index_N takes the template's.
proc ::wearchar::liberty::fill_indices {file cell} {
    dict for {name pin} [dict get $cell pins] {
        foreach key {timing internal_power} {
            set arcs {}
            foreach arc [dict get $pin $key] {
                dict for {kind table} [dict get $arc tables] {
                    set template [dict get $table template]
                    if {[dict exists $table index_1] || $template eq "scalar"} {
                        continue
                    }
                    set templates [dict get [read_header $file] templates]
                    if {![dict exists $templates $template]} {
                        ::wearchar::fail $file "cell '[dict get $cell name]' pin $name:\
                            $kind uses template '$template', which the library does not define"
                    }
                    foreach index {index_1 index_2 index_3} {
                        if {[dict exists $templates $template $index]} {
                            dict set table $index [dict get $templates $template $index]
                        }
                    }
                    dict set arc tables $kind $table
                }
                lappend arcs $arc
            }
            dict set pin $key $arcs
        }
        dict set cell pins $name $pin
    }
    return $cell
}

# ---------------------------------------------------------------------------
# Non-finite numbers
# ---------------------------------------------------------------------------

# a number spelled so that it is nan or infinite; any other word is not
proc ::wearchar::liberty::nonfinite {value} {
    expr {[string is double -strict $value] && ![::wearchar::is_number $value]}
}

# Attributes that hold names or expressions, where inf can be a pin
proc ::wearchar::liberty::holds_words {name} {
    variable expressions
    expr {$name in $expressions || [regexp {^related_|(?:pins?|_name|footprint)$} $name]}
}

# Spans whose text holds a candidate word are parsed with their values,
# and every number found that is not finite is named by its group.
proc ::wearchar::liberty::refuse_nonfinite {file data starts names} {
    variable nonfinite_re
    variable all_values
    set size [string length $data]
    set bounds [list {*}$starts $size]
    set found {}
    set all_values 1
    try {
        set first 0
        foreach last $bounds name [list "" {*}$names] {
            set span [string range $data $first [expr {$last - 1}]]
            if {[regexp $nonfinite_re $span]} {
                lappend found {*}[span_nonfinite $file $span $first $name [expr {$last < $size}]]
            }
            set first $last
        }
    } finally {
        set all_values 0
    }
    if {![llength $found]} {
        return
    }
    set shown [lrange $found 0 7]
    if {[llength $found] > 8} {
        lappend shown "and [expr {[llength $found] - 8}] more"
    }
    ::wearchar::fail $file "numbers that are not finite:\n    [join $shown "\n    "]"
}

# The header span, cell empty, or one cell's span with the library
# statements after it
proc ::wearchar::liberty::span_nonfinite {file span offset cell open_ended} {
    begin $file $span $offset
    lassign [token] type value at
    expect ( "after '$value'"
    arguments $value $at
    expect \{ "to open group '$value'"
    if {$cell eq ""} {
        lassign [body library $at $open_ended] closed statements
        return [walk_nonfinite $statements library library]
    }
    lassign [body cell $at 0] closed statements
    set found [walk_nonfinite $statements [list "cell $cell"] cell]
    lassign [body library $at 1] closed statements
    lappend found {*}[walk_nonfinite $statements library library]
    return $found
}

# Statements of one group; place is the list of group labels down to it.
# Names and expressions are left alone, as are the rail names of
# voltage_map and the arguments of define.
proc ::wearchar::liberty::walk_nonfinite {statements place parent} {
    set found {}
    foreach statement $statements {
        lassign $statement kind name value inner at
        switch -- $kind {
            attr {
                if {![holds_words $name] && [nonfinite $value]} {
                    lappend found "line [line_at $at]: [join $place {, }], $name: '$value'"
                }
            }
            complex {
                if {$name in {define define_group}} {
                    continue
                }
                set items [numbers $value]
                if {$name eq "voltage_map"} {
                    set items [lrange $items 1 end]
                }
                set bad [lmap item $items {
                    if {![nonfinite $item]} continue
                    set item
                }]
                if {[llength $bad]} {
                    lappend found "line [line_at $at]: [join $place {, }], $name: '[join [lsort -unique $bad] {', '}]'\
                        in [llength $bad] of [llength $items] numbers"
                }
            }
            group {
                set label $name
                set attributes [simple $inner]
                if {$name in {timing internal_power} && [dict exists $attributes related_pin]} {
                    append label " from [dict get $attributes related_pin]"
                } elseif {[llength $value] && $parent ni {timing internal_power}} {
                    append label " [join $value {, }]"
                }
                lappend found {*}[walk_nonfinite $inner [list {*}$place $label] $name]
            }
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

# Boolean expressions are strings even where they read as a number, as
# the constant functions "0" and "1" of a tie cell do.
proc ::wearchar::liberty::quote {value {name ""}} {
    variable expressions
    if {[string is double -strict $value] && $name ni $expressions} {
        return $value
    }
    return "\"$value\""
}

proc ::wearchar::liberty::number {value context} {
    if {![::wearchar::is_number $value]} {
        return -code error "$context: '$value' is not a finite number"
    }
    format %.10g $value
}

proc ::wearchar::liberty::number_list {values context} {
    join [lmap value $values {number $value $context}] ", "
}

proc ::wearchar::liberty::attribute {indent name value context} {
    if {![holds_words $name] && [nonfinite $value]} {
        return -code error "$context, $name: '$value' is not a finite number"
    }
    return "$indent$name : [quote $value $name];\n"
}

proc ::wearchar::liberty::need {dictionary key context} {
    if {![dict exists $dictionary $key]} {
        ::wearchar::usage library "$context lacks '$key'"
    }
    dict get $dictionary $key
}

# Template name a table is written with. A table whose index sizes differ
# from the template's gets a copy named TEMPLATE_N1xN2, whose index values
# are those of the first table that needs it.
proc ::wearchar::liberty::template_for {header table context usedVar} {
    upvar 1 $usedVar used
    set name [dict get $table template]
    if {![dict exists $header templates $name]} {
        return -code error "$context: template '$name' is not in the kit header"
    }
    set template [dict get $header templates $name]
    set sizes {}
    set same 1
    foreach axis {1 2 3} {
        if {![dict exists $template variable_$axis]} {
            if {[dict exists $table index_$axis]} {
                return -code error "$context: index_$axis given, template '$name' has no variable_$axis"
            }
            continue
        }
        if {![dict exists $table index_$axis]} {
            return -code error "$context: index_$axis missing"
        }
        set size [llength [dict get $table index_$axis]]
        if {$size == 0} {
            return -code error "$context: index_$axis is empty"
        }
        lappend sizes $size
        if {![dict exists $template index_$axis]
                || [llength [dict get $template index_$axis]] != $size} {
            set same 0
        }
    }
    if {[llength $sizes] == 3} {
        return -code error "$context: three-dimensional tables are not supported"
    }
    if {!$same} {
        set name ${name}_[join $sizes x]
        foreach axis {1 2} {
            if {[dict exists $table index_$axis]} {
                dict set template index_$axis [dict get $table index_$axis]
            }
        }
    }
    if {![dict exists $used $name]} {
        dict set used $name $template
    }
    return [list $name $sizes]
}

proc ::wearchar::liberty::table_text {indent kind table name sizes context} {
    set values [need $table values $context]
    if {[llength $sizes] == 1} {
        set flat [concat {*}$values]
        if {[llength $flat] != [lindex $sizes 0]} {
            return -code error "$context: [llength $flat] values for an index of [lindex $sizes 0]"
        }
        set rows [list $flat]
    } else {
        lassign $sizes rows_expected columns
        if {[llength $values] != $rows_expected} {
            return -code error "$context: [llength $values] rows of values, index_1 has $rows_expected"
        }
        foreach row $values {
            if {[llength $row] != $columns} {
                return -code error "$context: a row of [llength $row] values, index_2 has $columns"
            }
        }
        set rows $values
    }
    set inner "$indent    "
    set text "$indent$kind (\"$name\") \{\n"
    foreach axis {1 2} {
        if {[dict exists $table index_$axis]} {
            append text "${inner}index_$axis (\"[number_list [dict get $table index_$axis] $context]\");\n"
        }
    }
    set lines [lmap row $rows {string cat \" [number_list $row $context] \"}]
    append text "${inner}values ([join $lines ", \\\n$inner        "]);\n"
    append text "$indent\}\n"
    return $text
}

proc ::wearchar::liberty::arc_text {indent group arc header usedVar context} {
    upvar 1 $usedVar used
    set inner "$indent    "
    set text "$indent$group () \{\n"
    set tables [dict create]
    dict for {key value} $arc {
        if {$key eq "tables"} {
            set tables $value
        } else {
            append text [attribute $inner $key $value $context]
        }
    }
    dict for {kind table} $tables {
        set where "$context, $kind"
        lassign [template_for $header $table $where used] name sizes
        append text [table_text $inner $kind $table $name $sizes $where]
    }
    append text "$indent\}\n"
    return $text
}

proc ::wearchar::liberty::cell_text {cell header usedVar} {
    upvar 1 $usedVar used
    set name [need $cell name "a cell"]
    set context "cell $name"
    set text "    cell (\"$name\") \{\n"
    append text [attribute "        " area [number [need $cell area $context] "$context area"] $context]
    if {[dict exists $cell cell_leakage_power]} {
        append text [attribute "        " cell_leakage_power \
            [number [dict get $cell cell_leakage_power] "$context cell_leakage_power"] $context]
    }
    if {[dict exists $cell attributes]} {
        dict for {key value} [dict get $cell attributes] {
            if {$key ni {area cell_leakage_power}} {
                append text [attribute "        " $key $value $context]
            }
        }
    }
    if {[dict exists $cell leakage]} {
        foreach state [dict get $cell leakage] {
            set value [number [need $state value "$context leakage"] "$context leakage"]
            append text "        leakage_power () \{\n"
            append text [attribute "            " value $value "$context leakage"]
            if {[dict exists $state when] && [dict get $state when] ne ""} {
                append text [attribute "            " when [dict get $state when] "$context leakage"]
            }
            append text "        \}\n"
        }
    }
    foreach group {ff latch} {
        if {[dict exists $cell $group]} {
            set storage [dict get $cell $group]
            set variables [lmap variable [need $storage variables "$context $group"] {
                string cat \" $variable \"}]
            append text "        $group ([join $variables ", "]) \{\n"
            dict for {key value} [need $storage attributes "$context $group"] {
                append text [attribute "            " $key $value "$context, $group"]
            }
            append text "        \}\n"
        }
    }
    if {[dict exists $cell pg_pins]} {
        dict for {pin attributes} [dict get $cell pg_pins] {
            append text "        pg_pin (\"$pin\") \{\n"
            dict for {key value} $attributes {
                append text [attribute "            " $key $value "$context, pg_pin $pin"]
            }
            append text "        \}\n"
        }
    }
    dict for {pin attributes} [need $cell pins $context] {
        append text "        pin (\"$pin\") \{\n"
        if {[dict exists $attributes direction]} {
            append text [attribute "            " direction [dict get $attributes direction] "$context, pin $pin"]
        }
        dict for {key value} $attributes {
            if {$key ni {direction timing internal_power}} {
                append text [attribute "            " $key $value "$context, pin $pin"]
            }
        }
        foreach group {internal_power timing} {
            if {![dict exists $attributes $group]} {
                continue
            }
            foreach arc [dict get $attributes $group] {
                set related [expr {[dict exists $arc related_pin]
                    ? " from [dict get $arc related_pin]" : ""}]
                append text [arc_text "            " $group $arc $header used \
                    "$context, pin $pin, $group$related"]
            }
        }
        append text "        \}\n"
    }
    append text "    \}\n"
    return $text
}

proc ::wearchar::liberty::template_text {name template} {
    set text "    [dict get $template group] (\"$name\") \{\n"
    foreach axis {1 2 3} {
        if {[dict exists $template variable_$axis]} {
            append text [attribute "        " variable_$axis [dict get $template variable_$axis] "template $name"]
        }
    }
    foreach axis {1 2 3} {
        if {[dict exists $template index_$axis]} {
            append text "        index_$axis (\"[number_list [dict get $template index_$axis] "template $name"]\");\n"
        }
    }
    append text "    \}\n"
    return $text
}

# Usage errors pass through, every other error is reported against the
# file. Nothing is written unless the whole text was built.
proc ::wearchar::liberty::write {file library} {
    try {
        set text [library_text $library]
    } trap {WEARCHAR} {message options} {
        return -options $options $message
    } on error message {
        ::wearchar::fail $file $message
    }
    ::wearchar::write_file $file $text
}

proc ::wearchar::liberty::library_text {library} {
    set header [need $library header library]
    set corner [need $library corner library]
    set attributes [need $header attributes header]
    foreach key {name process temperature voltage} {
        need $corner $key corner
    }
    foreach key {process temperature voltage} {
        if {![string is double -strict [dict get $corner $key]]} {
            ::wearchar::usage corner "$key '[dict get $corner $key]' is not a number"
        }
        if {![::wearchar::is_number [dict get $corner $key]]} {
            ::wearchar::usage corner "$key '[dict get $corner $key]' is not a finite number"
        }
    }

    # cells first, to learn which templates they use
    set used [dict create]
    set body ""
    foreach cell [need $library cells library] {
        append body [cell_text $cell $header used]
    }

    set text ""
    if {[dict exists $library comment]} {
        append text "/* [string map {*/ {* /}} [dict get $library comment]] */\n"
    }
    append text "library (\"[need $library name library]\") \{\n"
    foreach key {delay_model time_unit voltage_unit current_unit
                 pulling_resistance_unit leakage_power_unit} {
        append text [attribute "    " $key [need $attributes $key "kit header"] "library header"]
    }
    set load [need [need $header complex header] capacitive_load_unit "kit header"]
    if {[nonfinite [lindex $load 0]]} {
        error "library header, capacitive_load_unit: '[lindex $load 0]' is not a finite number"
    }
    append text "    capacitive_load_unit ([lindex $load 0], \"[lindex $load 1]\");\n"
    foreach key {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    } {
        append text [attribute "    " $key [need $attributes $key "kit header"] "library header"]
    }

    # corner
    set condition [dict get $corner name]
    append text [attribute "    " nom_process [dict get $corner process] corner]
    append text [attribute "    " nom_temperature [dict get $corner temperature] corner]
    append text [attribute "    " nom_voltage [dict get $corner voltage] corner]
    append text "    operating_conditions (\"$condition\") \{\n"
    foreach key {process temperature voltage} {
        append text [attribute "        " $key [dict get $corner $key] corner]
    }
    append text [attribute "        " tree_type balanced_tree corner]
    append text "    \}\n"
    append text [attribute "    " default_operating_conditions $condition corner]

    # Rails at the kit's nominal supply move to the corner voltage.
    set nominal [need $attributes nom_voltage "kit header"]
    dict for {rail volts} [need $header voltage_map header] {
        if {[nonfinite $volts]} {
            error "library header, voltage_map $rail: '$volts' is not a finite number"
        }
        if {abs($volts - $nominal) < 1e-9} {
            set volts [dict get $corner voltage]
        }
        append text "    voltage_map (\"$rail\", $volts);\n"
    }

    # templates in kit order, then the resized copies
    set waveform [expr {[dict exists $header driver_waveform]
        ? [dict get $header driver_waveform] : {}}]
    if {[dict size $waveform]} {
        set name [need $waveform template driver_waveform]
        if {![dict exists $header templates $name]} {
            error "driver waveform template '$name' is not in the kit header"
        }
        if {![dict exists $used $name]} {
            dict set used $name [dict get $header templates $name]
        }
    }
    dict for {name template} [dict get $header templates] {
        if {[dict exists $used $name]} {
            append text [template_text $name $template]
        }
    }
    dict for {name template} $used {
        if {![dict exists $header templates $name]} {
            append text [template_text $name $template]
        }
    }

    if {[dict size $waveform]} {
        append text "    normalized_driver_waveform (\"[dict get $waveform template]\") \{\n"
        if {[dict get $waveform name] ne ""} {
            append text [attribute "        " driver_waveform_name [dict get $waveform name] driver_waveform]
        }
        foreach axis {1 2} {
            append text "        index_$axis (\"[number_list [need $waveform index_$axis driver_waveform] driver_waveform]\");\n"
        }
        set lines [lmap row [need $waveform values driver_waveform] {
            string cat \" [number_list $row driver_waveform] \"}]
        append text "        values ([join $lines ", \\\n                "]);\n"
        append text "    \}\n"
    }

    append text $body
    append text "\}\n"
    return $text
}
