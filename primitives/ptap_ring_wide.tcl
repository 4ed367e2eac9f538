# p-tap ring around a pfet pair, wider than the pair needs
ptap_ring::build ptap_ring_wide around pair_pfet_2d width 12
