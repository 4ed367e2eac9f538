# Matched pair tiler

namespace eval pair {
    variable defaults [dict create \
        device nfet pattern abba fingers 4 width 1 length 0.15 dummies 1 \
        sensitive 1 kit sky130A folder build]
    variable patterns {abab abba 2d}
}

# Check parameters before anything is drawn
proc pair::check {name options} {
    variable defaults
    variable patterns
    set params [grid::parameters pair $name $defaults $options]
    dict with params {}

    if {[catch {grid::device $device} message]} {
        error "pair: $message"
    }
    if {$pattern ni $patterns} {
        error "pair: unknown pattern '$pattern'; the patterns are [join $patterns {, }]"
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "pair: fingers must be a whole number of at least 1 a device, not '$fingers'"
    }
    if {![string is integer -strict $dummies] || $dummies < 1} {
        error "pair: dummies must be a whole number of at least 1 at each row end, not '$dummies'"
    }
    switch -- $pattern {
        abab {
            if {$fingers % 2} {
                error "pair: ABAB places two-finger units that share a drain, so it needs an even finger count a device, not $fingers"
            }
        }
        abba {
            if {$fingers % 4} {
                error "pair: ABBA places two-finger units that share a drain in A B B A order, so it needs a multiple of 4 fingers a device, not $fingers"
            }
        }
        2d {
            if {$fingers % 4} {
                error "pair: a two-row centroid places one two-finger unit or more of each device in each row, so it needs a multiple of 4 fingers a device, not $fingers"
            }
        }
    }
    foreach key {width length} {
        if {![string is double -strict [set $key]] || [set $key] <= 0} {
            error "pair: $key must be a positive number of um, not '[set $key]'"
        }
    }
    set lmin [grid::device $device lmin]
    if {$length < $lmin - 1e-9} {
        error "pair: length $length um is under the $device minimum of $lmin um"
    }
    set wmin [grid::device $device wmin]
    if {$width < $wmin - 1e-9} {
        error "pair: width $width um is under the $device minimum of $wmin um"
    }
    foreach role {finger dummy end} {
        set leaf [grid::finger_name $device $role $width $length]
        if {![file isfile [file join cells $leaf.mag]]} {
            error "pair: no leaf cell $leaf for a $device of W $width um and L $length um"
        }
    }
    grid::check_bound pair {*}[extent $pattern $fingers $width $length $dummies]
    return $params
}

# Frame of the rows and tap rows, width and height in um
proc pair::extent {pattern fingers width length dummies} {
    set rows [expr {$pattern eq "2d" ? 2 : 1}]
    set count [expr {2 * $fingers / $rows}]
    set row [expr {2 * $dummies * [grid::dummy_width $length] + $count * [grid::finger_pitch $length] + [grid::frame end_width]}]
    set step [grid::frame tap_length]
    set taps [expr {ceil($row / $step - 1e-6) * $step}]
    set height [expr {$rows * [grid::cell_height $width] + ($rows + 1) * [grid::frame tap_height]}]
    return [list [expr {max($row, $taps)}] $height]
}

# Finger order of each row, A and B, in two-finger units that share a drain
proc pair::rows {pattern fingers} {
    set order {}
    switch -- $pattern {
        abba {
            for {set index 0} {$index < 2 * $fingers} {incr index} {
                set unit [expr {$index / 2}]
                lappend order [expr {(($unit + 1) / 2) % 2 ? "B" : "A"}]
            }
            return [list $order]
        }
        abab {
            for {set index 0} {$index < 2 * $fingers} {incr index} {
                set unit [expr {$index / 2}]
                lappend order [expr {$unit % 2 ? "B" : "A"}]
            }
            return [list $order]
        }
        2d {
            for {set index 0} {$index < $fingers} {incr index} {
                set unit [expr {$index / 2}]
                lappend order [expr {(($unit + 1) / 2) % 2 ? "B" : "A"}]
            }
            return [list $order [string map {A B B A} $order]]
        }
    }
}

