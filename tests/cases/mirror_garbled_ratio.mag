magic
tech sky130A
magscale 1 2
timestamp 0
use nfet_finger_w1_l0p15  a_0_0
timestamp 0
transform 1 0 0 0 1 0
box 0 38 100 402
use nfet_finger_w1_l0p15  b_0_1
timestamp 0
transform 1 0 100 0 -1 440
box 0 38 100 402
use nfet_finger_w1_l0p15  b_0_2
timestamp 0
transform 1 0 200 0 -1 440
box 0 38 100 402
use nfet_finger_w1_l0p15  a_0_3
timestamp 0
transform 1 0 400 0 1 0
box 0 38 100 402
<< properties >>
string pattern abba
string ratio 1 x
<< end >>
