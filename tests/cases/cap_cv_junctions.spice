* Stand-in cell for the C-V bench: junctions whose capacitance follows the voltage across
* A junction of zero-bias capacitance C0 (vj 1 V, m 0.5) holds C0 / sqrt(1 - V)
* at forward bias V. The rising junction is forward biased as the gate plate
* rises above the well plate, and the falling one as it drops below.
.param rising = 500f falling = 0
.model rising_junction d (is=1e-30 cjo={rising} vj=1 m=0.5 fc=0.9)
.model falling_junction d (is=1e-30 cjo={falling} vj=1 m=0.5 fc=0.9)
.subckt cap_pair_20 ga gb wa wb
drising_a ga wa rising_junction
dfalling_a wa ga falling_junction
drising_b gb wb rising_junction
dfalling_b wb gb falling_junction
cwell_a wa 0 40f
cwell_b wb 0 40f
.ends
