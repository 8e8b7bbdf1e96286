# ---------------------------------------------------------------------------
# measure.test : deck results reader and completeness check
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set cases [file join $::tests_dir cases]
set work [scratch_work measure]
set complete_file [file join $cases measure_results.txt]
set failed_file [file join $cases measure_failed.txt]

# nand2_1 at an aged corner: arcs A and B, one state each, one grid and
# one unseen point, fresh and powerlaw
set plan [dict create cell sky130_fd_sc_hd__nand2_1 \
    corner {name cabin_end_hot_powerlaw} variants {fresh 0 powerlaw 1} inputs {A B} \
    arcs [list \
        [dict create pin A states {{side {B 1} rise fall}} \
             points {{grid 0 0 0.01 0.0005} {unseen 0 0 0.17 0.017}}] \
        [dict create pin B states {{side {A 1} rise fall}} \
             points {{grid 0 0 0.01 0.0005} {unseen 0 0 0.17 0.017}}]]]

# a copy of the complete results with one edit, in the work area
proc edited {name from to} {
    set text [::wearchar::read_file $::complete_file]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "edit '$from' not found in $::complete_file"
    }
    ::wearchar::write_file [file join $::work $name] $changed
}

# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

test measure-1.1 {complete file: eight points, two leakage sets, none failed} -body {
    set results [::wearchar::measure::parse $complete_file]
    list [dict size [dict get $results points]] \
        [dict keys [dict get $results leakage]] \
        [dict size [dict get $results leakage powerlaw]] \
        [dict get $results failed]
} -result {8 {fresh powerlaw} 4 {}}

test measure-1.2 {point values and leakage read by name} -body {
    set results [::wearchar::measure::parse $complete_file]
    set values [dict get $results points {A 0 powerlaw unseen 0 0}]
    list [dict get $values delay1] [dict get $values charge1] [dict get $values span2] \
        [dict size $values] [dict get $results leakage fresh A=0,B=1]
} -result {2.400000e-11 -3.100000e-15 1.600000e-10 14 2.400000e-11}

test measure-1.3 {ok and failed lines: the failed point is listed, not stored} -body {
    set results [::wearchar::measure::parse $failed_file]
    list [dict size [dict get $results points]] [dict get $results failed] \
        [dict exists $results points {B 0 powerlaw unseen 0 0}]
} -result {7 {{B 0 powerlaw unseen 0 0}} 0}

test measure-1.4 {a file without @end fails as incomplete} -body {
    ::wearchar::measure::parse [edited measure_no_end.txt "@end\n" ""]
} -returnCodes error -result "wearchar: [file join $work measure_no_end.txt]: results incomplete (deck stopped before its end)"

test measure-1.5 {a file without @begin fails as incomplete} -body {
    ::wearchar::measure::parse [edited measure_no_begin.txt "@begin sky130_fd_sc_hd__nand2_1 cabin_end_hot_powerlaw\n" ""]
} -returnCodes error -result "wearchar: [file join $work measure_no_begin.txt]: results incomplete (deck stopped before its end)"

test measure-1.6 {an unparsed line fails naming file and line} -body {
    ::wearchar::measure::parse [edited measure_stray.txt "@leak fresh A=0,B=0" \
        "Error: no such vector delay1\n@leak fresh A=0,B=0"]
} -returnCodes error -result "wearchar: [file join $work measure_stray.txt]: line 10 not understood: Error: no such vector delay1"

test measure-1.7 {a status other than ok or failed fails} -body {
    ::wearchar::measure::parse [edited measure_status.txt "@m A 0 fresh grid 0 0 ok" "@m A 0 fresh grid 0 0 done"]
} -returnCodes error -match glob -result "wearchar: [file join $work measure_status.txt]: line 2 not understood: @m A 0 fresh grid 0 0 done *"

test measure-1.8 {the missing-value sentinel on an ok line fails} -body {
    ::wearchar::measure::parse [edited measure_sentinel.txt "ok delay1=2.100000e-11" "ok delay1=1e99"]
} -returnCodes error -result "wearchar: [file join $work measure_sentinel.txt]: line 2: delay1 missing or not a number"

test measure-1.8b {a value that is not finite on an ok line fails, in each spelling} -body {
    lmap value {nan -inf Infinity 1e309} {
        catch {::wearchar::measure::parse [edited measure_nan.txt "ok delay1=2.100000e-11" "ok delay1=$value"]} message
        string map [list [file join $::work measure_nan.txt] FILE] $message
    }
} -result [lrepeat 4 {wearchar: FILE: line 2: delay1 missing or not a number}]

test measure-1.8c {finite numbers pass the number test, and every non-finite spelling fails it} -body {
    list [lmap value {1.5 -3e-15 1E+99 0 1.7976931348623157e308} {::wearchar::is_number $value}] \
         [lmap value {nan NaN inf -inf Infinity 1e309 -1e309 abc {}} {::wearchar::is_number $value}]
} -result {{1 1 1 1 1} {0 0 0 0 0 0 0 0 0}}

test measure-1.9 {a field left out of an ok line fails} -body {
    ::wearchar::measure::parse [edited measure_no_field.txt "span1=1.500000e-10 span2=1.600000e-10\n@m A 0 fresh unseen" \
        "span1=1.500000e-10\n@m A 0 fresh unseen"]
} -returnCodes error -result "wearchar: [file join $work measure_no_field.txt]: line 2: span2 missing or not a number"

test measure-1.10 {a leakage value that is not a number fails} -body {
    ::wearchar::measure::parse [edited measure_leak_word.txt "A=1,B=1 leakage=3.300000e-11" "A=1,B=1 leakage=nan0"]
} -returnCodes error -result "wearchar: [file join $work measure_leak_word.txt]: line 13 not understood: @leak fresh A=1,B=1 leakage=nan0 supply=1.833333e-11"

