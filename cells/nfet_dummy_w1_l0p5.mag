magic
tech sky130A
magscale 1 2
timestamp 1797756674
<< nmoslvt >>
rect 62 120 162 320
<< ndiff >>
rect 0 305 62 320
rect 0 271 12 305
rect 46 271 62 305
rect 0 237 62 271
rect 0 203 12 237
rect 46 203 62 237
rect 0 169 62 203
rect 0 135 12 169
rect 46 135 62 169
rect 0 120 62 135
rect 162 120 170 320
<< ndiffc >>
rect 12 271 46 305
rect 12 203 46 237
rect 12 135 46 169
<< poly >>
rect 62 401 162 417
rect 62 367 95 401
rect 129 367 162 401
rect 62 320 162 367
rect 62 94 162 120
<< polycont >>
rect 95 367 129 401
<< locali >>
rect 12 401 129 417
rect 12 367 95 401
rect 12 351 129 367
rect 12 309 46 351
rect 12 237 46 271
rect 12 169 46 203
rect 12 119 46 131
<< viali >>
rect 12 305 46 309
rect 12 275 46 305
rect 12 203 46 237
rect 12 135 46 165
rect 12 131 46 135
<< metal1 >>
rect 6 309 52 440
rect 6 275 12 309
rect 46 275 52 309
rect 6 237 52 275
rect 6 203 12 237
rect 46 203 52 237
rect 6 165 52 203
rect 6 131 12 165
rect 46 131 52 165
rect 6 0 52 131
<< properties >>
string generator cells/leaf.tcl
string role dummy
<< end >>