# Net of each diffusion region between and beside the fingers
proc pair::regions {order} {
    set count [llength $order]

    # source and drain regions alternate, and the device may change only at a source
    foreach offset {0 1} {
        set nets {}
        set valid 1
        for {set region 0} {$region <= $count} {incr region} {
            if {($region + $offset) % 2 == 0} {
                lappend nets s
                continue
            }
            set left [lindex $order [expr {$region - 1}]]
            set right [lindex $order $region]
            if {$left ne "" && $right ne "" && $left ne $right} {
                set valid 0
                break
            }
            lappend nets d[string tolower [expr {$left ne "" ? $left : $right}]]
        }
        if {$valid} {
            return $nets
        }
    }
    error "pair: finger order [join $order {}] puts a drain between two devices"
}

# Draw one row of fingers with its dummies and drain and source tracks
proc pair::row {params index order base} {
    dict with params {}
    set pitch [grid::finger_pitch $length]
    set leaf [grid::dummy_width $length]
    set dummy [expr {$dummies * $leaf}]
    set end [grid::frame end_width]
    set height [grid::cell_height $width]
    set count [llength $order]
    set regions [regions $order]
    set bottom [expr {$base + [grid::frame head]}]
    set top [expr {$bottom + $width}]

    # dummies, fingers, the end column and the dummies of the right end
    set dummy_cell [grid::finger_name $device dummy $width $length]
    for {set place 0} {$place < $dummies} {incr place} {
        grid::place $dummy_cell dummy_${index}_l$place [expr {$dummy - ($place + 1) * $leaf}] $base N [list $leaf $height]
    }
    for {set finger 0} {$finger < $count} {incr finger} {
        set letter [string tolower [lindex $order $finger]]
        set orient [expr {$letter eq "a" ? "N" : "v"}]
        set x [expr {$dummy + $finger * $pitch}]
        grid::place [grid::finger_name $device finger $width $length] ${letter}_${index}_$finger $x $base $orient [list $pitch $height]
    }
    set x [expr {$dummy + $count * $pitch}]
    grid::place [grid::finger_name $device end $width $length] end_$index $x $base N [list $end $height]
    for {set place 0} {$place < $dummies} {incr place} {
        grid::place $dummy_cell dummy_${index}_r$place [expr {$x + $end + $place * $leaf}] $base h [list $leaf $height]
    }

    # tracks: da at the bottom, s in the middle, db at the top, each via inside its column's metal
    set edge [expr {[grid::rule via1] / 2.0 + [grid::rule via1_end] - [grid::frame column_overhang]}]
    set tracks [dict create \
        da [grid::snap [expr {$bottom + $edge}]] \
        s [grid::snap [expr {($bottom + $top) / 2.0}]] \
        db [grid::snap [expr {$top - $edge}]]]
    set first [expr {$dummy + [grid::frame contact_x] + [grid::rule licon] / 2.0}]
    set last [expr {$first + $count * $pitch}]
    set reach [expr {[grid::rule via1] / 2.0 + [grid::rule via1_end]}]
    set half [expr {[grid::frame track_line] / 2.0}]
    dict for {net y} $tracks {
        grid::paint metal2 [expr {$first - $reach}] [expr {$y - $half}] [expr {$last + $reach}] [expr {$y + $half}]
    }

    # one via from each column to its track
    set columns {}
    for {set region 0} {$region <= $count} {incr region} {
        set net [lindex $regions $region]
        set x [expr {$first + $region * $pitch}]
        grid::place_origin via_m1_m2 via_${index}_$region $x [dict get $tracks $net]
        dict lappend columns $net $x
    }

    set strap [expr {[grid::frame strap_licon] + [grid::rule licon] / 2.0}]
    return [dict create index $index order $order regions $regions tracks $tracks columns $columns \
        top_strap [expr {$top + $strap}] bottom_strap [expr {$bottom - $strap}] \
        first $first last $last width [expr {2 * $dummy + $count * $pitch + $end}] \
        strap_left $dummy strap_right [expr {$dummy + $count * $pitch + $end}]]
}

