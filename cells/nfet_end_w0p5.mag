magic
tech sky130A
magscale 1 2
timestamp 1797760900
<< ndiff >>
rect 0 187 50 220
rect 0 153 6 187
rect 40 153 50 187
rect 0 120 50 153
<< ndiffc >>
rect 6 153 40 187
<< locali >>
rect 0 267 50 301
rect 6 187 40 203
rect 6 137 40 153
rect 0 39 50 73
<< viali >>
rect 6 153 40 187
<< metal1 >>
rect 0 261 50 307
rect 0 187 46 225
rect 0 153 6 187
rect 40 153 46 187
rect 0 115 46 153
rect 0 33 50 79
<< properties >>
string generator cells/leaf.tcl
string role end
<< end >>
