# Layouts for the tap ring check

# Every shape is given in nm and written at Magic's 5 nm unit. The rings are
# bands of p-tap diffusion under metal1 with 170 nm contact stacks, and the
# sensitive stand-in carries a tap row of its own along its bottom.

namespace eval layouts {
    variable unit 5
}

proc layouts::write {folder name rects uses {properties {}}} {
    variable unit
    set lines [list magic "tech sky130A" "magscale 1 2" "timestamp 0"]
    set layers [dict create]
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        foreach value [list $x1 $y1 $x2 $y2] {
            if {$value % $unit} {
                error "layouts: $name: $value nm is off the $unit nm grid"
            }
        }
        dict lappend layers $layer "rect [expr {$x1 / $unit}] [expr {$y1 / $unit}] [expr {$x2 / $unit}] [expr {$y2 / $unit}]"
    }
    dict for {layer list} $layers {
        lappend lines "<< $layer >>" {*}$list
    }
    foreach use $uses {
        lassign $use cell instance x y
        lappend lines "use $cell $instance" "timestamp 0" \
            "transform 1 0 [expr {$x / $unit}] 0 1 [expr {$y / $unit}]" "box 0 0 0 0"
    }
    lappend lines "<< properties >>"
    dict for {key value} $properties {
        lappend lines "string $key $value"
    }
    lappend lines "<< end >>"
    set channel [open [file join $folder $name.mag] w]
    puts $channel [join $lines \n]
    close $channel
}

# Contact stack centred at x y
proc layouts::contact {x y} {
    set half 85
    set box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    return [list [list psubdiffcont {*}$box] [list viali {*}$box]]
}

# Band of tap diffusion and metal1 from x1 y1 to x2 y2 with contacts every pitch along it
proc layouts::band {x1 y1 x2 y2 pitch {layers {psubdiff metal1}}} {
    set rects {}
    foreach layer $layers {
        lappend rects [list $layer $x1 $y1 $x2 $y2]
    }
    if {$pitch eq ""} {
        return $rects
    }
    set horizontal [expr {$x2 - $x1 >= $y2 - $y1}]
    if {$horizontal} {
        set y [expr {($y1 + $y2) / 2}]
        for {set x [expr {$x1 + 85}]} {$x + 85 <= $x2} {incr x $pitch} {
            lappend rects {*}[contact $x $y]
        }
    } else {
        set x [expr {($x1 + $x2) / 2}]
        for {set y [expr {$y1 + 85}]} {$y + 85 <= $y2} {incr y $pitch} {
            lappend rects {*}[contact $x $y]
        }
    }
    return $rects
}

# Closed ring of outer size width x height and band width, contacts every 500 nm
proc layouts::ring {width height {band 240} {pitch 500}} {
    set top [expr {$height - $band}]
    set right [expr {$width - $band}]
    return [concat \
        [band 0 0 $width $band $pitch] [band 0 $top $width $height $pitch] \
        [band 0 $band $band $top $pitch] [band $right $band $width $top $pitch]]
}

# Ring with one cut of the given layers in its bottom side, from x to x + gap
proc layouts::cut_ring {width height x gap layers} {
    set band 240
    set rects {}
    foreach rect [ring $width $height] {
        lassign $rect layer x1 y1 x2 y2
        if {$y1 == 0 && $x1 == 0 && $x2 == $width && $layer in $layers} {
            lappend rects [list $layer 0 0 $x $band] [list $layer [expr {$x + $gap}] 0 $width $band]
        } elseif {$layer in {psubdiffcont viali} && $y1 < $band && $x2 > $x && $x1 < $x + $gap} {
            continue
        } else {
            lappend rects $rect
        }
    }
    return $rects
}

# Ring of a 170 nm band, as wide as its contacts, with a contact at each corner
# and in the middle of each side; the edge to edge gaps are given for the
# bottom and top sides, then for the left and right sides
proc layouts::sparse_ring {across up} {
    set across_pitch [expr {$across + 170}]
    set up_pitch [expr {$up + 170}]
    set width [expr {170 + 2 * $across_pitch}]
    set height [expr {170 + 2 * $up_pitch}]
    set top [expr {$height - 170}]
    set right [expr {$width - 170}]
    return [concat \
        [band 0 0 $width 170 $across_pitch] [band 0 $top $width $height $across_pitch] \
        [band 0 170 170 $top {}] [band $right 170 $width $top {}] \
        [contact 85 [expr {85 + $up_pitch}]] [contact [expr {$width - 85}] [expr {85 + $up_pitch}]]]
}

