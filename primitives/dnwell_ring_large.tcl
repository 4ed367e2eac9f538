# Deep n-well ring around a latch
dnwell_ring::build dnwell_ring_large around latch_pair_8
