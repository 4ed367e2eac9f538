magic
tech sky130A
magscale 1 2
timestamp 1797795237
<< xpolycontact >>
rect 55 2484 125 2920
rect 55 0 125 436
<< ppolyres >>
rect 55 436 125 2484
<< viali >>
rect 73 2502 107 2902
rect 73 18 107 418
<< metal1 >>
rect 63 2902 117 2914
rect 63 2502 73 2902
rect 107 2502 117 2902
rect 63 2490 117 2502
rect 63 418 117 430
rect 63 18 73 418
rect 107 18 117 418
rect 63 6 117 18
<< properties >>
string generator cells/leaf.tcl
string role resistor
<< end >>
