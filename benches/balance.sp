* Capacitance balance of the matched pairs
*
* Each pair is placed twice, once to drive each matched net with AC while
* every other port sits at its bias.

* Drains and gates sit at vdd / 2 and sources on the rail, so every device is
* in saturation. With drain and source at one voltage the models give an
* exactly symmetric finger a different capacitance from a nearly symmetric one,
* and a balanced pair reads as mismatched.

vdd vdd 0 {vdd}
vmid mid 0 {vdd / 2}

* nfet and pfet pairs: da against db
xpair_nfet_abba_a na_pair_nfet_abba mid mid mid 0 0 pair_nfet_abba
xpair_nfet_abba_b mid nb_pair_nfet_abba mid mid 0 0 pair_nfet_abba
va_pair_nfet_abba na_pair_nfet_abba 0 dc {vdd / 2} ac 1
vb_pair_nfet_abba nb_pair_nfet_abba 0 dc {vdd / 2} ac 1

xpair_nfet_abab_a na_pair_nfet_abab mid mid mid 0 0 pair_nfet_abab
xpair_nfet_abab_b mid nb_pair_nfet_abab mid mid 0 0 pair_nfet_abab
va_pair_nfet_abab na_pair_nfet_abab 0 dc {vdd / 2} ac 1
vb_pair_nfet_abab nb_pair_nfet_abab 0 dc {vdd / 2} ac 1

xpair_pfet_2d_a na_pair_pfet_2d mid mid mid vdd vdd pair_pfet_2d
xpair_pfet_2d_b mid nb_pair_pfet_2d mid mid vdd vdd pair_pfet_2d
va_pair_pfet_2d na_pair_pfet_2d 0 dc {vdd / 2} ac 1
vb_pair_pfet_2d nb_pair_pfet_2d 0 dc {vdd / 2} ac 1

* two-row pairs of the sweep, whose risers are placed by a search
xpair_nfet_l0p15_w1_2d_f4_a na_pair_nfet_l0p15_w1_2d_f4 mid mid mid 0 0 pair_nfet_l0p15_w1_2d_f4
xpair_nfet_l0p15_w1_2d_f4_b mid nb_pair_nfet_l0p15_w1_2d_f4 mid mid 0 0 pair_nfet_l0p15_w1_2d_f4
va_pair_nfet_l0p15_w1_2d_f4 na_pair_nfet_l0p15_w1_2d_f4 0 dc {vdd / 2} ac 1
vb_pair_nfet_l0p15_w1_2d_f4 nb_pair_nfet_l0p15_w1_2d_f4 0 dc {vdd / 2} ac 1

xpair_nfet_l0p15_w1_2d_f8_a na_pair_nfet_l0p15_w1_2d_f8 mid mid mid 0 0 pair_nfet_l0p15_w1_2d_f8
xpair_nfet_l0p15_w1_2d_f8_b mid nb_pair_nfet_l0p15_w1_2d_f8 mid mid 0 0 pair_nfet_l0p15_w1_2d_f8
va_pair_nfet_l0p15_w1_2d_f8 na_pair_nfet_l0p15_w1_2d_f8 0 dc {vdd / 2} ac 1
vb_pair_nfet_l0p15_w1_2d_f8 nb_pair_nfet_l0p15_w1_2d_f8 0 dc {vdd / 2} ac 1

xpair_nfet_l0p15_w1_2d_f16_a na_pair_nfet_l0p15_w1_2d_f16 mid mid mid 0 0 pair_nfet_l0p15_w1_2d_f16
xpair_nfet_l0p15_w1_2d_f16_b mid nb_pair_nfet_l0p15_w1_2d_f16 mid mid 0 0 pair_nfet_l0p15_w1_2d_f16
va_pair_nfet_l0p15_w1_2d_f16 na_pair_nfet_l0p15_w1_2d_f16 0 dc {vdd / 2} ac 1
vb_pair_nfet_l0p15_w1_2d_f16 nb_pair_nfet_l0p15_w1_2d_f16 0 dc {vdd / 2} ac 1

