magic
tech sky130A
timestamp 1797752807
<< psubdiff >>
rect 18 42 42 60
rect 18 18 60 42
<< metal1 >>
rect 0 0 60 60
<< properties >>
string generator cells/leaf.tcl
string role corner
<< end >>
