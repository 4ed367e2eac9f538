magic
tech sky130A
magscale 1 2
timestamp 1797756674
<< nmoslvt >>
rect 53 120 153 520
<< ndiff >>
rect 0 507 53 520
rect 0 473 6 507
rect 40 473 53 507
rect 0 439 53 473
rect 0 405 6 439
rect 40 405 53 439
rect 0 371 53 405
rect 0 337 6 371
rect 40 337 53 371
rect 0 303 53 337
rect 0 269 6 303
rect 40 269 53 303
rect 0 235 53 269
rect 0 201 6 235
rect 40 201 53 235
rect 0 167 53 201
rect 0 133 6 167
rect 40 133 53 167
rect 0 120 53 133
rect 153 120 160 520
<< ndiffc >>
rect 6 473 40 507
rect 6 405 40 439
rect 6 337 40 371
rect 6 269 40 303
rect 6 201 40 235
rect 6 133 40 167
<< poly >>
rect 53 601 153 617
rect 53 567 86 601
rect 120 567 153 601
rect 53 520 153 567
rect 53 94 153 120
<< polycont >>
rect 86 567 120 601
<< locali >>
rect 0 567 86 601
rect 120 567 160 601
rect 6 507 40 523
rect 6 439 40 447
rect 6 371 40 375
rect 6 265 40 269
rect 6 193 40 201
rect 6 117 40 133
rect 0 39 160 73
<< viali >>
rect 86 567 120 601
rect 6 473 40 481
rect 6 447 40 473
rect 6 405 40 409
rect 6 375 40 405
rect 6 303 40 337
rect 6 235 40 265
rect 6 231 40 235
rect 6 167 40 193
rect 6 159 40 167
<< metal1 >>
rect 0 601 160 607
rect 0 567 86 601
rect 120 567 160 601
rect 0 561 160 567
rect 0 481 46 525
rect 0 447 6 481
rect 40 447 46 481
rect 0 409 46 447
rect 0 375 6 409
rect 40 375 46 409
rect 0 337 46 375
rect 0 303 6 337
rect 40 303 46 337
rect 0 265 46 303
rect 0 231 6 265
rect 40 231 46 265
rect 0 193 46 231
rect 0 159 6 193
rect 40 159 46 193
rect 0 115 46 159
rect 0 33 160 79
<< properties >>
string generator cells/leaf.tcl
string role finger
<< end >>
