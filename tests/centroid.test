# Centroid test of the tiled pairs

source [file join [file dirname [info script]] helpers.tcl]
source checks/centroid.tcl

# Built pairs, found by their pattern property
proc built_pairs {} {
    set found {}
    foreach path [lsort [glob -nocomplain build/mag/*.mag]] {
        if {[dict exists [centroid::read_mag $path] properties pattern]} {
            lappend found $path
        }
    }
    return $found
}

test centroid-built-1 {every common-centroid pair has coinciding centroids} -body {
    set paths [built_pairs]
    if {[llength $paths] == 0} {
        error "no tiled pair in build/mag; run make first"
    }
    set failures {}
    foreach path $paths {
        lassign [centroid::judge $path] status text
        puts "  centroid: $text"
        if {$status ne "pass"} {
            lappend failures $text
        }
    }
    join $failures \n
} -result {}

# Hand value: one unit of two fingers at the 0.5 um finger pitch is 1.0 um
test centroid-built-2 {the interdigitated pair is offset by one two-finger unit} -body {
    set fingers [centroid::fingers build/mag/pair_nfet_abab.mag]
    lassign [centroid::verdict pair_nfet_abab abab $fingers] status text
    set result [centroid::offset $fingers]
    list $status [format %.3f [dict get $result dx]] [format %.3f [dict get $result dy]]
} -result {pass 1.000 0.000}

# Hand value: the input unit of the 1:4 mirror is the middle unit of five, so
# its centroid lies at the 0.85 um dummy plus 4.5 pitches of 0.8 um plus the
# 0.515 um gate offset of an L 0.5 um finger
test centroid-built-3 {the input of the 1:4 mirror sits in the middle unit} -body {
    set result [centroid::offset [centroid::fingers build/mag/mirror_1to4.mag]]
    lassign [dict get $result a] count x y
    list $count [format %.3f $x] [format %.3f [dict get $result dx]]
} -result {2 4.965 0.000}

# Matched pairs held to equal diffusion stress: abab and 2d at 1:1
proc matched_pairs {} {
    set found {}
    foreach path [built_pairs] {
        set properties [dict get [centroid::read_mag $path] properties]
        set ratio {1 1}
        if {[dict exists $properties ratio]} {
            set ratio [dict get $properties ratio]
        }
        if {[dict get $properties pattern] ne "abba" && [lindex $ratio 0] == [lindex $ratio 1]} {
            lappend found $path
        }
    }
    return $found
}

test centroid-stress-built-1 {every matched abab, 2d and latch pair has equal diffusion end distances} -body {
    set paths [matched_pairs]
    foreach kind {*_abab* *_2d* latch_pair_*} {
        if {[lsearch -glob $paths build/mag/$kind] < 0} {
            error "no built pair matches $kind; run make first"
        }
    }
    set failures {}
    foreach path $paths {
        set name [file rootname [file tail $path]]
        lassign [centroid::stress_verdict $name [centroid::lengths $path]] status text
        puts "  stress: $text"
        if {$status ne "pass"} {
            lappend failures $text
        }
    }
    join $failures \n
} -result {}

# Hand values in 5 nm units: the left dummy's diffusion is 130 wide and each
# finger's gate begins 58 into its 100 pitch, past the source contact, so gate
# k spans 188 + 100k to 218 + 100k. The end column (50) and the right dummy
# (130) close the strip at 1110, so sa is 0.94 + 0.5k um and sb is 4.46 - 0.5k
# um. Fingers 0, 1, 4 and 5 are a, and 2, 3, 6 and 7 are b.
test centroid-stress-built-2 {hand distances of the interdigitated pair} -body {
    set lengths [centroid::lengths build/mag/pair_nfet_abab.mag]
    lmap device {a b} {
        lmap pair [centroid::stress_pairs $lengths $device] { format "%.3f %.3f" {*}$pair }
    }
} -result {{{0.940 4.460} {1.440 3.960} {1.960 3.440} {2.460 2.940}} {{0.960 4.440} {1.460 3.940} {1.940 3.460} {2.440 2.960}}}

test centroid-stress-built-3 {an abba pair holds unequal distances, measured but not required} -body {
    set lengths [centroid::lengths build/mag/pair_nfet_abba.mag]
    list [lindex [centroid::stress_verdict pair_nfet_abba $lengths] 0] \
        [lindex [centroid::judge build/mag/pair_nfet_abba.mag] 0]
} -result {fail pass}

# Hand values in 5 nm units: a pfet row runs from 0 to 870, and the first
# finger's gate spans 203 to 273, so the second row's diffusion must not join.
# A holds the left end of the lower row and the right end of the upper one,
# so its pairs and B's match over both rows and not in either row alone.
test centroid-stress-built-4 {the rows of a two-row pair are measured apart and balance together} -body {
    set lengths [centroid::lengths build/mag/pair_pfet_2d.mag]
    set rows [lmap row {0 1} {
        lmap length $lengths { expr {[lindex $length 0] eq "a" && [lindex $length 1] == $row ? [format "%.3f %.3f" {*}[lrange $length 2 3]] : [continue]} }
    }]
    list $rows [centroid::stress_verdict pair_pfet_2d $lengths]
} -result {{{{1.015 2.985} {1.665 2.335}} {{2.315 1.685} {2.965 1.035}}} {pass {pair_pfet_2d: equal diffusion end distances}}}

# Synthetic finger sets
test centroid-offset-1 {ABBA fingers coincide} -body {
    set result [centroid::offset {{a 0 0 0} {b 1 0 1} {b 2 0 1} {a 3 0 0}}]
    list [dict get $result dx] [dict get $result dy]
} -result {0.0 0.0}

test centroid-offset-2 {a finger moved by one pitch shows half a pitch of offset} -body {
    set result [centroid::offset {{a 0 0 0} {b 1 0 1} {b 2 0 1} {a 4 0 0}}]
    dict get $result dx
} -result {-0.5}

test centroid-verdict-1 {an offset just inside the tolerance passes} -body {
    lindex [centroid::verdict probe abba {{a 0 0 0} {b 0.0009 0 1}}] 0
} -result pass

test centroid-verdict-2 {an offset just past the tolerance fails} -body {
    centroid::verdict probe abba {{a 0 0 0} {b 0.0011 0 1}}
} -match glob -result {fail {probe: common-centroid centroids differ*}}

test centroid-verdict-3 {a vertical offset just past the tolerance fails in the two-row pattern} -body {
    lindex [centroid::verdict probe 2d {{a 0 0 0} {b 0 -0.0011 1}}] 0
} -result fail

test centroid-verdict-4 {more a fingers than b fingers fails} -body {
    centroid::verdict probe abba {{a 0 0 0} {a 2 0 0} {b 1 0 1}}
} -result {fail {probe: unequal finger counts, a 2 and b 1}}

test centroid-verdict-5 {more b fingers than a fingers fails} -body {
    centroid::verdict probe abba {{b 0 0 1} {b 2 0 1} {a 1 0 0}}
} -result {fail {probe: unequal finger counts, a 1 and b 2}}

test centroid-verdict-6 {a finger whose gate faces the other strap fails} -body {
    lindex [centroid::verdict probe abba {{a 0 0 1} {b 1 0 1} {b 2 0 1} {a 3 0 0}}] 0
} -result fail

test centroid-verdict-7 {an unknown pattern is an error} -body {
    centroid::verdict probe abcd {{a 0 0 0} {b 0 0 1}}
} -returnCodes error -match glob -result {*unknown pattern*}

test centroid-verdict-8 {a device with no finger is an error} -body {
    centroid::verdict probe abba {{a 0 0 0}}
} -returnCodes error -match glob -result {*device b has no finger}

test centroid-ratio-1 {a 1:4 set in the ratio with coinciding centroids passes} -body {
    lindex [centroid::verdict probe abba {{b 0 0 1} {b 1 0 1} {a 2 0 0} {b 3 0 1} {b 4 0 1}} {1 4}] 0
} -result pass

test centroid-ratio-2 {one b finger too few for 1:4 fails} -body {
    centroid::verdict probe abba {{b 0 0 1} {a 2 0 0} {b 3 0 1} {b 4 0 1}} {1 4}
} -result {fail {probe: finger counts a 1 and b 3 are not 1:4}}

test centroid-ratio-3 {one a finger too many for 1:4 fails} -body {
    centroid::verdict probe abba {{b 0 0 1} {b 1 0 1} {a 2 0 0} {a 2 0 0} {b 3 0 1} {b 4 0 1}} {1 4}
} -result {fail {probe: finger counts a 2 and b 4 are not 1:4}}

test centroid-ratio-4 {a 4:1 set is judged in its own order} -body {
    lindex [centroid::verdict probe abba {{a 0 0 0} {a 1 0 0} {b 2 0 1} {a 3 0 0} {a 4 0 0}} {4 1}] 0
} -result pass

test centroid-ratio-5 {a 1:4 set off by one finger fails on its centroid} -body {
    centroid::verdict probe abba {{b 0 0 1} {b 1 0 1} {a 3 0 0} {b 2 0 1} {b 4 0 1}} {1 4}
} -match glob -result {fail {probe: common-centroid centroids differ*}}

# Synthetic diffusion strips, nm
test centroid-strip-1 {abutting spans join into one strip} -body {
    centroid::strip probe {100 130} {{130 200} {0 50} {50 100} {100 130} {300 400}}
} -result {0 200}

test centroid-strip-2 {a gap ends the strip on either side} -body {
    centroid::strip probe {100 130} {{0 40} {50 150} {150 200} {201 300}}
} -result {50 200}

test centroid-strip-3 {diffusion 1 nm past both gate edges is enough} -body {
    centroid::strip probe {100 130} {{99 131}}
} -result {99 131}

test centroid-strip-4 {diffusion ending at the gate's left edge is an error} -body {
    centroid::strip probe {100 130} {{0 50} {100 200}}
} -returnCodes error -result {centroid: finger probe has no diffusion on both sides of its gate}

test centroid-strip-5 {diffusion ending at the gate's right edge is an error} -body {
    centroid::strip probe {100 130} {{0 130} {140 200}}
} -returnCodes error -result {centroid: finger probe has no diffusion on both sides of its gate}

test centroid-strip-6 {no diffusion at all is an error} -body {
    centroid::strip probe {100 130} {}
} -returnCodes error -result {centroid: finger probe has no diffusion on both sides of its gate}

# Synthetic finger distances: device, row, sa and sb in um
test centroid-stress-1 {the same pairs, each in either order, pass} -body {
    centroid::stress_verdict probe {{a 0 0.94 4.46} {a 0 1.44 3.96} {b 0 3.96 1.44} {b 0 0.94 4.46}}
} -result {pass {probe: equal diffusion end distances}}

test centroid-stress-2 {a distance 25.1 nm apart fails} -body {
    lindex [centroid::stress_verdict probe {{a 0 0.94 4.46} {b 0 0.9651 4.46}}] 0
} -result fail

test centroid-stress-3 {a distance 24.9 nm apart passes, as the 20 nm of an abab row does} -body {
    lindex [centroid::stress_verdict probe {{a 0 0.94 4.46} {b 0 0.9649 4.46}}] 0
} -result pass

test centroid-stress-4 {the longer distance on a fails} -body {
    centroid::stress_verdict probe {{a 0 0.94 4.50} {b 0 0.94 4.46}}
} -result {fail {probe: diffusion end distances differ, a {0.9400 4.5000}, b {0.9400 4.4600} um}}

test centroid-stress-5 {the longer distance on b fails alike} -body {
    centroid::stress_verdict probe {{a 0 0.94 4.46} {b 0 4.50 0.94}}
} -result {fail {probe: diffusion end distances differ, a {0.9400 4.4600}, b {0.9400 4.5000} um}}

test centroid-stress-6 {one finger more on a fails} -body {
    centroid::stress_verdict probe {{a 0 1 3} {a 0 2 2} {b 0 1 3}}
} -result {fail {probe: diffusion end distances differ, a {1.0000 3.0000} {2.0000 2.0000}, b {1.0000 3.0000} um}}

test centroid-stress-7 {pairs that balance across two rows pass, as in a two-row pair} -body {
    lindex [centroid::stress_verdict probe {{a 0 1 3} {b 0 2 2} {a 1 2 2} {b 1 1 3}}] 0
} -result pass

test centroid-stress-8 {pairs that differ in one row of two fail} -body {
    centroid::stress_verdict probe {{a 0 1 3} {b 0 3 1} {a 1 2 2} {b 1 1.5 2.5}}
} -result {fail {probe: diffusion end distances differ, a {1.0000 3.0000} {2.0000 2.0000}, b {1.0000 3.0000} {1.5000 2.5000} um}}

test centroid-stress-9 {garbled distances are an error} -body {
    centroid::stress_verdict probe {{a 0 0.94 4.46} {b 0 0.94}}
} -returnCodes error -match glob -result {*garbled finger distances*}

test centroid-stress-10 {no distances at all is an error} -body {
    centroid::stress_verdict probe {}
} -returnCodes error -match glob -result {*no finger distances}

source tilers/grid.tcl
source tilers/mirror.tcl

test centroid-units-1 {mirror units form a palindrome wherever one count is even} -body {
    set wrong {}
    foreach ratio {{1 4} {2 3} {2 2} {4 1} {1 2} {2 6} {5 2} {4 4} {3 8}} {
        lassign [mirror::units {*}$ratio] order centred
        lassign $ratio input output
        if {!$centred || $order ne [lreverse $order] || [llength [lsearch -all $order A]] != $input
            || [llength [lsearch -all $order B]] != $output} {
            lappend wrong "$ratio: $order"
        }
    }
    set wrong
} -result {}

test centroid-units-2 {odd counts on both sides are interleaved and marked off centre} -body {
    list [mirror::units 1 1] [mirror::units 3 3]
} -result {{{A B} 0} {{A B A B A B} 0}}

# Layout files written here
test centroid-mag-1 {a pair with one finger off by one position fails} -body {
    centroid::judge tests/cases/pair_abba_off_by_one.mag
} -match glob -result {fail {pair_abba_off_by_one: common-centroid centroids differ*}}

test centroid-mag-2 {a missing layout is an error} -body {
    centroid::judge tests/cases/no_such_pair.mag
} -returnCodes error -match glob -result {*no layout*}

test centroid-mag-3 {a garbled transform is an error} -body {
    centroid::judge tests/cases/pair_garbled_transform.mag
} -returnCodes error -match glob -result {*garbled transform*}

test centroid-mag-4 {a file that is not a Magic layout is an error} -body {
    centroid::judge tests/cases/not_a_layout.mag
} -returnCodes error -match glob -result {*not a Magic layout}

test centroid-mag-5 {a pair without a pattern property is an error} -body {
    centroid::judge tests/cases/pair_no_pattern.mag
} -returnCodes error -match glob -result {*no pattern property}

test centroid-mag-6 {a garbled ratio property is an error} -body {
    centroid::judge tests/cases/mirror_garbled_ratio.mag
} -returnCodes error -match glob -result {*garbled ratio property*}

# Hand values in 5 nm units: a second dummy at the right end moves the strip
# end from 710 to 840, so every sb grows by 0.65 um
test centroid-mag-7 {an abab row with an extra dummy at one end fails} -body {
    centroid::judge tests/cases/centroid_lod_unequal.mag
} -result {fail {centroid_lod_unequal: diffusion end distances differ, a {0.9400 3.1100} {1.4400 2.6100}, b {1.6100 2.4400} {1.9400 2.1100} um}}

test centroid-mag-8 {a finger with no diffusion around its gate is an error} -setup {
    set saved $centroid::leaves
    set centroid::leaves tests/cases
} -body {
    centroid::judge tests/cases/centroid_no_diffusion.mag
} -cleanup {
    set centroid::leaves $saved
} -returnCodes error -result {centroid: finger a_0_0 has no diffusion on both sides of its gate}

cleanupTests
