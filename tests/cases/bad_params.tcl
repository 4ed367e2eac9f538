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
]

# Try each call, writing into the scratch folder
foreach {name call} $cases {
    lappend call folder $out
    if {[catch $call message]} {
        puts "arutile: refused $name: $message"
    } else {
        puts "arutile: built $name"
    }
}
