magic
tech sky130A
magscale 1 2
timestamp 1797756674
<< nmoslvt >>
rect 53 120 153 320
<< ndiff >>
rect 0 305 53 320
rect 0 271 6 305
rect 40 271 53 305
rect 0 237 53 271
rect 0 203 6 237
rect 40 203 53 237
rect 0 169 53 203
rect 0 135 6 169
rect 40 135 53 169
rect 0 120 53 135
rect 153 120 160 320
<< ndiffc >>
rect 6 271 40 305
rect 6 203 40 237
rect 6 135 40 169
<< poly >>
rect 53 401 153 417
rect 53 367 86 401
rect 120 367 153 401
rect 53 320 153 367
rect 53 94 153 120
<< polycont >>
rect 86 367 120 401
<< locali >>
rect 0 367 86 401
rect 120 367 160 401
rect 6 309 40 321
rect 6 237 40 271
rect 6 169 40 203
rect 6 119 40 131
rect 0 39 160 73
<< viali >>
rect 86 367 120 401
rect 6 305 40 309
rect 6 275 40 305
rect 6 203 40 237
rect 6 135 40 165
rect 6 131 40 135
<< metal1 >>
rect 0 401 160 407
rect 0 367 86 401
rect 120 367 160 401
rect 0 361 160 367
rect 0 309 46 325
rect 0 275 6 309
rect 40 275 46 309
rect 0 237 46 275
rect 0 203 6 237
rect 40 203 46 237
rect 0 165 46 203
rect 0 131 6 165
rect 40 131 46 165
rect 0 115 46 131
rect 0 33 160 79
<< properties >>
string generator cells/leaf.tcl
string role finger
<< end >>
