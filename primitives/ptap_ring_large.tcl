# p-tap ring around a latch
ptap_ring::build ptap_ring_large around latch_pair_8
