magic
tech sky130A
magscale 1 2
timestamp 1797752807
<< psubdiff >>
rect 0 77 100 84
rect 0 43 33 77
rect 67 43 100 77
rect 0 36 100 43
<< psubdiffcont >>
rect 33 43 67 77
<< locali >>
rect 0 43 33 77
rect 67 43 100 77
<< viali >>
rect 33 43 67 77
<< metal1 >>
rect 0 77 100 120
rect 0 43 33 77
rect 67 43 100 77
rect 0 0 100 43
<< properties >>
string generator cells/leaf.tcl
string role tap
<< end >>
