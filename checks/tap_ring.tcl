# Tap ring check

source [file join [file dirname [info script]] mag.tcl]

namespace eval tap_ring {
    # every point of a ring's tap diffusion lies within this of a tap contact, nm
    variable reach 750
    # folders searched for a cell whose use names no folder
    variable folders {build/mag cells}
    # frame around the layout, nm
    variable margin 1000
    # steps to the cells beside a grid cell, and to those around it
    variable sides {1 0 -1 0 0 1 0 -1}
    variable around {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1}
    # layers read, by class
    variable classes [dict create \
        ptap {psubdiff psubdiffcont} \
        pcontact psubdiffcont ncontact nsubdiffcont \
        metal {metal1 viali via1} mcon viali]
}

# Layout reading

# Find and read a cell once: its .mag dict, its file and its own bounding box
proc tap_ring::cell {name folder hint} {
    variable cells
    variable folders
    if {[info exists cells($name)]} {
        return $cells($name)
    }
    set path [mag::find tap_ring $name [list $hint $folder {*}$folders]]
    set data [mag::read tap_ring $path]
    dict set data path $path
    dict set data folder [file dirname $path]
    set cells($name) $data
    dict set cells($name) bbox [cell_bbox $name]
    return $cells($name)
}

proc tap_ring::union {boxes} {
    if {![llength $boxes]} {
        return {}
    }
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach box [lrange $boxes 1 end] {
        lassign $box u1 v1 u2 v2
        set x1 [expr {min($x1, $u1)}]
        set y1 [expr {min($y1, $v1)}]
        set x2 [expr {max($x2, $u2)}]
        set y2 [expr {max($y2, $v2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Bounding box of a cell's paint and uses in its own nm; Magic's checkpaint is no paint
proc tap_ring::cell_bbox {name} {
    variable cells
    set data $cells($name)
    set nm [dict get $data nm]
    set boxes {}
    dict for {layer rects} [dict get $data rects] {
        if {$layer in {checkpaint labels properties}} {
            continue
        }
        foreach rect $rects {
            lappend boxes [mag::scaled $rect $nm]
        }
    }
    foreach use [dict get $data uses] {
        lassign $use child instance hint
        set box [dict get [cell $child [dict get $data folder] $hint] bbox]
        if {[llength $box]} {
            lappend boxes [mag::apply [mag::transform [lindex $use 3] $nm] $box]
        }
    }
    return [union $boxes]
}

# Read a layout flat: the rectangles of each class in nm, each with the
# instance path that drew it, every instance with its cell and transform, and
# every instance of a cell tagged sensitive; other checks give their own classes
proc tap_ring::read_layout {path {chosen {}}} {
    variable cells
    set layers [expr {$chosen eq "" ? $tap_ring::classes : $chosen}]
    array unset cells
    if {![file isfile $path]} {
        error "tap_ring: no layout $path"
    }
    set top [file rootname [file tail $path]]
    cell $top [file dirname $path] {}

    set shapes [dict create]
    foreach class [dict keys $layers] {
        dict set shapes $class {}
    }
    set sensitive {}
    set instances [dict create {} $top]
    set transforms [dict create {} {1 0 0 0 1 0}]
    set stack [list [list $top {1 0 0 0 1 0} {}]]
    while {[llength $stack]} {
        set stack [lassign $stack entry]
        lassign $entry name transform owner
        set data $cells($name)
        set nm [dict get $data nm]
        dict for {class names} $layers {
            foreach layer $names {
                if {![dict exists $data rects $layer]} {
                    continue
                }
                foreach rect [dict get $data rects $layer] {
                    dict lappend shapes $class [list {*}[mag::apply $transform [mag::scaled $rect $nm]] $owner]
                }
            }
        }
        foreach use [dict get $data uses] {
            lassign $use child instance hint
            set child_data [cell $child [dict get $data folder] $hint]
            set child_transform [mag::compose $transform [mag::transform [lindex $use 3] $nm]]
            set child_owner [list {*}$owner $instance]
            dict set instances $child_owner $child
            dict set transforms $child_owner $child_transform
            if {[dict exists $child_data properties sensitive] && [dict get $child_data properties sensitive] eq "1"} {
                lappend sensitive [dict create path $child_owner cell $child \
                    box [mag::apply $child_transform [dict get $child_data bbox]]]
            }
            lappend stack [list $child $child_transform $child_owner]
        }
    }
    set top_data $cells($top)
    set tagged [expr {[dict exists $top_data properties sensitive] && [dict get $top_data properties sensitive] eq "1"}]
    return [dict create top $top bbox [dict get $top_data bbox] shapes $shapes \
        sensitive [lsort -index 1 $sensitive] instances $instances transforms $transforms tagged $tagged]
}

# Geometry

# Pieces where a rectangle of the first list overlaps one of the second, owned as the first
proc tap_ring::intersect {first second} {
    set tile 2000
    set buckets [dict create]
    foreach rect $second {
        lassign $rect x1 y1 x2 y2
        for {set i [expr {$x1 / $tile}]} {$i <= ($x2 - 1) / $tile} {incr i} {
            for {set j [expr {$y1 / $tile}]} {$j <= ($y2 - 1) / $tile} {incr j} {
                dict lappend buckets $i,$j $rect
            }
        }
    }
    set pieces {}
    foreach rect $first {
        lassign $rect x1 y1 x2 y2 owner
        set seen {}
        for {set i [expr {$x1 / $tile}]} {$i <= ($x2 - 1) / $tile} {incr i} {
            for {set j [expr {$y1 / $tile}]} {$j <= ($y2 - 1) / $tile} {incr j} {
                if {![dict exists $buckets $i,$j]} {
                    continue
                }
                foreach other [dict get $buckets $i,$j] {
                    lassign $other u1 v1 u2 v2
                    set a1 [expr {max($x1, $u1)}]
                    set b1 [expr {max($y1, $v1)}]
                    set a2 [expr {min($x2, $u2)}]
                    set b2 [expr {min($y2, $v2)}]
                    if {$a1 < $a2 && $b1 < $b2 && "$a1 $b1 $a2 $b2" ni $seen} {
                        lappend seen "$a1 $b1 $a2 $b2"
                        lappend pieces [list $a1 $b1 $a2 $b2 $owner]
                    }
                }
            }
        }
    }
    return $pieces
}

# Longest common instance path of a list of paths
proc tap_ring::common_path {paths} {
    set common [lindex $paths 0]
    foreach path [lrange $paths 1 end] {
        set length 0
        foreach a $common b $path {
            if {$a ne $b || $a eq ""} {
                break
            }
            incr length
        }
        set common [lrange $common 0 [expr {$length - 1}]]
    }
    return $common
}

proc tap_ring::um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

proc tap_ring::place {box} {
    lassign $box x1 y1 x2 y2
    return "([um $x1], [um $y1]) to ([um $x2], [um $y2]) um"
}

# A grid of the cells between every edge of the ring pieces and the box, each
# cell holding the index of a piece that covers it
proc tap_ring::grid {pieces box frame} {
    set xs {}
    set ys {}
    foreach piece [list {*}$pieces $box $frame] {
        lassign $piece x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set xi [dict create]
    set yi [dict create]
    set index 0
    foreach x $xs { dict set xi $x $index; incr index }
    set index 0
    foreach y $ys { dict set yi $y $index; incr index }
    set ring [dict create]
    set number 0
    foreach piece $pieces {
        lassign $piece x1 y1 x2 y2
        for {set j [dict get $yi $y1]} {$j < [dict get $yi $y2]} {incr j} {
            for {set i [dict get $xi $x1]} {$i < [dict get $xi $x2]} {incr i} {
                dict set ring [expr {$j * $nx + $i}] $number
            }
        }
        incr number
    }
    lassign $box x1 y1 x2 y2
    return [dict create xs $xs ys $ys nx $nx ny $ny ring $ring \
        box [list [dict get $xi $x1] [dict get $yi $y1] [dict get $xi $x2] [dict get $yi $y2]]]
}

# Flood the free cells from a set of cells, through corners as well, since
# pieces that only touch at a corner are not joined; returns the cells reached
# and whether the frame was reached
proc tap_ring::flood {grid start {obstacles {}} {limit {}}} {
    variable around
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]
    if {$obstacles eq ""} {
        set obstacles [dict get $grid ring]
    }
    set reached [dict create]
    set queue {}
    foreach cell $start {
        dict set reached $cell 1
        lappend queue $cell
    }
    set edge 0
    set head 0
    while {$head < [llength $queue]} {
        set cell [lindex $queue $head]
        incr head
        set i [expr {$cell % $nx}]
        set j [expr {$cell / $nx}]
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
            set edge 1
        }
        foreach next [neighbours $grid $cell $around $limit] {
            if {![dict exists $reached $next] && ![dict exists $obstacles $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    return [list $reached $edge]
}

# Cells next to a cell along the given steps, inside a range of cells
proc tap_ring::neighbours {grid cell steps {range {}}} {
    set nx [dict get $grid nx]
    if {$range eq ""} {
        set range [list 0 0 $nx [dict get $grid ny]]
    }
    lassign $range i1 j1 i2 j2
    set i [expr {$cell % $nx}]
    set j [expr {$cell / $nx}]
    set found {}
    foreach {di dj} $steps {
        set u [expr {$i + $di}]
        set v [expr {$j + $dj}]
        if {$u >= $i1 && $v >= $j1 && $u < $i2 && $v < $j2} {
            lappend found [expr {$v * $nx + $u}]
        }
    }
    return $found
}

# Ring cells joined side to side, from one cell
proc tap_ring::component {grid first} {
    variable sides
    set ring [dict get $grid ring]
    set members [dict create $first 1]
    set queue [list $first]
    set head 0
    while {$head < [llength $queue]} {
        set cell [lindex $queue $head]
        incr head
        foreach next [neighbours $grid $cell $sides] {
            if {[dict exists $ring $next] && ![dict exists $members $next]} {
                dict set members $next 1
                lappend queue $next
            }
        }
    }
    return $members
}

# Cell index range of a list of cells: i1 j1 i2 j2, the upper ends excluded
proc tap_ring::extent {grid cells} {
    set nx [dict get $grid nx]
    set is {}
    set js {}
    foreach cell $cells {
        lappend is [expr {$cell % $nx}]
        lappend js [expr {$cell / $nx}]
    }
    return [list [tcl::mathfunc::min {*}$is] [tcl::mathfunc::min {*}$js] \
        [expr {[tcl::mathfunc::max {*}$is] + 1}] [expr {[tcl::mathfunc::max {*}$js] + 1}]]
}

proc tap_ring::span {grid range} {
    lassign $range i1 j1 i2 j2
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    return [list [lindex $xs $i1] [lindex $ys $j1] [lindex $xs $i2] [lindex $ys $j2]]
}

# Components of ring cells that border a set of free cells
proc tap_ring::bordering {grid region} {
    variable around
    set ring [dict get $grid ring]
    set found {}
    set taken [dict create]
    foreach cell [dict keys $region] {
        foreach next [neighbours $grid $cell $around] {
            if {[dict exists $ring $next] && ![dict exists $taken $next]} {
                set members [component $grid $next]
                foreach member [dict keys $members] {
                    dict set taken $member 1
                }
                lappend found $members
            }
        }
    }
    return $found
}

# Distance from a point to the nearest contact of a bucketed set
proc tap_ring::nearest {buckets contacts tile x y} {
    set nearest Inf
    set ti [expr {int(floor($x / $tile))}]
    set tj [expr {int(floor($y / $tile))}]
    set near {}
    for {set u [expr {$ti - 1}]} {$u <= $ti + 1} {incr u} {
        for {set v [expr {$tj - 1}]} {$v <= $tj + 1} {incr v} {
            if {[dict exists $buckets $u,$v]} {
                lappend near {*}[dict get $buckets $u,$v]
            }
        }
    }

    # a contact beyond the tiles around the point is sought among all
    foreach set [list $near $contacts] {
        foreach rect $set {
            lassign $rect c1 d1 c2 d2
            set dx [expr {max($c1 - $x, 0, $x - $c2)}]
            set dy [expr {max($d1 - $y, 0, $y - $d2)}]
            set nearest [expr {min($nearest, hypot($dx, $dy))}]
        }
        if {$nearest <= $tile} {
            break
        }
    }
    return $nearest
}

# Farthest distance from a ring's cells to a contact on the ring, to 1 nm:
# the distance and its point
# Each cell is sampled on a 3 x 3 lattice. No point of a cell lies farther
# from a contact than the best sample plus a quarter of the cell's diagonal,
# so cells that could still hold a farther point are halved across their
# longer side until none can beat the farthest sample by more than 1 nm.
proc tap_ring::contact_reach {grid members contacts} {
    set tile 1000
    set nx [dict get $grid nx]
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set own {}
    set buckets [dict create]
    foreach rect $contacts {
        lassign $rect x1 y1 x2 y2
        set i [lsearch -sorted -real -bisect $xs [expr {($x1 + $x2) / 2.0}]]
        set j [lsearch -sorted -real -bisect $ys [expr {($y1 + $y2) / 2.0}]]
        if {![dict exists $members [expr {$j * $nx + $i}]]} {
            continue
        }
        lappend own $rect
        for {set u [expr {int(floor($x1 / $tile))}]} {$u <= int(floor($x2 / $tile))} {incr u} {
            for {set v [expr {int(floor($y1 / $tile))}]} {$v <= int(floor($y2 / $tile))} {incr v} {
                dict lappend buckets $u,$v $rect
            }
        }
    }
    if {![llength $own]} {
        return [list Inf {}]
    }

    set cells {}
    foreach cell [dict keys $members] {
        set i [expr {$cell % $nx}]
        set j [expr {$cell / $nx}]
        lappend cells [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]
    }
    set worst -1
    set where {}
    while {[llength $cells]} {
        set open {}
        foreach cell $cells {
            lassign $cell x1 y1 x2 y2
            set best -1
            foreach x [list $x1 [expr {($x1 + $x2) / 2.0}] $x2] {
                foreach y [list $y1 [expr {($y1 + $y2) / 2.0}] $y2] {
                    set distance [nearest $buckets $own $tile $x $y]
                    set best [expr {max($best, $distance)}]
                    if {$distance > $worst} {
                        set worst $distance
                        set where [list $x $y]
                    }
                }
            }
            lappend open [list $best [expr {hypot($x2 - $x1, $y2 - $y1) / 4.0}] $cell]
        }
        set cells {}
        foreach entry $open {
            lassign $entry best slack cell
            if {$best + $slack <= $worst + 1} {
                continue
            }
            lassign $cell x1 y1 x2 y2
            if {$x2 - $x1 >= $y2 - $y1} {
                set xm [expr {($x1 + $x2) / 2.0}]
                lappend cells [list $x1 $y1 $xm $y2] [list $xm $y1 $x2 $y2]
            } else {
                set ym [expr {($y1 + $y2) / 2.0}]
                lappend cells [list $x1 $y1 $x2 $ym] [list $x1 $ym $x2 $y2]
            }
        }
    }
    return [list $worst $where]
}

# Judge one sensitive instance: the ring that encloses it, or where it fails
# The instance's own taps are left out, so that its tap rows cannot count as
# its ring. A ring is a closed loop of p-tap diffusion under metal1.
proc tap_ring::enclosure {layout instance pieces contacts} {
    variable reach
    variable margin
    set path [dict get $instance path]
    set box [dict get $instance box]
    set depth [llength $path]
    set own {}
    foreach piece $pieces {
        if {[lrange [lindex $piece 4] 0 $depth-1] ne $path} {
            lappend own $piece
        }
    }
    lassign [dict get $layout bbox] x1 y1 x2 y2
    set frame [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    set grid [grid $own $box $frame]
    set nx [dict get $grid nx]
    set ring [dict get $grid ring]
    set result [dict create instance [name $layout $path] ring {} reach {} status fail message {}]

    # the box must hold no ring piece
    lassign [dict get $grid box] i1 j1 i2 j2
    set start {}
    set inside {}
    for {set j $j1} {$j < $j2} {incr j} {
        for {set i $i1} {$i < $i2} {incr i} {
            set cell [expr {$j * $nx + $i}]
            if {[dict exists $ring $cell]} {
                lappend inside [lindex $own [dict get $ring $cell] 4]
            } else {
                lappend start $cell
            }
        }
    }
    if {[llength $inside]} {
        set owner [name $layout [common_path $inside]]
        dict set result message "p-tap metal of $owner lies inside its bounding box [place $box]"
        return $result
    }

    # closed: the flood from the box stays inside
    lassign [flood $grid $start] region open
    set candidates {}
    foreach members [bordering $grid $region] {
        set range [extent $grid [dict keys $members]]
        lassign $range c1 d1 c2 d2
        if {$c1 <= $i1 && $d1 <= $j1 && $c2 >= $i2 && $d2 >= $j2} {
            lassign [span $grid $range] x1 y1 x2 y2
            lappend candidates [list [expr {($x2 - $x1) * ($y2 - $y1)}] $range $members]
        }
    }
    set candidates [lsort -real -index 0 $candidates]
    if {$open} {
        if {![llength $candidates]} {
            dict set result message "no closed p-tap ring encloses it"
            return $result
        }

        # the gap: free cells on the edge of the nearest ring's extent that the flood reaches
        lassign [lindex $candidates 0] area range members
        set owner [name $layout [common_path [owners $grid $members $own]]]
        lassign $range c1 d1 c2 d2
        lassign [flood $grid $start {} $range] reached
        set gap {}
        foreach cell [dict keys $reached] {
            set i [expr {$cell % $nx}]
            set j [expr {$cell / $nx}]
            if {$i == $c1 || $j == $d1 || $i == $c2 - 1 || $j == $d2 - 1} {
                lappend gap $cell
            }
        }
        set where [span $grid [extent $grid $gap]]
        dict set result ring $owner
        dict set result message "the ring $owner is open at [place $where]"
        return $result
    }

    # the enclosing ring is the one that closes the flood alone
    foreach candidate $candidates {
        lassign $candidate area range members
        lassign [flood $grid $start $members] reached open
        if {$open} {
            continue
        }
        set owner [name $layout [common_path [owners $grid $members $own]]]
        dict set result ring $owner
        lassign [contact_reach $grid $members $contacts] worst point
        dict set result reach $worst
        if {$worst > $reach} {
            lassign $point x y
            dict set result message "the ring $owner has no tap contact within [um $reach] um of ([um $x], [um $y]) um, [um $worst] um away"
            return $result
        }
        dict set result status pass
        dict set result message "in ring $owner, every tap within [um $worst] um of a contact"
        return $result
    }
    error "tap_ring: [dict get $result instance] is closed in by no single ring"
}

proc tap_ring::owners {grid members pieces} {
    set ring [dict get $grid ring]
    set found {}
    foreach cell [dict keys $members] {
        lappend found [lindex $pieces [dict get $ring $cell] 4]
    }
    return [lsort -unique $found]
}

# Instance path and cell, or the top cell's name for the empty path
proc tap_ring::name {layout path} {
    if {![llength $path]} {
        return [dict get $layout top]
    }
    return "[join $path /] ([dict get $layout instances $path])"
}

# Judge every sensitive instance of a layout
proc tap_ring::rings {layout} {
    set shapes [dict get $layout shapes]
    set pieces [intersect [dict get $shapes ptap] [dict get $shapes metal]]
    set contacts [intersect [dict get $shapes pcontact] [dict get $shapes mcon]]
    set results {}
    if {[dict get $layout tagged]} {
        lappend results [dict create instance [dict get $layout top] ring {} reach {} status fail \
            message "the top cell is tagged sensitive, so no ring inside it can enclose it"]
    }
    foreach instance [dict get $layout sensitive] {
        lappend results [enclosure $layout $instance $pieces $contacts]
    }
    return $results
}

# Tap contact stacks: kind, centre x and y in nm, and owner
proc tap_ring::stacks {layout} {
    set shapes [dict get $layout shapes]
    set found {}
    foreach kind {p n} {
        foreach piece [intersect [dict get $shapes ${kind}contact] [dict get $shapes mcon]] {
            lassign $piece x1 y1 x2 y2 owner
            lappend found [list $kind [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $owner]
        }
    }
    return $found
}

# Supply metal path

# Nodes of an .ext file: names joined by equiv lines, ports, devices and scale
proc tap_ring::read_ext {path} {
    if {![file isfile $path]} {
        error "tap_ring: no extraction $path"
    }
    set parent [dict create]
    set ports {}
    set devices {}
    set scale {}
    set number 0
    foreach line [split [mag::read_file $path] \n] {
        incr number
        if {[regexp {^(node|substrate) "([^"]+)" } $line -> kind name]} {
            if {![dict exists $parent $name]} {
                dict set parent $name $name
            }
        } elseif {[regexp {^equiv "([^"]+)" "([^"]+)"$} $line -> a b]} {
            set parent [join_names $parent $a $b]
        } elseif {[regexp {^port "([^"]+)" \d+ } $line -> name]} {
            lappend ports $name
        } elseif {[regexp {^device (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) [^"]*("[^"]*" .*)$} $line -> type model x1 y1 x2 y2 rest]} {
            set nets [regexp -all -inline {"[^"]*"} $rest]
            lappend devices [list "$type $model $x1 $y1 $x2 $y2" [lmap net $nets { string trim $net \" }]]
        } elseif {[regexp {^scale \d+ \d+ (\d+)$} $line -> scale]} {
            continue
        } elseif {$line ne "" && ![regexp {^(timestamp|version|tech|style|resistclasses|parameters|cap|attr) } $line]} {
            error "tap_ring: $path line $number is not read: $line"
        }
    }
    if {$scale eq ""} {
        error "tap_ring: $path has no scale line"
    }
    return [dict create parent $parent ports $ports devices $devices scale $scale]
}

proc tap_ring::root {parent name} {
    if {![dict exists $parent $name]} {
        return $name
    }
    while {[dict get $parent $name] ne $name} {
        set name [dict get $parent $name]
    }
    return $name
}

proc tap_ring::join_names {parent a b} {
    foreach name [list $a $b] {
        if {![dict exists $parent $name]} {
            dict set parent $name $name
        }
    }
    set ra [root $parent $a]
    set rb [root $parent $b]
    if {$ra ne $rb} {
        dict set parent $rb $ra
    }
    return $parent
}

# Pins on the node of a name
proc tap_ring::pins {ext name} {
    set parent [dict get $ext parent]
    set node [root $parent $name]
    set found {}
    foreach port [dict get $ext ports] {
        if {[root $parent $port] eq $node} {
            lappend found $port
        }
    }
    return [lsort -unique $found]
}

# Judge the supply path from two extractions of the labelled copy, with its
# tap contacts and without: a list of failure messages and a summary
proc tap_ring::supply_verdict {layout stacks intact bare} {
    set failures {}
    set supplies {}
    set stray [dict create]
    set index 0
    foreach stack $stacks {
        lassign $stack kind x y owner
        set label tap_${kind}_$index
        incr index
        set pins [pins $intact $label]
        if {![llength $pins]} {
            dict lappend stray "" $stack
            continue
        }
        set pin [lindex $pins 0]
        if {$pin ni $supplies} {
            lappend supplies $pin
        }
        if {$pin ni [pins $bare $label]} {
            dict lappend stray $pin $stack
        }
    }
    dict for {pin list} $stray {
        set owner [name $layout [common_path [lmap stack $list { lindex $stack 3 }]]]
        lassign [lindex $list 0] kind x y
        set where "first at ([um $x], [um $y]) um"
        if {$pin eq ""} {
            lappend failures "[llength $list] taps in $owner, $where, are on no pin"
        } else {
            lappend failures "$pin: [llength $list] taps in $owner, $where, reach $pin only through the substrate or a well"
        }
    }

    # device terminals on a supply keep it without the tap contacts
    set bare_devices [dict create]
    foreach device [dict get $bare devices] {
        dict set bare_devices [lindex $device 0] [lindex $device 1]
    }
    set terminals 0
    set scale [expr {[dict get $intact scale] / 1e8}]
    foreach device [dict get $intact devices] {
        lassign $device key nets
        if {![dict exists $bare_devices $key]} {
            error "tap_ring: device $key is missing from the copy without tap contacts"
        }
        set bare_nets [dict get $bare_devices $key]
        if {[llength $bare_nets] != [llength $nets]} {
            error "tap_ring: device $key has other terminals in the copy without tap contacts"
        }
        for {set number 1} {$number < [llength $nets]} {incr number} {
            set supply {}
            foreach pin [pins $intact [lindex $nets $number]] {
                if {$pin in $supplies} {
                    lappend supply $pin
                }
            }
            if {![llength $supply]} {
                continue
            }
            incr terminals
            set pin [lindex $supply 0]
            if {$pin ni [pins $bare [lindex $bare_nets $number]]} {
                lassign $key type model x y
                set terminal [expr {$number == 1 ? "the gate" : "terminal $number"}]
                lappend failures "$pin: $terminal of $model at ([format %.3f [expr {$x * $scale}]], [format %.3f [expr {$y * $scale}]]) um reaches $pin only through the substrate or a well"
            }
        }
    }
    set summary "[llength $stacks] tap contacts and $terminals device terminals on [expr {[llength $supplies] ? [join [lsort $supplies] {, }] : {no supply}}]"
    return [list $failures $summary]
}

# Magic part: label every tap contact stack of a flat copy, extract it with its
# tap contacts and without, and judge the metal path
proc tap_ring::supply_path {layout out} {
    set top [dict get $layout top]
    set stacks [stacks $layout]
    variable cells
    foreach name [array names cells] {
        addpath [dict get $cells($name) folder]
    }
    foreach copy {intact bare} {
        load $top -silent
        flatten ${top}_$copy
        load ${top}_$copy -silent
        set index 0
        foreach stack $stacks {
            lassign $stack kind x y
            set x [expr {$x / 1000.0}]
            set y [expr {$y / 1000.0}]
            box values ${x}um ${y}um ${x}um ${y}um
            label tap_${kind}_$index c metal1
            incr index
        }
        if {$copy eq "bare"} {
            select top cell
            erase psubdiffcont
            erase nsubdiffcont
        }
        extract path $out
        extract all
    }

    # the copy must have lost every tap contact
    save [file join $out ${top}_bare]
    set left [dict get [mag::read tap_ring [file join $out ${top}_bare.mag]] rects]
    foreach layer {psubdiffcont nsubdiffcont} {
        if {[dict exists $left $layer]} {
            error "tap_ring: $layer is left in the copy without tap contacts"
        }
    }
    return [supply_verdict $layout $stacks \
        [read_ext [file join $out ${top}_intact.ext]] [read_ext [file join $out ${top}_bare.ext]]]
}

# Check one layout: print each sensitive instance with its ring and the supply
# path, or only the parts named, and return whether it passed
proc tap_ring::check {path out {parts {rings supply}}} {
    set layout [read_layout $path]
    set top [dict get $layout top]
    set results {}
    if {"rings" in $parts} {
        set results [rings $layout]
        set count [llength [dict get $layout sensitive]]
        puts "arutile: tap_ring: $top: $count sensitive instance[expr {$count == 1 ? {} : {s}}]"
    }
    set passed 1
    foreach result $results {
        set line "$top: [dict get $result instance]: [dict get $result message]"
        if {[dict get $result status] eq "pass"} {
            puts "arutile: tap_ring: $line"
        } else {
            puts "arutile: tap_ring: FAIL $line"
            set passed 0
        }
    }
    if {"supply" in $parts} {
        lassign [supply_path $layout $out] failures summary
        puts "arutile: tap_ring: $top: $summary"
        foreach failure $failures {
            puts "arutile: tap_ring: FAIL $top: $failure"
            set passed 0
        }
    }
    puts "arutile: tap_ring: [expr {$passed ? {PASS} : {FAIL}}] $top"
    return $passed
}

# In Magic: check each layout named in ARUTILE_CELLS, from ARUTILE_MAG or
# build/mag, for the parts in ARUTILE_PARTS or both
if {[info exists ::env(ARUTILE_SCRIPT)] && [file tail $::env(ARUTILE_SCRIPT)] eq "tap_ring.tcl"} {
    set out $::env(ARUTILE_OUT)
    set folder build/mag
    if {[info exists ::env(ARUTILE_MAG)]} {
        set folder $::env(ARUTILE_MAG)
    }
    set parts {rings supply}
    if {[info exists ::env(ARUTILE_PARTS)]} {
        set parts $::env(ARUTILE_PARTS)
        if {![llength $parts] || [llength [lsearch -all -inline -not -regexp $parts {^(rings|supply)$}]]} {
            error "tap_ring: ARUTILE_PARTS must name rings, supply or both, not '$parts'"
        }
    }
    if {![info exists ::env(ARUTILE_CELLS)] || ![llength $::env(ARUTILE_CELLS)]} {
        error "tap_ring: no layout named in ARUTILE_CELLS"
    }
    file mkdir $out
    set failed {}
    foreach name $::env(ARUTILE_CELLS) {
        set start [tcl::clock::milliseconds]
        if {![tap_ring::check [file join $folder $name.mag] $out $parts]} {
            lappend failed $name
        }
        puts "arutile: tap_ring: $name took [format %.1f [expr {([tcl::clock::milliseconds] - $start) / 1000.0}]] s"
    }
    if {[llength $failed]} {
        error "tap_ring: [llength $failed] of [llength $::env(ARUTILE_CELLS)] layouts failed: [join $failed {, }]"
    }
}
