# ---------------------------------------------------------------------------
# kit.tcl : kit files, kit netlists and kit Liberty lookup
# ---------------------------------------------------------------------------

namespace eval ::wearchar::kit {
    variable known {sky130_fd_sc_hd sg13g2_stdcell asap7}
    variable cache
    array set cache {}
}

# paths in kit files start from $PDK_ROOT or $FLOW_HOME
proc ::wearchar::kit::expand {path} {
    set map {}
    foreach name {PDK_ROOT FLOW_HOME} {
        if {[info exists ::env($name)]} {
            lappend map "\${$name}" $::env($name)
        } elseif {[string match "*\${$name}*" $path]} {
            ::wearchar::fail $name "environment variable not set, needed for $path"
        }
    }
    return [string map $map $path]
}

proc ::wearchar::kit::file_of {name} {
    file join $::wearchar::root kits $name.tcl
}

proc ::wearchar::kit::load {name} {
    variable known
    variable cache
    if {[info exists cache($name)]} {
        return $cache($name)
    }
    if {$name ni $known} {
        ::wearchar::usage kit "unknown kit '$name'; accepted: [join $known {, }]"
    }
    set path [file_of $name]
    if {![file exists $path]} {
        ::wearchar::not_built "kit $name"
    }
    set interp [interp create -safe]
    if {[catch {$interp eval [::wearchar::read_file $path]} message]} {
        interp delete $interp
        ::wearchar::fail $path "garbled kit file: $message"
    }
    set kit [dict create name $name dir [file join $::wearchar::root kits $name]]
    foreach key {models process netlist netlist_fixes pmos_models nmos_models
                 spiceinit power ground vdd liberty_typical liberty_scaling
                 library_name signoff_kit pdk_info pdk_parts} {
        if {![$interp eval [list info exists $key]]} {
            interp delete $interp
            ::wearchar::fail $path "kit file lacks '$key'"
        }
        dict set kit $key [$interp eval [list set $key]]
    }
    interp delete $interp
    foreach key {models netlist pdk_info} {
        dict set kit $key [expand [dict get $kit $key]]
    }
    foreach key {liberty_typical liberty_scaling} {
        dict set kit $key [lmap path [dict get $kit $key] {expand $path}]
    }
    set cache($name) $kit
    return $kit
}

# The kit's version as the PDK's install states it: node, open_pdks build
# and the commit of each part named, from its nodeinfo.json. A missing or
# garbled file, or a part it does not name, fails.
proc ::wearchar::kit::provenance {path parts} {
    package require json
    if {[catch {::json::json2dict [::wearchar::read_file $path]} info]} {
        ::wearchar::fail $path "PDK version file not readable as JSON: $info"
    }
    foreach key {node build} {
        if {![dict exists $info $key]} {
            ::wearchar::fail $path "PDK version file lacks '$key'"
        }
    }
    if {![dict exists $info build open_pdks]} {
        ::wearchar::fail $path "PDK version file lacks build open_pdks"
    }
    set commits {}
    foreach part $parts {
        set commit ""
        foreach group {stdcells primitive iocells memory other} {
            if {[dict exists $info $group $part]} {
                set commit [dict get $info $group $part]
            }
        }
        if {![regexp {^[0-9a-f]{12,40}$} $commit]} {
            ::wearchar::fail $path "PDK version file gives no commit for $part"
        }
        lappend commits "$part [string range $commit 0 11]"
    }
    return "[dict get $info node] open_pdks [dict get $info build open_pdks] ([join $commits {, }])"
}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

# Subcircuit of one cell: dict with ports and devices. Each device is
# {name nodes model params}, with continuation lines joined.
proc ::wearchar::kit::subckt {kit cell} {
    variable cache
    set path [dict get $kit netlist]
    set key netlist,$path
    if {![info exists cache($key)]} {
        set cache($key) [split_subckts [::wearchar::read_file $path]]
    }
    if {![dict exists $cache($key) $cell]} {
        ::wearchar::usage cell "'$cell' is not a cell of kit [dict get $kit name] (no subcircuit in $path)"
    }
    return [dict get $cache($key) $cell]
}

proc ::wearchar::kit::split_subckts {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result [dict create]
    set current ""
    foreach line $lines {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $trimmed]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            dict set result $current [dict create name $current ports $ports devices {}]
        } elseif {$head eq ".ends"} {
            set current ""
        } elseif {$current ne ""} {
            dict with result $current {
                lappend devices [parse_device $words]
            }
        }
    }
    return $result
}

# X and M devices: name, four nodes, model, parameters
proc ::wearchar::kit::parse_device {words} {
    set name [lindex $words 0]
    set nodes {}
    set params {}
    set model ""
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lappend params $word
        } else {
            lappend nodes $word
        }
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    return [dict create name $name nodes $nodes model $model params $params]
}

proc ::wearchar::kit::is_pmos {kit device} {
    expr {[dict get $device model] in [dict get $kit pmos_models]}
}

proc ::wearchar::kit::is_nmos {kit device} {
    expr {[dict get $device model] in [dict get $kit nmos_models]}
}

# ---------------------------------------------------------------------------
# Liberty lookup
# ---------------------------------------------------------------------------

# the kit's typical Liberty file that holds the cell; none or two is an error
proc ::wearchar::kit::liberty_of {kit cell} {
    set found {}
    foreach path [dict get $kit liberty_typical] {
        if {[::wearchar::liberty::has_cell $path $cell]} {
            lappend found $path
        }
    }
    if {[llength $found] == 0} {
        ::wearchar::usage cell "'$cell' is in no typical Liberty file of kit [dict get $kit name]"
    }
    if {[llength $found] > 1} {
        ::wearchar::fail $cell "found in more than one Liberty file: [join $found {, }]"
    }
    return [lindex $found 0]
}
