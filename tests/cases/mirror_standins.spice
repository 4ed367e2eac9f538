* Stand-in cells for the mirror bench: a 10 kOhm input and an output current
* source of the nominal ratio times 1 + error / 100
.param error_1to1 = 0 error_1to4 = 0 error_2to3 = 0
.subckt mirror_1to1 in out vss
rin in vss 10k
gout out vss in vss {1 * (1 + error_1to1 / 100) / 10k}
.ends
.subckt mirror_1to4 in out vss
rin in vss 10k
gout out vss in vss {4 * (1 + error_1to4 / 100) / 10k}
.ends
.subckt mirror_2to3 in out vss
rin in vss 10k
gout out vss in vss {1.5 * (1 + error_2to3 / 100) / 10k}
.ends
