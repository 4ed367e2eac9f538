# Well resistance of the coupling capacitors

source [file join [file dirname [info script]] tap_ring.tcl]

namespace eval cap_well {
    # n-well sheet resistance, ohm per square
    variable sheet 950

    # the farthest distance is found to within this, nm
    variable tolerance 1.0

    # cells of the farthest-point search before it gives up
    variable search_limit 200000

    # layers read, by class
    variable classes [dict create \
        well nwell \
        gate {pmos pmoslvt pmoshvt mvpmos} \
        tap {nsubdiff nsubdiffcont}]

    # A finger is a use of a cell named capacitor_finger_..., with any prefix,
    # so that test layouts can carry leaves of their own. The gates of dummy
    # cells are shorted on the well plate and hold no signal charge, so no
    # other gate is measured.
    variable finger_pattern *capacitor_finger_*
}

# Layout reading

# Read a layout flat, in nm: n-well and tap rectangles, and the gate of every finger
proc cap_well::read_layout {path} {
    variable classes
    variable finger_pattern
    if {[catch {tap_ring::read_layout $path $classes} layout]} {
        error [regsub {^tap_ring:} $layout {cap_well:}]
    }

    # fingers: uses of a finger cell with no finger above them
    set fingers [dict create]
    set paths {}
    dict for {owner cell} [dict get $layout instances] {
        if {![string match $finger_pattern $cell]} {
            continue
        }
        set above 0
        foreach found $paths {
            if {[lrange $owner 0 [llength $found]-1] eq $found} {
                set above 1
            }
        }
        if {$above} {
            continue
        }
        set instance [lindex $owner end]
        if {[dict exists $fingers $instance]} {
            error "cap_well: $path has two fingers named $instance"
        }
        lassign [dict get $layout transforms $owner] a b c d
        if {$b != 0 || $d != 0} {
            error "cap_well: finger $instance is turned, and the strip model takes its current along y"
        }
        lappend paths $owner
        dict set fingers $instance [dict create cell $cell gates {}]
    }
    if {[dict size $fingers] == 0} {
        error "cap_well: $path has no capacitor finger"
    }

    # gates of the fingers
    foreach shape [dict get $layout shapes gate] {
        set owner [lindex $shape 4]
        foreach found $paths {
            if {[lrange $owner 0 [llength $found]-1] eq $found} {
                dict with fingers [lindex $found end] {
                    lappend gates [lrange $shape 0 3]
                }
                break
            }
        }
    }
    set wells [lmap shape [dict get $layout shapes well] { lrange $shape 0 3 }]
    set taps [lmap shape [dict get $layout shapes tap] { lrange $shape 0 3 }]
    return [dict create top [dict get $layout top] wells [merge $wells] taps [merge $taps] fingers $fingers]
}

# Geometry

# Merge rectangles into disjoint ones: columns between the x edges, each
# holding the joined y spans, and a run of equal spans kept as one rectangle
proc cap_well::merge {boxes} {
    set boxes [lmap box $boxes {
        lassign $box x1 y1 x2 y2
        expr {$x1 < $x2 && $y1 < $y2 ? $box : [continue]}
    }]
    set xs [lsort -real -unique [concat {*}[lmap box $boxes {list [lindex $box 0] [lindex $box 2]}]]]
    set merged {}
    set open [dict create]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        set spans {}
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            if {$x1 <= $left && $x2 >= $right} {
                lappend spans [list $y1 $y2]
            }
        }
        set spans [join_spans $spans]

        # close the runs that stop here and open the new ones
        dict for {span start} $open {
            if {$span ni $spans} {
                lassign $span y1 y2
                lappend merged [list $start $y1 $left $y2]
                dict unset open $span
            }
        }
        foreach span $spans {
            if {![dict exists $open $span]} {
                dict set open $span $left
            }
        }
    }
    dict for {span start} $open {
        lassign $span y1 y2
        lappend merged [list $start $y1 [lindex $xs end] $y2]
    }
    return [lsort -real -index 1 [lsort -real -index 0 $merged]]
}

# Join overlapping or abutting spans
proc cap_well::join_spans {spans} {
    set joined {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span low high
        if {[llength $joined] && $low <= [lindex $joined end 1]} {
            lset joined end 1 [expr {max([lindex $joined end 1], $high)}]
        } else {
            lappend joined [list $low $high]
        }
    }
    return $joined
}

proc cap_well::overlap {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    set box [list [expr {max($x1, $u1)}] [expr {max($y1, $v1)}] [expr {min($x2, $u2)}] [expr {min($y2, $v2)}]]
    lassign $box x1 y1 x2 y2
    return [expr {$x1 < $x2 && $y1 < $y2 ? $box : {}}]
}

