# ---------------------------------------------------------------------------
# stage.tcl : one stage of make check and its verdict
# ---------------------------------------------------------------------------

# Runs a stage's command with its output echoed and kept in a file, and
# returns its status (0 when it passed) and output. Any command that exits
# with an error fails. signoff passes only with a last line SIGNOFF PASS or
# SIGNOFF OPEN (every failure pending) as well.
proc run_stage {name command output {echo stdout}} {
    file mkdir [file dirname $output]
    set status [catch {exec {*}$command |& tee $output >@$echo} message]
    set channel [open $output]
    set text [read $channel]
    close $channel

    if {$name eq "signoff"} {
        set last [lindex [split [string trim $text] \n] end]
        if {![string match "SIGNOFF PASS*" $last] && ![string match "SIGNOFF OPEN*" $last]} {
            set status 1
        }
    }
    list $status $text
}
