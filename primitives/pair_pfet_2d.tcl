# pfet pair, common centroid over two rows
pair::build pair_pfet_2d device pfet pattern 2d fingers 4 width 2 length 0.35
