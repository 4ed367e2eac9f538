magic
tech sky130A
magscale 1 2
timestamp 1797760900
<< nmoslvt >>
rect 65 140 265 540
<< ndiff >>
rect 0 527 65 540
rect 0 493 20 527
rect 54 493 65 527
rect 0 459 65 493
rect 0 425 20 459
rect 54 425 65 459
rect 0 391 65 425
rect 0 357 20 391
rect 54 357 65 391
rect 0 323 65 357
rect 0 289 20 323
rect 54 289 65 323
rect 0 255 65 289
rect 0 221 20 255
rect 54 221 65 255
rect 0 187 65 221
rect 0 153 20 187
rect 54 153 65 187
rect 0 140 65 153
rect 265 527 330 540
rect 265 493 276 527
rect 310 493 330 527
rect 265 459 330 493
rect 265 425 276 459
rect 310 425 330 459
rect 265 391 330 425
rect 265 357 276 391
rect 310 357 330 391
rect 265 323 330 357
rect 265 289 276 323
rect 310 289 330 323
rect 265 255 330 289
rect 265 221 276 255
rect 310 221 330 255
rect 265 187 330 221
rect 265 153 276 187
rect 310 153 330 187
rect 265 140 330 153
<< ndiffc >>
rect 20 493 54 527
rect 20 425 54 459
rect 20 357 54 391
rect 20 289 54 323
rect 20 221 54 255
rect 20 153 54 187
rect 276 493 310 527
rect 276 425 310 459
rect 276 357 310 391
rect 276 289 310 323
rect 276 221 310 255
rect 276 153 310 187
<< psubdiff >>
rect 0 77 330 84
rect 0 43 46 77
rect 80 43 114 77
rect 148 43 182 77
rect 216 43 250 77
rect 284 43 330 77
rect 0 36 330 43
<< psubdiffcont >>
rect 46 43 80 77
rect 114 43 148 77
rect 182 43 216 77
rect 250 43 284 77
<< poly >>
rect 65 621 265 637
rect 65 587 80 621
rect 114 587 148 621
rect 182 587 216 621
rect 250 587 265 621
rect 65 540 265 587
rect 65 114 265 140
<< polycont >>
rect 80 587 114 621
rect 148 587 182 621
rect 216 587 250 621
<< locali >>
rect 59 587 76 621
rect 114 587 148 621
rect 182 587 216 621
rect 254 587 271 621
rect 20 532 54 543
rect 20 460 54 493
rect 20 391 54 425
rect 20 323 54 354
rect 20 255 54 282
rect 20 187 54 210
rect 20 137 54 138
rect 276 532 310 543
rect 276 460 310 493
rect 276 391 310 425
rect 276 323 310 354
rect 276 255 310 282
rect 276 187 310 210
rect 276 137 310 138
rect 0 43 40 77
rect 80 43 112 77
rect 148 43 182 77
rect 218 43 250 77
rect 290 43 330 77
<< viali >>
rect 76 587 80 621
rect 80 587 110 621
rect 148 587 182 621
rect 220 587 250 621
rect 250 587 254 621
rect 20 527 54 532
rect 20 498 54 527
rect 20 459 54 460
rect 20 426 54 459
rect 20 357 54 388
rect 20 354 54 357
rect 20 289 54 316
rect 20 282 54 289
rect 20 221 54 244
rect 20 210 54 221
rect 20 153 54 172
rect 20 138 54 153
rect 276 527 310 532
rect 276 498 310 527
rect 276 459 310 460
rect 276 426 310 459
rect 276 357 310 388
rect 276 354 310 357
rect 276 289 310 316
rect 276 282 310 289
rect 276 221 310 244
rect 276 210 310 221
rect 276 153 310 172
rect 276 138 310 153
rect 40 43 46 77
rect 46 43 74 77
rect 112 43 114 77
rect 114 43 146 77
rect 184 43 216 77
rect 216 43 218 77
rect 256 43 284 77
rect 284 43 290 77
<< metal1 >>
rect 0 621 330 690
rect 0 587 76 621
rect 110 587 148 621
rect 182 587 220 621
rect 254 587 330 621
rect 0 581 330 587
rect 0 532 60 545
rect 0 498 20 532
rect 54 498 60 532
rect 0 460 60 498
rect 0 426 20 460
rect 54 426 60 460
rect 0 388 60 426
rect 0 354 20 388
rect 54 354 60 388
rect 0 316 60 354
rect 0 282 20 316
rect 54 282 60 316
rect 0 244 60 282
rect 0 210 20 244
rect 54 210 60 244
rect 0 172 60 210
rect 0 138 20 172
rect 54 138 60 172
rect 0 120 60 138
rect 270 532 330 545
rect 270 498 276 532
rect 310 498 330 532
rect 270 460 330 498
rect 270 426 276 460
rect 310 426 330 460
rect 270 388 330 426
rect 270 354 276 388
rect 310 354 330 388
rect 270 316 330 354
rect 270 282 276 316
rect 310 282 330 316
rect 270 244 330 282
rect 270 210 276 244
rect 310 210 330 244
rect 270 172 330 210
rect 270 138 276 172
rect 310 138 330 172
rect 270 120 330 138
rect 0 77 330 120
rect 0 43 40 77
rect 74 43 112 77
rect 146 43 184 77
rect 218 43 256 77
rect 290 43 330 77
rect 0 0 330 43
<< labels >>
rlabel metal1 165 60 165 60 0 vss
port 2 nsew
rlabel metal1 165 636 165 636 0 vdd
port 1 nsew
<< properties >>
string generator cells/leaf.tcl
string role decap
<< end >>
