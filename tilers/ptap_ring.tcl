# P-tap guard ring tiler

namespace eval ptap_ring {
    variable defaults [dict create width 5 height 5 kit sky130A folder build]
}

proc ptap_ring::check {name options} {
    variable defaults
    set params [grid::parameters ptap_ring $name $defaults $options]
    dict with params {}
    set step [grid::frame tap_length]
    foreach key {width height} {
        set value [set $key]
        if {![string is double -strict $value] || $value < $step - 1e-9} {
            error "ptap_ring: inner $key must be at least one tap, $step um, not '$value'"
        }
    }
    return $params
}

proc ptap_ring::build {name args} {
    set params [check $name $args]
    dict with params {}
    set step [grid::frame tap_length]
    set side [grid::frame tap_height]
    set columns [expr {int(ceil($width / $step - 1e-6))}]
    set rows [expr {int(ceil($height / $step - 1e-6))}]
    set inner_width [grid::snap [expr {$columns * $step}]]
    set inner_height [grid::snap [expr {$rows * $step}]]
    set right [expr {$side + $inner_width}]
    set upper [expr {$side + $inner_height}]
    puts "arutile: ptap_ring $name: inner $inner_width x $inner_height um, asked $width x $height um"

    grid::start $name

    # corners
    set corner [list $side $side]
    grid::place ptap_corner corner_ll 0 0 N $corner
    grid::place ptap_corner corner_lr $right 0 h $corner
    grid::place ptap_corner corner_ul 0 $upper v $corner
    grid::place ptap_corner corner_ur $right $upper 180 $corner

    # sides
    set tap [list $step $side]
    for {set index 0} {$index < $columns} {incr index} {
        set x [expr {$side + $index * $step}]
        grid::place substrate_tap bottom_$index $x 0 N $tap
        grid::place substrate_tap top_$index $x $upper N $tap
    }
    for {set index 0} {$index < $rows} {incr index} {
        set y [expr {$side + $index * $step}]
        grid::place substrate_tap left_$index 0 $y 90 $tap
        grid::place substrate_tap right_$index $right $y 90 $tap
    }

    grid::port vss 1 [expr {$side / 2.0}] [expr {$side / 2.0}]
    property generator tilers/ptap_ring.tcl
    property ring ptap
    property inner "$side $side $right $upper"
    grid::finish $name [file join $folder mag]
    spice::write [file join $folder spice $name.spice] $name vss {} "tilers/ptap_ring.tcl"
}
