# Leaf cells of arutile

namespace eval leaf {
    # finger families drawn: kind width length
    variable families {
        {nfet 1 0.15}
        {nfet 2 0.15}
        {nfet 1 0.5}
        {nfet 2 0.5}
        {pfet 1 0.35}
        {pfet 2 0.35}
    }

    # narrow fingers for the chain's taper, drawn without dummies
    variable narrow {
        {nfet 0.5 0.15}
        {pfet 0.5 0.35}
    }

    # decap unit: an nfet of W 2 um and L 1 um
    variable decap {2 1}

    # coupling capacitor finger: a pfet of W 6 um and L 2 um
    variable capacitor {6 2}
}

# Bottom edges of contacts of one size, centred in a span
proc leaf::row_of {low high size space} {
    set count [expr {int(floor(($high - $low + $space) / ($size + $space) + 1e-6))}]
    if {$count < 1} {
        error "no room for a contact between $low and $high"
    }
    set used [expr {$count * $size + ($count - 1) * $space}]
    set start [expr {$low + ($high - $low - $used) / 2.0}]
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [grid::snap [expr {$start + $index * ($size + $space)}]]
    }
    return $edges
}

# Source or drain column: diffusion contacts, li and metal1
proc leaf::column {kind x bottom top metal_bottom metal_top} {
    set contact [grid::device $kind contact]
    set licon [grid::rule licon]
    set mcon [grid::rule mcon]
    set enclosure [grid::rule diff_licon_end]

    # draw li and metal1 first, contacts last
    set cuts [row_of [expr {$bottom + $enclosure}] [expr {$top - $enclosure}] $licon [grid::rule licon_space]]
    set li_bottom [expr {[lindex $cuts 0] - [grid::rule li_licon_end]}]
    set li_top [expr {[lindex $cuts end] + $licon + [grid::rule li_licon_end]}]
    grid::paint locali $x $li_bottom [expr {$x + $licon}] $li_top
    set m1x [expr {$x - [grid::rule m1_mcon]}]
    grid::paint metal1 $m1x $metal_bottom [expr {$m1x + [grid::frame column]}] $metal_top

    # place contacts
    foreach edge $cuts {
        grid::paint $contact $x $edge [expr {$x + $licon}] [expr {$edge + $licon}]
    }
    set low [expr {max($li_bottom, $metal_bottom + [grid::rule m1_mcon_end])}]
    set high [expr {min($li_top, $metal_top - [grid::rule m1_mcon_end])}]
    foreach edge [row_of $low $high $mcon [grid::rule mcon_space]] {
        grid::paint mcon $x $edge [expr {$x + $mcon}] [expr {$edge + $mcon}]
    }
    return [list $li_bottom $li_top]
}

# Gate straps in li and metal1 across a cell, at both heads
proc leaf::straps {width bottom top} {
    set licon [grid::rule licon]
    set offset [grid::frame strap_licon]
    set metal [expr {$offset - [grid::rule m1_mcon]}]
    grid::paint locali 0 [expr {$top + $offset}] $width [expr {$top + $offset + $licon}]
    grid::paint locali 0 [expr {$bottom - $offset - $licon}] $width [expr {$bottom - $offset}]
    grid::paint metal1 0 [expr {$top + $metal}] $width [expr {$top + $metal + $licon + 2 * [grid::rule m1_mcon]}]
    grid::paint metal1 0 [expr {$bottom - $metal - $licon - 2 * [grid::rule m1_mcon]}] $width [expr {$bottom - $metal}]
}

# Gate with its poly pad and contact at the top head
proc leaf::gate {kind centre length bottom top {metal 1}} {
    set licon [grid::rule licon]
    set half [expr {$length / 2.0}]
    set extension [grid::rule poly_ext]
    set pad [grid::pad_width $length]
    set contact_bottom [expr {$top + [grid::frame strap_licon]}]
    set contact_top [expr {$contact_bottom + $licon}]
    set end [grid::rule poly_licon_end]

    set reach [expr {max($top + $extension, $contact_bottom - $end)}]
    grid::paint poly [expr {$centre - $half}] [expr {$bottom - $extension}] [expr {$centre + $half}] $reach
    grid::paint poly [expr {$centre - $pad / 2.0}] [expr {$contact_bottom - $end}] [expr {$centre + $pad / 2.0}] [expr {$contact_top + $end}]
    grid::paint [grid::device $kind gate] [expr {$centre - $half}] $bottom [expr {$centre + $half}] $top
    grid::paint polycont [expr {$centre - $licon / 2.0}] $contact_bottom [expr {$centre + $licon / 2.0}] $contact_top
    if {$metal} {
        grid::paint mcon [expr {$centre - $licon / 2.0}] $contact_bottom [expr {$centre + $licon / 2.0}] $contact_top
    }
}

