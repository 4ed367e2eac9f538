# Cross-coupled latch pair tiler

namespace eval latch_pair {
    variable defaults [dict create \
        pattern 2d fingers 4 width 1 length 0.15 dummies 1 \
        sensitive 1 kit sky130A folder build]
    variable patterns {abab abba 2d}
}

# Check parameters before anything is drawn
proc latch_pair::check {name options} {
    variable defaults
    variable patterns
    set params [grid::parameters latch_pair $name $defaults $options]
    if {[dict get $params pattern] ni $patterns} {
        error "latch_pair: unknown pattern '[dict get $params pattern]'; the patterns are [join $patterns {, }]"
    }
    dict set params device nfet

    # the pair rules hold for the fingers, widths and leaves
    if {[catch {pair::check $name $params} message]} {
        error [regsub {^pair:} $message {latch_pair:}]
    }
    return $params
}

proc latch_pair::build {name args} {
    set params [check $name $args]
    dict with params {}
    puts "arutile: latch_pair $name: nfet W $width L $length, $pattern, $fingers fingers a side"

    grid::start $name
    set drawn [pair::layout $params [pair::rows $pattern $fingers]]

    # cross the drains to the opposite gates at the same x, top and bottom, in every row
    foreach each [dict get $drawn rows] {
        set x [pair::middle $each]
        pair::link $each top $x
        pair::link $each bottom $x
    }

    # ports on their access pads: q on the da track, qb on the db track
    pair::access $drawn {da q db qb s s rail vss}

    property generator tilers/latch_pair.tcl
    property device nfet
    property pattern $pattern
    property fingers $fingers
    property sensitive $sensitive
    grid::finish $name [file join $folder mag]

    # schematic: each drain drives the other device's gate
    set map [dict create da q db qb ga qb gb q s s]
    spice::write [file join $folder spice $name.spice] $name {q qb s vss} \
        [pair::devices [dict get $drawn rows] $params $map] "tilers/latch_pair.tcl"
}
