# Access cells of the primitives

# Route every port of each primitive in metal3 to its frame edge
access::build access_cap_pair_20 around cap_pair_20
access::build access_cap_pair_32 around cap_pair_32
access::build access_cap_pair_8 around cap_pair_8
access::build access_chain_2 around chain_2
access::build access_chain_3 around chain_3
access::build access_chain_4 around chain_4
access::build access_dnwell_ring_large around dnwell_ring_large
access::build access_dnwell_ring_small around dnwell_ring_small
access::build access_dnwell_ring_wide around dnwell_ring_wide
access::build access_latch_pair_2 around latch_pair_2
access::build access_latch_pair_4 around latch_pair_4
access::build access_latch_pair_8 around latch_pair_8
access::build access_mirror_1to1 around mirror_1to1
access::build access_mirror_1to4 around mirror_1to4
access::build access_mirror_2to3 around mirror_2to3
access::build access_pair_nfet_abab around pair_nfet_abab
access::build access_pair_nfet_abba around pair_nfet_abba
access::build access_pair_pfet_2d around pair_pfet_2d
access::build access_ptap_ring_large around ptap_ring_large
access::build access_ptap_ring_small around ptap_ring_small
access::build access_ptap_ring_wide around ptap_ring_wide
access::build access_resistor_pair_2 around resistor_pair_2
access::build access_resistor_pair_4 around resistor_pair_4
access::build access_resistor_pair_8 around resistor_pair_8
