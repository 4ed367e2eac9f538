# Coupling capacitor pair, 32 fingers of W 6 um and L 2 um a side
cap_pair::build cap_pair_32 fingers 32
