magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 800 48
rect 0 552 800
<< properties >>
string sensitive 0
<< end >>
