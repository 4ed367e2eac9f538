magic
tech sky130A
magscale 1 2
timestamp 1797756674
<< nmoslvt >>
rect 62 120 162 520
<< ndiff >>
rect 0 507 62 520
rect 0 473 12 507
rect 46 473 62 507
rect 0 439 62 473
rect 0 405 12 439
rect 46 405 62 439
rect 0 371 62 405
rect 0 337 12 371
rect 46 337 62 371
rect 0 303 62 337
rect 0 269 12 303
rect 46 269 62 303
rect 0 235 62 269
rect 0 201 12 235
rect 46 201 62 235
rect 0 167 62 201
rect 0 133 12 167
rect 46 133 62 167
rect 0 120 62 133
rect 162 120 170 520
<< ndiffc >>
rect 12 473 46 507
rect 12 405 46 439
rect 12 337 46 371
rect 12 269 46 303
rect 12 201 46 235
rect 12 133 46 167
<< poly >>
rect 62 601 162 617
rect 62 567 95 601
rect 129 567 162 601
rect 62 520 162 567
rect 62 94 162 120
<< polycont >>
rect 95 567 129 601
<< locali >>
rect 12 601 129 617
rect 12 567 95 601
rect 12 551 129 567
rect 12 517 46 551
rect 12 445 46 473
rect 12 373 46 405
rect 12 303 46 337
rect 12 235 46 267
rect 12 167 46 195
rect 12 117 46 123
<< viali >>
rect 12 507 46 517
rect 12 483 46 507
rect 12 439 46 445
rect 12 411 46 439
rect 12 371 46 373
rect 12 339 46 371
rect 12 269 46 301
rect 12 267 46 269
rect 12 201 46 229
rect 12 195 46 201
rect 12 133 46 157
rect 12 123 46 133
<< metal1 >>
rect 6 517 52 640
rect 6 483 12 517
rect 46 483 52 517
rect 6 445 52 483
rect 6 411 12 445
rect 46 411 52 445
rect 6 373 52 411
rect 6 339 12 373
rect 46 339 52 373
rect 6 301 52 339
rect 6 267 12 301
rect 46 267 52 301
rect 6 229 52 267
rect 6 195 12 229
rect 46 195 52 229
rect 6 157 52 195
rect 6 123 12 157
rect 46 123 52 157
rect 6 0 52 123
<< properties >>
string generator cells/leaf.tcl
string role dummy
<< end >>