xpair_nfet_l0p15_w2_2d_f4_a na_pair_nfet_l0p15_w2_2d_f4 mid mid mid 0 0 pair_nfet_l0p15_w2_2d_f4
xpair_nfet_l0p15_w2_2d_f4_b mid nb_pair_nfet_l0p15_w2_2d_f4 mid mid 0 0 pair_nfet_l0p15_w2_2d_f4
va_pair_nfet_l0p15_w2_2d_f4 na_pair_nfet_l0p15_w2_2d_f4 0 dc {vdd / 2} ac 1
vb_pair_nfet_l0p15_w2_2d_f4 nb_pair_nfet_l0p15_w2_2d_f4 0 dc {vdd / 2} ac 1

xpair_nfet_l0p15_w2_2d_f8_a na_pair_nfet_l0p15_w2_2d_f8 mid mid mid 0 0 pair_nfet_l0p15_w2_2d_f8
xpair_nfet_l0p15_w2_2d_f8_b mid nb_pair_nfet_l0p15_w2_2d_f8 mid mid 0 0 pair_nfet_l0p15_w2_2d_f8
va_pair_nfet_l0p15_w2_2d_f8 na_pair_nfet_l0p15_w2_2d_f8 0 dc {vdd / 2} ac 1
vb_pair_nfet_l0p15_w2_2d_f8 nb_pair_nfet_l0p15_w2_2d_f8 0 dc {vdd / 2} ac 1

xpair_nfet_l0p15_w2_2d_f16_a na_pair_nfet_l0p15_w2_2d_f16 mid mid mid 0 0 pair_nfet_l0p15_w2_2d_f16
xpair_nfet_l0p15_w2_2d_f16_b mid nb_pair_nfet_l0p15_w2_2d_f16 mid mid 0 0 pair_nfet_l0p15_w2_2d_f16
va_pair_nfet_l0p15_w2_2d_f16 na_pair_nfet_l0p15_w2_2d_f16 0 dc {vdd / 2} ac 1
vb_pair_nfet_l0p15_w2_2d_f16 nb_pair_nfet_l0p15_w2_2d_f16 0 dc {vdd / 2} ac 1

xpair_nfet_l0p5_w1_2d_f4_a na_pair_nfet_l0p5_w1_2d_f4 mid mid mid 0 0 pair_nfet_l0p5_w1_2d_f4
xpair_nfet_l0p5_w1_2d_f4_b mid nb_pair_nfet_l0p5_w1_2d_f4 mid mid 0 0 pair_nfet_l0p5_w1_2d_f4
va_pair_nfet_l0p5_w1_2d_f4 na_pair_nfet_l0p5_w1_2d_f4 0 dc {vdd / 2} ac 1
vb_pair_nfet_l0p5_w1_2d_f4 nb_pair_nfet_l0p5_w1_2d_f4 0 dc {vdd / 2} ac 1

xpair_nfet_l0p5_w1_2d_f8_a na_pair_nfet_l0p5_w1_2d_f8 mid mid mid 0 0 pair_nfet_l0p5_w1_2d_f8
xpair_nfet_l0p5_w1_2d_f8_b mid nb_pair_nfet_l0p5_w1_2d_f8 mid mid 0 0 pair_nfet_l0p5_w1_2d_f8
va_pair_nfet_l0p5_w1_2d_f8 na_pair_nfet_l0p5_w1_2d_f8 0 dc {vdd / 2} ac 1
vb_pair_nfet_l0p5_w1_2d_f8 nb_pair_nfet_l0p5_w1_2d_f8 0 dc {vdd / 2} ac 1

xpair_nfet_l0p5_w1_2d_f16_a na_pair_nfet_l0p5_w1_2d_f16 mid mid mid 0 0 pair_nfet_l0p5_w1_2d_f16
xpair_nfet_l0p5_w1_2d_f16_b mid nb_pair_nfet_l0p5_w1_2d_f16 mid mid 0 0 pair_nfet_l0p5_w1_2d_f16
va_pair_nfet_l0p5_w1_2d_f16 na_pair_nfet_l0p5_w1_2d_f16 0 dc {vdd / 2} ac 1
vb_pair_nfet_l0p5_w1_2d_f16 nb_pair_nfet_l0p5_w1_2d_f16 0 dc {vdd / 2} ac 1

