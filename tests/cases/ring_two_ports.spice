* a ring netlist whose taps form two nets
.subckt ring_two_ports vss vss_1
.ends
