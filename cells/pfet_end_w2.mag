magic
tech sky130A
magscale 1 2
timestamp 1797752807
<< nwell >>
rect 0 0 50 640
<< pdiff >>
rect 0 507 50 520
rect 0 473 6 507
rect 40 473 50 507
rect 0 439 50 473
rect 0 405 6 439
rect 40 405 50 439
rect 0 371 50 405
rect 0 337 6 371
rect 40 337 50 371
rect 0 303 50 337
rect 0 269 6 303
rect 40 269 50 303
rect 0 235 50 269
rect 0 201 6 235
rect 40 201 50 235
rect 0 167 50 201
rect 0 133 6 167
rect 40 133 50 167
rect 0 120 50 133
<< pdiffc >>
rect 6 473 40 507
rect 6 405 40 439
rect 6 337 40 371
rect 6 269 40 303
rect 6 201 40 235
rect 6 133 40 167
<< locali >>
rect 0 567 50 601
rect 6 507 40 523
rect 6 439 40 447
rect 6 371 40 375
rect 6 265 40 269
rect 6 193 40 201
rect 6 117 40 133
rect 0 39 50 73
<< viali >>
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
rect 0 561 50 607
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
rect 0 33 50 79
<< properties >>
string generator cells/leaf.tcl
string role end
<< end >>