xpair_nfet_l0p5_w2_2d_f4_a na_pair_nfet_l0p5_w2_2d_f4 mid mid mid 0 0 pair_nfet_l0p5_w2_2d_f4
xpair_nfet_l0p5_w2_2d_f4_b mid nb_pair_nfet_l0p5_w2_2d_f4 mid mid 0 0 pair_nfet_l0p5_w2_2d_f4
va_pair_nfet_l0p5_w2_2d_f4 na_pair_nfet_l0p5_w2_2d_f4 0 dc {vdd / 2} ac 1
vb_pair_nfet_l0p5_w2_2d_f4 nb_pair_nfet_l0p5_w2_2d_f4 0 dc {vdd / 2} ac 1

xpair_nfet_l0p5_w2_2d_f8_a na_pair_nfet_l0p5_w2_2d_f8 mid mid mid 0 0 pair_nfet_l0p5_w2_2d_f8
xpair_nfet_l0p5_w2_2d_f8_b mid nb_pair_nfet_l0p5_w2_2d_f8 mid mid 0 0 pair_nfet_l0p5_w2_2d_f8
va_pair_nfet_l0p5_w2_2d_f8 na_pair_nfet_l0p5_w2_2d_f8 0 dc {vdd / 2} ac 1
vb_pair_nfet_l0p5_w2_2d_f8 nb_pair_nfet_l0p5_w2_2d_f8 0 dc {vdd / 2} ac 1

xpair_nfet_l0p5_w2_2d_f16_a na_pair_nfet_l0p5_w2_2d_f16 mid mid mid 0 0 pair_nfet_l0p5_w2_2d_f16
xpair_nfet_l0p5_w2_2d_f16_b mid nb_pair_nfet_l0p5_w2_2d_f16 mid mid 0 0 pair_nfet_l0p5_w2_2d_f16
va_pair_nfet_l0p5_w2_2d_f16 na_pair_nfet_l0p5_w2_2d_f16 0 dc {vdd / 2} ac 1
vb_pair_nfet_l0p5_w2_2d_f16 nb_pair_nfet_l0p5_w2_2d_f16 0 dc {vdd / 2} ac 1

xpair_pfet_l0p35_w1_2d_f4_a na_pair_pfet_l0p35_w1_2d_f4 mid mid mid vdd vdd pair_pfet_l0p35_w1_2d_f4
xpair_pfet_l0p35_w1_2d_f4_b mid nb_pair_pfet_l0p35_w1_2d_f4 mid mid vdd vdd pair_pfet_l0p35_w1_2d_f4
va_pair_pfet_l0p35_w1_2d_f4 na_pair_pfet_l0p35_w1_2d_f4 0 dc {vdd / 2} ac 1
vb_pair_pfet_l0p35_w1_2d_f4 nb_pair_pfet_l0p35_w1_2d_f4 0 dc {vdd / 2} ac 1

xpair_pfet_l0p35_w1_2d_f8_a na_pair_pfet_l0p35_w1_2d_f8 mid mid mid vdd vdd pair_pfet_l0p35_w1_2d_f8
xpair_pfet_l0p35_w1_2d_f8_b mid nb_pair_pfet_l0p35_w1_2d_f8 mid mid vdd vdd pair_pfet_l0p35_w1_2d_f8
va_pair_pfet_l0p35_w1_2d_f8 na_pair_pfet_l0p35_w1_2d_f8 0 dc {vdd / 2} ac 1
vb_pair_pfet_l0p35_w1_2d_f8 nb_pair_pfet_l0p35_w1_2d_f8 0 dc {vdd / 2} ac 1

xpair_pfet_l0p35_w1_2d_f16_a na_pair_pfet_l0p35_w1_2d_f16 mid mid mid vdd vdd pair_pfet_l0p35_w1_2d_f16
xpair_pfet_l0p35_w1_2d_f16_b mid nb_pair_pfet_l0p35_w1_2d_f16 mid mid vdd vdd pair_pfet_l0p35_w1_2d_f16
va_pair_pfet_l0p35_w1_2d_f16 na_pair_pfet_l0p35_w1_2d_f16 0 dc {vdd / 2} ac 1
vb_pair_pfet_l0p35_w1_2d_f16 nb_pair_pfet_l0p35_w1_2d_f16 0 dc {vdd / 2} ac 1

