# p-tap ring around one pair
ptap_ring::build ptap_ring_small width 6 height 5