# Gate contacted along its whole length above its top edge, with li over the
# contacts; returns the li's left and right edges
proc leaf::long_gate {kind left length bottom top} {
    set licon [grid::rule licon]
    set right [expr {$left + $length}]
    set contact_bottom [expr {$top + [grid::frame strap_licon]}]
    set contact_top [expr {$contact_bottom + $licon}]
    set end [grid::rule poly_licon_end]
    grid::paint poly $left [expr {$bottom - [grid::rule poly_ext]}] $right [expr {$contact_top + $end}]
    grid::paint [grid::device $kind gate] $left $bottom $right $top
    set side [grid::rule poly_licon]
    foreach edge [row_of [expr {$left + $side}] [expr {$right - $side}] $licon [grid::rule licon_space]] {
        grid::paint polycont $edge $contact_bottom [expr {$edge + $licon}] $contact_top
    }
    set li_left [expr {$left + $side - [grid::rule li_licon_end]}]
    set li_right [expr {$right - $side + [grid::rule li_licon_end]}]
    grid::paint locali $li_left $contact_bottom $li_right $contact_top
    return [list $li_left $li_right]
}

proc leaf::tag {role} {
    property generator cells/leaf.tcl
    property role $role
}

# Start a cell of a finger row: diffusion across its width, and the well of a pfet
proc leaf::body {name kind width cell_width} {
    set bottom [grid::frame head]
    set top [expr {$bottom + $width}]
    grid::start $name
    grid::paint [grid::device $kind diff] 0 $bottom $cell_width $top
    if {[grid::device $kind well] ne ""} {
        grid::paint nwell 0 0 $cell_width [grid::cell_height $width]
    }
    return [list $bottom $top]
}

# Gate straps and the source or drain column at the left edge
proc leaf::signal_side {kind cell_width bottom top} {
    straps $cell_width $bottom $top
    set overhang [grid::frame column_overhang]
    column $kind [grid::frame contact_x] $bottom $top [expr {$bottom - $overhang}] [expr {$top + $overhang}]
}

# One finger: contact column on the left, gate, diffusion up to the next column
proc leaf::finger {kind width length} {
    set name [grid::finger_name $kind finger $width $length]
    set pitch [grid::finger_pitch $length]
    lassign [body $name $kind $width $pitch] bottom top
    signal_side $kind $pitch $bottom $top
    gate $kind [grid::finger_gate $length] $length $bottom $top
    tag finger
    return $name
}

# Dummy end: gate tied in li to an outer column on the rail
proc leaf::dummy {kind width length} {
    set name [grid::finger_name $kind dummy $width $length]
    set licon [grid::rule licon]
    set rail [grid::frame dummy_rail_x]
    set centre [grid::snap [expr {[grid::frame dummy_gate_x] + $length / 2.0}]]
    lassign [body $name $kind $width [grid::dummy_width $length]] bottom top

    # rail column over the whole height, so it meets the tap rows
    lassign [column $kind $rail $bottom $top 0 [grid::cell_height $width]] li_bottom li_top
    set tie_bottom [expr {$top + [grid::frame strap_licon]}]
    grid::paint locali $rail $li_top [expr {$rail + $licon}] [expr {$tie_bottom + $licon}]
    set end [grid::rule li_licon_end]
    grid::paint locali $rail [expr {$tie_bottom - $end}] [expr {$centre + $licon / 2.0}] [expr {$tie_bottom + $licon + $end}]
    gate $kind $centre $length $bottom $top 0
    tag dummy
    return $name
}

# Last source or drain column of a row, before the right dummy
proc leaf::end {kind width} {
    set name [grid::finger_name $kind end $width 0]
    set cell_width [grid::frame end_width]
    lassign [body $name $kind $width $cell_width] bottom top
    signal_side $kind $cell_width $bottom $top
    tag end
    return $name
}