xpair_pfet_l0p35_w2_2d_f4_a na_pair_pfet_l0p35_w2_2d_f4 mid mid mid vdd vdd pair_pfet_l0p35_w2_2d_f4
xpair_pfet_l0p35_w2_2d_f4_b mid nb_pair_pfet_l0p35_w2_2d_f4 mid mid vdd vdd pair_pfet_l0p35_w2_2d_f4
va_pair_pfet_l0p35_w2_2d_f4 na_pair_pfet_l0p35_w2_2d_f4 0 dc {vdd / 2} ac 1
vb_pair_pfet_l0p35_w2_2d_f4 nb_pair_pfet_l0p35_w2_2d_f4 0 dc {vdd / 2} ac 1

xpair_pfet_l0p35_w2_2d_f8_a na_pair_pfet_l0p35_w2_2d_f8 mid mid mid vdd vdd pair_pfet_l0p35_w2_2d_f8
xpair_pfet_l0p35_w2_2d_f8_b mid nb_pair_pfet_l0p35_w2_2d_f8 mid mid vdd vdd pair_pfet_l0p35_w2_2d_f8
va_pair_pfet_l0p35_w2_2d_f8 na_pair_pfet_l0p35_w2_2d_f8 0 dc {vdd / 2} ac 1
vb_pair_pfet_l0p35_w2_2d_f8 nb_pair_pfet_l0p35_w2_2d_f8 0 dc {vdd / 2} ac 1

xpair_pfet_l0p35_w2_2d_f16_a na_pair_pfet_l0p35_w2_2d_f16 mid mid mid vdd vdd pair_pfet_l0p35_w2_2d_f16
xpair_pfet_l0p35_w2_2d_f16_b mid nb_pair_pfet_l0p35_w2_2d_f16 mid mid vdd vdd pair_pfet_l0p35_w2_2d_f16
va_pair_pfet_l0p35_w2_2d_f16 na_pair_pfet_l0p35_w2_2d_f16 0 dc {vdd / 2} ac 1
vb_pair_pfet_l0p35_w2_2d_f16 nb_pair_pfet_l0p35_w2_2d_f16 0 dc {vdd / 2} ac 1

xpair_pfet_l0p35_w1_2d_f4_d2_a na_pair_pfet_l0p35_w1_2d_f4_d2 mid mid mid vdd vdd pair_pfet_l0p35_w1_2d_f4_d2
xpair_pfet_l0p35_w1_2d_f4_d2_b mid nb_pair_pfet_l0p35_w1_2d_f4_d2 mid mid vdd vdd pair_pfet_l0p35_w1_2d_f4_d2
va_pair_pfet_l0p35_w1_2d_f4_d2 na_pair_pfet_l0p35_w1_2d_f4_d2 0 dc {vdd / 2} ac 1
vb_pair_pfet_l0p35_w1_2d_f4_d2 nb_pair_pfet_l0p35_w1_2d_f4_d2 0 dc {vdd / 2} ac 1
* latch pairs: q against qb
xlatch_pair_2_a na_latch_pair_2 mid 0 0 latch_pair_2
xlatch_pair_2_b mid nb_latch_pair_2 0 0 latch_pair_2
va_latch_pair_2 na_latch_pair_2 0 dc {vdd / 2} ac 1
vb_latch_pair_2 nb_latch_pair_2 0 dc {vdd / 2} ac 1

xlatch_pair_4_a na_latch_pair_4 mid 0 0 latch_pair_4
xlatch_pair_4_b mid nb_latch_pair_4 0 0 latch_pair_4
va_latch_pair_4 na_latch_pair_4 0 dc {vdd / 2} ac 1
vb_latch_pair_4 nb_latch_pair_4 0 dc {vdd / 2} ac 1

