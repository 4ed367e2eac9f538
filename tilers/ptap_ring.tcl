# P-tap guard ring tiler

namespace eval ptap_ring {
    variable defaults [dict create width {} height {} around {} kit sky130A folder build]
}

# Check the inner size and the guarded cell, shared by both ring tilers
proc ptap_ring::check_ring {tiler params} {
    dict with params {}
    set step [grid::frame tap_length]
    foreach key {width height} {
        set value [set $key]
        if {$value eq "" && $around ne ""} {
            continue
        }
        if {$value eq ""} {
            error "$tiler: a ring without contents needs its inner $key"
        }
        if {![string is double -strict $value] || $value < $step - 1e-9} {
            error "$tiler: inner $key must be at least one tap, $step um, not '$value'"
        }
    }
    if {$around ne ""} {
        if {![regexp {^[a-z][a-z0-9_]*$} $around]} {
            error "$tiler: the guarded cell's name '$around' must be lower case letters, digits and underscores"
        }
        set path [file join $folder mag $around.mag]
        if {![file isfile $path]} {
            error "$tiler: no tiled cell $path to guard; tile it first"
        }
        set netlist [file join $folder spice $around.spice]
        if {![file isfile $netlist]} {
            error "$tiler: no netlist $netlist of the guarded cell"
        }
    }
}

proc ptap_ring::check {name options} {
    variable defaults
    set params [grid::parameters ptap_ring $name $defaults $options]
    check_ring ptap_ring $params
    return $params
}

# Layer of each label in a .mag file
proc ptap_ring::label_layers {path} {
    set layers {}
    foreach line [split [grid::read_file $path] \n] {
        if {[regexp {^[rf]label (\S+) .* (\S+)$} $line -> layer net] && ![dict exists $layers $net]} {
            dict set layers $net $layer
        }
    }
    return $layers
}

# Whether a cell or any cell below it draws n-well
proc ptap_ring::has_nwell {name folders} {
    set queue [list $name]
    set seen {}
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        if {$cell in $seen} {
            continue
        }
        lappend seen $cell
        set path {}
        foreach folder $folders {
            if {[file isfile [file join $folder $cell.mag]]} {
                set path [file join $folder $cell.mag]
                break
            }
        }
        if {$path eq ""} {
            error "no layout of $cell in [join $folders {, }]"
        }
        set text [grid::read_file $path]
        if {[regexp {(?n)^<< nwell >>$} $text]} {
            return 1
        }
        foreach {match child} [regexp -all -inline {(?n)^use (\S+)} $text] {
            lappend queue $child
        }
    }
    return 0
}

# Read the guarded cell's box, ports and subcircuit; it is loaded but nothing is drawn
# Magic selects nothing in batch mode, so the layer of each port label is read
# from the .mag file.
proc ptap_ring::contents {tiler around folder} {
    if {$around eq ""} {
        return {}
    }
    set path [file join $folder mag $around.mag]
    set layers [label_layers $path]
    addpath [file join $folder mag]
    load $around -silent
    select top cell
    set box [box values]
    set ports {}
    for {set index [port first]} {$index ne "" && $index >= 0} {set index [port $index next]} {
        set net [port $index name]
        if {![dict exists $layers $net]} {
            error "$tiler: no label of port $net in $path"
        }
        findlabel $net
        lassign [box values] x y
        lappend ports [list $net $x $y [dict get $layers $net]]
    }
    if {![llength $ports]} {
        error "$tiler: the guarded cell $around has no port"
    }
    set netlist [spice::subcircuit [file join $folder spice $around.spice] $around]
    return [dict create name $around box $box ports $ports netlist $netlist access [grid::access_points $path]]
}

# Clearance from a guarded cell's box to the ring, since its rails reach its box
proc ptap_ring::clearance {} {
    return [grid::up [grid::rule m1_space]]
}

# Inner size in whole taps: the asked size, or the guarded cell with clearance
# The ring's frame, the inner size with border on every side, must keep to the
# bound of a tiled cell.
proc ptap_ring::inner_taps {tiler params contents clearance border} {
    dict with params {}
    set step [grid::frame tap_length]
    set need {0 0}
    if {[dict size $contents]} {
        lassign [dict get $contents box] x1 y1 x2 y2
        set margin [expr {2 * $clearance}]
        set need [list [expr {$x2 - $x1 + $margin}] [expr {$y2 - $y1 + $margin}]]
    }
    set taps {}
    foreach key {width height} least $need {
        set asked [set $key]
        if {$asked eq ""} {
            set asked $least
        } elseif {$asked < $least - 1e-6} {
            error "$tiler: inner $key $asked um is under the [format %.3f $least] um that $around needs with its clearance"
        }
        lappend taps [expr {int(ceil($asked / $step - 1e-6))}]
    }
    lassign $taps columns rows
    grid::check_bound $tiler [expr {$columns * $step + 2 * $border}] [expr {$rows * $step + 2 * $border}]
    return $taps
}

