magic
tech sky130A
magscale 1 2
timestamp 1797756674
<< xpolycontact >>
rect 51 1444 189 1880
rect 51 0 189 436
<< ppolyres >>
rect 51 436 189 1444
<< viali >>
rect 67 1462 173 1862
rect 67 18 173 418
<< metal1 >>
rect 59 1862 181 1874
rect 59 1462 67 1862
rect 173 1462 181 1862
rect 59 1450 181 1462
rect 59 418 181 430
rect 59 18 67 418
rect 173 18 181 418
rect 59 6 181 18
<< properties >>
string generator cells/leaf.tcl
string role resistor
<< end >>
