# Coupling capacitor pair, 20 fingers of W 6 um and L 2 um a side
cap_pair::build cap_pair_20 fingers 20
