# Deep n-well ring around a mirror, taller than the mirror needs
dnwell_ring::build dnwell_ring_wide around mirror_1to4 height 8