# Row of taps along x
proc pair::taps {device index y length} {
    set tap [grid::device $device tap]
    set step [grid::frame tap_length]
    set count [expr {int(ceil($length / $step - 1e-6))}]
    for {set cell 0} {$cell < $count} {incr cell} {
        grid::place $tap tap_${index}_$cell [expr {$cell * $step}] $y N [list $step [grid::frame tap_height]]
    }
    return [expr {$count * $step}]
}

# Metal3 line between two points on one x, with via stacks at both ends
proc pair::riser {net x y1 y2} {
    set half [expr {[grid::rule m3_width] / 2.0}]
    grid::paint metal3 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
    grid::place_origin via_m2_m3 riser_${net}_0 $x $y1
    grid::place_origin via_m2_m3 riser_${net}_1 $x $y2
}

# Gate strap up to metal2, with a stub out to x for a riser
proc pair::gate_stub {net row y from to} {
    grid::place_origin via_m1_m2 gate_${net}_$row $from $y 90
    set half [expr {[grid::rule via1] / 2.0}]
    grid::paint metal2 [expr {min($from, $to) - $half}] [expr {$y - $half}] [expr {max($from, $to) + $half}] [expr {$y + $half}]
}

# Draw the rows, their tap rows, the joins of a second row and the well
proc pair::layout {params orders} {
    dict with params {}
    set height [grid::cell_height $width]
    set tap_height [grid::frame tap_height]

    # rows between tap rows
    set y 0
    set widths {}
    set rows {}
    for {set index 0} {$index < [llength $orders]} {incr index} {
        set y [expr {$y + $tap_height}]
        set order [lindex $orders $index]
        puts "arutile:   row $index: [join $order {}]"
        set row [row $params $index $order $y]
        lappend rows $row
        lappend widths [dict get $row width]
        set y [expr {$y + $height}]
    }
    set span [tcl::mathfunc::max {*}$widths]
    for {set index 0} {$index <= [llength $orders]} {incr index} {
        set tap_span [taps $device $index [expr {$index * ($tap_height + $height)}] $span]
    }
    set total [expr {$y + $tap_height}]

    # join the rows of a two-row centroid in metal3
    set spots {}
    if {[llength $rows] == 2} {
        set spots [join_rows {*}$rows]
    }

    # n-well over the whole pfet pair
    if {[grid::device $device well] ne ""} {
        grid::paint nwell -0.2 0 [expr {max($span, $tap_span) + 0.2}] $total
    }
    return [dict create rows $rows span [expr {max($span, $tap_span)}] height $total spots $spots]
}

# Collect the metal2 a riser pad must clear
proc pair::obstacles {rows} {
    set via_x [expr {[grid::rule via1] / 2.0 + [grid::rule via1_end]}]
    set via_y [expr {[grid::rule via1] / 2.0}]
    set half [expr {[grid::frame track_line] / 2.0}]
    set far 1e4
    set boxes {}
    foreach row $rows {
        # via1 pads and tracks
        dict for {net xs} [dict get $row columns] {
            set y [dict get $row tracks $net]
            foreach x $xs {
                lappend boxes [list $net [expr {$x - $via_x}] [expr {$y - $via_y}] [expr {$x + $via_x}] [expr {$y + $via_y}]]
            }
            lappend boxes [list $net -$far [expr {$y - $half}] $far [expr {$y + $half}]]
        }

        # gate stubs out to both ends
        lassign [stub_x $row left] in_left
        lassign [stub_x $row right] in_right
        set y [dict get $row top_strap]
        lappend boxes [list ga -$far [expr {$y - $via_x}] [expr {$in_left + $via_y}] [expr {$y + $via_x}]]
        set y [dict get $row bottom_strap]
        lappend boxes [list gb [expr {$in_right - $via_y}] [expr {$y - $via_x}] $far [expr {$y + $via_x}]]
    }
    return $boxes
}