xlatch_pair_8_a na_latch_pair_8 mid 0 0 latch_pair_8
xlatch_pair_8_b mid nb_latch_pair_8 0 0 latch_pair_8
va_latch_pair_8 na_latch_pair_8 0 dc {vdd / 2} ac 1
vb_latch_pair_8 nb_latch_pair_8 0 dc {vdd / 2} ac 1

* two-row latch pairs of the sweep, whose risers are placed by a search
xlatch_pair_l0p15_w1_2d_f4_a na_latch_pair_l0p15_w1_2d_f4 mid 0 0 latch_pair_l0p15_w1_2d_f4
xlatch_pair_l0p15_w1_2d_f4_b mid nb_latch_pair_l0p15_w1_2d_f4 0 0 latch_pair_l0p15_w1_2d_f4
va_latch_pair_l0p15_w1_2d_f4 na_latch_pair_l0p15_w1_2d_f4 0 dc {vdd / 2} ac 1
vb_latch_pair_l0p15_w1_2d_f4 nb_latch_pair_l0p15_w1_2d_f4 0 dc {vdd / 2} ac 1

xlatch_pair_l0p15_w1_2d_f8_a na_latch_pair_l0p15_w1_2d_f8 mid 0 0 latch_pair_l0p15_w1_2d_f8
xlatch_pair_l0p15_w1_2d_f8_b mid nb_latch_pair_l0p15_w1_2d_f8 0 0 latch_pair_l0p15_w1_2d_f8
va_latch_pair_l0p15_w1_2d_f8 na_latch_pair_l0p15_w1_2d_f8 0 dc {vdd / 2} ac 1
vb_latch_pair_l0p15_w1_2d_f8 nb_latch_pair_l0p15_w1_2d_f8 0 dc {vdd / 2} ac 1

xlatch_pair_l0p15_w1_2d_f16_a na_latch_pair_l0p15_w1_2d_f16 mid 0 0 latch_pair_l0p15_w1_2d_f16
xlatch_pair_l0p15_w1_2d_f16_b mid nb_latch_pair_l0p15_w1_2d_f16 0 0 latch_pair_l0p15_w1_2d_f16
va_latch_pair_l0p15_w1_2d_f16 na_latch_pair_l0p15_w1_2d_f16 0 dc {vdd / 2} ac 1
vb_latch_pair_l0p15_w1_2d_f16 nb_latch_pair_l0p15_w1_2d_f16 0 dc {vdd / 2} ac 1

xlatch_pair_l0p15_w2_2d_f4_a na_latch_pair_l0p15_w2_2d_f4 mid 0 0 latch_pair_l0p15_w2_2d_f4
xlatch_pair_l0p15_w2_2d_f4_b mid nb_latch_pair_l0p15_w2_2d_f4 0 0 latch_pair_l0p15_w2_2d_f4
va_latch_pair_l0p15_w2_2d_f4 na_latch_pair_l0p15_w2_2d_f4 0 dc {vdd / 2} ac 1
vb_latch_pair_l0p15_w2_2d_f4 nb_latch_pair_l0p15_w2_2d_f4 0 dc {vdd / 2} ac 1

xlatch_pair_l0p15_w2_2d_f8_a na_latch_pair_l0p15_w2_2d_f8 mid 0 0 latch_pair_l0p15_w2_2d_f8
xlatch_pair_l0p15_w2_2d_f8_b mid nb_latch_pair_l0p15_w2_2d_f8 0 0 latch_pair_l0p15_w2_2d_f8
va_latch_pair_l0p15_w2_2d_f8 na_latch_pair_l0p15_w2_2d_f8 0 dc {vdd / 2} ac 1
vb_latch_pair_l0p15_w2_2d_f8 nb_latch_pair_l0p15_w2_2d_f8 0 dc {vdd / 2} ac 1