test measure-1.12 {a leakage line without its supply current fails} -body {
    ::wearchar::measure::parse [edited measure_leak_supply.txt " supply=1.833333e-11" ""]
} -returnCodes error -result "wearchar: [file join $work measure_leak_supply.txt]: line 13 not understood: @leak fresh A=1,B=1 leakage=3.300000e-11"

test measure-1.13 {a supply current that is not a number fails} -body {
    ::wearchar::measure::parse [edited measure_leak_amps.txt "supply=1.833333e-11" "supply=1.8e-11x"]
} -returnCodes error -result "wearchar: [file join $work measure_leak_amps.txt]: line 13 not understood: @leak fresh A=1,B=1 leakage=3.300000e-11 supply=1.8e-11x"

test measure-1.14 {supply current read by sorted input state} -body {
    set results [::wearchar::measure::parse $complete_file]
    list [dict get $results supply fresh {A=0 B=1}] \
        [::wearchar::measure::state_key {B 1 A 0}] [::wearchar::measure::state_key {B=1 A=0}]
} -result {1.333333e-11 {A=0 B=1} {A=0 B=1}}

test measure-1.11 {a missing results file fails naming it} -body {
    ::wearchar::measure::parse [file join $work none results.txt]
} -returnCodes error -result "wearchar: [file join $work none results.txt]: file not found or not readable"

# ---------------------------------------------------------------------------
# Completeness
# ---------------------------------------------------------------------------

test measure-2.1 {every arc, state, point and variant present passes} -body {
    ::wearchar::measure::complete $plan [::wearchar::measure::parse $complete_file]
} -result 1

test measure-2.2 {one point of one variant missing fails naming cell and corner} -body {
    ::wearchar::measure::complete $plan [::wearchar::measure::parse $failed_file]
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__nand2_1/cabin_end_hot_powerlaw: 1 measurements missing: B 0 powerlaw unseen 0 0}

test measure-2.3 {one leakage state missing fails naming the variant} -body {
    set path [edited measure_no_leak.txt "@leak powerlaw A=1,B=0 leakage=1.710000e-11 supply=9.500000e-12\n" ""]
    ::wearchar::measure::complete $plan [::wearchar::measure::parse $path]
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__nand2_1/cabin_end_hot_powerlaw: 1 measurements missing: leakage powerlaw}

test measure-2.4 {a variant the deck did not run is missing throughout} -body {
    set aged [dict replace $plan variants {fresh 0 powerlaw 1 cet 3}]
    ::wearchar::measure::complete $aged [::wearchar::measure::parse $complete_file]
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__nand2_1/cabin_end_hot_powerlaw: 5 measurements missing: A 0 cet grid 0 0; A 0 cet unseen 0 0; B 0 cet grid 0 0; B 0 cet unseen 0 0; leakage cet}

test measure-2.5 {more than five missing are counted, five shown} -body {
    set wider [dict replace $plan variants {fresh 0 powerlaw 1 logmsa 2 cet 3}]
    ::wearchar::measure::complete $wider [::wearchar::measure::parse $complete_file]
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__nand2_1/cabin_end_hot_powerlaw: 10 measurements missing: A 0 logmsa grid 0 0; A 0 logmsa unseen 0 0; A 0 cet grid 0 0; A 0 cet unseen 0 0; B 0 logmsa grid 0 0 and 5 more}

# ---------------------------------------------------------------------------
# Cell without inputs
# ---------------------------------------------------------------------------

set tie_file [file join $cases measure_tie.txt]
set tie_plan [dict create cell sky130_fd_sc_hd__conb_1 corner {name cabin_end_hot} \
    variants {fresh 0 cet 3} inputs {} arcs {}]

test measure-3.1 {a cell without inputs has the one leakage state none, its supply under the empty state} -body {
    set results [::wearchar::measure::parse $tie_file]
    list [dict get $results leakage] [dict get $results supply] [dict size [dict get $results points]]
} -result {{fresh {none -0.000000e+00} cet {none 2.500000e-13}} {fresh {{} -0.000000e+00} cet {{} 1.400000e-13}} 0}

test measure-3.2 {no arcs and one state per variant is complete} -body {
    ::wearchar::measure::complete $tie_plan [::wearchar::measure::parse $tie_file]
} -result 1

test measure-3.3 {a variant without its one state fails naming it} -body {
    set tie_variants [dict replace $tie_plan variants {fresh 0 powerlaw 1 cet 3}]
    ::wearchar::measure::complete $tie_variants [::wearchar::measure::parse $tie_file]
} -returnCodes error -result {wearchar: sky130_fd_sc_hd__conb_1/cabin_end_hot: 1 measurements missing: leakage powerlaw}

test measure-3.4 {a state word other than none or PIN=LEVEL pairs fails naming the line} -body {
    set text [::wearchar::read_file $tie_file]
    set lines {}
    foreach word {nothing none,A=1 A=1,none {}} {
        set path [file join $work tie_[string length $word].txt]
        ::wearchar::write_file $path [string map [list "fresh none" "fresh $word"] $text]
        lappend lines [catch {::wearchar::measure::parse $path} message] [lindex [split $message :] end]
    }
    set lines
} -result {1 { @leak fresh nothing leakage=-0.000000e+00 supply=-0.000000e+00} 1 { @leak fresh none,A=1 leakage=-0.000000e+00 supply=-0.000000e+00} 1 { @leak fresh A=1,none leakage=-0.000000e+00 supply=-0.000000e+00} 1 { @leak fresh  leakage=-0.000000e+00 supply=-0.000000e+00}}

file delete -force $work
cleanupTests
