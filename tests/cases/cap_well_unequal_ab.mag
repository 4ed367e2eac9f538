magic
tech sky130A
timestamp 0
<< nwell >>
rect 0 0 765 800
rect 895 0 2350 800
use capacitor_dummy_w6_l2  a_dummy_l0
timestamp 0
transform 1 0 20 0 1 0
box 0 0 235 800
use capacitor_finger_w6_l2  a_finger_0
timestamp 0
transform 1 0 255 0 1 0
box 0 0 230 800
use capacitor_end_w6  a_end
timestamp 0
transform 1 0 485 0 1 0
box 0 0 25 800
use capacitor_dummy_w6_l2  a_dummy_r0
timestamp 0
transform -1 0 745 0 1 0
box 0 0 235 800
use cap_well_capacitor_dummy_lower  b_dummy_l0
timestamp 0
transform -1 0 2330 0 1 0
box 0 0 235 800
use cap_well_capacitor_finger_lower  b_finger_0
timestamp 0
transform -1 0 2095 0 1 0
box 0 0 230 800
use cap_well_capacitor_finger_lower  b_finger_1
timestamp 0
transform -1 0 1865 0 1 0
box 0 0 230 800
use cap_well_capacitor_finger_lower  b_finger_2
timestamp 0
transform -1 0 1635 0 1 0
box 0 0 230 800
use cap_well_capacitor_finger_lower  b_finger_3
timestamp 0
transform -1 0 1405 0 1 0
box 0 0 230 800
use cap_well_capacitor_end_lower  b_end
timestamp 0
transform -1 0 1175 0 1 0
box 0 0 25 800
use cap_well_capacitor_dummy_lower  b_dummy_r0
timestamp 0
transform 1 0 915 0 1 0
box 0 0 235 800
<< end >>