xlatch_pair_l0p15_w2_2d_f16_a na_latch_pair_l0p15_w2_2d_f16 mid 0 0 latch_pair_l0p15_w2_2d_f16
xlatch_pair_l0p15_w2_2d_f16_b mid nb_latch_pair_l0p15_w2_2d_f16 0 0 latch_pair_l0p15_w2_2d_f16
va_latch_pair_l0p15_w2_2d_f16 na_latch_pair_l0p15_w2_2d_f16 0 dc {vdd / 2} ac 1
vb_latch_pair_l0p15_w2_2d_f16 nb_latch_pair_l0p15_w2_2d_f16 0 dc {vdd / 2} ac 1

xlatch_pair_l0p5_w1_2d_f4_a na_latch_pair_l0p5_w1_2d_f4 mid 0 0 latch_pair_l0p5_w1_2d_f4
xlatch_pair_l0p5_w1_2d_f4_b mid nb_latch_pair_l0p5_w1_2d_f4 0 0 latch_pair_l0p5_w1_2d_f4
va_latch_pair_l0p5_w1_2d_f4 na_latch_pair_l0p5_w1_2d_f4 0 dc {vdd / 2} ac 1
vb_latch_pair_l0p5_w1_2d_f4 nb_latch_pair_l0p5_w1_2d_f4 0 dc {vdd / 2} ac 1

xlatch_pair_l0p5_w1_2d_f8_a na_latch_pair_l0p5_w1_2d_f8 mid 0 0 latch_pair_l0p5_w1_2d_f8
xlatch_pair_l0p5_w1_2d_f8_b mid nb_latch_pair_l0p5_w1_2d_f8 0 0 latch_pair_l0p5_w1_2d_f8
va_latch_pair_l0p5_w1_2d_f8 na_latch_pair_l0p5_w1_2d_f8 0 dc {vdd / 2} ac 1
vb_latch_pair_l0p5_w1_2d_f8 nb_latch_pair_l0p5_w1_2d_f8 0 dc {vdd / 2} ac 1

xlatch_pair_l0p5_w1_2d_f16_a na_latch_pair_l0p5_w1_2d_f16 mid 0 0 latch_pair_l0p5_w1_2d_f16
xlatch_pair_l0p5_w1_2d_f16_b mid nb_latch_pair_l0p5_w1_2d_f16 0 0 latch_pair_l0p5_w1_2d_f16
va_latch_pair_l0p5_w1_2d_f16 na_latch_pair_l0p5_w1_2d_f16 0 dc {vdd / 2} ac 1
vb_latch_pair_l0p5_w1_2d_f16 nb_latch_pair_l0p5_w1_2d_f16 0 dc {vdd / 2} ac 1

xlatch_pair_l0p5_w2_2d_f4_a na_latch_pair_l0p5_w2_2d_f4 mid 0 0 latch_pair_l0p5_w2_2d_f4
xlatch_pair_l0p5_w2_2d_f4_b mid nb_latch_pair_l0p5_w2_2d_f4 0 0 latch_pair_l0p5_w2_2d_f4
va_latch_pair_l0p5_w2_2d_f4 na_latch_pair_l0p5_w2_2d_f4 0 dc {vdd / 2} ac 1
vb_latch_pair_l0p5_w2_2d_f4 nb_latch_pair_l0p5_w2_2d_f4 0 dc {vdd / 2} ac 1

xlatch_pair_l0p5_w2_2d_f8_a na_latch_pair_l0p5_w2_2d_f8 mid 0 0 latch_pair_l0p5_w2_2d_f8
xlatch_pair_l0p5_w2_2d_f8_b mid nb_latch_pair_l0p5_w2_2d_f8 0 0 latch_pair_l0p5_w2_2d_f8
va_latch_pair_l0p5_w2_2d_f8 na_latch_pair_l0p5_w2_2d_f8 0 dc {vdd / 2} ac 1
vb_latch_pair_l0p5_w2_2d_f8 nb_latch_pair_l0p5_w2_2d_f8 0 dc {vdd / 2} ac 1

xlatch_pair_l0p5_w2_2d_f16_a na_latch_pair_l0p5_w2_2d_f16 mid 0 0 latch_pair_l0p5_w2_2d_f16
xlatch_pair_l0p5_w2_2d_f16_b mid nb_latch_pair_l0p5_w2_2d_f16 0 0 latch_pair_l0p5_w2_2d_f16
va_latch_pair_l0p5_w2_2d_f16 na_latch_pair_l0p5_w2_2d_f16 0 dc {vdd / 2} ac 1
vb_latch_pair_l0p5_w2_2d_f16 nb_latch_pair_l0p5_w2_2d_f16 0 dc {vdd / 2} ac 1

