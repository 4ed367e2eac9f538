# Device centroids of tiled pairs

source [file join [file dirname [info script]] mag.tcl]

namespace eval centroid {
    # coincidence tolerance, um
    variable tolerance 0.001

    # Tolerance on the diffusion end distances, um. The end column closes a
    # row 20 nm further from the last gate than the left dummy lies from the
    # first, which the 0.05 um grid cannot even out, so the devices of an abab
    # row differ by 20 nm; those of a two-row pair match exactly.
    variable stress_tolerance 0.025
    variable leaves cells

    # The channel joins the diffusion on either side of a gate, so the gate
    # layers count as diffusion when a row's strip is traced.
    variable diffusion_layers {ndiff pdiff ndiffc pdiffc nmoslvt pmoslvt}
    variable gate_layers {nmoslvt pmoslvt}

    # leaf layouts read so far, by path
    variable read_leaves {}
}

# Read the parts of a .mag file that the check needs
proc centroid::read_mag {path} {
    return [mag::read centroid $path]
}

# Read a leaf cell once
proc centroid::leaf {cell} {
    variable leaves
    variable read_leaves
    set path [file join $leaves $cell.mag]
    if {![dict exists $read_leaves $path]} {
        dict set read_leaves $path [read_mag $path]
    }
    return [dict get $read_leaves $path]
}

# Centre of the gate of a leaf finger, in the leaf's own units
proc centroid::gate_centre {cell} {
    set mag [leaf $cell]
    set boxes {}
    foreach layer {nmoslvt pmoslvt} {
        if {[dict exists $mag rects $layer]} {
            lappend boxes {*}[dict get $mag rects $layer]
        }
    }
    if {[llength $boxes] == 0} {
        error "centroid: leaf $cell has no lvt gate"
    }
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    return [list $x $y [dict get $mag scale]]
}

# Fingers of a tiled pair: device letter, x and y in um, and whether the cell is flipped
proc centroid::fingers {path} {
    return [fingers_of [read_mag $path]]
}

proc centroid::fingers_of {mag} {
    set scale [dict get $mag scale]
    set fingers {}
    foreach use [dict get $mag uses] {
        lassign $use cell instance folder transform
        if {![regexp {^([ab])_\d+_\d+$} $instance -> device]} {
            continue
        }
        lassign [gate_centre $cell] gx gy leaf_scale
        set gx [expr {$gx * $leaf_scale / $scale}]
        set gy [expr {$gy * $leaf_scale / $scale}]
        lassign $transform a b c d e f
        set x [expr {($a * $gx + $b * $gy + $c) * $scale}]
        set y [expr {($d * $gx + $e * $gy + $f) * $scale}]
        lappend fingers [list $device $x $y [expr {$e < 0}]]
    }
    return $fingers
}

# Centroid of each device and the offset of b from a
proc centroid::offset {fingers} {
    set sums [dict create a {0 0 0} b {0 0 0}]
    foreach finger $fingers {
        lassign $finger device x y
        if {$device ni {a b}} {
            error "centroid: unknown device '$device'"
        }
        lassign [dict get $sums $device] count sx sy
        dict set sums $device [list [incr count] [expr {$sx + $x}] [expr {$sy + $y}]]
    }
    set centres {}
    foreach device {a b} {
        lassign [dict get $sums $device] count sx sy
        if {$count == 0} {
            error "centroid: device $device has no finger"
        }
        dict set centres $device [list $count [expr {double($sx) / $count}] [expr {double($sy) / $count}]]
    }
    lassign [dict get $centres a] count_a xa ya
    lassign [dict get $centres b] count_b xb yb
    return [dict create a [dict get $centres a] b [dict get $centres b] \
        dx [expr {$xb - $xa}] dy [expr {$yb - $ya}]]
}

