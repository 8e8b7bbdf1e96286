# ---------------------------------------------------------------------------
# kit.tcl : kit files, kit netlists and kit Liberty lookup
# ---------------------------------------------------------------------------

namespace eval ::wearchar::kit {
    variable known {sky130_fd_sc_hd sg13g2_stdcell asap7}
    # kit: the kit's own netlist file; extracted: signoff extract of the layout
    variable sources {kit extracted}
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
    set keys {models process netlist netlist_fixes netlist_source pmos_models nmos_models
              spiceinit power ground vdd liberty_typical liberty_scaling
              library_name signoff_kit pdk_info pdk_parts}
    if {[$interp eval {info exists netlist_source}]
        && [$interp eval {set netlist_source}] eq "extracted"} {
        lappend keys extract_config
    }
    foreach key $keys {
        if {![$interp eval [list info exists $key]]} {
            interp delete $interp
            ::wearchar::fail $path "kit file lacks '$key'"
        }
        dict set kit $key [$interp eval [list set $key]]
    }
    interp delete $interp
    variable sources
    if {[dict get $kit netlist_source] ni $sources} {
        ::wearchar::fail $path "netlist_source '[dict get $kit netlist_source]' is not one of [join $sources {, }]"
    }
    foreach key {models netlist pdk_info} {
        dict set kit $key [expand [dict get $kit $key]]
    }
    if {[dict exists $kit extract_config]} {
        dict set kit extract_config [file join $::wearchar::root [dict get $kit extract_config]]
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

# File that holds the subcircuit of one cell: the kit's netlist, or the
# cell's extraction in the work area
proc ::wearchar::kit::netlist_file {kit cell} {
    if {[dict get $kit netlist_source] eq "kit"} {
        return [dict get $kit netlist]
    }
    file join [::wearchar::work] extracted $cell.spice
}

# Where the simulated netlists come from, as library comments say it
proc ::wearchar::kit::netlist_phrase {kit} {
    if {[dict get $kit netlist_source] eq "extracted"} {
        return "the C-only extraction of the kit's layout by signoff extract"
    }
    return "the kit netlists"
}

# Subcircuit of one cell: dict with ports and devices. Each device is
# {name nodes model params}, with continuation lines joined. An extraction
# is read again at every call, because a later 'cells' may write it anew.
proc ::wearchar::kit::subckt {kit cell} {
    variable cache
    if {[dict get $kit netlist_source] eq "kit"} {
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

    set path [netlist_file $kit $cell]
    if {![file exists $path]} {
        ::wearchar::fail $cell "no extraction in [file dirname $path]; run '[::wearchar::command_line cells $cell]' first"
    }
    set cells [split_subckts [::wearchar::read_file $path]]
    if {![dict exists $cells $cell]} {
        ::wearchar::fail $path "holds no subcircuit $cell"
    }
    return [dict get $cells $cell]
}

# The kit's own subcircuit of a cell, whatever the netlist source: it
# names the kit's cells and their port order
proc ::wearchar::kit::schematic {kit cell} {
    subckt [dict replace $kit netlist_source kit] $cell
}

# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

# C-only extraction of each cell's layout by signoff extract, in the run
# folder. Returns cell -> netlist text, which the caller writes to the
# work area. Each netlist must hold the cell with the schematic's ports in
# the schematic's order. A cell that signoff cannot extract fails by name
# with signoff's message.
proc ::wearchar::kit::extract {kit cells} {
    if {[auto_execok signoff] eq ""} {
        ::wearchar::fail signoff "not found on PATH, needed to extract the layout of [join $cells {, }]"
    }
    set config [dict get $kit extract_config]
    if {![file readable $config]} {
        ::wearchar::fail $config "extraction configuration of kit [dict get $kit name] not found or not readable"
    }
    set dir [file join [::wearchar::runs] extract]
    set written [file join $dir netlists]
    file delete -force $written
    file mkdir $written
    ::wearchar::progress "extracting the layout of [join $cells {, }] with signoff extract in $dir"
    lassign [::wearchar::run_tool [join $cells {, }] signoff signoff extract $config -j 1 \
                 --to $written --out [file join $dir log] {*}$cells] status output
    regsub {\n?child process exited abnormally$} [string trim $output] {} output

    # signoff names each cell it could not extract on a FAIL line
    set failed {}
    foreach line [split $output \n] {
        if {[regexp {^FAIL\s+(\S+?):\s+(.*)$} [string trim $line] -> cell message]} {
            lappend failed $cell $message
        }
    }
    if {[dict size $failed] == 1} {
        dict for {cell message} $failed {
            ::wearchar::fail $cell "layout not extracted by signoff extract: $message"
        }
    }
    if {[dict size $failed]} {
        set lines {}
        dict for {cell message} $failed {
            lappend lines "$cell: $message"
        }
        ::wearchar::fail [join [dict keys $failed] {, }] "layouts not extracted by signoff extract: [join $lines {; }]"
    }
    if {$status} {
        set last [lindex [split [string trim $output] \n] end]
        ::wearchar::fail [join $cells {, }] "signoff extract ended with status $status: $last"
    }

    set texts [dict create]
    foreach cell $cells {
        set path [file join $written $cell.spice]
        if {![file exists $path]} {
            ::wearchar::fail $cell "signoff extract wrote no netlist $path"
        }
        set text [::wearchar::read_file $path]
        set found [split_subckts $text]
        if {![dict exists $found $cell]} {
            ::wearchar::fail $path "extraction holds no subcircuit $cell"
        }
        set ports [dict get $found $cell ports]
        set expected [dict get [schematic $kit $cell] ports]
        if {$ports ne $expected} {
            ::wearchar::fail $path "extraction ports ([join $ports { }]) differ from the schematic's ([join $expected { }])"
        }
        dict set texts $cell $text
    }

    return $texts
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

# X and M devices: name, nodes, model, parameters. Capacitors and
# resistors: name, two nodes, value or model, parameters.
proc ::wearchar::kit::parse_device {words} {
    set name [lindex $words 0]
    set nodes {}
    set params {}
    set model ""
    if {[string match -nocase {[cr]*} $name]} {
        return [dict create name $name nodes [lrange $words 1 2] model [lindex $words 3] \
                    params [lrange $words 4 end]]
    }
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

# What a device's terminal at one index is: gate, diffusion or bulk of a
# transistor, a capacitor plate, or other (resistors, subcircuits)
proc ::wearchar::kit::terminal {kit device index} {
    if {[is_pmos $kit $device] || [is_nmos $kit $device]} {
        if {$index > 3} {
            return other
        }
        return [lindex {diffusion gate diffusion bulk} $index]
    }
    if {[string match -nocase c* [dict get $device name]]} {
        return capacitor
    }
    return other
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
