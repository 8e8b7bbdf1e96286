# ---------------------------------------------------------------------------
# func.tcl : Liberty function strings, timing arcs and when conditions
# ---------------------------------------------------------------------------

namespace eval ::wearchar::func {
    variable parsed
    array set parsed {}
}

# ---------------------------------------------------------------------------
# Tokens
# ---------------------------------------------------------------------------

# Token list of {kind text column}, column counted from 1. Kinds: name,
# const, not, postnot, and, or, xor, open, close.
proc ::wearchar::func::tokens {function} {
    set tokens {}
    set length [string length $function]
    set index 0
    while {$index < $length} {
        set char [string index $function $index]
        set column [expr {$index + 1}]
        if {[string is space $char]} {
            incr index
            continue
        }
        if {[regexp -start $index {\A[A-Za-z0-9_]+} $function word]} {
            if {[string is digit [string index $word 0]]} {
                if {$word ni {0 1}} {
                    garbled $function "'$word' at column $column is neither a pin name nor the constant 0 or 1"
                }
                lappend tokens [list const $word $column]
            } else {
                lappend tokens [list name $word $column]
            }
            incr index [string length $word]
            continue
        }
        switch -exact -- $char {
            ! { set kind not }
            ' { set kind postnot }
            & - * { set kind and }
            | - + { set kind or }
            ^ { set kind xor }
            ( { set kind open }
            ) { set kind close }
            default {
                garbled $function "unknown character '$char' at column $column"
            }
        }
        lappend tokens [list $kind $char $column]
        incr index
    }
    return $tokens
}

proc ::wearchar::func::garbled {function message} {
    ::wearchar::fail "function '$function'" $message
}

# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

# Recursive descent, loosest first: or, and, xor, then the two nots.
# Every node comes out in parentheses, so Tcl precedence never applies.
proc ::wearchar::func::parse {function} {
    variable parsed
    if {[info exists parsed($function)]} {
        return [dict get $parsed($function) expression]
    }
    if {[string trim $function] eq ""} {
        garbled $function "empty function"
    }

    set state [dict create function $function tokens [tokens $function] \
        position 0 names {}]
    set expression [parse_or state]

    # only a stray ')' can stop the descent early
    set token [peek $state]
    if {$token ne ""} {
        garbled $function "')' at column [lindex $token 2] has no matching '('"
    }

    set parsed($function) [dict create expression $expression \
        inputs [lsort -unique [dict get $state names]]]
    return $expression
}

proc ::wearchar::func::peek {state} {
    lindex [dict get $state tokens] [dict get $state position]
}

proc ::wearchar::func::advance {stateName} {
    upvar 1 $stateName state
    set token [peek $state]
    dict incr state position
    return $token
}

proc ::wearchar::func::parse_or {stateName} {
    upvar 1 $stateName state
    set left [parse_and state]
    while {[lindex [peek $state] 0] eq "or"} {
        advance state
        set right [parse_and state]
        set left "($left || $right)"
    }
    return $left
}

# a name, constant, '!' or '(' straight after an operand is an implied and
proc ::wearchar::func::parse_and {stateName} {
    upvar 1 $stateName state
    set left [parse_xor state]
    while 1 {
        set kind [lindex [peek $state] 0]
        if {$kind eq "and"} {
            advance state
        } elseif {$kind ni {name const not open}} {
            break
        }
        set right [parse_xor state]
        set left "($left && $right)"
    }
    return $left
}

proc ::wearchar::func::parse_xor {stateName} {
    upvar 1 $stateName state
    set left [parse_unary state]
    while {[lindex [peek $state] 0] eq "xor"} {
        advance state
        set right [parse_unary state]
        set left "($left ^ $right)"
    }
    return $left
}

proc ::wearchar::func::parse_unary {stateName} {
    upvar 1 $stateName state
    if {[lindex [peek $state] 0] eq "not"} {
        advance state
        set operand [parse_unary state]
        return "(!$operand)"
    }
    set operand [parse_primary state]
    while {[lindex [peek $state] 0] eq "postnot"} {
        advance state
        set operand "(!$operand)"
    }
    return $operand
}

