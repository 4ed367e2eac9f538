# Access cell tiler

namespace eval access {
    variable defaults [dict create around {} kit sky130A folder build]
}

# Check parameters before anything is drawn
proc access::check {name options} {
    variable defaults
    set params [grid::parameters access $name $defaults $options]
    dict with params {}
    if {$around eq ""} {
        error "access: give the tiled cell to reach as around NAME"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $around]} {
        error "access: the reached cell's name '$around' must be lower case letters, digits and underscores"
    }
    foreach {kind path} [list layout [file join $folder mag $around.mag] netlist [file join $folder spice $around.spice]] {
        if {![file isfile $path]} {
            error "access: no $kind $path of $around; tile it first"
        }
    }
    return $params
}

# One access point for every port of the cell, and none for anything else
proc access::points {around ports layout} {
    set points [grid::access_points $layout]
    foreach port $ports {
        set count [llength [lsearch -all -index 0 $points $port]]
        if {$count != 1} {
            error "access: $around has $count access points for port $port, not one"
        }
    }
    foreach point $points {
        if {[lindex $point 0] ni $ports} {
            error "access: $around has an access point for [lindex $point 0], which is not a port"
        }
    }
    return $points
}

# Metal3 of each route, the line to the edge and the via pad at its start, as
# port, x1, y1, x2 and y2
proc access::routes {around points width height} {
    set half_pad [expr {[grid::rule via2_m3] / 2.0}]
    set pad_reach [expr {[grid::rule via2_m3_y] / 2.0}]
    set routes {}
    foreach point $points {
        lassign $point port x y side
        if {$x - $half_pad < -1e-6 || $x + $half_pad > $width + 1e-6 || $y < -1e-6 || $y > $height + 1e-6} {
            error "access: the access point of $port in $around at ($x, $y) um is not inside its $width x $height um frame"
        }
        if {$side eq "top"} {
            set low [expr {$y - $pad_reach}]
            set high $height
        } else {
            set low 0
            set high [expr {$y + $pad_reach}]
        }
        lappend routes [list $port [expr {$x - $half_pad}] [expr {max($low, 0)}] [expr {$x + $half_pad}] [expr {min($high, $height)}]]
    }

    # keep the metal3 spacing between routes of different ports
    set space [grid::rule m3_space]
    foreach first $routes {
        foreach second $routes {
            lassign $first port a1 b1 a2 b2
            lassign $second other c1 d1 c2 d2
            if {[string compare $port $other] >= 0} {
                continue
            }
            set gap_x [expr {max($c1 - $a2, $a1 - $c2)}]
            set gap_y [expr {max($d1 - $b2, $b1 - $d2)}]
            if {$gap_x < $space - 1e-6 && $gap_y < $space - 1e-6} {
                error "access: the routes of $port and $other in $around come within [format %.3f [expr {max($gap_x, $gap_y)}]] um of each other"
            }
        }
    }
    return $routes
}

proc access::build {name args} {
    set params [check $name $args]
    dict with params {}
    set layout [file join $folder mag $around.mag]
    set netlist [spice::subcircuit [file join $folder spice $around.spice] $around]
    set ports [lrange [lindex [split $netlist \n] 0] 2 end]
    set points [points $around $ports $layout]

    # frame of the reached cell, which starts at the origin
    addpath [file join $folder mag]
    load $around -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {abs($x1) > 1e-6 || abs($y1) > 1e-6} {
        error "access: the frame of $around starts at ($x1, $y1) um, not at the origin"
    }
    set routes [routes $around $points $x2 $y2]
    puts "arutile: access $name: [llength $routes] ports of $around to the edges of its [grid::snap $x2] x [grid::snap $y2] um frame"

    grid::start $name
    grid::place_origin $around reached 0 0

    # metal3 from each pad to its edge, labelled at the edge
    set half [expr {[grid::rule m3_width] / 2.0}]
    set index 0
    foreach port $ports {
        lassign [lsearch -inline -index 0 $points $port] - x y side
        set edge [expr {$side eq "top" ? $y2 : 0}]
        grid::paint metal3 [expr {$x - $half}] [expr {min($y, $edge)}] [expr {$x + $half}] [expr {max($y, $edge)}]
        set label [expr {$side eq "top" ? $edge - 0.07 : $edge + 0.07}]
        grid::port $port [incr index] $x $label metal3
    }

    property generator tilers/access.tcl
    property reaches $around
    grid::finish $name [file join $folder mag]

    # schematic: the reached cell's subcircuit and one instance of it
    set devices [list [dict create name X0 pins $ports model $around]]
    spice::write [file join $folder spice $name.spice] $name $ports $devices "tilers/access.tcl" $netlist
}
