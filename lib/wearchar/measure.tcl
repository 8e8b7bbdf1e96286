# ---------------------------------------------------------------------------
# measure.tcl : deck results reader and completeness check
# ---------------------------------------------------------------------------

namespace eval ::wearchar::measure {
    variable fields {delay1 slew1 delay2 slew2 supply1 supply2 charge1 charge2
                     level0 level1 start2 level2 span1 span2}
}

# Parse a results file. Returns dict {points {KEY VALUES ...} leakage
# {METHOD {STATE WATTS ...}} supply {METHOD {LEVELS AMPS ...}} failed {KEY
# ...}}, KEY = {arc state method kind i j}, STATE as the deck prints it
# (A=0,B=1), or none for a cell without inputs, and LEVELS the same sorted
# as a list (state_key). Any line that is not understood is an error.
proc ::wearchar::measure::parse {path} {
    variable fields
    set text [::wearchar::read_file $path]
    set points [dict create]
    set leakage [dict create]
    set supply [dict create]
    set failed {}
    set begun 0
    set ended 0
    set header {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            @begin {
                set begun 1
                set header [lrange $words 1 end]
            }
            @end {
                set ended 1
            }
            @m {
                lassign $words tag pin state method kind i j status
                if {[llength $words] < 8 || $status ni {ok failed}} {
                    ::wearchar::fail $path "line $number not understood: $line"
                }
                set key [list $pin $state $method $kind $i $j]
                set values [dict create]
                foreach word [lrange $words 8 end] {
                    if {![regexp {^(\w+)=(.*)$} $word -> name value]} {
                        ::wearchar::fail $path "line $number not understood: $line"
                    }
                    dict set values $name $value
                }
                if {$status eq "ok"} {
                    foreach name $fields {
                        if {![dict exists $values $name]
                            || ![::wearchar::is_number [dict get $values $name]]
                            || abs([dict get $values $name]) >= 1e98} {
                            ::wearchar::fail $path "line $number: $name missing or not a number"
                        }
                    }
                    dict set points $key $values
                } else {
                    lappend failed $key
                }
            }
            @leak {
                lassign $words tag method state value current
                if {[llength $words] != 5
                    || ![regexp {^leakage=(.*)$} $value -> watts] || ![::wearchar::is_number $watts]
                    || ![regexp {^supply=(.*)$} $current -> amps] || ![::wearchar::is_number $amps]
                    || ![regexp {^(\w+=[01](,\w+=[01])*|none)$} $state]} {
                    ::wearchar::fail $path "line $number not understood: $line"
                }
                dict set leakage $method $state $watts
                set levels [expr {$state eq "none" ? {} : [split $state ,]}]
                dict set supply $method [state_key $levels] $amps
            }
            default {
                ::wearchar::fail $path "line $number not understood: $line"
            }
        }
    }
    if {!$begun || !$ended} {
        ::wearchar::fail $path "results incomplete (deck stopped before its end)"
    }
    return [dict create points $points leakage $leakage supply $supply failed $failed begin $header]
}

# Results of the several decks of one cell and corner as one: each deck
# holds its own arcs, and one of them the leakage.
proc ::wearchar::measure::merge {parts} {
    set merged [dict create points {} leakage {} supply {} failed {} begin {}]
    foreach part $parts {
        foreach key [dict keys [dict get $part points]] {
            if {[dict exists $merged points $key]} {
                ::wearchar::fail "[join [dict get $part begin] /]" "two decks of one cell hold the point [join $key { }]"
            }
        }
        dict set merged points [dict merge [dict get $merged points] [dict get $part points]]
        foreach key {leakage supply} {
            dict for {method values} [dict get $part $key] {
                set old [expr {[dict exists $merged $key $method] ? [dict get $merged $key $method] : {}}]
                foreach state [dict keys $values] {
                    if {[dict exists $old $state]} {
                        ::wearchar::fail "[join [dict get $part begin] /]" "two decks of one cell hold the $key of $method [join $state ,]"
                    }
                }
                dict set merged $key $method [dict merge $old $values]
            }
        }
        dict lappend merged failed {*}[dict get $part failed]
        if {[dict get $merged begin] eq ""} {
            dict set merged begin [dict get $part begin]
        } elseif {[dict get $part begin] ne [dict get $merged begin]} {
            ::wearchar::fail "[join [dict get $part begin] /]" \
                "results of one cell's decks name different runs: [join [dict get $merged begin] /] and [join [dict get $part begin] /]"
        }
    }
    return $merged
}

# One input state as a sorted list of PIN=LEVEL, from a list of PIN=LEVEL
# words or from a dict of pin levels.
proc ::wearchar::measure::state_key {levels} {
    if {[llength $levels] % 2 == 0 && ![string match *=* [lindex $levels 0]]} {
        set levels [lmap {pin level} $levels {format %s=%s $pin $level}]
    }
    lsort $levels
}

# Every arc, state, variant and point of the plan must have a value.
# A missing value fails the cell and corner by name.
proc ::wearchar::measure::complete {plan results} {
    set expected [list [dict get $plan cell] [dict get $plan corner name]]
    if {[dict exists $results begin] && [dict get $results begin] ne $expected} {
        ::wearchar::fail "[dict get $plan cell]/[dict get $plan corner name]" \
            "results file is for [join [dict get $results begin] /], a leftover of another run"
    }
    set missing {}
    foreach arc [dict get $plan arcs] {
        set id [::wearchar::deck::arc_id $arc]
        set count [llength [dict get $arc states]]
        set extra {}
        if {[dict exists $arc others]} {
            foreach other [dict keys [dict get $arc others]] {
                lappend extra ${other}_level0 ${other}_level1 ${other}_start2 ${other}_level2
            }
        }
        for {set state 0} {$state < $count} {incr state} {
            foreach {method number} [dict get $plan variants] {
                foreach point [dict get $arc points] {
                    lassign $point kind i j
                    set key [list $id $state $method $kind $i $j]
                    if {![dict exists $results points $key]} {
                        lappend missing $key
                        continue
                    }
                    foreach name $extra {
                        set value ""
                        if {[dict exists $results points $key $name]} {
                            set value [dict get $results points $key $name]
                        }
                        if {![::wearchar::is_number $value] || abs($value) >= 1e98} {
                            lappend missing [list {*}$key $name]
                        }
                    }
                }
            }
        }
    }
    set states [expr {1 << [llength [dict get $plan inputs]]}]
    foreach {method number} [dict get $plan variants] {
        if {![dict exists $results leakage $method]
            || [dict size [dict get $results leakage $method]] != $states
            || ![dict exists $results supply $method]
            || [dict size [dict get $results supply $method]] != $states} {
            lappend missing [list leakage $method]
        }
    }
    if {[llength $missing]} {
        set shown [lrange $missing 0 4]
        set more [expr {[llength $missing] > 5 ? " and [expr {[llength $missing] - 5}] more" : ""}]
        ::wearchar::fail "[dict get $plan cell]/[dict get $plan corner name]" \
            "[llength $missing] measurements missing: [join $shown {; }]$more"
    }
    return 1
}
