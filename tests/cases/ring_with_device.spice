* a ring netlist with a stray device
.subckt ring_with_device vss
XD0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
.ends
