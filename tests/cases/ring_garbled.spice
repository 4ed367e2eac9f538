* a ring netlist with a line that is not SPICE
.subckt ring_garbled vss
vss joined to nothing
.ends