xlatch_pair_l0p15_w1_2d_f4_d2_a na_latch_pair_l0p15_w1_2d_f4_d2 mid 0 0 latch_pair_l0p15_w1_2d_f4_d2
xlatch_pair_l0p15_w1_2d_f4_d2_b mid nb_latch_pair_l0p15_w1_2d_f4_d2 0 0 latch_pair_l0p15_w1_2d_f4_d2
va_latch_pair_l0p15_w1_2d_f4_d2 na_latch_pair_l0p15_w1_2d_f4_d2 0 dc {vdd / 2} ac 1
vb_latch_pair_l0p15_w1_2d_f4_d2 nb_latch_pair_l0p15_w1_2d_f4_d2 0 dc {vdd / 2} ac 1

* resistor pairs: resistor a against resistor b, each driven at one end with
* the other end open so that the whole resistor counts at 10 MHz
xresistor_pair_2_a na_resistor_pair_2 open_a2_resistor_pair_2 mid open_b2_resistor_pair_2 0 resistor_pair_2
xresistor_pair_2_b mid open_a1_resistor_pair_2 nb_resistor_pair_2 open_b1_resistor_pair_2 0 resistor_pair_2
va_resistor_pair_2 na_resistor_pair_2 0 dc {vdd / 2} ac 1
vb_resistor_pair_2 nb_resistor_pair_2 0 dc {vdd / 2} ac 1

xresistor_pair_4_a na_resistor_pair_4 open_a2_resistor_pair_4 mid open_b2_resistor_pair_4 0 resistor_pair_4
xresistor_pair_4_b mid open_a1_resistor_pair_4 nb_resistor_pair_4 open_b1_resistor_pair_4 0 resistor_pair_4
va_resistor_pair_4 na_resistor_pair_4 0 dc {vdd / 2} ac 1
vb_resistor_pair_4 nb_resistor_pair_4 0 dc {vdd / 2} ac 1

xresistor_pair_8_a na_resistor_pair_8 open_a2_resistor_pair_8 mid open_b2_resistor_pair_8 0 resistor_pair_8
xresistor_pair_8_b mid open_a1_resistor_pair_8 nb_resistor_pair_8 open_b1_resistor_pair_8 0 resistor_pair_8
va_resistor_pair_8 na_resistor_pair_8 0 dc {vdd / 2} ac 1
vb_resistor_pair_8 nb_resistor_pair_8 0 dc {vdd / 2} ac 1

* coupling capacitor pairs: gate plates at the bias of the clock gates and
* well plates at the input common mode, each plate against its twin
vgbias gbias 0 {vdd - 0.34}
vwbias wbias 0 {vdd - 0.3}

xcap_pair_8_gate_a na_cap_pair_8_gate gbias wbias wbias cap_pair_8
xcap_pair_8_gate_b gbias nb_cap_pair_8_gate wbias wbias cap_pair_8
va_cap_pair_8_gate na_cap_pair_8_gate 0 dc {vdd - 0.34} ac 1
vb_cap_pair_8_gate nb_cap_pair_8_gate 0 dc {vdd - 0.34} ac 1
xcap_pair_8_well_a gbias gbias na_cap_pair_8_well wbias cap_pair_8
xcap_pair_8_well_b gbias gbias wbias nb_cap_pair_8_well cap_pair_8
va_cap_pair_8_well na_cap_pair_8_well 0 dc {vdd - 0.3} ac 1
vb_cap_pair_8_well nb_cap_pair_8_well 0 dc {vdd - 0.3} ac 1

