* Stand-in cells for the balance bench: ideal capacitors of known value
.param ca_abba = 2.0f cb_abba = 2.0405f
.param ca_abab = 3.0f cb_abab = 3.03f
.subckt pair_nfet_abba da db ga gb s vss
cda da 0 {ca_abba}
cdb db 0 {cb_abba}
.ends
.subckt pair_nfet_abab da db ga gb s vss
cda da 0 {ca_abab}
cdb db 0 {cb_abab}
.ends
.subckt pair_pfet_2d da db ga gb s vdd
cda da 0 3.03f
cdb db 0 3.0f
.ends
.subckt pair_nfet_l0p15_w1_2d_f4 da db ga gb s vss
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_nfet_l0p15_w1_2d_f8 da db ga gb s vss
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_nfet_l0p15_w1_2d_f16 da db ga gb s vss
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_nfet_l0p15_w2_2d_f4 da db ga gb s vss
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_nfet_l0p15_w2_2d_f8 da db ga gb s vss
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_nfet_l0p15_w2_2d_f16 da db ga gb s vss
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_nfet_l0p5_w1_2d_f4 da db ga gb s vss
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_nfet_l0p5_w1_2d_f8 da db ga gb s vss
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_nfet_l0p5_w1_2d_f16 da db ga gb s vss
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_nfet_l0p5_w2_2d_f4 da db ga gb s vss
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_nfet_l0p5_w2_2d_f8 da db ga gb s vss
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_nfet_l0p5_w2_2d_f16 da db ga gb s vss
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_pfet_l0p35_w1_2d_f4 da db ga gb s vdd
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_pfet_l0p35_w1_2d_f8 da db ga gb s vdd
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_pfet_l0p35_w1_2d_f16 da db ga gb s vdd
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_pfet_l0p35_w2_2d_f4 da db ga gb s vdd
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_pfet_l0p35_w2_2d_f8 da db ga gb s vdd
cda da 0 6f
cdb db 0 6f
.ends
.subckt pair_pfet_l0p35_w2_2d_f16 da db ga gb s vdd
cda da 0 6f
cdb db 0 6f
.ends
.subckt latch_pair_2 q qb s vss
cq q 0 5f
cqb qb 0 5f
.ends
.subckt latch_pair_4 q qb s vss
cq q 0 5f
cqb qb 0 5f
.ends
.subckt latch_pair_8 q qb s vss
cq q 0 5f
cqb qb 0 5f
.ends
.subckt latch_pair_l0p15_w1_2d_f4 q qb s vss
cq q 0 6f
cqb qb 0 6f
.ends
.subckt latch_pair_l0p15_w1_2d_f8 q qb s vss
cq q 0 6f
cqb qb 0 6f
.ends
.subckt latch_pair_l0p15_w1_2d_f16 q qb s vss
cq q 0 6f
cqb qb 0 6f
.ends
.subckt latch_pair_l0p15_w2_2d_f4 q qb s vss
cq q 0 6f
cqb qb 0 6f
.ends
.subckt latch_pair_l0p15_w2_2d_f8 q qb s vss
cq q 0 6f
cqb qb 0 6f
.ends
.subckt latch_pair_l0p15_w2_2d_f16 q qb s vss
cq q 0 6f
cqb qb 0 6f
.ends
.subckt latch_pair_l0p5_w1_2d_f4 q qb s vss
cq q 0 6f
cqb qb 0 6f
.ends
.subckt latch_pair_l0p5_w1_2d_f8 q qb s vss
cq q 0 6f
cqb qb 0 6f
.ends
.subckt latch_pair_l0p5_w1_2d_f16 q qb s vss
cq q 0 6f
cqb qb 0 6f
.ends
.subckt latch_pair_l0p5_w2_2d_f4 q qb s vss
cq q 0 6f
cqb qb 0 6f
.ends
.subckt latch_pair_l0p5_w2_2d_f8 q qb s vss
cq q 0 6f
cqb qb 0 6f
.ends
.subckt latch_pair_l0p5_w2_2d_f16 q qb s vss
cq q 0 6f
cqb qb 0 6f
.ends
.subckt latch_pair_l0p15_w1_2d_f4_d2 q qb s vss
cq q 0 6f
cqb qb 0 6f
.ends
.subckt pair_pfet_l0p35_w1_2d_f4_d2 da db ga gb s vdd
cda da 0 6f
cdb db 0 6f
.ends
.subckt resistor_pair_2 a1 a2 b1 b2 vss
ra a1 a2 6k
ca a2 0 4f
rb b1 b2 6k
cb b2 0 4.1f
.ends
.subckt resistor_pair_4 a1 a2 b1 b2 vss
ra a1 a2 12k
ca a2 0 4f
rb b1 b2 12k
cb b2 0 4f
.ends
.subckt resistor_pair_8 a1 a2 b1 b2 vss
ra a1 a2 24k
ca a2 0 4f
rb b1 b2 24k
cb b2 0 4f
.ends
.subckt cap_pair_8 ga gb wa wb
cga ga wa 200f
cgb gb wb 200f
cwa wa 0 20f
cwb wb 0 20f
.ends
.subckt cap_pair_20 ga gb wa wb
cga ga wa 500f
cgb gb wb 500f
cwa wa 0 40f
cwb wb 0 40f
.ends
.subckt cap_pair_32 ga gb wa wb
cga ga wa 800f
cgb gb wb 800f
cwa wa 0 60f
cwb wb 0 60f
.ends