# Tap: a diffusion stripe along x with one contact, metal1 over the whole cell
proc leaf::tap {name diff contact well} {
    set length [grid::frame tap_length]
    set height [grid::frame tap_height]
    set licon [grid::rule licon]
    set x [expr {($length - $licon) / 2.0}]
    set y [expr {($height - $licon) / 2.0}]
    grid::start $name

    if {$well ne ""} {
        grid::paint $well 0 0 $length $height
    }
    grid::paint $diff 0 0.18 $length [expr {$height - 0.18}]
    grid::paint locali 0 $y $length [expr {$y + $licon}]
    grid::paint metal1 0 0 $length $height
    grid::paint $contact $x $y [expr {$x + $licon}] [expr {$y + $licon}]
    grid::paint mcon $x $y [expr {$x + $licon}] [expr {$y + $licon}]
    tag tap
    return $name
}

# Ring corner: joins a stripe along x with one along y, contacted through the sides
proc leaf::corner {} {
    set name ptap_corner
    set size [grid::frame tap_height]
    grid::start $name

    grid::paint psd 0.18 0.18 $size [expr {$size - 0.18}]
    grid::paint psd 0.18 [expr {$size - 0.18}] [expr {$size - 0.18}] $size
    grid::paint metal1 0 0 $size $size
    tag corner
    return $name
}

# Poly resistor segment along y: contact heads at both ends, metal1 pads over them
proc leaf::resistor {kind} {
    set name [grid::resistor_name $kind]
    set width [grid::resistor $kind width]
    set head [grid::resistor $kind head]
    set pitch [grid::resistor $kind pitch]
    set height [grid::resistor_height $kind]
    set left [expr {($pitch - $width) / 2.0}]
    set right [expr {$left + $width}]
    set inset_x [grid::resistor $kind contact_x]
    set inset_y [grid::resistor $kind contact_y]
    set pad [grid::resistor $kind pad]
    grid::start $name

    # body between two contact heads
    grid::paint ppolyres $left $head $right [expr {$height - $head}]
    foreach {bottom top} [list 0 $head [expr {$height - $head}] $height] {
        grid::paint xpolycontact $left $bottom $right $top
        grid::paint metal1 [expr {$left + $pad}] [expr {$bottom + $pad - 0.01}] [expr {$right - $pad}] [expr {$top - $pad + 0.01}]
        grid::paint mcon [expr {$left + $inset_x}] [expr {$bottom + $inset_y}] [expr {$right - $inset_x}] [expr {$top - $inset_y}]
    }
    tag resistor
    return $name
}

# Decap unit: an nfet between a p-tap rail on vss and a metal1 rail on vdd
# The contact columns stand 0.1 um inside both edges and their metal1 runs out
# to the edges, so units abut into a row with shared diffusion and merged
# columns while every contact keeps its spacing across the joint.
proc leaf::decap {width length} {
    set name [grid::decap_name $width $length]
    set licon [grid::rule licon]
    set gap [grid::rule licon_gate]
    set inset [grid::frame decap_inset]
    set tap_height [grid::frame tap_height]
    set frame [grid::decap_frame $width $length]
    set cell_width [dict get $frame width]
    set height [dict get $frame height]
    set bottom [dict get $frame bottom]
    set top [dict get $frame top]
    set rail_bottom [dict get $frame rail]
    set contact_bottom [expr {$top + [grid::frame strap_licon]}]
    set contact_top [expr {$contact_bottom + $licon}]
    grid::start $name

    # p-tap rail on vss
    set y [expr {($tap_height - $licon) / 2.0}]
    grid::paint psd 0 0.18 $cell_width [expr {$tap_height - 0.18}]
    grid::paint locali 0 $y $cell_width [expr {$y + $licon}]
    grid::paint metal1 0 0 $cell_width $tap_height
    foreach edge [row_of $inset [expr {$cell_width - $inset}] $licon [grid::rule licon_space]] {
        grid::paint psc $edge $y [expr {$edge + $licon}] [expr {$y + $licon}]
    }
    foreach edge [row_of $inset [expr {$cell_width - $inset}] $licon [grid::rule mcon_space]] {
        grid::paint mcon $edge $y [expr {$edge + $licon}] [expr {$y + $licon}]
    }

    # diffusion and both source columns, metal1 down to the rail
    grid::paint ndiff 0 $bottom $cell_width $top
    set column_top [expr {$top + [grid::frame column_overhang]}]
    foreach x [list $inset [expr {$cell_width - $inset - $licon}]] {
        column nfet $x $bottom $top $tap_height $column_top
    }
    grid::paint metal1 0 $tap_height [expr {$inset + $licon + [grid::rule m1_mcon]}] $column_top
    grid::paint metal1 [expr {$cell_width - $inset - $licon - [grid::rule m1_mcon]}] $tap_height $cell_width $column_top

    # gate with a row of contacts under the vdd rail
    set left [expr {$inset + $licon + $gap}]
    lassign [long_gate nfet $left $length $bottom $top] li_left li_right
    foreach edge [row_of $li_left $li_right $licon [grid::rule mcon_space]] {
        grid::paint mcon $edge $contact_bottom [expr {$edge + $licon}] $contact_top
    }

    # metal1 rail on vdd
    grid::paint metal1 0 $rail_bottom $cell_width $height
    grid::port vss 2 [expr {$cell_width / 2.0}] [expr {$tap_height / 2.0}]
    grid::port vdd 1 [expr {$cell_width / 2.0}] [expr {($rail_bottom + $height) / 2.0}]
    tag decap
    return $name
}

