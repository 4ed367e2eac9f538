* Stand-in cell for the C-V bench: ideal capacitors of known value
* Each gate plate holds 500 fF to its well plate and 3 fF to ground, which the
* bench must leave out. Each well plate holds 40 fF to ground, and the two well
* plates 0.35 fF to each other.
.subckt cap_pair_20 ga gb wa wb
cplate_a ga wa 500f
cplate_b gb wb 500f
cgate_a ga 0 3f
cgate_b gb 0 3f
cwell_a wa 0 40f
cwell_b wb 0 40f
cwells wa wb 0.35f
.ends
