This is a netlist, not a library.
.subckt inv A Y
.ends
