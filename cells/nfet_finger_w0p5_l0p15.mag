magic
tech sky130A
magscale 1 2
timestamp 1797760900
<< nmoslvt >>
rect 58 120 88 220
<< ndiff >>
rect 0 187 58 220
rect 0 153 6 187
rect 40 153 58 187
rect 0 120 58 153
rect 88 120 100 220
<< ndiffc >>
rect 6 153 40 187
<< poly >>
rect 46 301 100 317
rect 46 267 56 301
rect 90 267 100 301
rect 46 251 100 267
rect 58 220 88 251
rect 58 94 88 120
<< polycont >>
rect 56 267 90 301
<< locali >>
rect 0 267 56 301
rect 90 267 100 301
rect 6 187 40 203
rect 6 137 40 153
rect 0 39 100 73
<< viali >>
rect 56 267 90 301
rect 6 153 40 187
<< metal1 >>
rect 0 301 100 307
rect 0 267 56 301
rect 90 267 100 301
rect 0 261 100 267
rect 0 187 46 225
rect 0 153 6 187
rect 40 153 46 187
rect 0 115 46 153
rect 0 33 100 79
<< properties >>
string generator cells/leaf.tcl
string role finger
<< end >>
