# nfet pair, common centroid in one row
pair::build pair_nfet_abba device nfet pattern abba fingers 4 width 1 length 0.15
