# p-tap ring around a row of pairs
ptap_ring::build ptap_ring_wide width 12 height 8
