magic
tech sky130A
magscale 1 2
timestamp 1797795237
<< nwell >>
rect 0 0 470 1600
<< pmoslvt >>
rect 62 150 462 1350
<< pdiff >>
rect 0 1311 62 1350
rect 0 1277 12 1311
rect 46 1277 62 1311
rect 0 1243 62 1277
rect 0 1209 12 1243
rect 46 1209 62 1243
rect 0 1175 62 1209
rect 0 1141 12 1175
rect 46 1141 62 1175
rect 0 1107 62 1141
rect 0 1073 12 1107
rect 46 1073 62 1107
rect 0 1039 62 1073
rect 0 1005 12 1039
rect 46 1005 62 1039
rect 0 971 62 1005
rect 0 937 12 971
rect 46 937 62 971
rect 0 903 62 937
rect 0 869 12 903
rect 46 869 62 903
rect 0 835 62 869
rect 0 801 12 835
rect 46 801 62 835
rect 0 767 62 801
rect 0 733 12 767
rect 46 733 62 767
rect 0 699 62 733
rect 0 665 12 699
rect 46 665 62 699
rect 0 631 62 665
rect 0 597 12 631
rect 46 597 62 631
rect 0 563 62 597
rect 0 529 12 563
rect 46 529 62 563
rect 0 495 62 529
rect 0 461 12 495
rect 46 461 62 495
rect 0 427 62 461
rect 0 393 12 427
rect 46 393 62 427
rect 0 359 62 393
rect 0 325 12 359
rect 46 325 62 359
rect 0 291 62 325
rect 0 257 12 291
rect 46 257 62 291
rect 0 223 62 257
rect 0 189 12 223
rect 46 189 62 223
rect 0 150 62 189
rect 462 150 470 1350
<< pdiffc >>
rect 12 1277 46 1311
rect 12 1209 46 1243
rect 12 1141 46 1175
rect 12 1073 46 1107
rect 12 1005 46 1039
rect 12 937 46 971
rect 12 869 46 903
rect 12 801 46 835
rect 12 733 46 767
rect 12 665 46 699
rect 12 597 46 631
rect 12 529 46 563
rect 12 461 46 495
rect 12 393 46 427
rect 12 325 46 359
rect 12 257 46 291
rect 12 189 46 223
<< nsubdiff >>
rect 0 1557 470 1564
rect 0 1523 48 1557
rect 82 1523 116 1557
rect 150 1523 184 1557
rect 218 1523 252 1557
rect 286 1523 320 1557
rect 354 1523 388 1557
rect 422 1523 470 1557
rect 0 1516 470 1523
rect 0 77 470 84
rect 0 43 48 77
rect 82 43 116 77
rect 150 43 184 77
rect 218 43 252 77
rect 286 43 320 77
rect 354 43 388 77
rect 422 43 470 77
rect 0 36 470 43
<< nsubdiffcont >>
rect 48 1523 82 1557
rect 116 1523 150 1557
rect 184 1523 218 1557
rect 252 1523 286 1557
rect 320 1523 354 1557
rect 388 1523 422 1557
rect 48 43 82 77
rect 116 43 150 77
rect 184 43 218 77
rect 252 43 286 77
rect 320 43 354 77
rect 388 43 422 77
<< poly >>
rect 62 1431 462 1447
rect 62 1397 245 1431
rect 279 1397 462 1431
rect 62 1350 462 1397
rect 62 124 462 150
<< polycont >>
rect 245 1397 279 1431
<< locali >>
rect 0 1523 38 1557
rect 82 1523 110 1557
rect 150 1523 182 1557
rect 218 1523 252 1557
rect 288 1523 320 1557
rect 360 1523 388 1557
rect 432 1523 470 1557
rect 12 1431 279 1447
rect 12 1397 245 1431
rect 12 1381 279 1397
rect 12 1311 46 1381
rect 12 1243 46 1273
rect 12 1175 46 1201
rect 12 1107 46 1129
rect 12 1039 46 1057
rect 12 971 46 985
rect 12 903 46 913
rect 12 835 46 841
rect 12 767 46 769
rect 12 731 46 733
rect 12 659 46 665
rect 12 587 46 597
rect 12 515 46 529
rect 12 443 46 461
rect 12 371 46 393
rect 12 299 46 325
rect 12 227 46 257
rect 12 173 46 189
rect 0 43 38 77
rect 82 43 110 77
rect 150 43 182 77
rect 218 43 252 77
rect 288 43 320 77
rect 360 43 388 77
rect 432 43 470 77
<< viali >>
rect 38 1523 48 1557
rect 48 1523 72 1557
rect 110 1523 116 1557
rect 116 1523 144 1557
rect 182 1523 184 1557
rect 184 1523 216 1557
rect 254 1523 286 1557
rect 286 1523 288 1557
rect 326 1523 354 1557
rect 354 1523 360 1557
rect 398 1523 422 1557
rect 422 1523 432 1557
rect 12 1277 46 1307
rect 12 1273 46 1277
rect 12 1209 46 1235
rect 12 1201 46 1209
rect 12 1141 46 1163
rect 12 1129 46 1141
rect 12 1073 46 1091
rect 12 1057 46 1073
rect 12 1005 46 1019
rect 12 985 46 1005
rect 12 937 46 947
rect 12 913 46 937
rect 12 869 46 875
rect 12 841 46 869
rect 12 801 46 803
rect 12 769 46 801
rect 12 699 46 731
rect 12 697 46 699
rect 12 631 46 659
rect 12 625 46 631
rect 12 563 46 587
rect 12 553 46 563
rect 12 495 46 515
rect 12 481 46 495
rect 12 427 46 443
rect 12 409 46 427
rect 12 359 46 371
rect 12 337 46 359
rect 12 291 46 299
rect 12 265 46 291
rect 12 223 46 227
rect 12 193 46 223
rect 38 43 48 77
rect 48 43 72 77
rect 110 43 116 77
rect 116 43 144 77
rect 182 43 184 77
rect 184 43 216 77
rect 254 43 286 77
rect 286 43 288 77
rect 326 43 354 77
rect 354 43 360 77
rect 398 43 422 77
rect 422 43 432 77
<< metal1 >>
rect 0 1557 470 1600
rect 0 1523 38 1557
rect 72 1523 110 1557
rect 144 1523 182 1557
rect 216 1523 254 1557
rect 288 1523 326 1557
rect 360 1523 398 1557
rect 432 1523 470 1557
rect 0 1480 470 1523
rect 6 1307 52 1480
rect 6 1273 12 1307
rect 46 1273 52 1307
rect 6 1235 52 1273
rect 6 1201 12 1235
rect 46 1201 52 1235
rect 6 1163 52 1201
rect 6 1129 12 1163
rect 46 1129 52 1163
rect 6 1091 52 1129
rect 6 1057 12 1091
rect 46 1057 52 1091
rect 6 1019 52 1057
rect 6 985 12 1019
rect 46 985 52 1019
rect 6 947 52 985
rect 6 913 12 947
rect 46 913 52 947
rect 6 875 52 913
rect 6 841 12 875
rect 46 841 52 875
rect 6 803 52 841
rect 6 769 12 803
rect 46 769 52 803
rect 6 731 52 769
rect 6 697 12 731
rect 46 697 52 731
rect 6 659 52 697
rect 6 625 12 659
rect 46 625 52 659
rect 6 587 52 625
rect 6 553 12 587
rect 46 553 52 587
rect 6 515 52 553
rect 6 481 12 515
rect 46 481 52 515
rect 6 443 52 481
rect 6 409 12 443
rect 46 409 52 443
rect 6 371 52 409
rect 6 337 12 371
rect 46 337 52 371
rect 6 299 52 337
rect 6 265 12 299
rect 46 265 52 299
rect 6 227 52 265
rect 6 193 12 227
rect 46 193 52 227
rect 6 120 52 193
rect 0 77 470 120
rect 0 43 38 77
rect 72 43 110 77
rect 144 43 182 77
rect 216 43 254 77
rect 288 43 326 77
rect 360 43 398 77
rect 432 43 470 77
rect 0 0 470 43
<< properties >>
string generator cells/leaf.tcl
string role dummy
<< end >>