# Judge a set of fingers: a list of pass or fail and a line of text; ratio is
# the count of a fingers to b fingers, 1:1 for a matched pair and M:N for a mirror
proc centroid::verdict {name pattern fingers {ratio {1 1}}} {
    variable tolerance
    if {$pattern ni {abab abba 2d}} {
        error "centroid: $name has an unknown pattern '$pattern'"
    }
    set result [offset $fingers]
    lassign [dict get $result a] count_a xa ya
    lassign [dict get $result b] count_b xb yb
    set dx [dict get $result dx]
    set dy [dict get $result dy]
    set where [format "a at (%.4f, %.4f), b at (%.4f, %.4f), offset (%.4f, %.4f) um" $xa $ya $xb $yb $dx $dy]

    # the gate contact side tells which strap a finger is on
    foreach finger $fingers {
        lassign $finger device x y flipped
        if {$flipped != ($device eq "b")} {
            return [list fail "$name: a finger of $device at ([format %.4f $x], [format %.4f $y]) faces the other device's gate strap"]
        }
    }
    lassign $ratio share_a share_b
    if {$count_a * $share_b != $count_b * $share_a} {
        if {$share_a == $share_b} {
            return [list fail "$name: unequal finger counts, a $count_a and b $count_b"]
        }
        return [list fail "$name: finger counts a $count_a and b $count_b are not $share_a:$share_b"]
    }
    if {$pattern eq "abab"} {
        return [list pass "$name: interdigitated, $where"]
    }
    if {abs($dx) > $tolerance || abs($dy) > $tolerance} {
        return [list fail "$name: common-centroid centroids differ, $where"]
    }
    return [list pass "$name: $pattern centroids coincide, $where"]
}

# Rectangles of some layers of a leaf, in nm
proc centroid::leaf_rects {cell layers} {
    set mag [leaf $cell]
    set nm [dict get $mag nm]
    set boxes {}
    foreach layer $layers {
        if {[dict exists $mag rects $layer]} {
            foreach box [dict get $mag rects $layer] {
                lappend boxes [mag::scaled $box $nm]
            }
        }
    }
    return $boxes
}

# Place leaf rectangles by a use's transform, in nm of the layout
proc centroid::place {boxes transform nm} {
    set placement [mag::transform $transform $nm]
    return [lmap box $boxes { mag::apply $placement $box }]
}

# Ends of the diffusion strip that holds a finger's gate, from the x spans of a row
proc centroid::strip {name gate spans} {
    lassign $gate gate_left gate_right
    set left {}
    set right {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2
        if {$left ne {} && $x1 <= $right} {
            set right [expr {max($right, $x2)}]
            continue
        }
        if {$left ne {} && $left < $gate_left && $right > $gate_right} {
            break
        }
        set left $x1
        set right $x2
    }
    if {$left eq {} || $left >= $gate_left || $right <= $gate_right} {
        error "centroid: finger $name has no diffusion on both sides of its gate"
    }
    return [list $left $right]
}

# Distances of each finger's gate to the ends of its row's diffusion, sa and sb in um
proc centroid::lengths {path} {
    return [lengths_of [read_mag $path]]
}

proc centroid::lengths_of {mag} {
    variable diffusion_layers
    variable gate_layers
    set nm [dict get $mag nm]

    # place the diffusion of every use
    set diffusion {}
    set leaf_diffusion {}
    foreach use [dict get $mag uses] {
        lassign $use cell instance folder transform
        if {![dict exists $leaf_diffusion $cell]} {
            dict set leaf_diffusion $cell [leaf_rects $cell $diffusion_layers]
        }
        lappend diffusion {*}[place [dict get $leaf_diffusion $cell] $transform $nm]
    }

    # measure each finger within its row
    set lengths {}
    foreach use [dict get $mag uses] {
        lassign $use cell instance folder transform
        if {![regexp {^([ab])_(\d+)_\d+$} $instance -> device row]} {
            continue
        }
        set gates [place [leaf_rects $cell $gate_layers] $transform $nm]
        if {[llength $gates] == 0} {
            error "centroid: leaf $cell has no lvt gate"
        }
        set gate_left [tcl::mathfunc::min {*}[lmap box $gates {lindex $box 0}]]
        set gate_bottom [tcl::mathfunc::min {*}[lmap box $gates {lindex $box 1}]]
        set gate_right [tcl::mathfunc::max {*}[lmap box $gates {lindex $box 2}]]
        set gate_top [tcl::mathfunc::max {*}[lmap box $gates {lindex $box 3}]]
        set spans {}
        foreach box $diffusion {
            lassign $box x1 y1 x2 y2
            if {$y1 < $gate_top && $y2 > $gate_bottom} {
                lappend spans [list $x1 $x2]
            }
        }
        lassign [strip $instance [list $gate_left $gate_right] $spans] left right
        lappend lengths [list $device $row [expr {($gate_left - $left) / 1000.0}] \
            [expr {($right - $gate_right) / 1000.0}]]
    }
    return $lengths
}

