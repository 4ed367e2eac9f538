magic
tech sky130A
magscale 1 2
timestamp 0
use nfet_dummy_w1_l0p15  dummy_0_l0
timestamp 0
transform 1 0 0 0 1 120
box 0 0 130 440
use nfet_finger_w1_l0p15  a_0_0
timestamp 0
transform 1 0 130 0 1 120
box 0 33 100 417
use nfet_finger_w1_l0p15  a_0_1
timestamp 0
transform 1 0 230 0 1 120
box 0 33 100 417
use nfet_finger_w1_l0p15  b_0_2
timestamp 0
transform 1 0 330 0 -1 560
box 0 33 100 417
use nfet_finger_w1_l0p15  b_0_3
timestamp 0
transform 1 0 430 0 -1 560
box 0 33 100 417
use nfet_end_w1  end_0
timestamp 0
transform 1 0 530 0 1 120
box 0 33 50 407
use nfet_dummy_w1_l0p15  dummy_0_r0
timestamp 0
transform -1 0 710 0 1 120
box 0 0 130 440
use nfet_dummy_w1_l0p15  dummy_0_r1
timestamp 0
transform -1 0 840 0 1 120
box 0 0 130 440
use substrate_tap  tap_0_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 100 120
use substrate_tap  tap_1_0
timestamp 0
transform 1 0 0 0 1 560
box 0 0 100 120
<< properties >>
string pattern abab
<< end >>
