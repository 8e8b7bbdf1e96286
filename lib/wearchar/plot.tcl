# ---------------------------------------------------------------------------
# plot.tcl : delay shift plots of an aged corner
# ---------------------------------------------------------------------------

namespace eval ::wearchar::plot {}

# One PNG per cell: aged minus fresh delay (ps) against load, one line per
# input slew, for each arc and output edge. Written beside the library.
proc ::wearchar::plot::shift {dir corner cell fresh aged time_unit {load_unit ""}} {
    if {[auto_execok gnuplot] eq ""} {
        ::wearchar::fail gnuplot "not found; run 'make install'"
    }
    set data [file join $dir $cell.shift.dat]
    set lines {}
    set plots {}
    set block 0
    dict for {pin record} [dict get $aged arcs] {
        if {![dict exists $fresh arcs $pin]} continue
        set index_1 [dict get $record index_1]
        set index_2 [dict get $record index_2]
        foreach kind {cell_rise cell_fall} {
            set before [dict get $fresh arcs $pin tables $kind]
            set after [dict get $record tables $kind]
            foreach i [lsort -unique -integer [list 0 [expr {[llength $index_1] / 2}] [expr {[llength $index_1] - 1}]]] {
                lappend lines "# $pin $kind slew [lindex $index_1 $i]"
                foreach load $index_2 old [lindex $before $i] new [lindex $after $i] {
                    lappend lines [format "%.6g %.4f" $load [expr {($new - $old) * $time_unit / 1e-12}]]
                }
                lappend lines "" ""
                set style [expr {$kind eq "cell_rise" ? "lines" : "linespoints"}]
                lappend plots [format {'%s' index %d with %s title '%s %s slew %.4g'} \
                    $data $block $style [::wearchar::verify::arc_label $pin $record] $kind [lindex $index_1 $i]]
                incr block
            }
        }
    }
    if {!$block} {
        return ""
    }
    ::wearchar::write_file $data "[join $lines \n]\n"
    set png [file join $dir $cell.shift.png]
    set script [join [list \
        "set terminal png size 900,600 noenhanced" \
        "set output '$png'" \
        "set title '$cell, $corner: aged minus fresh delay'" \
        "set xlabel 'output load ($load_unit)'" \
        "set ylabel 'delay shift (ps)'" \
        "set logscale x" \
        "set key outside right" \
        "set grid" \
        "plot [join $plots {, }]"] \n]
    set path [file join $dir $cell.shift.gp]
    ::wearchar::write_file $path "$script\n"
    if {[catch {exec gnuplot $path 2>@1} message]} {
        ::wearchar::fail $path "gnuplot failed: $message"
    }
    return $png
}