xcap_pair_20_gate_a na_cap_pair_20_gate gbias wbias wbias cap_pair_20
xcap_pair_20_gate_b gbias nb_cap_pair_20_gate wbias wbias cap_pair_20
va_cap_pair_20_gate na_cap_pair_20_gate 0 dc {vdd - 0.34} ac 1
vb_cap_pair_20_gate nb_cap_pair_20_gate 0 dc {vdd - 0.34} ac 1
xcap_pair_20_well_a gbias gbias na_cap_pair_20_well wbias cap_pair_20
xcap_pair_20_well_b gbias gbias wbias nb_cap_pair_20_well cap_pair_20
va_cap_pair_20_well na_cap_pair_20_well 0 dc {vdd - 0.3} ac 1
vb_cap_pair_20_well nb_cap_pair_20_well 0 dc {vdd - 0.3} ac 1

xcap_pair_32_gate_a na_cap_pair_32_gate gbias wbias wbias cap_pair_32
xcap_pair_32_gate_b gbias nb_cap_pair_32_gate wbias wbias cap_pair_32
va_cap_pair_32_gate na_cap_pair_32_gate 0 dc {vdd - 0.34} ac 1
vb_cap_pair_32_gate nb_cap_pair_32_gate 0 dc {vdd - 0.34} ac 1
xcap_pair_32_well_a gbias gbias na_cap_pair_32_well wbias cap_pair_32
xcap_pair_32_well_b gbias gbias wbias nb_cap_pair_32_well cap_pair_32
va_cap_pair_32_well na_cap_pair_32_well 0 dc {vdd - 0.3} ac 1
vb_cap_pair_32_well nb_cap_pair_32_well 0 dc {vdd - 0.3} ac 1

.control
ac lin 1 10meg 10meg

* capacitance from the imaginary part of each source current
let omega = 2 * pi * 10e6
foreach cell pair_nfet_abba pair_nfet_abab pair_pfet_2d
+ pair_nfet_l0p15_w1_2d_f4 pair_nfet_l0p15_w1_2d_f8 pair_nfet_l0p15_w1_2d_f16 pair_nfet_l0p15_w2_2d_f4 pair_nfet_l0p15_w2_2d_f8 pair_nfet_l0p15_w2_2d_f16
+ pair_nfet_l0p5_w1_2d_f4 pair_nfet_l0p5_w1_2d_f8 pair_nfet_l0p5_w1_2d_f16 pair_nfet_l0p5_w2_2d_f4 pair_nfet_l0p5_w2_2d_f8 pair_nfet_l0p5_w2_2d_f16
+ pair_pfet_l0p35_w1_2d_f4 pair_pfet_l0p35_w1_2d_f8 pair_pfet_l0p35_w1_2d_f16 pair_pfet_l0p35_w2_2d_f4 pair_pfet_l0p35_w2_2d_f8 pair_pfet_l0p35_w2_2d_f16
+ pair_pfet_l0p35_w1_2d_f4_d2
+ latch_pair_2 latch_pair_4 latch_pair_8
+ latch_pair_l0p15_w1_2d_f4 latch_pair_l0p15_w1_2d_f8 latch_pair_l0p15_w1_2d_f16 latch_pair_l0p15_w2_2d_f4 latch_pair_l0p15_w2_2d_f8 latch_pair_l0p15_w2_2d_f16
+ latch_pair_l0p5_w1_2d_f4 latch_pair_l0p5_w1_2d_f8 latch_pair_l0p5_w1_2d_f16 latch_pair_l0p5_w2_2d_f4 latch_pair_l0p5_w2_2d_f8 latch_pair_l0p5_w2_2d_f16 latch_pair_l0p15_w1_2d_f4_d2
+ resistor_pair_2 resistor_pair_4 resistor_pair_8
+ cap_pair_8_gate cap_pair_8_well cap_pair_20_gate cap_pair_20_well cap_pair_32_gate cap_pair_32_well
  let ca = -imag(i(va_$cell)) / omega * 1e15
  let cb = -imag(i(vb_$cell)) / omega * 1e15
  let mismatch = abs(ca - cb) / ((ca + cb) / 2) * 100
  echo "$cell: c_a $&ca fF, c_b $&cb fF"
  echo "c_a_ff = $&ca"
  echo "c_b_ff = $&cb"
  echo "mismatch_pct = $&mismatch"
end
.endc
.end
