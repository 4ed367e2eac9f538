# p-tap ring around one pair
ptap_ring::build ptap_ring_small around pair_nfet_abba
