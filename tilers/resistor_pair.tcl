# Matched poly resistor pair tiler

namespace eval resistor_pair {
    variable defaults [dict create \
        resistor 0p69 segments 2 sensitive 0 kit sky130A folder build]

    # gap between a tap row and the segments, and the link heights inside a head
    variable tap_gap 0.4
    variable near 0.45
    variable far 1.6
}

# Check parameters before anything is drawn
proc resistor_pair::check {name options} {
    variable defaults
    set params [grid::parameters resistor_pair $name $defaults $options]
    dict with params {}
    if {[catch {grid::resistor $resistor} message]} {
        error "resistor_pair: $message"
    }
    if {![string is integer -strict $segments] || $segments < 1} {
        error "resistor_pair: segments must be a whole number of at least 1 a side, not '$segments'"
    }
    set leaf [grid::resistor_name $resistor]
    if {![file isfile [file join cells $leaf.mag]]} {
        error "resistor_pair: no leaf cell $leaf"
    }
    grid::check_bound resistor_pair {*}[extent $resistor $segments]
    return $params
}

# Frame of the segments and tap rows, width and height in um
proc resistor_pair::extent {resistor segments} {
    variable tap_gap
    set width [expr {(2 * $segments + 2) * [grid::resistor $resistor pitch]}]
    set step [grid::frame tap_length]
    set taps [expr {ceil($width / $step - 1e-6) * $step}]
    set height [expr {2 * ([grid::frame tap_height] + $tap_gap) + [grid::resistor_height $resistor]}]
    return [list [expr {max($width, $taps)}] $height]
}

# Paint a rectangle and its image turned by 180 degrees about the cell centre,
# so the second resistor is wired exactly as the first
proc resistor_pair::both {centre layer x1 y1 x2 y2} {
    lassign $centre cx cy
    grid::paint $layer $x1 $y1 $x2 $y2
    grid::paint $layer [expr {2 * $cx - $x2}] [expr {2 * $cy - $y2}] [expr {2 * $cx - $x1}] [expr {2 * $cy - $y1}]
}

proc resistor_pair::both_cell {centre cell instance x y} {
    lassign $centre cx cy
    grid::place_origin $cell ${instance}_a $x $y
    grid::place_origin $cell ${instance}_b [expr {2 * $cx - $x}] [expr {2 * $cy - $y}]
}

