# nfet pair, interdigitated
pair::build pair_nfet_abab device nfet pattern abab fingers 4 width 2 length 0.15
