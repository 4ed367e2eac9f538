# Fixed parameter sweep of the tilers

# Tile pairs at the two smallest finger counts and at 16
pair::build pair_nfet_l0p15_w1_abab_f2 device nfet length 0.15 width 1 pattern abab fingers 2
pair::build pair_nfet_l0p15_w1_abab_f4 device nfet length 0.15 width 1 pattern abab fingers 4
pair::build pair_nfet_l0p15_w1_abab_f16 device nfet length 0.15 width 1 pattern abab fingers 16
pair::build pair_nfet_l0p15_w2_abab_f2 device nfet length 0.15 width 2 pattern abab fingers 2
pair::build pair_nfet_l0p15_w2_abab_f4 device nfet length 0.15 width 2 pattern abab fingers 4
pair::build pair_nfet_l0p15_w2_abab_f16 device nfet length 0.15 width 2 pattern abab fingers 16
pair::build pair_nfet_l0p15_w1_abba_f4 device nfet length 0.15 width 1 pattern abba fingers 4
pair::build pair_nfet_l0p15_w1_abba_f8 device nfet length 0.15 width 1 pattern abba fingers 8
pair::build pair_nfet_l0p15_w1_abba_f16 device nfet length 0.15 width 1 pattern abba fingers 16
pair::build pair_nfet_l0p15_w2_abba_f4 device nfet length 0.15 width 2 pattern abba fingers 4
pair::build pair_nfet_l0p15_w2_abba_f8 device nfet length 0.15 width 2 pattern abba fingers 8
pair::build pair_nfet_l0p15_w2_abba_f16 device nfet length 0.15 width 2 pattern abba fingers 16
pair::build pair_nfet_l0p15_w1_2d_f4 device nfet length 0.15 width 1 pattern 2d fingers 4
pair::build pair_nfet_l0p15_w1_2d_f8 device nfet length 0.15 width 1 pattern 2d fingers 8
pair::build pair_nfet_l0p15_w1_2d_f16 device nfet length 0.15 width 1 pattern 2d fingers 16
pair::build pair_nfet_l0p15_w2_2d_f4 device nfet length 0.15 width 2 pattern 2d fingers 4
pair::build pair_nfet_l0p15_w2_2d_f8 device nfet length 0.15 width 2 pattern 2d fingers 8
pair::build pair_nfet_l0p15_w2_2d_f16 device nfet length 0.15 width 2 pattern 2d fingers 16
pair::build pair_nfet_l0p5_w1_abab_f2 device nfet length 0.5 width 1 pattern abab fingers 2
pair::build pair_nfet_l0p5_w1_abab_f4 device nfet length 0.5 width 1 pattern abab fingers 4
pair::build pair_nfet_l0p5_w1_abab_f16 device nfet length 0.5 width 1 pattern abab fingers 16
pair::build pair_nfet_l0p5_w2_abab_f2 device nfet length 0.5 width 2 pattern abab fingers 2
pair::build pair_nfet_l0p5_w2_abab_f4 device nfet length 0.5 width 2 pattern abab fingers 4
pair::build pair_nfet_l0p5_w2_abab_f16 device nfet length 0.5 width 2 pattern abab fingers 16
pair::build pair_nfet_l0p5_w1_abba_f4 device nfet length 0.5 width 1 pattern abba fingers 4
pair::build pair_nfet_l0p5_w1_abba_f8 device nfet length 0.5 width 1 pattern abba fingers 8
pair::build pair_nfet_l0p5_w1_abba_f16 device nfet length 0.5 width 1 pattern abba fingers 16
pair::build pair_nfet_l0p5_w2_abba_f4 device nfet length 0.5 width 2 pattern abba fingers 4
pair::build pair_nfet_l0p5_w2_abba_f8 device nfet length 0.5 width 2 pattern abba fingers 8
pair::build pair_nfet_l0p5_w2_abba_f16 device nfet length 0.5 width 2 pattern abba fingers 16
pair::build pair_nfet_l0p5_w1_2d_f4 device nfet length 0.5 width 1 pattern 2d fingers 4
pair::build pair_nfet_l0p5_w1_2d_f8 device nfet length 0.5 width 1 pattern 2d fingers 8
pair::build pair_nfet_l0p5_w1_2d_f16 device nfet length 0.5 width 1 pattern 2d fingers 16
pair::build pair_nfet_l0p5_w2_2d_f4 device nfet length 0.5 width 2 pattern 2d fingers 4
pair::build pair_nfet_l0p5_w2_2d_f8 device nfet length 0.5 width 2 pattern 2d fingers 8
pair::build pair_nfet_l0p5_w2_2d_f16 device nfet length 0.5 width 2 pattern 2d fingers 16
pair::build pair_pfet_l0p35_w1_abab_f2 device pfet length 0.35 width 1 pattern abab fingers 2
pair::build pair_pfet_l0p35_w1_abab_f4 device pfet length 0.35 width 1 pattern abab fingers 4
pair::build pair_pfet_l0p35_w1_abab_f16 device pfet length 0.35 width 1 pattern abab fingers 16
pair::build pair_pfet_l0p35_w2_abab_f2 device pfet length 0.35 width 2 pattern abab fingers 2
pair::build pair_pfet_l0p35_w2_abab_f4 device pfet length 0.35 width 2 pattern abab fingers 4
pair::build pair_pfet_l0p35_w2_abab_f16 device pfet length 0.35 width 2 pattern abab fingers 16
pair::build pair_pfet_l0p35_w1_abba_f4 device pfet length 0.35 width 1 pattern abba fingers 4
pair::build pair_pfet_l0p35_w1_abba_f8 device pfet length 0.35 width 1 pattern abba fingers 8
pair::build pair_pfet_l0p35_w1_abba_f16 device pfet length 0.35 width 1 pattern abba fingers 16
pair::build pair_pfet_l0p35_w2_abba_f4 device pfet length 0.35 width 2 pattern abba fingers 4
pair::build pair_pfet_l0p35_w2_abba_f8 device pfet length 0.35 width 2 pattern abba fingers 8
pair::build pair_pfet_l0p35_w2_abba_f16 device pfet length 0.35 width 2 pattern abba fingers 16
pair::build pair_pfet_l0p35_w1_2d_f4 device pfet length 0.35 width 1 pattern 2d fingers 4
pair::build pair_pfet_l0p35_w1_2d_f8 device pfet length 0.35 width 1 pattern 2d fingers 8
pair::build pair_pfet_l0p35_w1_2d_f16 device pfet length 0.35 width 1 pattern 2d fingers 16
pair::build pair_pfet_l0p35_w2_2d_f4 device pfet length 0.35 width 2 pattern 2d fingers 4
pair::build pair_pfet_l0p35_w2_2d_f8 device pfet length 0.35 width 2 pattern 2d fingers 8
pair::build pair_pfet_l0p35_w2_2d_f16 device pfet length 0.35 width 2 pattern 2d fingers 16

