# P-tap rings joined to a metal2 vss pin by a via stack, and one without it
# Both hold pair_nfet_abba from build/, whose vss rail is joined to the same
# metal2 strap. Without the ring's via the ring still reaches vss through
# the substrate, so both extract to the same netlist.
set out $::env(ARUTILE_OUT)
set contents [ptap_ring::contents ptap_ring pair_nfet_abba build]
set side [grid::frame tap_height]
lassign [ptap_ring::inner_taps ptap_ring {width {} height {}} $contents [ptap_ring::clearance] $side] columns rows
foreach {name joined} {ring_via_joined 1 ring_via_missing 0} {
    grid::start $name
    set inner [ptap_ring::draw {} 0 0 $columns $rows]
    lassign [ptap_ring::offset $contents $inner] dx dy
    grid::place_origin pair_nfet_abba guarded $dx $dy

    # metal2 strap from the pair's vss rail down over the ring's bottom side
    foreach port [dict get $contents ports] {
        lassign $port net x y
        if {$net eq "vss"} {
            set x [expr {$x + $dx}]
            set y [expr {$y + $dy}]
        }
    }
    set ring_y [expr {$side / 2.0}]
    grid::place_origin via_m1_m2 via_pair $x $y
    if {$joined} {
        grid::place_origin via_m1_m2 via_ring $x $ring_y
    }
    grid::paint metal2 [expr {$x - 0.16}] [expr {$ring_y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    grid::port vss 1 $x [expr {($y + $ring_y) / 2.0}] metal2
    grid::finish $name $out
}
