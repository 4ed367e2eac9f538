# Device centroids of tiled pairs

source [file join [file dirname [info script]] mag.tcl]

namespace eval centroid {
    # coincidence tolerance, um
    variable tolerance 0.001
    variable leaves cells
}

# Read the parts of a .mag file that the check needs
proc centroid::read_mag {path} {
    return [mag::read centroid $path]
}

# Centre of the gate of a leaf finger, in the leaf's own units
proc centroid::gate_centre {cell} {
    variable leaves
    set mag [read_mag [file join $leaves $cell.mag]]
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
    return [verdict $name [dict get $mag properties pattern] [fingers_of $mag] $ratio]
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
