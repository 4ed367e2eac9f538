# Coupling capacitor pair tiler

namespace eval cap_pair {
    variable defaults [dict create \
        device pfet fingers 20 width 6 length 2 dummies 1 sensitive 1 kit sky130A folder build]

    # n-well beyond the rows, the space between the two wells and the gate bus
    variable margin 0.2
    variable bus 0.3
}

# Check parameters before anything is drawn
proc cap_pair::check {name options} {
    variable defaults
    set params [grid::parameters cap_pair $name $defaults $options]
    dict with params {}

    if {[catch {grid::device $device} message]} {
        error "cap_pair: $message"
    }
    if {[grid::device $device well] eq ""} {
        error "cap_pair: each capacitor's n-well is its plate, so the device must be a pfet, not '$device'"
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "cap_pair: fingers must be a whole number of at least 1 a capacitor, not '$fingers'"
    }
    if {![string is integer -strict $dummies] || $dummies < 1} {
        error "cap_pair: dummies must be a whole number of at least 1 at each row end, not '$dummies'"
    }
    foreach key {width length} {
        if {![string is double -strict [set $key]] || [set $key] <= 0} {
            error "cap_pair: $key must be a positive number of um, not '[set $key]'"
        }
    }
    set lmin [grid::device $device lmin]
    if {$length < $lmin - 1e-9} {
        error "cap_pair: length $length um is under the $device minimum of $lmin um"
    }
    foreach role {finger dummy end} {
        set leaf [grid::capacitor_name $role $width $length]
        if {![file isfile [file join cells $leaf.mag]]} {
            error "cap_pair: no leaf cell $leaf for a capacitor finger of W $width um and L $length um"
        }
    }
    grid::check_bound cap_pair {*}[extent $fingers $width $length $dummies]
    return $params
}

# Length of one capacitor's row, dummies included, in um
proc cap_pair::row_length {fingers length dummies} {
    return [expr {2 * $dummies * [grid::dummy_width $length] + $fingers * [grid::finger_pitch $length] + [grid::frame end_width]}]
}

# Space between the two wells, on the placement grid
proc cap_pair::well_gap {} {
    return [grid::up [grid::rule nwell_space]]
}

# Frame of the pair, width and height in um
proc cap_pair::extent {fingers width length dummies} {
    variable margin
    variable bus
    set well [expr {[row_length $fingers $length $dummies] + 2 * $margin}]
    set height [dict get [grid::capacitor_frame $width $length] height]
    return [list [expr {2 * $well + [well_gap]}] [expr {$height + $bus}]]
}

proc cap_pair::build {name args} {
    variable margin
    set params [check $name $args]
    dict with params {}
    set pitch [grid::finger_pitch $length]
    set leaf [grid::dummy_width $length]
    set end [grid::frame end_width]
    set height [dict get [grid::capacitor_frame $width $length] height]
    lassign [extent $fingers $width $length $dummies] total frame_height
    set row [row_length $fingers $length $dummies]
    puts "arutile: cap_pair $name: $fingers fingers of $device W $width L $length a capacitor"

    grid::start $name

    # first capacitor from the left: dummies, fingers, the end column, dummies
    set places {}
    set x $margin
    for {set place 0} {$place < $dummies} {incr place} {
        lappend places [list [grid::capacitor_name dummy $width $length] dummy_l$place $x N $leaf]
        set x [expr {$x + $leaf}]
    }
    set first $x
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend places [list [grid::capacitor_name finger $width $length] finger_$finger $x N $pitch]
        set x [expr {$x + $pitch}]
    }
    set last $x
    lappend places [list [grid::capacitor_name end $width] end $x N $end]
    set x [expr {$x + $end}]
    for {set place 0} {$place < $dummies} {incr place} {
        lappend places [list [grid::capacitor_name dummy $width $length] dummy_r$place $x h $leaf]
        set x [expr {$x + $leaf}]
    }
    puts "arutile:   row: [string repeat D $dummies][string repeat C $fingers]E[string repeat D $dummies]"

    # second capacitor as the mirror image of the first
    foreach spot $places {
        lassign $spot cell instance x orient size
        grid::place $cell a_$instance $x 0 $orient [list $size $height]
        set mirrored [expr {$orient eq "N" ? "h" : "N"}]
        grid::place $cell b_$instance [expr {$total - $x - $size}] 0 $mirrored [list $size $height]
    }

    # one n-well for each capacitor
    set well [expr {$row + 2 * $margin}]
    grid::paint nwell 0 0 $well $height
    grid::paint nwell [expr {$total - $well}] 0 $total $height

    # gate bus over the fingers' exits
    grid::paint metal2 $first $height $last $frame_height
    grid::paint metal2 [expr {$total - $last}] $height [expr {$total - $first}] $frame_height

    # ports on the metal2 of the middle finger: the gate plate on its exit,
    # leaving by the top, and the well plate on its well link, leaving by the bottom
    # The gate pad hangs below the bus, as the via2's metal3 is taller than the
    # bus and must stay inside the frame. The well pad stands clear of the
    # link's via1, so that no via stack covers a tap contact, which the supply
    # check could not label.
    set left [expr {$first + ($fingers / 2) * $pitch}]
    set gate_x [expr {$left + [grid::finger_gate $length]}]
    set well_x [expr {$left + [grid::rule via1] / 2.0 + [grid::rule via1_end]}]
    set gate_y [expr {$frame_height - [pair::rail_y]}]
    set well_y [grid::up [expr {([grid::frame tap_height] + [grid::rule via1] + [grid::rule via2_m2_y]) / 2.0}]]
    grid::access_port ga 1 metal2 $gate_x $gate_y top
    grid::access_port gb 2 metal2 [expr {$total - $gate_x}] $gate_y top
    grid::access_port wa 3 metal2 $well_x $well_y bottom
    grid::access_port wb 4 metal2 [expr {$total - $well_x}] $well_y bottom

    property generator tilers/cap_pair.tcl
    property device $device
    property fingers $fingers
    property sensitive $sensitive
    grid::finish $name [file join $folder mag]

    # schematic: each finger a pfet from gate plate to well plate, dummies shorted on the well plate
    set model [grid::device $device model]
    set devices {}
    foreach side {a b} {
        set gate g$side
        set plate w$side
        set letter [string toupper $side]
        foreach end {L R} {
            for {set place 0} {$place < $dummies} {incr place} {
                lappend devices [dict create name XD$letter$end$place pins [list $plate $plate $plate $plate] model $model w $width l $length]
            }
        }
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend devices [dict create name X$letter$finger pins [list $plate $gate $plate $plate] model $model w $width l $length]
        }
    }
    spice::write [file join $folder spice $name.spice] $name {ga gb wa wb} $devices "tilers/cap_pair.tcl"
}
