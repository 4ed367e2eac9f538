# Deep n-well ring around one pair
dnwell_ring::build dnwell_ring_small around pair_nfet_abba
