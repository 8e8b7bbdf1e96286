# ---------------------------------------------------------------------------
# synth.test : Yosys mapping gate, mapped worst paths, aged check
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work   [scratch_work synth]
set cases  [file join $::tests_dir cases]
set fresh  [file join $cases mapping_fresh_hot.lib]
set aged   [file join $cases mapping_cabin_end_hot.lib]
set adder  [file join $cases adder4.v]
set mapper [file join $::repo_root synth map.tcl]
set checker [file join $::repo_root sta aged.tcl]
testConstraint yosys [expr {[auto_execok yosys] ne ""}]
testConstraint sta   [expr {[auto_execok sta] ne ""}]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a copy of a library without one cell group
proc drop_cell {source target cell} {
    set text [text_of $source]
    set spans [dict get [::wearchar::liberty::index_of $source] cells $cell]
    lassign [lindex $spans 0] first last
    set next [string first "\n    cell (" $text $first]
    if {$next < 0} {
        set next [string last "\}" $text]
    }
    write_text $target "[string range $text 0 $first-1][string range $text $next end]"
}

proc replace_text {source target old new} {
    set text [text_of $source]
    if {[string first $old $text] < 0} {
        error "'$old' not in $source"
    }
    write_text $target [string map [list $old $new] $text]
}

# exit status and output of a command, stderr merged
proc run {args} {
    set channel [open |[concat $args [list 2>@1]] r]
    set output [string trimright [read $channel] \n]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    list $status $output
}