proc ::wearchar::func::parse_primary {stateName} {
    upvar 1 $stateName state
    set function [dict get $state function]
    set position [dict get $state position]
    set previous [lindex [dict get $state tokens] [expr {$position - 1}]]
    set token [advance state]
    lassign $token kind text column

    switch -exact -- $kind {
        name {
            dict lappend state names $text
            return "\$v($text)"
        }
        const {
            return $text
        }
        open {
            set inner [parse_or state]
            if {[lindex [advance state] 0] ne "close"} {
                garbled $function "'(' at column $column is not closed"
            }
            return $inner
        }
    }

    # no operand here: blame the operator on either side
    if {$position > 0 && [lindex $previous 0] in {not and or xor}} {
        lassign $previous - previousText previousColumn
        garbled $function "operator '$previousText' at column $previousColumn has no operand after it"
    }
    if {$kind in {and or xor postnot}} {
        garbled $function "operator '$text' at column $column has no operand before it"
    }
    if {$kind eq "close" && [lindex $previous 0] eq "open"} {
        garbled $function "empty parentheses before column $column"
    }
    if {$kind eq "close"} {
        garbled $function "')' at column $column has no matching '('"
    }
    garbled $function "'(' at column [lindex $previous 2] is not closed"
}

# ---------------------------------------------------------------------------
# Inputs and evaluation
# ---------------------------------------------------------------------------

proc ::wearchar::func::inputs {function} {
    variable parsed
    parse $function
    return [dict get $parsed($function) inputs]
}

# Note that this proc hides Tcl's own eval inside ::wearchar::func.
proc ::wearchar::func::eval {function values} {
    set expression [parse $function]
    if {[catch {dict size $values}]} {
        ::wearchar::usage values "not a dict of pin and value: '$values'"
    }
    foreach pin [inputs $function] {
        if {![dict exists $values $pin]} {
            ::wearchar::usage values "no value for pin '$pin' of function '$function'"
        }
        set value [dict get $values $pin]
        if {$value ni {0 1}} {
            ::wearchar::usage values "pin '$pin' has value '$value', expected 0 or 1"
        }
        set v($pin) $value
    }

    # unbraced on purpose, parse only emits operators, 0, 1 and $v(PIN)
    expr $expression
}

# ---------------------------------------------------------------------------
# Arcs
# ---------------------------------------------------------------------------

# Side states are counted in binary over the other inputs in sorted order,
# the first pin being the most significant bit.
proc ::wearchar::func::arcs {function {pins {}}} {
    set inputs [inputs $function]
    if {[llength [info level 0]] < 3} {
        set pins $inputs
    }
    foreach pin $pins {
        if {![regexp {\A[A-Za-z_][A-Za-z0-9_]*\Z} $pin]} {
            ::wearchar::usage pins "'$pin' is not a pin name"
        }
    }

    set result [dict create]
    foreach pin [lsort -unique $pins] {
        if {$pin ni $inputs} {
            continue
        }
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set count [llength $others]
        set states {}
        set rises 0
        set falls 0
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set side {}
            set bit [expr {$count - 1}]
            foreach other $others {
                dict set side $other [expr {($code >> $bit) & 1}]
                incr bit -1
            }
            set low  [eval $function [dict replace $side $pin 0]]
            set high [eval $function [dict replace $side $pin 1]]
            if {$low == $high} {
                continue
            }
            if {$high} {
                set edge rise
                incr rises
            } else {
                set edge fall
                incr falls
            }
            lappend states [dict create side $side rise $edge]
        }
        if {![llength $states]} {
            continue
        }
        if {$falls == 0} {
            set sense positive_unate
        } elseif {$rises == 0} {
            set sense negative_unate
        } else {
            set sense non_unate
        }
        dict set result $pin [dict create sense $sense states $states]
    }
    return $result
}

# ---------------------------------------------------------------------------
# When conditions
# ---------------------------------------------------------------------------

proc ::wearchar::func::when {state} {
    if {[catch {dict size $state}]} {
        ::wearchar::usage state "not a dict of pin and value: '$state'"
    }
    set terms {}
    foreach pin [lsort [dict keys $state]] {
        set value [dict get $state $pin]
        if {![regexp {\A[A-Za-z_][A-Za-z0-9_]*\Z} $pin]} {
            ::wearchar::usage state "'$pin' is not a pin name"
        }
        if {$value ni {0 1}} {
            ::wearchar::usage state "pin '$pin' has value '$value', expected 0 or 1"
        }
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    join $terms &
}
