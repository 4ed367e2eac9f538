# Tap ring check: closed rings around sensitive instances, and the supply metal path

source [file join [file dirname [info script]] helpers.tcl]
source checks/tap_ring.tcl
source tests/cases/tap_ring_layouts.tcl

set cases [scratch]
layouts::write_all $cases

# Instance, status and ring of each sensitive instance of a case
proc judge {name} {
    set found {}
    foreach result [tap_ring::rings [tap_ring::read_layout [file join $::cases $name.mag]]] {
        puts "  $name: [dict get $result instance]: [dict get $result message]"
        lappend found [list [dict get $result instance] [dict get $result status] [dict get $result ring]]
    }
    return $found
}

proc message {name} {
    set messages {}
    foreach result [tap_ring::rings [tap_ring::read_layout [file join $::cases $name.mag]]] {
        lappend messages [dict get $result message]
    }
    return $messages
}

proc reach {name} {
    set result [lindex [tap_ring::rings [tap_ring::read_layout [file join $::cases $name.mag]]] 0]
    puts "  $name: [dict get $result message]"
    return [list [dict get $result status] [format %.3f [expr {[dict get $result reach] / 1000.0}]]]
}

# Rings drawn here
test tap_ring-closed {a closed ring encloses the core, and the plain cell beside it is not judged} -body {
    judge tr_closed
} -result {{{core (tr_core)} pass {ring (tr_ring)}}}

test tap_ring-gap {a gap of one grid step in the ring fails, at its place} -body {
    message tr_gap
} -result {{the ring ring (tr_ring_gap) is open at (1.000, 0.000) to (1.005, 0.035) um}}

test tap_ring-metal-cut {a cut of one grid step in the ring's metal1 fails} -body {
    message tr_metal_cut
} -result {{the ring ring (tr_ring_metal_cut) is open at (1.000, 0.000) to (1.005, 0.035) um}}

test tap_ring-inset {a ring whose inner edge lies one grid step inside the instance fails} -body {
    message tr_inset
} -result {{p-tap metal of ring (tr_ring) lies inside its bounding box (0.235, 1.000) to (2.235, 2.000) um}}

test tap_ring-no-ring {a sensitive instance with no ring around it fails} -body {
    judge tr_no_ring
} -result {{{core (tr_core)} fail {}}}

test tap_ring-two-in-one {one ring may enclose two sensitive instances} -body {
    judge tr_two_in_one
} -result {{{left (tr_core)} pass {ring (tr_ring_big)}} {{right (tr_core)} pass {ring (tr_ring_big)}}}

test tap_ring-two-rings {each of two rings is listed with its own instance, in either order} -body {
    list [judge tr_two_rings_ab] [judge tr_two_rings_ba]
} -result [lrepeat 2 {{{core_a (tr_core)} pass {ring_a (tr_ring)}} {{core_b (tr_core)} pass {ring_b (tr_ring)}}}]

test tap_ring-nested {of two nested rings the inner one is listed, in either order} -body {
    list [judge tr_nested_ab] [judge tr_nested_ba]
} -result [lrepeat 2 {{{core (tr_core)} pass {inner (tr_ring)}}}]

test tap_ring-nested-inner-open {an open ring inside a closed one leaves the closed one listed} -body {
    judge tr_nested_inner_open
} -result {{{core (tr_core)} pass {outer (tr_ring_big)}}}

test tap_ring-nested-open {of two open rings the gap of the inner one is given, in either order} -body {
    list [message tr_nested_open_ab] [message tr_nested_open_ba]
} -result [lrepeat 2 {{the ring inner (tr_ring_gap) is open at (2.000, 1.000) to (2.005, 1.035) um}}]

# Hand values: a band as wide as its contacts is farthest from them halfway
# along each gap, so gaps of 1500 and 1510 nm give 0.750 and 0.755 um
test tap_ring-reach-at {contacts 0.750 um from every point of the ring pass} -body {
    reach tr_reach_at
} -result {pass 0.750}

