# Placement grid and drawing helpers

namespace eval grid {
    # placement grid and manufacturing grid, um
    variable pitch 0.05
    variable resolution 0.005

    # rule values, um
    variable rules [dict create \
        licon 0.17 licon_space 0.17 licon_gate 0.055 diff_licon_end 0.06 \
        poly_space 0.21 poly_ext 0.13 poly_licon 0.05 poly_licon_end 0.08 \
        li_space 0.17 li_licon_end 0.08 \
        mcon 0.17 mcon_space 0.19 m1_mcon 0.03 m1_mcon_end 0.06 \
        m1_space 0.14 via1 0.26 via1_end 0.03 m2_space 0.14 \
        via2_m2_x 0.37 via2_m2_y 0.28 via2_m3 0.33 via2_m3_y 0.75 m3_width 0.30 m3_space 0.30 \
        nwell_space 1.27]

    # cell frame, um
    variable frame [dict create \
        head 0.6 column 0.23 column_overhang 0.025 contact_x 0.03 end_width 0.25 \
        strap_licon 0.235 tap_length 0.5 tap_height 0.6 \
        dummy_gate_x 0.31 dummy_rail_x 0.06 track_line 0.16 \
        decap_inset 0.1 decap_diff 0.7 decap_rail 0.5 \
        cap_gap 0.15 cap_tap 0.65]

    # device kinds
    variable devices [dict create \
        nfet [dict create model sky130_fd_pr__nfet_01v8_lvt diff ndiff gate nfetlvt contact ndc \
                  lmin 0.15 wmin 0.42 rail vss well {} tap substrate_tap] \
        pfet [dict create model sky130_fd_pr__pfet_01v8_lvt diff pdiff gate pfetlvt contact pdc \
                  lmin 0.35 wmin 0.42 rail vdd well nwell tap nwell_tap]]

    # poly resistor segments: body drawn 0.16 um under the model length that Magic extracts
    variable resistors [dict create \
        0p69 [dict create model sky130_fd_pr__res_high_po_0p69 width 0.69 body 5.04 length 5.2 \
                  head 2.18 pitch 1.2 contact_x 0.08 contact_y 0.09 pad 0.04] \
        0p35 [dict create model sky130_fd_pr__res_high_po_0p35 width 0.35 body 10.24 length 10.4 \
                  head 2.18 pitch 0.9 contact_x 0.09 contact_y 0.09 pad 0.04]]

    # the only kit these cells are drawn for
    variable kit sky130A

    # access points of the cell being drawn: port, x, y and the edge its metal3 leaves by
    variable access {}

    # largest frame of a tiled cell, um2: twice the divider's area limit, so
    # that a ring around the whole divider fits whatever its aspect ratio
    variable bound 40000
}

proc grid::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc grid::frame {name} {
    variable frame
    return [dict get $frame $name]
}

# Entry of a table of kinds, or one of its values
proc grid::entry {table what kind key} {
    if {![dict exists $table $kind]} {
        error "unknown $what '$kind'; known ${what}s are [join [dict keys $table] {, }]"
    }
    if {$key eq ""} {
        return [dict get $table $kind]
    }
    return [dict get $table $kind $key]
}

proc grid::device {kind {key ""}} {
    variable devices
    return [entry $devices device $kind $key]
}

proc grid::resistor {kind {key ""}} {
    variable resistors
    return [entry $resistors resistor $kind $key]
}

proc grid::resistor_name {kind} {
    set length [resistor $kind length]
    return "resistor_w${kind}_l[size_name $length]"
}

# Frame of a resistor segment: pitch across, body and both heads along
proc grid::resistor_height {kind} {
    return [snap [expr {[resistor $kind body] + 2 * [resistor $kind head]}]]
}

proc grid::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Snap to the manufacturing grid
proc grid::snap {value} {
    variable resolution
    set steps [expr {round($value / $resolution)}]
    return [format %.3f [expr {$steps * $resolution}]]
}

# Round up to the placement grid
proc grid::up {value} {
    variable pitch
    set steps [expr {int(ceil($value / $pitch - 1e-6))}]
    return [format %.3f [expr {$steps * $pitch}]]
}

