# Deep n-well guard ring tiler

namespace eval dnwell_ring {
    variable defaults [dict create \
        width {} height {} around {} body vss kit sky130A folder build]

    # n-well band over the deep n-well's edge, um from the band's outer edge:
    # the deep n-well starts 0.45 in (0.4 needed outside) and the band runs
    # 1.05 past it (1.03 needed inside); the n-taps stand 0.5 in
    variable band 1.5
    variable dnwell_inset 0.45
    variable tap_inset 0.5
}

proc dnwell_ring::check {name options} {
    variable defaults
    set params [grid::parameters dnwell_ring $name $defaults $options]
    ptap_ring::check_ring dnwell_ring $params
    set body [dict get $params body]
    if {![regexp {^[a-z][a-z0-9_]*$} $body]} {
        error "dnwell_ring: body net '$body' must be lower case letters, digits and underscores"
    }
    if {$body eq "vdd"} {
        error "dnwell_ring: body net vdd would join the isolated p-well to the n-well ring's vdd"
    }
    return $params
}

# Refuse a guarded cell whose taps would sit on another net than the p-well
proc dnwell_ring::check_contents {params contents} {
    if {![dict size $contents]} {
        return
    }
    set body [dict get $params body]
    set nets [lmap port [dict get $contents ports] { lindex $port 0 }]
    if {$body ni $nets} {
        error "dnwell_ring: the isolated p-well is the body of the guarded cell's nfets, so body '$body' must be one of [dict get $contents name]'s ports ([join $nets {, }])"
    }
}

# Closed n-well band with n-taps along all four sides and metal1 joined at the corners
proc dnwell_ring::well_ring {outer_width outer_height} {
    variable band
    variable tap_inset
    set step [grid::frame tap_length]
    set side [grid::frame tap_height]

    # band
    grid::paint nwell 0 0 $outer_width $band
    grid::paint nwell 0 [expr {$outer_height - $band}] $outer_width $outer_height
    grid::paint nwell 0 $band $band [expr {$outer_height - $band}]
    grid::paint nwell [expr {$outer_width - $band}] $band $outer_width [expr {$outer_height - $band}]

    # corners: metal1, and diffusion that joins both stripes as one
    set near $tap_inset
    set far_x [expr {$outer_width - $tap_inset - $side}]
    set far_y [expr {$outer_height - $tap_inset - $side}]
    set inset 0.18
    foreach {x y} [list $near $near $far_x $near $near $far_y $far_x $far_y] {
        grid::paint metal1 $x $y [expr {$x + $side}] [expr {$y + $side}]
        grid::paint nsd $x [expr {$y + $inset}] [expr {$x + $side}] [expr {$y + $side - $inset}]
        grid::paint nsd [expr {$x + $inset}] $y [expr {$x + $side - $inset}] [expr {$y + $side}]
    }

    # n-taps between the corners
    set start [expr {$tap_inset + $side}]
    set columns [expr {int(round(($far_x - $start) / $step))}]
    set rows [expr {int(round(($far_y - $start) / $step))}]
    set tap [list $step $side]
    for {set index 0} {$index < $columns} {incr index} {
        set x [expr {$start + $index * $step}]
        grid::place nwell_tap ntap_bottom_$index $x $near N $tap
        grid::place nwell_tap ntap_top_$index $x $far_y N $tap
    }
    for {set index 0} {$index < $rows} {incr index} {
        set y [expr {$start + $index * $step}]
        grid::place nwell_tap ntap_left_$index $near $y 90 $tap
        grid::place nwell_tap ntap_right_$index $far_x $y 90 $tap
    }
}

