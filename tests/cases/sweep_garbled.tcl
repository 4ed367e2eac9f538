# A sweep list whose second line calls no tiler
pair::build pair_good device nfet pattern abab fingers 2
pair_bad device nfet pattern abab fingers 2
