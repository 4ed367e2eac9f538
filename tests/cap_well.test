# Well resistance of the coupling capacitor pairs

source [file join [file dirname [info script]] helpers.tcl]
source checks/cap_well.tcl

# Measure a layout and print its figures
proc measured {path} {
    if {![file isfile $path]} {
        error "no layout $path; run make first"
    }
    set result [cap_well::measure $path]
    foreach line [cap_well::describe $result] {
        puts "  $line"
    }
    return $result
}

# Fingers, one-sided fingers, distance and resistance of one capacitor
proc figures {result name} {
    dict with result capacitors $name {
        return [list $fingers $one_sided [format %.3f $distance] [format %.2f $resistance]]
    }
}

proc worst {result} {
    lassign [dict get $result worst resistance] resistance_name resistance
    lassign [dict get $result worst distance] distance_name distance
    return [list $resistance_name [format %.2f $resistance] $distance_name [format %.3f $distance]]
}

# Write the capacitor leaves without the tap diffusion of their upper stripe,
# beside copies of the cases that place them, so that the cases follow the
# drawn leaves; the upper stripe lies in the upper half of the 8 um cell,
# above 800 units of 5 nm
proc lower_cases {} {
    set folder [scratch]
    foreach {leaf role} {capacitor_finger_w6_l2 finger capacitor_dummy_w6_l2 dummy capacitor_end_w6 end} {
        set lines {}
        set layer {}
        foreach line [split [read_text cells/$leaf.mag] \n] {
            regexp {^<< (\S+) >>$} $line -> layer
            if {$layer in {nsubdiff nsubdiffcont} && [regexp {^rect -?\d+ (-?\d+) } $line -> bottom] && $bottom > 800} {
                continue
            }
            lappend lines $line
        }
        fileutil::writeFile [file join $folder cap_well_capacitor_${role}_lower.mag] [join $lines \n]
    }
    foreach name {one_sided unequal_ab unequal_ba} {
        file copy tests/cases/cap_well_$name.mag $folder
    }
    return $folder
}
set lower [lower_cases]

# Hand values from the drawn finger leaf. The gate spans y 0.75 to 6.75 um
# (W 6 um, L 2 um), the lower tap diffusion ends at 0.42 um and the upper one
# begins at 7.58 um, so the gaps are 0.33 um below and 0.83 um above. Both
# stripes run the whole row, so the farthest point under a gate lies at y 4.00
# um, (7.58 - 0.42) / 2 = 3.58 um from either. The resistance is held to
# 1 % (0.186 ohm).
#   share flowing down   I0 = (6 / 2 + 0.83) / (0.33 + 6 + 0.83) = 3.83 / 7.16 = 0.534916
#   lower gap            0.33 x 0.534916^2 = 0.33 x 0.286135 = 0.094425 um
#   gate                 6 x (0.286135 - 0.534916 + 0.333333) = 6 x 0.0845525 = 0.507315 um
#   upper gap            0.83 x 0.465084^2 = 0.83 x 0.216303 = 0.179531 um
#   integral             0.094425 + 0.507315 + 0.179531 = 0.781271 um
#   one finger           950 / 2 x 0.781271 = 371.10 ohm
#   20 fingers           371.10 / 20 = 18.555 ohm
test cap_well-built-1 {cap_pair_20 reads the hand distance and resistance on both capacitors} -body {
    set result [measured build/mag/cap_pair_20.mag]
    set wrong {}
    foreach name {a b} {
        set distance [dict get $result capacitors $name distance]
        set resistance [dict get $result capacitors $name resistance]
        if {![near $distance 3.58 0.005]} {
            lappend wrong "$name: distance $distance um"
        }
        if {![near $resistance 18.555 0.186]} {
            lappend wrong "$name: resistance $resistance ohm"
        }
        foreach strip [dict get $result capacitors $name strips] {
            lassign $strip instance below above
            if {![near $below 0.33 1e-6] || ![near $above 0.83 1e-6]} {
                lappend wrong "$instance: gaps $below and $above um"
            }
        }
    }
    list [dict get $result capacitors a fingers] [dict get $result capacitors b fingers] $wrong
} -result {20 20 {}}

# Hand values: 371.10 ohm a finger, over 8 and 32 fingers
test cap_well-built-2 {cap_pair_8 and cap_pair_32 scale with their finger counts} -body {
    set wrong {}
    foreach {count expected} {8 46.388 32 11.597} {
        set result [measured build/mag/cap_pair_$count.mag]
        foreach name {a b} {
            set resistance [dict get $result capacitors $name resistance]
            if {![near $resistance $expected [expr {0.01 * $expected}]]} {
                lappend wrong "cap_pair_$count $name: $resistance ohm"
            }
            if {![near [dict get $result capacitors $name distance] 3.58 0.005]} {
                lappend wrong "cap_pair_$count $name: [dict get $result capacitors $name distance] um"
            }
        }
    }
    set wrong
} -result {}

# Hand values: with the tap diffusion of the upper stripes removed, every
# finger sends all its current down, so the integral is 0.33 + 6 / 3 = 2.33
# um, one finger 950 / 2 x 2.33 = 1106.75 ohm and two in parallel 553.38 ohm.
# The gate's upper edge is 6.75 - 0.42 = 6.33 um from the lower stripe.
test cap_well-one-sided {a pair with taps below its gates only reads the one-sided figure} -body {
    set result [measured [file join $lower cap_well_one_sided.mag]]
    list [figures $result a] [figures $result b]
} -result {{2 2 6.330 553.38} {2 2 6.330 553.38}}

