# ---------------------------------------------------------------------------
# func.test : Liberty function parsing, arcs and when strings
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

# outputs over a binary count of the sorted inputs, first pin most significant
proc truth {function} {
    set pins [::wearchar::func::inputs $function]
    set count [llength $pins]
    set outputs {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values {}
        set bit [expr {$count - 1}]
        foreach pin $pins {
            dict set values $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        lappend outputs [::wearchar::func::eval $function $values]
    }
    return $outputs
}

proc senses {arcs} {
    set result {}
    dict for {pin arc} $arcs {
        lappend result $pin [dict get $arc sense]
    }
    return $result
}

set a21oi "(!A1&!B1) | (!A2&!B1)"
set mux2  "(A0&!S) | (A1&S)"

# ---------------------------------------------------------------------------
# Parsing and evaluation
# ---------------------------------------------------------------------------

test func-1.1 {parsed inverter evaluates over an array v} -body {
    set expression [::wearchar::func::parse "(!A)"]
    unset -nocomplain v
    set v(A) 0
    set low [expr $expression]
    set v(A) 1
    list $low [expr $expression]
} -result {1 0}

test func-1.2 {sky130 inverter, a21oi, mux2 and xor truth tables} -body {
    list [truth "(!A)"] [truth $a21oi] [truth $mux2] [truth "(A^B)"] \
        [truth "(A&!B) | (!A&B)"]
} -result {{1 0} {1 0 1 0 1 0 0 0} {0 0 0 1 1 0 1 1} {0 1 1 0} {0 1 1 0}}

test func-1.3 {postfix not, juxtaposition and the other operator spellings} -body {
    list [truth "A'"] [truth "A B"] [truth "A*B"] [truth "A+B"] [truth "A|B"] \
        [truth "(A+B)'"] [truth "A''"]
} -result {{1 0} {0 0 0 1} {0 0 0 1} {0 1 1 1} {0 1 1 1} {1 0 0 0} {0 1}}

test func-1.4 {and binds tighter than or} -body {
    list [truth "A|B&C"] [truth "A B | C"]
} -result {{0 0 0 1 1 1 1 1} {0 1 0 1 0 1 1 1}}

test func-1.5 {xor binds tighter than and} -body {
    list [truth "A&B^C"] [truth "C^B&A"]
} -result {{0 0 0 0 0 1 1 0} {0 0 0 0 0 1 1 0}}

test func-1.6 {both nots bind tighter than and, xor and juxtaposition} -body {
    list [truth "!A&B"] [truth "A' B"] [truth "!A^B"] [truth "!(A&B)"]
} -result {{0 1 0 0} {0 1 0 0} {1 0 0 1} {1 1 1 0}}

test func-1.7 {constants} -body {
    list [::wearchar::func::eval 1 {}] [::wearchar::func::eval 0 {}] \
        [truth "A&1"] [truth "A|0"] [truth "A&0"] [truth "A|1"] [truth "!0"]
} -result {1 0 {0 1} {0 1} {0 0} {1 1} 1}

test func-1.8 {inputs are sorted and unique} -body {
    list [::wearchar::func::inputs $a21oi] [::wearchar::func::inputs "B A C_N A"] \
        [::wearchar::func::inputs 1]
} -result {{A1 A2 B1} {A B C_N} {}}

test func-1.9 {extra pins in the values are ignored} -body {
    ::wearchar::func::eval "(!A)" {A 1 B 0}
} -result 0

test func-1.10 {a pin missing from the values fails by name} -body {
    ::wearchar::func::eval "A&B" {A 1}
} -returnCodes error -result {wearchar: values: no value for pin 'B' of function 'A&B'}

test func-1.11 {a value other than 0 or 1 fails} -body {
    ::wearchar::func::eval "A&B" {A 1 B 2}
} -returnCodes error -result {wearchar: values: pin 'B' has value '2', expected 0 or 1}

test func-1.12 {garbled values fail} -body {
    ::wearchar::func::eval "A&B" {A 1 B}
} -returnCodes error -result {wearchar: values: not a dict of pin and value: 'A 1 B'}

# ---------------------------------------------------------------------------
# Garbled functions
# ---------------------------------------------------------------------------

test func-2.1 {unclosed parenthesis} -body {
    ::wearchar::func::parse "(A&B"
} -returnCodes error -result {wearchar: function '(A&B': '(' at column 1 is not closed}

test func-2.2 {operator without its right operand} -body {
    ::wearchar::func::parse "A&"
} -returnCodes error -result {wearchar: function 'A&': operator '&' at column 2 has no operand after it}

test func-2.3 {unknown character} -body {
    ::wearchar::func::parse "A & # B"
} -returnCodes error -result {wearchar: function 'A & # B': unknown character '#' at column 5}

test func-2.4 {empty and blank functions} -body {
    list [catch {::wearchar::func::parse ""} first] $first \
        [catch {::wearchar::func::parse "  "} second] $second
} -result {1 {wearchar: function '': empty function} 1 {wearchar: function '  ': empty function}}

test func-2.5 {unmatched closing parenthesis} -body {
    ::wearchar::func::parse "A)"
} -returnCodes error -result {wearchar: function 'A)': ')' at column 2 has no matching '('}

test func-2.6 {closing parenthesis first and inside a term} -body {
    list [catch {::wearchar::func::parse ")A"} first] $first \
        [catch {::wearchar::func::parse "(A&B))"} second] $second \
        [catch {::wearchar::func::parse "("} third] $third
} -result {1 {wearchar: function ')A': ')' at column 1 has no matching '('} 1 {wearchar: function '(A&B))': ')' at column 6 has no matching '('} 1 {wearchar: function '(': '(' at column 1 is not closed}}

test func-2.7 {operator without its left operand} -body {
    ::wearchar::func::parse "&A"
} -returnCodes error -result {wearchar: function '&A': operator '&' at column 1 has no operand before it}

test func-2.8 {two operators in a row} -body {
    ::wearchar::func::parse "A + | B"
} -returnCodes error -result {wearchar: function 'A + | B': operator '+' at column 3 has no operand after it}

test func-2.9 {empty parentheses and a bare not} -body {
    list [catch {::wearchar::func::parse "A&()"} first] $first \
        [catch {::wearchar::func::parse "A&!"} second] $second
} -result {1 {wearchar: function 'A&()': empty parentheses before column 4} 1 {wearchar: function 'A&!': operator '!' at column 3 has no operand after it}}

test func-2.10 {numbers other than the constants} -body {
    list [catch {::wearchar::func::parse "A&2"} first] $first \
        [catch {::wearchar::func::parse "1A"} second] $second
} -result {1 {wearchar: function 'A&2': '2' at column 3 is neither a pin name nor the constant 0 or 1} 1 {wearchar: function '1A': '1A' at column 1 is neither a pin name nor the constant 0 or 1}}

test func-2.11 {a garbled function fails in every command} -body {
    lmap command {inputs arcs} {
        catch {::wearchar::func::$command "(A&B"}
    }
} -result {1 1}

# ---------------------------------------------------------------------------
# Arcs
# ---------------------------------------------------------------------------

test func-3.1 {a21oi arcs} -body {
    ::wearchar::func::arcs $a21oi
} -result {A1 {sense negative_unate states {{side {A2 1 B1 0} rise fall}}} A2 {sense negative_unate states {{side {A1 1 B1 0} rise fall}}} B1 {sense negative_unate states {{side {A1 0 A2 0} rise fall} {side {A1 0 A2 1} rise fall} {side {A1 1 A2 0} rise fall}}}}

test func-3.2 {a21oi when strings of the B1 side states} -body {
    lmap state [dict get [::wearchar::func::arcs $a21oi] B1 states] {
        ::wearchar::func::when [dict get $state side]
    }
} -result {!A1&!A2 !A1&A2 A1&!A2}

test func-3.3 {mux2 select is non_unate, data pins positive_unate} -body {
    set arcs [::wearchar::func::arcs $mux2]
    list [senses $arcs] [dict get $arcs S states]
} -result {{A0 positive_unate A1 positive_unate S non_unate} {{side {A0 0 A1 1} rise rise} {side {A0 1 A1 0} rise fall}}}

test func-3.4 {xor and xnor edges come in both orders, both non_unate} -body {
    set xor [::wearchar::func::arcs "(A^B)"]
    set xnor [::wearchar::func::arcs "!(A^B)"]
    list [senses $xor] [dict get $xor A states] [senses $xnor] [dict get $xnor A states]
} -result {{A non_unate B non_unate} {{side {B 0} rise rise} {side {B 1} rise fall}} {A non_unate B non_unate} {{side {B 0} rise fall} {side {B 1} rise rise}}}

test func-3.5 {inverter and buffer have one state with no side pins} -body {
    list [::wearchar::func::arcs "(!A)"] [::wearchar::func::arcs "(A)"]
} -result {{A {sense negative_unate states {{side {} rise fall}}}} {A {sense positive_unate states {{side {} rise rise}}}}}

test func-3.6 {a pin that never sensitises the output has no entry} -body {
    list [::wearchar::func::arcs "(A&B) | (A&!B)"] [::wearchar::func::arcs "A&0"] \
        [::wearchar::func::arcs 1]
} -result {{A {sense positive_unate states {{side {B 0} rise rise} {side {B 1} rise rise}}}} {} {}}

test func-3.7 {pins restrict the arcs, a pin outside the function has none} -body {
    list [dict keys [::wearchar::func::arcs $a21oi {B1}]] \
        [dict keys [::wearchar::func::arcs "(!A)" {TE A}]] \
        [::wearchar::func::arcs "(!A)" {}]
} -result {B1 A {}}

test func-3.8 {a garbled pin name fails} -body {
    ::wearchar::func::arcs "(!A)" {A#}
} -returnCodes error -result {wearchar: pins: 'A#' is not a pin name}

# ---------------------------------------------------------------------------
# When strings
# ---------------------------------------------------------------------------

test func-4.1 {when string with pins in sorted order} -body {
    ::wearchar::func::when {B1 0 A2 1 A1 0}
} -result {!A1&A2&!B1}

test func-4.2 {when of no side pins is empty} -body {
    ::wearchar::func::when {}
} -result {}

test func-4.3 {a value other than 0 or 1 fails} -body {
    ::wearchar::func::when {A 1 B x}
} -returnCodes error -result {wearchar: state: pin 'B' has value 'x', expected 0 or 1}

test func-4.4 {a garbled state fails} -body {
    ::wearchar::func::when {A 1 B}
} -returnCodes error -result {wearchar: state: not a dict of pin and value: 'A 1 B'}

test func-4.5 {a garbled pin name fails} -body {
    ::wearchar::func::when {A&B 1}
} -returnCodes error -result {wearchar: state: 'A&B' is not a pin name}

# ---------------------------------------------------------------------------
# Kit functions
# ---------------------------------------------------------------------------

test func-5.1 {every function of the sky130 typical library parses} -constraints pdk -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set text [::wearchar::read_file [lindex [dict get $kit liberty_typical] 0]]
    set functions [lsort -unique [regexp -all -inline {\mfunction\s*:\s*"[^"]*"} $text]]
    set unparsed {}
    foreach match $functions {
        regexp {"([^"]*)"} $match - function
        if {[catch {::wearchar::func::arcs $function}]} {
            lappend unparsed $function
        }
    }
    list [expr {[llength $functions] > 50}] $unparsed
} -result {1 {}}

# test bodies run at global level and the runner sources every file there
unset -nocomplain a21oi mux2 expression v low arcs xor xnor first second \
    kit text functions unparsed match function command state third -
cleanupTests