# Draw a closed p-tap ring with its outer lower left corner at x y
proc ptap_ring::draw {prefix x y columns rows} {
    set step [grid::frame tap_length]
    set side [grid::frame tap_height]
    set left [expr {$x + $side}]
    set bottom [expr {$y + $side}]
    set right [expr {$left + $columns * $step}]
    set upper [expr {$bottom + $rows * $step}]

    # corners
    set corner [list $side $side]
    grid::place ptap_corner ${prefix}corner_ll $x $y N $corner
    grid::place ptap_corner ${prefix}corner_lr $right $y h $corner
    grid::place ptap_corner ${prefix}corner_ul $x $upper v $corner
    grid::place ptap_corner ${prefix}corner_ur $right $upper 180 $corner

    # sides
    set tap [list $step $side]
    for {set index 0} {$index < $columns} {incr index} {
        set tap_x [expr {$left + $index * $step}]
        grid::place substrate_tap ${prefix}bottom_$index $tap_x $y N $tap
        grid::place substrate_tap ${prefix}top_$index $tap_x $upper N $tap
    }
    for {set index 0} {$index < $rows} {incr index} {
        set tap_y [expr {$bottom + $index * $step}]
        grid::place substrate_tap ${prefix}left_$index $x $tap_y 90 $tap
        grid::place substrate_tap ${prefix}right_$index $right $tap_y 90 $tap
    }
    return [list $left $bottom $right $upper]
}

# Offset that centres the guarded cell in an inner area
proc ptap_ring::offset {contents inner} {
    lassign $inner left bottom right upper
    lassign [dict get $contents box] x1 y1 x2 y2
    return [list [grid::snap [expr {($left + $right - $x1 - $x2) / 2.0}]] \
        [grid::snap [expr {($bottom + $upper - $y1 - $y2) / 2.0}]]]
}

# Place the guarded cell in the middle of an inner area and label its ports here
# The ports are labelled again in the ring so that they are ports of the ring's
# top cell. A rail on the ring's net that runs along the cell's bottom is
# strapped down to the ring in metal1, so it does not reach the ring only
# through the substrate.
proc ptap_ring::guard {contents inner ring_net} {
    lassign $inner left bottom right upper
    lassign [dict get $contents box] x1 y1 x2 y2
    lassign [offset $contents $inner] dx dy
    grid::place_origin [dict get $contents name] guarded $dx $dy
    grid::inherit [dict get $contents access] $dx $dy

    set nets {}
    set index 0
    set tap_height [grid::frame tap_height]
    foreach port [dict get $contents ports] {
        lassign $port net x y layer
        set x [expr {$x + $dx}]
        set y [expr {$y + $dy}]
        if {$net ni $nets} {
            grid::port $net [incr index] $x $y $layer
            lappend nets $net
        }
        if {$net eq $ring_net && $layer in {metal1 metal3} && $y - ($y1 + $dy) < $tap_height} {
            set half [expr {[grid::frame tap_length] / 2.0 - 0.05}]
            grid::paint metal1 [expr {$x - $half}] [expr {$bottom - 0.1}] [expr {$x + $half}] $y
        }
    }
    return $nets
}

# Schematic of a ring: the guarded cell's subcircuit and one instance of it
proc ptap_ring::schematic {name folder contents ports source} {
    set devices {}
    set prelude {}
    if {[dict size $contents]} {
        set guarded [dict get $contents name]
        set prelude [dict get $contents netlist]
        set pins [lrange [lindex [split $prelude \n] 0] 2 end]
        lappend devices [dict create name X0 pins $pins model $guarded]
    }
    spice::write [file join $folder spice $name.spice] $name $ports $devices $source $prelude
}

proc ptap_ring::build {name args} {
    set params [check $name $args]
    dict with params {}
    set contents [contents ptap_ring $around $folder]
    set step [grid::frame tap_length]
    set side [grid::frame tap_height]
    lassign [inner_taps ptap_ring $params $contents [clearance] $side] columns rows
    puts "arutile: ptap_ring $name: inner [grid::snap [expr {$columns * $step}]] x [grid::snap [expr {$rows * $step}]] um[expr {$around eq {} ? {} : ", around $around"}]"

    grid::start $name
    set inner [draw {} 0 0 $columns $rows]

    # guarded cell, then the ring's own port
    set nets {}
    if {[dict size $contents]} {
        set nets [guard $contents $inner vss]
    }
    set ports $nets
    if {"vss" ni $nets} {
        grid::access_port vss [expr {[llength $nets] + 1}] metal1 [expr {$side / 2.0}] [pair::rail_y] bottom
        lappend ports vss
    }

    property generator tilers/ptap_ring.tcl
    property ring ptap
    property inner $inner
    if {$around ne ""} {
        property guards $around
    }
    grid::finish $name [file join $folder mag]
    schematic $name $folder $contents $ports "tilers/ptap_ring.tcl"
}
