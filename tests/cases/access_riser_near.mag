magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 1000 1000
<< metal3 >>
rect 167 125 233 275
rect 291 0 351 1000
<< properties >>
string access {a 1.000 1.000 top}
<< end >>
