# Access points of the tiled cells and the access cells

source [file join [file dirname [info script]] helpers.tcl]
source tilers/grid.tcl
source tilers/spice.tcl
source tilers/access.tcl
source checks/tap_ring.tcl

# Ports of a netlist's subcircuit
proc ports_of {path name} {
    return [lrange [lindex [split [spice::subcircuit $path $name] \n] 0] 2 end]
}

# Frame and metal3 of a layout, flattened, in nm; Magic keeps the area of a
# via2 as its own layer, which is metal3 too
proc metal3_of {path} {
    set layout [tap_ring::read_layout $path {metal3 {metal3 via2}}]
    return [list [dict get $layout bbox] [lmap shape [dict get $layout shapes metal3] { lrange $shape 0 3 }]]
}

# Metal3 shapes joined to the one that holds a point, by overlap or a shared edge
proc joined {shapes x y} {
    set own {}
    set rest {}
    foreach shape $shapes {
        lassign $shape c1 d1 c2 d2
        if {$c1 <= $x && $x <= $c2 && $d1 <= $y && $y <= $d2} {
            lappend own $shape
        } else {
            lappend rest $shape
        }
    }
    set grown 1
    while {$grown} {
        set grown 0
        set left {}
        foreach shape $rest {
            lassign $shape c1 d1 c2 d2
            set touching 0
            foreach member $own {
                lassign $member e1 f1 e2 f2
                if {$c1 <= $e2 && $e1 <= $c2 && $d1 <= $f2 && $f1 <= $d2} {
                    set touching 1
                    break
                }
            }
            if {$touching} {
                lappend own $shape
                set grown 1
            } else {
                lappend left $shape
            }
        }
        set rest $left
    }
    return [list $own $rest]
}

# Problems with a layout's access points: each port needs one, inside a frame
# that starts at the origin, with a route to its edge that keeps the metal3
# spacing to every other route and to all metal3 of the cell that is not
# joined to its own point
proc access_problems {path ports} {
    set name [file rootname [file tail $path]]
    if {[catch {access::points $name $ports $path} points]} {
        return [list $points]
    }
    lassign [metal3_of $path] bbox shapes
    lassign $bbox x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} {
        return [list "$name: the frame starts at ($x1, $y1) nm"]
    }
    if {[catch {access::routes $name $points [expr {$x2 / 1000.0}] [expr {$y2 / 1000.0}]} routes]} {
        return [list $routes]
    }
    set space [expr {round([grid::rule m3_space] * 1000)}]
    set problems {}
    foreach route $routes point $points {
        lassign [lmap value [lrange $route 1 4] { expr {round($value * 1000)} }] a1 b1 a2 b2
        lassign $point port x y
        lassign [joined $shapes [expr {round($x * 1000)}] [expr {round($y * 1000)}]] own others
        foreach shape $others {
            lassign $shape c1 d1 c2 d2
            set gap_x [expr {max($c1 - $a2, $a1 - $c2)}]
            set gap_y [expr {max($d1 - $b2, $b1 - $d2)}]
            if {$gap_x < $space && $gap_y < $space} {
                lappend problems "$name: the route of $port comes within [expr {max($gap_x, $gap_y)}] nm of metal3 at ($c1, $d1) nm"
                break
            }
        }
    }
    return $problems
}

set sets [dict merge [primitive_parameters] [sweep_parameters]]

test access-every-set {every primitive and sweep set gives each port one clear route to its frame edge} -body {
    set problems {}
    set count 0
    dict for {name entry} $sets {
        lappend problems {*}[access_problems build/mag/$name.mag [ports_of build/spice/$name.spice $name]]
        incr count
    }
    puts "  access: $count sets read"
    join $problems \n
} -result {}

test access-cells {every primitive has an access cell that holds it and keeps its ports} -body {
    set wrong {}
    foreach name [dict keys [primitive_parameters]] {
        set cell access_$name
        if {![file isfile build/mag/$cell.mag]} {
            lappend wrong "$cell is not built"
            continue
        }
        set body [split [spice::subcircuit build/spice/$cell.spice $cell] \n]
        set ports [ports_of build/spice/$name.spice $name]
        if {[lrange [lindex $body 0] 2 end] ne $ports || [lindex $body 1] ne "X0 $ports $name"} {
            lappend wrong "$cell: [join $body { / }]"
        }
    }
    set wrong
} -result {}

