magic
tech sky130A
magscale 1 2
timestamp 0
use centroid_gate_only  a_0_0
timestamp 0
transform 1 0 0 0 1 0
box 58 120 88 320
use centroid_gate_only  b_0_1
timestamp 0
transform 1 0 100 0 -1 440
box 58 120 88 320
<< properties >>
string pattern abab
<< end >>