proc cap_well::area {boxes} {
    set total 0.0
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set total [expr {$total + ($x2 - $x1) * ($y2 - $y1)}]
    }
    return $total
}

# Whether two rectangles share area or a stretch of edge; a corner alone does not join them
proc cap_well::touch {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    return [expr {($x1 < $u2 && $u1 < $x2 && $y1 <= $v2 && $v1 <= $y2)
        || ($y1 < $v2 && $v1 < $y2 && $x1 <= $u2 && $u1 <= $x2)}]
}

# Group rectangles into joined regions
proc cap_well::regions {boxes} {
    set left $boxes
    set regions {}
    while {[llength $left]} {
        set left [lassign $left first]
        set region [list $first]
        set fresh [list $first]
        while {[llength $fresh]} {
            set found {}
            set rest {}
            foreach box $left {
                set joined 0
                foreach member $fresh {
                    if {[touch $box $member]} {
                        set joined 1
                        break
                    }
                }
                if {$joined} {
                    lappend found $box
                } else {
                    lappend rest $box
                }
            }
            lappend region {*}$found
            set fresh $found
            set left $rest
        }
        lappend regions $region
    }
    return $regions
}

# Distance from a point to a rectangle
proc cap_well::distance {x y box} {
    lassign $box x1 y1 x2 y2
    return [expr {hypot(max($x1 - $x, 0, $x - $x2), max($y1 - $y, 0, $y - $y2))}]
}

# Distance between two rectangles
proc cap_well::separation {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    return [expr {hypot(max($u1 - $x2, 0, $x1 - $u2), max($v1 - $y2, 0, $y1 - $v2))}]
}

proc cap_well::nearest {x y taps} {
    set nearest Inf
    foreach tap $taps {
        set nearest [expr {min($nearest, [distance $x $y $tap])}]
    }
    return $nearest
}

# Bounds of the distance to the nearest tap over a box: upper, lower and the
# point of the lower. The distance to one rectangle is convex, so over a box
# it peaks at a corner, and the nearest tap's distance can be no larger than
# any one tap's largest corner distance.
proc cap_well::bound {box taps} {
    lassign $box x1 y1 x2 y2
    set corners [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2]
    set upper Inf
    set lower -1
    set point {}
    set closest [lrepeat 4 Inf]
    foreach tap $taps {
        set largest 0
        set index 0
        foreach {x y} $corners {
            set value [distance $x $y $tap]
            set largest [expr {max($largest, $value)}]
            lset closest $index [expr {min([lindex $closest $index], $value)}]
            incr index
        }
        set upper [expr {min($upper, $largest)}]
    }
    foreach {x y} $corners value $closest {
        if {$value > $lower} {
            set lower $value
            set point [list $x $y]
        }
    }
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    set value [nearest $x $y $taps]
    if {$value > $lower} {
        set lower $value
        set point [list $x $y]
    }
    return [list $upper $lower $point]
}

