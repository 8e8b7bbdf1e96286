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

test kit-1.3 {a cell missing from the kit's schematic fails by name} -constraints pdk -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    ::wearchar::kit::schematic $kit sky130_fd_sc_hd__nocell_1
} -returnCodes error -match glob -result {wearchar: cell: 'sky130_fd_sc_hd__nocell_1' is not a cell*}

test kit-1.9 {the sky130 kit is simulated from signoff's extraction, with its configuration} -constraints pdk -body {
    set kit [::wearchar::kit::load sky130_fd_sc_hd]
    list [dict get $kit netlist_source] [file exists [dict get $kit extract_config]] \
        [file tail [dict get $kit extract_config]]
} -result {extracted 1 extract.toml}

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
    set kit [dict create name sky130_fd_sc_hd netlist_source kit \
                 netlist [file join $::tests_dir cases no_such_netlist.spice]]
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

# kit file in a scratch root: the sky130 file with one line replaced
proc kit_with {pattern line} {
    set root [file join [::tcltest::temporaryDirectory] kitroot-[pid]]
    file mkdir [file join $root kits]
    set text [::wearchar::read_file [file join $::repo_root kits sky130_fd_sc_hd.tcl]]
    regsub -line $pattern $text $line text
    ::wearchar::write_file [file join $root kits sky130_fd_sc_hd.tcl] $text
    set ::wearchar::root $root
    array unset ::wearchar::kit::cache sky130_fd_sc_hd
    return $root
}

test kit-1.10 {a netlist source other than kit or extracted fails naming the file} -setup {
    set saved $::wearchar::root
    set root [kit_with {^set netlist_source .*$} {set netlist_source layout}]
} -body {
    ::wearchar::kit::load sky130_fd_sc_hd
} -cleanup {
    set ::wearchar::root $saved
    array unset ::wearchar::kit::cache sky130_fd_sc_hd
    file delete -force $root
} -returnCodes error -match glob -result {*sky130_fd_sc_hd.tcl: netlist_source 'layout' is not one of kit, extracted}

test kit-1.11 {an extracted kit without its extraction configuration fails naming the key} -setup {
    set saved $::wearchar::root
    set root [kit_with {^set extract_config .*$} {}]
} -body {
    ::wearchar::kit::load sky130_fd_sc_hd
} -cleanup {
    set ::wearchar::root $saved
    array unset ::wearchar::kit::cache sky130_fd_sc_hd
    file delete -force $root
} -returnCodes error -match glob -result {*sky130_fd_sc_hd.tcl: kit file lacks 'extract_config'}

# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

set work [scratch_work kit]
set inv sky130_fd_sc_hd__inv_1

# kit::extract with the stand-in signoff of one case folder first on PATH
proc extract_with {folder cells} {
    set path $::env(PATH)
    set ::env(PATH) [file join $::tests_dir cases $folder]:$path
    unset -nocomplain ::auto_execs(signoff)
    set failed [catch {::wearchar::kit::extract [::wearchar::kit::load sky130_fd_sc_hd] $cells} result options]
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(signoff)
    if {$failed} {
        return -options $options $result
    }
    return $result
}

test kit-2.1 {signoff extract writes inv_1 with the schematic's ports and capacitors} -constraints pdk -body {
    set texts [::wearchar::kit::extract [::wearchar::kit::load sky130_fd_sc_hd] [list $inv]]
    set subckt [dict get [::wearchar::kit::split_subckts [dict get $texts $inv]] $inv]
    set devices [dict get $subckt devices]
    list [dict keys $texts] [dict get $subckt ports] \
        [lsort [lmap device $devices {dict get $device model}]] \
        [expr {[llength [lsearch -all -inline -glob [lmap device $devices {dict get $device name}] C*]] > 0}] \
        [file exists [::wearchar::kit::netlist_file [::wearchar::kit::load sky130_fd_sc_hd] $inv]]
} -match glob -result [list $inv {A VGND VNB VPB VPWR Y} {*sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} 1 0]

test kit-2.2 {a cell the real signoff cannot extract fails by name with signoff's message} -constraints pdk -body {
    ::wearchar::kit::extract [::wearchar::kit::load sky130_fd_sc_hd] sky130_fd_sc_hd__nokit_1
} -returnCodes error -match glob -result {wearchar: sky130_fd_sc_hd__nokit_1: layout not extracted by signoff extract: *sky130_fd_sc_hd__nokit_1*}

test kit-2.3 {a stand-in signoff that extracts no layout fails naming each cell} -constraints pdk -body {
    list [catch {extract_with stand_in_signoff_no_layout [list $inv]} one] $one \
        [catch {extract_with stand_in_signoff_no_layout [list $inv sky130_fd_sc_hd__nand2_1]} two] $two
} -result [list 1 "wearchar: $inv: layout not extracted by signoff extract: stand-in for tests: no layout of $inv" \
               1 "wearchar: $inv, sky130_fd_sc_hd__nand2_1: layouts not extracted by signoff extract: $inv: stand-in for tests: no layout of $inv; sky130_fd_sc_hd__nand2_1: stand-in for tests: no layout of sky130_fd_sc_hd__nand2_1"]

test kit-2.4 {a signoff that fails without naming a cell fails with its status and last line} -constraints pdk -body {
    extract_with stand_in_signoff_exit1 [list $inv]
} -returnCodes error -result "wearchar: $inv: signoff extract ended with status 1: SIGNOFF PASS"

test kit-2.5 {a signoff that ends well but writes no netlist fails naming the cell} -constraints pdk -body {
    extract_with stand_in_signoff_writes_nothing [list $inv]
} -returnCodes error -match glob -result "wearchar: $inv: signoff extract wrote no netlist */runs/extract/netlists/$inv.spice"

test kit-2.6 {an extraction whose ports differ from the schematic's fails naming both} -constraints pdk -body {
    extract_with stand_in_signoff_other_ports [list $inv]
} -returnCodes error -match glob -result "wearchar: */runs/extract/netlists/$inv.spice: extraction ports (A Y) differ from the schematic's (A VGND VNB VPB VPWR Y)"

test kit-2.7 {no signoff on PATH fails naming it} -constraints pdk -body {
    extract_with no_such_folder [list $inv]
} -setup {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
} -cleanup {
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(signoff)
} -returnCodes error -result "wearchar: signoff: not found on PATH, needed to extract the layout of $inv"

file delete -force $work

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