test tap_ring-reach-past {contacts 0.755 um from a point of the ring fail} -body {
    reach tr_reach_past
} -result {fail 0.755}

test tap_ring-reach-orders {the farthest point is found whichever side holds the longer gap} -body {
    list [reach tr_reach_ab] [reach tr_reach_ba]
} -result {{fail 0.755} {fail 0.755}}

test tap_ring-tagged-top {a layout whose top cell is tagged sensitive fails} -body {
    message_of [tap_ring::rings [tap_ring::read_layout build/mag/pair_nfet_abba.mag]]
} -setup {
    proc message_of {results} { lmap result $results { dict get $result message } }
} -result {{the top cell is tagged sensitive, so no ring inside it can enclose it}}

# Inputs that cannot be read
test tap_ring-missing {a missing layout is an error} -body {
    tap_ring::read_layout [file join $cases no_such_layout.mag]
} -returnCodes error -match glob -result {tap_ring: no layout *}

test tap_ring-missing-child {a use of a cell that is nowhere is an error} -body {
    tap_ring::read_layout [file join $cases tr_missing_child.mag]
} -returnCodes error -match glob -result {tap_ring: no layout of tr_absent *}

test tap_ring-garbled {an unread line of a layout is an error} -body {
    tap_ring::read_layout tests/cases/tap_ring_garbled.mag
} -returnCodes error -match glob -result {*line 7 is not read: rect 0 552 800}

test tap_ring-garbled-transform {a garbled transform is an error} -body {
    tap_ring::read_layout tests/cases/pair_garbled_transform.mag
} -returnCodes error -match glob -result {*garbled transform*}

test tap_ring-array {an arrayed use is an error} -body {
    tap_ring::read_layout tests/cases/tap_ring_array.mag
} -returnCodes error -match glob -result {*arrayed use*}

test tap_ring-ext-missing {a missing extraction is an error} -body {
    tap_ring::read_ext [file join $cases no_such.ext]
} -returnCodes error -match glob -result {tap_ring: no extraction *}

# Made-up extractions, written here since .ext files are not committed
set header "timestamp 0\nversion 8.3\ntech sky130A\n"
set nodes "port \"vss\" 1 0 0 0 0 m1\nnode \"vss\" 0 0 0 0 m1 0 0\n"
fileutil::writeFile [file join $cases garbled.ext] "${header}scale 1000 1 500000\n${nodes}merge \"vss\" \"a_0_0#\"\n"
fileutil::writeFile [file join $cases no_scale.ext] "$header$nodes"

test tap_ring-ext-garbled {an extraction line that is not read is an error} -body {
    tap_ring::read_ext [file join $cases garbled.ext]
} -returnCodes error -match glob -result {*line 7 is not read: merge*}

test tap_ring-ext-scale {an extraction without its scale is an error} -body {
    tap_ring::read_ext [file join $cases no_scale.ext]
} -returnCodes error -match glob -result {*has no scale line}

# Supply verdicts on made-up extractions: two taps and one dummy nfet whose
# gate and one diffusion are on vss
set layout [dict create top probe instances [dict create {} probe {ring} probe_ring]]
set stacks {{p 1000 500 ring} {p 2000 500 ring}}
proc ext {names {device {sub vss a vss}}} {
    set parent [dict create]
    foreach {name root} $names {
        dict set parent $name $root
    }
    return [dict create parent $parent ports {vss a} devices [list [list "msubckt nfet 10 20 11 21" $device]] scale 500000]
}
set intact [ext {vss vss tap_p_0 vss tap_p_1 vss a a sub vss}]

test tap_ring-supply-pass {taps and terminals that keep vss pass} -body {
    tap_ring::supply_verdict $layout $stacks $intact [ext {vss vss tap_p_0 vss tap_p_1 vss a a sub sub}]
} -result {{} {2 tap contacts and 2 device terminals on vss}}

