magic
tech sky130A
timestamp 0
<< nwell >>
rect 0 0 995 800
rect 1125 0 2120 800
use cap_well_capacitor_dummy_lower  a_dummy_l0
timestamp 0
transform 1 0 20 0 1 0
box 0 0 235 800
use cap_well_capacitor_finger_lower  a_finger_0
timestamp 0
transform 1 0 255 0 1 0
box 0 0 230 800
use cap_well_capacitor_finger_lower  a_finger_1
timestamp 0
transform 1 0 485 0 1 0
box 0 0 230 800
use cap_well_capacitor_end_lower  a_end
timestamp 0
transform 1 0 715 0 1 0
box 0 0 25 800
use cap_well_capacitor_dummy_lower  a_dummy_r0
timestamp 0
transform -1 0 975 0 1 0
box 0 0 235 800
use cap_well_capacitor_dummy_lower  b_dummy_l0
timestamp 0
transform -1 0 2100 0 1 0
box 0 0 235 800
use cap_well_capacitor_finger_lower  b_finger_0
timestamp 0
transform -1 0 1865 0 1 0
box 0 0 230 800
use cap_well_capacitor_finger_lower  b_finger_1
timestamp 0
transform -1 0 1635 0 1 0
box 0 0 230 800
use cap_well_capacitor_end_lower  b_end
timestamp 0
transform -1 0 1405 0 1 0
box 0 0 25 800
use cap_well_capacitor_dummy_lower  b_dummy_r0
timestamp 0
transform 1 0 1145 0 1 0
box 0 0 235 800
<< end >>
