magic
tech sky130A
timestamp 0
use cap_well_capacitor_finger_bare  a_finger_0
timestamp 0
transform 1 0 20 0 1 0
box 0 0 230 800
<< end >>
