# Latch pair, two fingers a side, interdigitated
latch_pair::build latch_pair_2 pattern abab fingers 2 width 2 length 0.15
