# Bad tiler parameters are refused

source [file join [file dirname [info script]] helpers.tcl]

set out [scratch]
lassign [run_magic tests/cases/bad_params.tcl ARUTILE_OUT=$out] status output
set refusals {}
foreach line [split $output \n] {
    if {[regexp {^arutile: (refused|built) ([a-z_]+):? ?(.*)$} $line -> verdict name message]} {
        dict set refusals $name [list $verdict $message]
        puts "  $line"
    }
}

proc refusal {name} {
    if {![dict exists $::refusals $name]} {
        return "case $name did not run"
    }
    return [dict get $::refusals $name]
}

test params-0 {the cases ran in Magic} -body {
    list $status [dict size $refusals]
} -result {0 47}

foreach {name pattern} {
    zero_fingers {pair: fingers must be a whole number of at least 1 a device, not '0'}
    odd_abba {pair: ABBA places two-finger units that share a drain in A B B A order, so it needs a multiple of 4 fingers a device, not 3}
    abba_six {pair: ABBA places two-finger units that share a drain in A B B A order, so it needs a multiple of 4 fingers a device, not 6}
    odd_abab {pair: ABAB places two-finger units that share a drain, so it needs an even finger count a device, not 3}
    two_row_six {pair: a two-row centroid places one two-finger unit or more of each device in each row, so it needs a multiple of 4 fingers a device, not 6}
    unknown_device {pair: unknown device 'nmos'*}
    nfet_length {pair: length 0.149 um is under the nfet minimum of 0.15 um}
    pfet_length {pair: length 0.345 um is under the pfet minimum of 0.35 um}
    narrow {pair: width 0.41 um is under the nfet minimum of 0.42 um}
    no_leaf {pair: no leaf cell nfet_finger_w3_l0p15*}
    unknown_pattern {pair: unknown pattern 'abcd'*}
    pair_kit {kit 'nokit' is not drawn here*}
    ring_width {ptap_ring: inner width must be at least one tap, 0.5 um, not '0.45'}
    ring_height {ptap_ring: inner height must be at least one tap, 0.5 um, not '0'}
    ring_kit {kit 'nokit' is not drawn here*}
    latch_zero {latch_pair: fingers must be a whole number of at least 1 a device, not '0'}
    latch_odd {latch_pair: ABAB places two-finger units that share a drain, so it needs an even finger count a device, not 3}
    latch_abba_six {latch_pair: ABBA places two-finger units * not 6}
    latch_two_row {latch_pair: unknown pattern '2d'; the patterns are abab, abba}
    latch_pfet {latch_pair: unknown parameter 'device'}
    latch_length {latch_pair: length 0.149 um is under the nfet minimum of 0.15 um}
    latch_leaf {latch_pair: no leaf cell nfet_finger_w3_l0p15*}
    latch_kit {kit 'nokit' is not drawn here*}
    mirror_zero {mirror: ratio must be two whole numbers of two-finger units of at least 1, as 1:4, not '0:4'}
    mirror_garbled {mirror: ratio must be * not '1-4'}
    mirror_half {mirror: ratio must be * not '1:'}
    mirror_octal {mirror: ratio must be * not '08:00'}
    mirror_device {mirror: unknown device 'nmos'*}
    mirror_length {mirror: length 0.149 um is under the nfet minimum of 0.15 um}
    mirror_leaf {mirror: no leaf cell pfet_finger_w2_l0p5*}
    mirror_kit {kit 'nokit' is not drawn here*}
    resistor_zero {resistor_pair: segments must be a whole number of at least 1 a side, not '0'}
    resistor_fraction {resistor_pair: segments must be a whole number of at least 1 a side, not '1.5'}
    resistor_kind {resistor_pair: unknown resistor '1p41'*}
    resistor_kit {kit 'nokit' is not drawn here*}
    pair_half {pair: no leaf cell nfet_dummy_w0p5_l0p15 for a nfet of W 0.5 um and L 0.15 um}
    chain_none {chain: no stage; give stages as a list of {Wn Wp} in um}
    chain_one_width {chain: stage 2 gives '1.5'; each stage needs an nfet and a pfet width in um}
    chain_three_widths {chain: stage 1 gives '0.5 2.5 4'; each stage needs an nfet and a pfet width in um}
    chain_nfet_narrow {chain: stage 1 nfet width 0.4 um is under the nfet minimum of 0.42 um}
    chain_pfet_narrow {chain: stage 2 pfet width 0.41 um is under the pfet minimum of 0.42 um}
    chain_nfet_fraction {chain: stage 1 nfet width 1.6 um is not a whole number of fingers of the leaf widths 0.5, 1, 2 um}
    chain_pfet_fraction {chain: stage 1 pfet width 4.7 um is not a whole number of fingers of the leaf widths 0.5, 1, 2 um}
    chain_garbled {chain: stage 1 nfet width must be a positive number of um, not 'one'}
    chain_unknown {chain: unknown parameter 'length'}
    chain_kit {kit 'nokit' is not drawn here*}
} {
    test params-$name "refused: $name" -body {
        refusal $name
    } -match glob -result [list refused $pattern]
}

# Compared as a string, since the open brace changes how the result is quoted
test params-chain_unbalanced {refused: chain_unbalanced} -body {
    lassign [refusal chain_unbalanced] verdict message
    list $verdict [string equal $message "chain: stages must be a list of \{Wn Wp\} in um, not '\{0.5 2.5'"]
} -result {refused 1}

test params-nothing-written {no refused call wrote a file} -body {
    fileutil::find $out {file isfile}
} -result {}

file delete -force $out
cleanupTests
