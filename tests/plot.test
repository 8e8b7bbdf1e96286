# ---------------------------------------------------------------------------
# plot.test : delay shift plots
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

proc state_with {rise fall} {
    dict create time_unit 1e-9 arcs [dict create A [dict create output Y \
        index_1 {0.01 0.1} index_2 {0.001 0.01 0.1} \
        tables [dict create cell_rise $rise cell_fall $fall]]]
}

test plot-1.1 {a plot and its data are written, the shift in ps} -setup {
    set dir [file join [::tcltest::temporaryDirectory] plot-[pid]]
    file mkdir $dir
} -body {
    set fresh [state_with {{0.1 0.2 0.3} {0.2 0.3 0.4}} {{0.1 0.1 0.1} {0.1 0.1 0.1}}]
    set aged [state_with {{0.11 0.22 0.33} {0.2 0.3 0.4}} {{0.1 0.1 0.1} {0.1 0.1 0.1}}]
    set png [::wearchar::plot::shift $dir cabin_end_hot_powerlaw cellname $fresh $aged 1e-9 pf]
    set data [::wearchar::read_file [file join $dir cellname.shift.dat]]
    list [file size $png] [lrange [split $data \n] 1 3]
} -cleanup {
    file delete -force $dir
} -match glob -result {[1-9]* {{0.001 10.0000} {0.01 20.0000} {0.1 30.0000}}}

test plot-1.2 {no arc in common gives no plot} -body {
    ::wearchar::plot::shift [::tcltest::temporaryDirectory] c cell \
        [dict create arcs {}] [state_with {{1 1 1} {1 1 1}} {{1 1 1} {1 1 1}}] 1e-9
} -result {}

cleanupTests
