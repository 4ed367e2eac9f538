# Latch pair, four fingers a side, common centroid
latch_pair::build latch_pair_4 pattern abba fingers 4 width 1 length 0.15