# Tile latch pairs at the two smallest finger counts and at 16
latch_pair::build latch_pair_l0p15_w1_abab_f2 length 0.15 width 1 pattern abab fingers 2
latch_pair::build latch_pair_l0p15_w1_abab_f4 length 0.15 width 1 pattern abab fingers 4
latch_pair::build latch_pair_l0p15_w1_abab_f16 length 0.15 width 1 pattern abab fingers 16
latch_pair::build latch_pair_l0p15_w2_abab_f2 length 0.15 width 2 pattern abab fingers 2
latch_pair::build latch_pair_l0p15_w2_abab_f4 length 0.15 width 2 pattern abab fingers 4
latch_pair::build latch_pair_l0p15_w2_abab_f16 length 0.15 width 2 pattern abab fingers 16
latch_pair::build latch_pair_l0p15_w1_abba_f4 length 0.15 width 1 pattern abba fingers 4
latch_pair::build latch_pair_l0p15_w1_abba_f8 length 0.15 width 1 pattern abba fingers 8
latch_pair::build latch_pair_l0p15_w1_abba_f16 length 0.15 width 1 pattern abba fingers 16
latch_pair::build latch_pair_l0p15_w2_abba_f4 length 0.15 width 2 pattern abba fingers 4
latch_pair::build latch_pair_l0p15_w2_abba_f8 length 0.15 width 2 pattern abba fingers 8
latch_pair::build latch_pair_l0p15_w2_abba_f16 length 0.15 width 2 pattern abba fingers 16
latch_pair::build latch_pair_l0p5_w1_abab_f2 length 0.5 width 1 pattern abab fingers 2
latch_pair::build latch_pair_l0p5_w1_abab_f4 length 0.5 width 1 pattern abab fingers 4
latch_pair::build latch_pair_l0p5_w1_abab_f16 length 0.5 width 1 pattern abab fingers 16
latch_pair::build latch_pair_l0p5_w2_abab_f2 length 0.5 width 2 pattern abab fingers 2
latch_pair::build latch_pair_l0p5_w2_abab_f4 length 0.5 width 2 pattern abab fingers 4
latch_pair::build latch_pair_l0p5_w2_abab_f16 length 0.5 width 2 pattern abab fingers 16
latch_pair::build latch_pair_l0p5_w1_abba_f4 length 0.5 width 1 pattern abba fingers 4
latch_pair::build latch_pair_l0p5_w1_abba_f8 length 0.5 width 1 pattern abba fingers 8
latch_pair::build latch_pair_l0p5_w1_abba_f16 length 0.5 width 1 pattern abba fingers 16
latch_pair::build latch_pair_l0p5_w2_abba_f4 length 0.5 width 2 pattern abba fingers 4
latch_pair::build latch_pair_l0p5_w2_abba_f8 length 0.5 width 2 pattern abba fingers 8
latch_pair::build latch_pair_l0p5_w2_abba_f16 length 0.5 width 2 pattern abba fingers 16
latch_pair::build latch_pair_l0p15_w1_2d_f4 length 0.15 width 1 pattern 2d fingers 4
latch_pair::build latch_pair_l0p15_w1_2d_f8 length 0.15 width 1 pattern 2d fingers 8
latch_pair::build latch_pair_l0p15_w1_2d_f16 length 0.15 width 1 pattern 2d fingers 16
latch_pair::build latch_pair_l0p15_w2_2d_f4 length 0.15 width 2 pattern 2d fingers 4
latch_pair::build latch_pair_l0p15_w2_2d_f8 length 0.15 width 2 pattern 2d fingers 8
latch_pair::build latch_pair_l0p15_w2_2d_f16 length 0.15 width 2 pattern 2d fingers 16
latch_pair::build latch_pair_l0p5_w1_2d_f4 length 0.5 width 1 pattern 2d fingers 4
latch_pair::build latch_pair_l0p5_w1_2d_f8 length 0.5 width 1 pattern 2d fingers 8
latch_pair::build latch_pair_l0p5_w1_2d_f16 length 0.5 width 1 pattern 2d fingers 16
latch_pair::build latch_pair_l0p5_w2_2d_f4 length 0.5 width 2 pattern 2d fingers 4
latch_pair::build latch_pair_l0p5_w2_2d_f8 length 0.5 width 2 pattern 2d fingers 8
latch_pair::build latch_pair_l0p5_w2_2d_f16 length 0.5 width 2 pattern 2d fingers 16