proc grid::on_grid {value} {
    variable pitch
    set steps [expr {$value / $pitch}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# Name fragment for a size in um, 0.15 -> 0p15
proc grid::size_name {value} {
    set text [string trimright [string trimright [format %.3f $value] 0] .]
    return [string map {. p} $text]
}

proc grid::finger_name {kind role width length} {
    switch -- $role {
        finger - dummy { return "${kind}_${role}_w[size_name $width]_l[size_name $length]" }
        end { return "${kind}_end_w[size_name $width]" }
    }
    error "unknown leaf role '$role'"
}

# Width of the poly pad under a gate contact
proc grid::pad_width {length} {
    return [expr {max($length, [rule licon] + 2 * [rule poly_licon])}]
}

# Finger pitch for a gate length
proc grid::finger_pitch {length} {
    set pad [pad_width $length]
    set contacted [expr {$length + [rule licon] + 2 * [rule licon_gate]}]
    set pads [expr {$pad + [rule poly_space]}]
    set padgate [expr {$pad / 2.0 + $length / 2.0 + [rule poly_space]}]
    return [up [expr {max($contacted, $pads, $padgate)}]]
}

# Gate centre of a finger, midway between its contact column and the next
proc grid::finger_gate {length} {
    set pitch [finger_pitch $length]
    set left [expr {[frame contact_x] + [rule licon]}]
    set right [expr {$pitch + [frame contact_x]}]
    return [snap [expr {($left + $right) / 2.0}]]
}

proc grid::dummy_width {length} {
    set pad [pad_width $length]
    set gate [expr {[frame dummy_gate_x] + $length / 2.0}]
    set tie [expr {$gate + [rule licon] / 2.0 + [rule li_space]}]
    set diff [expr {[frame dummy_gate_x] + $length + [rule licon_gate] - [frame contact_x]}]
    set padgap [expr {$gate + $pad + [rule poly_space] - [finger_gate $length]}]
    return [up [expr {max($tie, $diff, $padgap)}]]
}

# Frame of a decap unit and the bottom and top of its diffusion
proc grid::decap_frame {width length} {
    set licon [rule licon]
    set bottom [frame decap_diff]
    set top [expr {$bottom + $width}]
    set rail [expr {$top + [frame strap_licon] - [rule m1_mcon]}]
    set cell_width [up [expr {2 * ([frame decap_inset] + $licon + [rule licon_gate]) + $length}]]
    set height [up [expr {$rail + [frame decap_rail]}]]
    return [dict create width $cell_width height $height bottom $bottom top $top rail $rail]
}

# Frame of a capacitor cell: an n-tap stripe on each long side, the diffusion
# between them and the gate strap under the upper stripe
proc grid::capacitor_frame {width length} {
    set tap [frame tap_height]
    set bottom [expr {$tap + [frame cap_gap]}]
    set top [expr {$bottom + $width}]
    set strap [expr {$top + [frame strap_licon] - [rule m1_mcon]}]
    set upper [expr {$top + [frame cap_tap]}]
    return [dict create pitch [finger_pitch $length] height [snap [expr {$upper + $tap}]] \
        bottom [snap $bottom] top [snap $top] strap_bottom [snap $strap] \
        strap_top [snap [expr {$strap + [rule via1]}]] upper_tap [snap $upper]]
}

proc grid::capacitor_name {role width {length 0}} {
    if {$role eq "end"} {
        return "capacitor_end_w[size_name $width]"
    }
    return "capacitor_${role}_w[size_name $width]_l[size_name $length]"
}

proc grid::decap_name {width length} {
    return "decap_nfet_w[size_name $width]_l[size_name $length]"
}

proc grid::cell_height {width} {
    return [snap [expr {$width + 2 * [frame head]}]]
}

# Paint with a check of the layer name, since Magic only warns on a name it does not know
proc grid::paint {layer x1 y1 x2 y2} {
    if {[tech layers $layer] eq ""} {
        error "unknown layer '$layer' for [tech name]"
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty rectangle of $layer: $x1 $y1 $x2 $y2"
    }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    ::magic::paint $layer
}

# Place a leaf with its frame's lower left corner at x y
proc grid::place {cell instance x y {orient N} {size {0 0}}} {
    lassign $size width height
    switch -- $orient {
        N { place_origin $cell $instance $x $y N }
        v { place_origin $cell $instance $x [expr {$y + $height}] v }
        h { place_origin $cell $instance [expr {$x + $width}] $y h }
        180 { place_origin $cell $instance [expr {$x + $width}] [expr {$y + $height}] 180 }
        90 { place_origin $cell $instance $x [expr {$y + $width}] 90 }
        default { error "unknown orientation '$orient'" }
    }
}

# Place a cell with its origin at x y, as for the centred via stacks
proc grid::place_origin {cell instance x y {orient N}} {
    set command [list getcell $cell]
    if {$orient ne "N"} {
        lappend command $orient
    }
    lappend command child 0 0 parent [snap $x]um [snap $y]um
    eval $command
    identify $instance
}

# Label a port on metal1 over a small pad painted in this cell
proc grid::port {name index x y {layer metal1}} {
    set half 0.07
    paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    ::magic::port make $index
}

# Refuse a cell whose frame, estimated from its parameters, is over the bound
proc grid::check_bound {tiler width height} {
    variable bound
    set area [expr {$width * $height}]
    if {$area > $bound + 1e-6} {
        error "$tiler: the cell would be about [format %.2f $width] x [format %.2f $height] um, [format %.0f $area] um2, over the $bound um2 that a tiled cell may take"
    }
}

proc grid::check_kit {asked} {
    variable kit
    if {$asked ne $kit} {
        error "kit '$asked' is not drawn here; the leaf cells are drawn for $kit"
    }
}

# Merge a tiler's parameters over its defaults, refusing unknown keys and kits
proc grid::parameters {tiler name defaults options} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "$tiler: cell name '$name' must be lower case letters, digits and underscores"
    }
    foreach key [dict keys $options] {
        if {![dict exists $defaults $key]} {
            error "$tiler: unknown parameter '$key'"
        }
    }
    set params [dict merge $defaults $options]
    check_kit [dict get $params kit]
    return $params
}

