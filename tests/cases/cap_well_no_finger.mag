magic
tech sky130A
timestamp 0
<< nwell >>
rect 0 0 535 800
rect 665 0 1200 800
use capacitor_dummy_w6_l2  a_dummy_l0
timestamp 0
transform 1 0 20 0 1 0
box 0 0 235 800
use capacitor_end_w6  a_end
timestamp 0
transform 1 0 255 0 1 0
box 0 0 25 800
use capacitor_dummy_w6_l2  a_dummy_r0
timestamp 0
transform -1 0 515 0 1 0
box 0 0 235 800
use capacitor_dummy_w6_l2  b_dummy_l0
timestamp 0
transform -1 0 1180 0 1 0
box 0 0 235 800
use capacitor_end_w6  b_end
timestamp 0
transform -1 0 945 0 1 0
box 0 0 25 800
use capacitor_dummy_w6_l2  b_dummy_r0
timestamp 0
transform 1 0 685 0 1 0
box 0 0 235 800
<< end >>