# Test a box against the metal2 spacing to other nets
proc pair::clear {boxes net x1 y1 x2 y2} {
    set space [grid::rule m2_space]
    foreach box $boxes {
        lassign $box other left bottom right top
        if {$other eq $net} {
            continue
        }
        set gap_x [expr {max($left - $x2, $x1 - $right)}]
        set gap_y [expr {max($bottom - $y2, $y1 - $top)}]
        if {$gap_x < $space - 1e-6 && $gap_y < $space - 1e-6} {
            return 0
        }
    }
    return 1
}

# Space metal3 risers by the via2 stack's pad
proc pair::riser_pitch {} {
    return [grid::up [expr {[grid::rule via2_m3] + [grid::rule m3_space]}]]
}

# Test a riser's via2 pads in both rows
proc pair::pad_fits {boxes rows net x shift} {
    set half_x [expr {[grid::rule via2_m2_x] / 2.0}]
    set half_y [expr {[grid::rule via2_m2_y] / 2.0}]
    foreach row $rows {
        set y [expr {[dict get $row tracks $net] + $shift}]
        if {![clear $boxes $net [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]} {
            return 0
        }
    }
    return 1
}

# Place the track risers, mirrored about the middle
# The drains of a two-row centroid are mirror images about the middle of the
# row, so the drain risers stand at mirrored x with mirrored pad shifts to
# load both drains alike. At the short finger pitch no x near a narrow row's
# middle clears the via1 pads of the next track, so a drain pad may shift off
# its track, away from the source track.
proc pair::track_risers {lower upper {middle {}}} {
    set rows [list $lower $upper]
    set boxes [obstacles $rows]
    set pitch [riser_pitch]
    set first [dict get $lower first]
    set last [dict get $lower last]
    if {$middle eq ""} {
        set middle [grid::snap [expr {($first + $last) / 2.0}]]
    }
    if {![pad_fits $boxes $rows s $middle 0]} {
        error "pair: the source riser's pad in the middle of the row is too close to another net"
    }
    set start [grid::up [expr {max(($last - $first) / 4.0, $pitch)}]]
    set reach [expr {min($middle - $first, $last - $middle)}]
    for {set offset $start} {$offset <= $reach + 1e-6} {set offset [expr {$offset + 0.05}]} {
        foreach shift {0 0.05 0.1} {
            set left [grid::snap [expr {$middle - $offset}]]
            set right [grid::snap [expr {$middle + $offset}]]
            if {[pad_fits $boxes $rows da $left [expr {-$shift}]] && [pad_fits $boxes $rows db $right $shift]} {
                return [dict create da [list $left [expr {-$shift}]] s [list $middle 0] db [list $right $shift]]
            }
        }
    }
    error "pair: no mirrored place inside the row for the drain risers that keeps the metal2 spacing"
}

# Source column nearest the middle of a one-row cell that takes a via2 pad
proc pair::source_spot {row} {
    set boxes [obstacles [list $row]]
    set centre [expr {([dict get $row first] + [dict get $row last]) / 2.0}]
    set columns [lmap x [dict get $row columns s] { list [expr {abs($x - $centre)}] $x }]
    foreach column [lsort -real -index 0 $columns] {
        set x [grid::snap [lindex $column 1]]
        if {[pad_fits $boxes [list $row] s $x 0]} {
            return $x
        }
    }
    error "pair: no source column of the row takes the s access pad"
}

# Where the gate risers or stubs end, beyond the row ends and clear of the track risers
proc pair::gate_spots {row placed} {
    set xs [lmap {net spot} $placed { lindex $spot 0 }]
    set pitch [riser_pitch]
    lassign [stub_x $row left] in_left left
    lassign [stub_x $row right] in_right right
    set left [grid::snap [expr {min($left, [tcl::mathfunc::min {*}$xs] - $pitch)}]]
    set right [grid::snap [expr {max($right, [tcl::mathfunc::max {*}$xs] + $pitch)}]]
    return [list $in_left $left $in_right $right]
}

# First place on a track from x onward, in the direction given, where a via2
# pad fits, moved up to 0.1 um off the track away from the source track;
# returns the pad's x and y
proc pair::free_spot {boxes row net x direction} {
    set away [expr {$net eq "da" ? -1 : 1}]
    set track [dict get $row tracks $net]
    set reach [expr {[dict get $row last] + [grid::rule via1] / 2.0}]
    set start [dict get $row first]
    for {set step 0} {1} {incr step} {
        set spot [grid::snap [expr {$x + $direction * $step * 0.05}]]
        if {$spot > $reach || $spot < $start} {
            break
        }
        foreach shift {0 0.05 0.1} {
            set y [grid::snap [expr {$track + $away * $shift}]]
            if {[pad_fits $boxes [list $row] $net $spot [expr {$away * $shift}]]} {
                return [list $spot $y]
            }
        }
    }
    error "pair: no place on the $net track for an access pad"
}

# Join two rows with metal3 risers; returns where each riser stands
proc pair::join_rows {lower upper} {
    set placed [track_risers $lower $upper]
    dict for {net spot} $placed {
        lassign $spot x shift
        riser $net $x [expr {[dict get $lower tracks $net] + $shift}] [expr {[dict get $upper tracks $net] + $shift}]
    }

    # place the gate risers outside
    lassign [gate_spots $lower $placed] in_left left in_right right
    foreach row [list $lower $upper] number {0 1} {
        gate_stub ga $number [dict get $row top_strap] $in_left $left
        gate_stub gb $number [dict get $row bottom_strap] $in_right $right
    }
    riser ga $left [dict get $lower top_strap] [dict get $upper top_strap]
    riser gb $right [dict get $lower bottom_strap] [dict get $upper bottom_strap]
    return [dict merge $placed [dict create ga [list $left 0] gb [list $right 0]]]
}

# Height of a rail's access pad on the lowest tap row, with the via2's metal3 inside the frame
proc pair::rail_y {} {
    return [grid::up [expr {[grid::rule via2_m3_y] / 2.0}]]
}

# Place for a rail's access pad on the lowest tap row: on a joint between two
# tap cells, clear of the routes that leave by the bottom, nearest x
# A via stack over a tap contact hides the contact's label from the supply
# path check, which then reads the tap as on no pin, so the pad stands where
# no contact is.
proc pair::rail_x {x span routes} {
    set step [grid::frame tap_length]
    set least [grid::up [expr {[grid::rule via2_m2_x] / 2.0}]]
    set best {}
    for {set joint $step} {$joint <= $span - $least + 1e-6} {set joint [expr {$joint + $step}]} {
        set clear 1
        foreach route $routes {
            if {abs($joint - $route) < [riser_pitch] - 1e-6} {
                set clear 0
                break
            }
        }
        if {$clear && ($best eq "" || abs($joint - $x) < abs($best - $x))} {
            set best $joint
        }
    }
    if {$best eq ""} {
        error "pair: no joint of the lowest tap row clear of the other routes for the rail's access pad"
    }
    return [grid::snap $best]
}

# Access pads of a row cell's ports, given as role and name in port order
# Drains leave by the bottom (da) and top (db), the source and the gate on the
# top strap by the top, the gate on the bottom strap and the rail by the
# bottom. A two-row cell's risers are its pads, from the row they end in. A
# one-row cell gets pads on its tracks where a two-row cell has its risers,
# mirrored about the middle, and stubs from its gate straps to beyond the
# row ends.
proc pair::access {drawn ports} {
    set rows [dict get $drawn rows]
    set lower [lindex $rows 0]
    set upper [lindex $rows end]
    set spots [dict get $drawn spots]
    set layer metal3
    if {[llength $rows] == 1} {
        set layer metal2
        set spots [track_risers $lower $lower [source_spot $lower]]
        lassign [gate_spots $lower $spots] in_left left in_right right
        dict set spots ga [list $left 0]
        dict set spots gb [list $right 0]
    }
    set index 1
    foreach {role name} $ports {
        switch -- $role {
            da { set y [dict get $lower tracks da]; set side bottom }
            db { set y [dict get $upper tracks db]; set side top }
            s { set y [dict get $upper tracks s]; set side top }
            ga { set y [dict get $upper top_strap]; set side top }
            gb { set y [dict get $lower bottom_strap]; set side bottom }
            rail {
                set routes [lmap role {da gb} { lindex [dict get $spots $role] 0 }]
                set x [rail_x [lindex [dict get $spots ga] 0] [dict get $drawn span] $routes]
                grid::access_port $name $index metal1 $x [rail_y] bottom
                incr index
                continue
            }
            default { error "pair: unknown port role '$role'" }
        }
        lassign [dict get $spots $role] x shift
        if {$layer eq "metal2" && $role in {ga gb}} {
            set from [expr {$role eq "ga" ? $in_left : $in_right}]
            gate_stub $role access $y $from $x
        }
        grid::access_port $name $index $layer $x [expr {$y + $shift}] $side
        incr index
    }
}

# Join a gate strap to the drain track beside it: the top strap to db, the bottom strap to da
proc pair::link {row side x} {
    set half [expr {[grid::rule via1] / 2.0}]
    if {$side eq "top"} {
        set strap [dict get $row top_strap]
        set track [dict get $row tracks db]
    } else {
        set strap [dict get $row bottom_strap]
        set track [dict get $row tracks da]
    }
    grid::place_origin via_m1_m2 link_${side}_[dict get $row index] $x $strap 90
    grid::paint metal2 [expr {$x - $half}] [expr {min($strap, $track)}] [expr {$x + $half}] [expr {max($strap, $track)}]
}

# Where a gate stub leaves a strap and where its riser stands, at one end of a row
proc pair::stub_x {row side} {
    if {$side eq "left"} {
        set end [dict get $row strap_left]
        return [list [expr {$end + 0.16}] [expr {$end - 0.35}]]
    }
    set end [dict get $row strap_right]
    return [list [expr {$end - 0.16}] [expr {$end + 0.35}]]
}


# Middle of a row's gate straps, where the symmetric links are placed
proc pair::middle {row} {
    return [grid::snap [expr {([dict get $row strap_left] + [dict get $row strap_right]) / 2.0}]]
}

# Devices of the schematic; map gives the net of da, db, ga, gb and s
proc pair::devices {rows params map} {
    dict with params {}
    set model [grid::device $device model]
    set rail [grid::device $device rail]
    dict set map $rail $rail
    set devices {}
    set index 0
    foreach row $rows {
        set order [dict get $row order]
        set regions [dict get $row regions]
        set count [llength $order]
        foreach side {L R} region [list [lindex $regions 0] [lindex $regions end]] {
            lappend devices [dict create name XD${index}$side pins [list [dict get $map $region] $rail $rail $rail] model $model w $width l $length]
            for {set place 1} {$place < $dummies} {incr place} {
                lappend devices [dict create name XD${index}$side$place pins [list $rail $rail $rail $rail] model $model w $width l $length]
            }
        }
        for {set finger 0} {$finger < $count} {incr finger} {
            set letter [string tolower [lindex $order $finger]]
            set pins [lmap net [list d$letter g$letter s $rail] { dict get $map $net }]
            lappend devices [dict create name X[string toupper $letter]${index}_$finger pins $pins model $model w $width l $length]
        }
        incr index
    }
    return $devices
}

proc pair::build {name args} {
    set params [check $name $args]
    dict with params {}
    set orders [rows $pattern $fingers]
    set rail [grid::device $device rail]
    puts "arutile: pair $name: $device W $width L $length, $pattern, $fingers fingers a device"

    grid::start $name
    set drawn [layout $params $orders]
    set rows [dict get $drawn rows]

    # ports on their access pads
    access $drawn [list da da db db ga ga gb gb s s rail $rail]

    # tags for checks and later tilers
    property generator tilers/pair.tcl
    property device $device
    property pattern $pattern
    property fingers $fingers
    property sensitive $sensitive
    grid::finish $name [file join $folder mag]

    # schematic, written from the parameters
    set map [dict create da da db db ga ga gb gb s s]
    spice::write [file join $folder spice $name.spice] $name [list da db ga gb s $rail] \
        [devices $rows $params $map] "tilers/pair.tcl"
}