test access-listed {every access cell is in the primitive sign-off} -body {
    set text [read_text signoff/primitives.toml]
    lmap name [dict keys [primitive_parameters]] { expr {[string first "\"access_$name\"" $text] >= 0 ? [continue] : $name} }
} -result {}

# Routes: pads of 0.33 um on lines of 0.3 um, so two routes need 0.63 um between centres
test access-routes-apart {two routes 0.63 um apart keep the spacing} -body {
    llength [access::routes probe {{a 1.0 1.0 top} {b 1.63 1.0 top}} 5 5]
} -result 2

test access-routes-near-1 {two routes 0.62 um apart are refused} -body {
    access::routes probe {{a 1.0 1.0 top} {b 1.62 1.0 top}} 5 5
} -returnCodes error -result {access: the routes of a and b in probe come within 0.290 um of each other}

test access-routes-near-2 {the refusal does not depend on the order of the points} -body {
    access::routes probe {{b 1.62 1.0 top} {a 1.0 1.0 top}} 5 5
} -returnCodes error -result {access: the routes of a and b in probe come within 0.290 um of each other}

# Hand values: a pad reaches 0.375 um from its point, so a route down from
# y 2 ends at 2.375 um, one up from y 2.675 begins at 2.3 um and overlaps
# it, and one up from y 3.05 begins at 2.675 um, 0.3 um clear
test access-routes-opposite {routes leaving by opposite edges may share an x when their pads are 0.3 um apart} -body {
    list [catch {access::routes probe {{a 1.0 2.0 bottom} {b 1.0 2.675 top}} 5 5}] \
        [llength [access::routes probe {{a 1.0 2.0 bottom} {b 1.0 3.05 top}} 5 5]]
} -result {1 2}

test access-routes-outside {a point outside the frame is refused} -body {
    access::routes probe {{a 4.9 1.0 top}} 5 5
} -returnCodes error -result {access: the access point of a in probe at (4.9, 1.0) um is not inside its 5 x 5 um frame}

# Points
test access-points-missing {a port without an access point is refused} -body {
    access::points latch_pair_2 {q qb s vss extra} build/mag/latch_pair_2.mag
} -returnCodes error -result {access: latch_pair_2 has 0 access points for port extra, not one}

test access-points-extra {an access point of a net that is no port is refused} -body {
    access::points latch_pair_2 {q qb s} build/mag/latch_pair_2.mag
} -returnCodes error -result {access: latch_pair_2 has an access point for vss, which is not a port}

test access-points-twice {two access points of one port are refused} -body {
    access::points twice {a} tests/cases/access_twice.mag
} -returnCodes error -result {access: twice has 2 access points for port a, not one}

test access-points-garbled {a garbled access property is refused} -body {
    grid::access_points tests/cases/access_garbled.mag
} -returnCodes error -match glob -result {garbled access points in tests/cases/access_garbled.mag:*}

test access-points-none {a layout without access points has none, and its ports are then refused} -body {
    list [grid::access_points tests/cases/not_a_layout.mag] \
        [catch {access::points bare {a} tests/cases/not_a_layout.mag} message] $message
} -result {{} 1 {access: bare has 0 access points for port a, not one}}

# A route that passes another net's metal3: the pad of a at x 1 um reaches
# 1.165 um, and the other metal3 begins at 1.455 or 1.465 um
test access-riser-near {a route 0.29 um from metal3 that does not hold its point is a problem} -body {
    access_problems tests/cases/access_riser_near.mag {a}
} -result {{access_riser_near: the route of a comes within 290 nm of metal3 at (1455, 0) nm}}

test access-riser-clear {a route 0.3 um from other metal3 is clear} -body {
    access_problems tests/cases/access_riser_clear.mag {a}
} -result {}

# Parameters of the access tiler
test access-check-around {the access tiler needs a cell to reach} -body {
    access::check probe {}
} -returnCodes error -result {access: give the tiled cell to reach as around NAME}

test access-check-missing {the access tiler refuses a cell that is not tiled} -body {
    access::check probe {around no_such_cell}
} -returnCodes error -result {access: no layout build/mag/no_such_cell.mag of no_such_cell; tile it first}

test access-check-kit {the access tiler refuses another kit} -body {
    access::check probe {around pair_nfet_abba kit nokit}
} -returnCodes error -match glob -result {kit 'nokit' is not drawn here*}

cleanupTests
