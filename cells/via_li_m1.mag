magic
tech sky130A
magscale 1 2
timestamp 1797752807
<< locali >>
rect -17 17 17 33
rect -17 -33 17 -17
<< viali >>
rect -17 -17 17 17
<< metal1 >>
rect -23 17 23 37
rect -23 -17 -17 17
rect 17 -17 23 17
rect -23 -37 23 -17
<< properties >>
string generator cells/leaf.tcl
string role via
<< end >>