# Farthest point of some gates from the nearest tap: the distance and the
# point, in nm
# Boxes whose upper bound could still beat the farthest point found by more
# than the tolerance are halved until none can, so the distance returned lies
# at most the tolerance under the true one. A box is halved across whichever
# side lowers its bound more, because a gate between two tap stripes is
# farthest along a whole line across it and halving along that line gains
# nothing.
proc cap_well::farthest {gates taps} {
    variable tolerance
    variable search_limit
    if {![llength $taps]} {
        error "cap_well: no tap to measure the gates against"
    }

    # keep for each gate the taps that can be nearest somewhere on it
    set boxes {}
    foreach gate $gates {
        lassign $gate x1 y1 x2 y2
        set reach [expr {[nearest [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $taps]
            + hypot($x2 - $x1, $y2 - $y1) / 2.0}]
        set near [lmap tap $taps { expr {[separation $gate $tap] <= $reach ? $tap : [continue]} }]
        lappend boxes [list $gate $near {*}[bound $gate $near]]
    }

    set worst -1
    set where {}
    set searched 0
    while {[llength $boxes]} {
        foreach entry $boxes {
            lassign $entry box near upper lower point
            if {$lower > $worst} {
                set worst $lower
                set where $point
            }
        }
        set next {}
        foreach entry $boxes {
            lassign $entry box near upper
            if {$upper <= $worst + $tolerance} {
                continue
            }
            lassign $box x1 y1 x2 y2
            set xm [expr {($x1 + $x2) / 2.0}]
            set ym [expr {($y1 + $y2) / 2.0}]
            set across [list [list $x1 $y1 $xm $y2] [list $xm $y1 $x2 $y2]]
            set along [list [list $x1 $y1 $x2 $ym] [list $x1 $ym $x2 $y2]]
            set halves {}
            foreach pair [list $across $along] {
                set children [lmap half $pair { list $half $near {*}[bound $half $near] }]
                set top [expr {max([lindex $children 0 2], [lindex $children 1 2])}]
                lappend halves [list $top [expr {[lindex $pair 0 2] - [lindex $pair 0 0]}] $children]
            }
            lassign $halves first second
            if {[lindex $first 0] < [lindex $second 0]
                || ([lindex $first 0] == [lindex $second 0] && $x2 - $x1 >= $y2 - $y1)} {
                lappend next {*}[lindex $first 2]
            } else {
                lappend next {*}[lindex $second 2]
            }
        }
        set boxes $next
        incr searched [llength $boxes]
        if {$searched > $search_limit} {
            error "cap_well: the farthest-point search passed $search_limit boxes"
        }
    }
    return [list $worst $where]
}

# Whether some x spans cover a stretch without a gap
proc cap_well::covers {spans low high} {
    set reach $low
    foreach span [lsort -real -index 0 $spans] {
        lassign $span u1 u2
        if {$u1 > $reach} {
            break
        }
        set reach [expr {max($reach, $u2)}]
    }
    return [expr {$reach >= $high}]
}

# Gaps from a gate to the nearest tap edges below and above it, nm; a tap edge
# counts only where tap diffusion spans the gate's whole length, and a side
# with none is empty
proc cap_well::gaps {gate taps} {
    lassign $gate x1 y1 x2 y2

    # search down from the gate's lower edge
    set below {}
    set edges [lmap tap $taps { expr {[lindex $tap 3] <= $y1 ? [lindex $tap 3] : [continue]} }]
    foreach edge [lsort -real -decreasing -unique $edges] {
        set spans [lmap tap $taps {
            lassign $tap u1 v1 u2 v2
            expr {$v1 < $edge && $v2 >= $edge ? [list $u1 $u2] : [continue]}
        }]
        if {[covers $spans $x1 $x2]} {
            set below [expr {$y1 - $edge}]
            break
        }
    }

    # search up from the gate's upper edge
    set above {}
    set edges [lmap tap $taps { expr {[lindex $tap 1] >= $y2 ? [lindex $tap 1] : [continue]} }]
    foreach edge [lsort -real -increasing -unique $edges] {
        set spans [lmap tap $taps {
            lassign $tap u1 v1 u2 v2
            expr {$v1 <= $edge && $v2 > $edge ? [list $u1 $u2] : [continue]}
        }]
        if {[covers $spans $x1 $x2]} {
            set above [expr {$edge - $y2}]
            break
        }
    }
    return [list $below $above]
}

# Well resistance

# Series resistance of the well strip under one finger, ohm, with the gaps,
# gate width and gate length in um
# The charge is spread evenly over the gate and both tap edges are at AC
# ground, so a share of the current leaves each way, set by equal voltage
# drops, and the strip dissipates as a resistor of Rs / L times the integral
# of the squared current fraction along it.
proc cap_well::strip {below above width length} {
    variable sheet
    if {$below eq "" && $above eq ""} {
        error "cap_well: a strip with no tap on either side"
    }
    if {$below eq ""} {
        set integral [expr {$above + $width / 3.0}]
    } elseif {$above eq ""} {
        set integral [expr {$below + $width / 3.0}]
    } else {
        set down [expr {($width / 2.0 + $above) / ($below + $width + $above)}]
        set integral [expr {$below * $down ** 2 + $width * ($down ** 2 - $down + 1.0 / 3.0)
            + $above * (1 - $down) ** 2}]
    }
    return [expr {$sheet / double($length) * $integral}]
}

# Worst distance and well resistance of each capacitor of a layout, and the worst of them
proc cap_well::measure {path} {
    set layout [read_layout $path]
    set wells [regions [dict get $layout wells]]

    # place every finger's gate in its well
    set members [dict create]
    dict for {instance finger} [dict get $layout fingers] {
        set gates [merge [dict get $finger gates]]
        if {[llength $gates] == 0} {
            error "cap_well: finger $instance ([dict get $finger cell]) has no gate"
        }
        if {[llength $gates] > 1} {
            error "cap_well: the gate of finger $instance ([dict get $finger cell]) is not one rectangle"
        }
        set gate [lindex $gates 0]
        lassign $gate x1 y1
        set place [format "(%.3f, %.3f) um" [expr {$x1 / 1000.0}] [expr {$y1 / 1000.0}]]
        set home {}
        set index 0
        foreach well $wells {
            set inside {}
            foreach box $well {
                set piece [overlap $box $gate]
                if {$piece ne ""} {
                    lappend inside $piece
                }
            }
            set inside [merge $inside]
            if {[llength $inside]} {
                if {[area $inside] < [area [list $gate]] - 1e-6} {
                    error "cap_well: the gate of finger $instance at $place is not wholly inside an n-well"
                }
                set home $index
                break
            }
            incr index
        }
        if {$home eq ""} {
            error "cap_well: the gate of finger $instance at $place lies outside every n-well"
        }
        if {![regexp {^(.+)_finger_\d+$} $instance -> name]} {
            error "cap_well: finger $instance is not named <capacitor>_finger_<number>"
        }
        dict lappend members $home [list $instance $name $gate]
    }

    # measure each well that holds fingers as one capacitor
    set capacitors [dict create]
    dict for {home fingers} $members {
        set names [lsort -unique [lmap finger $fingers { lindex $finger 1 }]]
        if {[llength $names] > 1} {
            error "cap_well: one n-well holds the fingers of capacitors [join $names { and }]"
        }
        set name [lindex $names 0]
        if {[dict exists $capacitors $name]} {
            error "cap_well: the fingers of capacitor $name lie in more than one n-well"
        }
        set well [lindex $wells $home]
        set pieces {}
        foreach tap [dict get $layout taps] {
            foreach box $well {
                set piece [overlap $tap $box]
                if {$piece ne ""} {
                    lappend pieces $piece
                }
            }
        }
        set pieces [merge $pieces]

        # add the fingers' strips in parallel
        set conductance 0.0
        set strips {}
        set one_sided 0
        foreach finger [lsort -dictionary -index 0 $fingers] {
            lassign $finger instance owner gate
            lassign $gate x1 y1 x2 y2
            lassign [gaps $gate $pieces] below above
            if {$below eq "" && $above eq ""} {
                error "cap_well: finger $instance has no tap diffusion above or below its gate in its n-well"
            }
            if {$below eq "" || $above eq ""} {
                incr one_sided
            }
            set below [expr {$below eq "" ? "" : $below / 1000.0}]
            set above [expr {$above eq "" ? "" : $above / 1000.0}]
            set ohm [strip $below $above [expr {($y2 - $y1) / 1000.0}] [expr {($x2 - $x1) / 1000.0}]]
            set conductance [expr {$conductance + 1.0 / $ohm}]
            lappend strips [list $instance $below $above $ohm]
        }

        lassign [farthest [lmap finger $fingers { lindex $finger 2 }] $pieces] distance point
        lassign $point x y
        dict set capacitors $name [dict create fingers [llength $fingers] \
            distance [expr {$distance / 1000.0}] point [list [expr {$x / 1000.0}] [expr {$y / 1000.0}]] \
            resistance [expr {1.0 / $conductance}] one_sided $one_sided strips $strips]
    }

    # pick the worst capacitor of each figure
    set worst [dict create distance {} resistance {}]
    foreach name [lsort [dict keys $capacitors]] {
        foreach key {distance resistance} {
            set value [dict get $capacitors $name $key]
            if {[dict get $worst $key] eq "" || $value > [lindex [dict get $worst $key] 1]} {
                dict set worst $key [list $name $value]
            }
        }
    }
    return [dict create layout [dict get $layout top] capacitors $capacitors worst $worst]
}

# Lines of text for a measured layout
proc cap_well::describe {result} {
    set lines {}
    set layout [dict get $result layout]
    foreach name [lsort [dict keys [dict get $result capacitors]]] {
        dict with result capacitors $name {
            set sides [expr {$one_sided ? ", $one_sided with a tap on one side only" : ""}]
            set count [expr {$fingers == 1 ? "1 finger" : "$fingers fingers"}]
            lappend lines [format "%s %s: %s%s, worst distance %.3f um at (%.3f, %.3f), well resistance %.2f ohm" \
                $layout $name $count $sides $distance {*}$point $resistance]
        }
    }
    lassign [dict get $result worst distance] name value
    lappend lines [format "%s worst: distance %.3f um (%s)" $layout $value $name]
    lassign [dict get $result worst resistance] name value
    lappend lines [format "%s worst: well resistance %.2f ohm (%s)" $layout $value $name]
    return $lines
}

# Command line: measure each layout named
if {[info exists argv0] && [file tail $argv0] eq "cap_well.tcl"} {
    set failed 0
    foreach path $argv {
        if {[catch {cap_well::measure $path} result]} {
            puts "cap_well: ERROR $result"
            set failed 1
            continue
        }
        foreach line [cap_well::describe $result] {
            puts "cap_well: $line"
        }
    }
    if {[llength $argv] == 0} {
        puts "cap_well: no layout named"
        set failed 1
    }
    exit $failed
}
