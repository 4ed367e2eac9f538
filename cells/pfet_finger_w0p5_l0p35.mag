magic
tech sky130A
magscale 1 2
timestamp 1797760900
<< nwell >>
rect 0 0 130 340
<< pmoslvt >>
rect 53 120 123 220
<< pdiff >>
rect 0 187 53 220
rect 0 153 6 187
rect 40 153 53 187
rect 0 120 53 153
rect 123 120 130 220
<< pdiffc >>
rect 6 153 40 187
<< poly >>
rect 53 301 123 317
rect 53 267 71 301
rect 105 267 123 301
rect 53 220 123 267
rect 53 94 123 120
<< polycont >>
rect 71 267 105 301
<< locali >>
rect 0 267 71 301
rect 105 267 130 301
rect 6 187 40 203
rect 6 137 40 153
rect 0 39 130 73
<< viali >>
rect 71 267 105 301
rect 6 153 40 187
<< metal1 >>
rect 0 301 130 307
rect 0 267 71 301
rect 105 267 130 301
rect 0 261 130 267
rect 0 187 46 225
rect 0 153 6 187
rect 40 153 46 187
rect 0 115 46 153
rect 0 33 130 79
<< properties >>
string generator cells/leaf.tcl
string role finger
<< end >>
