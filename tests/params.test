# Bad tiler parameters are refused

source [file join [file dirname [info script]] helpers.tcl]

# Copy the guarded cells, one of them without its netlist
set out [scratch]
set guarded [scratch]
file mkdir [file join $guarded mag] [file join $guarded spice]
foreach name {pair_nfet_abba pair_pfet_2d pair_nfet_abab} {
    file copy build/mag/$name.mag [file join $guarded mag]
    if {$name ne "pair_nfet_abab"} {
        file copy build/spice/$name.spice [file join $guarded spice]
    }
}
set copied [lsort [fileutil::find $guarded {file isfile}]]

lassign [run_magic tests/cases/bad_params.tcl ARUTILE_OUT=$out ARUTILE_GUARDED=$guarded] status output
set refusals {}
foreach line [split $output \n] {
    if {[regexp {^arutile: (refused|built|accepted) ([a-z_]+):? ?(.*)$} $line -> verdict name message]} {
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
} -result {0 101}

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
    ring_bare {ptap_ring: a ring without contents needs its inner width}
    ring_bare_height {ptap_ring: a ring without contents needs its inner height}
    ring_around_missing {ptap_ring: no tiled cell */mag/no_such_cell.mag to guard; tile it first}
    ring_around_name {ptap_ring: the guarded cell's name 'Pair' must be lower case letters, digits and underscores}
    ring_around_small {ptap_ring: inner width 6.25 um is under the 6.300 um that pair_nfet_abba needs with its clearance}
    ring_around_short {ptap_ring: inner height 3.65 um is under the 3.700 um that pair_nfet_abba needs with its clearance}
    ring_no_netlist {ptap_ring: no netlist */spice/pair_nfet_abab.spice of the guarded cell}
    dnwell_bare {dnwell_ring: a ring without contents needs its inner width}
    dnwell_width {dnwell_ring: inner width must be at least one tap, 0.5 um, not '0.45'}
    dnwell_kit {kit 'nokit' is not drawn here*}
    dnwell_body_vdd {dnwell_ring: body net vdd would join the isolated p-well to the n-well ring's vdd}
    dnwell_body_name {dnwell_ring: body net 'VSS' must be lower case letters, digits and underscores}
    dnwell_unknown {dnwell_ring: unknown parameter 'sensitive'}
    dnwell_pfet {dnwell_ring: the isolated p-well is the body of the guarded cell's nfets, so body 'vss' must be one of pair_pfet_2d's ports (da, db, ga, gb, s, vdd)}
    dnwell_small {dnwell_ring: inner height 3.65 um is under the 3.700 um that pair_nfet_abba needs with its clearance}
    latch_zero {latch_pair: fingers must be a whole number of at least 1 a device, not '0'}
    latch_odd {latch_pair: ABAB places two-finger units that share a drain, so it needs an even finger count a device, not 3}
    latch_abba_six {latch_pair: ABBA places two-finger units * not 6}
    latch_pattern {latch_pair: unknown pattern 'abcd'; the patterns are abab, abba, 2d}
    pair_no_dummy {pair: dummies must be a whole number of at least 1 at each row end, not '0'}
    latch_dummy_fraction {latch_pair: dummies must be a whole number of at least 1 at each row end, not '1.5'}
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
    ring_huge {ptap_ring: a ring without contents needs its inner height}
    ring_huge_height {ptap_ring: the cell would be about 1000000001.20 x 6.20 um, 6200000007 um2, over the 40000 um2 that a tiled cell may take}
    chain_huge {chain: the cell would be about 250005.50 x 6.70 um, 1675037 um2, over the 40000 um2 that a tiled cell may take}
    latch_huge {latch_pair: the cell would be about 500002.00 x 6.20 um, 3100012 um2, over the 40000 um2 that a tiled cell may take}
    pair_huge {pair: the cell would be about 1000002.00 x 3.40 um, 3400007 um2, over the 40000 um2 that a tiled cell may take}
    mirror_huge {mirror: the cell would be about 160004.00 x 4.40 um, 704018 um2, over the 40000 um2 that a tiled cell may take}
    resistor_huge {resistor_pair: the cell would be about 240002.50 x 11.40 um, 2736028 um2, over the 40000 um2 that a tiled cell may take}
    pair_past_bound {pair: the cell would be about 11766.00 x 3.40 um, 40004 um2, over *}
    latch_past_bound {latch_pair: the cell would be about 11766.00 x 3.40 um, 40004 um2, over *}
    mirror_past_bound {mirror: the cell would be about 9092.00 x 4.40 um, 40005 um2, over *}
    resistor_past_bound {resistor_pair: the cell would be about 3509.00 x 11.40 um, 40003 um2, over *}
    chain_past_bound {chain: the cell would be about 5970.50 x 6.70 um, 40002 um2, over *}
    ring_past_bound {ptap_ring: the cell would be about 200.70 x 199.70 um, 40080 um2, over *}
    dnwell_past_bound {dnwell_ring: the cell would be about 200.70 x 199.70 um, 40080 um2, over *}
    ring_around_past_bound {ptap_ring: the cell would be about 200.70 x 199.70 um, 40080 um2, over *}
    cap_zero {cap_pair: fingers must be a whole number of at least 1 a capacitor, not '0'}
    cap_fraction {cap_pair: fingers must be a whole number of at least 1 a capacitor, not '2.5'}
    cap_length {cap_pair: length 0.345 um is under the pfet minimum of 0.35 um}
    cap_nfet {cap_pair: each capacitor's n-well is its plate, so the device must be a pfet, not 'nfet'}
    cap_device {cap_pair: unknown device 'pmos'*}
    cap_kit {kit 'nokit' is not drawn here*}
    cap_leaf {cap_pair: no leaf cell capacitor_finger_w6_l0p5 for a capacitor finger of W 6 um and L 0.5 um}
    cap_width {cap_pair: width must be a positive number of um, not 'six'}
    cap_no_dummy {cap_pair: dummies must be a whole number of at least 1 at each row end, not '0'}
    cap_unknown {cap_pair: unknown parameter 'pattern'}
    cap_huge {cap_pair: the cell would be about 4600012.00 x 8.30 um, 38180100 um2, over the 40000 um2 that a tiled cell may take}
    cap_past_bound {cap_pair: the cell would be about 4823.60 x 8.30 um, 40036 um2, over *}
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

# A size just at what the guarded cell needs is tiled, and so are rings at the bound
foreach name {ring_at_limit dnwell_at_limit ring_at_bound dnwell_at_bound} {
    test params-$name "tiled: $name" -body {
        lindex [refusal $name] 0
    } -result built
}

# Hand values at the bound of 40000 um2: an abab nfet pair of W 1 um is
# 1.55 um plus 1 um a finger long, 2 um more once its taps are rounded up,
# and 3.4 um tall, so 11762 fingers take 39995.6 um2; a 1:5679 mirror is
# 9090 um by 4.4 um; 1460 resistor segments are 3506.5 um by 11.4 um; and a
# chain whose second nfet is 23858 um wide is 5970 um by 6.7 um. A capacitor
# pair of 1045 fingers a side is two rows of 2 x 2.35 + 1045 x 2.3 + 0.25 um
# with 0.2 um of n-well at both ends and 1.3 um between the wells, 4819 um by
# 8.3 um, 39997.7 um2
foreach name {pair_at_bound latch_at_bound mirror_at_bound resistor_at_bound chain_at_bound cap_at_bound} {
    test params-$name "accepted by the check: $name" -body {
        lindex [refusal $name] 0
    } -result accepted
}

test params-nothing-written {no refused call wrote a file} -body {
    set written [lsort [fileutil::find $guarded {file isfile}]]
    set tiled {}
    foreach name {ring_at_limit dnwell_at_limit ring_at_bound dnwell_at_bound} {
        lappend tiled [file join $guarded mag $name.mag] [file join $guarded spice $name.spice]
    }
    list [fileutil::find $out {file isfile}] [expr {$written eq [lsort [concat $copied $tiled]]}]
} -result {{} 1}

# The frame that the bound is applied to, against the drawn cells: the
# n-well of a pfet cell overhangs it by 0.2 um at both ends, and a ring's frame
# is its p-ring's inner area with the ring's border around it
source checks/tap_ring.tcl
foreach library {grid spice pair latch_pair mirror resistor_pair ptap_ring dnwell_ring chain cap_pair} {
    source [file join tilers $library.tcl]
}

test params-bound-at {a frame of exactly 40000 um2 is accepted} -body {
    grid::check_bound probe 200 200
} -result {}

test params-bound-past {a frame just over 40000 um2 is refused, whichever side is longer} -body {
    list [catch {grid::check_bound probe 200.01 200} first] [catch {grid::check_bound probe 200 200.01} second] $first
} -result {1 1 {probe: the cell would be about 200.01 x 200.00 um, 40002 um2, over the 40000 um2 that a tiled cell may take}}

proc estimate {tiler options mag} {
    set params [dict merge [set ${tiler}::defaults] $options]
    switch -- $tiler {
        pair - latch_pair {
            dict with params {}
            return [pair::extent $pattern $fingers $width $length $dummies]
        }
        mirror {
            set params [mirror::check estimate $options]
            dict with params {}
            return [pair::extent abab [expr {$input + $output}] $width $length $dummies]
        }
        resistor_pair {
            dict with params {}
            return [resistor_pair::extent $resistor $segments]
        }
        chain {
            return [chain::extent [dict get [chain::check estimate $options] fingers]]
        }
        cap_pair {
            dict with params {}
            return [cap_pair::extent $fingers $width $length $dummies]
        }
        ptap_ring - dnwell_ring {
            set border [expr {$tiler eq "ptap_ring" ? 0.6 : 2.1}]
            lassign [dict get $mag properties inner] left bottom right upper
            return [list [expr {$right - $left + 2 * $border}] [expr {$upper - $bottom + 2 * $border}]]
        }
    }
}

test params-frame {the estimated frame of every primitive and sweep set matches its drawn box} -body {
    set wrong {}
    set sets [dict merge [primitive_parameters] [sweep_parameters]]
    dict for {name entry} $sets {
        set path build/mag/$name.mag
        lassign [dict get [tap_ring::read_layout $path] bbox] x1 y1 x2 y2
        lassign [estimate [dict get $entry tiler] [dict get $entry params] [mag::read params $path]] width height
        set over_x [expr {($x2 - $x1) / 1000.0 - $width}]
        set over_y [expr {($y2 - $y1) / 1000.0 - $height}]
        if {$over_x < -1e-6 || $over_x > 0.4 + 1e-6 || abs($over_y) > 1e-6} {
            lappend wrong "$name: drawn [expr {($x2 - $x1) / 1000.0}] x [expr {($y2 - $y1) / 1000.0}] um, estimated $width x $height um"
        }
    }
    list [dict size $sets] [join $wrong \n]
} -result {179 {}}

file delete -force $out $guarded
cleanupTests
