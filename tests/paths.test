# ---------------------------------------------------------------------------
# paths.test : timed-path comparison and its inputs
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

test paths-1.1 {an error of 9.99 % passes and 10.01 % fails} -body {
    list [dict get [::wearchar::paths::compare 1.0999 1.0] pass] \
         [dict get [::wearchar::paths::compare 1.1001 1.0] pass] \
         [dict get [::wearchar::paths::compare 0.9001 1.0] pass] \
         [dict get [::wearchar::paths::compare 0.8999 1.0] pass]
} -result {1 0 1 0}

test paths-1.2 {a zero ngspice delay cannot be judged} -body {
    ::wearchar::paths::compare 0.1 0.0
} -returnCodes error -match glob -result {*ngspice delay is zero*}

test paths-2.1 {OpenSTA output with both arrivals} -body {
    ::wearchar::paths::parse_sta "OpenSTA 3.1.0\narrival rise 0.271488\narrival fall 0.189145\n" 0
} -result {rise 0.271488 fall 0.189145}

test paths-2.2 {an OpenSTA warning fails} -body {
    ::wearchar::paths::parse_sta "Warning: x.lib line 3, unknown attribute\narrival rise 0.2\narrival fall 0.1\n" 0
} -returnCodes error -match glob -result {*Warning: x.lib line 3*}

test paths-2.3 {a missing arrival fails} -body {
    ::wearchar::paths::parse_sta "arrival rise 0.2\n" 0
} -returnCodes error -match glob -result {*no arrival for both input edges*}

test paths-2.4 {a garbled arrival fails} -body {
    ::wearchar::paths::parse_sta "arrival rise 0.2x\narrival fall 0.1\n" 0
} -returnCodes error -match glob -result {*arrival not a number*}

test paths-2.5 {a failed OpenSTA run fails even with arrivals printed} -body {
    ::wearchar::paths::parse_sta "arrival rise 0.2\narrival fall 0.1\n" 1
} -returnCodes error -match glob -result {*no arrival*}

test paths-3.1 {the committed chain parses with constants and a tie cell} -body {
    set design [::wearchar::paths::verilog [file join $::tests_dir cases chain.v]]
    list [dict get $design top] [dict get $design inputs] [dict get $design outputs] \
         [dict get [lindex [dict get $design instances] 0] pins] \
         [dict get [lindex [dict get $design instances] 5] pins]
} -result {chain in out {HI one LO zero} {A1 n4 A2 1'b1 B1 1'b0 Y n5}}

test paths-3.2 {a file with no module fails} -setup {
    set path [file join [::tcltest::temporaryDirectory] paths_nomodule.v]
    set channel [open $path w]
    puts $channel "wire a;"
    close $channel
} -body {
    ::wearchar::paths::verilog $path
} -returnCodes error -match glob -result {*no module header*}

test paths-3.3 {a missing Verilog file fails} -body {
    ::wearchar::paths::verilog [file join $::tests_dir cases no_such_chain.v]
} -returnCodes error -match glob -result {*not readable*}

cleanupTests
