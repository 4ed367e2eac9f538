magic
tech sky130A
magscale 1 2
timestamp 1797795237
<< nwell >>
rect 0 0 50 1600
<< pdiff >>
rect 0 1311 50 1350
rect 0 1277 6 1311
rect 40 1277 50 1311
rect 0 1243 50 1277
rect 0 1209 6 1243
rect 40 1209 50 1243
rect 0 1175 50 1209
rect 0 1141 6 1175
rect 40 1141 50 1175
rect 0 1107 50 1141
rect 0 1073 6 1107
rect 40 1073 50 1107
rect 0 1039 50 1073
rect 0 1005 6 1039
rect 40 1005 50 1039
rect 0 971 50 1005
rect 0 937 6 971
rect 40 937 50 971
rect 0 903 50 937
rect 0 869 6 903
rect 40 869 50 903
rect 0 835 50 869
rect 0 801 6 835
rect 40 801 50 835
rect 0 767 50 801
rect 0 733 6 767
rect 40 733 50 767
rect 0 699 50 733
rect 0 665 6 699
rect 40 665 50 699
rect 0 631 50 665
rect 0 597 6 631
rect 40 597 50 631
rect 0 563 50 597
rect 0 529 6 563
rect 40 529 50 563
rect 0 495 50 529
rect 0 461 6 495
rect 40 461 50 495
rect 0 427 50 461
rect 0 393 6 427
rect 40 393 50 427
rect 0 359 50 393
rect 0 325 6 359
rect 40 325 50 359
rect 0 291 50 325
rect 0 257 6 291
rect 40 257 50 291
rect 0 223 50 257
rect 0 189 6 223
rect 40 189 50 223
rect 0 150 50 189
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
rect 0 1516 50 1564
rect 0 36 50 84
<< locali >>
rect 0 1523 50 1557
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
rect 0 43 50 77
<< viali >>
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
<< metal1 >>
rect 0 1480 50 1600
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
rect 0 0 50 120
<< properties >>
string generator cells/leaf.tcl
string role end
<< end >>
