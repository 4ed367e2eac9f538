# Latch pair, eight fingers a side, common centroid
latch_pair::build latch_pair_8 pattern abba fingers 8 width 2 length 0.15