# Tile each pattern of the pair and the latch pair with two dummies at each row end
pair::build pair_nfet_l0p15_w1_abab_f2_d2 device nfet length 0.15 width 1 pattern abab fingers 2 dummies 2
pair::build pair_nfet_l0p15_w1_abba_f4_d2 device nfet length 0.15 width 1 pattern abba fingers 4 dummies 2
pair::build pair_pfet_l0p35_w1_2d_f4_d2 device pfet length 0.35 width 1 pattern 2d fingers 4 dummies 2
latch_pair::build latch_pair_l0p15_w1_abab_f2_d2 length 0.15 width 1 pattern abab fingers 2 dummies 2
latch_pair::build latch_pair_l0p15_w1_abba_f4_d2 length 0.15 width 1 pattern abba fingers 4 dummies 2
latch_pair::build latch_pair_l0p15_w1_2d_f4_d2 length 0.15 width 1 pattern 2d fingers 4 dummies 2

# Tile mirrors at the four smallest ratios and at 4:16
# The four ratios give each unit order: both counts odd, input odd, output odd and both even.
mirror::build mirror_nfet_l0p15_w1_1to1 device nfet length 0.15 width 1 ratio 1:1
mirror::build mirror_nfet_l0p15_w1_1to2 device nfet length 0.15 width 1 ratio 1:2
mirror::build mirror_nfet_l0p15_w1_2to1 device nfet length 0.15 width 1 ratio 2:1
mirror::build mirror_nfet_l0p15_w1_2to2 device nfet length 0.15 width 1 ratio 2:2
mirror::build mirror_nfet_l0p15_w1_4to16 device nfet length 0.15 width 1 ratio 4:16
mirror::build mirror_nfet_l0p15_w2_1to1 device nfet length 0.15 width 2 ratio 1:1
mirror::build mirror_nfet_l0p15_w2_1to2 device nfet length 0.15 width 2 ratio 1:2
mirror::build mirror_nfet_l0p15_w2_2to1 device nfet length 0.15 width 2 ratio 2:1
mirror::build mirror_nfet_l0p15_w2_2to2 device nfet length 0.15 width 2 ratio 2:2
mirror::build mirror_nfet_l0p15_w2_4to16 device nfet length 0.15 width 2 ratio 4:16
mirror::build mirror_nfet_l0p5_w1_1to1 device nfet length 0.5 width 1 ratio 1:1
mirror::build mirror_nfet_l0p5_w1_1to2 device nfet length 0.5 width 1 ratio 1:2
mirror::build mirror_nfet_l0p5_w1_2to1 device nfet length 0.5 width 1 ratio 2:1
mirror::build mirror_nfet_l0p5_w1_2to2 device nfet length 0.5 width 1 ratio 2:2
mirror::build mirror_nfet_l0p5_w1_4to16 device nfet length 0.5 width 1 ratio 4:16
mirror::build mirror_nfet_l0p5_w2_1to1 device nfet length 0.5 width 2 ratio 1:1
mirror::build mirror_nfet_l0p5_w2_1to2 device nfet length 0.5 width 2 ratio 1:2
mirror::build mirror_nfet_l0p5_w2_2to1 device nfet length 0.5 width 2 ratio 2:1
mirror::build mirror_nfet_l0p5_w2_2to2 device nfet length 0.5 width 2 ratio 2:2
mirror::build mirror_nfet_l0p5_w2_4to16 device nfet length 0.5 width 2 ratio 4:16
mirror::build mirror_pfet_l0p35_w1_1to1 device pfet length 0.35 width 1 ratio 1:1
mirror::build mirror_pfet_l0p35_w1_1to2 device pfet length 0.35 width 1 ratio 1:2
mirror::build mirror_pfet_l0p35_w1_2to1 device pfet length 0.35 width 1 ratio 2:1
mirror::build mirror_pfet_l0p35_w1_2to2 device pfet length 0.35 width 1 ratio 2:2
mirror::build mirror_pfet_l0p35_w1_4to16 device pfet length 0.35 width 1 ratio 4:16
mirror::build mirror_pfet_l0p35_w2_1to1 device pfet length 0.35 width 2 ratio 1:1
mirror::build mirror_pfet_l0p35_w2_1to2 device pfet length 0.35 width 2 ratio 1:2
mirror::build mirror_pfet_l0p35_w2_2to1 device pfet length 0.35 width 2 ratio 2:1
mirror::build mirror_pfet_l0p35_w2_2to2 device pfet length 0.35 width 2 ratio 2:2
mirror::build mirror_pfet_l0p35_w2_4to16 device pfet length 0.35 width 2 ratio 4:16