test tap_ring-supply-tap {a tap that reaches vss only through the substrate fails} -body {
    lindex [tap_ring::supply_verdict $layout $stacks $intact [ext {vss vss tap_p_0 vss tap_p_1 tap_p_1 a a sub sub}]] 0
} -result {{vss: 1 taps in ring (probe_ring), first at (2.000, 0.500) um, reach vss only through the substrate or a well}}

test tap_ring-supply-first-tap {the other tap fails in the same way} -body {
    lindex [tap_ring::supply_verdict $layout $stacks $intact [ext {vss vss tap_p_0 tap_p_0 tap_p_1 vss a a sub sub}]] 0
} -result {{vss: 1 taps in ring (probe_ring), first at (1.000, 0.500) um, reach vss only through the substrate or a well}}

test tap_ring-supply-terminal {a device terminal that loses vss fails} -body {
    lindex [tap_ring::supply_verdict $layout $stacks $intact \
        [ext {vss vss tap_p_0 vss tap_p_1 vss a a sub sub x x} {sub vss a x}]] 0
} -result {{vss: terminal 3 of nfet at (0.050, 0.100) um reaches vss only through the substrate or a well}}

test tap_ring-supply-gate {a gate that loses vss fails} -body {
    lindex [tap_ring::supply_verdict $layout $stacks $intact \
        [ext {vss vss tap_p_0 vss tap_p_1 vss a a sub sub x x} {sub x a vss}]] 0
} -result {{vss: the gate of nfet at (0.050, 0.100) um reaches vss only through the substrate or a well}}

test tap_ring-supply-no-pin {a tap on no pin fails} -body {
    lindex [tap_ring::supply_verdict $layout $stacks [ext {vss vss tap_p_0 vss tap_p_1 tap_p_1 a a sub vss}] $intact] 0
} -result {{1 taps in ring (probe_ring), first at (2.000, 0.500) um, are on no pin}}

test tap_ring-supply-device {a device missing from the copy without tap contacts is an error} -body {
    set bare [ext {vss vss tap_p_0 vss tap_p_1 vss}]
    dict set bare devices {}
    tap_ring::supply_verdict $layout $stacks $intact $bare
} -returnCodes error -match glob -result {*is missing from the copy without tap contacts}

# Every ring of the primitives and the sweep, in Magic
set rings [lsort [dict keys [dict filter [dict merge [primitive_parameters] [sweep_parameters]] script {name entry} {
    expr {[dict get $entry tiler] in {ptap_ring dnwell_ring}}
}]]]
set out [scratch]
lassign [run_magic checks/tap_ring.tcl ARUTILE_OUT=$out "ARUTILE_CELLS=$rings"] status output
foreach line [split $output \n] {
    if {[string match "arutile: tap_ring:*" $line]} {
        puts "  $line"
    }
}

test tap_ring-rings {every ring of the primitives and the sweep passes} -body {
    set passed [regexp -all -inline -line {^arutile: tap_ring: PASS (\S+)$} $output]
    list $status [llength $rings] [lsort [lmap {line name} $passed { set name }]]
} -result [list 0 16 $rings]

# Every primitive and sweep set, supply path alone, in four Magic runs at once
set every [lsort [dict keys [dict merge [primitive_parameters] [sweep_parameters]]]]
set chunks [lrepeat 4 {}]
set index 0
foreach name $every {
    lset chunks [expr {$index % 4}] end+1 $name
    incr index
}
set channels {}
foreach chunk $chunks {
    lappend channels [open |[list [info nameofexecutable] tilers/magic.tcl checks/tap_ring.tcl \
        ARUTILE_OUT=[scratch] ARUTILE_PARTS=supply "ARUTILE_CELLS=$chunk" 2>@1]]
}
set supply_output {}
set supply_status 0
foreach channel $channels {
    append supply_output [read $channel]
    if {[catch {close $channel}]} {
        set supply_status 1
    }
}