# Link two segments of the first resistor at one end in metal2: near the body
# at the top and further out at the bottom, so that the image's links, far out
# at the top and near at the bottom, run beside them and never cross
proc resistor_pair::link {centre index x1 x2 top bottom} {
    variable near
    variable far
    set half [expr {[grid::rule via1] / 2.0}]
    set y [expr {$index % 2 == 0 ? $top + $near : $bottom - $far}]
    both_cell $centre via_m1_m2 link_${index}_0 $x1 $y
    both_cell $centre via_m1_m2 link_${index}_1 $x2 $y
    both $centre metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc resistor_pair::build {name args} {
    variable tap_gap
    set params [check $name $args]
    dict with params {}
    set leaf [grid::resistor_name $resistor]
    set pitch [grid::resistor $resistor pitch]
    set head [grid::resistor $resistor head]
    set height [grid::resistor_height $resistor]
    set tap_height [grid::frame tap_height]
    set count [expr {2 * $segments + 2}]
    set width [expr {$count * $pitch}]
    set bottom [expr {$tap_height + $tap_gap}]
    set top [expr {$bottom + $height}]
    set centre [list [expr {$width / 2.0}] [expr {($bottom + $top) / 2.0}]]
    puts "arutile: resistor_pair $name: $segments segments of [grid::resistor $resistor model] l=[grid::resistor $resistor length] a side"

    grid::start $name

    # segments: dummy, A and B interleaved, dummy
    set letters {D}
    for {set index 0} {$index < $segments} {incr index} {
        lappend letters A B
    }
    lappend letters D
    puts "arutile:   row: [join $letters {}]"
    for {set position 0} {$position < $count} {incr position} {
        set letter [lindex $letters $position]
        grid::place $leaf [string tolower $letter]_$position [expr {$position * $pitch}] $bottom N [list $pitch $height]
    }

    # tap rows centred on the segments, so that the turned image sees the same taps
    set step [grid::frame tap_length]
    set taps [expr {int(ceil($width / $step - 1e-6))}]
    set tap_left [expr {($width - $taps * $step) / 2.0}]
    foreach y [list 0 [expr {$top + $tap_gap}]] row {0 1} {
        for {set cell 0} {$cell < $taps} {incr cell} {
            grid::place substrate_tap tap_${row}_$cell [expr {$tap_left + $cell * $step}] $y N [list $step $tap_height]
        }
    }

    # tie both dummies to the tap rows
    set pad_left [expr {($pitch - [grid::resistor $resistor width]) / 2.0 + [grid::resistor $resistor pad]}]
    set pad_right [expr {$pitch - $pad_left}]
    both $centre metal1 $pad_left $tap_height $pad_right [expr {$bottom + 0.1}]
    both $centre metal1 $pad_left [expr {$top - 0.1}] $pad_right [expr {$top + $tap_gap}]

    # join the tap rows in metal1 at both ends, beside the dummies' pads
    set strap [grid::snap [expr {$pad_left - [grid::rule m1_space]}]]
    both $centre metal1 0 [expr {$tap_height / 2.0}] $strap [expr {$top + $tap_gap + $tap_height / 2.0}]

    # links of the first resistor in series; the second is drawn as their image
    set top_head [expr {$top - $head}]
    set bottom_head [expr {$bottom + $head}]
    for {set index 0} {$index < $segments - 1} {incr index} {
        set x1 [expr {(2 * $index + 1.5) * $pitch}]
        set x2 [expr {(2 * $index + 3.5) * $pitch}]
        link $centre $index $x1 $x2 $top_head $bottom_head
    }

    # ports on via stacks over the end pads, each leaving by the nearer edge,
    # and vss between the first two taps of the lower row, clear of the tap
    # contacts that the supply check labels
    set x_first [expr {1.5 * $pitch}]
    set x_last [expr {(2 * $segments - 0.5) * $pitch}]
    set y_low [expr {$bottom + $head / 2.0}]
    set y_high [expr {$top - $head / 2.0}]
    lassign [expr {$segments % 2 ? {top bottom} : {bottom top}}] end_side image_side
    set y_end [expr {$segments % 2 ? $y_high : $y_low}]
    lassign $centre cx cy
    grid::access_port a1 1 metal1 $x_first $y_low bottom
    grid::access_port a2 2 metal1 $x_last $y_end $end_side
    grid::access_port b1 3 metal1 [expr {2 * $cx - $x_first}] [expr {2 * $cy - $y_low}] top
    grid::access_port b2 4 metal1 [expr {2 * $cx - $x_last}] [expr {2 * $cy - $y_end}] $image_side
    grid::access_port vss 5 metal1 [expr {$tap_left + $step}] [pair::rail_y] bottom

    property generator tilers/resistor_pair.tcl
    property resistor $resistor
    property segments $segments
    property sensitive $sensitive
    grid::finish $name [file join $folder mag]

    # schematic: each resistor a chain of segments, dummies on vss
    set model [grid::resistor $resistor model]
    set length [grid::resistor $resistor length]
    set devices [list [dict create name XDL pins {vss vss vss} model $model l $length]]
    foreach side {a b} {
        for {set index 0} {$index < $segments} {incr index} {
            set from [expr {$index == 0 ? "${side}1" : "${side}_$index"}]
            set to [expr {$index == $segments - 1 ? "${side}2" : "${side}_[expr {$index + 1}]"}]
            lappend devices [dict create name XR[string toupper $side]$index pins [list $from $to vss] model $model l $length]
        }
    }
    lappend devices [dict create name XDR pins {vss vss vss} model $model l $length]
    spice::write [file join $folder spice $name.spice] $name {a1 a2 b1 b2 vss} $devices "tilers/resistor_pair.tcl"
}
