# Coupling capacitor pair, 8 fingers of W 6 um and L 2 um a side
cap_pair::build cap_pair_8 fingers 8
