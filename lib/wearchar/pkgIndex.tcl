# ---------------------------------------------------------------------------
# pkgIndex.tcl : wearchar package index
# ---------------------------------------------------------------------------
package ifneeded wearchar 0.1 [list source [file join $dir wearchar.tcl]]