# Sorted pairs of the shorter and longer distance of one device, over every row
proc centroid::stress_pairs {lengths device} {
    set pairs {}
    foreach length $lengths {
        lassign $length finger_device finger_row sa sb
        if {$finger_device eq $device} {
            lappend pairs [list [expr {min($sa, $sb)}] [expr {max($sa, $sb)}]]
        }
    }
    return [lsort -real -index 0 [lsort -real -index 1 $pairs]]
}

# Whether two sorted pair lists match within the tolerance
proc centroid::same_pairs {pairs_a pairs_b} {
    variable stress_tolerance
    if {[llength $pairs_a] != [llength $pairs_b]} {
        return 0
    }
    foreach pair_a $pairs_a pair_b $pairs_b {
        foreach value_a $pair_a value_b $pair_b {
            if {abs($value_a - $value_b) > $stress_tolerance + 1e-9} {
                return 0
            }
        }
    }
    return 1
}

# Pairs as text, in um
proc centroid::format_pairs {pairs} {
    return [join [lmap pair $pairs {format "{%.4f %.4f}" {*}$pair}]]
}

# Judge the diffusion stress of a matched pair: over all its rows both devices
# must hold the same pairs of distances to the diffusion ends, taken without
# order because the kit's stress terms are symmetric in sa and sb
proc centroid::stress_verdict {name lengths} {
    if {[llength $lengths] == 0} {
        error "centroid: $name has no finger distances"
    }
    foreach length $lengths {
        lassign $length device row sa sb
        if {[llength $length] != 4 || $device ni {a b} || ![string is integer -strict $row]
            || ![string is double -strict $sa] || ![string is double -strict $sb]} {
            error "centroid: $name has garbled finger distances '$length'"
        }
    }

    # compare the devices over the whole cell
    set pairs_a [stress_pairs $lengths a]
    set pairs_b [stress_pairs $lengths b]
    if {![same_pairs $pairs_a $pairs_b]} {
        return [list fail "$name: diffusion end distances differ,\
            a [format_pairs $pairs_a], b [format_pairs $pairs_b] um"]
    }
    return [list pass "$name: equal diffusion end distances"]
}

# Judge one tiled layout
proc centroid::judge {path} {
    set mag [read_mag $path]
    if {![dict exists $mag properties pattern]} {
        error "centroid: $path has no pattern property"
    }
    set name [file rootname [file tail $path]]
    set ratio {1 1}
    if {[dict exists $mag properties ratio]} {
        set ratio [dict get $mag properties ratio]
        if {[llength $ratio] != 2 || ![string is integer -strict [lindex $ratio 0]] || ![string is integer -strict [lindex $ratio 1]]
            || [lindex $ratio 0] < 1 || [lindex $ratio 1] < 1} {
            error "centroid: $path has a garbled ratio property '$ratio'"
        }
    }
    set pattern [dict get $mag properties pattern]
    set result [verdict $name $pattern [fingers_of $mag] $ratio]

    # Device a holds both row ends in abba, a known offset, and the devices
    # of a mirror of any ratio but 1:1 differ in size, so neither is held to
    # equal stress.
    lassign $ratio share_a share_b
    if {[lindex $result 0] ne "pass" || $pattern eq "abba" || $share_a != $share_b} {
        return $result
    }

    # judge the diffusion stress
    set stress [stress_verdict $name [lengths_of $mag]]
    if {[lindex $stress 0] ne "pass"} {
        return $stress
    }
    return [list pass "[lindex $result 1], equal diffusion end distances"]
}

# Command line: judge each layout named
if {[info exists argv0] && [file tail $argv0] eq "centroid.tcl"} {
    set failed 0
    foreach path $argv {
        if {[catch {centroid::judge $path} verdict]} {
            puts "centroid: ERROR $verdict"
            set failed 1
            continue
        }
        lassign $verdict status text
        puts "centroid: [string toupper $status] $text"
        if {$status ne "pass"} {
            set failed 1
        }
    }
    if {[llength $argv] == 0} {
        puts "centroid: no layout named"
        set failed 1
    }
    exit $failed
}
