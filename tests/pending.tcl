# ---------------------------------------------------------------------------
# pending.tcl : the pending list holds no accuracy gate
# ---------------------------------------------------------------------------
# Accuracy gates (signoff's arcs and reference, the project's unseen
# points, timed paths and kit median) may never be waived by a row. A
# left-out arc (arc:KIT/CORNER/CELL/PIN/OUTPUT) or left-out energy tables
# (power:KIT/CORNER/CELL/PIN/OUTPUT) are listed with their error and are
# not gate rows. Exit status 1 on a gate row or an unreadable list.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/pending.tcl PENDING_FILE"
    exit 1
}
set path [lindex $argv 0]
if {[catch {open $path} channel]} {
    puts stderr "pending: $path: $channel"
    exit 1
}
set text [read $channel]
close $channel

set gates {
    {^[^:]+:arcs(:|$)}      {signoff arcs}
    {^[^:]+:reference(:|$)} {signoff reference}
    {unseen}                {unseen points}
    {timed.?path}           {timed paths}
    {kit.?median}           {kit median}
}
set rows 0
set bad 0
set number 0
foreach line [split $text \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string match #* $line]} continue
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
        puts "pending: line $number has no reason: $line"
        incr bad
        continue
    }
    incr rows
    if {[string match arc:* $key]} continue
    foreach {pattern gate} $gates {
        if {[regexp -nocase $pattern $key]} {
            puts "pending: line $number waives an accuracy gate ($gate): $key"
            incr bad
        }
    }
}
puts "pending: $rows rows, $bad not allowed"
exit [expr {$bad > 0}]
