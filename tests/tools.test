# ---------------------------------------------------------------------------
# tools.test : time limit and exit status of external tool runs
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::tests_dir stage.tcl]

set work  [scratch_work tools]
set cases [file join $::tests_dir cases]

# the environment's limit for one test, restored after it
proc with_limit {value script} {
    set saved [array get ::env WEARCHAR_TOOL_LIMIT]
    if {$value eq ""} {
        unset -nocomplain ::env(WEARCHAR_TOOL_LIMIT)
    } else {
        set ::env(WEARCHAR_TOOL_LIMIT) $value
    }
    try {
        uplevel 1 $script
    } finally {
        unset -nocomplain ::env(WEARCHAR_TOOL_LIMIT)
        array set ::env $saved
    }
}

# a stage's status, its output kept in the work area and not echoed
proc stage_status {name command} {
    set null [open /dev/null w]
    try {
        lindex [run_stage $name $command [file join $::work $name.out] $null] 0
    } finally {
        close $null
    }
}

# ---------------------------------------------------------------------------
# Time limit
# ---------------------------------------------------------------------------

test tools-1.1 {the limit is 900 s unless the environment sets it} -body {
    list [with_limit "" {::wearchar::tool_limit}] [with_limit 5 {::wearchar::tool_limit}]
} -result {900 5}

test tools-1.2 {a limit that is zero, negative, fractional or not a number fails, naming the variable} -body {
    lmap value {0 -3 1.5 soon} {
        catch {with_limit $value {::wearchar::tool_limit}} message
        set message
    }
} -result {{wearchar: WEARCHAR_TOOL_LIMIT: must be a whole number of seconds above zero, not '0'} {wearchar: WEARCHAR_TOOL_LIMIT: must be a whole number of seconds above zero, not '-3'} {wearchar: WEARCHAR_TOOL_LIMIT: must be a whole number of seconds above zero, not '1.5'} {wearchar: WEARCHAR_TOOL_LIMIT: must be a whole number of seconds above zero, not 'soon'}}

test tools-1.3 {a run inside the limit gives its status and output} -body {
    with_limit 3 {::wearchar::run_tool item sh sh -c {sleep 1; echo done; exit 2}}
} -result {2 {done
child process exited abnormally}}

test tools-1.4 {a run past the limit fails, naming the tool, the item and the limit} -body {
    with_limit 1 {::wearchar::run_tool item sleep sleep 3}
} -returnCodes error -result {wearchar: item: sleep did not finish within 1 s}

test tools-1.5 {a run ended by a signal fails, naming the signal} -body {
    ::wearchar::run_tool item sh sh -c {kill -SEGV $$}
} -returnCodes error -result {wearchar: item: sh was killed by SIGSEGV (segmentation violation)}

# ---------------------------------------------------------------------------
# Stage verdicts of make check
# ---------------------------------------------------------------------------

test tools-2.1 {a signoff that prints SIGNOFF PASS last and exits 1 fails its stage} -body {
    stage_status signoff [list [file join $cases stand_in_signoff_exit1 signoff] run signoff/sky130.toml]
} -result 1

test tools-2.2 {signoff passes with SIGNOFF PASS or SIGNOFF OPEN last and status 0, and fails otherwise} -body {
    lmap script {
        {echo "SIGNOFF PASS"}
        {echo "SIGNOFF OPEN (2 pending)"}
        {echo "SIGNOFF FAIL"}
        {echo "SIGNOFF PASS"; echo "one more line"}
        {true}
    } {
        stage_status signoff [list sh -c $script]
    }
} -result {0 0 1 1 1}

test tools-2.3 {any other stage goes by its exit status alone} -body {
    list [stage_status cells [list sh -c {echo "SIGNOFF FAIL"}]] [stage_status cells [list sh -c {echo "SIGNOFF PASS"; exit 1}]]
} -result {0 1}

file delete -force $work
cleanupTests
