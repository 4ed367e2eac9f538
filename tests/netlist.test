# Netlists of the tiled cells against their parameters

source [file join [file dirname [info script]] helpers.tcl]
source tilers/grid.tcl
source tilers/pair.tcl
source tilers/latch_pair.tcl
source tilers/mirror.tcl
source tilers/resistor_pair.tcl
source tilers/spice.tcl
source tilers/ptap_ring.tcl
source tilers/dnwell_ring.tcl
source tilers/chain.tcl
source tilers/cap_pair.tcl

# Read one subcircuit: ports and devices with their pins, model, and W and L or l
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
        if {[regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) W=([0-9.]+) L=([0-9.]+)$} $line -> name d g s b model w l]} {
            lappend devices [dict create name $name pins [list $d $g $s $b] gate $g model $model w $w l $l]
        } elseif {[regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) l=([0-9.]+)$} $line -> name r0 r1 b model l]} {
            lappend devices [dict create name $name pins [list $r0 $r1 $b] model $model l $l]
        } else {
            error "unread line in $path: $line"
        }
    }
    if {!$ended} {
        error "$path has no .ends"
    }
    return [list $ports $devices]
}

# Resistors met on the way from one net to another, or -1 without a path
proc chain_length {devices from to} {
    set net $from
    set used {}
    set steps 0
    while {$net ne $to} {
        set next {}
        foreach device $devices {
            set name [dict get $device name]
            lassign [dict get $device pins] r0 r1
            if {$name in $used || $r0 eq $r1} {
                continue
            }
            if {$r0 eq $net} {
                set next $r1
            } elseif {$r1 eq $net} {
                set next $r0
            } else {
                continue
            }
            lappend used $name
            break
        }
        if {$next eq ""} {
            return -1
        }
        set net $next
        incr steps
    }
    return $steps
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
set sweep [sweep_parameters]

test netlist-0 {every primitive file is listed} -body {
    dict size $primitives
} -result [llength [glob primitives/*.tcl]]

# the primitives and every set of the sweep
dict for {name entry} [dict merge $primitives $sweep] {
    set tiler [dict get $entry tiler]
    set params [dict get $entry params]
    switch -- $tiler {
        pair {
            set params [dict merge $pair::defaults $params]
            set device [dict get $params device]
            set fingers [dict get $params fingers]
            set width [dict get $params width]
            set length [dict get $params length]
            set rail [grid::device $device rail]
            set rows [expr {[dict get $params pattern] eq "2d" ? 2 : 1}]
            set total [format %.3f [expr {$fingers * $width}]]
            set dummies [expr {2 * $rows * [dict get $params dummies]}]
            set expected [dict create ga [list $fingers $total] gb [list $fingers $total] \
                $rail [list $dummies [format %.3f [expr {$dummies * $width}]]]]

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
        }
        latch_pair {
            set params [dict merge $latch_pair::defaults $params]
            set fingers [dict get $params fingers]
            set width [dict get $params width]
            set total [format %.3f [expr {$fingers * $width}]]
            set rows [expr {[dict get $params pattern] eq "2d" ? 2 : 1}]
            set dummies [expr {2 * $rows * [dict get $params dummies]}]
            set expected [dict create q [list $fingers $total] qb [list $fingers $total] vss [list $dummies [format %.3f [expr {$dummies * $width}]]]]

            test netlist-$name-sets "$name: each gate drives as many fingers as the parameters give" -body {
                lassign [read_subckt build/spice/$name.spice] ports devices
                set found [tally $devices]
                puts "  $name: [dict map {net value} $found { join $value { devices, W } }]"
                list $ports [lsort -stride 2 -index 0 $found]
            } -result [list "q qb s vss" [lsort -stride 2 -index 0 $expected]]

            test netlist-$name-crossed "$name: every finger on one output has its gate on the other" -body {
                lassign [read_subckt build/spice/$name.spice] ports devices
                set wrong {}
                foreach device $devices {
                    lassign [dict get $device pins] d g s b
                    if {$g eq "vss"} {
                        continue
                    }
                    set other [expr {$g eq "q" ? "qb" : "q"}]
                    if {[lsort [list $d $s]] ne [lsort [list $other s]]} {
                        lappend wrong [dict get $device name]
                    }
                }
                set wrong
            } -result {}
        }
        mirror {
            set params [dict merge $mirror::defaults $params]
            lassign [split [dict get $params ratio] :] input output
            set width [dict get $params width]
            set rail [grid::device [dict get $params device] rail]

            test netlist-$name-ratio "$name: input and output fingers stand in the ratio $input:$output" -body {
                lassign [read_subckt build/spice/$name.spice] ports devices
                set in 0
                set out 0
                foreach device $devices {
                    lassign [dict get $device pins] d g s b
                    if {$g ne "in"} {
                        continue
                    }
                    if {"out" in [list $d $s]} {
                        incr out
                    } elseif {"in" in [list $d $s]} {
                        incr in
                    }
                }
                puts "  $name: $in input and $out output fingers of W $width"
                list $ports $in $out
            } -result [list "in out $rail" [expr {2 * $input}] [expr {2 * $output}]]
        }
        resistor_pair {
            set params [dict merge $resistor_pair::defaults $params]
            set segments [dict get $params segments]

            test netlist-$name-chains "$name: each resistor is a chain of $segments segments" -body {
                lassign [read_subckt build/spice/$name.spice] ports devices
                list $ports [chain_length $devices a1 a2] [chain_length $devices b1 b2] \
                    [llength [lsearch -all -index 1 [lmap device $devices { list x [join [dict get $device pins]] }] "vss vss vss"]]
            } -result [list "a1 a2 b1 b2 vss" $segments $segments 2]
        }
        chain {
            set params [dict merge $chain::defaults $params]
            set stages [dict get $params stages]
            set expected {}
            set input in
            for {set index 1} {$index <= [llength $stages]} {incr index} {
                set output [expr {$index == [llength $stages] ? "out" : "n$index"}]
                lassign [lindex $stages [expr {$index - 1}]] wn wp
                lappend expected [list $input $output [format %.3f $wn] [format %.3f $wp]]
                set input $output
            }

            test netlist-$name-stages "$name: each stage's nfet and pfet widths agree with the parameters" -body {
                lassign [read_subckt build/spice/$name.spice] ports devices
                set found {}
                foreach device $devices {
                    lassign [dict get $device pins] d g s b
                    set kind [expr {[dict get $device model] eq [grid::device nfet model] ? "nfet" : "pfet"}]
                    set rail [grid::device $kind rail]
                    if {$s ne $rail || $b ne $rail} {
                        error "[dict get $device name] has source $s and body $b, not $rail"
                    }
                    set key [list $g $d]
                    if {![dict exists $found $key]} {
                        dict set found $key {nfet 0 pfet 0}
                    }
                    dict set found $key $kind [expr {[dict get $found $key $kind] + [dict get $device w]}]
                }
                set stages_found [lmap {key widths} $found {
                    list {*}$key [format %.3f [dict get $widths nfet]] [format %.3f [dict get $widths pfet]]
                }]
                puts "  $name: [join [lmap stage $stages_found { join $stage / }] {, }]"
                list $ports $stages_found
            } -result [list "in out vdd vss" $expected]

            test netlist-$name-tag "$name: the layout is not tagged sensitive" -body {
                regexp -all -inline {(?n)^string sensitive .*$} [read_text build/mag/$name.mag]
            } -result {{string sensitive 0}}

            test netlist-$name-kind "$name: nfets at L 0.15 um and pfets at L 0.35 um" -body {
                lassign [read_subckt build/spice/$name.spice] ports devices
                lsort -unique [lmap device $devices { list [dict get $device model] [dict get $device l] }]
            } -result [list [list [grid::device nfet model] 0.15] [list [grid::device pfet model] 0.35]]
        }
        cap_pair {
            set params [dict merge $cap_pair::defaults $params]
            set fingers [dict get $params fingers]
            set width [dict get $params width]
            set length [dict get $params length]
            set dummies [expr {2 * [dict get $params dummies]}]
            set expected {}
            foreach side {a b} {
                lappend expected [list g$side w$side $fingers] [list w$side w$side $dummies]
            }

            test netlist-$name-plates "$name: each capacitor has $fingers fingers between its plates and $dummies shorted dummies" -body {
                lassign [read_subckt build/spice/$name.spice] ports devices
                set found {}
                foreach device $devices {
                    lassign [dict get $device pins] d g s b
                    if {$d ne $s || $d ne $b} {
                        error "[dict get $device name] has drain $d, source $s and body $b, not one well plate"
                    }
                    dict incr found [list $g $d]
                }
                puts "  $name: [join [lmap {key count} $found { list {*}$key $count }] {, }]"
                list $ports [lsort [lmap {key count} $found { list {*}$key $count }]]
            } -result [list "ga gb wa wb" [lsort $expected]]

            test netlist-$name-kind "$name: every device is the pfet model at W $width and L $length" -body {
                lassign [read_subckt build/spice/$name.spice] ports devices
                lsort -unique [lmap device $devices { list [dict get $device model] [dict get $device w] [dict get $device l] }]
            } -result [list [list [grid::device pfet model] $width $length]]

            test netlist-$name-tag "$name: the layout is tagged sensitive" -body {
                regexp -all -inline {(?n)^string sensitive .*$} [read_text build/mag/$name.mag]
            } -result {{string sensitive 1}}
        }
        ptap_ring - dnwell_ring {
            set params [dict merge [set ${tiler}::defaults] $params]
            set around [dict get $params around]
            set guarded [dict get [dict merge $primitives $sweep] $around]
            set guarded_tiler [dict get $guarded tiler]
            set tag [dict get [dict merge [set ${guarded_tiler}::defaults] [dict get $guarded params]] sensitive]
            set own [expr {$tiler eq "ptap_ring" ? "vss" : [list [dict get $params body] vdd]}]

            test netlist-$name-ring "$name: the ring holds one $around on its ports" -body {
                set ring [split [spice::subcircuit build/spice/$name.spice $name] \n]
                set ports [lrange [lindex $ring 0] 2 end]
                set inner [spice::subcircuit build/spice/$around.spice $around]
                set inner_ports [lrange [lindex [split $inner \n] 0] 2 end]
                set expected $inner_ports
                foreach net $own {
                    if {$net ni $expected} {
                        lappend expected $net
                    }
                }
                puts "  $name: [join $ring { / }]"
                list [expr {$ports eq $expected}] [expr {[lrange $ring 1 end] eq [list "X0 $inner_ports $around" ".ends $name"]}] \
                    [string equal [spice::subcircuit build/spice/$name.spice $around] $inner]
            } -result {1 1 1}

            test netlist-$name-tag "$name: the ring is not tagged and $around keeps its tag" -body {
                list [regexp -all -inline {(?n)^string sensitive .*$} [read_text build/mag/$name.mag]] \
                    [regexp -all -inline {(?n)^string sensitive .*$} [read_text build/mag/$around.mag]]
            } -result [list {} [list "string sensitive $tag"]]
        }
    }
}

test netlist-chain-1 {a chain with a broken link has no length} -body {
    chain_length [list [dict create name R1 pins {a1 x vss}] [dict create name R2 pins {y a2 vss}]] a1 a2
} -result -1

test netlist-chain-2 {a chain is counted whichever end a resistor is written from} -body {
    chain_length [list [dict create name R1 pins {x a1 vss}] [dict create name R2 pins {x a2 vss}]] a1 a2
} -result 2

test netlist-garbled {an unread netlist line is an error} -body {
    read_subckt tests/cases/garbled.spice
} -returnCodes error -match glob -result {unread line*}

test netlist-missing {a missing netlist is an error} -body {
    read_subckt build/spice/no_such_cell.spice
} -returnCodes error -match glob -result {no netlist*}

cleanupTests