test tap_ring-supply-every {every primitive and sweep set keeps its supplies in metal without the tap contacts} -body {
    set passed [regexp -all -inline -line {^arutile: tap_ring: PASS (\S+)$} $supply_output]
    set failed [regexp -all -inline -line {^arutile: tap_ring: FAIL .*$} $supply_output]
    puts "  supply path: [expr {[llength $passed] / 2}] of [llength $every] cells passed"
    list $supply_status [lsort [lmap {line name} $passed { set name }]] $failed
} -result [list 0 $every {}]

# A resistor pair whose tap rows are not strapped together reaches vss at
# its top row only through the substrate
set unstrapped [scratch]
set lines {}
foreach line [split [read_text build/mag/resistor_pair_2.mag] \n] {
    if {[regexp {^rect (\d+) (\d+) (\d+) (\d+)$} $line -> x1 y1 x2 y2] && $x2 - $x1 == 31 && $y2 - $y1 > 1000} {
        continue
    }
    lappend lines $line
}
fileutil::writeFile [file join $unstrapped resistor_pair_2.mag] [join $lines \n]
lassign [run_magic checks/tap_ring.tcl ARUTILE_OUT=$out ARUTILE_MAG=$unstrapped ARUTILE_PARTS=supply ARUTILE_CELLS=resistor_pair_2] unstrapped_status unstrapped_output

test tap_ring-resistor-straps {a resistor pair without its tap row straps fails the supply path} -body {
    list $unstrapped_status [llength $lines] [regexp -line {^arutile: tap_ring: FAIL resistor_pair_2: vss: 15 taps in resistor_pair_2, .* reach vss only through the substrate or a well$} $unstrapped_output]
} -result [list 1 [expr {[llength [split [read_text build/mag/resistor_pair_2.mag] \n]] - 2}] 1]

test tap_ring-parts {a part that the check does not know is an error} -body {
    lindex [run_magic checks/tap_ring.tcl ARUTILE_OUT=$out ARUTILE_PARTS=rings,supply ARUTILE_CELLS=resistor_pair_2] 0
} -result 1

# A ring that reaches its metal2 vss pin only through the substrate, while
# the extracted netlist equals that of the ring with its via stack
set via [scratch]
lassign [run_magic tests/cases/tap_ring_via.tcl ARUTILE_OUT=$via] via_status via_output
lassign [run_magic checks/tap_ring.tcl ARUTILE_OUT=$out ARUTILE_MAG=$via ARUTILE_CELLS=ring_via_joined] joined_status joined_output
lassign [run_magic checks/tap_ring.tcl ARUTILE_OUT=$out ARUTILE_MAG=$via ARUTILE_CELLS=ring_via_missing] missing_status missing_output
lassign [run_magic checks/ring_net.tcl ARUTILE_OUT=$out ARUTILE_MAG=$via "ARUTILE_CELLS=ring_via_joined ring_via_missing"] net_status net_output

proc devices {path} {
    lmap line [split [read_text $path] \n] { expr {[regexp {^X} $line] ? $line : [continue]} }
}

test tap_ring-via-joined {the ring with its via stack passes} -body {
    list $via_status $joined_status [regexp -line {^arutile: tap_ring: PASS ring_via_joined$} $joined_output]
} -result {0 0 1}

test tap_ring-via-missing {the ring without its via stack fails the supply path, naming vss} -body {
    foreach line [split $missing_output \n] {
        if {[string match "arutile: tap_ring:*" $line]} {
            puts "  $line"
        }
    }
    list $missing_status [regexp -line {^arutile: tap_ring: FAIL ring_via_missing: vss: 42 taps in ring_via_missing, .* reach vss only through the substrate or a well$} $missing_output]
} -result {1 1}

test tap_ring-via-netlist {both rings extract to the same devices, so LVS cannot tell them apart} -body {
    set joined [devices [file join $out ring_via_joined.spice]]
    set missing [devices [file join $out ring_via_missing.spice]]
    list $net_status [llength $joined] [expr {$joined eq $missing}]
} -result {0 10 1}

file delete -force $cases $out $via $unstrapped
cleanupTests
