magic
tech sky130A
magscale 1 2
timestamp 1797752807
<< metal2 >>
rect -37 -28 -28 28
rect 28 -28 37 28
<< via2 >>
rect -28 -28 28 28
<< metal3 >>
rect -33 28 33 75
rect -33 -28 -28 28
rect 28 -28 33 28
rect -33 -75 33 -28
<< properties >>
string generator cells/leaf.tcl
string role via
<< end >>