# Write every case into a folder: the sensitive stand-in, rings and top cells
proc layouts::write_all {folder} {
    file mkdir $folder
    write $folder tr_core [list {metal1 0 0 2000 1000} {*}[band 0 0 2000 240 500]] {} {sensitive 1}
    write $folder tr_plain {{metal1 0 0 2000 1000}} {} {sensitive 0}
    write $folder tr_ring [ring 4000 3000] {}
    write $folder tr_ring_big [ring 6000 5000] {}
    write $folder tr_ring_gap [cut_ring 4000 3000 1000 5 {psubdiff metal1}] {}
    write $folder tr_ring_metal_cut [cut_ring 4000 3000 1000 5 metal1] {}
    write $folder tr_ring_big_gap [cut_ring 6000 5000 3000 5 {psubdiff metal1}] {}

    # a closed ring, and a plain cell beside it
    write $folder tr_closed {} {{tr_ring ring 0 0} {tr_core core 1000 1000} {tr_plain plain 5000 1000}}
    write $folder tr_gap {} {{tr_ring_gap ring 0 0} {tr_core core 1000 1000}}
    write $folder tr_metal_cut {} {{tr_ring_metal_cut ring 0 0} {tr_core core 1000 1000}}

    # inner edge of the ring 5 nm inside the core's box, at the left
    write $folder tr_inset {} {{tr_ring ring 0 0} {tr_core core 235 1000}}
    write $folder tr_no_ring {} {{tr_ring ring 3000 0} {tr_core core 0 0}}

    # two cores in one ring, and one core in each of two rings in both orders
    write $folder tr_two_in_one {} {{tr_ring_big ring 0 0} {tr_core left 500 500} {tr_core right 3500 3500}}
    write $folder tr_two_rings_ab {} {{tr_ring ring_a 0 0} {tr_core core_a 1000 1000} {tr_ring ring_b 5000 0} {tr_core core_b 6000 1000}}
    write $folder tr_two_rings_ba {} {{tr_core core_b 6000 1000} {tr_ring ring_b 5000 0} {tr_core core_a 1000 1000} {tr_ring ring_a 0 0}}

    # one core inside two nested rings, in both orders
    write $folder tr_nested_ab {} {{tr_ring_big outer 0 0} {tr_ring inner 1000 1000} {tr_core core 2000 2000}}
    write $folder tr_nested_ba {} {{tr_core core 2000 2000} {tr_ring inner 1000 1000} {tr_ring_big outer 0 0}}

    # an open ring inside a closed one, and two open rings in both orders
    write $folder tr_nested_inner_open {} {{tr_ring_big outer 0 0} {tr_ring_gap inner 1000 1000} {tr_core core 2000 2000}}
    write $folder tr_nested_open_ab {} {{tr_ring_big_gap outer 0 0} {tr_ring_gap inner 1000 1000} {tr_core core 2000 2000}}
    write $folder tr_nested_open_ba {} {{tr_core core 2000 2000} {tr_ring_gap inner 1000 1000} {tr_ring_big_gap outer 0 0}}

    # contact gaps of 1500 nm (0.75 um reach) and 1510 nm (0.755 um), and
    # unequal gaps across and up in both orders
    write $folder tr_ring_reach_at [sparse_ring 1500 1500] {}
    write $folder tr_ring_reach_past [sparse_ring 1500 1510] {}
    write $folder tr_ring_reach_ab [sparse_ring 1510 1400] {}
    write $folder tr_ring_reach_ba [sparse_ring 1400 1510] {}
    foreach name {at past ab ba} {
        write $folder tr_reach_$name {} [list [list tr_ring_reach_$name ring 0 0] {tr_core core 600 600}]
    }

    # a core whose use names a cell that is not there
    write $folder tr_missing_child {} {{tr_ring ring 0 0} {tr_absent core 1000 1000}}
}
