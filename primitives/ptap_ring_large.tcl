# p-tap ring around a latch
ptap_ring::build ptap_ring_large width 24 height 12.2
