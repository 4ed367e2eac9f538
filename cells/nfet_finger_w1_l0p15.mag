magic
tech sky130A
magscale 1 2
timestamp 1797752807
<< nmoslvt >>
rect 58 120 88 320
<< ndiff >>
rect 0 305 58 320
rect 0 271 6 305
rect 40 271 58 305
rect 0 237 58 271
rect 0 203 6 237
rect 40 203 58 237
rect 0 169 58 203
rect 0 135 6 169
rect 40 135 58 169
rect 0 120 58 135
rect 88 120 100 320
<< ndiffc >>
rect 6 271 40 305
rect 6 203 40 237
rect 6 135 40 169
<< poly >>
rect 46 401 100 417
rect 46 367 56 401
rect 90 367 100 401
rect 46 351 100 367
rect 58 320 88 351
rect 58 94 88 120
<< polycont >>
rect 56 367 90 401
<< locali >>
rect 0 367 56 401
rect 90 367 100 401
rect 6 309 40 321
rect 6 237 40 271
rect 6 169 40 203
rect 6 119 40 131
rect 0 39 100 73
<< viali >>
rect 56 367 90 401
rect 6 305 40 309
rect 6 275 40 305
rect 6 203 40 237
rect 6 135 40 165
rect 6 131 40 135
<< metal1 >>
rect 0 401 100 407
rect 0 367 56 401
rect 90 367 100 401
rect 0 361 100 367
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
rect 0 33 100 79
<< properties >>
string generator cells/leaf.tcl
string role finger
<< end >>
