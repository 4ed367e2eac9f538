# Netlists of the tiled cells against their parameters

source [file join [file dirname [info script]] helpers.tcl]
source tilers/grid.tcl
source tilers/pair.tcl
source tilers/ptap_ring.tcl

# Read one subcircuit: ports and devices with their pins, model, W and L
proc read_subckt {path} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set ports {}
    set devices {}
    set ended 0
    foreach line [split [read_text $path] \n] {
        if {$line eq "" || [string match "\\**" $line]} {
            continue
        }
        if {[regexp {^\.subckt (\S+) (.*)$} $line -> name ports]} {
            continue
        }
        if {[string match ".ends*" $line]} {
            set ended 1
            continue
        }
        if {![regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) W=([0-9.]+) L=([0-9.]+)$} $line -> name d g s b model w l]} {
            error "unread line in $path: $line"
        }
        lappend devices [dict create name $name pins [list $d $g $s $b] gate $g model $model w $w l $l]
    }
    if {!$ended} {
        error "$path has no .ends"
    }
    return [list $ports $devices]
}

# Count and total width of the devices on each gate net
proc tally {devices} {
    set sets {}
    foreach device $devices {
        set gate [dict get $device gate]
        set old [expr {[dict exists $sets $gate] ? [dict get $sets $gate] : {0 0}}]
        lassign $old count width
        dict set sets $gate [list [incr count] [format %.3f [expr {$width + [dict get $device w]}]]]
    }
    return $sets
}

set primitives [primitive_parameters]

test netlist-0 {six primitives are listed} -body {
    dict size $primitives
} -result 6

dict for {name entry} $primitives {
    set params [dict get $entry params]
    if {[dict get $entry tiler] eq "pair"} {
        set params [dict merge $pair::defaults $params]
        set device [dict get $params device]
        set fingers [dict get $params fingers]
        set width [dict get $params width]
        set length [dict get $params length]
        set rail [grid::device $device rail]
        set rows [expr {[dict get $params pattern] eq "2d" ? 2 : 1}]
        set total [format %.3f [expr {$fingers * $width}]]
        set expected [dict create ga [list $fingers $total] gb [list $fingers $total] \
            $rail [list [expr {2 * $rows}] [format %.3f [expr {2 * $rows * $width}]]]]

        test netlist-$name-sets "$name: count and width of each set agree with the parameters" -body {
            lassign [read_subckt build/spice/$name.spice] ports devices
            set found [tally $devices]
            puts "  $name: [dict map {net value} $found { join $value { devices, W } }]"
            list $ports [lsort -stride 2 -index 0 $found]
        } -result [list "da db ga gb s $rail" [lsort -stride 2 -index 0 $expected]]

        test netlist-$name-kind "$name: every device is the $device model at L $length" -body {
            lassign [read_subckt build/spice/$name.spice] ports devices
            lsort -unique [lmap device $devices { list [dict get $device model] [dict get $device l] }]
        } -result [list [list [grid::device $device model] $length]]
    } else {
        test netlist-$name-ring "$name: a ring holds no device and one port" -body {
            read_subckt build/spice/$name.spice
        } -result {vss {}}
    }
}

test netlist-garbled {an unread netlist line is an error} -body {
    read_subckt tests/cases/garbled.spice
} -returnCodes error -match glob -result {unread line*}

test netlist-missing {a missing netlist is an error} -body {
    read_subckt build/spice/no_such_cell.spice
} -returnCodes error -match glob -result {no netlist*}

cleanupTests
