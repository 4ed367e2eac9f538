magic
tech sky130A
magscale 1 2
timestamp 0
<< pmoslvt >>
rect 53 150 453 1350
<< pdiff >>
rect 0 150 53 1350
rect 453 150 460 1350
<< end >>
