# ---------------------------------------------------------------------------
# kit.test : kit files and kit netlists
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

test kit-1.1 {an unknown kit name fails and names the argument} -body {
    ::wearchar::kit::load nokit
} -returnCodes error -match glob -result {wearchar: kit: unknown kit 'nokit'*}

test kit-1.2 {sky130 kit file loads with expanded paths} -constraints pdk -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    list [file exists [dict get $kit models]] [dict get $kit vdd] [dict get $kit power]
} -result {1 1.80 {VPWR VPB}}

test kit-1.3 {a cell missing from the kit netlist fails by name} -constraints pdk -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    ::wearchar::kit::subckt $kit sky130_fd_sc_hd__nocell_1
} -returnCodes error -match glob -result {wearchar: cell: 'sky130_fd_sc_hd__nocell_1' is not a cell*}

test kit-1.4 {continuation lines and ports of a subcircuit} -body {
    set cells [::wearchar::kit::split_subckts ".subckt c1 A Y VDD VSS\nX0 Y A VDD VDD pch\n+ w=1u l=0.15u\n.ends\n"]
    set cell [dict get $cells c1]
    list [dict get $cell ports] [dict get [lindex [dict get $cell devices] 0] params]
} -result {{A Y VDD VSS} {w=1u l=0.15u}}

test kit-1.7 {a cell found in two named Liberty files is an error} -constraints pdk -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    set file [lindex [dict get $kit liberty_typical] 0]
    set copy [file join [::tcltest::temporaryDirectory] kit-copy-[pid].lib]
    file copy -force $file $copy
    dict set kit liberty_typical [list $file $copy]
    ::wearchar::kit::liberty_of $kit sky130_fd_sc_hd__inv_1
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {wearchar: sky130_fd_sc_hd__inv_1: found in more than one Liberty file:*}

test kit-1.8 {a cell found in no named Liberty file is an error} -constraints pdk -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    ::wearchar::kit::liberty_of $kit sky130_fd_sc_hd__nocell_1
} -returnCodes error -match glob -result {wearchar: cell: 'sky130_fd_sc_hd__nocell_1' is in no typical Liberty file*}

test kit-1.5 {a missing kit netlist fails naming the file} -body {
    set kit [dict create name sky130_fd_sc_hd netlist [file join $::tests_dir cases no_such_netlist.spice]]
    ::wearchar::kit::subckt $kit sky130_fd_sc_hd__inv_1
} -returnCodes error -match glob -result {wearchar: */no_such_netlist.spice: file not found or not readable}

test kit-1.6 {a garbled kit file fails naming the file} -setup {
    set saved $::wearchar::root
    set root [file join [::tcltest::temporaryDirectory] kitroot-[pid]]
    file mkdir [file join $root kits]
    set channel [open [file join $root kits sky130_fd_sc_hd.tcl] w]
    puts $channel "set models \{unclosed"
    close $channel
    set ::wearchar::root $root
    array unset ::wearchar::kit::cache sky130_fd_sc_hd
} -body {
    ::wearchar::kit::load sky130_fd_sc_hd
} -cleanup {
    set ::wearchar::root $saved
    array unset ::wearchar::kit::cache sky130_fd_sc_hd
    file delete -force $root
} -returnCodes error -match glob -result {*sky130_fd_sc_hd.tcl: garbled kit file*}

# ---------------------------------------------------------------------------
# Kit and tool versions named in every library
# ---------------------------------------------------------------------------

test kit-9.1 {the PDK version: node, open_pdks build and a short commit per part} -body {
    ::wearchar::kit::provenance [file join $::tests_dir cases nodeinfo_good.json] {sky130_fd_sc_hd sky130_fd_pr}
} -result {sky130A open_pdks 1.0.493 (sky130_fd_sc_hd 2a8fc299668d, sky130_fd_pr afc63d29f811)}

test kit-9.2 {a part the version file does not name fails naming it} -body {
    ::wearchar::kit::provenance [file join $::tests_dir cases nodeinfo_no_part.json] {sky130_fd_sc_hd sky130_fd_pr}
} -returnCodes error -match glob -result {wearchar: *nodeinfo_no_part.json: PDK version file gives no commit for sky130_fd_pr}

test kit-9.3 {a garbled version file fails} -body {
    ::wearchar::kit::provenance [file join $::tests_dir cases nodeinfo_garbled.json] {sky130_fd_sc_hd}
} -returnCodes error -match glob -result {wearchar: *nodeinfo_garbled.json: PDK version file not readable as JSON*}

test kit-9.4 {a missing version file fails} -body {
    ::wearchar::kit::provenance [file join $::tests_dir cases nokit_nodeinfo.json] {sky130_fd_sc_hd}
} -returnCodes error -match glob -result {wearchar: *nokit_nodeinfo.json: file not found or not readable}

test kit-9.5 {the ngspice version from its banner; a banner without one fails} -body {
    list [::wearchar::lib::ngspice_version "******\n** ngspice-45 : Circuit level simulation program\n"] \
         [catch {::wearchar::lib::ngspice_version "** some other simulator 45\n"} message] $message
} -result {ngspice-45 1 {wearchar: ngspice: 'ngspice -v' names no version}}

test kit-9.6 {the installed kit names its version} -constraints pdk -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    ::wearchar::kit::provenance [dict get $kit pdk_info] [dict get $kit pdk_parts]
} -match glob -result {sky130A open_pdks * (sky130_fd_sc_hd *, sky130_fd_pr *)}

cleanupTests
