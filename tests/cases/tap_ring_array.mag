magic
tech sky130A
magscale 1 2
timestamp 0
use substrate_tap  taps cells
array 0 3 100 0 0 120
timestamp 0
transform 1 0 0 0 1 0
box 0 0 100 120
<< properties >>
string sensitive 0
<< end >>
