# A sweep list that tiles one name twice
pair::build pair_twice device nfet pattern abab fingers 2
pair::build pair_twice device nfet pattern abba fingers 4