# values of one timing table of a library that wearchar wrote
proc arc_table {liberty cell output related kind} {
    set text [text_of $liberty]
    set start [string first "cell (\"$cell\")" $text]
    set stop [string first "\n    cell (" $text [expr {$start + 1}]]
    set body [string range $text $start [expr {$stop < 0 ? "end" : $stop}]]
    set body [string range $body [string first "pin (\"$output\")" $body] end]
    foreach group [lrange [regexp -all -inline -indices {timing \(\) \{} $body] 0 end] {
        set from [lindex $group 0]
        set timing [string range $body $from [string first "\n            \}" $body $from]]
        if {![regexp "related_pin : \"$related\";" $timing]} continue
        set pattern [format {%s \("[^"]*"\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^;]*)\);} $kind]
        if {![regexp $pattern $timing -> index_1 index_2 values]} continue
        set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {
            regexp -all -inline {[^\s",]+} $row
        }]
        return [list [regexp -all -inline {[^\s,]+} $index_1] [regexp -all -inline {[^\s,]+} $index_2] $rows]
    }
    error "no $kind table of $cell $related to $output in $liberty"
}

# library cell delay of each stage of a reported path, at its slews and loads
proc hand_delays {liberty path {swap ""}} {
    set delays {}
    foreach {input output} [lrange [dict get $path points] 1 end-1] {
        set cell [dict get $output cell]
        set edge [dict get $output edge]
        if {$swap eq [dict get $output pin]} {
            set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
        }
        lassign [arc_table $liberty $cell [file tail [dict get $output pin]] \
                     [file tail [dict get $input pin]] cell_$edge] index_1 index_2 values
        lappend delays [::wearchar::interp::bilinear $index_1 $index_2 $values \
                            [dict get $input slew] [dict get $output cap]]
    }
    return $delays
}

set mapped_dir [file join $work adder4]

# ---------------------------------------------------------------------------
# Library check
# ---------------------------------------------------------------------------

test synth-1.1 {the mapping script names the buffer and both tie cells} -body {
    ::wearchar::synth::named_cells [text_of [file join $::repo_root synth map.ys]]
} -result {{tie_high sky130_fd_sc_hd__conb_1 HI {}} {tie_low sky130_fd_sc_hd__conb_1 LO {}} {buffer sky130_fd_sc_hd__buf_1 X A}}

test synth-1.2 {the committed library holds every cell the script names} -body {
    ::wearchar::synth::support $fresh [::wearchar::synth::library_cells $fresh] \
        [text_of [file join $::repo_root synth map.ys]]
} -result {}

test synth-1.3 {the committed libraries name the generator and hold the support cells} -body {
    lmap liberty [list $fresh $aged] {
        list [regexp {Generated by wearchar lib -corner} [text_of $liberty]] \
             [lsort [dict keys [::wearchar::synth::library_cells $liberty]]]
    }
} -result [lrepeat 2 {1 {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}}]

test synth-1.4 {a library without the buffer fails the gate, naming the buffer} -body {
    set path [drop_cell $fresh [file join $work no_buffer.lib] sky130_fd_sc_hd__buf_1]
    list [lsort [dict keys [::wearchar::synth::library_cells $path]]] \
         [run [info nameofexecutable] $mapper -out $work $path]
} -match glob -result {{sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1} {1 {map: */no_buffer.lib: cells that synth/map.ys needs: buffer sky130_fd_sc_hd__buf_1 is not in the library
map: 0 of 1 libraries mapped without warning or error}}}

test synth-1.5 {a library without the tie cell fails, naming both ties} -body {
    set path [drop_cell $fresh [file join $work no_tie.lib] sky130_fd_sc_hd__conb_1]
    ::wearchar::synth::map $path $adder [file join $work no_tie]
} -returnCodes error -match glob -result {*no_tie.lib: cells that synth/map.ys needs: tie_high sky130_fd_sc_hd__conb_1 is not in the library; tie_low sky130_fd_sc_hd__conb_1 is not in the library}

test synth-1.6 {a buffer whose function inverts fails} -body {
    set path [replace_text $fresh [file join $work inverting_buffer.lib] {function : "(A)";} {function : "(!A)";}]
    ::wearchar::synth::map $path $adder [file join $work inverting_buffer]
} -returnCodes error -match glob -result {*: cells that synth/map.ys needs: buffer sky130_fd_sc_hd__buf_1 X has function '(!A)'}

test synth-1.7 {tie outputs swapped fail} -body {
    set path [replace_text $fresh [file join $work swapped_ties.lib] {function : "1";} {function : "0";}]
    ::wearchar::synth::map $path $adder [file join $work swapped_ties]
} -returnCodes error -match glob -result {*: cells that synth/map.ys needs: tie_high sky130_fd_sc_hd__conb_1 HI has function '0'}

test synth-1.8 {a garbled library fails, naming the file and line} -body {
    ::wearchar::synth::map [file join $cases liberty_garbled.lib] $adder [file join $work garbled]
} -returnCodes error -match glob -result {wearchar: */tests/cases/liberty_garbled.lib: line 83: *}

test synth-1.9 {a library that Yosys cannot read fails with Yosys's error} -constraints yosys -body {
    set path [replace_text $fresh [file join $work bad_function.lib] {function : "(!A&!B)";} {function : "(!A&!)";}]
    ::wearchar::synth::map $path $adder [file join $work bad_function]
} -returnCodes error -match glob -result {*bad_function.lib: Yosys (*yosys.log):*ERROR*}

test synth-1.10 {a script that names no buffer cannot be checked and fails} -body {
    set text [string map {"insbuf -buf" "# insbuf -buf"} [text_of [file join $::repo_root synth map.ys]]]
    ::wearchar::synth::support $fresh [::wearchar::synth::library_cells $fresh] $text
} -returnCodes error -result {wearchar: synth/map.ys: names cells for tie_high, tie_low; a buffer (insbuf -buf) and both tie cells (hilomap -hicell, -locell) are needed}

# ---------------------------------------------------------------------------
# Yosys log
# ---------------------------------------------------------------------------

test synth-2.1 {warnings of a Yosys log are found, file-prefixed ones included} -body {
    ::wearchar::synth::log_problems [text_of [file join $cases yosys_implicit.log]]
} -result {{design.v:6: Warning: Identifier `\extra' is implicitly declared.} {Warning: Wire adder4.\extra is used but has no driver.} {Warnings: 2 unique messages, 3 total}}

test synth-2.2 {a warning of ABC is found} -body {
    ::wearchar::synth::log_problems [text_of [file join $cases yosys_abc_warning.log]]
} -result {{ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}}

test synth-2.3 {errors are found, plain lines are not} -body {
    ::wearchar::synth::log_problems "Removed 4 unused cells.\nERROR: Module `\\x' is not part of the design.\nABC: ** cmd error: aborting 'source'\nFound and reported 0 problems."
} -result {{ERROR: Module `\x' is not part of the design.} {ABC: ** cmd error: aborting 'source'}}

test synth-2.4 {a design that Yosys warns about fails the gate} -constraints yosys -body {
    ::wearchar::synth::map $fresh [file join $cases adder4_implicit.v] [file join $work implicit]
} -returnCodes error -match glob -result {*mapping_fresh_hot.lib: Yosys (*implicit/yosys.log):
    design.v:7: Warning: Identifier `\\extra' is implicitly declared.*}

test synth-2.5 {a design with a cell the library lacks fails in Yosys} -constraints yosys -body {
    ::wearchar::synth::map $fresh [file join $cases adder4_xor_cell.v] [file join $work xor_cell]
} -returnCodes error -match glob -result {*ERROR: Module `\\sky130_fd_sc_hd__xor2_1' referenced in module `\\adder4'*is not part of the design.*}

test synth-2.6 {Yosys missing from PATH fails naming it} -body {
    set empty [file join $work empty-bin]
    file mkdir $empty
    run env PATH=$empty [info nameofexecutable] $mapper -out $work $fresh
} -match glob -result {1 {map: yosys: not found on PATH
map: 0 of 1 libraries mapped without warning or error}}

# ---------------------------------------------------------------------------
# Mapped netlist
# ---------------------------------------------------------------------------

test synth-3.1 {the adder maps onto the committed library, library cells only} -constraints yosys -body {
    set mapped [::wearchar::synth::map $fresh $adder $mapped_dir]
    set total 0
    dict for {cell count} [dict get $mapped counts] {
        incr total $count
    }
    list [dict get $mapped top] [expr {$total == [dict get $mapped total] && $total > 10}] \
        [lsort -unique [lmap cell [dict keys [dict get $mapped counts]] {
            expr {[string match sky130_fd_sc_hd__* $cell] ? "library" : $cell}}]]
} -result {adder4 1 library}

test synth-3.2 {the mapped netlist reads back with its ports and bus bits} -constraints yosys -body {
    set netlist [::wearchar::synth::netlist [file join $mapped_dir mapped.v]]
    list [dict get $netlist top] [dict get $netlist ports] \
         [lsort -unique [concat {*}[lmap instance [dict get $netlist instances] {
             lsearch -all -inline -glob [dict values [dict get $instance pins]] {a\[*}}]]]
} -result {adder4 {a {direction input msb 3 lsb 0} b {direction input msb 3 lsb 0} carry_in {direction input msb {} lsb {}} sum {direction output msb 3 lsb 0} carry_out {direction output msb {} lsb {}}} {{a[0]} {a[1]} {a[2]} {a[3]}}}

test synth-3.3 {a netlist with a cell the library lacks fails, naming it} -body {
    set path [file join $cases mapped_xor_cell.v]
    ::wearchar::synth::check_netlist $path [::wearchar::synth::netlist $path] \
        [::wearchar::synth::library_cells $fresh]
} -returnCodes error -match glob -result {wearchar: */mapped_xor_cell.v: cells the library lacks: _1_ (sky130_fd_sc_hd__xor2_1)}

test synth-3.4 {a netlist with unmapped Yosys gates fails, naming them} -body {
    set path [file join $cases mapped_unmapped.v]
    ::wearchar::synth::check_netlist $path [::wearchar::synth::netlist $path] \
        [::wearchar::synth::library_cells $fresh]
} -returnCodes error -match glob -result {wearchar: */mapped_unmapped.v: unmapped cells: _1_ (\\$_XOR_), _2_ (\\$_AND_)}

test synth-3.5 {the counts of a good netlist} -body {
    set path [file join $cases mapped_xor_cell.v]
    set cells [::wearchar::synth::library_cells $fresh]
    dict set cells sky130_fd_sc_hd__xor2_1 {inputs {A B} outputs {X (A^B)}}
    ::wearchar::synth::check_netlist $path [::wearchar::synth::netlist $path] $cells
} -result {sky130_fd_sc_hd__xor2_1 1 sky130_fd_sc_hd__nand2_1 1 sky130_fd_sc_hd__inv_1 1}

test synth-3.6 {an assign statement fails} -body {
    set path [replace_text [file join $cases mapped_xor_cell.v] [file join $work assign.v] \
                  "  wire _0_;\n" "  wire _0_;\n  assign carry = sum;\n"]
    ::wearchar::synth::netlist $path
} -returnCodes error -match glob -result {wearchar: */assign.v: assign statement (assign carry = sum); every net of a mapped netlist must have one name}

test synth-3.7 {a missing netlist fails naming it} -body {
    ::wearchar::synth::netlist [file join $work absent.v]
} -returnCodes error -match glob -result {wearchar: */absent.v: file not found or not readable}

test synth-3.8 {two modules fail} -body {
    set path [write_text [file join $work two.v] "module a(x); input x; endmodule\nmodule b(y); input y; endmodule\n"]
    ::wearchar::synth::netlist $path
} -returnCodes error -match glob -result {*two.v: more than one module*}

# ---------------------------------------------------------------------------
# Worst path
# ---------------------------------------------------------------------------

proc path_of {arrival {start a} {end y}} {
    dict create start $start end $end arrival $arrival points [list \
        [dict create pin $start edge rise arrival 0 slew 0.05 cap 0.001 cell in] \
        [dict create pin $end edge fall arrival $arrival slew 0.05 cap "" cell out]]
}

test synth-4.1 {the greatest arrival is taken, the greater one first} -body {
    dict get [::wearchar::synth::worst [list [path_of 0.71 a y] [path_of 0.70 b z]]] start
} -result a

test synth-4.2 {the greatest arrival is taken, the greater one second} -body {
    dict get [::wearchar::synth::worst [list [path_of 0.70 b z] [path_of 0.71 a y]]] start
} -result a

test synth-4.3 {no path fails} -body {
    ::wearchar::synth::worst {}
} -returnCodes error -result {wearchar: report: no path reported}

set report_lines {
Startpoint: a[0] (input port)
Endpoint: sum[0] (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------
                           0.000000    0.000000 v input external delay
   0.006747    0.050000    0.000000    0.000000 v a[0] (in)
               0.050000    0.000000    0.000000 v _61_/A (sky130_fd_sc_hd__nor2_1)
   0.004891    0.113228    0.124065    0.124065 ^ _61_/Y (sky130_fd_sc_hd__nor2_1)
               0.113228    0.000000    0.124065 ^ sum[0] (out)
                                       0.124065   data arrival time
---------------------------------------------------------------
(Path is unconstrained)
}

test synth-4.4 {a report reads into its points} -body {
    ::wearchar::synth::parse_report $report_lines
} -result {{start {a[0]} end {sum[0]} arrival 0.124065 points {{pin {a[0]} edge fall arrival 0.000000 slew 0.050000 cap 0.006747 cell in} {pin _61_/A edge fall arrival 0.000000 slew 0.050000 cap {} cell sky130_fd_sc_hd__nor2_1} {pin _61_/Y edge rise arrival 0.124065 slew 0.113228 cap 0.004891 cell sky130_fd_sc_hd__nor2_1} {pin {sum[0]} edge rise arrival 0.124065 slew 0.113228 cap {} cell out}}}}

test synth-4.5 {a garbled number fails, naming its line} -body {
    ::wearchar::synth::parse_report [string map {0.113228 0.11.3228} $report_lines]
} -returnCodes error -result {wearchar: report: line 12: '0.11.3228' is not a number}

test synth-4.6 {an arrival without points fails} -body {
    ::wearchar::synth::parse_report "Startpoint: a\nEndpoint: y\n  0.5   data arrival time\n"
} -returnCodes error -result {wearchar: report: line 3: arrival time without a start, an end and points}

test synth-4.7 {an aged arrival just above fresh passes, equal and below fail, both orders} -body {
    list [::wearchar::synth::slower 0.8 0.8000001] [::wearchar::synth::slower 0.8 0.8] \
         [::wearchar::synth::slower 0.8000001 0.8] [::wearchar::synth::slower 0.9 1.0] \
         [::wearchar::synth::slower 1.0 0.9]
} -result {1 0 0 1 0}

test synth-4.8 {a missing arrival fails} -body {
    ::wearchar::synth::slower 0.8 ""
} -returnCodes error -result {wearchar: slower: '' is not an arrival time}

# ---------------------------------------------------------------------------
# OpenSTA of the mapped adder
# ---------------------------------------------------------------------------

test synth-5.1 {every output of the adder has a worst path, the greatest is taken} -constraints {yosys sta} -body {
    set report [::wearchar::synth::sta $fresh [file join $mapped_dir mapped.v] adder4]
    set paths [::wearchar::synth::parse_report $report]
    set worst [::wearchar::synth::worst $paths]
    set greatest [tcl::mathfunc::max {*}[lmap path $paths {dict get $path arrival}]]
    list [lsort [lmap path $paths {dict get $path end}]] [expr {[dict get $worst arrival] == $greatest}] \
         [regexp {^(a|b)\[[0-3]\]$|^carry_in$} [dict get $worst start]]
} -result {{carry_out {sum[0]} {sum[1]} {sum[2]} {sum[3]}} 1 1}

# A swapped edge (cell_rise for cell_fall) on any one stage moves the sum
# by more than 20 times the tolerance, which is checked here as well.
test synth-5.2 {the worst arrival equals a hand sum of the library's arc delays} -constraints {yosys sta} -body {
    set delays [hand_delays $fresh $worst]
    set sum [tcl::mathop::+ {*}$delays]
    set tolerance 5e-5
    set stages {}
    foreach {input output} [lrange [dict get $worst points] 1 end-1] delay $delays {
        if {abs(([dict get $output arrival] - [dict get $input arrival]) - $delay) > 2e-5} {
            lappend stages "[dict get $output pin]: STA [expr {[dict get $output arrival] - [dict get $input arrival]}], hand $delay"
        }
    }
    set weakest ""
    foreach {input output} [lrange [dict get $worst points] 1 end-1] {
        set swapped [tcl::mathop::+ {*}[hand_delays $fresh $worst [dict get $output pin]]]
        set move [expr {abs($swapped - $sum)}]
        if {$weakest eq "" || $move < $weakest} {
            set weakest $move
        }
    }
    list [expr {abs($sum - [dict get $worst arrival]) <= $tolerance}] $stages \
         [expr {$weakest > 20 * $tolerance}]
} -result {1 {} 1}

test synth-5.3 {the gate prints the cell count and the worst path, and writes the SDF} -constraints {yosys sta} -body {
    lassign [run [info nameofexecutable] $mapper -out $work $fresh] status output
    list $status [regexp {\n      (\d+) cells: sky130_fd_sc_hd__} $output] \
         [regexp {\n      worst path [0-9.]+ ns, \S+ (rise|fall) to \S+ (rise|fall) through \d+ cells\n} $output] \
         [file exists [file join $work mapping_fresh_hot mapped.sdf]] [lindex [split $output \n] end]
} -result {0 1 1 1 {map: 1 of 1 libraries mapped without warning or error}}

test synth-5.4 {a bad library and a good one: the gate fails in either order, the good one maps} -constraints {yosys sta} -body {
    set bad [file join $work no_buffer.lib]
    set result {}
    foreach libraries [list [list $fresh $bad] [list $bad $fresh]] {
        lassign [run [info nameofexecutable] $mapper -out $work {*}$libraries] status output
        lappend result $status [regexp -all -line {^ok    } $output] [lindex [split $output \n] end]
    }
    set result
} -result {1 1 {map: 1 of 2 libraries mapped without warning or error} 1 1 {map: 1 of 2 libraries mapped without warning or error}}

test synth-5.5 {two libraries of one file name fail} -body {
    run [info nameofexecutable] $mapper -out $work $fresh [file join $work sub mapping_fresh_hot.lib]
} -match glob -result {1 {map: two libraries named mapping_fresh_hot *}}

test synth-5.6 {no library, an unknown option and an option without value fail} -body {
    list [run [info nameofexecutable] $mapper] [run [info nameofexecutable] $mapper -depth 3 $fresh] \
         [run [info nameofexecutable] $mapper $fresh -out]
} -result {{1 {map: name at least one Liberty file (tclsh synth/map.tcl [-design FILE.v] [-out DIR] LIBERTY ...)}} {1 {map: unknown option -depth; accepted: -design, -out}} {1 {map: -out needs a value}}}

# ---------------------------------------------------------------------------
# Aged slower than fresh
# ---------------------------------------------------------------------------

test synth-6.1 {the aged library times the fresh mapping slower} -constraints {yosys sta} -body {
    lassign [run [info nameofexecutable] $checker -out $work $fresh $aged] status output
    list $status [regexp {\nok     mapping_cabin_end_hot.lib: ([0-9.]+) ns against ([0-9.]+) ns fresh \(\+[0-9.]+ %\)\n} $output] \
         [lindex [split $output \n] end]
} -result {0 1 {aged: 1 of 1 aged libraries slower than fresh}}

test synth-6.2 {the libraries swapped fail: fresh is not slower than aged} -constraints {yosys sta} -body {
    run [info nameofexecutable] $mapper -out $work $aged
    lassign [run [info nameofexecutable] $checker -out $work $aged $fresh] status output
    list $status [regexp {\naged: mapping_fresh_hot.lib: worst path [0-9.]+ ns is not slower than [0-9.]+ ns fresh \(-[0-9.]+ %\)\n} $output] \
         [lindex [split $output \n] end]
} -result {1 1 {aged: 0 of 1 aged libraries slower than fresh}}

test synth-6.3 {the same library as fresh and aged fails: equal is not slower} -constraints {yosys sta} -body {
    lassign [run [info nameofexecutable] $checker -out $work $fresh $fresh] status output
    list $status [lindex [split $output \n] end]
} -result {1 {aged: 0 of 1 aged libraries slower than fresh}}

test synth-6.4 {an aged library at another temperature fails} -body {
    set path [replace_text $aged [file join $work cold.lib] "nom_temperature : 125;" "nom_temperature : -40;"]
    run [info nameofexecutable] $checker -out $work $fresh $path
} -match glob -result {1 {aged: */cold.lib is at -40 C, 1.80 V, the fresh library at 125 C, 1.80 V}}

test synth-6.5 {no mapping of the fresh library fails, naming the step} -body {
    run [info nameofexecutable] $checker -out [file join $work nothing] $fresh $aged
} -match glob -result {1 {aged: */nothing/mapping_fresh_hot: no mapped netlist of */mapping_fresh_hot.lib; run 'tclsh synth/map.tcl *' first}}

test synth-6.6 {a mapping of another version of the fresh library fails} -constraints {yosys sta} -body {
    set dir [file join $work stale]
    file mkdir $dir
    set copy [file join $dir mapping_fresh_hot.lib]
    file copy -force $fresh $copy
    run [info nameofexecutable] $mapper -out $dir $copy
    replace_text $copy $copy "nom_process : 1.0;" "nom_process : 1.00;"
    run [info nameofexecutable] $checker -out $dir $copy $aged
} -match glob -result {1 {aged: */stale/mapping_fresh_hot/mapped.v was mapped onto another version of */stale/mapping_fresh_hot.lib; run 'tclsh synth/map.tcl *' again}}

test synth-6.7 {one library only fails} -body {
    run [info nameofexecutable] $checker $fresh
} -result {1 {aged: name the fresh library and at least one aged library (tclsh sta/aged.tcl [-out DIR] FRESH AGED ...)}}

# ---------------------------------------------------------------------------
# Libraries in ps, numbers that are not finite
# ---------------------------------------------------------------------------

set sample     [file join $::repo_root doc samples wearchar_sky130_fd_sc_hd__cabin_end_hot.lib]
set sample_ps  [file join $cases sample_cabin_end_hot_ps.lib]
set fresh_ps   [file join $cases mapping_fresh_hot_ps.lib]
set aged_ps    [file join $cases mapping_cabin_end_hot_ps.lib]
set generator  [file join $::tests_dir ps_copy.tcl]
set ps_dir     [file join $work ps]

# a line as its numbers, its words and its punctuation
proc line_parts {line} {
    set numbers {}
    set words {}
    foreach token [regexp -all -inline {[^\s,"();:\\]+} $line] {
        if {[string is double -strict $token]} {
            lappend numbers $token
        } else {
            lappend words $token
        }
    }
    list $numbers $words [regsub -all {[^\s,"();:\\]+} $line {}]
}

test synth-8.1 {each committed ps copy is its generator's output for its source} -body {
    lmap {source copy} [list $sample $sample_ps $fresh $fresh_ps $aged $aged_ps] {
        lassign [run [info nameofexecutable] $generator $source] status output
        list $status [expr {"$output\n" eq [text_of $copy]}]
    }
} -result {{0 1} {0 1} {0 1}}

test synth-8.2 {the ps copy of the sample differs from it in time_unit and numbers times 1000 only} -body {
    set source [split [text_of $sample] \n]
    set copy [lrange [split [text_of $sample_ps] \n] 1 end]
    set scaled 0
    set wrong {}
    set kind ""
    set in_values 0
    foreach old $source new $copy {
        regexp {^\s*(\w+) \((?:"[^"]*")?\) \{\s*$} $old -> kind
        if {[regexp {^\s*values \(} $old]} {
            set in_values 1
        }
        set time [expr {[regexp {^\s*(index_1 \(|max_transition :)} $old] || ($in_values
            && $kind in {cell_rise cell_fall rise_transition fall_transition normalized_driver_waveform})}]
        if {$in_values && [regexp {\);\s*$} $old]} {
            set in_values 0
        }
        if {$old eq $new} {
            if {$time} {
                lappend wrong $old
            }
            continue
        }
        if {[string map {1ps 1ns} $new] eq $old} continue
        if {!$time} {
            lappend wrong $old
            continue
        }
        lassign [line_parts $old] before words punctuation
        lassign [line_parts $new] after new_words new_punctuation
        if {[llength $before] != [llength $after] || $words ne $new_words || $punctuation ne $new_punctuation} {
            lappend wrong $old
            continue
        }
        foreach x $before y $after {
            if {abs($y - 1000.0 * $x) > 1e-9 * abs($y)} {
                lappend wrong $old
                break
            }
        }
        incr scaled
    }
    list [llength $source] [llength $copy] [regexp -all {time_unit : "1ps";} [text_of $sample_ps]] \
         [expr {$scaled > 200}] $wrong
} -result {1336 1336 1 1 {}}

test synth-8.3 {the mapping gate times the ps copy at 0.05 ns and 0.01 pF, as the ns library} -constraints {yosys sta} -body {
    set result {}
    foreach liberty [list $fresh $fresh_ps] {
        lassign [run [info nameofexecutable] $mapper -out $ps_dir $liberty] status output
        regexp {worst path ([^\n]*)} $output -> worst
        lappend result $status $worst
    }
    set result
} -result {0 {0.72043 ns, a[0] fall to sum[3] rise through 11 cells} 0 {0.72043 ns, a[0] fall to sum[3] rise through 11 cells}}

test synth-8.4 {every point of the worst path has the same slew, load and arrival in ps as in ns} -constraints {yosys sta} -body {
    set netlist [file join $ps_dir mapping_fresh_hot mapped.v]
    set points [lmap liberty [list $fresh $fresh_ps] {
        dict get [::wearchar::synth::worst [::wearchar::synth::parse_report \
            [::wearchar::synth::sta $liberty $netlist adder4]]] points
    }]
    list [expr {[lindex $points 0] eq [lindex $points 1]}] [dict get [lindex $points 1 0] slew] \
         [llength [lindex $points 1]]
} -result {1 0.050000 24}

test synth-8.5 {the ps copy of the fresh library times the fresh mapping as the fresh library does} -constraints {yosys sta} -body {
    run [info nameofexecutable] $checker -out $ps_dir $fresh $fresh_ps
} -result [list 1 "fresh  $fresh
       worst path 0.72043 ns, a\[0\] fall to sum\[3\] rise through 11 cells
aged   $fresh_ps
       worst path 0.72043 ns, a\[0\] fall to sum\[3\] rise through 11 cells
aged: mapping_fresh_hot_ps.lib: worst path 0.72043 ns is not slower than 0.72043 ns fresh (+0.00 %)
aged: 0 of 1 aged libraries slower than fresh"]

test synth-8.6 {the aged library in ps reports the change of the aged library in ns} -constraints {yosys sta} -body {
    lassign [run [info nameofexecutable] $checker -out $ps_dir $fresh $aged $aged_ps] status output
    list $status [lrange [split $output \n] end-2 end]
} -result {0 {{ok     mapping_cabin_end_hot.lib: 0.75087 ns against 0.72043 ns fresh (+4.23 %)} {ok     mapping_cabin_end_hot_ps.lib: 0.75087 ns against 0.72043 ns fresh (+4.23 %)} {aged: 2 of 2 aged libraries slower than fresh}}}

test synth-8.7 {the sample against its own ps copy: no change, so not slower} -constraints {yosys sta} -body {
    run [info nameofexecutable] $mapper -out $ps_dir $sample
    lassign [run [info nameofexecutable] $checker -out $ps_dir $sample $sample_ps] status output
    list $status [lrange [split $output \n] end-1 end]
} -match regexp -result {^1 \{\{aged: sample_cabin_end_hot_ps\.lib: worst path (0\.\d{5}) ns is not slower than \1 ns fresh \(\+0\.00 %\)\} \{aged: 0 of 1 aged libraries slower than fresh\}\}$}

test synth-8.8 {OpenSTA output must state its units as ns and pF} -body {
    list [::wearchar::synth::in_ns_pf " time 1ns\n capacitance 1pF\n"] \
         [::wearchar::synth::in_ns_pf " time 1ps\n capacitance 1pF\n"] \
         [::wearchar::synth::in_ns_pf " time 1ns\n capacitance 1fF\n"] \
         [::wearchar::synth::in_ns_pf " time 1ns\n"] [::wearchar::synth::in_ns_pf ""]
} -result {1 0 0 0 0}

test synth-8.9 {the mapping gate refuses nan and inf in inv_1's delay tables, naming file, cell and groups} -body {
    set result {}
    foreach word {nan inf} {
        set liberty [file join $cases liberty_inv_$word.lib]
        lassign [run [info nameofexecutable] $mapper -out $ps_dir $liberty] status output
        lappend result $status $output
    }
    set result
} -match glob -result {1 {map: */tests/cases/liberty_inv_nan.lib: numbers that are not finite:
    line 177: cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, cell_rise, values: 'nan' in 100 of 100 numbers
    line 205: cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, cell_fall, values: 'nan' in 100 of 100 numbers
map: 0 of 1 libraries mapped without warning or error} 1 {map: */tests/cases/liberty_inv_inf.lib: numbers that are not finite:
    line 177: cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, cell_rise, values: 'inf' in 100 of 100 numbers
    line 205: cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, cell_fall, values: 'inf' in 100 of 100 numbers
map: 0 of 1 libraries mapped without warning or error}}

test synth-8.10 {the aged check refuses an aged library that holds nan, naming it} -constraints {yosys sta} -body {
    run [info nameofexecutable] $checker -out $ps_dir $fresh [file join $cases liberty_inv_nan.lib]
} -match glob -result {1 {aged: */tests/cases/liberty_inv_nan.lib: numbers that are not finite:
    line 177: cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, cell_rise, values: 'nan' in 100 of 100 numbers
    line 205: cell sky130_fd_sc_hd__inv_1, pin Y, timing from A, cell_fall, values: 'nan' in 100 of 100 numbers}}

# ---------------------------------------------------------------------------
# Cells with several outputs
# ---------------------------------------------------------------------------

set script_lines "read_liberty -lib library.lib\nabc -liberty library.lib -script +strash\n  abc -fast\nstat"
set two_outputs [dict create x_fa {inputs {A B CIN} outputs {COUT f1 SUM f2}} \
                     x_ha {inputs {A B} outputs {COUT f3 SUM f4}} x_inv {inputs A outputs {Y !A}}]

test synth-7.1 {every cell with two outputs is kept from each abc line, in name order} -body {
    ::wearchar::synth::dont_use $script_lines $two_outputs
} -result "read_liberty -lib library.lib\nabc -dont_use x_fa -dont_use x_ha -liberty library.lib -script +strash\n  abc -dont_use x_fa -dont_use x_ha -fast\nstat"

test synth-7.2 {a library of single-output cells leaves the script as written} -body {
    expr {[::wearchar::synth::dont_use $script_lines [dict create x_inv {inputs A outputs {Y !A}}]] eq $script_lines}
} -result 1

test synth-7.3 {a script without an abc line fails when a cell must be kept out} -body {
    ::wearchar::synth::dont_use "read_liberty -lib library.lib\nstat" $two_outputs
} -returnCodes error -result {wearchar: synth/map.ys: has no abc line to keep x_fa, x_ha from}

# ---------------------------------------------------------------------------
# ABC route and time limit
# ---------------------------------------------------------------------------

test synth-8.1 {each abc line names the yosys-abc beside yosys, spelled with ./} -constraints yosys -body {
    set text [::wearchar::synth::abc_exe $script_lines]
    set exes [regexp -all -inline -line {^\s*abc -exe (\S+) } $text]
    list [llength $exes] [lindex $exes 1] [expr {[lindex $exes 1] eq [lindex $exes 3]}] [file executable [lindex $exes 1]]
} -match glob -result {4 */./yosys-abc 1 1}

test synth-8.2 {the gate maps from a folder path over 60 characters with TERM unset} -constraints {yosys sta} -body {
    set folder [file join $work mapped_from_a_folder_whose_path_outlasts_the_abc_prompt]
    lassign [run timeout -k 5 60 env -u TERM [info nameofexecutable] $mapper -out $folder $fresh] status output
    list [expr {[string length $folder] > 60}] $status [lindex [split $output \n] end]
} -result {1 0 {map: 1 of 1 libraries mapped without warning or error}}

test synth-8.3 {a yosys that never returns fails the gate past the limit, naming the hang} -body {
    set bin [file join $cases stand_in_yosys_hangs]
    run timeout -k 5 60 env PATH=$bin:$::env(PATH) WEARCHAR_TOOL_LIMIT=2 [info nameofexecutable] $mapper -out $work $fresh
} -match glob -result {1 {map: */mapping_fresh_hot: yosys did not finish within 2 s
map: 0 of 1 libraries mapped without warning or error}}

test synth-8.4 {a yosys without yosys-abc beside it fails, naming yosys-abc} -body {
    set bin [file join $work lone-bin]
    file mkdir $bin
    file copy -force [file join $cases stand_in_yosys_hangs yosys] $bin
    run timeout -k 5 60 env PATH=$bin:$::env(PATH) [info nameofexecutable] $mapper -out $work $fresh
} -match glob -result {1 {map: yosys-abc: not found beside */lone-bin/yosys
map: 0 of 1 libraries mapped without warning or error}}

file delete -force $work
cleanupTests
