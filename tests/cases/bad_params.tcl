# Tiler calls that must be refused

set out $::env(ARUTILE_OUT)
set cases [list \
    zero_fingers {pair::build bad_zero device nfet pattern abba fingers 0} \
    odd_abba {pair::build bad_odd device nfet pattern abba fingers 3} \
    abba_six {pair::build bad_six device nfet pattern abba fingers 6} \
    odd_abab {pair::build bad_odd_abab device nfet pattern abab fingers 3 width 2} \
    two_row_six {pair::build bad_two_row device pfet pattern 2d fingers 6 width 2 length 0.35} \
    unknown_device {pair::build bad_device device nmos pattern abba fingers 4} \
    nfet_length {pair::build bad_nfet_length device nfet fingers 4 length 0.149} \
    pfet_length {pair::build bad_pfet_length device pfet pattern 2d fingers 4 width 2 length 0.345} \
    narrow {pair::build bad_narrow device nfet fingers 4 width 0.41} \
    no_leaf {pair::build bad_leaf device nfet fingers 4 width 3} \
    unknown_pattern {pair::build bad_pattern device nfet pattern abcd fingers 4} \
    pair_kit {pair::build bad_kit kit nokit device nfet fingers 4} \
    ring_width {ptap_ring::build bad_ring width 0.45 height 5} \
    ring_height {ptap_ring::build bad_ring height 0 width 5} \
    ring_kit {ptap_ring::build bad_ring kit nokit} \
    ring_bare {ptap_ring::build bad_ring} \
    ring_bare_height {ptap_ring::build bad_ring width 5} \
    ring_around_missing {ptap_ring::build bad_ring around no_such_cell} \
    ring_around_name {ptap_ring::build bad_ring around Pair} \
    ring_around_small {ptap_ring::build bad_ring around pair_nfet_abba width 6.25 folder @guarded} \
    ring_around_short {ptap_ring::build bad_ring around pair_nfet_abba height 3.65 folder @guarded} \
    ring_no_netlist {ptap_ring::build bad_ring around pair_nfet_abab folder @guarded} \
    ring_at_limit {ptap_ring::build ring_at_limit around pair_nfet_abba width 6.3 height 3.7 folder @guarded} \
    dnwell_bare {dnwell_ring::build bad_dnwell} \
    dnwell_width {dnwell_ring::build bad_dnwell width 0.45 height 5} \
    dnwell_kit {dnwell_ring::build bad_dnwell kit nokit} \
    dnwell_body_vdd {dnwell_ring::build bad_dnwell width 5 height 5 body vdd} \
    dnwell_body_name {dnwell_ring::build bad_dnwell width 5 height 5 body VSS} \
    dnwell_unknown {dnwell_ring::build bad_dnwell width 5 height 5 sensitive 1} \
    dnwell_pfet {dnwell_ring::build bad_dnwell around pair_pfet_2d folder @guarded} \
    dnwell_small {dnwell_ring::build bad_dnwell around pair_nfet_abba height 3.65 folder @guarded} \
    dnwell_at_limit {dnwell_ring::build dnwell_at_limit around pair_nfet_abba width 6.3 height 3.7 folder @guarded} \
    latch_zero {latch_pair::build bad_latch fingers 0} \
    latch_odd {latch_pair::build bad_latch pattern abab fingers 3} \
    latch_abba_six {latch_pair::build bad_latch pattern abba fingers 6} \
    latch_pattern {latch_pair::build bad_latch pattern abcd fingers 4} \
    pair_no_dummy {pair::build bad_pair dummies 0} \
    latch_dummy_fraction {latch_pair::build bad_latch dummies 1.5} \
    latch_pfet {latch_pair::build bad_latch device pfet fingers 4} \
    latch_length {latch_pair::build bad_latch fingers 4 length 0.149} \
    latch_leaf {latch_pair::build bad_latch fingers 4 width 3} \
    latch_kit {latch_pair::build bad_latch kit nokit} \
    mirror_zero {mirror::build bad_mirror ratio 0:4} \
    mirror_garbled {mirror::build bad_mirror ratio 1-4} \
    mirror_half {mirror::build bad_mirror ratio 1:} \
    mirror_octal {mirror::build bad_mirror ratio 08:00} \
    mirror_device {mirror::build bad_mirror device nmos} \
    mirror_length {mirror::build bad_mirror length 0.149} \
    mirror_leaf {mirror::build bad_mirror device pfet length 0.5} \
    mirror_kit {mirror::build bad_mirror kit nokit} \
    resistor_zero {resistor_pair::build bad_resistor segments 0} \
    resistor_fraction {resistor_pair::build bad_resistor segments 1.5} \
    resistor_kind {resistor_pair::build bad_resistor resistor 1p41} \
    resistor_kit {resistor_pair::build bad_resistor kit nokit} \
    pair_half {pair::build bad_half device nfet pattern abab fingers 2 width 0.5} \
    chain_none {chain::build bad_chain stages {}} \
    chain_one_width {chain::build bad_chain stages {{0.5 2.5} {1.5}}} \
    chain_three_widths {chain::build bad_chain stages {{0.5 2.5 4}}} \
    chain_nfet_narrow {chain::build bad_chain stages {{0.4 2}}} \
    chain_pfet_narrow {chain::build bad_chain stages {{1 2} {2 0.41}}} \
    chain_nfet_fraction {chain::build bad_chain stages {{1.6 4.5}}} \
    chain_pfet_fraction {chain::build bad_chain stages {{1 4.7}}} \
    chain_garbled {chain::build bad_chain stages {{one 2}}} \
    chain_unbalanced {chain::build bad_chain stages "\{0.5 2.5"} \
    chain_unknown {chain::build bad_chain length 0.5} \
    chain_kit {chain::build bad_chain kit nokit} \
    ring_huge {ptap_ring::build t2 width 1e9} \
    ring_huge_height {ptap_ring::build t2 width 1e9 height 5} \
    chain_huge {chain::build c2 stages {{0.5 2.5} {1e6 1}}} \
    latch_huge {latch_pair::build l2 fingers 1000000} \
    pair_huge {pair::build p5 fingers 1000000} \
    mirror_huge {mirror::build m6 ratio 1:100000} \
    resistor_huge {resistor_pair::build r3 segments 100000} \
    pair_past_bound {pair::build bad_pair pattern abab fingers 11764} \
    latch_past_bound {latch_pair::build bad_latch pattern abab fingers 11764} \
    mirror_past_bound {mirror::build bad_mirror ratio 1:5680} \
    resistor_past_bound {resistor_pair::build bad_resistor segments 1461} \
    chain_past_bound {chain::build bad_chain stages {{0.5 2.5} {23860 1}}} \
    ring_past_bound {ptap_ring::build bad_ring width 199.5 height 198.5} \
    dnwell_past_bound {dnwell_ring::build bad_dnwell width 196.5 height 195.5} \
    ring_around_past_bound {ptap_ring::build bad_ring around pair_nfet_abba width 199.5 height 198.5 folder @guarded} \
    ring_at_bound {ptap_ring::build ring_at_bound width 199 height 198.5 folder @guarded} \
    dnwell_at_bound {dnwell_ring::build dnwell_at_bound width 196 height 195.5 folder @guarded} \
    cap_zero {cap_pair::build bad_cap fingers 0} \
    cap_fraction {cap_pair::build bad_cap fingers 2.5} \
    cap_length {cap_pair::build bad_cap length 0.345} \
    cap_nfet {cap_pair::build bad_cap device nfet} \
    cap_device {cap_pair::build bad_cap device pmos} \
    cap_kit {cap_pair::build bad_cap kit nokit} \
    cap_leaf {cap_pair::build bad_cap length 0.5} \
    cap_width {cap_pair::build bad_cap width six} \
    cap_no_dummy {cap_pair::build bad_cap dummies 0} \
    cap_unknown {cap_pair::build bad_cap pattern abba} \
    cap_huge {cap_pair::build c2 fingers 1000000} \
    cap_past_bound {cap_pair::build bad_cap fingers 1046} \
]

# Sets at the bound whose tiling would take long, checked but not drawn
set checked [list \
    pair_at_bound {pair::check pair_at_bound {pattern abab fingers 11762}} \
    latch_at_bound {latch_pair::check latch_at_bound {pattern abab fingers 11762}} \
    mirror_at_bound {mirror::check mirror_at_bound {ratio 1:5679}} \
    resistor_at_bound {resistor_pair::check resistor_at_bound {segments 1460}} \
    chain_at_bound {chain::check chain_at_bound {stages {{0.5 2.5} {23858 1}}}} \
    cap_at_bound {cap_pair::check cap_at_bound {fingers 1045}} \
]

# Try each call, writing into the scratch folder or beside the guarded cells
foreach {name call} $cases {
    if {[lsearch -exact $call @guarded] >= 0} {
        set call [string map [list @guarded $::env(ARUTILE_GUARDED)] $call]
    } else {
        lappend call folder $out
    }
    if {[catch $call message]} {
        puts "arutile: refused $name: $message"
    } else {
        puts "arutile: built $name"
    }
}
foreach {name call} $checked {
    if {[catch $call message]} {
        puts "arutile: refused $name: $message"
    } else {
        puts "arutile: accepted $name"
    }
}