# N-tap stripe along x: diffusion, li and metal1, contacted away from both ends
proc leaf::tap_stripe {y length contacts} {
    set height [grid::frame tap_height]
    set licon [grid::rule licon]
    set inset [grid::frame decap_inset]
    set contact_y [expr {$y + ($height - $licon) / 2.0}]
    grid::paint nsd 0 [expr {$y + 0.18}] $length [expr {$y + $height - 0.18}]
    grid::paint locali 0 $contact_y $length [expr {$contact_y + $licon}]
    grid::paint metal1 0 $y $length [expr {$y + $height}]
    if {!$contacts} {
        return
    }
    foreach edge [row_of $inset [expr {$length - $inset}] $licon [grid::rule licon_space]] {
        grid::paint nsc $edge $contact_y [expr {$edge + $licon}] [expr {$contact_y + $licon}]
    }
    foreach edge [row_of $inset [expr {$length - $inset}] $licon [grid::rule mcon_space]] {
        grid::paint mcon $edge $contact_y [expr {$edge + $licon}] [expr {$contact_y + $licon}]
    }
}

# Via from metal1 to metal2 painted in place, turned when the metal1 runs along x
proc leaf::via {x y {turned 0}} {
    set half [expr {[grid::rule via1] / 2.0}]
    set wide [expr {$half + [grid::rule via1_end]}]
    lassign [expr {$turned ? [list $wide $half] : [list $half $wide]}] m1_x m1_y
    grid::paint metal1 [expr {$x - $m1_x}] [expr {$y - $m1_y}] [expr {$x + $m1_x}] [expr {$y + $m1_y}]
    grid::paint metal2 [expr {$x - $m1_y}] [expr {$y - $m1_x}] [expr {$x + $m1_y}] [expr {$y + $m1_x}]
    grid::paint via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Start a capacitor cell: n-well, diffusion and the n-tap stripes on both long sides
proc leaf::capacitor_body {name width length cell_width contacts} {
    set frame [grid::capacitor_frame $width $length]
    grid::start $name
    grid::paint nwell 0 0 $cell_width [dict get $frame height]
    grid::paint pdiff 0 [dict get $frame bottom] $cell_width [dict get $frame top]
    tap_stripe 0 $cell_width $contacts
    tap_stripe [dict get $frame upper_tap] $cell_width $contacts
    return $frame
}

# Capacitor finger: the well plate is the column, both tap stripes and a
# metal2 link between them; the gate plate is the strap under the upper stripe,
# brought out in metal2 to the top edge
proc leaf::capacitor {width length} {
    set name [grid::capacitor_name finger $width $length]
    set licon [grid::rule licon]
    set frame [capacitor_body $name $width $length [grid::finger_pitch $length] 1]
    dict with frame {}

    # source and drain column down to the lower stripe
    column pfet [grid::frame contact_x] $bottom $top 0 [expr {$top + [grid::frame column_overhang]}]

    # gate contacted along its length under the strap
    # The mcons stay over the poly contacts, inside the li, so that the strap
    # encloses the last one by 0.06 um where it ends at the row's end column.
    set centre [grid::finger_gate $length]
    set left [expr {$centre - $length / 2.0}]
    set right [expr {$left + $length}]
    set side [grid::rule poly_licon]
    set contact_bottom [expr {$top + [grid::frame strap_licon]}]
    long_gate pfet $left $length $bottom $top
    foreach edge [row_of [expr {$left + $side}] [expr {$right - $side}] $licon [grid::rule mcon_space]] {
        grid::paint mcon $edge $contact_bottom [expr {$edge + $licon}] [expr {$contact_bottom + $licon}]
    }
    grid::paint metal1 0 $strap_bottom $pitch $strap_top

    # well link between the stripes
    set half [expr {[grid::rule via1] / 2.0}]
    set link_x [expr {$half + [grid::rule via1_end]}]
    set tap_middle [expr {[grid::frame tap_height] / 2.0}]
    set upper_middle [expr {$upper_tap + $tap_middle}]
    via $link_x $tap_middle
    via $link_x $upper_middle
    grid::paint metal2 0 [expr {$tap_middle - $half}] [expr {2 * $link_x}] [expr {$upper_middle + $half}]

    # gate exit up to the top edge
    set strap_middle [expr {($strap_bottom + $strap_top) / 2.0}]
    via $centre $strap_middle 1
    grid::paint metal2 [expr {$centre - $half}] [expr {$strap_middle - $half}] [expr {$centre + $half}] $height
    tag capacitor
    return $name
}

# Capacitor dummy: gate tied in li to an outer column that joins both stripes in metal1
proc leaf::capacitor_dummy {width length} {
    set name [grid::capacitor_name dummy $width $length]
    set licon [grid::rule licon]
    set rail [grid::frame dummy_rail_x]
    set centre [grid::snap [expr {[grid::frame dummy_gate_x] + $length / 2.0}]]
    set frame [capacitor_body $name $width $length [grid::dummy_width $length] 1]
    dict with frame {}

    lassign [column pfet $rail $bottom $top 0 $height] li_bottom li_top
    set tie_bottom [expr {$top + [grid::frame strap_licon]}]
    grid::paint locali $rail $li_top [expr {$rail + $licon}] [expr {$tie_bottom + $licon}]
    set end [grid::rule li_licon_end]
    grid::paint locali $rail [expr {$tie_bottom - $end}] [expr {$centre + $licon / 2.0}] [expr {$tie_bottom + $licon + $end}]
    gate pfet $centre $length $bottom $top 0
    tag dummy
    return $name
}

# Last column of a capacitor row, on the lower stripe; too narrow for tap contacts
proc leaf::capacitor_end {width length} {
    set name [grid::capacitor_name end $width]
    set frame [capacitor_body $name $width $length [grid::frame end_width] 0]
    dict with frame {}
    column pfet [grid::frame contact_x] $bottom $top 0 [expr {$top + [grid::frame column_overhang]}]
    tag end
    return $name
}

# Via stacks, centred on the origin
proc leaf::vias {} {
    grid::start via_li_m1
    grid::paint locali -0.085 -0.165 0.085 0.165
    grid::paint metal1 -0.115 -0.185 0.115 0.185
    grid::paint mcon -0.085 -0.085 0.085 0.085
    tag via

    grid::start via_m1_m2
    grid::paint metal1 -0.13 -0.16 0.13 0.16
    grid::paint metal2 -0.16 -0.13 0.16 0.13
    grid::paint via1 -0.13 -0.13 0.13 0.13
    tag via

    grid::start via_m2_m3
    grid::paint metal2 -0.185 -0.14 0.185 0.14
    grid::paint metal3 -0.165 -0.375 0.165 0.375
    grid::paint via2 -0.14 -0.14 0.14 0.14
    tag via
    return {via_li_m1 via_m1_m2 via_m2_m3}
}

# Draw every leaf into a folder
proc leaf::draw_all {folder} {
    variable families
    set names {}
    foreach family $families {
        lassign $family kind width length
        lappend names [finger $kind $width $length] [dummy $kind $width $length]
        set end [grid::finger_name $kind end $width 0]
        if {$end ni $names} {
            lappend names [end $kind $width]
        }
    }
    variable narrow
    foreach family $narrow {
        lassign $family kind width length
        lappend names [finger $kind $width $length] [end $kind $width]
    }
    variable decap
    lappend names [decap {*}$decap]
    lappend names [tap substrate_tap psd psc {}] [tap nwell_tap nsd nsc nwell] [corner]
    variable capacitor
    lappend names [capacitor {*}$capacitor] [capacitor_dummy {*}$capacitor] [capacitor_end {*}$capacitor]
    lappend names [resistor 0p69] [resistor 0p35]
    lappend names {*}[vias]
    foreach name $names {
        load $name
        grid::finish $name $folder 0
    }
    return $names
}

leaf::draw_all $::env(ARUTILE_OUT)