# Label a port on a metal3 access pad, stacking vias from the layer below, and
# record the frame edge, top or bottom, that its metal3 route leaves by
proc grid::access_port {name index layer x y side {orient N}} {
    variable access
    if {$side ni {top bottom}} {
        error "access point of $name: unknown side '$side'"
    }
    switch -- $layer {
        metal1 {
            place_origin via_m1_m2 access_${name}_1 $x $y $orient
            place_origin via_m2_m3 access_${name}_2 $x $y
        }
        metal2 {
            place_origin via_m2_m3 access_${name}_2 $x $y
        }
        metal3 {}
        default {
            error "access point of $name: no via stack from '$layer'"
        }
    }
    port $name $index $x $y metal3
    lappend access [list $name [snap $x] [snap $y] $side]
}

# Take over the access points of a placed cell, moved by its offset
proc grid::inherit {points dx dy} {
    variable access
    foreach point $points {
        lassign $point name x y side
        lappend access [list $name [snap [expr {$x + $dx}]] [snap [expr {$y + $dy}]] $side]
    }
}

# Access points recorded in a .mag file, as port, x, y and side
proc grid::access_points {path} {
    if {![regexp {(?n)^string access (.*)$} [read_file $path] -> points]} {
        return {}
    }
    if {![string is list $points] || [lsearch -not -regexp $points {^\S+ -?[0-9.]+ -?[0-9.]+ (top|bottom)$}] >= 0} {
        error "garbled access points in $path: $points"
    }
    return $points
}

# Start an empty cell, refusing to reuse a name already loaded
proc grid::start {name} {
    variable access
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "cell '$name' is already loaded"
    }
    cellname create $name
    load $name -silent
    box values 0 0 0 0
    set access {}
}

# Move everything drawn up and right so that no shape lies below or left of
# the origin, as the n-well of a pfet row does, and keep the access points with it
proc grid::settle {} {
    variable access
    select top cell
    lassign [box values] x1 y1
    set dx [expr {$x1 < 0 ? -$x1 : 0}]
    set dy [expr {$y1 < 0 ? -$y1 : 0}]
    if {$dx == 0 && $dy == 0} {
        select clear
        return
    }
    if {![on_grid $dx] || ![on_grid $dy]} {
        error "the cell reaches [snap $x1], [snap $y1] um, off the placement grid"
    }
    box values -100000um -100000um 100000um 100000um
    select area
    move e [snap $dx]um
    move n [snap $dy]um
    select clear
    set access [lmap point $access {
        lassign $point name x y side
        list $name [snap [expr {$x + $dx}]] [snap [expr {$y + $dy}]] $side
    }]
}

# Save the cell; leaf cells keep their origin, as the via stacks are centred on it
proc grid::finish {name folder {settle 1}} {
    variable access
    if {$settle} {
        settle
    }
    if {[llength $access]} {
        property access $access
    }
    file mkdir $folder
    save [file join $folder $name]
    puts "arutile: wrote [file join $folder $name].mag"
}