# Join each metal1 vdd port of the guarded cell to the nearer n-tap row
# The guarded cell's n-well sits on the deep n-well, so without this strap the
# ring's n-taps would reach vdd only through the wells. The strap runs in metal2
# over the p-tap ring, with a via at each end.
proc dnwell_ring::join_vdd {contents inner outer_height} {
    variable tap_inset
    lassign [ptap_ring::offset $contents $inner] dx dy
    lassign $inner - bottom - upper
    set side [grid::frame tap_height]
    set half [expr {[grid::rule via1] / 2.0 + [grid::rule via1_end]}]
    set index 0
    foreach port [dict get $contents ports] {
        lassign $port net x y layer
        if {$net ne "vdd" || $layer ni {metal1 metal3}} {
            continue
        }
        set x [expr {$x + $dx}]
        set y [expr {$y + $dy}]
        set row [expr {$tap_inset + $side / 2.0}]
        if {$y > ($bottom + $upper) / 2.0} {
            set row [expr {$outer_height - $row}]
        }

        # an access pad already holds the via to metal2
        if {$layer eq "metal1"} {
            grid::place_origin via_m1_m2 vdd_port_$index $x $y
        }
        grid::place_origin via_m1_m2 vdd_row_$index $x $row
        grid::paint metal2 [expr {$x - $half}] [expr {min($y, $row) - $half}] [expr {$x + $half}] [expr {max($y, $row) + $half}]
        incr index
    }
}

proc dnwell_ring::build {name args} {
    variable band
    variable dnwell_inset
    variable tap_inset
    set params [check $name $args]
    dict with params {}
    set contents [ptap_ring::contents dnwell_ring $around $folder]
    check_contents $params $contents
    set step [grid::frame tap_length]
    set side [grid::frame tap_height]

    # keep a guarded n-well apart from the band across the p-tap ring
    set clearance [ptap_ring::clearance]
    if {$around ne "" && [ptap_ring::has_nwell $around [list [file join $folder mag] cells]]} {
        set clearance [grid::up [expr {max($clearance, [grid::rule nwell_space] - $side)}]]
    }
    lassign [ptap_ring::inner_taps dnwell_ring $params $contents $clearance [expr {$side + $band}]] columns rows
    set inner_width [expr {$columns * $step}]
    set inner_height [expr {$rows * $step}]
    set outer_width [grid::snap [expr {$inner_width + 2 * ($side + $band)}]]
    set outer_height [grid::snap [expr {$inner_height + 2 * ($side + $band)}]]
    puts "arutile: dnwell_ring $name: inner [grid::snap $inner_width] x [grid::snap $inner_height] um, outer $outer_width x $outer_height um, p-well on $body[expr {$around eq {} ? {} : ", around $around"}]"

    grid::start $name

    # deep n-well under the whole ring, its edge under the n-well band
    grid::paint dnwell $dnwell_inset $dnwell_inset [expr {$outer_width - $dnwell_inset}] [expr {$outer_height - $dnwell_inset}]
    well_ring $outer_width $outer_height

    # p-tap ring on the isolated p-well, just inside the band
    set inner [ptap_ring::draw ptap_ $band $band $columns $rows]

    # guarded cell, then the ring's own ports
    set nets {}
    if {[dict size $contents]} {
        set nets [ptap_ring::guard $contents $inner $body]
        join_vdd $contents $inner $outer_height
    }
    set ports $nets
    # the ring's own ports on the lower side: the p-well on the p-tap ring, vdd
    # on the n-tap corner further out, both leaving by the bottom
    set middle [expr {$side / 2.0}]
    if {$body ni $nets} {
        set corner [expr {$band + $middle}]
        grid::access_port $body [expr {[llength $ports] + 1}] metal1 $corner $corner bottom
        lappend ports $body
    }
    if {"vdd" ni $nets} {
        set corner [expr {$tap_inset + $middle}]
        grid::access_port vdd [expr {[llength $ports] + 1}] metal1 $corner $corner bottom
        lappend ports vdd
    }

    property generator tilers/dnwell_ring.tcl
    property ring dnwell
    property inner $inner
    property body $body
    if {$around ne ""} {
        property guards $around
    }
    grid::finish $name [file join $folder mag]
    ptap_ring::schematic $name $folder $contents $ports "tilers/dnwell_ring.tcl"
}
