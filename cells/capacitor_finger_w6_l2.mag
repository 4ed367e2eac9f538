magic
tech sky130A
magscale 1 2
timestamp 1797795335
<< nwell >>
rect 0 0 460 1600
<< pmoslvt >>
rect 53 150 453 1350
<< pdiff >>
rect 0 1311 53 1350
rect 0 1277 6 1311
rect 40 1277 53 1311
rect 0 1243 53 1277
rect 0 1209 6 1243
rect 40 1209 53 1243
rect 0 1175 53 1209
rect 0 1141 6 1175
rect 40 1141 53 1175
rect 0 1107 53 1141
rect 0 1073 6 1107
rect 40 1073 53 1107
rect 0 1039 53 1073
rect 0 1005 6 1039
rect 40 1005 53 1039
rect 0 971 53 1005
rect 0 937 6 971
rect 40 937 53 971
rect 0 903 53 937
rect 0 869 6 903
rect 40 869 53 903
rect 0 835 53 869
rect 0 801 6 835
rect 40 801 53 835
rect 0 767 53 801
rect 0 733 6 767
rect 40 733 53 767
rect 0 699 53 733
rect 0 665 6 699
rect 40 665 53 699
rect 0 631 53 665
rect 0 597 6 631
rect 40 597 53 631
rect 0 563 53 597
rect 0 529 6 563
rect 40 529 53 563
rect 0 495 53 529
rect 0 461 6 495
rect 40 461 53 495
rect 0 427 53 461
rect 0 393 6 427
rect 40 393 53 427
rect 0 359 53 393
rect 0 325 6 359
rect 40 325 53 359
rect 0 291 53 325
rect 0 257 6 291
rect 40 257 53 291
rect 0 223 53 257
rect 0 189 6 223
rect 40 189 53 223
rect 0 150 53 189
rect 453 150 460 1350
<< pdiffc >>
rect 6 1277 40 1311
rect 6 1209 40 1243
rect 6 1141 40 1175
rect 6 1073 40 1107
rect 6 1005 40 1039
rect 6 937 40 971
rect 6 869 40 903
rect 6 801 40 835
rect 6 733 40 767
rect 6 665 40 699
rect 6 597 40 631
rect 6 529 40 563
rect 6 461 40 495
rect 6 393 40 427
rect 6 325 40 359
rect 6 257 40 291
rect 6 189 40 223
<< nsubdiff >>
rect 0 1557 460 1564
rect 0 1523 43 1557
rect 77 1523 111 1557
rect 145 1523 179 1557
rect 213 1523 247 1557
rect 281 1523 315 1557
rect 349 1523 383 1557
rect 417 1523 460 1557
rect 0 1516 460 1523
rect 0 77 460 84
rect 0 43 43 77
rect 77 43 111 77
rect 145 43 179 77
rect 213 43 247 77
rect 281 43 315 77
rect 349 43 383 77
rect 417 43 460 77
rect 0 36 460 43
<< nsubdiffcont >>
rect 43 1523 77 1557
rect 111 1523 145 1557
rect 179 1523 213 1557
rect 247 1523 281 1557
rect 315 1523 349 1557
rect 383 1523 417 1557
rect 43 43 77 77
rect 111 43 145 77
rect 179 43 213 77
rect 247 43 281 77
rect 315 43 349 77
rect 383 43 417 77
<< poly >>
rect 53 1431 453 1447
rect 53 1397 66 1431
rect 100 1397 134 1431
rect 168 1397 202 1431
rect 236 1397 270 1431
rect 304 1397 338 1431
rect 372 1397 406 1431
rect 440 1397 453 1431
rect 53 1350 453 1397
rect 53 124 453 150
<< polycont >>
rect 66 1397 100 1431
rect 134 1397 168 1431
rect 202 1397 236 1431
rect 270 1397 304 1431
rect 338 1397 372 1431
rect 406 1397 440 1431
<< locali >>
rect 0 1523 33 1557
rect 77 1523 105 1557
rect 145 1523 177 1557
rect 213 1523 247 1557
rect 283 1523 315 1557
rect 355 1523 383 1557
rect 427 1523 460 1557
rect 47 1397 66 1431
rect 126 1397 134 1431
rect 198 1397 202 1431
rect 304 1397 308 1431
rect 372 1397 380 1431
rect 440 1397 459 1431
rect 6 1311 40 1327
rect 6 1243 40 1273
rect 6 1175 40 1201
rect 6 1107 40 1129
rect 6 1039 40 1057
rect 6 971 40 985
rect 6 903 40 913
rect 6 835 40 841
rect 6 767 40 769
rect 6 731 40 733
rect 6 659 40 665
rect 6 587 40 597
rect 6 515 40 529
rect 6 443 40 461
rect 6 371 40 393
rect 6 299 40 325
rect 6 227 40 257
rect 6 173 40 189
rect 0 43 33 77
rect 77 43 105 77
rect 145 43 177 77
rect 213 43 247 77
rect 283 43 315 77
rect 355 43 383 77
rect 427 43 460 77
<< viali >>
rect 33 1523 43 1557
rect 43 1523 67 1557
rect 105 1523 111 1557
rect 111 1523 139 1557
rect 177 1523 179 1557
rect 179 1523 211 1557
rect 249 1523 281 1557
rect 281 1523 283 1557
rect 321 1523 349 1557
rect 349 1523 355 1557
rect 393 1523 417 1557
rect 417 1523 427 1557
rect 92 1397 100 1431
rect 100 1397 126 1431
rect 164 1397 168 1431
rect 168 1397 198 1431
rect 236 1397 270 1431
rect 308 1397 338 1431
rect 338 1397 342 1431
rect 380 1397 406 1431
rect 406 1397 414 1431
rect 6 1277 40 1307
rect 6 1273 40 1277
rect 6 1209 40 1235
rect 6 1201 40 1209
rect 6 1141 40 1163
rect 6 1129 40 1141
rect 6 1073 40 1091
rect 6 1057 40 1073
rect 6 1005 40 1019
rect 6 985 40 1005
rect 6 937 40 947
rect 6 913 40 937
rect 6 869 40 875
rect 6 841 40 869
rect 6 801 40 803
rect 6 769 40 801
rect 6 699 40 731
rect 6 697 40 699
rect 6 631 40 659
rect 6 625 40 631
rect 6 563 40 587
rect 6 553 40 563
rect 6 495 40 515
rect 6 481 40 495
rect 6 427 40 443
rect 6 409 40 427
rect 6 359 40 371
rect 6 337 40 359
rect 6 291 40 299
rect 6 265 40 291
rect 6 223 40 227
rect 6 193 40 223
rect 33 43 43 77
rect 43 43 67 77
rect 105 43 111 77
rect 111 43 139 77
rect 177 43 179 77
rect 179 43 211 77
rect 249 43 281 77
rect 281 43 283 77
rect 321 43 349 77
rect 349 43 355 77
rect 393 43 417 77
rect 417 43 427 77
<< metal1 >>
rect 0 1566 460 1600
rect 0 1514 6 1566
rect 58 1557 460 1566
rect 67 1523 105 1557
rect 139 1523 177 1557
rect 211 1523 249 1557
rect 283 1523 321 1557
rect 355 1523 393 1557
rect 427 1523 460 1557
rect 58 1514 460 1523
rect 0 1480 460 1514
rect 0 1431 227 1443
rect 279 1431 460 1443
rect 0 1397 92 1431
rect 126 1397 164 1431
rect 198 1397 227 1431
rect 279 1397 308 1431
rect 342 1397 380 1431
rect 414 1397 460 1431
rect 0 1391 227 1397
rect 279 1391 460 1397
rect 0 1307 46 1355
rect 0 1273 6 1307
rect 40 1273 46 1307
rect 0 1235 46 1273
rect 0 1201 6 1235
rect 40 1201 46 1235
rect 0 1163 46 1201
rect 0 1129 6 1163
rect 40 1129 46 1163
rect 0 1091 46 1129
rect 0 1057 6 1091
rect 40 1057 46 1091
rect 0 1019 46 1057
rect 0 985 6 1019
rect 40 985 46 1019
rect 0 947 46 985
rect 0 913 6 947
rect 40 913 46 947
rect 0 875 46 913
rect 0 841 6 875
rect 40 841 46 875
rect 0 803 46 841
rect 0 769 6 803
rect 40 769 46 803
rect 0 731 46 769
rect 0 697 6 731
rect 40 697 46 731
rect 0 659 46 697
rect 0 625 6 659
rect 40 625 46 659
rect 0 587 46 625
rect 0 553 6 587
rect 40 553 46 587
rect 0 515 46 553
rect 0 481 6 515
rect 40 481 46 515
rect 0 443 46 481
rect 0 409 6 443
rect 40 409 46 443
rect 0 371 46 409
rect 0 337 6 371
rect 40 337 46 371
rect 0 299 46 337
rect 0 265 6 299
rect 40 265 46 299
rect 0 227 46 265
rect 0 193 6 227
rect 40 193 46 227
rect 0 120 46 193
rect 0 86 460 120
rect 0 34 6 86
rect 58 77 460 86
rect 67 43 105 77
rect 139 43 177 77
rect 211 43 249 77
rect 283 43 321 77
rect 355 43 393 77
rect 427 43 460 77
rect 58 34 460 43
rect 0 0 460 34
<< via1 >>
rect 6 1557 58 1566
rect 6 1523 33 1557
rect 33 1523 58 1557
rect 6 1514 58 1523
rect 227 1431 279 1443
rect 227 1397 236 1431
rect 236 1397 270 1431
rect 270 1397 279 1431
rect 227 1391 279 1397
rect 6 77 58 86
rect 6 43 33 77
rect 33 43 58 77
rect 6 34 58 43
<< metal2 >>
rect 0 1514 6 1566
rect 58 1514 64 1566
rect 0 86 64 1514
rect 227 1443 279 1600
rect 227 1385 279 1391
rect 0 34 6 86
rect 58 34 64 86
<< properties >>
string generator cells/leaf.tcl
string role capacitor
<< end >>