# Tile resistor pairs at 1, 2 and 16 segments
resistor_pair::build resistor_pair_0p69_s1 resistor 0p69 segments 1
resistor_pair::build resistor_pair_0p69_s2 resistor 0p69 segments 2
resistor_pair::build resistor_pair_0p69_s16 resistor 0p69 segments 16
resistor_pair::build resistor_pair_0p35_s1 resistor 0p35 segments 1
resistor_pair::build resistor_pair_0p35_s2 resistor 0p35 segments 2
resistor_pair::build resistor_pair_0p35_s16 resistor 0p35 segments 16

# Tile chains: each leaf width at its two smallest counts and at 16 or more, one to six stages
chain::build chain_s1_w0p5_f1 stages {{0.5 0.5}}
chain::build chain_s1_w1_f1 stages {{1 1}}
chain::build chain_s1_w2_f1 stages {{2 2}}
chain::build chain_s2_f3 stages {{1.5 3} {3 1.5}}
chain::build chain_s2_f2 stages {{4 2} {2 4}}
chain::build chain_s1_w0p5_f33 stages {{16.5 16.5}}
chain::build chain_s1_w1_f17 stages {{17 17}}
chain::build chain_s1_w2_f16 stages {{32 32}}
chain::build chain_s6 stages {{0.5 1} {1 2} {2 4} {4 8} {8 16} {16 32}}

# Tile capacitor pairs at 1, 2 and 16 fingers, and with two dummies at each row end
cap_pair::build cap_pair_f1 fingers 1
cap_pair::build cap_pair_f2 fingers 2
cap_pair::build cap_pair_f16 fingers 16
cap_pair::build cap_pair_f2_d2 fingers 2 dummies 2

# Tile rings around a cell of the sweep: fitted, wider, taller, around a large cell and around an n-well
ptap_ring::build ptap_ring_fit around pair_nfet_l0p15_w1_abab_f2
ptap_ring::build ptap_ring_w20 around pair_nfet_l0p15_w1_abab_f2 width 20
ptap_ring::build ptap_ring_h20 around pair_pfet_l0p35_w1_abab_f2 height 20
ptap_ring::build ptap_ring_f16 around pair_nfet_l0p15_w2_2d_f16
dnwell_ring::build dnwell_ring_fit around pair_nfet_l0p15_w1_abab_f2
dnwell_ring::build dnwell_ring_w20 around latch_pair_l0p15_w1_abab_f2 width 20
dnwell_ring::build dnwell_ring_h20 around mirror_nfet_l0p15_w1_1to1 height 20
dnwell_ring::build dnwell_ring_f16 around latch_pair_l0p5_w2_abba_f16
dnwell_ring::build dnwell_ring_nwell around chain_s2_f2
ptap_ring::build ptap_ring_cap around cap_pair_f2
