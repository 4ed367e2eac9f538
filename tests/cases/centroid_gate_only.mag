magic
tech sky130A
magscale 1 2
timestamp 0
<< nmoslvt >>
rect 58 120 88 320
<< properties >>
string role finger
<< end >>