# Hand values: one finger with both stripes is 371.10 ohm and 3.58 um, and
# four fingers tapped below only are 1106.75 / 4 = 276.69 ohm and 6.33 um, so
# the resistance and the distance each pick a different capacitor
test cap_well-unequal-ab {a worse in resistance and b in distance are both picked} -body {
    set result [measured [file join $lower cap_well_unequal_ab.mag]]
    list [figures $result a] [figures $result b] [worst $result]
} -result {{1 0 3.580 371.10} {4 4 6.330 276.69} {a 371.10 b 6.330}}

test cap_well-unequal-ba {b worse in resistance and a in distance are both picked} -body {
    set result [measured [file join $lower cap_well_unequal_ba.mag]]
    list [figures $result a] [figures $result b] [worst $result]
} -result {{4 4 6.330 276.69} {1 0 3.580 371.10} {b 371.10 a 6.330}}

# Inputs that cannot be measured
test cap_well-missing {a missing layout is an error} -body {
    cap_well::measure tests/cases/cap_well_no_such_pair.mag
} -returnCodes error -result {cap_well: no layout tests/cases/cap_well_no_such_pair.mag}

test cap_well-garbled {a garbled line is an error} -body {
    cap_well::measure tests/cases/cap_well_garbled.mag
} -returnCodes error -result {cap_well: tests/cases/cap_well_garbled.mag line 6 is not read: rect 1125 0 2120}

test cap_well-no-finger {a layout of dummies and ends only is an error} -body {
    cap_well::measure tests/cases/cap_well_no_finger.mag
} -returnCodes error -result {cap_well: tests/cases/cap_well_no_finger.mag has no capacitor finger}

test cap_well-untapped {a finger with no tap on either side is an error naming it} -body {
    cap_well::measure tests/cases/cap_well_untapped.mag
} -returnCodes error -result {cap_well: finger a_finger_0 has no tap diffusion above or below its gate in its n-well}

test cap_well-no-well {a gate outside every n-well is an error} -body {
    cap_well::measure tests/cases/cap_well_no_well.mag
} -returnCodes error -result {cap_well: the gate of finger a_finger_0 at (0.465, 0.750) um lies outside every n-well}

test cap_well-missing-leaf {a finger whose leaf cannot be found is an error} -setup {
    set folder [scratch]
    file copy tests/cases/cap_well_one_sided.mag $folder
} -body {
    cap_well::measure [file join $folder cap_well_one_sided.mag]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {cap_well: no layout of cap_well_capacitor_dummy_lower (*)}

# Strip model: a gate with its taps at both edges is a twelfth of its own
# resistance, 950 x 6 / 2 / 12 = 237.5 ohm, and with one tap a third, 950 ohm
test cap_well-strip-1 {taps at both gate edges give a twelfth and one tap a third} -body {
    list [format %.3f [cap_well::strip 0 0 6 2]] [format %.3f [cap_well::strip 0 {} 6 2]] \
        [format %.3f [cap_well::strip {} 0 6 2]]
} -result {237.500 950.000 950.000}

test cap_well-strip-2 {swapping the gaps leaves the resistance alone} -body {
    expr {abs([cap_well::strip 0.33 0.83 6 2] - [cap_well::strip 0.83 0.33 6 2]) < 1e-9}
} -result 1

test cap_well-strip-3 {a strip with no tap is an error} -body {
    cap_well::strip {} {} 6 2
} -returnCodes error -match glob -result {*no tap on either side}

# Gaps in nm: a tap counts only where its diffusion spans the whole gate length
test cap_well-gaps-1 {the nearest full tap edge is taken on each side} -body {
    cap_well::gaps {100 1000 500 2000} {{0 0 600 200} {0 300 600 400} {0 2500 600 2600}}
} -result {600 500}

test cap_well-gaps-2 {a tap short of the gate's length is passed over} -body {
    cap_well::gaps {100 1000 500 2000} {{0 0 600 200} {0 300 499 400} {0 2500 600 2600}}
} -result {800 500}

test cap_well-gaps-3 {two abutting taps span the gate together} -body {
    cap_well::gaps {100 1000 500 2000} {{0 300 300 400} {300 300 600 400}}
} -result {600 {}}

# Farthest point in nm; taps may be points
test cap_well-farthest-1 {one tap at a corner leaves the far corner farthest} -body {
    lassign [cap_well::farthest {{0 0 1000 1000}} {{-100 -100 0 0}}] distance point
    list [format %.1f $distance] $point
} -result {1414.2 {1000 1000}}

test cap_well-farthest-2 {two taps at the lower corners leave the middle of the upper edge farthest} -body {
    near [lindex [cap_well::farthest {{0 0 1000 1000}} {{0 0 0 0} {1000 0 1000 0}}] 0] [expr {hypot(500, 1000)}] 1
} -result 1

# Hand value: the circle through (0, 0), (1000, 0) and (500, 1000) has its
# centre at (500, 375) and a radius of 625 nm
test cap_well-farthest-3 {three point taps leave the centre of their circle farthest} -body {
    lassign [cap_well::farthest {{0 0 1000 1000}} {{0 0 0 0} {1000 0 1000 0} {500 1000 500 1000}}] distance point
    near $distance 625 1
} -result 1

test cap_well-farthest-4 {of two gates the farther one holds the worst point, in either order} -body {
    set taps {{0 0 2000 100}}
    list [lindex [cap_well::farthest {{0 200 100 300} {1000 200 1100 900}} $taps] 0] \
        [lindex [cap_well::farthest {{1000 200 1100 900} {0 200 100 300}} $taps] 0]
} -result {800.0 800.0}

test cap_well-merge {overlapping rectangles merge into disjoint columns} -body {
    cap_well::merge {{0 0 10 10} {10 0 20 10} {5 5 15 20}}
} -result {{0 0 5 10} {5 0 15 20} {15 0 20 10}}

file delete -force $lower
cleanupTests
